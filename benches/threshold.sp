* threshold: lv thresholds at the switch and input-pair lengths

* Constant-current threshold: the gate-source voltage at which a device of W = 10 um carries
* 100 nA x W/L with 50 mV from drain to source. The "at0p6" devices sit as the gates of a
* transmission gate on a 0.6 V node do, source at 0.6 V, NMOS bulk at vss, PMOS bulk at vdd.

vdd vdd 0 {vdd}
vsweep sweep 0 0
egn gn 0 vol='v(sweep)'
egn6 gn6 0 vol='0.6 + v(sweep)'
egp gp 0 vol='{vdd} - v(sweep)'
egp6 gp6 0 vol='0.6 - v(sweep)'
vs6 s6 0 0.6

* NMOS
vdn13 dn13 0 0.05
xmn13 dn13 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdn30 dn30 0 0.05
xmn30 dn30 gn 0 0 sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdn30s dn30s 0 0.65
xmn30s dn30s gn6 s6 0 sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS
edp13 dp13 0 vol='{vdd} - 0.05'
xmp13 dp13 gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
edp30 dp30 0 vol='{vdd} - 0.05'
xmp30 dp30 gp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdp30s dp30s 0 0.55
xmp30s dp30s gp6 s6 vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
dc vsweep 0 0.9 0.5m
meas dc n13 when i(vdn13)=-7.6923e-6
meas dc n30 when i(vdn30)=-3.3333e-6
meas dc n30s when i(vdn30s)=-3.3333e-6
meas dc p13 when i(edp13)=7.6923e-6
meas dc p30 when i(edp30)=3.3333e-6
meas dc p30s when i(vdp30s)=3.3333e-6
let vth_nmos_l0p13_mv = 1e3*n13
let vth_nmos_l0p3_mv = 1e3*n30
let vth_nmos_l0p3_at0p6_mv = 1e3*n30s
let vth_pmos_l0p13_mv = 1e3*p13
let vth_pmos_l0p3_mv = 1e3*p30
let vth_pmos_l0p3_at0p6_mv = 1e3*p30s
echo vth_nmos_l0p13_mv = $&vth_nmos_l0p13_mv
echo vth_nmos_l0p3_mv = $&vth_nmos_l0p3_mv
echo vth_nmos_l0p3_at0p6_mv = $&vth_nmos_l0p3_at0p6_mv
echo vth_pmos_l0p13_mv = $&vth_pmos_l0p13_mv
echo vth_pmos_l0p3_mv = $&vth_pmos_l0p3_mv
echo vth_pmos_l0p3_at0p6_mv = $&vth_pmos_l0p3_at0p6_mv
.endc

.end
