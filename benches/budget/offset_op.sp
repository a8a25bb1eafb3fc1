dibiq lp offset from the input at the dc operating point

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* the settled state of benches/offset.sp: supplies and reference at their final values
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* input at mid-rail through 1 kohm, loads
rsrc vcm vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f
.end
