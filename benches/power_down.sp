dibiq power-down, iref at zero with vdd, vcm and dvdd present, every tap line low

xcore vin lp bp hp vcm iref vdd vss dvdd
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ dibiq_core
.include cells/dibiq_core.sp
.include cells/dibiq_filter.sp
.include cells/dibiq_shift.sp

* supplies ramp in 10 us, iref left at zero
vdd vdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vcm vcm 0 pwl(0 0 10u {vcm})
vlow low 0 dc 0
vss vss 0 dc 0
iref vdd iref dc 0

* input at mid-rail through 1 kohm, loads
rsrc vcm vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

* currents as a transient, not an operating point, so no latch is left undecided
.control
save i(vdd) i(vcm) i(vdvdd)
tran 100n 40u 0 200n uic
let idd = -1e6 * i(vdd)
let ivcm = -1e6 * i(vcm)
let idvdd = -1e6 * i(vdvdd)
meas tran idd_down_ua avg idd from=30u to=40u
meas tran ivcm_down_ua avg ivcm from=30u to=40u
meas tran idvdd_down_ua avg idvdd from=30u to=40u
.endc
.end
