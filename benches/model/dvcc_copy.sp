dvcc z copy for the model: i(z) against a test current out of x, with z swept and with x moved

.include cells/dibiq_core.sp

* both y at vcm, z held at vz
xbz irefz vbtz vbpz vbpcz vbncz vdd vss dibiq_bias
xz vcm vcm xz xz zz vcm vbtz vbpz vbpcz vbncz vdd vss dvcc
ixz xz vcm dc 0
vzz zz 0 dc {vcm}

* y1 at vcm + co, so x follows, z at vcm
ex yx 0 vol='v(vcm) + v(co)'
xbx irefx vbtx vbpx vbpcx vbncx vdd vss dibiq_bias
xx yx vcm xx xx zx vcm vbtx vbpx vbpcx vbncx vdd vss dvcc
ixx xx vcm dc 0
vzx zx vcm dc 0
vco co 0 dc 0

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
dc ixz -40u 40u 4u vzz $&vz_low $&vz_high 0.05
wrdata zcopy.txt v(zz) v(xz) i(vzz)
dc ixx -40u 40u 4u vco -0.6 0.6 0.05
wrdata xcopy.txt v(co) v(xx) i(vzx)
.endc
.end
