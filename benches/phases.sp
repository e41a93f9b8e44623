Porlune phase generator with its line loads, from power-down through wake

.param fclock=21.4e6 tclock={1/fclock} wire=60f

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vswitch_low switch_low 0 0.3
Vswitch_mid switch_mid 0 0.6

* CLOCK AND POWER-DOWN
Vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclock/2-0.5n} {tclock})
Rclock clock_source clock 50
Cclock_pin clock 0 0.3p
Vpower_down power_down_source 0 pwl(0 {vdd} 0.4u {vdd} 0.4002u 0)
Rpower_down power_down_source power_down 100

* SEQUENCER STAND-IN
* A kit flip-flop on clock_gated raises enable just after a rising edge, as the sequencer does.
Vrequest request 0 pwl(0 0 0.7u 0 0.7002u {vdd})
Xwake wake power_down vdd_logic 0 sg13g2_inv_1
Xenable enable enable_n clock_gated request wake vdd_logic 0 sg13g2_dfrbp_1

* PHASE GENERATOR
Xphases vdd 0 clock power_down enable clock_gated p1 p2 p3 p4 p1b p2b p3b p4b
+ e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb porlune_phases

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
* Nothing uses the E complements, so they carry route only.
Croute_e1b e1b 0 {wire}
Croute_e2b e2b 0 {wire}
Croute_e3b e3b 0 {wire}
Croute_e4b e4b 0 {wire}

.csparam supply={vdd}
.csparam period={tclock}
.control
save i(vdd) v(clock) v(clock_gated) v(enable) v(p1) v(p2) v(p3) v(p4) v(e1) v(e2) v(e3) v(e4)
+ v(p1b) v(odd) v(even) v(oddb) v(evenb)
tran 1n 1.3u
let half = supply/2
let low_level = supply*0.1
let high_level = supply*0.9

* POWER-DOWN WITH CLOCK RUNNING
meas tran idown avg i(vdd) from=0.2u to=0.4u
let power_down_ua = -idown*1e6
echo "power_down_ua = $&power_down_ua"
meas tran sleeping_clock max v(clock_gated) from=0.1u to=0.4u
meas tran sleeping_line max v(p1) from=0.1u to=0.4u
let sleep_peak_v = sleeping_clock
if sleeping_line > sleep_peak_v
  let sleep_peak_v = sleeping_line
end
echo "sleep_peak_v = $&sleep_peak_v"

* FIRST PHASE AFTER ENABLE
meas tran enable_rise when v(enable)=$&half rise=1
meas tran first_p1 when v(p1)=$&half rise=1
meas tran first_p1_end when v(p1)=$&half fall=1
meas tran first_p2 when v(p2)=$&half rise=1
meas tran first_p3 when v(p3)=$&half rise=1
meas tran first_p4 when v(p4)=$&half rise=1
meas tran first_e2 when v(e2)=$&half rise=1
meas tran first_e4 when v(e4)=$&half rise=1
let search = first_p1 - 5n
meas tran edge_before when v(clock)=$&half rise=1 from=$&search
let first_phase_ok = 1
if first_p1 < enable_rise
  let first_phase_ok = 0
end
if first_p2 < first_p1
  let first_phase_ok = 0
end
if first_p3 < first_p1
  let first_phase_ok = 0
end
if first_p4 < first_p1
  let first_phase_ok = 0
end
if first_e2 < first_p1
  let first_phase_ok = 0
end
if first_e4 < first_p1
  let first_phase_ok = 0
end
if edge_before > first_p1
  let first_phase_ok = 0
end
if first_p1_end - first_p1 < period/2 - 2n
  let first_phase_ok = 0
end
echo "first_phase_ok = $&first_phase_ok"

* GAPS, LEADS AND SKEW OVER FOUR CYCLES
* Set B samples on the falls of e1 and e3, set A on the next falls of e2 and e4.
let nonoverlap = 1
let early = 1
let spacing = 0
let stale = 0
let cycle = 2
while cycle < 6
  let next = cycle + 1
  let gap12 = -1
  let gap23 = -1
  let gap34 = -1
  let gap41 = -1
  let lead1 = -1
  let lead2 = -1
  let lead3 = -1
  let lead4 = -1
  let space12 = -1
  let space34 = -1
  meas tran gap12 trig v(p1) val=$&half fall=$&cycle targ v(p2) val=$&half rise=$&cycle
  meas tran gap23 trig v(p2) val=$&half fall=$&cycle targ v(p3) val=$&half rise=$&cycle
  meas tran gap34 trig v(p3) val=$&half fall=$&cycle targ v(p4) val=$&half rise=$&cycle
  meas tran gap41 trig v(p4) val=$&half fall=$&cycle targ v(p1) val=$&half rise=$&next
  meas tran lead1 trig v(e1) val=$&half fall=$&cycle targ v(p1) val=$&half fall=$&cycle
  meas tran lead2 trig v(e2) val=$&half fall=$&cycle targ v(p2) val=$&half fall=$&cycle
  meas tran lead3 trig v(e3) val=$&half fall=$&cycle targ v(p3) val=$&half fall=$&cycle
  meas tran lead4 trig v(e4) val=$&half fall=$&cycle targ v(p4) val=$&half fall=$&cycle
  meas tran space12 trig v(e1) val=$&half fall=$&cycle targ v(e2) val=$&half fall=$&cycle
  meas tran space34 trig v(e3) val=$&half fall=$&cycle targ v(e4) val=$&half fall=$&cycle
  let gaps = vector(4)
  let gaps[0] = gap12
  let gaps[1] = gap23
  let gaps[2] = gap34
  let gaps[3] = gap41
  let leads = vector(4)
  let leads[0] = lead1
  let leads[1] = lead2
  let leads[2] = lead3
  let leads[3] = lead4
  if vecmin(gaps) < nonoverlap
    let nonoverlap = vecmin(gaps)
  end
  if vecmin(leads) < early
    let early = vecmin(leads)
  end
  if vecmin(gaps) < 0 | vecmin(leads) < 0 | space12 < 0 | space34 < 0
    let stale = 1
  end
  let spacing = spacing + space12 + space34
  let cycle = cycle + 1
end
let nonoverlap_ns = nonoverlap*1e9
let early_ns = early*1e9
let skew_ps = abs(spacing/8 - period/2)*1e12
* A missing edge leaves the figures at values that fail.
if stale > 0
  let nonoverlap_ns = 0
  let early_ns = 0
  let skew_ps = 1000
end
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "skew_ps = $&skew_ps"

* RUNNING CURRENT OVER FOUR CYCLES
meas tran window_start when v(p1)=$&half rise=2
meas tran window_stop when v(p1)=$&half rise=6
meas tran irun avg i(vdd) from=window_start to=window_stop
let run_ua = -irun*1e6
echo "run_ua = $&run_ua"

* EDGES OF THE SLOWEST LINES
meas tran rise_p1 trig v(p1) val=$&low_level rise=4 targ v(p1) val=$&high_level rise=4
meas tran fall_p1 trig v(p1) val=$&high_level fall=4 targ v(p1) val=$&low_level fall=4
meas tran rise_p1b trig v(p1b) val=$&low_level rise=4 targ v(p1b) val=$&high_level rise=4
meas tran fall_p1b trig v(p1b) val=$&high_level fall=4 targ v(p1b) val=$&low_level fall=4
meas tran fall_e1 trig v(e1) val=$&high_level fall=4 targ v(e1) val=$&low_level fall=4
meas tran rise_odd trig v(odd) val=$&low_level rise=3 targ v(odd) val=$&high_level rise=3
meas tran fall_evenb trig v(evenb) val=$&high_level fall=3 targ v(evenb) val=$&low_level fall=3
let edges = vector(7)
let edges[0] = rise_p1
let edges[1] = fall_p1
let edges[2] = rise_p1b
let edges[3] = fall_p1b
let edges[4] = fall_e1
let edges[5] = rise_odd
let edges[6] = fall_evenb
let edge_ns = vecmax(edges)*1e9
echo "edge_ns = $&edge_ns"
.endc
.end
