Bias start-up, settled currents and power-down current

* START-UP FROM ENABLE
Vsupply_a supply_a 0 {vdd}
Rsupply_a supply_a vdd_a 0.5
Vlogic logic 0 {vdd}
Vstimulus stimulus 0 pwl(0 0 1u 0 1.0005u {vdd})
Xdriver drive stimulus logic 0 sg13g2_buf_1
Renable drive enable_a 100
Xbias_a vdd_a 0 enable_a ibias1_a ibias2_a porlune_bias

* OTA input diodes
Vsense1_a ibias1_a load1_a 0
Vsense2_a ibias2_a load2_a 0
XMload1_a load1_a load1_a 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload2_a load2_a load2_a 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* START-UP FROM SUPPLY RAMP
Vsupply_b supply_b 0 pwl(0 0 0.2u 0 1.2u {vdd})
Rsupply_b supply_b vdd_b 0.5
Xbias_b vdd_b 0 vdd_b ibias1_b ibias2_b porlune_bias

Vsense1_b ibias1_b load1_b 0
XMload1_b load1_b load1_b 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload2_b ibias2_b ibias2_b 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save i(vsense1_a) i(vsense2_a) i(vsense1_b) i(vsupply_a) v(enable_a) v(supply_b) v(logic)
tran 0.5n 3u 0 0.5n

* INSTANTS AND SETTLED VALUES
let half_supply = v(logic)[0] / 2
let ramp_top = 0.95 * v(logic)[0]
meas tran enable_rise when v(enable_a)=$&half_supply rise=1
meas tran supply_up when v(supply_b)=$&ramp_top rise=1
meas tran settled_a avg i(vsense1_a) from=2.7u to=3u
meas tran settled2_a avg i(vsense2_a) from=2.7u to=3u
meas tran settled_b avg i(vsense1_b) from=2.7u to=3u
meas tran supply_off avg i(vsupply_a) from=0.5u to=1u

* START-UP TIMES
* The settling instant is the first sample after the last one outside 10 %,
* so it errs late by at most one 0.5 ns step.
let outside_a = abs(i(vsense1_a) - settled_a) gt 0.1 * settled_a
let outside_b = abs(i(vsense1_b) - settled_b) gt 0.1 * settled_b
let inside_a = vecmin(time + (time le vecmax(time * outside_a)))
let inside_b = vecmin(time + (time le vecmax(time * outside_b)))
let enable_start_us = (inside_a - enable_rise) * 1e6
let ramp_start_us = (inside_b - supply_up) * 1e6
let start_us = enable_start_us
if ramp_start_us gt start_us
  let start_us = ramp_start_us
end
if start_us lt 0
  let start_us = 0
end

* FIGURES
let ibias1_ua = settled_a * 1e6
let ibias2_ua = settled2_a * 1e6
let off_na = -supply_off * 1e9
print enable_start_us ramp_start_us start_us ibias1_ua ibias2_ua off_na
.endc
.end
