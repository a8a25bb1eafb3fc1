dibiq recovery from an input held at either rail, then the 100 khz signal

xlow vinl lpl bpl hpl vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
xhigh vinh lph bph hph vcm iref2 vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* supply, mid-rail and references ramp in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 dc 0
vcm vcm 0 pwl(0 0 10u {vcm})
iref vdd iref pwl(0 0 10u 10u)
iref2 vdd iref2 pwl(0 0 10u 10u)

* held at 0.2 v or vdd - 0.2 v from 12.5 to 32.5 us, then 0.8 vpp from 33 us
vholdl hold_low vcm pwl(0 0 12u 0 12.5u {0.2 - vcm} 32.5u {0.2 - vcm} 33u 0)
vholdh hold_high vcm pwl(0 0 12u 0 12.5u {vdd - 0.2 - vcm} 32.5u {vdd - 0.2 - vcm} 33u 0)
vsigl srcl hold_low dc 0 sin(0 0.4 100k 33u 0 0)
vsigh srch hold_high dc 0 sin(0 0.4 100k 33u 0 0)
rsrcl srcl vinl 1k
rsrch srch vinh 1k

* loads
clpl lpl 0 1p
chpl hpl 0 50f
cbpl bpl 0 50f
clph lph 0 1p
chph hph 0 50f
cbph bph 0 50f

* gain read over the two periods from 20 us after the release
.control
set wr_singlescale
set wr_vecnames
save v(vinl) v(lpl) v(vinh) v(lph)
tran 25n 73u 0 50n uic
wrdata recovery_overload.txt v(vinl) v(lpl) v(vinh) v(lph)
.endc
.end
