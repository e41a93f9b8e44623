.subckt porlune_dac vdd vss bit bitb vrefp vrefn vcm p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb dacap dacan dacbp dacbn

* SET A TIMING
* The latch follows the comparator until the first nanosecond of the charging phase is over and
* holds from then to the end of the phase. The reference switches close only while it holds, so
* the next decision never reaches them.
XModd_a_delay1_p odd_a_delay1 odd vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ sets the load window
XModd_a_delay1_n odd_a_delay1 odd vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XModd_a_delay2_p odd_a_delay2 odd_a_delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XModd_a_delay2_n odd_a_delay2 odd_a_delay1 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XModd_a_delay3_p odd_a_delay3 odd_a_delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XModd_a_delay3_n odd_a_delay3 odd_a_delay2 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XModd_a_delay4_p odd_a_late odd_a_delay3 vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XModd_a_delay4_n odd_a_late odd_a_delay3 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcharge_a_n_pa charge_a_n odd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcharge_a_n_pb charge_a_n odd_a_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcharge_a_n_na charge_a_n odd charge_a_n_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcharge_a_n_nb charge_a_n_stack odd_a_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcharge_a_p charge_a charge_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcharge_a_n charge_a charge_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtransfer_a_n_p transfer_a_n even vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtransfer_a_n_n transfer_a_n even vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtransfer_a_p transfer_a transfer_a_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtransfer_a_n transfer_a transfer_a_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SET A BIT LATCH
XMbit_a_set_pa bit_a_set_n bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_set_pb bit_a_set_n charge_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_set_na bit_a_set_n bit bit_a_set_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_set_nb bit_a_set_stack charge_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_reset_pa bit_a_reset_n bitb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_reset_pb bit_a_reset_n charge_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_reset_na bit_a_reset_n bitb bit_a_reset_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_reset_nb bit_a_reset_stack charge_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_pa bit_a bit_a_set_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stronger than its twin, so power-up settles
XMbit_a_pb bit_a bit_a_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMbit_a_na bit_a bit_a_set_n bit_a_stack vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbit_a_nb bit_a_stack bit_a_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbit_a_n_pa bit_a_n bit_a_reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_n_pb bit_a_n bit_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_a_n_na bit_a_n bit_a_reset_n bit_a_n_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_a_n_nb bit_a_n_stack bit_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SET A SWITCH DRIVE
XMdacap_low_pa dacap_low_stack charge_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacap_low_pb dacap_to_low bit_a_n dacap_low_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacap_low_na dacap_to_low charge_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacap_low_nb dacap_to_low bit_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacan_low_pa dacan_low_stack charge_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacan_low_pb dacan_to_low bit_a dacan_low_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacan_low_na dacan_to_low charge_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacan_low_nb dacan_to_low bit_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacap_high_pa dacap_to_high_n charge_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacap_high_pb dacap_to_high_n bit_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacap_high_na dacap_to_high_n charge_a dacap_high_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacap_high_nb dacap_high_stack bit_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacan_high_pa dacan_to_high_n charge_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacan_high_pb dacan_to_high_n bit_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacan_high_na dacan_to_high_n charge_a dacan_high_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacan_high_nb dacan_high_stack bit_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SET A SWITCHES
* A bit of one sends the positive plate to vrefn. One plate of each pair always goes to each
* reference, so both draw the same charge whatever the bit.
XMdacap_low dacap dacap_to_low vrefn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  $ settles the plate well inside the phase at ss_cold
XMdacap_high dacap dacap_to_high_n vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacap_vcm_n dacap transfer_a vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdacap_vcm_p dacap transfer_a_n vcm vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdacan_low dacan dacan_to_low vrefn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacan_high dacan dacan_to_high_n vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacan_vcm_n dacan transfer_a vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdacan_vcm_p dacan transfer_a_n vcm vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Shorting the plates moves the differential charge through one switch, at half the load.
XMshort_a_n dacap transfer_a dacan vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMshort_a_p dacap transfer_a_n dacan vdd sg13_lv_pmos w=10u l=0.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SET B TIMING
XMeven_b_delay1_p even_b_delay1 even vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMeven_b_delay1_n even_b_delay1 even vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMeven_b_delay2_p even_b_delay2 even_b_delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMeven_b_delay2_n even_b_delay2 even_b_delay1 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMeven_b_delay3_p even_b_delay3 even_b_delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMeven_b_delay3_n even_b_delay3 even_b_delay2 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMeven_b_delay4_p even_b_late even_b_delay3 vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMeven_b_delay4_n even_b_late even_b_delay3 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcharge_b_n_pa charge_b_n even vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcharge_b_n_pb charge_b_n even_b_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcharge_b_n_na charge_b_n even charge_b_n_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcharge_b_n_nb charge_b_n_stack even_b_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcharge_b_p charge_b charge_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcharge_b_n charge_b charge_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtransfer_b_n_p transfer_b_n odd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtransfer_b_n_n transfer_b_n odd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtransfer_b_p transfer_b transfer_b_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtransfer_b_n transfer_b transfer_b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SET B BIT LATCH
XMbit_b_set_pa bit_b_set_n bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_set_pb bit_b_set_n charge_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_set_na bit_b_set_n bit bit_b_set_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_set_nb bit_b_set_stack charge_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_reset_pa bit_b_reset_n bitb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_reset_pb bit_b_reset_n charge_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_reset_na bit_b_reset_n bitb bit_b_reset_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_reset_nb bit_b_reset_stack charge_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_pa bit_b bit_b_set_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMbit_b_pb bit_b bit_b_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMbit_b_na bit_b bit_b_set_n bit_b_stack vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbit_b_nb bit_b_stack bit_b_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbit_b_n_pa bit_b_n bit_b_reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_n_pb bit_b_n bit_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_b_n_na bit_b_n bit_b_reset_n bit_b_n_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_b_n_nb bit_b_n_stack bit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SET B SWITCH DRIVE
XMdacbp_low_pa dacbp_low_stack charge_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbp_low_pb dacbp_to_low bit_b_n dacbp_low_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbp_low_na dacbp_to_low charge_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbp_low_nb dacbp_to_low bit_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbn_low_pa dacbn_low_stack charge_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbn_low_pb dacbn_to_low bit_b dacbn_low_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbn_low_na dacbn_to_low charge_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbn_low_nb dacbn_to_low bit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbp_high_pa dacbp_to_high_n charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbp_high_pb dacbp_to_high_n bit_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbp_high_na dacbp_to_high_n charge_b dacbp_high_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbp_high_nb dacbp_high_stack bit_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbn_high_pa dacbn_to_high_n charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbn_high_pb dacbn_to_high_n bit_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacbn_high_na dacbn_to_high_n charge_b dacbn_high_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdacbn_high_nb dacbn_high_stack bit_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SET B SWITCHES
XMdacbp_low dacbp dacbp_to_low vrefn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacbp_high dacbp dacbp_to_high_n vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacbp_vcm_n dacbp transfer_b vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdacbp_vcm_p dacbp transfer_b_n vcm vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdacbn_low dacbn dacbn_to_low vrefn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacbn_high dacbn dacbn_to_high_n vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMdacbn_vcm_n dacbn transfer_b vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdacbn_vcm_p dacbn transfer_b_n vcm vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMshort_b_n dacbp transfer_b dacbn vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMshort_b_p dacbp transfer_b_n dacbn vdd sg13_lv_pmos w=10u l=0.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WIRE LOADS
Cwire_bit bit vss 5f  $ estimate until drawn
Cwire_bitb bitb vss 5f  $ estimate until drawn
Cwire_dacap dacap vss 10f  $ estimate until drawn
Cwire_dacan dacan vss 10f  $ estimate until drawn
Cwire_dacbp dacbp vss 10f  $ estimate until drawn
Cwire_dacbn dacbn vss 10f  $ estimate until drawn
.ends
