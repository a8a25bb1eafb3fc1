dibiq idle supply current from vdd

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* supply, mid-rail and reference ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 dc 0
vcm vcm 0 pwl(0 0 10u {vcm})
iref vdd iref pwl(0 0 10u 10u)

* idle input at mid-rail through 1 kohm, loads
rsrc vcm vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 10n 40u 0 50n uic
wrdata supply.txt i(vdd)
.endc
.end
