dibiq ac response from vin to lp of the whole core, tap lines at the reset code

xcore vin lp bp hp vcm iref vdd vss dvdd
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ dibiq_core
.include cells/dibiq_core.sp
.include cells/dibiq_filter.sp
.include cells/dibiq_shift.sp

* supplies and reference, every tap line low
vdd vdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
vlow low 0 dc 0
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* source through 1 kohm, loads
vsrc src 0 dc {vcm} ac 1
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
ac dec 50 1k 100meg
wrdata ac.txt v(vin) v(lp)
.endc
.end
