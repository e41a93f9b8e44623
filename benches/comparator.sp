Porlune comparator and DAC on the phase generator, with an input sequence from R2's outputs

.include benches/transient_options.sp
.param fclock=21.4e6 tclock={1/fclock}

* SUPPLIES
Vphases vdd_phases 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vswitch_low switch_low 0 0.3

* REFERENCES THROUGH THE PINS
* The top cell decouples each reference with 9.6 pF of cap_cmim.
Vrefp vrefp_source 0 0.85
Lrefp vrefp_source vrefp_l 1n
Rrefp vrefp_l vrefp 10
Crefp vrefp 0 9.6p
Vrefn vrefn_source 0 0.35
Lrefn vrefn_source vrefn_l 1n
Rrefn vrefn_l vrefn 10
Crefn vrefn 0 9.6p
Vvcm vcm_source 0 0.6
Lvcm vcm_source vcm_l 1n
Rvcm vcm_l vcm 10
Cvcm vcm 0 9.6p

* CLOCK, POWER-DOWN AND SEQUENCER STAND-IN
Vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclock/2-0.5n} {tclock})
Rclock clock_source clock 50
Vpower_down power_down_source 0 pwl(0 {vdd} 0.12u {vdd} 0.1202u 0)
Rpower_down power_down_source power_down 100
Vrequest request 0 pwl(0 0 0.3u 0 0.3002u {vdd})
Xwake wake power_down vdd_logic 0 sg13g2_inv_1
Xenable enable enable_n clock_gated request wake vdd_logic 0 sg13g2_dfrbp_1

* R2 OUTPUTS
* 4 kOhm and 0.5 pF stand for R2's OTA in closed loop. Eight decisions at +/-1 mV, then 24
* pseudo-random levels up to +/-0.2 V, each applied in the middle of the phase before its decision.
Vinput_p input_p_source 0 pwl(
+ 0 0.6 395.532n 0.60000 396.532n 0.60050 418.896n 0.60050 419.896n 0.59950 442.261n 0.59950
+ 443.261n 0.60050 465.625n 0.60050 466.625n 0.59950 488.990n 0.59950 489.990n 0.60050
+ 512.354n 0.60050 513.354n 0.59950 535.719n 0.59950 536.719n 0.60050 559.083n 0.60050
+ 560.083n 0.59950 582.448n 0.59950 583.448n 0.63020 605.812n 0.63020 606.812n 0.59645
+ 629.177n 0.59645 630.177n 0.53295 652.541n 0.53295 653.541n 0.50550 675.906n 0.50550
+ 676.906n 0.54315 699.270n 0.54315 700.270n 0.66785 722.635n 0.66785 723.635n 0.52275
+ 745.999n 0.52275 746.999n 0.66705 769.364n 0.66705 770.364n 0.50155 792.728n 0.50155
+ 793.728n 0.51490 816.093n 0.51490 817.093n 0.64900 839.457n 0.64900 840.457n 0.60980
+ 862.821n 0.60980 863.821n 0.59725 886.186n 0.59725 887.186n 0.52275 909.550n 0.52275
+ 910.550n 0.66390 932.915n 0.66390 933.915n 0.53295 956.279n 0.53295 957.279n 0.50235
+ 979.644n 0.50235 980.644n 0.52430 1003.008n 0.52430 1004.008n 0.65530 1026.373n 0.65530
+ 1027.373n 0.64745 1049.737n 0.64745 1050.737n 0.62470 1073.102n 0.62470 1074.102n 0.65215
+ 1096.466n 0.65215 1097.466n 0.61375 1119.831n 0.61375 1120.831n 0.63570)
Vinput_n input_n_source 0 pwl(
+ 0 0.6 395.532n 0.60000 396.532n 0.59950 418.896n 0.59950 419.896n 0.60050 442.261n 0.60050
+ 443.261n 0.59950 465.625n 0.59950 466.625n 0.60050 488.990n 0.60050 489.990n 0.59950
+ 512.354n 0.59950 513.354n 0.60050 535.719n 0.60050 536.719n 0.59950 559.083n 0.59950
+ 560.083n 0.60050 582.448n 0.60050 583.448n 0.56980 605.812n 0.56980 606.812n 0.60355
+ 629.177n 0.60355 630.177n 0.66705 652.541n 0.66705 653.541n 0.69450 675.906n 0.69450
+ 676.906n 0.65685 699.270n 0.65685 700.270n 0.53215 722.635n 0.53215 723.635n 0.67725
+ 745.999n 0.67725 746.999n 0.53295 769.364n 0.53295 770.364n 0.69845 792.728n 0.69845
+ 793.728n 0.68510 816.093n 0.68510 817.093n 0.55100 839.457n 0.55100 840.457n 0.59020
+ 862.821n 0.59020 863.821n 0.60275 886.186n 0.60275 887.186n 0.67725 909.550n 0.67725
+ 910.550n 0.53610 932.915n 0.53610 933.915n 0.66705 956.279n 0.66705 957.279n 0.69765
+ 979.644n 0.69765 980.644n 0.67570 1003.008n 0.67570 1004.008n 0.54470 1026.373n 0.54470
+ 1027.373n 0.55255 1049.737n 0.55255 1050.737n 0.57530 1073.102n 0.57530 1074.102n 0.54785
+ 1096.466n 0.54785 1097.466n 0.58625 1119.831n 0.58625 1120.831n 0.56430)
Rinput_p input_p_source inp 4k
Rinput_n input_n_source inn 4k
Cinput_p inp 0 0.5p
Cinput_n inn 0 0.5p

* BLOCKS
Xphases vdd_phases 0 clock power_down enable clock_gated p1 p2 p3 p4 p1b p2b p3b p4b
+ e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd porlune_phases
Xcomparator vdd_comparator 0 inp inn e1 e2 e3 e4 bit bitb porlune_comparator
Xdac vdd_dac 0 bit bitb vrefp vrefn vcm p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b
+ odd even oddb evenb slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd
+ dac0p dac0n dac1p dac1n dac2p dac2n dacap dacan dacbp dacbn porlune_dac

* LOADS
* Bit and bitb also drive the output buffer. Each slot plate drives a CD1 and each set plate a
* CD2, whose top plates sit near VCMI, with their route. The slot enables carry route here.
Xbit_load bit_load bit vdd_logic 0 sg13g2_inv_1
Xbitb_load bitb_load bitb vdd_logic 0 sg13g2_inv_1
Cbit bit 0 10f
Cbitb bitb 0 10f
.subckt slot_load plate top
XCd1 top plate cap_cmim w=23.1u l=23.1u
Croute plate 0 30f
.ends
.subckt set_load plate top
XCd2 top plate cap_cmim w=10u l=10u
Croute plate 0 20f
.ends
Xload_0p dac0p switch_low slot_load
Xload_0n dac0n switch_low slot_load
Xload_1p dac1p switch_low slot_load
Xload_1n dac1n switch_low slot_load
Xload_2p dac2p switch_low slot_load
Xload_2n dac2n switch_low slot_load
Xload_ap dacap switch_low set_load
Xload_an dacan switch_low set_load
Xload_bp dacbp switch_low set_load
Xload_bn dacbn switch_low set_load
Cslot0_even slot0_even 0 30f
Cslot0_odd slot0_odd 0 30f
Cslot1_even slot1_even 0 30f
Cslot1_odd slot1_odd 0 30f
Cslot2_even slot2_even 0 30f
Cslot2_odd slot2_odd 0 30f
* Each phase line carries its switch gates and route, as plain capacitors here since the phases
* bench loads the lines with real gates. Nothing uses the E complements, so they carry route only.
Cline_p1 p1 0 0.5p
Cline_p2 p2 0 0.5p
Cline_p3 p3 0 0.5p
Cline_p4 p4 0 0.5p
Cline_e1 e1 0 0.2p
Cline_e2 e2 0 0.2p
Cline_e3 e3 0 0.2p
Cline_e4 e4 0 0.2p
Cline_odd odd 0 0.3p
Cline_even even 0 0.3p
Cline_p1b p1b 0 0.45p
Cline_p2b p2b 0 0.45p
Cline_p3b p3b 0 0.45p
Cline_p4b p4b 0 0.45p
Cline_e1b e1b 0 60f
Cline_e2b e2b 0 60f
Cline_e3b e3b 0 60f
Cline_e4b e4b 0 60f
Cline_oddb oddb 0 0.25p
Cline_evenb evenb 0 0.25p

.csparam supply={vdd}
.csparam period={tclock}
.control
save v(inp) v(inn) v(bit) v(xcomparator.any) v(xdac.bit_a) v(xdac.bit_b) v(dacap) v(dacan) v(dacbp) v(dacbn)
+ v(dac0p) v(dac0n) v(dac1p) v(dac1n) v(dac2p) v(dac2n)
+ i(vcomparator) i(vdac) i(vrefp) i(vrefn)
tran 1n 1.18u
let half = supply/2
let step = period/2

* POWER-DOWN CURRENTS
meas tran comparator_down avg i(vcomparator) from=0.05u to=0.12u
meas tran dac_down avg i(vdac) from=0.05u to=0.12u
let comparator_down_ua = -comparator_down*1e6
let dac_down_ua = -dac_down*1e6
echo "comparator_down_ua = $&comparator_down_ua"
echo "dac_down_ua = $&dac_down_ua"

* RUNNING CURRENTS OVER THE RANDOM PART
let run_start = 10n + 25*step
let run_stop = 10n + 49*step
meas tran comparator_run avg i(vcomparator) from=$&run_start to=$&run_stop
meas tran dac_run avg i(vdac) from=$&run_start to=$&run_stop
let comparator_run_ua = -comparator_run*1e6
let dac_run_ua = -dac_run*1e6
echo "comparator_run_ua = $&comparator_run_ua"
echo "dac_run_ua = $&dac_run_ua"

* CHARGE FROM EACH REFERENCE, EACH BIT
meas tran refp_charge integ i(vrefp) from=$&run_start to=$&run_stop
meas tran refn_charge integ i(vrefn) from=$&run_start to=$&run_stop
let refp_fc_per_sample = -refp_charge/24*1e15
let refn_fc_per_sample = refn_charge/24*1e15
echo "refp_fc_per_sample = $&refp_fc_per_sample"
echo "refn_fc_per_sample = $&refn_fc_per_sample"

* RESOLUTION AT 1 MV
* The input alternates in sign, so bit crosses after each of these decisions but the first.
let resolve = 0
let edge = 18
while edge < 25
  let edge_time = 10n + edge*step
  let strobe_time = -1
  let bit_time = -1
  meas tran strobe_time when v(xcomparator.any)=$&half fall=1 from=$&edge_time
  meas tran bit_time when v(bit)=$&half cross=1 from=$&strobe_time
  if bit_time - strobe_time > resolve
    let resolve = bit_time - strobe_time
  end
  if strobe_time < 0 | bit_time < strobe_time
    let resolve = 1
  end
  let edge = edge + 1
end
let resolve_ns = resolve*1e9
echo "resolve_ns = $&resolve_ns"

* DAC LATCHES AGAINST THE COMPARATOR
* After a rising CLOCK edge set A charges and holds bit_a, after a falling edge set B and bit_b.
* Each must hold the decision made on the E fall just after that edge. Every decision, the eight
* at +/-1 mV included, is also checked against the input's sign. linearize keeps the 1 ns step of
* the transient, so each level is read at least a nanosecond clear of its edge.
linearize v(inp) v(inn) v(bit) v(xdac.bit_a) v(xdac.bit_b) v(dacap) v(dacan) v(dacbp) v(dacbn)
+ v(dac0p) v(dac0n) v(dac1p) v(dac1n) v(dac2p) v(dac2n)
let half = supply/2
let step = period/2
let grid = time[1] - time[0]
let dac_bit_errors = 0
let decision_errors = 0
let edge = 17
while edge < 49
  let edge_time = 10n + edge*step
  let sample_index = floor((edge_time + 0.5n - time[0])/grid)
  let decision_index = floor((edge_time + 6.5n - time[0])/grid)
  let latch_index = floor((edge_time + 13n - time[0])/grid)
  let input = v(inp)[$&sample_index] - v(inn)[$&sample_index]
  let decision = v(bit)[$&decision_index] gt half
  if edge % 2 = 0
    let latch = v(xdac.bit_a)[$&latch_index] gt half
  else
    let latch = v(xdac.bit_b)[$&latch_index] gt half
  end
  if latch <> decision
    let dac_bit_errors = dac_bit_errors + 1
  end
  if abs(input) > 0.9m & (input > 0) <> decision
    let decision_errors = decision_errors + 1
  end
  let edge = edge + 1
end
echo "dac_bit_errors = $&dac_bit_errors"
echo "decision_errors = $&decision_errors"

* DAC STEP AGAINST THE INPUT STEP
* The input plates step from vin to VCM, so for a decision of one each DAC must step its
* differential plate voltage up. R2's set plates sit at -0.5 V at the end of the charging
* phase and are shorted in the transfer. R1's slot plates are shorted while sampling and sit at
* +0.5 V at the end of the transfer, two phases on, where the other two slots read near zero.
let dac_sign_errors = 0
let edge = 25
while edge < 47
  let edge_time = 10n + edge*step
  let decision_index = floor((edge_time + 6.5n - time[0])/grid)
  let charged_index = floor((edge_time + step - 2n - time[0])/grid)
  let transfer_index = floor((edge_time + 2*step - 2n - time[0])/grid)
  let decision = v(bit)[$&decision_index] gt half
  if edge % 2 = 0
    let r2_step = v(dacan)[$&charged_index] - v(dacap)[$&charged_index]
  else
    let r2_step = v(dacbn)[$&charged_index] - v(dacbp)[$&charged_index]
  end
  let r1_step = v(dac0p)[$&transfer_index] - v(dac0n)[$&transfer_index]
  let r1_step = r1_step + v(dac1p)[$&transfer_index] - v(dac1n)[$&transfer_index]
  let r1_step = r1_step + v(dac2p)[$&transfer_index] - v(dac2n)[$&transfer_index]
  if (r2_step gt 0.2) <> decision | abs(r2_step) < 0.2
    let dac_sign_errors = dac_sign_errors + 1
  end
  if (r1_step gt 0.2) <> decision | abs(r1_step) < 0.2
    let dac_sign_errors = dac_sign_errors + 1
  end
  let edge = edge + 1
end
echo "dac_sign_errors = $&dac_sign_errors"
.endc
.end
