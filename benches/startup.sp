dibiq start-up of the whole core from a supply ramp with discharged capacitors, dvdd 20 us after vdd, every tap line low

xcore vin lp bp hp vcm iref vdd vss dvdd
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ dibiq_core
.include cells/dibiq_core.sp
.include cells/dibiq_filter.sp
.include cells/dibiq_shift.sp

* supply, mid-rail and reference ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 20u 0 21u {dvdd})
vlow low 0 dc 0
vss vss 0 dc 0
vcm vcm 0 pwl(0 0 10u {vcm})
iref vdd iref pwl(0 0 10u 10u)

* input 100 mv above mid-rail, so lp stuck at mid-rail is caught
vofs src vcm dc 0.1
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp) v(vdd) v(dvdd)
tran 25n 80u 0 25n uic
let lp_error = 1e3 * abs(v(lp) - v(vin))
meas tran lp_error_mv max lp_error from=50u to=60u
wrdata startup.txt v(vin) v(lp) v(vdd) v(dvdd)
.endc
.end
