Porlune first resonator: fs/4 line from switch charge at zero input

* TIMING
* Reset holds for four phases, then the resonator runs without the comparator for 32 phases with
* zero input. The DAC bit is a square wave of eight samples, which has no fs/4 content, and its
* first transfers after reset come in the order that leaves the resonator's own fs/4 mode at rest.
* Phase n = 0 is the first P1.
.param th=23.3645n period={4*th} edge=0.2n early=0.3n
.param treset={4*th}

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
* The bit of sample n arrives 1 ns into phase n + 1, as from the comparator. It is one for n mod 8
* from 2 to 5.
vinput input_source 0 0.6
rinp input_source inp 50
rinn input_source inn 50
vbit bit 0 pulse(0 {vdd} {3*th+1n} {edge} {edge} {4*th-edge} {8*th})
vbitb bitb 0 pulse({vdd} 0 {3*th+1n} {edge} {edge} {4*th-edge} {8*th})
vreset reset 0 pwl(0 {vdd} {treset-0.5n} {vdd} {treset-0.3n} 0)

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

* The trapezoidal rule at reltol 1e-3 keeps a run near 100 s of CPU with the nominal line near
* -92 dBc. At 3e-3 the numerics alone read -80 dBc.
.options rshunt=1e10 method=trap reltol=1e-3

.control
set num_threads=1
save v(e1) v(e2) v(e3) v(e4) v(r1p) v(r1n)
tran 2n 841.1n
wrdata feedthrough.dat v(e1) v(e2) v(e3) v(e4) v(r1p) v(r1n)
rusage totcputime
.endc

.end
