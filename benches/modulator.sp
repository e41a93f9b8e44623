Porlune whole modulator, wake and a -6 dBFS tone one bin above fs/4

.include circuits/porlune_modulator.sp
.include rtl/porlune_sequencer_cosim.sp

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
Vpower_down power_down_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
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

* The run is the longest of the project, so its tolerances are looser than the other benches'.
* ngspice cuts trtol to 1 for the sequencer's d_cosim devices, which halves every step, and
* xtrtol restores the default.
.include benches/transient_options.sp
.options interp
.control
set xtrtol=7
save v(clock) v(power_down) v(valid) v(dout) v(xmod.odd) v(xmod.bit) v(xmod.xdac.bit_a) v(xmod.xdac.bit_b)
+ v(xmod.slot0_even) v(xmod.slot0_odd) v(xmod.slot1_even) v(xmod.slot1_odd) v(xmod.slot2_even) v(xmod.slot2_odd)
+ v(xmod.xdac.bit0) v(xmod.xdac.bit1) v(xmod.xdac.bit2)
tran 1n 13.45u
wrdata modulator.dat v(clock) v(power_down) v(valid) v(dout) v(xmod.odd) v(xmod.bit) v(xmod.xdac.bit_a) v(xmod.xdac.bit_b)
+ v(xmod.slot0_even) v(xmod.slot0_odd) v(xmod.slot1_even) v(xmod.slot1_odd) v(xmod.slot2_even) v(xmod.slot2_odd)
+ v(xmod.xdac.bit0) v(xmod.xdac.bit1) v(xmod.xdac.bit2)
.endc
.end
