.subckt porlune_phases vdd vss clock power_down enable clock_gated p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb

* POWER DOWN
XMawake_p awake power_down vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMawake_n awake power_down vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLOCK RECEIVER
* The replica holds coupled at the trip point of the receiving inverter, so that inverter
* switches where CLOCK crosses its own mean. The second inverter equals the first, so their
* rise and fall delays cancel in pairs.
XCcouple coupled clock cap_cmim w=11.55u l=11.55u
XRcouple coupled trip vss rppd w=0.5u l=400u  $ time constant of about a clock period
XMreplica_p replica replica vdd vdd sg13_lv_pmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ area for matching against the receiver
XMreplica_n replica replica replica_foot vss sg13_lv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMreplica_foot replica_foot awake vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* In power-down the resistor end is parked and the replica cut off, so CLOCK cannot pump the
* replica's junctions through the coupling capacitor.
XMtrip_switch replica awake trip vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long for a low threshold, carries no current
XMtrip_park trip power_down vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMreceive_p receive_n coupled vdd vdd sg13_lv_pmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMreceive_n receive_n coupled receive_foot vss sg13_lv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMreceive_foot receive_foot awake vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMreceive_park receive_n awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
XMlate_low_p late_low received vdd vdd sg13_lv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets the non-overlap gap
XMlate_low_n late_low received vss vss sg13_lv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlate_high_p late_high late_low vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate_high_n late_high late_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlate_end_p late_end late_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlate_end_n late_end late_high vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgated_p clock_gated late_end vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgated_n clock_gated late_end vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* EDGE PULSE
* rise_n and fall_n go low from an edge until the delayed level catches up. The two halves of
* tick swap their stack order, so both edges see the same gate. tick stays high while stopped.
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
XMtick_a_pc tick run vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtick_a_na tick rise_n tick_a_stack1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_a_nb tick_a_stack1 fall_n tick_a_stack2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_a_nc tick_a_stack2 run vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_b_pa tick fall_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtick_b_pb tick rise_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtick_b_pc tick run vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtick_b_na tick fall_n tick_b_stack1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_b_nb tick_b_stack1 rise_n tick_b_stack2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtick_b_nc tick_b_stack2 run vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RUN LATCHES
* enable changes just after rising edges, so it is taken in the low half. run then changes only
* inside an edge pulse: it rises in a rising-edge pulse, so the first phase is a whole P1, and
* falls in whichever pulse comes first.
XMstop_pa stop_stack_p enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstop_pb stop late_high stop_stack_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstop_na stop late_low stop_stack_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstop_nb stop_stack_n enable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_pa run_stack_p stop vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrun_pb run rise_n run_stack_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrun_na run tick run_stack_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_nb run_stack_n stop vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_park run power_down vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HALF-RATE COUNT
* count_b is taken during odd phases and count_a during even ones, so each is steady while the
* lines that it selects are high. count_a starts at zero, which makes the first phase P1.
XMcount_b_pa count_b_stack_p count_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcount_b_pb count_b oddb count_b_stack_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcount_b_na count_b odd count_b_stack_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_b_nb count_b_stack_n count_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_b_inv_p count_b_n count_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcount_b_inv_n count_b_n count_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcount_a_pa count_a_stack_p count_b_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcount_a_pb count_a evenb count_a_stack_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcount_a_na count_a even count_a_stack_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_a_nb count_a_stack_n count_b_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_a_inv_p count_a_n count_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcount_a_inv_n count_a_n count_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcount_park count_b power_down vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_clear_a count_a stop count_clear_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcount_clear_b count_clear_stack evenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LINE DRIVERS
* The true lines pull up through a header and the complements pull down through a footer, so in
* power-down only those two devices stand across the supply. Every E line falls on tick through
* its own NMOS, and each P line follows one gate after its odd or even complement, which gives the
* E lead.
XMheader drive_high power_down vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u  $ three lines rise at once
XMfooter drive_low awake vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XMdecouple_high vss drive_high vss vss sg13_lv_nmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ supplies the edge, the header the average
XMdecouple_low vdd drive_low vdd vdd sg13_lv_pmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XModd_pa odd_stack late_low drive_high vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XModd_pb odd tick odd_stack vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XModd_na odd tick vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XModd_nb odd late_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XModdb_p oddb odd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=3 as=3.84p ad=3.84p ps=22.7733u pd=22.7733u
XModdb_n oddb odd drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMeven_pa even_stack late_high drive_high vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMeven_pb even tick even_stack vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMeven_na even tick vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMeven_nb even late_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMevenb_p evenb even vdd vdd sg13_lv_pmos w=16u l=0.13u ng=3 as=3.84p ad=3.84p ps=22.7733u pd=22.7733u
XMevenb_n evenb even drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe1_pa e1_stack1 late_low drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe1_pb e1_stack2 count_a e1_stack1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe1_pc e1 tick e1_stack2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe1_na e1 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe1_nb e1 late_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1_nc e1 count_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1b_p e1b e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe1b_n e1b e1 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMe2_pa e2_stack1 late_high drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2_pb e2_stack2 count_b_n e2_stack1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2_pc e2 tick e2_stack2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe2_na e2 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe2_nb e2 late_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2_nc e2 count_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2b_p e2b e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe2b_n e2b e2 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMe3_pa e3_stack1 late_low drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3_pb e3_stack2 count_a_n e3_stack1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3_pc e3 tick e3_stack2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe3_na e3 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe3_nb e3 late_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe3_nc e3 count_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe3b_p e3b e3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe3b_n e3b e3 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMe4_pa e4_stack1 late_high drive_high vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4_pb e4_stack2 count_b e4_stack1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4_pc e4 tick e4_stack2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMe4_na e4 tick vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMe4_nb e4 late_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe4_nc e4 count_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe4b_p e4b e4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe4b_n e4b e4 drive_low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp1_pa p1_stack count_a drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp1_pb p1 oddb p1_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp1_na p1 oddb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp1_nb p1 count_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1b_p p1b p1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp1b_n p1b p1 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp2_pa p2_stack count_b_n drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp2_pb p2 evenb p2_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp2_na p2 evenb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp2_nb p2 count_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2b_p p2b p2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp2b_n p2b p2 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp3_pa p3_stack count_a_n drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp3_pb p3 oddb p3_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp3_na p3 oddb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp3_nb p3 count_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp3b_p p3b p3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMp3b_n p3b p3 drive_low vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp4_pa p4_stack count_b drive_high vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
XMp4_pb p4 evenb p4_stack vdd sg13_lv_pmos w=36u l=0.13u ng=7 as=7.6114p ad=7.6114p ps=44.1029u pd=44.1029u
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
Cwire_drive_high drive_high vss 20f  $ estimate until drawn
Cwire_drive_low drive_low vss 20f  $ estimate until drawn
.ends
