.subckt porlune_ota vdd vss inp inn outp outn vcm ibias enable odd even oddb evenb

* BIAS
* PMOS fingers are 10u/0.5 at 6.7 uA, NMOS fingers 10u/0.5 at 20 uA.
XMBN ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBN2 vbp_shift ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBS vbp vbp vbp_shift vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ drops XMBN2's drain to the diode's level
XMBP vbp_source vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMBPK vbp vbpc vbp_source vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ copies the top cascode's drop
XMBN3 vbpc ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBPC vbpc vbpc vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u  $ top pair keeps 15 mV above saturation at +/-0.3 V over the corners

* COMMON-MODE REFERENCE
* A one-sixth copy of one half: half the tail and one top branch into a fixed and a
* controlled sink, whose gate settles where the real controlled sinks must sit.
XMRT cmref vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMRS cmref_source vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMRC cmref vbpc cmref_source vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMRF cmref ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRK cmref cmref vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ cmref up by the 18 mV that the CMFB switches' charge adds to the outputs

* INPUT PAIR
XMT tail vbp vdd vdd sg13_lv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u  $ 240 uA
XMIP foldn inp tail tail sg13_lv_pmos w=120u l=0.3u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  $ weak inversion for gm, L for the tail at VCMI
XMIN foldp inn tail tail sg13_lv_pmos w=120u l=0.3u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* FOLDED CASCODE
XMSP foldp ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMSN foldn ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMCP foldp cmfb vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ half of each sink under CMFB
XMCN foldn cmfb vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMNCP outp boostp foldp vss sg13_lv_nmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  $ low density keeps 0.45 V outputs saturated
XMNCN outn boostn foldn vss sg13_lv_nmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMPCP outp vbpc top_sourcep vdd sg13_lv_pmos w=480u l=0.3u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u  $ low density for a low saturation voltage
XMPCN outn vbpc top_sourcen vdd sg13_lv_pmos w=480u l=0.3u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u
XMPSP top_sourcep vbp vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u  $ 120 uA, half the tail for slewing
XMPSN top_sourcen vbp vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u

* GAIN BOOST
* The lv NMOS keeps a gm/gds near 20 at these drops, so the cascodes are regulated. Each
* fold node settles at the gate-source voltage of its booster.
XMAP boostp foldp vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ long for a low threshold
XMAN boostn foldn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMLP boostp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMLN boostn vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* COMMON-MODE FEEDBACK
* Two capacitor sets swap each phase: set one senses on odd and is refreshed to VCM and the
* reference on even, set two the other way round, so one set always holds the loop.
XC1P sense1p_gate sense1p cap_cmim w=8.0u l=8.0u
XS1PN sense1p odd outp vss sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ keeps the sense pole far out
XS1PP sense1p oddb outp vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XR1PN sense1p even vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1PP sense1p evenb vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK1P sense1p_gate odd cmfb vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1P sense1p_gate even cmref vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC1N sense1n_gate sense1n cap_cmim w=8.0u l=8.0u
XS1NN sense1n odd outn vss sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XS1NP sense1n oddb outn vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XR1NN sense1n even vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1NP sense1n evenb vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK1N sense1n_gate odd cmfb vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1N sense1n_gate even cmref vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2P sense2p_gate sense2p cap_cmim w=8.0u l=8.0u
XS2PN sense2p even outp vss sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XS2PP sense2p evenb outp vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XR2PN sense2p odd vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR2PP sense2p oddb vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK2P sense2p_gate even cmfb vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2P sense2p_gate odd cmref vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2N sense2n_gate sense2n cap_cmim w=8.0u l=8.0u
XS2NN sense2n even outn vss sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XS2NP sense2n evenb outn vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XR2NN sense2n odd vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR2NP sense2n oddb vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK2N sense2n_gate even cmfb vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2N sense2n_gate odd cmref vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* POWER-DOWN
* With the bias off, the mirror gates would float a diode drop below vdd and the
* sink gates near ground, and 900 um of PMOS would leak through the sinks. Every
* PMOS gate is held at vdd and every NMOS gate at ground instead. The pull-downs
* are short, because long lv NMOS leak more in this kit.
XMdisable_p disable enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdisable_n disable enable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpark_vbp vbp enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpark_vbpc vbpc enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpark_ibias ibias disable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpark_cmfb cmfb disable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpark_cmref cmref disable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpark_boostp boostp disable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpark_boostn boostn disable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
Cw_outp outp vss 10f    $ estimate until drawn
Cw_outn outn vss 10f
Cw_foldp foldp vss 5f
Cw_foldn foldn vss 5f
Cw_cmfb cmfb vss 5f
.ends porlune_ota
