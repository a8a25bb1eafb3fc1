dibiq model ac response from vin to lp

xmodel vin lp bp hp vcm vdd vss dibiq_model
.include cells/dibiq_filter.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}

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
wrdata model_ac.txt v(vin) v(lp)
.endc
.end
