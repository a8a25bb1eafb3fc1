dibiq transistor thd, {amp} V peak at {freq} Hz about vcm through 1 kohm

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* amp (v peak) and freq come as params; 10 us or two periods to settle, then five measured periods
.param tsettle={max(10u, 2/freq)}
.param tstop={tsettle + 5/freq}
.param tmax={1/(500*freq)}

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* source through 1 kohm, loads
vsrc src 0 dc {vcm} sin({vcm} {amp} {freq} 0 0 0)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
run
wrdata transistor_thd.txt v(vin) v(lp)
.endc
.end
