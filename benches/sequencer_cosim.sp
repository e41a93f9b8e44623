Sequencer wake through d_cosim

.include $ROOT/rtl/porlune_sequencer_cosim.sp

* STIMULUS
Vsupply vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 22.864n 46.729n)
Rclock clock_source clock 50
Vpower power_source 0 pwl(0 {vdd} 200n {vdd} 200.5n 0 1.5u 0 1.5005u {vdd})
Rpower power_source power_down 50

* SEQUENCER AND ITS LOADS
Xsequencer vdd 0 clock power_down bias_enable clock_enable resonator_reset valid porlune_sequencer
Xbias vdd 0 bias_enable ibias1 ibias2 porlune_bias
XMdiode1 ibias1 ibias1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdiode2 ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xclock_enable_load clock_enable_load clock_enable vdd 0 sg13g2_buf_1
Xreset_load reset_load resonator_reset vdd 0 sg13g2_buf_1
Xvalid_load valid_load valid vdd 0 sg13g2_buf_1

.control
save v(vdd) v(power_down) v(bias_enable) v(clock_enable) v(resonator_reset) v(valid)
tran 1n 1.6u
let half_supply = v(vdd)[0] / 2
let period = 1 / 21.4e6

* EDGES
meas tran release when v(power_down)=$&half_supply fall=1
meas tran bias_rise when v(bias_enable)=$&half_supply rise=1
meas tran clock_enable_rise when v(clock_enable)=$&half_supply rise=1
meas tran reset_rise when v(resonator_reset)=$&half_supply rise=1
meas tran reset_fall when v(resonator_reset)=$&half_supply fall=1
meas tran valid_rise when v(valid)=$&half_supply rise=1
meas tran bias_after max v(bias_enable) from=1.55u to=1.6u
meas tran clock_enable_after max v(clock_enable) from=1.55u to=1.6u
meas tran reset_after max v(resonator_reset) from=1.55u to=1.6u
meas tran valid_after max v(valid) from=1.55u to=1.6u

* FIGURES
let wake_us = (valid_rise - release) * 1e6
let wake_cycles = (valid_rise - release) / period
let bias_cycles = (clock_enable_rise - bias_rise) / period
let reset_cycles = (reset_fall - reset_rise) / period
let settle_cycles = (valid_rise - reset_fall) / period
let outputs_left_high = (bias_after gt half_supply) + (clock_enable_after gt half_supply) + (reset_after gt half_supply) + (valid_after gt half_supply)
print wake_cycles wake_us bias_cycles reset_cycles settle_cycles outputs_left_high
.endc
.end
