dibiq lp offset from the input at dc

xcore vin lp bp hp vcm iref vdd vss dibiq_core
.include cells/dibiq_core.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* input at mid-rail through 1 kohm, loads
rsrc vcm vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
op
let lp_offset_mv = (v(lp) - v(vin)) * 1e3
print lp_offset_mv
.endc
.end
