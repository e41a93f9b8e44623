.subckt porlune_phases vdd vss clock power_down enable clock_gated p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd

* POWER DOWN
* awake and header_off move over several nanoseconds on wake, so the header, the footer and the
* receiver come up without kicking the nodes they hold.
XMawake_p awake power_down vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow rise on wake
XMawake_n awake power_down vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMheader_off_p header_off awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMheader_off_n header_off awake vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow fall on wake

* CLOCK RECEIVER
* The replica holds coupled at the trip point of the receiving inverter, so that inverter
* switches where CLOCK crosses its own mean.
XCcouple coupled clock cap_cmim w=11.55u l=11.55u
XRcouple coupled trip vss rppd w=0.5u l=400u  $ time constant of about a clock period
XMreplica_p replica replica vdd vdd sg13_lv_pmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ area for matching against the receiver
XMreplica_n replica replica replica_foot vss sg13_lv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMreplica_foot replica_foot awake vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrip_switch replica awake trip vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long for a low threshold, carries no current
XMreceive_p receive_n coupled vdd vdd sg13_lv_pmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMreceive_n receive_n coupled receive_foot vss sg13_lv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMreceive_foot receive_foot awake vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMreceive_park receive_n awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds receive_n while coupled follows CLOCK
* In power-down coupled is tied to CLOCK, so the coupling capacitor carries no swing and coupled
* stays inside the rails. trip follows through the resistor and needs no park. The clamp passes
* both levels, so coupled leaves it at either clock level without being pushed past a rail.
XMclamp coupled power_down clock vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long for low leakage into coupled
XMclamp_p coupled awake clock vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMreceived_p received receive_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMreceived_n received receive_n vss vss sg13_lv_nmos w=1.53u l=0.13u as=0.5202p ad=0.5202p ps=3.74u pd=3.74u

* SPLITTER
* Both CLOCK edges must arrive as rising edges, one on clock_high and one on clock_low. The pass
* gate matches the inverter's delay and the weak pair pulls the two crossings together.
XMhigh_pass_n clock_high vdd received vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhigh_pass_p clock_high vss received vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlow_p clock_low received vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlow_n clock_low received vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMalign_high_p clock_high clock_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weak
XMalign_high_n clock_high clock_low vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMalign_low_p clock_low clock_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMalign_low_n clock_low clock_high vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DELAYED LEVEL
* late_low and late_high hold the level of the half that has just ended until the edge pulse is
* well under way, and then select the odd or the even lines.
XMlate_low_p late_low received vdd vdd sg13_lv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets the non-overlap gap
XMlate_low_n late_low received vss vss sg13_lv_nmos w=1u l=1.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, so the pulse after a rising edge is as wide as the other
XMlate_high_p late_high late_low vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate_high_n late_high late_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlate_end_p late_end late_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate_end_n late_end late_high vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgated_p clock_gated late_end vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgated_n clock_gated late_end vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* EDGE PULSE
* rise_n and fall_n go low from an edge until the delayed level catches up. The two branches of
* tick swap their stack order, so both edges see the same gate. tick stays high while stopped,
* and run sits above both branches, so each branch node always has a path to vss or to tick_run.
XMrise_pa rise_n clock_high vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrise_pb rise_n late_end vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrise_na rise_n clock_high rise_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrise_nb rise_stack late_end vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfall_pa fall_n clock_low vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfall_pb fall_n late_high vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfall_na fall_n clock_low fall_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfall_nb fall_stack late_high vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtick_a_pa tick rise_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtick_a_pb tick fall_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtick_b_pa tick fall_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtick_b_pb tick rise_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtick_hold tick run vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtick_run tick run tick_run vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
XMtick_run_keep tick_run run_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds the branch tops while stopped
XMtick_a_na tick_run rise_n tick_a_stack vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_a_nb tick_a_stack fall_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_b_na tick_run fall_n tick_b_stack vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_b_nb tick_b_stack rise_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RUN LATCHES
* enable changes just after rising edges, so it is taken in the low half. run then changes only
* inside an edge pulse: it rises in a rising-edge pulse, so the first phase is a whole P1, and
* falls in whichever pulse comes first.
XMstop_pass_n stop_hold late_low enable vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstop_pass_p stop_hold late_high enable vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstop_x_p stop stop_hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMstop_x_n stop stop_hold vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstop_keep_p stop_hold stop vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstop_keep_n stop_hold stop vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMrun_pa run_stack_p stop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets run inside one edge pulse
XMrun_pb run_hold rise_n run_stack_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfall_balance vdd fall_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches the load of run_pb on rise_n
XMrun_na run_hold tick run_stack_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrun_nb run_stack_n stop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrun_park run_hold power_down vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCrun_hold run_hold vss cap_cmim w=3u l=3u  $ absorbs the kicks of rise_n and tick on a weakly held node
XMrun_keep_p run_hold run_n vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak
XMrun_keep_n run_hold run_n vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_n_p run_n run_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrun_n_n run_n run_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrun_p run run_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMrun_n run run_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ holds run against tick through the run switch

* HALF-RATE COUNT
* count_b is taken during odd phases and count_a during even ones, so each is steady while the
* lines that it selects are high. count_a is cleared while stopped, which makes the first phase P1.
* Every latch here passes its data through a transmission gate and holds it with a weak inverter,
* so it has no stack node to float.
XMcount_b_pass_n count_b_hold odd count_a_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_b_pass_p count_b_hold oddb count_a_n vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcount_b_x_p count_b_x count_b_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcount_b_x_n count_b_x count_b_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcount_b_keep_p count_b_hold count_b_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_b_keep_n count_b_hold count_b_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_b_p count_b count_b_x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ holds the gates of the P stacks
XMcount_b_n count_b count_b_x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcount_b_n_p count_b_n count_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcount_b_n_n count_b_n count_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMcount_a_pass_n count_a_hold even count_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_a_pass_p count_a_hold evenb count_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcount_a_x_p count_a_x count_a_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcount_a_x_n count_a_x count_a_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcount_a_keep_p count_a_hold count_a_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_a_keep_n count_a_hold count_a_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_a_p count_a count_a_x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ holds the gates of the P stacks
XMcount_a_n count_a count_a_x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcount_a_n_p count_a_n count_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcount_a_n_n count_a_n count_a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcount_clear count_a_hold run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SLOT COUNTER
* A ring of six latches carries one slot from rank to rank. The even enables are taken during odd
* phases and the odd enables during even ones, each from the previous slot of the other rank.
XMslot0_even_pass_n slot0_even_hold odd slot2_odd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot0_even_pass_p slot0_even_hold oddb slot2_odd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMslot0_even_x_p slot0_even_x slot0_even_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMslot0_even_x_n slot0_even_x slot0_even_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot0_even_keep_p slot0_even_hold slot0_even_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot0_even_keep_n slot0_even_hold slot0_even_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot0_even_out_p slot0_even slot0_even_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a whole phase to settle
XMslot0_even_out_n slot0_even slot0_even_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMslot1_even_pass_n slot1_even_hold odd slot0_odd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot1_even_pass_p slot1_even_hold oddb slot0_odd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMslot1_even_x_p slot1_even_x slot1_even_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMslot1_even_x_n slot1_even_x slot1_even_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot1_even_keep_p slot1_even_hold slot1_even_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot1_even_keep_n slot1_even_hold slot1_even_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot1_even_out_p slot1_even slot1_even_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot1_even_out_n slot1_even slot1_even_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMslot2_even_pass_n slot2_even_hold odd slot1_odd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot2_even_pass_p slot2_even_hold oddb slot1_odd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMslot2_even_x_p slot2_even_x slot2_even_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMslot2_even_x_n slot2_even_x slot2_even_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot2_even_keep_p slot2_even_hold slot2_even_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot2_even_keep_n slot2_even_hold slot2_even_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot2_even_out_p slot2_even slot2_even_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot2_even_out_n slot2_even slot2_even_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMslot0_odd_pass_n slot0_odd_hold even slot2_even vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot0_odd_pass_p slot0_odd_hold evenb slot2_even vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMslot0_odd_x_p slot0_odd_x slot0_odd_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMslot0_odd_x_n slot0_odd_x slot0_odd_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot0_odd_keep_p slot0_odd_hold slot0_odd_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot0_odd_keep_n slot0_odd_hold slot0_odd_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot0_odd_out_p slot0_odd slot0_odd_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot0_odd_out_n slot0_odd slot0_odd_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMslot1_odd_pass_n slot1_odd_hold even slot0_even vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot1_odd_pass_p slot1_odd_hold evenb slot0_even vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMslot1_odd_x_p slot1_odd_x slot1_odd_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMslot1_odd_x_n slot1_odd_x slot1_odd_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot1_odd_keep_p slot1_odd_hold slot1_odd_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot1_odd_keep_n slot1_odd_hold slot1_odd_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot1_odd_out_p slot1_odd slot1_odd_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot1_odd_out_n slot1_odd slot1_odd_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMslot2_odd_pass_n slot2_odd_hold even slot1_even vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot2_odd_pass_p slot2_odd_hold evenb slot1_even vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMslot2_odd_x_p slot2_odd_x slot2_odd_hold vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMslot2_odd_x_n slot2_odd_x slot2_odd_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot2_odd_keep_p slot2_odd_hold slot2_odd_x vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot2_odd_keep_n slot2_odd_hold slot2_odd_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMslot2_odd_out_p slot2_odd slot2_odd_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslot2_odd_out_n slot2_odd slot2_odd_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SLOT CLEAR
* While stopped, run clears the ring to slot0_odd and slot1_even.
XMclear_slot0_even slot0_even_hold run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclear_slot2_even slot2_even_hold run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclear_slot1_odd slot1_odd_hold run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclear_slot2_odd slot2_odd_hold run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclear_slot1_even slot1_even_hold run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclear_slot0_odd slot0_odd_hold run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* LINE DRIVERS
* The true lines pull up through a header and the complements pull down through a footer, so in
* power-down only those two devices stand across the supply. Every E line falls on tick through
* its own NMOS, and each P line follows one gate after its odd or even complement, which gives the
* E lead.
XMheader drive_high header_off vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u  $ three lines rise at once
XMfooter drive_low awake vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XMdecouple_high vss drive_high vss vss sg13_lv_nmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ supplies the edge, the header the average
XMdecouple_low vdd drive_low vdd vdd sg13_lv_pmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* HALF RAILS
* Each stack node of a line driver is driven in every state, from its rail or by a pull-down on
* the input that cuts it off, so no edge can kick it past the supply. The clamps hold both rails
* low until the header is on, because late_low and late_high start to move before drive_high is up.
XMrail_odd_clamp rail_odd header_off vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long, so it lets go after the header is on
XMrail_even_clamp rail_even header_off vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrail_odd_p rail_odd late_low drive_high vdd sg13_lv_pmos w=32u l=0.13u ng=6 as=7.68p ad=6.08p ps=45.55u pd=34.28u  $ odd and one E line at once
XMrail_odd_n rail_odd late_low vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ empties the rail inside the edge pulse
XMrail_even_p rail_even late_high drive_high vdd sg13_lv_pmos w=32u l=0.13u ng=6 as=7.68p ad=6.08p ps=45.55u pd=34.28u
XMrail_even_n rail_even late_high vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ODD AND EVEN
XModd_p odd tick rail_odd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XModd_na odd tick vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XModd_nb odd late_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XModdb_p oddb odd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
XModdb_n oddb odd drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMeven_p even tick rail_even vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMeven_na even tick vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMeven_nb even late_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMevenb_p evenb even vdd vdd sg13_lv_pmos w=16u l=0.13u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
XMevenb_n evenb even drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* E LINES
XMe1_pa e1_stack count_a rail_odd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe1_pb e1 tick e1_stack vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe1_stack_na e1_stack count_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe1_stack_nb e1_stack late_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe1_na e1 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe1_nb e1 late_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1_nc e1 count_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1b_p e1b e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe1b_n e1b e1 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMe2_pa e2_stack count_b_n rail_even vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2_pb e2 tick e2_stack vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2_stack_na e2_stack count_b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2_stack_nb e2_stack late_high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2_na e2 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe2_nb e2 late_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2_nc e2 count_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2b_p e2b e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe2b_n e2b e2 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMe3_pa e3_stack count_a_n rail_odd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3_pb e3 tick e3_stack vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3_stack_na e3_stack count_a_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe3_stack_nb e3_stack late_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe3_na e3 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe3_nb e3 late_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe3_nc e3 count_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe3b_p e3b e3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe3b_n e3b e3 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMe4_pa e4_stack count_b rail_even vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4_pb e4 tick e4_stack vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4_stack_na e4_stack count_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe4_stack_nb e4_stack late_high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe4_na e4 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe4_nb e4 late_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe4_nc e4 count_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe4b_p e4b e4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe4b_n e4b e4 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P LINES
XMp1_pa p1_stack count_a drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp1_pb p1 oddb p1_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp1_stack_n p1_stack count_a vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ holds the stack node against the gate edge
XMp1_na p1 oddb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp1_nb p1 count_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1b_p p1b p1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp1b_n p1b p1 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

XMp2_pa p2_stack count_b_n drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp2_pb p2 evenb p2_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp2_stack_n p2_stack count_b_n vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp2_na p2 evenb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp2_nb p2 count_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2b_p p2b p2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp2b_n p2b p2 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

XMp3_pa p3_stack count_a_n drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp3_pb p3 oddb p3_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp3_stack_n p3_stack count_a_n vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp3_na p3 oddb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp3_nb p3 count_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp3b_p p3b p3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp3b_n p3b p3 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

XMp4_pa p4_stack count_b drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp4_pb p4 evenb p4_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.611p ad=7.611p ps=44.1u pd=44.1u
XMp4_stack_n p4_stack count_b vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp4_na p4 evenb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp4_nb p4 count_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp4b_p p4b p4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp4b_n p4b p4 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRE LOADS
Cwire_coupled coupled vss 5f  $ estimate until drawn
Cwire_receive_n receive_n vss 2f  $ estimate until drawn
Cwire_received received vss 3f  $ estimate until drawn
Cwire_clock_high clock_high vss 2f  $ estimate until drawn
Cwire_clock_low clock_low vss 2f  $ estimate until drawn
Cwire_late_low late_low vss 10f  $ estimate until drawn
Cwire_late_high late_high vss 10f  $ estimate until drawn
Cwire_rise_n rise_n vss 3f  $ estimate until drawn
Cwire_fall_n fall_n vss 3f  $ estimate until drawn
Cwire_tick tick vss 20f  $ estimate until drawn
Cwire_count_a count_a vss 5f  $ estimate until drawn
Cwire_count_b count_b vss 5f  $ estimate until drawn
Cwire_run run vss 5f  $ estimate until drawn
Cwire_run_n run_n vss 5f  $ estimate until drawn
Cwire_drive_high drive_high vss 20f  $ estimate until drawn
Cwire_drive_low drive_low vss 20f  $ estimate until drawn
Cwire_rail_odd rail_odd vss 10f  $ estimate until drawn
Cwire_rail_even rail_even vss 10f  $ estimate until drawn
.ends
