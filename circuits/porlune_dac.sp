.subckt porlune_dac vdd vss bit bitb vrefp vrefn vcm p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd dac0p dac0n dac1p dac1n dac2p dac2n dacap dacan dacbp dacbn

* SET A TIMING
* The reference switches close a nanosecond into the charging phase, once the comparator has
* resolved, and open when the phase ends. The latch closes just before them and opens again a
* nanosecond after they have opened, so the next decision never reaches a closed switch.
XRdelay_a odd odd_slow_a vss rppd w=0.5u l=70.0u  $ with the capacitor, about 1 ns
XCdelay_a odd_slow_a vss cap_cmim w=5.2u l=5.2u
XMlate_a_n_p late_a_n odd_slow_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate_a_n_n late_a_n odd_slow_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_a_p late_a late_a_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate_a_n late_a late_a_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhold_a_pa hold_a_stack oddb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold_a_pb hold_a late_a_n hold_a_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold_a_na hold_a oddb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_a_nb hold_a late_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_a_n_p hold_a_n hold_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold_a_n_n hold_a_n hold_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtransfer_a_n_p transfer_a_n even vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtransfer_a_n_n transfer_a_n even vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtransfer_a_p transfer_a evenb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtransfer_a_n transfer_a evenb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SET A BIT LATCH
XMbit_a_pass_n bit_a late_a_n bit vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_pass_p bit_a late_a bit vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_n_pass_n bit_a_n late_a_n bitb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_n_pass_p bit_a_n late_a bitb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SET A SWITCHES
* A bit of one sends the positive plate to vrefn and the negative plate to vrefp. Each path is
* a hold switch at the plate in series with a bit switch at the reference, so the plate never
* sees the latch move. Both references draw the same charge whatever the bit.
XMdacap_low_hold dacap hold_a dacap_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ series pair settles the plate well inside the phase at ss_cold
XMdacap_low_bit dacap_low bit_a vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacap_high_hold dacap hold_a_n dacap_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacap_high_bit dacap_high bit_a vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacan_low_hold dacan hold_a dacan_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacan_low_bit dacan_low bit_a_n vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacan_high_hold dacan hold_a_n dacan_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacan_high_bit dacan_high bit_a_n vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Shorting the plates gives the same differential step as taking both to vcm, through one switch.
XMshort_a_n dacap transfer_a dacan vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ long for a low threshold at mid-rail
XMshort_a_p dacap transfer_a_n dacan vdd sg13_lv_pmos w=10u l=0.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SET B TIMING
XRdelay_b even even_slow_b vss rppd w=0.5u l=70.0u
XCdelay_b even_slow_b vss cap_cmim w=5.2u l=5.2u
XMlate_b_n_p late_b_n even_slow_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate_b_n_n late_b_n even_slow_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_b_p late_b late_b_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate_b_n late_b late_b_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhold_b_pa hold_b_stack evenb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold_b_pb hold_b late_b_n hold_b_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold_b_na hold_b evenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_b_nb hold_b late_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhold_b_n_p hold_b_n hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold_b_n_n hold_b_n hold_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtransfer_b_n_p transfer_b_n odd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtransfer_b_n_n transfer_b_n odd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtransfer_b_p transfer_b oddb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtransfer_b_n transfer_b oddb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SET B BIT LATCH
XMbit_b_pass_n bit_b late_b_n bit vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_pass_p bit_b late_b bit vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_n_pass_n bit_b_n late_b_n bitb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_n_pass_p bit_b_n late_b bitb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SET B SWITCHES
XMdacbp_low_hold dacbp hold_b dacbp_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbp_low_bit dacbp_low bit_b vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbp_high_hold dacbp hold_b_n dacbp_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbp_high_bit dacbp_high bit_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbn_low_hold dacbn hold_b dacbn_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbn_low_bit dacbn_low bit_b_n vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbn_high_hold dacbn hold_b_n dacbn_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdacbn_high_bit dacbn_high bit_b_n vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMshort_b_n dacbp transfer_b dacbn vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMshort_b_p dacbp transfer_b_n dacbn vdd sg13_lv_pmos w=10u l=0.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SLOT TIMING
* A slot's latch follows bit while the next slot samples, up to that phase's E fall, which strobes
* the comparator for the next decision. Its plates are shorted while the slot samples and go to the
* references while it transfers, two gates after the first resonator's own transfer switch, so the
* top plate is on the virtual ground before the bottom plate moves.
XMearly_odd_pa early_odd_stack e1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_pb early_odd_b e3 early_odd_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_na early_odd_b e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly_odd_nb early_odd_b e3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly_odd_p early_odd early_odd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_n early_odd early_odd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMearly_even_pa early_even_stack e2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_pb early_even_b e4 early_even_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_na early_even_b e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly_even_nb early_even_b e4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly_even_p early_even early_even_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_n early_even early_even_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_pa sample0_up slot0_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_pb sample0_up odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_pc sample0_b slot0_even sample0_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_pd sample0_b even sample0_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_na sample0_b slot0_odd sample0_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_nb sample0_ab odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_nc sample0_b slot0_even sample0_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_nd sample0_cd even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_p sample0 sample0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsample0_n sample0 sample0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload0_pa load0_up slot1_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload0_pb load0_up early_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload0_pc load0_b slot1_even load0_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload0_pd load0_b early_even load0_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload0_na load0_b slot1_odd load0_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload0_nb load0_ab early_odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload0_nc load0_b slot1_even load0_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload0_nd load0_cd early_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload0_p load0 load0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload0_n load0 load0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive0_b_p drive0_b sample2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdrive0_b_n drive0_b sample2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrive0_p drive0 drive0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdrive0_n drive0 drive0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pa sample1_up slot1_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pb sample1_up odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pc sample1_b slot1_even sample1_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pd sample1_b even sample1_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_na sample1_b slot1_odd sample1_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_nb sample1_ab odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_nc sample1_b slot1_even sample1_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_nd sample1_cd even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_p sample1 sample1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsample1_n sample1 sample1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload1_pa load1_up slot2_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload1_pb load1_up early_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload1_pc load1_b slot2_even load1_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload1_pd load1_b early_even load1_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload1_na load1_b slot2_odd load1_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload1_nb load1_ab early_odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload1_nc load1_b slot2_even load1_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload1_nd load1_cd early_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload1_p load1 load1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload1_n load1 load1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive1_b_p drive1_b sample0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdrive1_b_n drive1_b sample0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrive1_p drive1 drive1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdrive1_n drive1 drive1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pa sample2_up slot2_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pb sample2_up odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pc sample2_b slot2_even sample2_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pd sample2_b even sample2_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_na sample2_b slot2_odd sample2_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_nb sample2_ab odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_nc sample2_b slot2_even sample2_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_nd sample2_cd even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_p sample2 sample2_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsample2_n sample2 sample2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload2_pa load2_up slot0_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload2_pb load2_up early_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload2_pc load2_b slot0_even load2_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload2_pd load2_b early_even load2_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload2_na load2_b slot0_odd load2_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload2_nb load2_ab early_odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload2_nc load2_b slot0_even load2_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload2_nd load2_cd early_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload2_p load2 load2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload2_n load2 load2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive2_b_p drive2_b sample1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdrive2_b_n drive2_b sample1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrive2_p drive2 drive2_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdrive2_n drive2 drive2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SLOT 0
XMslot0_pass_n bit0 load0 bit vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslot0_pass_p bit0 load0_b bit vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot0_n_pass_n bit0_n load0 bitb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslot0_n_pass_p bit0_n load0_b bitb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A bit of one steps the positive plate from VCM up to vrefp and the negative plate down to
* vrefn, against the input's step from vin down to VCM.
XMdac0p_high_hold dac0p drive0_b dac0p_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ settles CD1 well inside the transfer at ss_cold
XMdac0p_high_bit dac0p_high bit0_n vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac0p_low_hold dac0p drive0 dac0p_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac0p_low_bit dac0p_low bit0_n vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac0n_high_hold dac0n drive0_b dac0n_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac0n_high_bit dac0n_high bit0 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac0n_low_hold dac0n drive0 dac0n_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac0n_low_bit dac0n_low bit0 vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMshort0_n dac0p sample0 dac0n vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ long for a low threshold at mid-rail
XMshort0_p dac0p sample0_b dac0n vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* SLOT 1
XMslot1_pass_n bit1 load1 bit vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslot1_pass_p bit1 load1_b bit vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot1_n_pass_n bit1_n load1 bitb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslot1_n_pass_p bit1_n load1_b bitb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdac1p_high_hold dac1p drive1_b dac1p_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1p_high_bit dac1p_high bit1_n vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1p_low_hold dac1p drive1 dac1p_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1p_low_bit dac1p_low bit1_n vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1n_high_hold dac1n drive1_b dac1n_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1n_high_bit dac1n_high bit1 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1n_low_hold dac1n drive1 dac1n_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac1n_low_bit dac1n_low bit1 vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMshort1_n dac1p sample1 dac1n vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMshort1_p dac1p sample1_b dac1n vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* SLOT 2
XMslot2_pass_n bit2 load2 bit vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslot2_pass_p bit2 load2_b bit vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot2_n_pass_n bit2_n load2 bitb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslot2_n_pass_p bit2_n load2_b bitb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdac2p_high_hold dac2p drive2_b dac2p_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2p_high_bit dac2p_high bit2_n vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2p_low_hold dac2p drive2 dac2p_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2p_low_bit dac2p_low bit2_n vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2n_high_hold dac2n drive2_b dac2n_high vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2n_high_bit dac2n_high bit2 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2n_low_hold dac2n drive2 dac2n_low vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdac2n_low_bit dac2n_low bit2 vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMshort2_n dac2p sample2 dac2n vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMshort2_p dac2p sample2_b dac2n vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* WIRE LOADS
Cwire_bit bit vss 5f  $ estimate until drawn
Cwire_bitb bitb vss 5f  $ estimate until drawn
Cwire_bit_a bit_a vss 3f  $ estimate until drawn
Cwire_bit_b bit_b vss 3f  $ estimate until drawn
Cwire_dacap dacap vss 10f  $ estimate until drawn
Cwire_dacan dacan vss 10f  $ estimate until drawn
Cwire_dacbp dacbp vss 10f  $ estimate until drawn
Cwire_dacbn dacbn vss 10f  $ estimate until drawn
Cwire_bit0 bit0 vss 3f  $ estimate until drawn
Cwire_dac0p dac0p vss 10f  $ estimate until drawn
Cwire_dac0n dac0n vss 10f  $ estimate until drawn
Cwire_bit1 bit1 vss 3f  $ estimate until drawn
Cwire_dac1p dac1p vss 10f  $ estimate until drawn
Cwire_dac1n dac1n vss 10f  $ estimate until drawn
Cwire_bit2 bit2 vss 3f  $ estimate until drawn
Cwire_dac2p dac2p vss 10f  $ estimate until drawn
Cwire_dac2n dac2n vss 10f  $ estimate until drawn
.ends
