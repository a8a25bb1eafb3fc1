dibiq model thd, {amp} V peak at {freq} Hz about vcm through 1 kohm

xmodel vin lp bp hp vcm vdd vss dibiq_model
.include cells/dibiq_filter.sp

* amp (v peak) and freq come as params; 10 us or two periods to settle, then five measured periods
.param tsettle={max(10u, 2/freq)}
.param tstop={tsettle + 5/freq}
.param tmax={1/(1000*freq)}

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}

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
wrdata model_thd.txt v(vin) v(lp)
.endc
.end
