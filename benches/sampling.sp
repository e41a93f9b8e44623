* sampling: third-order product, on-resistance and bootstrap stress of the first resonator's input

* TIMING
* A held sample depends only on the input during its own track phase, because every slot's
* bottom plate is at VCM and its top plate at VCMI before it tracks. Its distortion is therefore
* set by the tone's amplitude and frequency, not by where the tone sits against fs/4. A coherent
* record at fs/4 + 20 kHz needs 2140 samples (50 us), so the tone is put at fs/4 + fs/64, 6 %
* above 10.72 MHz, where 64 samples are coherent: the tone falls on bin 17 and the aliased third
* harmonic on bin 13, which is fs/4 - 3 x (fs/64) as fs/4 - 60 kHz is for fs/4 + 20 kHz.
* After 74 samples of the tone, a full-scale triangle of four phases a period sweeps each side
* from 0.1 to 1.1 V at a fixed slope, so every slot tracks every part of the swing within twelve
* phases. Its lag across the switch gives Ron x CS1, and its extremes load the bootstraps most.
.param th=23.3645n period={4*th} edge=0.2n early=0.3n
.param tone={17/(64*th)} tsweep={74*th} sweep={4*th} tstart={tsweep - 20/tone}

* SUPPLY, BIAS AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 vdd ibias1 ibias2 porlune_bias
vcm_source vcm_pin 0 0.6
rcm vcm_pin vcm_l 10
lcm vcm_l vcm 1n
xcvcm vcm 0 cap_cmim w=40u l=40u m=4    $ decoupling of the top cell
vcmi_source vcmi_pin 0 0.3
rcmi vcmi_pin vcmi_l 10
lcmi vcmi_l vcmi 1n
xcvcmi vcmi 0 cap_cmim w=40u l=40u m=4
vrefp_source vrefp_pin 0 0.85
rrefp vrefp_pin vrefp_l 10
lrefp vrefp_l vrefp 1n
xcvrefp vrefp 0 cap_cmim w=40u l=40u m=4
vrefn_source vrefn_pin 0 0.35
rrefn vrefn_pin vrefn_l 10
lrefn vrefn_l vrefn 1n
xcvrefn vrefn 0 cap_cmim w=40u l=40u m=4

* PHASES
vp1 p1 0 pulse(0 {vdd} {0*th+0.2n} {edge} {edge} {th-0.8n} {period})
vp2 p2 0 pulse(0 {vdd} {1*th+0.2n} {edge} {edge} {th-0.8n} {period})
vp3 p3 0 pulse(0 {vdd} {2*th+0.2n} {edge} {edge} {th-0.8n} {period})
vp4 p4 0 pulse(0 {vdd} {3*th+0.2n} {edge} {edge} {th-0.8n} {period})
ve1 e1 0 pulse(0 {vdd} {0*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ve2 e2 0 pulse(0 {vdd} {1*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ve3 e3 0 pulse(0 {vdd} {2*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ve4 e4 0 pulse(0 {vdd} {3*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ep1b p1b 0 vol='{vdd} - v(p1)'
ep2b p2b 0 vol='{vdd} - v(p2)'
ep3b p3b 0 vol='{vdd} - v(p3)'
ep4b p4b 0 vol='{vdd} - v(p4)'
ee1b e1b 0 vol='{vdd} - v(e1)'
ee2b e2b 0 vol='{vdd} - v(e2)'
ee3b e3b 0 vol='{vdd} - v(e3)'
ee4b e4b 0 vol='{vdd} - v(e4)'
eodd odd 0 vol='v(p1) + v(p3)'
eeven even 0 vol='v(p2) + v(p4)'
eoddb oddb 0 vol='{vdd} - v(odd)'
eevenb evenb 0 vol='{vdd} - v(even)'

* SLOT ENABLES
* Slot n mod 3 samples in phase n. Each enable spans its phase and changes in the middle of the
* phases of the other parity on either side. Slot 0 odd and slot 1 even start high, as the
* cleared counter leaves them.
vslot0_odd slot0_odd 0 pulse({vdd} 0 {1.5*th} {edge} {edge} {4*th-edge} {6*th})
vslot1_even slot1_even 0 pulse({vdd} 0 {2.5*th} {edge} {edge} {4*th-edge} {6*th})
vslot2_odd slot2_odd 0 pulse(0 {vdd} {1.5*th} {edge} {edge} {2*th-edge} {6*th})
vslot0_even slot0_even 0 pulse(0 {vdd} {2.5*th} {edge} {edge} {2*th-edge} {6*th})
vslot1_odd slot1_odd 0 pulse(0 {vdd} {3.5*th} {edge} {edge} {2*th-edge} {6*th})
vslot2_even slot2_even 0 pulse(0 {vdd} {4.5*th} {edge} {edge} {2*th-edge} {6*th})

* INPUT, BIT AND RESET
* -6 dBFS, 0.5 V differential peak, then the full-scale triangle, each side through 50 ohm.
* Reset stays high, so the loop holds still while every slot samples, holds and transfers in
* its turn. The bit alternates. The tone is timed to cross mid-rail rising as the triangle
* starts, because a step there kicked the held gates below ground through the switch overlap.
binp inp_source 0 v='time < {tsweep} ? 0.6 + 0.25 * sin(2 * pi * {tone} * (time - {tstart}))
+ : 0.6 + 0.5 * (2 / pi) * asin(sin(2 * pi * (time - {tsweep}) / {sweep}))'
binn inn_source 0 v='1.2 - v(inp_source)'
rinp inp_source inp 50
rinn inn_source inn 50
vbit bit 0 pulse(0 {vdd} {th+1n} {edge} {edge} {th-edge} {2*th})
vbitb bitb 0 pulse({vdd} 0 {th+1n} {edge} {edge} {th-edge} {2*th})
vreset reset 0 {vdd}

* FIRST RESONATOR, ITS DAC AND ITS LOAD
xdac vdd 0 bit bitb vrefp vrefn vcm p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b
+ odd even oddb evenb slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd
+ dac0p dac0n dac1p dac1n dac2p dac2n dacap dacan dacbp dacbn porlune_dac
xr1 vdd 0 inp inn r1p r1n dac0p dac0n dac1p dac1n dac2p dac2n vcm vcmi ibias1 reset vdd
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd porlune_resonator1
cload_p r1p 0 300f    $ second resonator's input capacitor and switches
cload_n r1n 0 300f
cset_ap dacap 0 150f    $ second resonator's DAC capacitors
cset_an dacan 0 150f
cset_bp dacbp 0 150f
cset_bn dacbn 0 150f

* Against the configuration's gear at reltol=1e-4, the trapezoidal rule at 1e-3 reads the same
* on-resistance and bootstrap voltages within 0.5 % and 3 mV at ss_cold and ff_hot, and a third
* order 12 dB lower, in half the time. Both are far below the row.
.options rshunt=1e10 method=trap reltol=1e-3

.control
set num_threads=1
save v(e1) v(e2) v(e3) v(e4) v(inp) v(inn) v(dac0p) v(dac0n) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(xr1.sample0) v(xr1.sample0_b) v(xr1.late0_b) v(xr1.hold0_b) v(xr1.slot0p_top)
+ v(xr1.slot0p_bottom) v(xr1.boot0p_gate) v(xr1.boot0p_high) v(xr1.boot0p_low)
+ v(xr1.boot0p_pgate) v(xr1.boot0p_upper) v(xr1.boot0p_mid) v(xr1.boot0p_foot) v(xr1.slot0n_top)
+ v(xr1.slot0n_bottom) v(xr1.boot0n_gate) v(xr1.boot0n_high) v(xr1.boot0n_low)
+ v(xr1.boot0n_pgate) v(xr1.boot0n_upper) v(xr1.boot0n_mid) v(xr1.boot0n_foot) v(xr1.sample1) v(xr1.sample1_b) v(xr1.late1_b) v(xr1.hold1_b)
+ v(xr1.slot1p_top) v(xr1.slot1p_bottom) v(xr1.boot1p_gate) v(xr1.boot1p_high) v(xr1.boot1p_low)
+ v(xr1.boot1p_pgate) v(xr1.boot1p_upper) v(xr1.boot1p_mid) v(xr1.boot1p_foot) v(xr1.slot1n_top)
+ v(xr1.slot1n_bottom) v(xr1.boot1n_gate) v(xr1.boot1n_high) v(xr1.boot1n_low)
+ v(xr1.boot1n_pgate) v(xr1.boot1n_upper) v(xr1.boot1n_mid) v(xr1.boot1n_foot) v(xr1.sample2) v(xr1.sample2_b) v(xr1.late2_b) v(xr1.hold2_b)
+ v(xr1.slot2p_top) v(xr1.slot2p_bottom) v(xr1.boot2p_gate) v(xr1.boot2p_high) v(xr1.boot2p_low)
+ v(xr1.boot2p_pgate) v(xr1.boot2p_upper) v(xr1.boot2p_mid) v(xr1.boot2p_foot) v(xr1.slot2n_top)
+ v(xr1.slot2n_bottom) v(xr1.boot2n_gate) v(xr1.boot2n_high) v(xr1.boot2n_low)
+ v(xr1.boot2n_pgate) v(xr1.boot2n_upper) v(xr1.boot2n_mid) v(xr1.boot2n_foot)
tran 0.5n 2009.3n
wrdata sampling.dat v(e1) v(e2) v(e3) v(e4) v(inp) v(inn) v(dac0p) v(dac0n) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(xr1.sample0) v(xr1.sample0_b) v(xr1.late0_b) v(xr1.hold0_b) v(xr1.slot0p_top) v(xr1.slot0p_bottom) v(xr1.boot0p_gate) v(xr1.boot0p_high) v(xr1.boot0p_low) v(xr1.boot0p_pgate) v(xr1.boot0p_upper) v(xr1.boot0p_mid) v(xr1.boot0p_foot) v(xr1.slot0n_top) v(xr1.slot0n_bottom) v(xr1.boot0n_gate) v(xr1.boot0n_high) v(xr1.boot0n_low) v(xr1.boot0n_pgate) v(xr1.boot0n_upper) v(xr1.boot0n_mid) v(xr1.boot0n_foot) v(xr1.sample1) v(xr1.sample1_b) v(xr1.late1_b) v(xr1.hold1_b) v(xr1.slot1p_top) v(xr1.slot1p_bottom) v(xr1.boot1p_gate) v(xr1.boot1p_high) v(xr1.boot1p_low) v(xr1.boot1p_pgate) v(xr1.boot1p_upper) v(xr1.boot1p_mid) v(xr1.boot1p_foot) v(xr1.slot1n_top) v(xr1.slot1n_bottom) v(xr1.boot1n_gate) v(xr1.boot1n_high) v(xr1.boot1n_low) v(xr1.boot1n_pgate) v(xr1.boot1n_upper) v(xr1.boot1n_mid) v(xr1.boot1n_foot) v(xr1.sample2) v(xr1.sample2_b) v(xr1.late2_b) v(xr1.hold2_b) v(xr1.slot2p_top) v(xr1.slot2p_bottom) v(xr1.boot2p_gate) v(xr1.boot2p_high) v(xr1.boot2p_low) v(xr1.boot2p_pgate) v(xr1.boot2p_upper) v(xr1.boot2p_mid) v(xr1.boot2p_foot) v(xr1.slot2n_top) v(xr1.slot2n_bottom) v(xr1.boot2n_gate) v(xr1.boot2n_high) v(xr1.boot2n_low) v(xr1.boot2n_pgate) v(xr1.boot2n_upper) v(xr1.boot2n_mid) v(xr1.boot2n_foot)
rusage totcputime
.endc

.end
