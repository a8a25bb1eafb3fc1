dibiq function from power-up, 100 khz signal with 10 mhz ripple

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* supply, mid-rail and reference ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 dc 0
vcm vcm 0 pwl(0 0 10u {vcm})
iref vdd iref pwl(0 0 10u 10u)

* 0.8 vpp signal and 100 mvpp ripple on the ramping mid-rail, through 1 kohm
vsig sig vcm dc 0 sin(0 0.4 100k 0 0 0)
vrip src sig dc 0 sin(0 0.05 10meg 0 0 0)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

* ripple and gain read over the last 100 khz period, 15 to 25 us
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
tran 1n 25u 0 2n uic
wrdata tran.txt v(vin) v(lp)
.endc
.end
