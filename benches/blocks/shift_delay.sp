dibiq level shifter delays into the gates of two tap switches

.include cells/dibiq_shift.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 dc {vdd}
vcm vcm 0 dc {vcm}
vdvdd dvdd 0 dc {dvdd}
vss vss 0 dc 0

* register bit through two standard-cell inverters
vsrc src 0 pulse(0 {dvdd} 2u 0.2n 0.2n 4u 10u)
xdrv inb src dvdd vss sg13g2_inv_1
xdrv2 in inb dvdd vss sg13g2_inv_1

xdet nok vb vcm dvdd vdd vss dibiq_shift_detect
xs in out_s nok vb vcm dvdd vdd vss dibiq_shift
xr in out_r nok vb vcm dvdd vdd vss dibiq_shift_reset

* the rest of a row of 32 on nok and vb
cnok nok vss 80f
cvb vb vss 120f

* each output on the gates of its two tap switches and their wire
xls1 vcm out_s vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xls2 vcm out_s vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
cls out_s vss 50f
xlr1 vcm out_r vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xlr2 vcm out_r vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
clr out_r vss 50f

.csparam vddc={vdd}
.csparam half={0.5*dvdd}
.csparam high={0.9*vdd}
.csparam low={0.1*vdd}

.control
save v(in) v(out_s) v(out_r)
tran 0.2n 10u
meas tran s_close trig v(in) val=$&half rise=1 targ v(out_s) val=$&high rise=1
meas tran s_open trig v(in) val=$&half fall=1 targ v(out_s) val=$&low fall=1
meas tran r_close trig v(in) val=$&half fall=1 targ v(out_r) val=$&high rise=1
meas tran r_open trig v(in) val=$&half rise=1 targ v(out_r) val=$&low fall=1
meas tran s_open_v find v(out_s) at=1.9u
meas tran s_closed_v find v(out_s) at=5.9u
meas tran r_closed_v find v(out_r) at=1.9u
meas tran r_open_v find v(out_r) at=5.9u

* tap closed below vdd, tap open above vss, in mv
let s_close_ns = s_close * 1e9
let s_open_ns = s_open * 1e9
let r_close_ns = r_close * 1e9
let r_open_ns = r_open * 1e9
let close_ns = max(s_close_ns, r_close_ns)
let open_ns = min(s_open_ns, r_open_ns)
let open_ratio = open_ns / close_ns
let closed_drop_mv = (vddc - min(s_closed_v, r_closed_v)) * 1e3
let open_level_mv = max(s_open_v, r_open_v) * 1e3
print s_close_ns s_open_ns r_close_ns r_open_ns close_ns open_ns open_ratio closed_drop_mv open_level_mv
.endc
.end
