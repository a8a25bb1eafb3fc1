dibiq phase of i(z) over v(y1) - v(y2) of each dvcc at 1 mhz, with the x resistor of its place

.include cells/dibiq_filter.sp

xbias iref vbt vbp vbpc vbnc vdd vss dibiq_bias
xdvcc1 y1 vcm x1 x1 z1 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc2 y2 vcm x2 x2 z2 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc3 y3 vcm x3 x3 z3 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc4 vcm y4 x4 x4 z4 vcm vbt vbp vbpc vbnc vdd vss dvcc
xx1 x1 vcm vss dibiq_x1load
xx2 x2 vcm vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_xtrim
xx3 x3 vcm vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_xtrim
xx4 x4 vcm vss dibiq_xload

* x-node wiring of the drawn core outside the dvcc, from the extraction of
* signoff sim signoff/dibiq_filter.toml ac of 2026-12-25, x less the dvcc's own x and xs
xw1 x1 vss cparasitic c=21f
xw2 x2 vss cparasitic c=65f
xw3 x3 vss cparasitic c=44f
xw4 x4 vss cparasitic c=30f

* z into a mid-rail ammeter
vz1 z1 vcm dc 0
vz2 z2 vcm dc 0
vz3 z3 vcm dc 0
vz4 z4 vcm dc 0

* drive on the input that carries the signal in each place, dvcc4 inverted
vy1 y1 vcm dc 0 ac 1
vy2 y2 vcm dc 0 ac 1
vy3 y3 vcm dc 0 ac 1
vy4 y4 vcm dc 0 ac 1 180

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10meg
let d1 = v(y1) - v(vcm)
let d2 = v(y2) - v(vcm)
let d3 = v(y3) - v(vcm)
let d4 = v(vcm) - v(y4)
wrdata zphase.txt d1 d2 d3 d4 i(vz1) i(vz2) i(vz3) i(vz4)
.endc
.end
