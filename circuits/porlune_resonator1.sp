.subckt porlune_resonator1 vdd vss inp inn outp outn dac0p dac0n dac1p dac1n dac2p dac2n vcm vcmi ibias reset enable
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb
+ slot0_even slot0_odd slot1_even slot1_odd slot2_even slot2_odd

* AMPLIFIER
XOTA vdd vss vgp vgn outp outn vcm ibias enable odd even oddb evenb porlune_ota

* EARLY SET LINES
* These gates and the release gates time every sample. Their pull-ups hold both stacking orders,
* because a stack position that differs between odd and even phases skews the two sample grids.
XMearly_odd_b_pa early_odd_b_stack1 e1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_b_pb early_odd_b e3 early_odd_b_stack1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_b_pc early_odd_b_stack2 e3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_b_pd early_odd_b e1 early_odd_b_stack2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_odd_b_na early_odd_b e1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMearly_odd_b_nb early_odd_b e3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMearly_odd_p early_odd early_odd_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMearly_odd_n early_odd early_odd_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMearly_even_b_pa early_even_b_stack1 e2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_b_pb early_even_b e4 early_even_b_stack1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_b_pc early_even_b_stack2 e4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_b_pd early_even_b e2 early_even_b_stack2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMearly_even_b_na early_even_b e2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMearly_even_b_nb early_even_b e4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMearly_even_p early_even early_even_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMearly_even_n early_even early_even_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* FEEDBACK SWITCHES
* Each set meets each virtual ground through one switch that serves both of its phases, and the
* straight and crossed steering sits behind it. The charge that the shared switch leaves in the
* loop is then the same in both phases of a set, so its mismatch has no fs/4 pattern.
* The steering opens on P, after the hub has let go, and leaves part of its charge on the hub.
* The hub is returned to VCMI while the other set works, so that share is dropped instead of
* reaching the loop in the set's next phase.
XMVGAP hub_ap early_even vgp vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ low Ron at VCMI, opens first
XMVGAN hub_an early_even vgn vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMSTAPS hub_ap p2 cf_ap_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ small, its charge mismatch sets the fs/4 line
XMSTANS hub_an p2 cf_an_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTAPX hub_ap p4 cf_an_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTANX hub_an p4 cf_ap_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHRAP hub_ap odd vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHRAN hub_an odd vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVGBP hub_bp early_odd vgp vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ low Ron at VCMI, opens first
XMVGBN hub_bn early_odd vgn vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMSTBPS hub_bp p1 cf_bp_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ small, its charge mismatch sets the fs/4 line
XMSTBNS hub_bn p1 cf_bn_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTBPX hub_bp p3 cf_bn_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTBNX hub_bn p3 cf_bp_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHRBP hub_bp even vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHRBN hub_bn even vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT SWITCH TIMING
* The output switches open two gates after their P line falls, once the steering behind the shared
* switch is off. Opened together, their charge moved the floating feedback capacitor while the
* steering still tied it to the hub, and the hub kept a share of the state that is not negated.
XMp1_late_b_p p1_late_b p1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp1_late_b_n p1_late_b p1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp1_late_p p1_late p1_late_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp1_late_n p1_late p1_late_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp2_late_b_p p2_late_b p2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp2_late_b_n p2_late_b p2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp2_late_p p2_late p2_late_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp2_late_n p2_late p2_late_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp3_late_b_p p3_late_b p3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp3_late_b_n p3_late_b p3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp3_late_p p3_late p3_late_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp3_late_n p3_late p3_late_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp4_late_b_p p4_late_b p4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp4_late_b_n p4_late_b p4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp4_late_p p4_late p4_late_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp4_late_n p4_late p4_late_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SET A FEEDBACK CAPACITORS
XCFAP_01 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u    $ CF1 = 24 units of 0.2 pF
XCFAP_02 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_03 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_04 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_05 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_06 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_07 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_08 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_09 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_10 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_11 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_12 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_13 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_14 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_15 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_16 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_17 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_18 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_19 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_20 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_21 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_22 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_23 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XCFAP_24 cf_ap_top cf_ap_bottom cap_cmim w=11.55u l=11.55u
XMGAPSN cf_ap_bottom p2_late outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ Ron against CF1 in series with the load
XMGAPSP cf_ap_bottom p2_late_b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGAPXN cf_ap_bottom p4_late outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGAPXP cf_ap_bottom p4_late_b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XCFAN_01 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_02 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_03 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_04 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_05 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_06 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_07 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_08 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_09 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_10 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_11 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_12 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_13 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_14 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_15 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_16 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_17 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_18 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_19 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_20 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_21 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_22 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_23 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XCFAN_24 cf_an_top cf_an_bottom cap_cmim w=11.55u l=11.55u
XMGANSN cf_an_bottom p2_late outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGANSP cf_an_bottom p2_late_b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGANXN cf_an_bottom p4_late outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGANXP cf_an_bottom p4_late_b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* SET B FEEDBACK CAPACITORS
XCFBP_01 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_02 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_03 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_04 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_05 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_06 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_07 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_08 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_09 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_10 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_11 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_12 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_13 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_14 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_15 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_16 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_17 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_18 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_19 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_20 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_21 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_22 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_23 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XCFBP_24 cf_bp_top cf_bp_bottom cap_cmim w=11.55u l=11.55u
XMGBPSN cf_bp_bottom p1_late outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBPSP cf_bp_bottom p1_late_b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBPXN cf_bp_bottom p3_late outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBPXP cf_bp_bottom p3_late_b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XCFBN_01 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_02 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_03 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_04 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_05 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_06 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_07 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_08 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_09 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_10 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_11 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_12 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_13 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_14 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_15 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_16 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_17 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_18 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_19 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_20 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_21 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_22 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_23 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XCFBN_24 cf_bn_top cf_bn_bottom cap_cmim w=11.55u l=11.55u
XMGBNSN cf_bn_bottom p1_late outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBNSP cf_bn_bottom p1_late_b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBNXN cf_bn_bottom p3_late outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBNXP cf_bn_bottom p3_late_b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* SLOT DRIVERS
* A slot samples while its sample line is high, transfers while the previous slot's is high, and
* floats in between. Each enable only gates a line of the other parity, so every edge is a common
* line's.
XMsample0_pa sample0_up slot0_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_pb sample0_up odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_pc sample0_b slot0_even sample0_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_pd sample0_b even sample0_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample0_na sample0_b slot0_odd sample0_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_nb sample0_ab odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_nc sample0_b slot0_even sample0_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_nd sample0_cd even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample0_p sample0 sample0_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsample0_n sample0 sample0_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrelease0_pa release0_up1 slot0_odd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_pb release0_up1 early_odd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_pc release0_b slot0_even release0_up1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_pd release0_b early_even release0_up1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_pe release0_up2 slot0_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_pf release0_up2 early_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_pg release0_b slot0_odd release0_up2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_ph release0_b early_odd release0_up2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_na release0_b slot0_odd release0_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_nb release0_ab early_odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_nc release0_b slot0_even release0_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_nd release0_cd early_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease0_p release0 release0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrelease0_n release0 release0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate0_b_p late0_b sample0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlate0_b_n late0_b sample0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate0_p late0 late0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlate0_n late0 late0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold0_b_p hold0_b late0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold0_b_n hold0_b late0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMsample1_pa sample1_up slot1_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pb sample1_up odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pc sample1_b slot1_even sample1_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_pd sample1_b even sample1_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample1_na sample1_b slot1_odd sample1_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_nb sample1_ab odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_nc sample1_b slot1_even sample1_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_nd sample1_cd even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample1_p sample1 sample1_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsample1_n sample1 sample1_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrelease1_pa release1_up1 slot1_odd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_pb release1_up1 early_odd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_pc release1_b slot1_even release1_up1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_pd release1_b early_even release1_up1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_pe release1_up2 slot1_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_pf release1_up2 early_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_pg release1_b slot1_odd release1_up2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_ph release1_b early_odd release1_up2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_na release1_b slot1_odd release1_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_nb release1_ab early_odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_nc release1_b slot1_even release1_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_nd release1_cd early_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease1_p release1 release1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrelease1_n release1 release1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate1_b_p late1_b sample1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlate1_b_n late1_b sample1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate1_p late1 late1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlate1_n late1 late1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold1_b_p hold1_b late1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold1_b_n hold1_b late1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMsample2_pa sample2_up slot2_odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pb sample2_up odd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pc sample2_b slot2_even sample2_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_pd sample2_b even sample2_up vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsample2_na sample2_b slot2_odd sample2_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_nb sample2_ab odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_nc sample2_b slot2_even sample2_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_nd sample2_cd even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsample2_p sample2 sample2_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsample2_n sample2 sample2_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrelease2_pa release2_up1 slot2_odd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_pb release2_up1 early_odd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_pc release2_b slot2_even release2_up1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_pd release2_b early_even release2_up1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_pe release2_up2 slot2_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_pf release2_up2 early_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_pg release2_b slot2_odd release2_up2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_ph release2_b early_odd release2_up2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_na release2_b slot2_odd release2_ab vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_nb release2_ab early_odd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_nc release2_b slot2_even release2_cd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_nd release2_cd early_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrelease2_p release2 release2_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrelease2_n release2 release2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate2_b_p late2_b sample2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlate2_b_n late2_b sample2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlate2_p late2 late2_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlate2_n late2 late2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold2_b_p hold2_b late2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold2_b_n hold2_b late2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT SLOTS
* Each input switch is bootstrapped: its gate rides vdd above the input, and the PMOS wells that
* see the boosted plate sit on it. The gate pull-down is a cascode pair whose upper gate rides the
* boosted plate, so neither device holds more than the input swing from drain to source. The
* pull-down conducts only while the inverted sample line and its late copy are both high, so it
* never meets the capacitor on the gate. The low plate is held at ground until the capacitor has
* reached the gate, since a floating low plate follows that charge sharing below ground.

* SLOT 0
XCS0P_01 slot0p_top slot0p_bottom cap_cmim w=11.55u l=11.55u    $ CS1 = 2 units
XCS0P_02 slot0p_top slot0p_bottom cap_cmim w=11.55u l=11.55u
XCD0P_01 slot0p_top dac0p cap_cmim w=11.55u l=11.55u    $ CD1 = 4 units
XCD0P_02 slot0p_top dac0p cap_cmim w=11.55u l=11.55u
XCD0P_03 slot0p_top dac0p cap_cmim w=11.55u l=11.55u
XCD0P_04 slot0p_top dac0p cap_cmim w=11.55u l=11.55u
XMS0P slot0p_bottom boot0p_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ Ron x CS1 under 50 ps at ss_cold from 0.1 to 1.1 V
XMF0P boot0p_low boot0p_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH0P boot0p_gate boot0p_pgate boot0p_high boot0p_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC0P boot0p_high boot0p_gate vdd boot0p_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML0P boot0p_low hold0_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ holds the low plate until the input switch's copy takes it
XMU0P boot0p_pgate sample0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK0P boot0p_pgate sample0 boot0p_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ0P boot0p_pgate boot0p_gate boot0p_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP0P boot0p_gate boot0p_high boot0p_upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gate rides the boosted plate
XMQ0P boot0p_upper vdd boot0p_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD0P boot0p_mid late0_b boot0p_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ on only once the capacitor has let go of the gate
XMY0P boot0p_foot sample0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ off before the capacitor reaches the gate
XCB0P_1 boot0p_high boot0p_low cap_cmim w=11.55u l=11.55u    $ 0.4 pF keeps 0.95 x vdd on the gate
XCB0P_2 boot0p_high boot0p_low cap_cmim w=11.55u l=11.55u
XMT0P slot0p_top release0 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ samples at the E fall
XMX0P slot0p_top sample2 vgp vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ carries CS1 and CD1
XMV0PN slot0p_bottom late2 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ moves after the top plate has reached the virtual ground
XMV0PP slot0p_bottom late2_b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCS0N_01 slot0n_top slot0n_bottom cap_cmim w=11.55u l=11.55u
XCS0N_02 slot0n_top slot0n_bottom cap_cmim w=11.55u l=11.55u
XCD0N_01 slot0n_top dac0n cap_cmim w=11.55u l=11.55u
XCD0N_02 slot0n_top dac0n cap_cmim w=11.55u l=11.55u
XCD0N_03 slot0n_top dac0n cap_cmim w=11.55u l=11.55u
XCD0N_04 slot0n_top dac0n cap_cmim w=11.55u l=11.55u
XMS0N slot0n_bottom boot0n_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMF0N boot0n_low boot0n_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH0N boot0n_gate boot0n_pgate boot0n_high boot0n_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC0N boot0n_high boot0n_gate vdd boot0n_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML0N boot0n_low hold0_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMU0N boot0n_pgate sample0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK0N boot0n_pgate sample0 boot0n_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ0N boot0n_pgate boot0n_gate boot0n_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP0N boot0n_gate boot0n_high boot0n_upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ0N boot0n_upper vdd boot0n_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD0N boot0n_mid late0_b boot0n_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMY0N boot0n_foot sample0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB0N_1 boot0n_high boot0n_low cap_cmim w=11.55u l=11.55u
XCB0N_2 boot0n_high boot0n_low cap_cmim w=11.55u l=11.55u
XMT0N slot0n_top release0 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMX0N slot0n_top sample2 vgn vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMV0NN slot0n_bottom late2 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMV0NP slot0n_bottom late2_b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* SLOT 1
XCS1P_01 slot1p_top slot1p_bottom cap_cmim w=11.55u l=11.55u
XCS1P_02 slot1p_top slot1p_bottom cap_cmim w=11.55u l=11.55u
XCD1P_01 slot1p_top dac1p cap_cmim w=11.55u l=11.55u
XCD1P_02 slot1p_top dac1p cap_cmim w=11.55u l=11.55u
XCD1P_03 slot1p_top dac1p cap_cmim w=11.55u l=11.55u
XCD1P_04 slot1p_top dac1p cap_cmim w=11.55u l=11.55u
XMS1P slot1p_bottom boot1p_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMF1P boot1p_low boot1p_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH1P boot1p_gate boot1p_pgate boot1p_high boot1p_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1P boot1p_high boot1p_gate vdd boot1p_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1P boot1p_low hold1_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMU1P boot1p_pgate sample1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1P boot1p_pgate sample1 boot1p_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ1P boot1p_pgate boot1p_gate boot1p_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1P boot1p_gate boot1p_high boot1p_upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ1P boot1p_upper vdd boot1p_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1P boot1p_mid late1_b boot1p_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMY1P boot1p_foot sample1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB1P_1 boot1p_high boot1p_low cap_cmim w=11.55u l=11.55u
XCB1P_2 boot1p_high boot1p_low cap_cmim w=11.55u l=11.55u
XMT1P slot1p_top release1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMX1P slot1p_top sample0 vgp vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMV1PN slot1p_bottom late0 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMV1PP slot1p_bottom late0_b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCS1N_01 slot1n_top slot1n_bottom cap_cmim w=11.55u l=11.55u
XCS1N_02 slot1n_top slot1n_bottom cap_cmim w=11.55u l=11.55u
XCD1N_01 slot1n_top dac1n cap_cmim w=11.55u l=11.55u
XCD1N_02 slot1n_top dac1n cap_cmim w=11.55u l=11.55u
XCD1N_03 slot1n_top dac1n cap_cmim w=11.55u l=11.55u
XCD1N_04 slot1n_top dac1n cap_cmim w=11.55u l=11.55u
XMS1N slot1n_bottom boot1n_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMF1N boot1n_low boot1n_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH1N boot1n_gate boot1n_pgate boot1n_high boot1n_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1N boot1n_high boot1n_gate vdd boot1n_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1N boot1n_low hold1_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMU1N boot1n_pgate sample1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1N boot1n_pgate sample1 boot1n_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ1N boot1n_pgate boot1n_gate boot1n_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1N boot1n_gate boot1n_high boot1n_upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ1N boot1n_upper vdd boot1n_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1N boot1n_mid late1_b boot1n_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMY1N boot1n_foot sample1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB1N_1 boot1n_high boot1n_low cap_cmim w=11.55u l=11.55u
XCB1N_2 boot1n_high boot1n_low cap_cmim w=11.55u l=11.55u
XMT1N slot1n_top release1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMX1N slot1n_top sample0 vgn vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMV1NN slot1n_bottom late0 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMV1NP slot1n_bottom late0_b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* SLOT 2
XCS2P_01 slot2p_top slot2p_bottom cap_cmim w=11.55u l=11.55u
XCS2P_02 slot2p_top slot2p_bottom cap_cmim w=11.55u l=11.55u
XCD2P_01 slot2p_top dac2p cap_cmim w=11.55u l=11.55u
XCD2P_02 slot2p_top dac2p cap_cmim w=11.55u l=11.55u
XCD2P_03 slot2p_top dac2p cap_cmim w=11.55u l=11.55u
XCD2P_04 slot2p_top dac2p cap_cmim w=11.55u l=11.55u
XMS2P slot2p_bottom boot2p_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMF2P boot2p_low boot2p_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH2P boot2p_gate boot2p_pgate boot2p_high boot2p_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2P boot2p_high boot2p_gate vdd boot2p_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2P boot2p_low hold2_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMU2P boot2p_pgate sample2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2P boot2p_pgate sample2 boot2p_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ2P boot2p_pgate boot2p_gate boot2p_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2P boot2p_gate boot2p_high boot2p_upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ2P boot2p_upper vdd boot2p_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2P boot2p_mid late2_b boot2p_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMY2P boot2p_foot sample2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB2P_1 boot2p_high boot2p_low cap_cmim w=11.55u l=11.55u
XCB2P_2 boot2p_high boot2p_low cap_cmim w=11.55u l=11.55u
XMT2P slot2p_top release2 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMX2P slot2p_top sample1 vgp vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMV2PN slot2p_bottom late1 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMV2PP slot2p_bottom late1_b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCS2N_01 slot2n_top slot2n_bottom cap_cmim w=11.55u l=11.55u
XCS2N_02 slot2n_top slot2n_bottom cap_cmim w=11.55u l=11.55u
XCD2N_01 slot2n_top dac2n cap_cmim w=11.55u l=11.55u
XCD2N_02 slot2n_top dac2n cap_cmim w=11.55u l=11.55u
XCD2N_03 slot2n_top dac2n cap_cmim w=11.55u l=11.55u
XCD2N_04 slot2n_top dac2n cap_cmim w=11.55u l=11.55u
XMS2N slot2n_bottom boot2n_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMF2N boot2n_low boot2n_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH2N boot2n_gate boot2n_pgate boot2n_high boot2n_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2N boot2n_high boot2n_gate vdd boot2n_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2N boot2n_low hold2_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMU2N boot2n_pgate sample2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2N boot2n_pgate sample2 boot2n_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ2N boot2n_pgate boot2n_gate boot2n_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2N boot2n_gate boot2n_high boot2n_upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ2N boot2n_upper vdd boot2n_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2N boot2n_mid late2_b boot2n_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMY2N boot2n_foot sample2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB2N_1 boot2n_high boot2n_low cap_cmim w=11.55u l=11.55u
XCB2N_2 boot2n_high boot2n_low cap_cmim w=11.55u l=11.55u
XMT2N slot2n_top release2 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMX2N slot2n_top sample1 vgn vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMV2NN slot2n_bottom late1 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMV2NP slot2n_bottom late1_b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* RESET
XMRSTN resetb reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSTP resetb reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRVP vgp reset vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMROPN outp reset vcm vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMROPP outp resetb vcm vdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRVN vgn reset vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRONN outn reset vcm vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRONP outn resetb vcm vdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRE LOADS
Cw_vgp vgp vss 20f    $ estimate until drawn
Cw_vgn vgn vss 20f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_hub_ap hub_ap vss 5f
Cw_hub_an hub_an vss 5f
Cw_hub_bp hub_bp vss 5f
Cw_hub_bn hub_bn vss 5f
Cw_slot0p_top slot0p_top vss 10f
Cw_slot0n_top slot0n_top vss 10f
Cw_slot1p_top slot1p_top vss 10f
Cw_slot1n_top slot1n_top vss 10f
Cw_slot2p_top slot2p_top vss 10f
Cw_slot2n_top slot2n_top vss 10f
.ends porlune_resonator1
