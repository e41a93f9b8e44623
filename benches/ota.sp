Porlune OTAs in their resonators: gain, settling, phase margins and offset

* TIMING
.param th=23.3645n period={4*th} edge=0.2n early=0.3n
.param tfreeze={5*th} tramp={5*th+40n}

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
vrefp_source vrefp_pin 0 0.85
rrefp vrefp_pin vrefp_l 10
lrefp vrefp_l vrefp 1n
xcvrefp vrefp 0 cap_cmim w=40u l=40u m=4
vrefn_source vrefn_pin 0 0.35
rrefn vrefn_pin vrefn_l 10
lrefn vrefn_l vrefn 1n
xcvrefn vrefn 0 cap_cmim w=40u l=40u m=4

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
* SLOT ENABLES
* Slot n mod 3 samples in phase n, and each enable changes in the middle of the phases of the
* other parity on either side, as from the phase generator. Slot 0 odd and slot 1 even start
* high, as the cleared counter leaves them. From tfreeze on, slot 2 of the frozen P2 stays on.
vslot0_oddx slot0_oddx 0 pulse({vdd} 0 {1.5*th} {edge} {edge} {4*th-edge} {6*th})
vslot1_evenx slot1_evenx 0 pulse({vdd} 0 {2.5*th} {edge} {edge} {4*th-edge} {6*th})
vslot2_oddx slot2_oddx 0 pulse(0 {vdd} {1.5*th} {edge} {edge} {2*th-edge} {6*th})
vslot0_evenx slot0_evenx 0 pulse(0 {vdd} {2.5*th} {edge} {edge} {2*th-edge} {6*th})
vslot1_oddx slot1_oddx 0 pulse(0 {vdd} {3.5*th} {edge} {edge} {2*th-edge} {6*th})
vslot2_evenx slot2_evenx 0 pulse(0 {vdd} {4.5*th} {edge} {edge} {2*th-edge} {6*th})
eslot0_odd slot0_odd 0 vol='v(slot0_oddx) * (1 - v(freeze)/{vdd})'
eslot1_odd slot1_odd 0 vol='v(slot1_oddx) * (1 - v(freeze)/{vdd})'
eslot2_odd slot2_odd 0 vol='v(slot2_oddx) * (1 - v(freeze)/{vdd})'
eslot0_even slot0_even 0 vol='v(slot0_evenx) * (1 - v(freeze)/{vdd})'
eslot1_even slot1_even 0 vol='v(slot1_evenx) * (1 - v(freeze)/{vdd})'
eslot2_even slot2_even 0 vol='max(v(slot2_evenx), v(freeze))'
cslot0_odd slot0_odd 0 30f    $ top cell's wiring
cslot1_odd slot1_odd 0 30f
cslot2_odd slot2_odd 0 30f
cslot0_even slot0_even 0 30f
cslot1_even slot1_even 0 30f
cslot2_even slot2_even 0 30f

* The DAC keeps the real even line in the AC states, so its set A plates stay shorted as in P2.
eeven_dac even_dac 0 vol='v(p2) + v(p4)'
eevenb_dac evenb_dac 0 vol='{vdd} - v(even_dac)'

* RESET, STATE AND BITS
* Reset for phases 0 and 1, then inputs of +0.4 V in phases 1 and 2 and bits of 1 0 0 1 in
* phases 1 to 4. These take the first resonator's set A to -0.117 V in phase 3 (P4) and its
* set B to -0.2 V in phase 4 (P1), so that the frozen P2 of phase 5 steps it to +0.2 V. A
* current into the virtual grounds servoes each resonator to the same states, which trims
* what the reset leaves behind and moves the second resonator, and lets go 2.5 ns before
* each phase ends. The 0.4 V step then carries the CF reversal, the DAC's transfer and the
* second resonator's sample of the first.
vresetx resetx 0 pwl(0 {vdd} {2*th-0.5n} {vdd} {2*th-0.3n} 0)
ereset reset 0 vol='v(resetx) * (1 - v(ac_p2))'
vinp inp_source 0 pwl(0 0.6 {1*th+0.2n} 0.6 {1*th+0.4n} 0.8 {3*th+0.2n} 0.8 {3*th+0.4n} 0.6)
vinn inn_source 0 pwl(0 0.6 {1*th+0.2n} 0.6 {1*th+0.4n} 0.4 {3*th+0.2n} 0.4 {3*th+0.4n} 0.6)
rinp inp_source inp 50
rinn inn_source inn 50
vstate_on state_on 0 pwl(0 0 {3*th+1n} 0 {3*th+1.5n} 1 {4*th-3n} 1 {4*th-2.5n} 0
+ {4*th+1n} 0 {4*th+1.5n} 1 {5*th-3n} 1 {5*th-2.5n} 0)
vstate1 state1 0 pwl(0 -0.1167 {4*th} -0.1167 {4*th+0.5n} -0.2)
vstate2 state2 0 pwl(0 0.013 {4*th} 0.013 {4*th+0.5n} -0.2)
* The servo currents are limited to a third of what the OTA can deliver at ss_cold, because
* a larger current drives the virtual grounds beyond the rails and loses their charge.
bstate1 xr1.vgn xr1.vgp i='30u * v(state_on) * tanh(16 * (v(state1) - v(r1p) + v(r1n)))'
bstate2 xr2.vgn xr2.vgp i='10u * v(state_on) * tanh(5 * (v(state2) - v(r2p) + v(r2n)))'

* A decision is valid about 1 ns after the E fall that ends the phase before the one it
* charges, as from the comparator.
vbit bit_source 0 pwl(0 0 {1*th+0.2n} 0 {1*th+0.4n} {vdd} {2*th+0.2n} {vdd} {2*th+0.4n} 0
+ {4*th+0.2n} 0 {4*th+0.4n} {vdd})
ebitb bitb_source 0 vol='{vdd} - v(bit_source)'
rbit bit_source bit 200
rbitb bitb_source bitb 200
cwire_bit bit 0 10f    $ top cell's wiring
cwire_bitb bitb 0 10f

* DAC
xdac vdd 0 bit bitb vrefp vrefn vcm p1 p2 p3 p4 p1b p2b p3b p4b e1 e2r2 e3 e4 e1b e2br2 e3b e4b
+ odd even_dac oddb evenb_dac slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd
+ dac0p dac0n dac1p dac1n dac2p dac2n dacap dacan dacbp dacbn porlune_dac
cwire_dac0p dac0p 0 30f    $ top cell's wiring
cwire_dac0n dac0n 0 30f
cwire_dac1p dac1p 0 30f
cwire_dac1n dac1n 0 30f
cwire_dac2p dac2p 0 30f
cwire_dac2n dac2n 0 30f
cwire_dacap dacap 0 20f
cwire_dacan dacan 0 20f
cwire_dacbp dacbp 0 20f
cwire_dacbn dacbn 0 20f

* RESONATORS
xr1 vdd 0 inp inn r1p r1n dac0p dac0n dac1p dac1n dac2p dac2n vcm vcmi ibias1 reset vdd
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2r1 e3 e4 e1b e2br1 e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd porlune_resonator1
xr2 vdd 0 r1p r1n r2p r2n dacap dacan dacbp dacbn vcm vcmi ibias2 reset vdd
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2r2 e3 e4 e1b e2br2 e3b e4b odd even oddb evenb porlune_resonator2
cload_p r2p 0 35f    $ comparator input pair and the top cell's wiring
cload_n r2n 0 35f
cwire_p r1p 0 20f    $ top cell's wiring
cwire_n r1n 0 20f

* DC GAIN STAIRCASE
* From tramp, charge into the virtual grounds of the frozen loop steps each output to
* +0.25, +0.35, 0, -0.25 and -0.35 V at 15 mV/ns, so that the OTA never slews. Each current
* is CF/2 times the rate below, with CF taken 2% above its drawn value, plus a servo that
* takes up the spread of CF over the corners and lets go 8 ns after the ramp. Each level
* then holds for 16 ns with no current, so the loop settles on its own.
vrate rate 0 pwl(0 0
+ {tramp+0n} 0 {tramp+0.3n} 1.5e+07 {tramp+3.633n} 1.5e+07 {tramp+3.933n} 0
+ {tramp+28.9333n} 0 {tramp+29.2333n} 1.5e+07 {tramp+35.9n} 1.5e+07 {tramp+36.2n} 0
+ {tramp+61.2n} 0 {tramp+61.5n} -1.5e+07 {tramp+84.83n} -1.5e+07 {tramp+85.13n} 0
+ {tramp+110.133n} 0 {tramp+110.433n} -1.5e+07 {tramp+127.1n} -1.5e+07 {tramp+127.4n} 0
+ {tramp+152.4n} 0 {tramp+152.7n} -1.5e+07 {tramp+159.4n} -1.5e+07 {tramp+159.7n} 0)
vtarget target 0 pwl(0 0.2 {tramp+0.15n} 0.2 {tramp+3.783n} 0.25
+ {tramp+29.0833n} 0.25 {tramp+36.05n} 0.35 {tramp+61.35n} 0.35 {tramp+84.98n} 0
+ {tramp+110.283n} 0 {tramp+127.3n} -0.25 {tramp+152.55n} -0.25 {tramp+159.5n} -0.35)
vservo_on servo_on 0 pwl(0 0 {tramp+0n} 0 {tramp+0.3n} 1 {tramp+11.63n} 1 {tramp+11.93n} 0
+ {tramp+28.9333n} 0 {tramp+29.2333n} 1 {tramp+43.9n} 1 {tramp+44.2n} 0
+ {tramp+61.2n} 0 {tramp+61.5n} 1 {tramp+92.83n} 1 {tramp+93.13n} 0
+ {tramp+110.133n} 0 {tramp+110.433n} 1 {tramp+135.1n} 1 {tramp+135.4n} 0
+ {tramp+152.4n} 0 {tramp+152.7n} 1 {tramp+167.4n} 1 {tramp+167.7n} 0)
bpulse1 xr1.vgn xr1.vgp i='2.45p * v(rate) + 30u * v(servo_on) * tanh(16 * (v(target) - v(r1p) + v(r1n)))'
bpulse2 xr2.vgn xr2.vgp i='0.253p * v(rate) + 10u * v(servo_on) * tanh(5 * (v(target) - v(r2p) + v(r2n)))'

* SETTLING TIME GRID
* Breakpoints every 0.5 ns for 25 ns from the step hold the time step there. Without them the
* loose tolerances below read settling 0.7 ns short at tt.
vgrid grid 0 pwl(0 0 {5*th+0n} 0 {5*th+0.5n} 0 {5*th+1n} 0 {5*th+1.5n} 0 {5*th+2n} 0
+ {5*th+2.5n} 0 {5*th+3n} 0 {5*th+3.5n} 0 {5*th+4n} 0 {5*th+4.5n} 0 {5*th+5n} 0
+ {5*th+5.5n} 0 {5*th+6n} 0 {5*th+6.5n} 0 {5*th+7n} 0 {5*th+7.5n} 0 {5*th+8n} 0
+ {5*th+8.5n} 0 {5*th+9n} 0 {5*th+9.5n} 0 {5*th+10n} 0 {5*th+10.5n} 0 {5*th+11n} 0
+ {5*th+11.5n} 0 {5*th+12n} 0 {5*th+12.5n} 0 {5*th+13n} 0 {5*th+13.5n} 0 {5*th+14n} 0
+ {5*th+14.5n} 0 {5*th+15n} 0 {5*th+15.5n} 0 {5*th+16n} 0 {5*th+16.5n} 0 {5*th+17n} 0
+ {5*th+17.5n} 0 {5*th+18n} 0 {5*th+18.5n} 0 {5*th+19n} 0 {5*th+19.5n} 0 {5*th+20n} 0
+ {5*th+20.5n} 0 {5*th+21n} 0 {5*th+21.5n} 0 {5*th+22n} 0 {5*th+22.5n} 0 {5*th+23n} 0
+ {5*th+23.5n} 0 {5*th+24n} 0 {5*th+24.5n} 0 {5*th+25n} 0)
rgrid grid 0 1k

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
xmcut1p xr1.hub_ap cut1 cut1p 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmcut1n xr1.hub_an cut1 cut1n 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* Holding even low also turns off R1's slot drivers, so a copy of the transferring slot (its
* switch and its CS1 and CD1 on one top plate) stands on each virtual ground in the AC states.
eacslot acslot 0 vol='{vdd} * v(ac_even)'
xmslot1p xr1.vgp acslot slot1p_top 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmslot1n xr1.vgn acslot slot1n_top 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcslot1p slot1p_top vcm cap_cmim w=28.29u l=28.29u    $ 1.2 pF
xcslot1n slot1n_top vcm cap_cmim w=28.29u l=28.29u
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
+ @n.xr1.xota.xmpcp.nsg13_lv_pmos[vds] @n.xr1.xota.xmpcp.nsg13_lv_pmos[vdss]
+ @n.xr1.xota.xmpcn.nsg13_lv_pmos[vds] @n.xr1.xota.xmpcn.nsg13_lv_pmos[vdss]
+ @n.xr1.xota.xmpsp.nsg13_lv_pmos[vds] @n.xr1.xota.xmpsp.nsg13_lv_pmos[vdss]
+ @n.xr1.xota.xmpsn.nsg13_lv_pmos[vds] @n.xr1.xota.xmpsn.nsg13_lv_pmos[vdss]
+ @n.xr2.xota.xmpcp.nsg13_lv_pmos[vds] @n.xr2.xota.xmpcp.nsg13_lv_pmos[vdss]
+ @n.xr2.xota.xmpcn.nsg13_lv_pmos[vds] @n.xr2.xota.xmpcn.nsg13_lv_pmos[vdss]
+ @n.xr2.xota.xmpsp.nsg13_lv_pmos[vds] @n.xr2.xota.xmpsp.nsg13_lv_pmos[vdss]
+ @n.xr2.xota.xmpsn.nsg13_lv_pmos[vds] @n.xr2.xota.xmpsn.nsg13_lv_pmos[vdss]

* Every operating point here needs gmin or source stepping. Source stepping alone takes half
* the time of the dynamic gmin stepping that follows a failed first iteration.
option noopiter gminsteps=0

* AC STATE 1: R1 differential cut, both common-mode cuts
* The three loops are measured together, one voltage and one current injection each. They
* do not couple in this state: the common-mode loops see the differential one only through
* mismatch, and the second resonator's inputs are not on its virtual grounds in P2.
alter vac_p2 dc = 1
alter vac_e2r2 dc = 1
alter vac_even dc = 1
alter vac_cut1 dc = 1
alter vac_cutcm dc = 1

alter @vprobe1p[acmag] = 0.5
alter @vprobe1n[acmag] = 0.5
alter @vprobe1n[acphase] = 180
alter @vprobecm1[acmag] = 1
alter @vprobecm2[acmag] = 1
ac dec 20 10k 10g
let tv_dm1 = -(v(cut1p) - v(cut1n))/(v(xr1.vgp) - v(xr1.vgn))
let tv_cm1 = -v(cm1)/v(xr1.xota.cmfb)
let tv_cm2 = -v(cm2)/v(xr2.xota.cmfb)
alter @vprobe1p[acmag] = 0
alter @vprobe1n[acmag] = 0
alter @vprobecm1[acmag] = 0
alter @vprobecm2[acmag] = 0
alter @iprobe1p[acmag] = 0.5
alter @iprobe1n[acmag] = 0.5
alter @iprobe1n[acphase] = 180
alter @iprobecm1[acmag] = 1
alter @iprobecm2[acmag] = 1
ac dec 20 10k 10g
alter @iprobe1p[acmag] = 0
alter @iprobe1n[acmag] = 0
alter @iprobecm1[acmag] = 0
alter @iprobecm2[acmag] = 0

* R1 differential loop
let iy = -(i(vprobe1p) - i(vprobe1n))
let ti = -(iy - 1)/iy
let loop = (ac1.tv_dm1*ti - 1)/(ac1.tv_dm1 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_dm1 when loop_db=0 fall=last
meas ac phase_dm1 find loop_deg when loop_db=0 fall=last

* R1 common-mode loop
let ti = -(1 + i(vprobecm1))/i(vprobecm1)
let loop = (ac1.tv_cm1*ti - 1)/(ac1.tv_cm1 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_cm1 when loop_db=0 fall=last
meas ac phase_cm1 find loop_deg when loop_db=0 fall=last

* R2 common-mode loop
let ti = -(1 + i(vprobecm2))/i(vprobecm2)
let loop = (ac1.tv_cm2*ti - 1)/(ac1.tv_cm2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_cm2 when loop_db=0 fall=last
meas ac phase_cm2 find loop_deg when loop_db=0 fall=last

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
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_dm2 when loop_db=0 fall=last
meas ac phase_dm2 find loop_deg when loop_db=0 fall=last
alter @iprobe2p[acmag] = 0
alter @iprobe2n[acmag] = 0

* A phase that the sweep has carried past +180 degrees is brought back by one turn.
let pm_dm1 = 180 + ac2.phase_dm1 - 360*(ac2.phase_dm1 gt 0)
let pm_dm2 = 180 + ac4.phase_dm2 - 360*(ac4.phase_dm2 gt 0)
let pm_cm1 = 180 + ac2.phase_cm1 - 360*(ac2.phase_cm1 gt 0)
let pm_cm2 = 180 + ac2.phase_cm2 - 360*(ac2.phase_cm2 gt 0)
let pm_differential_deg = (pm_dm1 + pm_dm2)/2 - abs(pm_dm1 - pm_dm2)/2
let pm_common_deg = (pm_cm1 + pm_cm2)/2 - abs(pm_cm1 - pm_cm2)/2
setplot const
let pm_differential_deg = ac4.pm_differential_deg
let pm_common_deg = ac4.pm_common_deg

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
* Against reltol=1e-4 and trtol=7 at tt, these tolerances and the grid above read settling
* 0.14 ns longer and the gain within 0.01 dB, in half the time.
option reltol=1e-3 trtol=40
tran 1n 350n
let y1 = v(r1p) - v(r1n)
let y2 = v(r2p) - v(r2n)
let x1 = v(xr1.vgp) - v(xr1.vgn)
let x2 = v(xr2.vgp) - v(xr2.vgn)
let common1 = (v(r1p) + v(r1n))/2
let common2 = (v(r2p) + v(r2n))/2
let phase2 = v(p2) - v(p2b)

* Settling of the 0.4 V step at the start of the frozen P2, against the value 38 ns later
meas tran t_step when phase2=0 rise=2
let t_final = t_step + 38e-9
meas tran y1_final find y1 at=$&t_final
meas tran y2_final find y2 at=$&t_final
let band1 = abs(y1 - y1_final) * (time lt t_final)
let band2 = abs(y2 - y2_final) * (time lt t_final)
meas tran t_settle1 when band1=0.8e-3 fall=last
meas tran t_settle2 when band2=0.8e-3 fall=last
let settling1 = t_settle1 - t_step
let settling2 = t_settle2 - t_step

* Drain-source voltage above saturation of each top cascode and top source. Device names
* hold in schematics only, so the first resonator's lines must go when it is extracted.
let headroom0 = @n.xr1.xota.xmpcp.nsg13_lv_pmos[vds] - @n.xr1.xota.xmpcp.nsg13_lv_pmos[vdss]
let headroom1 = @n.xr1.xota.xmpcn.nsg13_lv_pmos[vds] - @n.xr1.xota.xmpcn.nsg13_lv_pmos[vdss]
let headroom2 = @n.xr1.xota.xmpsp.nsg13_lv_pmos[vds] - @n.xr1.xota.xmpsp.nsg13_lv_pmos[vdss]
let headroom3 = @n.xr1.xota.xmpsn.nsg13_lv_pmos[vds] - @n.xr1.xota.xmpsn.nsg13_lv_pmos[vdss]
let headroom4 = @n.xr2.xota.xmpcp.nsg13_lv_pmos[vds] - @n.xr2.xota.xmpcp.nsg13_lv_pmos[vdss]
let headroom5 = @n.xr2.xota.xmpcn.nsg13_lv_pmos[vds] - @n.xr2.xota.xmpcn.nsg13_lv_pmos[vdss]
let headroom6 = @n.xr2.xota.xmpsp.nsg13_lv_pmos[vds] - @n.xr2.xota.xmpsp.nsg13_lv_pmos[vdss]
let headroom7 = @n.xr2.xota.xmpsn.nsg13_lv_pmos[vds] - @n.xr2.xota.xmpsn.nsg13_lv_pmos[vdss]

* DC gain from the settled levels around +0.3 V and -0.3 V, offset at the zero level
let t_ramp = t_step + 39.7e-9
let t_level = t_ramp + 27.93e-9
meas tran y1a find y1 at=$&t_level
meas tran x1a find x1 at=$&t_level
meas tran y2a find y2 at=$&t_level
meas tran x2a find x2 at=$&t_level
meas tran margin_a0 find headroom0 at=$&t_level
meas tran margin_a1 find headroom1 at=$&t_level
meas tran margin_a2 find headroom2 at=$&t_level
meas tran margin_a3 find headroom3 at=$&t_level
meas tran margin_a4 find headroom4 at=$&t_level
meas tran margin_a5 find headroom5 at=$&t_level
meas tran margin_a6 find headroom6 at=$&t_level
meas tran margin_a7 find headroom7 at=$&t_level
let t_level = t_ramp + 60.2e-9
meas tran y1b find y1 at=$&t_level
meas tran x1b find x1 at=$&t_level
meas tran y2b find y2 at=$&t_level
meas tran x2b find x2 at=$&t_level
meas tran margin_b0 find headroom0 at=$&t_level
meas tran margin_b1 find headroom1 at=$&t_level
meas tran margin_b2 find headroom2 at=$&t_level
meas tran margin_b3 find headroom3 at=$&t_level
meas tran margin_b4 find headroom4 at=$&t_level
meas tran margin_b5 find headroom5 at=$&t_level
meas tran margin_b6 find headroom6 at=$&t_level
meas tran margin_b7 find headroom7 at=$&t_level
let t_level = t_ramp + 109.1e-9
meas tran x1z find x1 at=$&t_level
meas tran y1z find y1 at=$&t_level
meas tran common1z find common1 at=$&t_level
meas tran common2z find common2 at=$&t_level
let t_level = t_ramp + 151.4e-9
meas tran y1c find y1 at=$&t_level
meas tran x1c find x1 at=$&t_level
meas tran y2c find y2 at=$&t_level
meas tran x2c find x2 at=$&t_level
meas tran margin_c0 find headroom0 at=$&t_level
meas tran margin_c1 find headroom1 at=$&t_level
meas tran margin_c2 find headroom2 at=$&t_level
meas tran margin_c3 find headroom3 at=$&t_level
meas tran margin_c4 find headroom4 at=$&t_level
meas tran margin_c5 find headroom5 at=$&t_level
meas tran margin_c6 find headroom6 at=$&t_level
meas tran margin_c7 find headroom7 at=$&t_level
let t_level = t_ramp + 183.7e-9
meas tran y1d find y1 at=$&t_level
meas tran x1d find x1 at=$&t_level
meas tran y2d find y2 at=$&t_level
meas tran x2d find x2 at=$&t_level
meas tran margin_d0 find headroom0 at=$&t_level
meas tran margin_d1 find headroom1 at=$&t_level
meas tran margin_d2 find headroom2 at=$&t_level
meas tran margin_d3 find headroom3 at=$&t_level
meas tran margin_d4 find headroom4 at=$&t_level
meas tran margin_d5 find headroom5 at=$&t_level
meas tran margin_d6 find headroom6 at=$&t_level
meas tran margin_d7 find headroom7 at=$&t_level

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
* The zero level lands within a few millivolts of zero, so its input is moved to zero along
* the slope between the two 0.25 V levels.
let offset_mv = 1e3*(x1z - y1z*(x1a - x1c)/(y1a - y1c))
* Headroom at +0.3 V and -0.3 V, midway between the levels on either side
let margin = (margin_a0 + margin_b0)/2
let next = (margin_a1 + margin_b1)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_a2 + margin_b2)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_a3 + margin_b3)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_a4 + margin_b4)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_a5 + margin_b5)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_a6 + margin_b6)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_a7 + margin_b7)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c0 + margin_d0)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c1 + margin_d1)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c2 + margin_d2)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c3 + margin_d3)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c4 + margin_d4)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c5 + margin_d5)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c6 + margin_d6)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let next = (margin_c7 + margin_d7)/2
let margin = (margin + next)/2 - abs(margin - next)/2
let cascode_margin_mv = 1e3*margin
echo gain_db = $&gain_db
echo settling_ns = $&settling_ns
echo pm_differential_deg = $&const.pm_differential_deg
echo pm_common_deg = $&const.pm_common_deg
echo offset_mv = $&offset_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo diagnostics: gains $&gain1p $&gain1n $&gain2p $&gain2n levels $&y1a $&y1b $&y1c $&y1d settling $&settling1 $&settling2
echo diagnostics: output common mode $&common1z $&common2z
echo diagnostics: margins dm $&ac2.phase_dm1 $&ac4.phase_dm2 cm $&ac2.phase_cm1 $&ac2.phase_cm2
rusage
.endc

.end
