.subckt porlune_resonator2 vdd vss inp inn outp outn dacap dacan dacbp dacbn vcm vcmi ibias reset enable
+ p1 p2 p3 p4 p1b p2b p3b p4b e1 e2 e3 e4 e1b e2b e3b e4b odd even oddb evenb

* AMPLIFIER
XOTA vdd vss vgp vgn outp outn vcm ibias enable odd even oddb evenb porlune_ota

* SET A FEEDBACK CAPACITORS
* The virtual-ground side of a feedback capacitor opens on E, before its output side,
* so that its charge is frozen before the output switch lets go.
XCFAP cf_ap_top cf_ap_bottom cap_cmim w=18.20u l=18.20u    $ CF2 = 0.5 pF
XMFAPS cf_ap_top e2 vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ opens first
XMFAPX cf_ap_top e4 vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGAPSN cf_ap_bottom p2 outn vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ Ron against CF2 in series with the load
XMGAPSP cf_ap_bottom p2b outn vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGAPXN cf_ap_bottom p4 outp vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGAPXP cf_ap_bottom p4b outp vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XCFAN cf_an_top cf_an_bottom cap_cmim w=18.20u l=18.20u
XMFANS cf_an_top e2 vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFANX cf_an_top e4 vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGANSN cf_an_bottom p2 outp vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGANSP cf_an_bottom p2b outp vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGANXN cf_an_bottom p4 outn vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGANXP cf_an_bottom p4b outn vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* SET A INPUT CAPACITORS
* Bottom-plate sampling: the top plate is released to VCMI on the E fall that ends the
* track, while the input switch still conducts until P falls.
XCSAAP cs_aap_top cs_aap_bottom cap_cmim w=13.36u l=13.36u    $ CS2 = 0.27 pF
XMIAAPN cs_aap_bottom p2 inp vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ tracks the first resonator's output, distortion shaped by it
XMIAAPP cs_aap_bottom p2b inp vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRAAPN cs_aap_bottom p1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRAAPP cs_aap_bottom p1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVAAPN cs_aap_bottom p4 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVAAPP cs_aap_bottom p4b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTAAP cs_aap_top e2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ samples at the E fall
XMZAAP cs_aap_top e1 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXAAP cs_aap_top p4 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCSABP cs_abp_top cs_abp_bottom cap_cmim w=13.36u l=13.36u
XMIABPN cs_abp_bottom p4 inp vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIABPP cs_abp_bottom p4b inp vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRABPN cs_abp_bottom p3 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRABPP cs_abp_bottom p3b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVABPN cs_abp_bottom p2 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVABPP cs_abp_bottom p2b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTABP cs_abp_top e4 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZABP cs_abp_top e3 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXABP cs_abp_top p2 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCSAAN cs_aan_top cs_aan_bottom cap_cmim w=13.36u l=13.36u
XMIAANN cs_aan_bottom p2 inn vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIAANP cs_aan_bottom p2b inn vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRAANN cs_aan_bottom p1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRAANP cs_aan_bottom p1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVAANN cs_aan_bottom p4 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVAANP cs_aan_bottom p4b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTAAN cs_aan_top e2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZAAN cs_aan_top e1 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXAAN cs_aan_top p4 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCSABN cs_abn_top cs_abn_bottom cap_cmim w=13.36u l=13.36u
XMIABNN cs_abn_bottom p4 inn vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIABNP cs_abn_bottom p4b inn vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRABNN cs_abn_bottom p3 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRABNP cs_abn_bottom p3b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVABNN cs_abn_bottom p2 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVABNP cs_abn_bottom p2b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTABN cs_abn_top e4 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZABN cs_abn_top e3 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXABN cs_abn_top p2 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SET A DAC CAPACITORS
XCDAP cd_ap_top dacap cap_cmim w=9.95u l=9.95u    $ CD2 = 0.15 pF
XMCAP1 cd_ap_top e1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCAP3 cd_ap_top e3 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDAP2 cd_ap_top p2 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDAP4 cd_ap_top p4 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCDAN cd_an_top dacan cap_cmim w=9.95u l=9.95u
XMCAN1 cd_an_top e1 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCAN3 cd_an_top e3 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDAN2 cd_an_top p2 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDAN4 cd_an_top p4 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SET B FEEDBACK CAPACITORS
XCFBP cf_bp_top cf_bp_bottom cap_cmim w=18.20u l=18.20u
XMFBPS cf_bp_top e1 vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFBPX cf_bp_top e3 vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGBPSN cf_bp_bottom p1 outn vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGBPSP cf_bp_bottom p1b outn vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGBPXN cf_bp_bottom p3 outp vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGBPXP cf_bp_bottom p3b outp vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XCFBN cf_bn_top cf_bn_bottom cap_cmim w=18.20u l=18.20u
XMFBNS cf_bn_top e1 vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFBNX cf_bn_top e3 vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGBNSN cf_bn_bottom p1 outp vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGBNSP cf_bn_bottom p1b outp vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGBNXN cf_bn_bottom p3 outn vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGBNXP cf_bn_bottom p3b outn vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* SET B INPUT CAPACITORS
XCSBAP cs_bap_top cs_bap_bottom cap_cmim w=13.36u l=13.36u
XMIBAPN cs_bap_bottom p1 inp vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIBAPP cs_bap_bottom p1b inp vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRBAPN cs_bap_bottom p4 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBAPP cs_bap_bottom p4b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVBAPN cs_bap_bottom p3 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVBAPP cs_bap_bottom p3b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTBAP cs_bap_top e1 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZBAP cs_bap_top e4 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXBAP cs_bap_top p3 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCSBBP cs_bbp_top cs_bbp_bottom cap_cmim w=13.36u l=13.36u
XMIBBPN cs_bbp_bottom p3 inp vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIBBPP cs_bbp_bottom p3b inp vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRBBPN cs_bbp_bottom p2 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBBPP cs_bbp_bottom p2b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVBBPN cs_bbp_bottom p1 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVBBPP cs_bbp_bottom p1b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTBBP cs_bbp_top e3 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZBBP cs_bbp_top e2 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXBBP cs_bbp_top p1 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCSBAN cs_ban_top cs_ban_bottom cap_cmim w=13.36u l=13.36u
XMIBANN cs_ban_bottom p1 inn vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIBANP cs_ban_bottom p1b inn vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRBANN cs_ban_bottom p4 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBANP cs_ban_bottom p4b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVBANN cs_ban_bottom p3 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVBANP cs_ban_bottom p3b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTBAN cs_ban_top e1 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZBAN cs_ban_top e4 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXBAN cs_ban_top p3 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCSBBN cs_bbn_top cs_bbn_bottom cap_cmim w=13.36u l=13.36u
XMIBBNN cs_bbn_bottom p3 inn vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIBBNP cs_bbn_bottom p3b inn vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMRBBNN cs_bbn_bottom p2 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBBNP cs_bbn_bottom p2b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVBBNN cs_bbn_bottom p1 vcm vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMVBBNP cs_bbn_bottom p1b vcm vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTBBN cs_bbn_top e3 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZBBN cs_bbn_top e2 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXBBN cs_bbn_top p1 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SET B DAC CAPACITORS
XCDBP cd_bp_top dacbp cap_cmim w=9.95u l=9.95u
XMCBP4 cd_bp_top e4 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCBP2 cd_bp_top e2 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBP1 cd_bp_top p1 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDBP3 cd_bp_top p3 vgp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCDBN cd_bn_top dacbn cap_cmim w=9.95u l=9.95u
XMCBN4 cd_bn_top e4 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCBN2 cd_bn_top e2 vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDBN1 cd_bn_top p1 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDBN3 cd_bn_top p3 vgn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* RESET
XMRSTN resetb reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSTP resetb reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRVP vgp reset vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMROPN outp reset vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMROPP outp resetb vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRVN vgn reset vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRONN outn reset vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRONP outn resetb vcm vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
Cw_vgp vgp vss 10f    $ estimate until drawn
Cw_vgn vgn vss 10f
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends porlune_resonator2
