.subckt porlune_bias vdd vss enable ibias1 ibias2

* ENABLE
XMinvp disable enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvn disable enable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CONSTANT-GM CORE
* XMreturn opens the resistor branch in power-down, so that neither XM2 nor the
* start-up device is left across the supply.
XM1 nbias nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 pbias nbias source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ K = 4 against XM1
XR1 source return vss rppd w=1u l=21u  $ sets 20 uA at typical
XMreturn return enable vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3 pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ W/L of 4 trades Vsg against leakage
XM4 nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* OUTPUT MIRRORS
XM5 ibias1 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 1:1 with XM3
XM6 ibias2 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 1:1 with XM3

* START-UP
XMs1 startup disable vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak pull-up
XMs2 startup nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3 pbias startup source vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POWER-DOWN
* Every NMOS that is off across the supply or has its gate high in power-down
* is short and narrow. Long lv NMOS leak more than short ones in this kit,
* because their threshold falls with length.
XMoffp pbias enable vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoffn nbias disable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffs startup disable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoff1 ibias1 disable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff2 ibias2 disable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
Cw_pbias pbias vss 20f  $ estimate until drawn
Cw_nbias nbias vss 10f  $ estimate until drawn
Cw_ibias1 ibias1 vss 50f  $ route to OTA1, estimate
Cw_ibias2 ibias2 vss 50f  $ route to OTA2, estimate
.ends
