dibiq trim search, ac response from vin to lp at every code

xcore vin lp bp hp vcm iref vdd vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ dibiq_filter
.include cells/dibiq_filter.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* tap gates, set code by code from the control section
vg0 g0 0 dc 0
vg1 g1 0 dc 0
vg2 g2 0 dc 0
vg3 g3 0 dc 0
vg4 g4 0 dc 0
vg5 g5 0 dc 0
vg6 g6 0 dc 0
vg7 g7 0 dc 0
vg8 g8 0 dc 0
vg9 g9 0 dc 0
vg10 g10 0 dc 0
vg11 g11 0 dc 0
vg12 g12 0 dc 0
vg13 g13 0 dc 0
vg14 g14 0 dc 0
vg15 g15 0 dc 0
vg16 g16 0 dc 0
vg17 g17 0 dc 0
vg18 g18 0 dc 0
vg19 g19 0 dc 0
vg20 g20 0 dc 0
vg21 g21 0 dc 0
vg22 g22 0 dc 0
vg23 g23 0 dc 0
vg24 g24 0 dc 0
vg25 g25 0 dc 0
vg26 g26 0 dc 0
vg27 g27 0 dc 0
vg28 g28 0 dc 0
vg29 g29 0 dc 0
vg30 g30 0 dc 0
vg31 g31 0 dc 0

* source through 1 kohm, loads
vsrc src 0 dc {vcm} ac 1
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

* the search writes the sweeps of this section
.control
.endc
.end
