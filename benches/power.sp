Porlune supply current in power-down with the clock running, then converting

.include circuits/porlune_modulator.sp
.include build/rtl/porlune_sequencer_cells.sp

.param fclock=21.4e6 tclock={1/fclock} ftone={129/512*2*fclock}

* SUPPLY AND REFERENCES
* Each reference comes from a 10 ohm source over 0.5 pF of package trace and 1 nH of bond wire.
Vdd vdd 0 {vdd}
Vrefp vrefp_source 0 0.85
Rrefp vrefp_source vrefp_l 10
Crefp vrefp_l 0 0.5p
Lrefp vrefp_l vrefp 1n
Vrefn vrefn_source 0 0.35
Rrefn vrefn_source vrefn_l 10
Crefn vrefn_l 0 0.5p
Lrefn vrefn_l vrefn 1n
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm_l 10
Cvcm vcm_l 0 0.5p
Lvcm vcm_l vcm 1n
Vvcmi vcmi_source 0 0.3
Rvcmi vcmi_source vcmi_l 10
Cvcmi vcmi_l 0 0.5p
Lvcmi vcmi_l vcmi 1n

* CLOCK AND POWER-DOWN
Vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclock/2-0.5n} {tclock})
Rclock clock_source clock 50
Vpower_down power_down_source 0 pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
Rpower_down power_down_source power_down 100

* INPUT TONE
Vinp inp_source 0 sin(0.6 0.25 {ftone})
Rinp inp_source inp 50
Vinn inn_source 0 sin(0.6 -0.25 {ftone})
Rinn inn_source inn 50

* MACRO AND ITS LOADS
Xmod vdd 0 clock power_down inp inn vrefp vrefn vcm vcmi dout valid porlune_modulator
Xdout_load dout_load dout vdd 0 sg13g2_buf_1
Xvalid_load valid_load valid vdd 0 sg13g2_buf_1

* Gear at reltol=1e-3 stopped at 1.9 us at tt on the reference's bond-wire node, and the
* modulator bench's trapezoidal rule at reltol=1.5e-3 stopped there at 1.55 us, both in the wake
* with the kit-cell sequencer. The trapezoidal rule at reltol=1e-3 runs through. The 10 Gohm
* shunts add at most 0.13 nA a node here.
.options method=trap reltol=1e-3 rshunt=1e10
.csparam supply={vdd}

* The power-down row is held at 85 C and the power row at 27 C, so a run above 50 C stops before
* the release and only a cooler one goes on to convert.
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1k

.control
save i(vdd) v(valid) v(temperature) @r.xmod.rrail_bias[i] @r.xmod.rrail_phases[i] @r.xmod.rrail_logic[i]
+ @r.xmod.rrail_r1[i] @r.xmod.rrail_r2[i] @r.xmod.rrail_comparator[i] @r.xmod.rrail_dac[i] @r.xmod.rrail_buffers[i]
* One transient serves both rows: it pauses after the power-down window, and only a cool run
* goes on to convert.
stop when time > 1.05u
tran 1n 3.5u
let hot = v(temperature)[0] gt 50

* POWER-DOWN, HALF A MICROSECOND BEFORE THE RELEASE
meas tran idown avg i(vdd) from=0.5u to=1u
let power_down_ua = -idown*1e6
echo "power_down_ua = $&power_down_ua"
meas tran down_bias avg @r.xmod.rrail_bias[i] from=0.5u to=1u
let down_bias_ua = down_bias*1e6
echo "down_bias_ua = $&down_bias_ua"
meas tran down_phases avg @r.xmod.rrail_phases[i] from=0.5u to=1u
let down_phases_ua = down_phases*1e6
echo "down_phases_ua = $&down_phases_ua"
meas tran down_logic avg @r.xmod.rrail_logic[i] from=0.5u to=1u
let down_logic_ua = down_logic*1e6
echo "down_logic_ua = $&down_logic_ua"
meas tran down_r1 avg @r.xmod.rrail_r1[i] from=0.5u to=1u
let down_r1_ua = down_r1*1e6
echo "down_r1_ua = $&down_r1_ua"
meas tran down_r2 avg @r.xmod.rrail_r2[i] from=0.5u to=1u
let down_r2_ua = down_r2*1e6
echo "down_r2_ua = $&down_r2_ua"
meas tran down_comparator avg @r.xmod.rrail_comparator[i] from=0.5u to=1u
let down_comparator_ua = down_comparator*1e6
echo "down_comparator_ua = $&down_comparator_ua"
meas tran down_dac avg @r.xmod.rrail_dac[i] from=0.5u to=1u
let down_dac_ua = down_dac*1e6
echo "down_dac_ua = $&down_dac_ua"
meas tran down_buffers avg @r.xmod.rrail_buffers[i] from=0.5u to=1u
let down_buffers_ua = down_buffers*1e6
echo "down_buffers_ua = $&down_buffers_ua"

* CONVERTING, ONE MICROSECOND FROM 0.2 US AFTER VALID
if hot = 0
delete all
resume
let half = supply/2
meas tran tvalid when v(valid)=$&half rise=1
let start = tvalid + 0.2u
let stop = tvalid + 1.2u
meas tran irun avg i(vdd) from=$&start to=$&stop
let power_mw = -irun*supply*1e3
echo "power_mw = $&power_mw"
meas tran run_bias avg @r.xmod.rrail_bias[i] from=$&start to=$&stop
let run_bias_ma = run_bias*1e3
echo "run_bias_ma = $&run_bias_ma"
meas tran run_phases avg @r.xmod.rrail_phases[i] from=$&start to=$&stop
let run_phases_ma = run_phases*1e3
echo "run_phases_ma = $&run_phases_ma"
meas tran run_logic avg @r.xmod.rrail_logic[i] from=$&start to=$&stop
let run_logic_ma = run_logic*1e3
echo "run_logic_ma = $&run_logic_ma"
meas tran run_r1 avg @r.xmod.rrail_r1[i] from=$&start to=$&stop
let run_r1_ma = run_r1*1e3
echo "run_r1_ma = $&run_r1_ma"
meas tran run_r2 avg @r.xmod.rrail_r2[i] from=$&start to=$&stop
let run_r2_ma = run_r2*1e3
echo "run_r2_ma = $&run_r2_ma"
meas tran run_comparator avg @r.xmod.rrail_comparator[i] from=$&start to=$&stop
let run_comparator_ma = run_comparator*1e3
echo "run_comparator_ma = $&run_comparator_ma"
meas tran run_dac avg @r.xmod.rrail_dac[i] from=$&start to=$&stop
let run_dac_ma = run_dac*1e3
echo "run_dac_ma = $&run_dac_ma"
meas tran run_buffers avg @r.xmod.rrail_buffers[i] from=$&start to=$&stop
let run_buffers_ma = run_buffers*1e3
echo "run_buffers_ma = $&run_buffers_ma"
end
.endc
.end
