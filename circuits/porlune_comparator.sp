.subckt porlune_comparator vdd vss inp inn e1 e2 e3 e4 bit bitb

* STROBE
* Evaluation starts on the fall of any E line and lasts into the next phase, past the moment the
* DAC latches close. With the phases stopped the StrongARM stays in reset.
XMany12_pa any12_stack e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany12_pb quiet12 e2 any12_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany12_na quiet12 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany12_nb quiet12 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany34_pa any34_stack e3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany34_pb quiet34 e4 any34_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany34_na quiet34 e3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany34_nb quiet34 e4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany_pa any quiet12 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_pb any quiet34 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMany_na any quiet12 any_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMany_nb any_stack quiet34 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlate1_p late1 any vdd vdd sg13_lv_pmos w=0.6u l=1.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ sets the evaluation time
XMlate1_n late1 any vss vss sg13_lv_nmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate2_p late2 late1 vdd vdd sg13_lv_pmos w=0.6u l=1.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate2_n late2 late1 vss vss sg13_lv_nmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate3_p late3 late2 vdd vdd sg13_lv_pmos w=0.6u l=1.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate3_n late3 late2 vss vss sg13_lv_nmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate4_p any_late late3 vdd vdd sg13_lv_pmos w=0.6u l=1.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate4_n any_late late3 vss vss sg13_lv_nmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMany_late_n_p any_late_n any_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMany_late_n_n any_late_n any_late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstrobe_pa strobe_stack any vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstrobe_pb strobe any_late_n strobe_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstrobe_na strobe any vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstrobe_nb strobe any_late_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstrobe_n_p strobe_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstrobe_n_n strobe_n strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclock_p clock strobe_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMclock_n clock strobe_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STRONGARM
XMtail tail clock vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinput_p drain_p inp tail vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long enough to conduct at 0.6 V, ss_cold
XMinput_n drain_n inn tail vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlatch_p out_p out_n drain_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_n out_n out_p drain_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_p out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_n out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset_out_p out_p clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_out_n out_n clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_drain_p drain_p clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_drain_n drain_n clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH
* out_p falls first when inp is above inn.
XMset_p set out_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMset_n set out_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_p reset out_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset_n reset out_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit_pa bit_stack reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stronger than bitb, so power-up settles
XMbit_pb bit bitb bit_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit_na bit reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit_nb bit bitb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbitb_pa bitb_stack set vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMbitb_pb bitb bit bitb_stack vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMbitb_na bitb set vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMbitb_nb bitb bit vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* WIRE LOADS
Cwire_inp inp vss 5f  $ estimate until drawn
Cwire_inn inn vss 5f  $ estimate until drawn
Cwire_out_p out_p vss 2f  $ estimate until drawn
Cwire_out_n out_n vss 2f  $ estimate until drawn
Cwire_clock clock vss 5f  $ estimate until drawn
Cwire_bit bit vss 5f  $ estimate until drawn
Cwire_bitb bitb vss 5f  $ estimate until drawn
.ends
