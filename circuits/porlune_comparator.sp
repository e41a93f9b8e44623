.subckt porlune_comparator vdd vss inp inn e1 e2 e3 e4 bit bitb

* STROBE
* Evaluation runs from the fall of an E line to the rise of the next one. The delayed copy ends
* the strobe only when the phases stop, so the StrongARM then rests in reset.
XMany_pa any_stack1 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_pb any_stack2 e2 any_stack1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_pc any_stack3 e3 any_stack2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_pd any_n e4 any_stack3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_n1 any_n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany_n2 any_n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany_n3 any_n e3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany_n4 any_n e4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany_p any any_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_n any any_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRdelay any_n any_slow vss rppd w=0.5u l=100.0u  $ about 5 ns with the capacitor, longer than any gap between E lines
XCdelay any_slow vss cap_cmim w=8.0u l=8.0u
XMclock_pa clock_stack any_slow vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMclock_pb clock any clock_stack vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMclock_na clock any vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclock_nb clock any_slow vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STRONGARM
XMtail tail clock vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ its outputs part on 1 mV inside the 1.1 ns gap at ss_cold
XMinput_p drain_p inp tail vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long enough to conduct at 0.6 V, ss_cold
XMinput_n drain_n inn tail vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlatch_pn out_p out_n drain_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_nn out_n out_p drain_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_np out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset_out_p out_p clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_out_n out_n clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_drain_p drain_p clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_drain_n drain_n clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH
* Inverters keep the latch's state-dependent gate load off the StrongARM outputs, which
* otherwise favours the previous decision. out_p falls first when inp is above inn.
XMset_p set out_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMset_n set out_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_p reset out_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset_n reset out_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* With the phases stopped, any_slow clears bit, so the latch has one operating point and
* cannot be solved at its metastable point in power-down.
XMbit_pa bit_stack1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit_pc bit_stack any_slow bit_stack1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit_nc bit any_slow vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_pb bit bitb bit_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit_na bit reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_nb bit bitb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbitb_pa bitb_stack set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbitb_pb bitb bit bitb_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbitb_na bitb set vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbitb_nb bitb bit vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cwire_inp inp vss 5f  $ estimate until drawn
Cwire_inn inn vss 5f  $ estimate until drawn
Cwire_out_p out_p vss 2f  $ estimate until drawn
Cwire_out_n out_n vss 2f  $ estimate until drawn
Cwire_set set vss 2f  $ estimate until drawn
Cwire_reset reset vss 2f  $ estimate until drawn
Cwire_clock clock vss 5f  $ estimate until drawn
Cwire_bit bit vss 5f  $ estimate until drawn
Cwire_bitb bitb vss 5f  $ estimate until drawn
.ends
