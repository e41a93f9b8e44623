Porlune OTAs in their resonators: gain, settling, phase margins and offset

* TIMING
.param th=23.3645n period={4*th} edge=0.2n early=0.3n
.param tfreeze={13*th} tramp={13*th+40n}

* SUPPLY, BIAS AND REFERENCES
vdd vdd 0 {vdd}
* The bias cell feeds both OTAs, so its spread over the corners (13 to 31 uA) reaches every figure.
Xbias vdd 0 vdd ibias1 ibias2 porlune_bias
vcm_source vcm_pin 0 0.6
rcm vcm_pin vcm_l 10
lcm vcm_l vcm 1n
xcvcm vcm 0 cap_cmim w=40u l=40u m=4    $ decoupling of the top cell
vcmi_source vcmi_pin 0 0.3
rcmi vcmi_pin vcmi_l 10
lcmi vcmi_l vcmi 1n
xcvcmi vcmi 0 cap_cmim w=40u l=40u m=4

* PHASES
* Pulses at the CLOCK rate with 0.6 ns of non-overlap at vdd/2. From tfreeze on, P2 and E2
* stay high, so the loop holds still for the step and the DC gain.
vfreeze freeze 0 pwl(0 0 {tfreeze+2n} 0 {tfreeze+2.2n} {vdd})
vp1x p1x 0 pulse(0 {vdd} {0*th+0.2n} {edge} {edge} {th-0.8n} {period})
vp2x p2x 0 pulse(0 {vdd} {1*th+0.2n} {edge} {edge} {th-0.8n} {period})
vp3x p3x 0 pulse(0 {vdd} {2*th+0.2n} {edge} {edge} {th-0.8n} {period})
vp4x p4x 0 pulse(0 {vdd} {3*th+0.2n} {edge} {edge} {th-0.8n} {period})
ve1x e1x 0 pulse(0 {vdd} {0*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ve2x e2x 0 pulse(0 {vdd} {1*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ve3x e3x 0 pulse(0 {vdd} {2*th+0.2n} {edge} {edge} {th-0.8n-early} {period})
ve4x e4x 0 pulse(0 {vdd} {3*th+0.2n} {edge} {edge} {th-0.8n-early} {period})

* Controls that set the state of the AC analyses at time zero (1 = on). The control section
* sets them to zero before the transient.
vac_p2 ac_p2 0 0
vac_e2r1 ac_e2r1 0 0
vac_e2r2 ac_e2r2 0 0
vac_even ac_even 0 0
vac_cut1 ac_cut1 0 0
vac_cut2 ac_cut2 0 0
vac_cutcm ac_cutcm 0 0
ecut1 cut1 0 vol='{vdd} * v(ac_cut1)'
ecut2 cut2 0 vol='{vdd} * v(ac_cut2)'
ecutcm cutcm 0 vol='{vdd} * v(ac_cutcm)'
ecutcmb cutcmb 0 vol='{vdd} * (1 - v(ac_cutcm))'

ep1 p1 0 vol='v(p1x) * (1 - v(freeze)/{vdd})'
ep2 p2 0 vol='max(v(p2x), v(freeze)) + {vdd} * v(ac_p2)'
ep3 p3 0 vol='v(p3x) * (1 - v(freeze)/{vdd})'
ep4 p4 0 vol='v(p4x) * (1 - v(freeze)/{vdd})'
ee1 e1 0 vol='v(e1x) * (1 - v(freeze)/{vdd})'
ee2r1 e2r1 0 vol='max(v(e2x), v(freeze)) + {vdd} * v(ac_e2r1)'
ee2r2 e2r2 0 vol='max(v(e2x), v(freeze)) + {vdd} * v(ac_e2r2)'
ee3 e3 0 vol='v(e3x) * (1 - v(freeze)/{vdd})'
ee4 e4 0 vol='v(e4x) * (1 - v(freeze)/{vdd})'
ep1b p1b 0 vol='{vdd} - v(p1)'
ep2b p2b 0 vol='{vdd} - v(p2)'
ep3b p3b 0 vol='{vdd} - v(p3)'
ep4b p4b 0 vol='{vdd} - v(p4)'
ee1b e1b 0 vol='{vdd} - v(e1)'
ee2br1 e2br1 0 vol='{vdd} - v(e2r1)'
ee2br2 e2br2 0 vol='{vdd} - v(e2r2)'
ee3b e3b 0 vol='{vdd} - v(e3)'
ee4b e4b 0 vol='{vdd} - v(e4)'
eodd odd 0 vol='v(p1) + v(p3)'
eeven even 0 vol='v(p2) + v(p4) - {vdd} * v(ac_even)'
eoddb oddb 0 vol='{vdd} - v(odd)'
eevenb evenb 0 vol='{vdd} - v(even)'

* RESET, INPUT AND DAC
* Reset for one cycle of four phases, then an input and DAC sequence that leaves both
* resonators at -0.2 V at the end of phase 12 (P1) and at +0.2 V at the end of phase 13 (P2),
* a 0.4 V step at the start of the frozen P2. Values hold for a whole phase.
vresetx resetx 0 pwl(0 {vdd} {4*th-0.5n} {vdd} {4*th-0.3n} 0)
ereset reset 0 vol='v(resetx) * (1 - v(ac_p2))'
vinp inp_source 0 pwl(0 0.6 {4*th} 0.6 {4*th+0.2n} 0.485 {5*th} 0.485 {5*th+0.2n} 0.815
+ {6*th} 0.815 {6*th+0.2n} 0.76 {7*th} 0.76 {7*th+0.2n} 0.315 {8*th} 0.315 {8*th+0.2n} 0.395
+ {9*th} 0.395 {9*th+0.2n} 0.955 {10*th} 0.955 {10*th+0.2n} 0.85 {11*th} 0.85 {11*th+0.2n} 0.6)
vinn inn_source 0 pwl(0 0.6 {4*th} 0.6 {4*th+0.2n} 0.715 {5*th} 0.715 {5*th+0.2n} 0.385
+ {6*th} 0.385 {6*th+0.2n} 0.44 {7*th} 0.44 {7*th+0.2n} 0.885 {8*th} 0.885 {8*th+0.2n} 0.805
+ {9*th} 0.805 {9*th+0.2n} 0.245 {10*th} 0.245 {10*th+0.2n} 0.35 {11*th} 0.35 {11*th+0.2n} 0.6)
rinp inp_source inp 50
rinn inn_source inn 50

* Set A charges its DAC capacitors in P1 and P3 (phases 4, 6, 8, 10), set B in P2 and P4
* (phases 5, 7, 9, 11). d = 0.32 -0.05 -0.22 0.50 for set A and 0.16 0.03 -0.21 0.39 for set B.
vdacap dacap_source 0 pwl(0 0.6 {4*th} 0.6 {4*th+0.5n} 0.76 {5*th} 0.76 {5*th+0.5n} 0.6
+ {6*th} 0.6 {6*th+0.5n} 0.575 {7*th} 0.575 {7*th+0.5n} 0.6 {8*th} 0.6 {8*th+0.5n} 0.49
+ {9*th} 0.49 {9*th+0.5n} 0.6 {10*th} 0.6 {10*th+0.5n} 0.85 {11*th} 0.85 {11*th+0.5n} 0.6)
vdacan dacan_source 0 pwl(0 0.6 {4*th} 0.6 {4*th+0.5n} 0.44 {5*th} 0.44 {5*th+0.5n} 0.6
+ {6*th} 0.6 {6*th+0.5n} 0.625 {7*th} 0.625 {7*th+0.5n} 0.6 {8*th} 0.6 {8*th+0.5n} 0.71
+ {9*th} 0.71 {9*th+0.5n} 0.6 {10*th} 0.6 {10*th+0.5n} 0.35 {11*th} 0.35 {11*th+0.5n} 0.6)
vdacbp dacbp_source 0 pwl(0 0.6 {5*th} 0.6 {5*th+0.5n} 0.68 {6*th} 0.68 {6*th+0.5n} 0.6
+ {7*th} 0.6 {7*th+0.5n} 0.615 {8*th} 0.615 {8*th+0.5n} 0.6 {9*th} 0.6 {9*th+0.5n} 0.495
+ {10*th} 0.495 {10*th+0.5n} 0.6 {11*th} 0.6 {11*th+0.5n} 0.795 {12*th} 0.795 {12*th+0.5n} 0.6)
vdacbn dacbn_source 0 pwl(0 0.6 {5*th} 0.6 {5*th+0.5n} 0.52 {6*th} 0.52 {6*th+0.5n} 0.6
+ {7*th} 0.6 {7*th+0.5n} 0.585 {8*th} 0.585 {8*th+0.5n} 0.6 {9*th} 0.6 {9*th+0.5n} 0.705
+ {10*th} 0.705 {10*th+0.5n} 0.6 {11*th} 0.6 {11*th+0.5n} 0.405 {12*th} 0.405 {12*th+0.5n} 0.6)
rdacap dacap_source dacap 100
rdacan dacan_source dacan 100
rdacbp dacbp_source dacbp 100
rdacbn dacbn_source dacbn 100

* RESONATORS
xr1 vdd 0 inp inn r1p r1n dacap dacan dacbp dacbn vcm vcmi ibias1 reset vdd
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2r1 e3 e4 e1b e2br1 e3b e4b odd even oddb evenb porlune_resonator1
xr2 vdd 0 r1p r1n r2p r2n dacap dacan dacbp dacbn vcm vcmi ibias2 reset vdd
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2r2 e3 e4 e1b e2br2 e3b e4b odd even oddb evenb porlune_resonator2
cload_p r2p 0 35f    $ comparator input pair and the top cell's wiring
cload_n r2n 0 35f
cwire_p r1p 0 20f    $ top cell's wiring
cwire_n r1n 0 20f

* DC GAIN STAIRCASE
* From tramp, a current into the virtual grounds of the frozen loop servoes each output to a
* staircase (+0.25, +0.35, 0, -0.25 and -0.35 V, each held for 60 ns) with a 10 ns time
* constant, slow against the loop itself. At each settled level the servo current is nil.
vservo_on servo_on 0 pwl(0 0 {tramp} 0 {tramp+1n} 1)
vtarget target 0 pwl(0 0.2 {tramp} 0.2 {tramp+12.5n} 0.25 {tramp+72.5n} 0.25 {tramp+97.5n} 0.35
+ {tramp+157.5n} 0.35 {tramp+245n} 0 {tramp+305n} 0 {tramp+367.5n} -0.25 {tramp+427.5n} -0.25
+ {tramp+452.5n} -0.35 {tramp+512.5n} -0.35)
bservo1 xr1.vgn xr1.vgp i='240u * v(servo_on) * (v(target) - v(r1p) + v(r1n))'
bservo2 xr2.vgn xr2.vgp i='25u * v(servo_on) * (v(target) - v(r2p) + v(r2n))'

* LOOP BREAKS FOR THE AC ANALYSES
* Both loops are measured by Tian's method: a series voltage and a shunt current injection at
* one cut, combined as in Middlebrook's double injection. It stays exact with capacitance on
* both sides of the cut, where a voltage injection alone would not.
* The P2 state is measured. In every phase exactly one feedback, one input and one DAC
* capacitor a side and the next stage's input capacitor hang on the loop, so each phase gives
* this same loop, and the non-overlap, the E-to-P gap and reset hold no loop at all.
* Differential loop: E2 of the resonator under test is held low, which opens the
* virtual-ground switches of set A's feedback capacitors, and a copy of that switch (gate high
* only in the AC state) closes the path through the probe.
* Common-mode loop: odd and even are held low, which disconnects both CMFB capacitor sets, and
* a copy of one set's connection (the OTA's switches and capacitor) closes it through the probe.
xmcut1p xr1.cf_ap_top cut1 cut1p 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmcut1n xr1.cf_an_top cut1 cut1n 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
vprobe1p xr1.vgp cut1p dc 0 ac 0
vprobe1n xr1.vgn cut1n dc 0 ac 0
iprobe1p 0 cut1p dc 0 ac 0
iprobe1n 0 cut1n dc 0 ac 0
xmcut2p xr2.cf_ap_top cut2 cut2p 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcut2n xr2.cf_an_top cut2 cut2n 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vprobe2p xr2.vgp cut2p dc 0 ac 0
vprobe2n xr2.vgn cut2n dc 0 ac 0
iprobe2p 0 cut2p dc 0 ac 0
iprobe2n 0 cut2n dc 0 ac 0

.subckt sense out cap_out cap_gate gate cut cutb vdd
xmn out cut cap_out 0 sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp out cutb cap_out vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xc cap_gate cap_out cap_cmim w=8.0u l=8.0u
xmk cap_gate cut gate 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
xsense1p r1p s1po s1pg cm1 cutcm cutcmb vdd sense
xsense1n r1n s1no s1ng cm1 cutcm cutcmb vdd sense
vprobecm1 xr1.xota.cmfb cm1 dc 0 ac 0
iprobecm1 0 cm1 dc 0 ac 0
xsense2p r2p s2po s2pg cm2 cutcm cutcmb vdd sense
xsense2n r2n s2no s2ng cm2 cutcm cutcmb vdd sense
vprobecm2 xr2.xota.cmfb cm2 dc 0 ac 0
iprobecm2 0 cm2 dc 0 ac 0

* The cut nodes hold no DC in the AC state. These sources set the operating point that the
* loops would reach, through resistors that act below 100 kHz, and are opened for the transient.
edc1p dc1p 0 vol='v(r1n) - v(vcm) + v(vcmi)'
edc1n dc1n 0 vol='v(r1p) - v(vcm) + v(vcmi)'
edc1c dc1c 0 vol='v(xr1.xota.cmref) + (v(r1p) + v(r1n))/2 - v(vcm)'
rdc1p dc1p xr1.vgp 1e7
rdc1n dc1n xr1.vgn 1e7
rdc1c dc1c xr1.xota.cmfb 1e7
edc2p dc2p 0 vol='v(r2n) - v(vcm) + v(vcmi)'
edc2n dc2n 0 vol='v(r2p) - v(vcm) + v(vcmi)'
edc2c dc2c 0 vol='v(xr2.xota.cmref) + (v(r2p) + v(r2n))/2 - v(vcm)'
rdc2p dc2p xr2.vgp 1e7
rdc2n dc2n xr2.vgn 1e7
rdc2c dc2c xr2.xota.cmfb 1e7

* A floating switched-capacitor node would make the operating point search take minutes.
* 10 Gohm to ground on every node settles it at once and leaks far less than the off switches.
.options rshunt=1e10

.control
set num_threads=1
save v(r1p) v(r1n) v(r2p) v(r2n) v(xr1.vgp) v(xr1.vgn) v(xr2.vgp) v(xr2.vgn)
+ v(cut1p) v(cut1n) v(cut2p) v(cut2n) v(cm1) v(cm2) v(xr1.xota.cmfb) v(xr2.xota.cmfb)
+ i(vprobe1p) i(vprobe1n) i(vprobe2p) i(vprobe2n) i(vprobecm1) i(vprobecm2) v(p2) v(p2b)

* AC STATE 1: R1 differential cut, both common-mode cuts
alter vac_p2 dc = 1
alter vac_e2r2 dc = 1
alter vac_even dc = 1
alter vac_cut1 dc = 1
alter vac_cutcm dc = 1

* R1 differential loop
alter @vprobe1p[acmag] = 0.5
alter @vprobe1n[acmag] = 0.5
alter @vprobe1n[acphase] = 180
ac dec 20 10k 10g
let tv = -(v(cut1p) - v(cut1n))/(v(xr1.vgp) - v(xr1.vgn))
alter @vprobe1p[acmag] = 0
alter @vprobe1n[acmag] = 0
alter @iprobe1p[acmag] = 0.5
alter @iprobe1n[acmag] = 0.5
alter @iprobe1n[acphase] = 180
ac dec 20 10k 10g
let iy = -(i(vprobe1p) - i(vprobe1n))
let ti = -(iy - 1)/iy
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_dm1 when loop_db=0 fall=last
meas ac phase_dm1 find loop_deg when loop_db=0 fall=last
alter @iprobe1p[acmag] = 0
alter @iprobe1n[acmag] = 0

* R1 common-mode loop
alter @vprobecm1[acmag] = 1
ac dec 20 10k 10g
let tv = -v(cm1)/v(xr1.xota.cmfb)
alter @vprobecm1[acmag] = 0
alter @iprobecm1[acmag] = 1
ac dec 20 10k 10g
let ti = -(1 + i(vprobecm1))/i(vprobecm1)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_cm1 when loop_db=0 fall=last
meas ac phase_cm1 find loop_deg when loop_db=0 fall=last
alter @iprobecm1[acmag] = 0

* R2 common-mode loop
alter @vprobecm2[acmag] = 1
ac dec 20 10k 10g
let tv = -v(cm2)/v(xr2.xota.cmfb)
alter @vprobecm2[acmag] = 0
alter @iprobecm2[acmag] = 1
ac dec 20 10k 10g
let ti = -(1 + i(vprobecm2))/i(vprobecm2)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_cm2 when loop_db=0 fall=last
meas ac phase_cm2 find loop_deg when loop_db=0 fall=last
alter @iprobecm2[acmag] = 0

* AC STATE 2: R2 differential cut, R1 closed
alter vac_e2r1 dc = 1
alter vac_e2r2 dc = 0
alter vac_cut1 dc = 0
alter vac_cut2 dc = 1
alter @vprobe2p[acmag] = 0.5
alter @vprobe2n[acmag] = 0.5
alter @vprobe2n[acphase] = 180
ac dec 20 10k 10g
let tv = -(v(cut2p) - v(cut2n))/(v(xr2.vgp) - v(xr2.vgn))
alter @vprobe2p[acmag] = 0
alter @vprobe2n[acmag] = 0
alter @iprobe2p[acmag] = 0.5
alter @iprobe2n[acmag] = 0.5
alter @iprobe2n[acphase] = 180
ac dec 20 10k 10g
let iy = -(i(vprobe2p) - i(vprobe2n))
let ti = -(iy - 1)/iy
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_dm2 when loop_db=0 fall=last
meas ac phase_dm2 find loop_deg when loop_db=0 fall=last
alter @iprobe2p[acmag] = 0
alter @iprobe2n[acmag] = 0

let pm_dm1 = 180 + ac2.phase_dm1
let pm_dm2 = 180 + ac8.phase_dm2
let pm_cm1 = 180 + ac4.phase_cm1
let pm_cm2 = 180 + ac6.phase_cm2
let pm_differential_deg = (pm_dm1 + pm_dm2)/2 - abs(pm_dm1 - pm_dm2)/2
let pm_common_deg = (pm_cm1 + pm_cm2)/2 - abs(pm_cm1 - pm_cm2)/2
setplot const
let pm_differential_deg = ac8.pm_differential_deg
let pm_common_deg = ac8.pm_common_deg

* TRANSIENT
alter vac_p2 dc = 0
alter vac_e2r1 dc = 0
alter vac_even dc = 0
alter vac_cut2 dc = 0
alter vac_cutcm dc = 0
alter rdc1p 1e15
alter rdc1n 1e15
alter rdc1c 1e15
alter rdc2p 1e15
alter rdc2n 1e15
alter rdc2c 1e15
tran 1n 860n
let y1 = v(r1p) - v(r1n)
let y2 = v(r2p) - v(r2n)
let x1 = v(xr1.vgp) - v(xr1.vgn)
let x2 = v(xr2.vgp) - v(xr2.vgn)
let phase2 = v(p2) - v(p2b)

* Settling of the 0.4 V step at the start of the frozen P2, against the value 38 ns later
meas tran t_step when phase2=0 rise=4
let t_final = t_step + 38e-9
meas tran y1_final find y1 at=$&t_final
meas tran y2_final find y2 at=$&t_final
let band1 = abs(y1 - y1_final) * (time lt t_final)
let band2 = abs(y2 - y2_final) * (time lt t_final)
meas tran t_settle1 when band1=0.8e-3 fall=last
meas tran t_settle2 when band2=0.8e-3 fall=last
let settling1 = t_settle1 - t_step
let settling2 = t_settle2 - t_step

* DC gain from the settled levels around +0.3 V and -0.3 V, offset at the zero level
let t_ramp = t_step + 39.7e-9
let t_level = t_ramp + 72e-9
meas tran y1a find y1 at=$&t_level
meas tran x1a find x1 at=$&t_level
meas tran y2a find y2 at=$&t_level
meas tran x2a find x2 at=$&t_level
let t_level = t_ramp + 157e-9
meas tran y1b find y1 at=$&t_level
meas tran x1b find x1 at=$&t_level
meas tran y2b find y2 at=$&t_level
meas tran x2b find x2 at=$&t_level
let t_level = t_ramp + 305e-9
meas tran x1z find x1 at=$&t_level
let t_level = t_ramp + 427e-9
meas tran y1c find y1 at=$&t_level
meas tran x1c find x1 at=$&t_level
meas tran y2c find y2 at=$&t_level
meas tran x2c find x2 at=$&t_level
let t_level = t_ramp + 512e-9
meas tran y1d find y1 at=$&t_level
meas tran x1d find x1 at=$&t_level
meas tran y2d find y2 at=$&t_level
meas tran x2d find x2 at=$&t_level
let gain1p = abs((y1b - y1a)/(x1b - x1a))
let gain1n = abs((y1d - y1c)/(x1d - x1c))
let gain2p = abs((y2b - y2a)/(x2b - x2a))
let gain2n = abs((y2d - y2c)/(x2d - x2c))
let gain1 = (gain1p + gain1n)/2 - abs(gain1p - gain1n)/2
let gain2 = (gain2p + gain2n)/2 - abs(gain2p - gain2n)/2
let gain = (gain1 + gain2)/2 - abs(gain1 - gain2)/2

* FIGURES
let gain_db = 20*log10(gain)
let settling_ns = 1e9*((settling1 + settling2)/2 + abs(settling1 - settling2)/2)
let offset_mv = 1e3*x1z
echo gain_db = $&gain_db
echo settling_ns = $&settling_ns
echo pm_differential_deg = $&const.pm_differential_deg
echo pm_common_deg = $&const.pm_common_deg
echo offset_mv = $&offset_mv
echo diagnostics: gains $&gain1p $&gain1n $&gain2p $&gain2n levels $&y1a $&y1b $&y1c $&y1d settling $&settling1 $&settling2
echo diagnostics: margins dm $&ac2.phase_dm1 $&ac8.phase_dm2 cm $&ac4.phase_cm1 $&ac6.phase_cm2
rusage
.endc

.end
