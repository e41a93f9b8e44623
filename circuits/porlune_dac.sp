.subckt porlune_dac vdd vss bit bitb vrefp vrefn vcm p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb dacap dacan dacbp dacbn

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

* WIRE LOADS
Cwire_bit bit vss 5f  $ estimate until drawn
Cwire_bitb bitb vss 5f  $ estimate until drawn
Cwire_bit_a bit_a vss 3f  $ estimate until drawn
Cwire_bit_b bit_b vss 3f  $ estimate until drawn
Cwire_dacap dacap vss 10f  $ estimate until drawn
Cwire_dacan dacan vss 10f  $ estimate until drawn
Cwire_dacbp dacbp vss 10f  $ estimate until drawn
Cwire_dacbn dacbn vss 10f  $ estimate until drawn
.ends
