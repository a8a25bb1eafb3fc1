dibiq thd at the edges of the operating window, iref, vcm and the input frequency from the row

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* two periods or 6.7 us to settle, five measured periods, 200 points a period or 20 ns
.param tsettle={max(6.67u, 2/freq)}
.param tstop={tsettle + 5/freq}
.param tmax={min(20n, 1/(200*freq))}

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc {iref}

* 0.8 vpp about mid-rail through 1 kohm, loads
vsrc src 0 dc {vcm} sin({vcm} 0.4 {freq} 0 0 0)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.tran {tmax/2} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
run
wrdata window.txt v(vin) v(lp)
.endc
.end
