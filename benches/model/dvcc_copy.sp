dvcc z copy for the model: i(z) against a test current out of x, with z swept and with x moved

.include cells/dibiq_filter.sp

* both circuits take the test current from vi (1 a per volt) and the swept level from vzz in one sweep,
* which solves each dvcc once a point
vi it 0 dc 0

* both y at vcm, z held at vz
xbz irefz vbtz vbpz vbpcz vbncz vdd vss dibiq_bias
xz vcm vcm xz xz zz vcm vbtz vbpz vbpcz vbncz vdd vss dvcc
gxz xz vcm it 0 1
vzz zz 0 dc {vcm}

* y1 at vz, so x follows, z at vcm
ex yx 0 vol='v(zz)'
xbx irefx vbtx vbpx vbpcx vbncx vdd vss dibiq_bias
xx yx vcm xx xx zx vcm vbtx vbpx vbpcx vbncx vdd vss dvcc
gxx xx vcm it 0 1
vzx zx vcm dc 0

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
irefz vdd irefz dc 10u
irefx vdd irefx dc 10u

.csparam vz_low={vcm - 0.6}
.csparam vz_high={vcm + 0.6}

.control
set wr_singlescale
set wr_vecnames
dc vi -40u 40u 4u vzz $&vz_low $&vz_high 0.05
wrdata zcopy.txt v(zz) v(xz) i(vzz)
wrdata xcopy.txt v(zz) v(xx) i(vzx)
.endc
.end
