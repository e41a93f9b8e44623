.subckt porlune_modulator vdd vss clock power_down inp inn vrefp vrefn vcm vcmi dout valid

* BIAS
Xbias vdd_bias vss bias_enable ibias1 ibias2 porlune_bias

* CLOCKING AND WAKE
Xphases vdd_phases vss clock power_down clock_enable clock_gated
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd porlune_phases
Xsequencer vdd_logic vss clock_gated power_down bias_enable clock_enable resonator_reset valid_core porlune_sequencer

* RESONATORS
Xr1 vdd_r1 vss inp inn r1p r1n dac0p dac0n dac1p dac1n dac2p dac2n vcm vcmi ibias1 resonator_reset bias_enable
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd porlune_resonator1
Xr2 vdd_r2 vss r1p r1n r2p r2n dacap dacan dacbp dacbn vcm vcmi ibias2 resonator_reset bias_enable
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb porlune_resonator2

* QUANTIZER AND DAC
Xcomparator vdd_comparator vss r2p r2n e1 e2 e3 e4 bit bitb porlune_comparator
Xdac vdd_dac vss bit bitb vrefp vrefn vcm
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd
+ dac0p dac0n dac1p dac1n dac2p dac2n dacap dacan dacbp dacbn porlune_dac

* OUTPUT BUFFERS
XMdout1n doutb bit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdout1p doutb bit vdd_buffers vdd_buffers sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdout2n dout doutb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ drives 1 ns edges into 100 fF of route
XMdout2p dout doutb vdd_buffers vdd_buffers sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMvalid1n validb valid_core vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvalid1p validb valid_core vdd_buffers vdd_buffers sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvalid2n valid validb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvalid2p valid validb vdd_buffers vdd_buffers sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE DECOUPLING
XCrefp1 vrefp vss cap_cmim w=40u l=40u    $ 2.4 pF units, 9.6 pF a reference
XCrefp2 vrefp vss cap_cmim w=40u l=40u
XCrefp3 vrefp vss cap_cmim w=40u l=40u
XCrefp4 vrefp vss cap_cmim w=40u l=40u
XCrefn1 vrefn vss cap_cmim w=40u l=40u
XCrefn2 vrefn vss cap_cmim w=40u l=40u
XCrefn3 vrefn vss cap_cmim w=40u l=40u
XCrefn4 vrefn vss cap_cmim w=40u l=40u
XCvcm1 vcm vss cap_cmim w=40u l=40u
XCvcm2 vcm vss cap_cmim w=40u l=40u
XCvcm3 vcm vss cap_cmim w=40u l=40u
XCvcm4 vcm vss cap_cmim w=40u l=40u
XCvcmi1 vcmi vss cap_cmim w=40u l=40u
XCvcmi2 vcmi vss cap_cmim w=40u l=40u
XCvcmi3 vcmi vss cap_cmim w=40u l=40u
XCvcmi4 vcmi vss cap_cmim w=40u l=40u

* WIRE LOADS
* Each block has its own branch of the supply rail, so the power bench reads its current.
Rrail_bias vdd vdd_bias 0.5
Rrail_phases vdd vdd_phases 0.2
Rrail_logic vdd vdd_logic 0.5
Rrail_r1 vdd vdd_r1 0.2
Rrail_r2 vdd vdd_r2 0.2
Rrail_comparator vdd vdd_comparator 0.3
Rrail_dac vdd vdd_dac 0.3
Rrail_buffers vdd vdd_buffers 0.5
Cw_inp inp vss 30f     $ estimate until drawn
Cw_inn inn vss 30f
Cw_r1p r1p vss 20f
Cw_r1n r1n vss 20f
Cw_r2p r2p vss 15f
Cw_r2n r2n vss 15f
Cw_dacap dacap vss 20f     $ R2's set plates
Cw_dacan dacan vss 20f
Cw_dacbp dacbp vss 20f
Cw_dacbn dacbn vss 20f
Cw_dac0p dac0p vss 30f     $ R1's slot plates, across its array
Cw_dac0n dac0n vss 30f
Cw_dac1p dac1p vss 30f
Cw_dac1n dac1n vss 30f
Cw_dac2p dac2p vss 30f
Cw_dac2n dac2n vss 30f
Cw_slot0_even slot0_even vss 30f
Cw_slot0_odd slot0_odd vss 30f
Cw_slot1_even slot1_even vss 30f
Cw_slot1_odd slot1_odd vss 30f
Cw_slot2_even slot2_even vss 30f
Cw_slot2_odd slot2_odd vss 30f
Cw_bit bit vss 10f
Cw_bitb bitb vss 10f
Cw_dout dout vss 100f
Cw_valid valid vss 100f
Cw_clock_gated clock_gated vss 10f
Cw_reset resonator_reset vss 30f
Cw_p1 p1 vss 60f     $ 300 um across both resonators and the DAC
Cw_p2 p2 vss 60f
Cw_p3 p3 vss 60f
Cw_p4 p4 vss 60f
Cw_p1b p1b vss 60f
Cw_p2b p2b vss 60f
Cw_p3b p3b vss 60f
Cw_p4b p4b vss 60f
Cw_e1 e1 vss 60f
Cw_e2 e2 vss 60f
Cw_e3 e3 vss 60f
Cw_e4 e4 vss 60f
Cw_e1b e1b vss 60f
Cw_e2b e2b vss 60f
Cw_e3b e3b vss 60f
Cw_e4b e4b vss 60f
Cw_odd odd vss 60f
Cw_even even vss 60f
Cw_oddb oddb vss 60f
Cw_evenb evenb vss 60f
Cw_enable clock_enable vss 10f
Cw_bias_enable bias_enable vss 10f
Cw_ibias1 ibias1 vss 20f
Cw_ibias2 ibias2 vss 20f
.ends
