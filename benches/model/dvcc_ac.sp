dvcc ac runs for the model: each place's x loop and z copy driven on y1 and on y2, y input and z output

.include cells/dibiq_filter.sp

* y1 driven, each place's x load behind an ammeter, x wiring of the redrawn core's first extraction
xb1a iref1a vbt1a vbp1a vbpc1a vbnc1a vdd vss dibiq_bias
x1a ya vcm x1a x1a z1a vcm vbt1a vbp1a vbpc1a vbnc1a vdd vss dvcc
vl1a x1a l1a dc 0
xx1a l1a vcm vss dibiq_x1load
xw1a x1a vss cparasitic c=21f
vz1a z1a vcm dc 0

xb2a iref2a vbt2a vbp2a vbpc2a vbnc2a vdd vss dibiq_bias
x2a ya vcm x2a x2a z2a vcm vbt2a vbp2a vbpc2a vbnc2a vdd vss dvcc
vl2a x2a l2a dc 0
xx2a l2a vcm vss dibiq_xload
xw2a x2a vss cparasitic c=51f
vz2a z2a vcm dc 0

xb3a iref3a vbt3a vbp3a vbpc3a vbnc3a vdd vss dibiq_bias
x3a ya vcm x3a x3a z3a vcm vbt3a vbp3a vbpc3a vbnc3a vdd vss dvcc
vl3a x3a l3a dc 0
xx3a l3a vcm vss dibiq_xload
xw3a x3a vss cparasitic c=42f
vz3a z3a vcm dc 0

xb4a iref4a vbt4a vbp4a vbpc4a vbnc4a vdd vss dibiq_bias
x4a ya vcm x4a x4a z4a vcm vbt4a vbp4a vbpc4a vbnc4a vdd vss dvcc
vl4a x4a l4a dc 0
xx4a l4a vcm vss dibiq_xload
xw4a x4a vss cparasitic c=30f
vz4a z4a vcm dc 0

* y2 driven, the same places
xb1b iref1b vbt1b vbp1b vbpc1b vbnc1b vdd vss dibiq_bias
x1b vcm yb x1b x1b z1b vcm vbt1b vbp1b vbpc1b vbnc1b vdd vss dvcc
vl1b x1b l1b dc 0
xx1b l1b vcm vss dibiq_x1load
xw1b x1b vss cparasitic c=21f
vz1b z1b vcm dc 0

xb2b iref2b vbt2b vbp2b vbpc2b vbnc2b vdd vss dibiq_bias
x2b vcm yb x2b x2b z2b vcm vbt2b vbp2b vbpc2b vbnc2b vdd vss dvcc
vl2b x2b l2b dc 0
xx2b l2b vcm vss dibiq_xload
xw2b x2b vss cparasitic c=51f
vz2b z2b vcm dc 0

xb3b iref3b vbt3b vbp3b vbpc3b vbnc3b vdd vss dibiq_bias
x3b vcm yb x3b x3b z3b vcm vbt3b vbp3b vbpc3b vbnc3b vdd vss dvcc
vl3b x3b l3b dc 0
xx3b l3b vcm vss dibiq_xload
xw3b x3b vss cparasitic c=42f
vz3b z3b vcm dc 0

xb4b iref4b vbt4b vbp4b vbpc4b vbnc4b vdd vss dibiq_bias
x4b vcm yb x4b x4b z4b vcm vbt4b vbp4b vbpc4b vbnc4b vdd vss dvcc
vl4b x4b l4b dc 0
xx4b l4b vcm vss dibiq_xload
xw4b x4b vss cparasitic c=30f
vz4b z4b vcm dc 0

* y1 input admittance, z into an ammeter
xbpy irefpy vbtpy vbppy vbpcpy vbncpy vdd vss dibiq_bias
xpy py vcm xpy xpy zpy vcm vbtpy vbppy vbpcpy vbncpy vdd vss dvcc
xxpy xpy vcm vss dibiq_xload
vzpy zpy vcm dc 0
vpy py 0 dc {vcm} ac 1

* z output admittance, both y at vcm
xbpz irefpz vbtpz vbppz vbpcpz vbncpz vdd vss dibiq_bias
xpz vcm vcm xpz xpz pz vcm vbtpz vbppz vbpcpz vbncpz vdd vss dvcc
xxpz xpz vcm vss dibiq_xload
vpz pz 0 dc {vcm} ac 1

* drives, supplies and one iref a bias block
vya ya 0 dc {vcm} ac 1
vyb yb 0 dc {vcm} ac 1
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref1a vdd iref1a dc 10u
iref2a vdd iref2a dc 10u
iref3a vdd iref3a dc 10u
iref4a vdd iref4a dc 10u
iref1b vdd iref1b dc 10u
iref2b vdd iref2b dc 10u
iref3b vdd iref3b dc 10u
iref4b vdd iref4b dc 10u
irefpy vdd irefpy dc 10u
irefpz vdd irefpz dc 10u

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10meg
wrdata places.txt v(x1a) i(vl1a) i(vz1a) v(x2a) i(vl2a) i(vz2a) v(x3a) i(vl3a) i(vz3a) v(x4a) i(vl4a) i(vz4a) v(x1b) i(vl1b) i(vz1b) v(x2b) i(vl2b) i(vz2b) v(x3b) i(vl3b) i(vz3b) v(x4b) i(vl4b) i(vz4b)
wrdata ports.txt i(vpy) i(vpz)
.endc
.end
