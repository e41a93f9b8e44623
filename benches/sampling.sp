* sampling: third-order product of the first resonator's input sampling

* TIMING
* A held sample depends only on the input during its own track phase, because every input
* capacitor is reset to VCM and VCMI before it tracks. Its distortion is therefore set by the
* tone's amplitude and frequency, not by where the tone sits against fs/4. A coherent record
* at fs/4 + 20 kHz needs 2140 samples (50 us), so the tone is put at fs/4 + fs/64, 6 % above
* 10.72 MHz, where 64 samples are coherent: the tone falls on bin 17 and the aliased third
* harmonic on bin 13, which is fs/4 - 3 x (fs/64) as fs/4 - 60 kHz is for fs/4 + 20 kHz.
.param th=23.3645n period={4*th} edge=0.2n early=0.3n
.param tone={17/(64*th)}

* SUPPLY, BIAS AND REFERENCES
vdd vdd 0 {vdd}
ibias1 vdd ibias1 20u
vcm_source vcm_pin 0 0.6
rcm vcm_pin vcm_l 10
lcm vcm_l vcm 1n
xcvcm vcm 0 cap_cmim w=40u l=40u m=4    $ decoupling of the top cell
vcmi_source vcmi_pin 0 0.3
rcmi vcmi_pin vcmi_l 10
lcmi vcmi_l vcmi 1n
xcvcmi vcmi 0 cap_cmim w=40u l=40u m=4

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

* INPUT AND DAC
* -6 dBFS, 0.5 V differential peak, through 50 ohm a side. Reset stays high, so the loop holds
* still while every input capacitor samples, holds and transfers in its turn.
vinp inp_source 0 sin(0.6 0.25 {tone})
vinn inn_source 0 sin(0.6 -0.25 {tone})
rinp inp_source inp 50
rinn inn_source inn 50
vdac dac_source 0 0.6
rdacap dac_source dacap 100
rdacan dac_source dacan 100
rdacbp dac_source dacbp 100
rdacbn dac_source dacbn 100
vreset reset 0 {vdd}

* FIRST RESONATOR AND ITS LOAD
xr1 vdd 0 inp inn r1p r1n dacap dacan dacbp dacbn vcm vcmi ibias1 reset
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb porlune_resonator1
cload_p r1p 0 300f    $ second resonator's input capacitor and switches
cload_n r1n 0 300f

.options rshunt=1e10

.control
set num_threads=1
save v(e1) v(e2) v(e3) v(e4)
+ v(xr1.cs_aap_bottom) v(xr1.cs_aap_top) v(xr1.cs_aan_bottom) v(xr1.cs_aan_top)
+ v(xr1.cs_abp_bottom) v(xr1.cs_abp_top) v(xr1.cs_abn_bottom) v(xr1.cs_abn_top)
+ v(xr1.cs_bap_bottom) v(xr1.cs_bap_top) v(xr1.cs_ban_bottom) v(xr1.cs_ban_top)
+ v(xr1.cs_bbp_bottom) v(xr1.cs_bbp_top) v(xr1.cs_bbn_bottom) v(xr1.cs_bbn_top)
tran 0.5n 1729n
let held_aa = v(xr1.cs_aap_bottom) - v(xr1.cs_aap_top) - v(xr1.cs_aan_bottom) + v(xr1.cs_aan_top)
let held_ab = v(xr1.cs_abp_bottom) - v(xr1.cs_abp_top) - v(xr1.cs_abn_bottom) + v(xr1.cs_abn_top)
let held_ba = v(xr1.cs_bap_bottom) - v(xr1.cs_bap_top) - v(xr1.cs_ban_bottom) + v(xr1.cs_ban_top)
let held_bb = v(xr1.cs_bbp_bottom) - v(xr1.cs_bbp_top) - v(xr1.cs_bbn_bottom) + v(xr1.cs_bbn_top)
wrdata sampling.dat v(e1) v(e2) v(e3) v(e4) held_ba held_aa held_bb held_ab
.endc

.end
