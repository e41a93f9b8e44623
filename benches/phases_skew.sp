Porlune phase generator, set A to set B sampling skew

.param fclock=21.4e6 tclock={1/fclock} wire=60f

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vswitch_low switch_low 0 0.3
Vswitch_mid switch_mid 0 0.6

* CLOCK
* The clock starts with a falling edge from a level that leaves the coupling capacitor at its
* running charge. That charge follows the resistor corner, which goes with the supply here, so
* the level does too. A start 0.03 of the supply off costs about 12 ps that decays over several
* hundred nanoseconds.
.param start_drop={(0.40+(1.2-vdd)*0.15)*vdd}
Vclock clock_swing clock_mean pulse({vdd} 0 5n 0.5n 0.5n {tclock/2-0.5n} {tclock})
Vclock_mean clock_mean 0 pwl(0 {-start_drop} 5n {-start_drop} 5.5n 0)
Rclock clock_swing clock 50
Cclock_pin clock 0 0.3p

* POWER-DOWN AND ENABLE
Vpower_down power_down_source 0 0
Rpower_down power_down_source power_down 100
Venable enable_source 0 pwl(0 0 6n 0 6.2n {vdd})
Renable enable_source enable 1k

* PHASE GENERATOR
Xphases vdd 0 clock power_down enable clock_gated p1 p2 p3 p4 p1b p2b p3b p4b
+ e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd porlune_phases

* LINE LOADS
* Switch gates of both resonators, the OTAs' CMFB and the DAC, with 60 fF of route. Gate
* capacitance is about 1.5 fF/um (NMOS) and 1.1 fF/um (PMOS) here, so the units give 0.5 pF (P),
* 0.2 pF (E), 0.3 pF (odd, even), 0.45 pF (P complements) and 0.25 pF (odd, even complements).
.subckt true_line_load line low units=1
XMgate low line low 0 sg13_lv_nmos w=10u l=0.13u m={units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
Croute line 0 {wire}
.ends
.subckt bar_line_load line mid supply units=1
XMgate mid line mid supply sg13_lv_pmos w=10u l=0.13u m={units} as=3.4p ad=3.4p ps=20.68u pd=20.68u
Croute line 0 {wire}
.ends
Xload_p1 p1 switch_low true_line_load units=29
Xload_p2 p2 switch_low true_line_load units=29
Xload_p3 p3 switch_low true_line_load units=29
Xload_p4 p4 switch_low true_line_load units=29
Xload_e1 e1 switch_low true_line_load units=9
Xload_e2 e2 switch_low true_line_load units=9
Xload_e3 e3 switch_low true_line_load units=9
Xload_e4 e4 switch_low true_line_load units=9
Xload_odd odd switch_low true_line_load units=16
Xload_even even switch_low true_line_load units=16
Xload_p1b p1b switch_mid vdd_logic bar_line_load units=35
Xload_p2b p2b switch_mid vdd_logic bar_line_load units=35
Xload_p3b p3b switch_mid vdd_logic bar_line_load units=35
Xload_p4b p4b switch_mid vdd_logic bar_line_load units=35
Xload_oddb oddb switch_mid vdd_logic bar_line_load units=17
Xload_evenb evenb switch_mid vdd_logic bar_line_load units=17
Croute_e1b e1b 0 {wire}
Croute_e2b e2b 0 {wire}
Croute_e3b e3b 0 {wire}
Croute_e4b e4b 0 {wire}

* SLOT ENABLE LOADS
* Six gate inputs of 1 um NMOS and 2 um PMOS (slot drivers of the first resonator and bit latches
* of the DAC) and 30 fF of route on each enable.
.subckt enable_load line supply
XMgate_n 0 line 0 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMgate_p supply line supply supply sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
Croute line 0 30f
.ends
Xload_slot0_even slot0_even vdd_logic enable_load
Xload_slot0_odd slot0_odd vdd_logic enable_load
Xload_slot1_even slot1_even vdd_logic enable_load
Xload_slot1_odd slot1_odd vdd_logic enable_load
Xload_slot2_even slot2_even vdd_logic enable_load
Xload_slot2_odd slot2_odd vdd_logic enable_load

.csparam supply={vdd}
.csparam period={tclock}
.control
set num_threads=1
save v(p1) v(e1) v(e2) v(e3) v(e4) v(xphases.received)
tran 1n 0.222u
let half = supply/2

* SKEW IN THE SECOND CYCLE
* Set B samples on the falls of e1 and e3, set A on the next falls of e2 and e4. The first cycle
* still carries the start of the lines and is skipped. received shows the share of the receiver.
let fall1 = -1
let fall2 = -1
let fall3 = -1
let fall4 = -1
let received_fall = -1
let received_rise = -1
meas tran first_p1 when v(p1)=$&half rise=1
meas tran fall1 when v(e1)=$&half fall=2 from=$&first_p1
meas tran fall2 when v(e2)=$&half fall=2 from=$&first_p1
meas tran fall3 when v(e3)=$&half fall=2 from=$&first_p1
meas tran fall4 when v(e4)=$&half fall=2 from=$&first_p1
let search = fall1 - 5n
meas tran received_fall when v(xphases.received)=$&half fall=1 from=$&search
meas tran received_rise when v(xphases.received)=$&half rise=1 from=$&received_fall
let skew_signed_ps = ((fall2 - fall1 + fall4 - fall3)/2 - period/2)*1e12
let skew_received_ps = (received_rise - received_fall - period/2)*1e12
let skew_ps = abs(skew_signed_ps)
* A missing edge leaves the figure at a value that fails.
if fall1 < 0 | fall2 < fall1 | fall3 < fall2 | fall4 < fall3 | received_rise < received_fall
  let skew_ps = 1000
end
echo "skew_signed_ps = $&skew_signed_ps"
echo "skew_received_ps = $&skew_received_ps"
echo "skew_ps = $&skew_ps"
rusage totcputime
.endc
.end
