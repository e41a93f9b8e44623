.subckt porlune_phases vdd vss clock power_down enable clock_gated p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb

* POWER DOWN
XMawake_p awake power_down vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMawake_n awake power_down vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMasleep_p asleep awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMasleep_n asleep awake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLOCK RECEIVER
* The replica holds coupled at the trip point of the first inverter, so that inverter switches
* where CLOCK crosses its own mean. Equal inverters in pairs after it keep the duty cycle.
XCcouple coupled clock cap_cmim w=11.55u l=11.55u
XRcouple coupled trip vss rppd w=0.5u l=400u  $ time constant of a few clock periods
XMreplica_p replica replica vdd vdd sg13_lv_pmos w=0.85u l=0.13u as=0.289p ad=0.289p ps=2.38u pd=2.38u
XMreplica_n replica replica replica_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreplica_foot replica_foot awake vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrip_switch_n replica awake trip vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ no current flows, so no drop
XMtrip_switch_p replica asleep trip vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtrip_park trip asleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMreceive_p received_n coupled vdd vdd sg13_lv_pmos w=0.85u l=0.13u as=0.289p ad=0.289p ps=2.38u pd=2.38u
XMreceive_n received_n coupled receive_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreceive_foot receive_foot awake vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreceive_park received_n awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMreceived_p received received_n vdd vdd sg13_lv_pmos w=0.85u l=0.13u as=0.289p ad=0.289p ps=2.38u pd=2.38u
XMreceived_n received received_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Two paths of equal delay, aligned by the weak latch, give both polarities.
XMsplit_true_p split_true received vdd vdd sg13_lv_pmos w=0.85u l=0.13u as=0.289p ad=0.289p ps=2.38u pd=2.38u
XMsplit_true_n split_true received vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsplit_bar_n received vdd split_bar vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsplit_bar_p received vss split_bar vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMalign_true_p split_bar split_true vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weak, pulls the crossings together
XMalign_true_n split_bar split_true vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMalign_bar_p split_true split_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMalign_bar_n split_true split_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclock_true_p clock_true split_true vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclock_true_n clock_true split_true vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclock_bar_p clock_bar split_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclock_bar_n clock_bar split_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLOCK TO THE SEQUENCER
XMgated_first_p gated_n clock_true vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgated_first_n gated_n clock_true vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgated_out_p clock_gated gated_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgated_out_n clock_gated gated_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Mirror of the output buffer keeps clock_bar loaded like clock_true.
XMdummy_first_p dummy_n clock_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdummy_first_n dummy_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdummy_out_p dummy dummy_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdummy_out_n dummy dummy_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdummy_load_p dummy_end dummy vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMdummy_load_n dummy_end dummy vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* EDGE PULSE
* Each CLOCK edge starts one pulse on tick through mirrored halves, so both edges reach the
* sampling lines through the same gates from here on.
XMdelay_true1_p delay_true1 clock_true vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ sets the non-overlap gap
XMdelay_true1_n delay_true1 clock_true vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_true2_p delay_true2 delay_true1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_true2_n delay_true2 delay_true1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_true3_p delay_true3 delay_true2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_true3_n delay_true3 delay_true2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_true4_p delayed_true delay_true3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_true4_n delayed_true delay_true3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_bar1_p delay_bar1 clock_bar vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_bar1_n delay_bar1 clock_bar vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_bar2_p delay_bar2 delay_bar1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_bar2_n delay_bar2 delay_bar1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_bar3_p delay_bar3 delay_bar2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_bar3_n delay_bar3 delay_bar2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_bar4_p delayed_bar delay_bar3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdelay_bar4_n delayed_bar delay_bar3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMedge_rise_pa edge_rise_n clock_true vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_rise_pb edge_rise_n delayed_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_rise_na edge_rise_n clock_true edge_rise_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_rise_nb edge_rise_stack delayed_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_fall_pa edge_fall_n clock_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_fall_pb edge_fall_n delayed_true vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_fall_na edge_fall_n clock_bar edge_fall_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMedge_fall_nb edge_fall_stack delayed_true vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Two half gates with the inputs swapped keep the stack order the same for both edges.
XMtick_a_pa tick edge_rise_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtick_a_pb tick edge_fall_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtick_a_na tick edge_rise_n tick_a_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtick_a_nb tick_a_stack edge_fall_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtick_b_pa tick edge_fall_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtick_b_pb tick edge_rise_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtick_b_na tick edge_fall_n tick_b_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtick_b_nb tick_b_stack edge_rise_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlate_first_p late_n tick vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ early lead of the E lines
XMlate_first_n late_n tick vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_second_p tick_late late_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate_second_n tick_late late_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMblank_pa blank_stack tick_late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMblank_pb blank_n tick blank_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMblank_na blank_n tick_late vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMblank_nb blank_n tick vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMblank_p blank blank_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMblank_n blank blank_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* RUN LATCH
* enable changes just after rising edges, so it is taken in the low half and is steady at the
* rising edge that starts P1.
XMrun_in_n enable clock_bar run_store vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_in_p enable clock_true run_store vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_bar_pa run_bar run_store vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_bar_pb run_bar awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_bar_na run_bar run_store run_bar_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_bar_nb run_bar_stack awake vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_p run run_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrun_n run run_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_hold_n run clock_true run_store vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_hold_p run clock_bar run_store vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RING
* delayed_true still holds the level of the half that just ended, so P1 can only start on a
* rising edge. The dummy input on delayed_bar balances the two delay chains.
XMbusy_n_pa busy_n_stack1 state1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMbusy_n_pb busy_n_stack2 state2 busy_n_stack1 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMbusy_n_pc busy_n state3 busy_n_stack2 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMbusy_n_na busy_n state1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbusy_n_nb busy_n state2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbusy_n_nc busy_n state3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbusy_p busy busy_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbusy_n busy busy_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstart_pa start_stack1 delayed_true vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMstart_pb start_stack2 run_bar start_stack1 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMstart_pc start busy start_stack2 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMstart_na start delayed_true vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstart_nb start run_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstart_nc start busy vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstart_dummy_n vss delayed_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstart_dummy_p vdd delayed_bar vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMring_clock_bar_p ring_clock_bar tick_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMring_clock_bar_n ring_clock_bar tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMring_clock_p ring_clock ring_clock_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMring_clock_n ring_clock ring_clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop1_in_n start ring_clock_bar flop1_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_in_p start ring_clock flop1_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_master_pa flop1_master_stack flop1_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop1_master_pb flop1_master_n asleep flop1_master_stack vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop1_master_na flop1_master_n flop1_master vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_master_nb flop1_master_n asleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_keep_p flop1_keep flop1_master_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_keep_n flop1_keep flop1_master_n vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_hold_n flop1_keep ring_clock flop1_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_hold_p flop1_keep ring_clock_bar flop1_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_pass_n flop1_master_n ring_clock flop1_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_pass_p flop1_master_n ring_clock_bar flop1_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_slave_pa flop1_slave_stack flop1_slave vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop1_slave_pb state1 asleep flop1_slave_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop1_slave_na state1 flop1_slave vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop1_slave_nb state1 asleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop1_out_p state1_n state1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop1_out_n state1_n state1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop1_back_n state1_n ring_clock_bar flop1_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop1_back_p state1_n ring_clock flop1_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_in_n state1 ring_clock_bar flop2_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_in_p state1 ring_clock flop2_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_master_pa flop2_master_stack flop2_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop2_master_pb flop2_master_n asleep flop2_master_stack vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop2_master_na flop2_master_n flop2_master vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_master_nb flop2_master_n asleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_keep_p flop2_keep flop2_master_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_keep_n flop2_keep flop2_master_n vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_hold_n flop2_keep ring_clock flop2_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_hold_p flop2_keep ring_clock_bar flop2_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_pass_n flop2_master_n ring_clock flop2_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_pass_p flop2_master_n ring_clock_bar flop2_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_slave_pa flop2_slave_stack flop2_slave vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop2_slave_pb state2 asleep flop2_slave_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop2_slave_na state2 flop2_slave vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop2_slave_nb state2 asleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop2_out_p state2_n state2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop2_out_n state2_n state2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop2_back_n state2_n ring_clock_bar flop2_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop2_back_p state2_n ring_clock flop2_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_in_n state2 ring_clock_bar flop3_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_in_p state2 ring_clock flop3_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_master_pa flop3_master_stack flop3_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop3_master_pb flop3_master_n asleep flop3_master_stack vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop3_master_na flop3_master_n flop3_master vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_master_nb flop3_master_n asleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_keep_p flop3_keep flop3_master_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_keep_n flop3_keep flop3_master_n vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_hold_n flop3_keep ring_clock flop3_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_hold_p flop3_keep ring_clock_bar flop3_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_pass_n flop3_master_n ring_clock flop3_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_pass_p flop3_master_n ring_clock_bar flop3_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_slave_pa flop3_slave_stack flop3_slave vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop3_slave_pb state3 asleep flop3_slave_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop3_slave_na state3 flop3_slave vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop3_slave_nb state3 asleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop3_out_p state3_n state3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop3_out_n state3_n state3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop3_back_n state3_n ring_clock_bar flop3_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop3_back_p state3_n ring_clock flop3_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_in_n state3 ring_clock_bar flop4_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_in_p state3 ring_clock flop4_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_master_pa flop4_master_stack flop4_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop4_master_pb flop4_master_n asleep flop4_master_stack vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMflop4_master_na flop4_master_n flop4_master vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_master_nb flop4_master_n asleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_keep_p flop4_keep flop4_master_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_keep_n flop4_keep flop4_master_n vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_hold_n flop4_keep ring_clock flop4_master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_hold_p flop4_keep ring_clock_bar flop4_master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_pass_n flop4_master_n ring_clock flop4_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_pass_p flop4_master_n ring_clock_bar flop4_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_slave_pa flop4_slave_stack flop4_slave vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop4_slave_pb state4 asleep flop4_slave_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop4_slave_na state4 flop4_slave vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop4_slave_nb state4 asleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop4_out_p state4_n state4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMflop4_out_n state4_n state4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMflop4_back_n state4_n ring_clock_bar flop4_slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMflop4_back_p state4_n ring_clock flop4_slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DECODE
* The E lines fall on blank and the P lines on tick_late. The ring moves on tick_late, after every
* E line is already low.
XMearly1_pa early1_stack state1_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly1_pb early1_raw blank early1_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly1_na early1_raw state1_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly1_nb early1_raw blank vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase1_pa phase1_stack state1_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase1_pb phase1_raw tick_late phase1_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase1_na phase1_raw state1_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase1_nb phase1_raw tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly2_pa early2_stack state2_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly2_pb early2_raw blank early2_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly2_na early2_raw state2_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly2_nb early2_raw blank vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase2_pa phase2_stack state2_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase2_pb phase2_raw tick_late phase2_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase2_na phase2_raw state2_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase2_nb phase2_raw tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly3_pa early3_stack state3_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly3_pb early3_raw blank early3_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly3_na early3_raw state3_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly3_nb early3_raw blank vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase3_pa phase3_stack state3_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase3_pb phase3_raw tick_late phase3_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase3_na phase3_raw state3_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase3_nb phase3_raw tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly4_pa early4_stack state4_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly4_pb early4_raw blank early4_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMearly4_na early4_raw state4_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearly4_nb early4_raw blank vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase4_pa phase4_stack state4_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase4_pb phase4_raw tick_late phase4_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMphase4_na phase4_raw state4_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphase4_nb phase4_raw tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XModd_state_pa odd_state_stack state1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XModd_state_pb odd_state_n state3 odd_state_stack vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XModd_state_na odd_state_n state1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XModd_state_nb odd_state_n state3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMeven_state_pa even_state_stack state2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMeven_state_pb even_state_n state4 even_state_stack vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMeven_state_na even_state_n state2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMeven_state_nb even_state_n state4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XModd_pa odd_stack odd_state_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XModd_pb odd_raw tick_late odd_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XModd_na odd_raw odd_state_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XModd_nb odd_raw tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMeven_pa even_stack even_state_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMeven_pb even_raw tick_late even_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMeven_na even_raw even_state_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMeven_nb even_raw tick_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LINE DRIVERS
* The true lines pull up through a header and the complements pull down through a footer, so in
* power-down only those two devices stand across the supply.
XMheader drive_high asleep vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  $ three lines rise at once
XMfooter drive_low awake vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMdecouple_high vss drive_high vss vss sg13_lv_nmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ supplies the edge, the header the average
XMdecouple_low vdd drive_low vdd vdd sg13_lv_pmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMe1_pre_p e1_pre early1_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe1_pre_n e1_pre early1_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe1_drive_p e1 e1_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ 0.4 pF line
XMe1_drive_n e1 e1_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe1_split_p e1_split e1_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe1_split_n e1_split e1_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe1b_drive_p e1b e1_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe1b_drive_n e1b e1_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe2_pre_p e2_pre early2_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe2_pre_n e2_pre early2_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe2_drive_p e2 e2_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2_drive_n e2 e2_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe2_split_p e2_split e2_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe2_split_n e2_split e2_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe2b_drive_p e2b e2_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2b_drive_n e2b e2_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe3_pre_p e3_pre early3_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe3_pre_n e3_pre early3_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe3_drive_p e3 e3_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3_drive_n e3 e3_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe3_split_p e3_split e3_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe3_split_n e3_split e3_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe3b_drive_p e3b e3_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3b_drive_n e3b e3_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe4_pre_p e4_pre early4_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe4_pre_n e4_pre early4_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe4_drive_p e4 e4_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4_drive_n e4 e4_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMe4_split_p e4_split e4_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMe4_split_n e4_split e4_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMe4b_drive_p e4b e4_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4b_drive_n e4b e4_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp1_pre_p p1_pre phase1_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp1_pre_n p1_pre phase1_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp1_drive_p p1 p1_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp1_drive_n p1 p1_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp1_split_p p1_split p1_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp1_split_n p1_split p1_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp1b_drive_p p1b p1_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp1b_drive_n p1b p1_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp2_pre_p p2_pre phase2_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp2_pre_n p2_pre phase2_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp2_drive_p p2 p2_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp2_drive_n p2 p2_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp2_split_p p2_split p2_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp2_split_n p2_split p2_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp2b_drive_p p2b p2_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp2b_drive_n p2b p2_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp3_pre_p p3_pre phase3_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp3_pre_n p3_pre phase3_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp3_drive_p p3 p3_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp3_drive_n p3 p3_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp3_split_p p3_split p3_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp3_split_n p3_split p3_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp3b_drive_p p3b p3_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp3b_drive_n p3b p3_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp4_pre_p p4_pre phase4_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp4_pre_n p4_pre phase4_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp4_drive_p p4 p4_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp4_drive_n p4 p4_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMp4_split_p p4_split p4_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp4_split_n p4_split p4_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp4b_drive_p p4b p4_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp4b_drive_n p4b p4_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XModd_pre_p odd_pre odd_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XModd_pre_n odd_pre odd_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XModd_drive_p odd odd_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XModd_drive_n odd odd_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XModd_split_p odd_split odd_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XModd_split_n odd_split odd_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XModdb_drive_p oddb odd_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XModdb_drive_n oddb odd_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMeven_pre_p even_pre even_raw vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMeven_pre_n even_pre even_raw drive_low vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMeven_drive_p even even_pre drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMeven_drive_n even even_pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMeven_split_p even_split even_pre drive_high vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMeven_split_n even_split even_pre vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMevenb_drive_p evenb even_split vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMevenb_drive_n evenb even_split drive_low vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* WIRE LOADS
Cwire_coupled coupled vss 5f  $ estimate until drawn
Cwire_received_n received_n vss 2f  $ estimate until drawn
Cwire_received received vss 2f  $ estimate until drawn
Cwire_split_true split_true vss 2f  $ estimate until drawn
Cwire_split_bar split_bar vss 2f  $ estimate until drawn
Cwire_clock_true clock_true vss 5f  $ estimate until drawn
Cwire_clock_bar clock_bar vss 5f  $ estimate until drawn
Cwire_tick tick vss 10f  $ estimate until drawn
Cwire_tick_late tick_late vss 20f  $ estimate until drawn
Cwire_blank blank vss 20f  $ estimate until drawn
Cwire_ring_clock ring_clock vss 10f  $ estimate until drawn
Cwire_ring_clock_bar ring_clock_bar vss 10f  $ estimate until drawn
.ends
