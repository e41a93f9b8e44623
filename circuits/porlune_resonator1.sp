.subckt porlune_resonator1 vdd vss inp inn outp outn dacap dacan dacbp dacbn vcm vcmi ibias reset enable
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb

* AMPLIFIER
XOTA vdd vss vgp vgn outp outn vcm ibias enable odd even oddb evenb porlune_ota

* The input switches are bootstrapped: their gate rides vdd above the input. The PMOS
* wells that see the boosted plate sit on it, and the gate pull-down has a cascode, so
* no oxide or junction sees more than vdd.

* SET A FEEDBACK CAPACITORS
* The virtual-ground side of a feedback capacitor opens on E, before its output side,
* so that its charge is frozen before the output switch lets go.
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
XMFAPS cf_ap_top e2 vgp vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ low Ron at VCMI, opens first
XMFAPX cf_ap_top e4 vgn vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMGAPSN cf_ap_bottom p2 outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ Ron against CF1 in series with the load
XMGAPSP cf_ap_bottom p2b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGAPXN cf_ap_bottom p4 outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGAPXP cf_ap_bottom p4b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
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
XMFANS cf_an_top e2 vgn vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMFANX cf_an_top e4 vgp vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMGANSN cf_an_bottom p2 outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGANSP cf_an_bottom p2b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGANXN cf_an_bottom p4 outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGANXP cf_an_bottom p4b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* SET A INPUT CAPACITORS
* Bottom-plate sampling: the top plate is released to VCMI on the E fall that ends the
* track, while the input switch still conducts until P falls.
XCSAAP_01 cs_aap_top cs_aap_bottom cap_cmim w=11.55u l=11.55u    $ CS1 = 2 units
XCSAAP_02 cs_aap_top cs_aap_bottom cap_cmim w=11.55u l=11.55u
XMSAAP cs_aap_bottom boot_aap_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ Ron x CS1 under 50 ps at ss_cold from 0.1 to 1.1 V
XMFAAP boot_aap_low boot_aap_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHAAP boot_aap_gate boot_aap_pgate boot_aap_high boot_aap_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCAAP boot_aap_high boot_aap_gate vdd boot_aap_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLAAP boot_aap_low p2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUAAP boot_aap_pgate p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKAAP boot_aap_pgate p2 boot_aap_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJAAP boot_aap_pgate boot_aap_gate boot_aap_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAAP boot_aap_gate vdd boot_aap_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDAAP boot_aap_mid p2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBAAP boot_aap_high boot_aap_low cap_cmim w=11.55u l=11.55u
XMRAAPN cs_aap_bottom p1 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRAAPP cs_aap_bottom p1b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVAAPN cs_aap_bottom p4 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ sets the transfer bottom plate
XMVAAPP cs_aap_bottom p4b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTAAP cs_aap_top e2 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ samples at the E fall
XMZAAP cs_aap_top e1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXAAP cs_aap_top p4 vgp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ in series with CS1 only
XCSABP_01 cs_abp_top cs_abp_bottom cap_cmim w=11.55u l=11.55u
XCSABP_02 cs_abp_top cs_abp_bottom cap_cmim w=11.55u l=11.55u
XMSABP cs_abp_bottom boot_abp_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFABP boot_abp_low boot_abp_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHABP boot_abp_gate boot_abp_pgate boot_abp_high boot_abp_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCABP boot_abp_high boot_abp_gate vdd boot_abp_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLABP boot_abp_low p4b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUABP boot_abp_pgate p4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKABP boot_abp_pgate p4 boot_abp_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJABP boot_abp_pgate boot_abp_gate boot_abp_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPABP boot_abp_gate vdd boot_abp_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDABP boot_abp_mid p4b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBABP boot_abp_high boot_abp_low cap_cmim w=11.55u l=11.55u
XMRABPN cs_abp_bottom p3 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRABPP cs_abp_bottom p3b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVABPN cs_abp_bottom p2 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVABPP cs_abp_bottom p2b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTABP cs_abp_top e4 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZABP cs_abp_top e3 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXABP cs_abp_top p2 vgp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCSAAN_01 cs_aan_top cs_aan_bottom cap_cmim w=11.55u l=11.55u
XCSAAN_02 cs_aan_top cs_aan_bottom cap_cmim w=11.55u l=11.55u
XMSAAN cs_aan_bottom boot_aan_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFAAN boot_aan_low boot_aan_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHAAN boot_aan_gate boot_aan_pgate boot_aan_high boot_aan_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCAAN boot_aan_high boot_aan_gate vdd boot_aan_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLAAN boot_aan_low p2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUAAN boot_aan_pgate p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKAAN boot_aan_pgate p2 boot_aan_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJAAN boot_aan_pgate boot_aan_gate boot_aan_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAAN boot_aan_gate vdd boot_aan_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDAAN boot_aan_mid p2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBAAN boot_aan_high boot_aan_low cap_cmim w=11.55u l=11.55u
XMRAANN cs_aan_bottom p1 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRAANP cs_aan_bottom p1b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVAANN cs_aan_bottom p4 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVAANP cs_aan_bottom p4b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTAAN cs_aan_top e2 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZAAN cs_aan_top e1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXAAN cs_aan_top p4 vgn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCSABN_01 cs_abn_top cs_abn_bottom cap_cmim w=11.55u l=11.55u
XCSABN_02 cs_abn_top cs_abn_bottom cap_cmim w=11.55u l=11.55u
XMSABN cs_abn_bottom boot_abn_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFABN boot_abn_low boot_abn_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHABN boot_abn_gate boot_abn_pgate boot_abn_high boot_abn_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCABN boot_abn_high boot_abn_gate vdd boot_abn_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLABN boot_abn_low p4b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUABN boot_abn_pgate p4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKABN boot_abn_pgate p4 boot_abn_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJABN boot_abn_pgate boot_abn_gate boot_abn_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPABN boot_abn_gate vdd boot_abn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDABN boot_abn_mid p4b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBABN boot_abn_high boot_abn_low cap_cmim w=11.55u l=11.55u
XMRABNN cs_abn_bottom p3 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRABNP cs_abn_bottom p3b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVABNN cs_abn_bottom p2 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVABNP cs_abn_bottom p2b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTABN cs_abn_top e4 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZABN cs_abn_top e3 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXABN cs_abn_top p2 vgn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* SET A DAC CAPACITORS
XCDAP_01 cd_ap_top dacap cap_cmim w=11.55u l=11.55u    $ CD1 = 4 units
XCDAP_02 cd_ap_top dacap cap_cmim w=11.55u l=11.55u
XCDAP_03 cd_ap_top dacap cap_cmim w=11.55u l=11.55u
XCDAP_04 cd_ap_top dacap cap_cmim w=11.55u l=11.55u
XMCAP1 cd_ap_top e1 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCAP3 cd_ap_top e3 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDAP2 cd_ap_top p2 vgp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDAP4 cd_ap_top p4 vgp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCDAN_01 cd_an_top dacan cap_cmim w=11.55u l=11.55u
XCDAN_02 cd_an_top dacan cap_cmim w=11.55u l=11.55u
XCDAN_03 cd_an_top dacan cap_cmim w=11.55u l=11.55u
XCDAN_04 cd_an_top dacan cap_cmim w=11.55u l=11.55u
XMCAN1 cd_an_top e1 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCAN3 cd_an_top e3 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDAN2 cd_an_top p2 vgn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDAN4 cd_an_top p4 vgn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
XMFBPS cf_bp_top e1 vgp vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMFBPX cf_bp_top e3 vgn vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMGBPSN cf_bp_bottom p1 outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBPSP cf_bp_bottom p1b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBPXN cf_bp_bottom p3 outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBPXP cf_bp_bottom p3b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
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
XMFBNS cf_bn_top e1 vgn vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMFBNX cf_bn_top e3 vgp vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMGBNSN cf_bn_bottom p1 outp vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBNSP cf_bn_bottom p1b outp vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBNXN cf_bn_bottom p3 outn vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGBNXP cf_bn_bottom p3b outn vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* SET B INPUT CAPACITORS
XCSBAP_01 cs_bap_top cs_bap_bottom cap_cmim w=11.55u l=11.55u
XCSBAP_02 cs_bap_top cs_bap_bottom cap_cmim w=11.55u l=11.55u
XMSBAP cs_bap_bottom boot_bap_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFBAP boot_bap_low boot_bap_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHBAP boot_bap_gate boot_bap_pgate boot_bap_high boot_bap_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCBAP boot_bap_high boot_bap_gate vdd boot_bap_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBAP boot_bap_low p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUBAP boot_bap_pgate p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKBAP boot_bap_pgate p1 boot_bap_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJBAP boot_bap_pgate boot_bap_gate boot_bap_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBAP boot_bap_gate vdd boot_bap_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBAP boot_bap_mid p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBBAP boot_bap_high boot_bap_low cap_cmim w=11.55u l=11.55u
XMRBAPN cs_bap_bottom p4 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRBAPP cs_bap_bottom p4b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVBAPN cs_bap_bottom p3 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVBAPP cs_bap_bottom p3b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTBAP cs_bap_top e1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZBAP cs_bap_top e4 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXBAP cs_bap_top p3 vgp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCSBBP_01 cs_bbp_top cs_bbp_bottom cap_cmim w=11.55u l=11.55u
XCSBBP_02 cs_bbp_top cs_bbp_bottom cap_cmim w=11.55u l=11.55u
XMSBBP cs_bbp_bottom boot_bbp_gate inp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFBBP boot_bbp_low boot_bbp_gate inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHBBP boot_bbp_gate boot_bbp_pgate boot_bbp_high boot_bbp_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCBBP boot_bbp_high boot_bbp_gate vdd boot_bbp_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBBP boot_bbp_low p3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUBBP boot_bbp_pgate p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKBBP boot_bbp_pgate p3 boot_bbp_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJBBP boot_bbp_pgate boot_bbp_gate boot_bbp_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBBP boot_bbp_gate vdd boot_bbp_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBBP boot_bbp_mid p3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBBBP boot_bbp_high boot_bbp_low cap_cmim w=11.55u l=11.55u
XMRBBPN cs_bbp_bottom p2 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRBBPP cs_bbp_bottom p2b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVBBPN cs_bbp_bottom p1 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVBBPP cs_bbp_bottom p1b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTBBP cs_bbp_top e3 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZBBP cs_bbp_top e2 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXBBP cs_bbp_top p1 vgp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCSBAN_01 cs_ban_top cs_ban_bottom cap_cmim w=11.55u l=11.55u
XCSBAN_02 cs_ban_top cs_ban_bottom cap_cmim w=11.55u l=11.55u
XMSBAN cs_ban_bottom boot_ban_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFBAN boot_ban_low boot_ban_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHBAN boot_ban_gate boot_ban_pgate boot_ban_high boot_ban_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCBAN boot_ban_high boot_ban_gate vdd boot_ban_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBAN boot_ban_low p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUBAN boot_ban_pgate p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKBAN boot_ban_pgate p1 boot_ban_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJBAN boot_ban_pgate boot_ban_gate boot_ban_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBAN boot_ban_gate vdd boot_ban_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBAN boot_ban_mid p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBBAN boot_ban_high boot_ban_low cap_cmim w=11.55u l=11.55u
XMRBANN cs_ban_bottom p4 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRBANP cs_ban_bottom p4b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVBANN cs_ban_bottom p3 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVBANP cs_ban_bottom p3b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTBAN cs_ban_top e1 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZBAN cs_ban_top e4 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXBAN cs_ban_top p3 vgn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCSBBN_01 cs_bbn_top cs_bbn_bottom cap_cmim w=11.55u l=11.55u
XCSBBN_02 cs_bbn_top cs_bbn_bottom cap_cmim w=11.55u l=11.55u
XMSBBN cs_bbn_bottom boot_bbn_gate inn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFBBN boot_bbn_low boot_bbn_gate inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHBBN boot_bbn_gate boot_bbn_pgate boot_bbn_high boot_bbn_high sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCBBN boot_bbn_high boot_bbn_gate vdd boot_bbn_high sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBBN boot_bbn_low p3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUBBN boot_bbn_pgate p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKBBN boot_bbn_pgate p3 boot_bbn_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJBBN boot_bbn_pgate boot_bbn_gate boot_bbn_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBBN boot_bbn_gate vdd boot_bbn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBBN boot_bbn_mid p3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBBBN boot_bbn_high boot_bbn_low cap_cmim w=11.55u l=11.55u
XMRBBNN cs_bbn_bottom p2 vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRBBNP cs_bbn_bottom p2b vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVBBNN cs_bbn_bottom p1 vcm vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMVBBNP cs_bbn_bottom p1b vcm vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTBBN cs_bbn_top e3 vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMZBBN cs_bbn_top e2 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXBBN cs_bbn_top p1 vgn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* SET B DAC CAPACITORS
XCDBP_01 cd_bp_top dacbp cap_cmim w=11.55u l=11.55u
XCDBP_02 cd_bp_top dacbp cap_cmim w=11.55u l=11.55u
XCDBP_03 cd_bp_top dacbp cap_cmim w=11.55u l=11.55u
XCDBP_04 cd_bp_top dacbp cap_cmim w=11.55u l=11.55u
XMCBP4 cd_bp_top e4 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCBP2 cd_bp_top e2 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDBP1 cd_bp_top p1 vgp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDBP3 cd_bp_top p3 vgp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCDBN_01 cd_bn_top dacbn cap_cmim w=11.55u l=11.55u
XCDBN_02 cd_bn_top dacbn cap_cmim w=11.55u l=11.55u
XCDBN_03 cd_bn_top dacbn cap_cmim w=11.55u l=11.55u
XCDBN_04 cd_bn_top dacbn cap_cmim w=11.55u l=11.55u
XMCBN4 cd_bn_top e4 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCBN2 cd_bn_top e2 vcmi vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDBN1 cd_bn_top p1 vgn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDBN3 cd_bn_top p3 vgn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
.ends porlune_resonator1
