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
Vpower_down power_down_source 0 pwl(0 {vdd} 0.15u {vdd} 0.1502u 0)
Rpower_down power_down_source power_down 100

* SEQUENCER STAND-IN
* A kit flip-flop on clock_gated raises enable just after a rising edge, as the sequencer does.
Vrequest request 0 pwl(0 0 0.25u 0 0.2502u {vdd})
Xwake wake power_down vdd_logic 0 sg13g2_inv_1
Xenable enable enable_n clock_gated request wake vdd_logic 0 sg13g2_dfrbp_1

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
save i(vdd) v(clock) v(enable) v(xphases.awake) v(xphases.clock_high) v(xphases.clock_low)
+ v(xphases.count_a) v(xphases.count_a_hold) v(xphases.count_a_n) v(xphases.count_a_x)
+ v(xphases.count_b) v(xphases.count_b_hold) v(xphases.count_b_n) v(xphases.count_b_x)
+ v(xphases.coupled) v(xphases.drive_high) v(xphases.drive_low) v(xphases.e1_stack)
+ v(xphases.e2_stack) v(xphases.e3_stack) v(xphases.e4_stack) v(xphases.fall_n)
+ v(xphases.fall_stack) v(xphases.header_off) v(xphases.late_end) v(xphases.late_high)
+ v(xphases.late_low) v(xphases.p1_stack) v(xphases.p2_stack) v(xphases.p3_stack)
+ v(xphases.p4_stack) v(xphases.rail_even) v(xphases.rail_odd) v(xphases.receive_foot)
+ v(xphases.receive_n) v(xphases.received) v(xphases.replica) v(xphases.replica_foot)
+ v(xphases.rise_n) v(xphases.rise_stack) v(xphases.run) v(xphases.run_hold) v(xphases.run_n)
+ v(xphases.run_stack_n) v(xphases.run_stack_p) v(xphases.slot0_even_hold)
+ v(xphases.slot0_even_x) v(xphases.slot0_odd_hold) v(xphases.slot0_odd_x)
+ v(xphases.slot1_even_hold) v(xphases.slot1_even_x) v(xphases.slot1_odd_hold)
+ v(xphases.slot1_odd_x) v(xphases.slot2_even_hold) v(xphases.slot2_even_x)
+ v(xphases.slot2_odd_hold) v(xphases.slot2_odd_x) v(xphases.stop) v(xphases.stop_hold)
+ v(xphases.tick) v(xphases.tick_a_stack) v(xphases.tick_b_stack) v(xphases.tick_run)
+ v(xphases.trip) v(clock_gated) v(p1) v(p2) v(p3) v(p4) v(p1b) v(p2b)
+ v(p3b) v(p4b) v(e1) v(e2) v(e3) v(e4) v(e1b) v(e2b) v(e3b) v(e4b) v(odd) v(even) v(oddb)
+ v(evenb) v(slot0_even) v(slot0_odd) v(slot1_even) v(slot1_odd) v(slot2_even) v(slot2_odd)
tran 1n 0.66u
let half = supply/2
let low_level = supply*0.1
let high_level = supply*0.9
let step = period/2

* POWER-DOWN WITH CLOCK RUNNING
meas tran idown avg i(vdd) from=0.05u to=0.15u
let power_down_ua = -idown*1e6
echo "power_down_ua = $&power_down_ua"
meas tran sleeping_clock max v(clock_gated) from=0.02u to=0.15u
meas tran sleeping_line max v(p1) from=0.02u to=0.15u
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
if first_p1_end - first_p1 < step - 2n
  let first_phase_ok = 0
end
echo "first_phase_ok = $&first_phase_ok"

* GAPS AND LEADS OVER TWO CYCLES
* A phase's switches are off once its P and parity lines have fallen and their complements have
* risen, and the next phase's switches start to close when the first of its lines moves.
set this_p = ( p1 p2 p3 p4 )
set this_pb = ( p1b p2b p3b p4b )
set this_e = ( e1 e2 e3 e4 )
set this_line = ( odd even odd even )
set this_lineb = ( oddb evenb oddb evenb )
set next_p = ( p2 p3 p4 p1 )
set next_pb = ( p2b p3b p4b p1b )
set next_e = ( e2 e3 e4 e1 )
set next_line = ( even odd even odd )
set next_lineb = ( evenb oddb evenb oddb )
let nonoverlap = 1
let early = 1
let stale = 0
let cycle = 2
while cycle < 4
  foreach k 1 2 3 4
    let e_fall = -1
    let p_fall = -1
    let pb_rise = -1
    let line_fall = -1
    let lineb_rise = -1
    let p_rise = -1
    let pb_fall = -1
    let e_rise = -1
    let line_rise = -1
    let lineb_fall = -1
    let off = vector(4)
    let on = vector(5)
    meas tran e_fall when v($this_e[$k])=$&half fall=$&cycle
    let from = e_fall - 1n
    meas tran p_fall when v($this_p[$k])=$&half fall=1 from=$&from
    meas tran pb_rise when v($this_pb[$k])=$&half rise=1 from=$&from
    meas tran line_fall when v($this_line[$k])=$&half fall=1 from=$&from
    meas tran lineb_rise when v($this_lineb[$k])=$&half rise=1 from=$&from
    meas tran p_rise when v($next_p[$k])=$&half rise=1 from=$&from
    meas tran pb_fall when v($next_pb[$k])=$&half fall=1 from=$&from
    meas tran e_rise when v($next_e[$k])=$&half rise=1 from=$&from
    meas tran line_rise when v($next_line[$k])=$&half rise=1 from=$&from
    meas tran lineb_fall when v($next_lineb[$k])=$&half fall=1 from=$&from
    let off[0] = p_fall
    let off[1] = pb_rise
    let off[2] = line_fall
    let off[3] = lineb_rise
    let on[0] = p_rise
    let on[1] = pb_fall
    let on[2] = e_rise
    let on[3] = line_rise
    let on[4] = lineb_fall
    let gap = vecmin(on) - vecmax(off)
    if gap < nonoverlap
      let nonoverlap = gap
    end
    if p_fall - e_fall < early
      let early = p_fall - e_fall
    end
    if e_fall < 0 | vecmin(off) < e_fall | vecmin(on) < e_fall
      let stale = 1
    end
  end
  let cycle = cycle + 1
end
let nonoverlap_ns = nonoverlap*1e9
let early_ns = early*1e9
* A missing edge leaves the figures at values that fail.
if stale > 0
  let nonoverlap_ns = 0
  let early_ns = 0
end
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"

* SLOT SEQUENCE
* Phase n after the first P1 samples in slot n mod 3. The enables of its parity are read in the
* middle of each of fourteen phases.
let slot_errors = 0
let n = 0
while n < 14
  let at = first_p1 + n*step + step/2
  let slot = n - 3*floor(n/3)
  let parity = n - 2*floor(n/2)
  foreach s 0 1 2
    if parity = 0
      meas tran level find v(slot{$s}_odd) at=$&at
    else
      meas tran level find v(slot{$s}_even) at=$&at
    end
    if $s = slot & level < half
      let slot_errors = slot_errors + 1
    end
    if $s <> slot & level > half
      let slot_errors = slot_errors + 1
    end
  end
  let n = n + 1
end
echo "slot_errors = $&slot_errors"

* SLOT ENABLE SETTLING
* From each enable's first rise and first fall after the first P1. The margin runs from the
* enable within 10% of its new level to the next rise of a line of its parity, and the hold from
* the last fall of such a line to the enable leaving 10% of its old level.
set parity_line = ( odd even )
set parity_first_e = ( e1 e2 )
set parity_second_e = ( e3 e4 )
let margin = 1
let hold = 1
foreach i 1 2
  foreach s 0 1 2
    set enable = slot{$s}_$parity_line[$i]
    meas tran settle_rise when v($enable)=$&high_level rise=1 from=$&first_p1
    meas tran settle_fall when v($enable)=$&low_level fall=1 from=$&first_p1
    meas tran leave_rise when v($enable)=$&low_level rise=1 from=$&first_p1
    meas tran leave_fall when v($enable)=$&high_level fall=1 from=$&first_p1
    let settles = vector(2)
    let settles[0] = settle_rise
    let settles[1] = settle_fall
    let leaves = vector(2)
    let leaves[0] = leave_rise
    let leaves[1] = leave_fall
    let k = 0
    while k < 2
      let settle = settles[k]
      let back = leaves[k] - step
      meas tran line_next when v($parity_line[$i])=$&half rise=1 from=$&settle
      meas tran first_e_next when v($parity_first_e[$i])=$&half rise=1 from=$&settle
      meas tran second_e_next when v($parity_second_e[$i])=$&half rise=1 from=$&settle
      meas tran line_last when v($parity_line[$i])=$&half fall=1 from=$&back
      let next_rise = vector(3)
      let next_rise[0] = line_next
      let next_rise[1] = first_e_next
      let next_rise[2] = second_e_next
      if vecmin(next_rise) - settle < margin
        let margin = vecmin(next_rise) - settle
      end
      if leaves[k] - line_last < hold
        let hold = leaves[k] - line_last
      end
      let k = k + 1
    end
  end
end
let enable_margin_ns = margin*1e9
let enable_hold_ns = hold*1e9
echo "enable_margin_ns = $&enable_margin_ns"
echo "enable_hold_ns = $&enable_hold_ns"

* RUNNING CURRENT OVER TWO CYCLES
meas tran window_start when v(p1)=$&half rise=2
meas tran window_stop when v(p1)=$&half rise=4
meas tran irun avg i(vdd) from=window_start to=window_stop
let run_ua = -irun*1e6
echo "run_ua = $&run_ua"

* EDGES OF THE SLOWEST LINES
meas tran rise_p1 trig v(p1) val=$&low_level rise=3 targ v(p1) val=$&high_level rise=3
meas tran fall_p1 trig v(p1) val=$&high_level fall=3 targ v(p1) val=$&low_level fall=3
meas tran rise_p1b trig v(p1b) val=$&low_level rise=3 targ v(p1b) val=$&high_level rise=3
meas tran fall_p1b trig v(p1b) val=$&high_level fall=3 targ v(p1b) val=$&low_level fall=3
meas tran fall_e1 trig v(e1) val=$&high_level fall=3 targ v(e1) val=$&low_level fall=3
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

* RAIL EXCURSION
* Every node of the block, through power-down, wake and running. The list follows the netlist
* by hand, and a node left out of it is not checked.
let excursion = 0
foreach node xphases.awake xphases.clock_high xphases.clock_low xphases.count_a
+ xphases.count_a_hold xphases.count_a_n xphases.count_a_x xphases.count_b xphases.count_b_hold
+ xphases.count_b_n xphases.count_b_x xphases.coupled xphases.drive_high xphases.drive_low
+ xphases.e1_stack xphases.e2_stack xphases.e3_stack xphases.e4_stack xphases.fall_n
+ xphases.fall_stack xphases.header_off xphases.late_end xphases.late_high xphases.late_low
+ xphases.p1_stack xphases.p2_stack xphases.p3_stack xphases.p4_stack xphases.rail_even
+ xphases.rail_odd xphases.receive_foot xphases.receive_n xphases.received xphases.replica
+ xphases.replica_foot xphases.rise_n xphases.rise_stack xphases.run xphases.run_hold
+ xphases.run_n xphases.run_stack_n xphases.run_stack_p xphases.slot0_even_hold
+ xphases.slot0_even_x xphases.slot0_odd_hold xphases.slot0_odd_x xphases.slot1_even_hold
+ xphases.slot1_even_x xphases.slot1_odd_hold xphases.slot1_odd_x xphases.slot2_even_hold
+ xphases.slot2_even_x xphases.slot2_odd_hold xphases.slot2_odd_x xphases.stop xphases.stop_hold
+ xphases.tick xphases.tick_a_stack xphases.tick_b_stack xphases.tick_run xphases.trip
+ clock_gated p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd
  let above = vecmax(v($node)) - supply
  let below = -vecmin(v($node))
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
end
let rail_excursion_mv = excursion*1e3
echo "rail_excursion_mv = $&rail_excursion_mv"
rusage totcputime
.endc
.end
