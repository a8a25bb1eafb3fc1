dibiq thd at 600 khz (0.6 f0), 0.8 vpp about mid-rail

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* source through 1 kohm, loads
vsrc src 0 dc {vcm} sin({vcm} 0.4 600k 0 0 0)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
tran 4n 15u 0 8n
wrdata thd600k.txt v(vin) v(lp)
.endc
.end
