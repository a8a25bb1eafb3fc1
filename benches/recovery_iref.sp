dibiq recovery after iref is lost and returns, then a 100 mv input step

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* supply and mid-rail ramp in 10 us, iref off from 15 to 35 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 dc 0
vcm vcm 0 pwl(0 0 10u {vcm})
iref vdd iref pwl(0 0 10u 10u 15u 10u 15.1u 0 35u 0 35.1u 10u)

* step 5 us after iref returns; a dead filter would hold lp on c2
vstep src vcm pwl(0 0 40u 0 40.01u 0.1)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
tran 25n 100u 0 50n uic
wrdata recovery_iref.txt v(vin) v(lp)
.endc
.end
