dvcc x and z ranges for the model

.include cells/dibiq_filter.sp

* ref swept with both y at vcm, x into 52 kohm
xbr irefr vbtr vbpr vbpcr vbncr vdd vss dibiq_bias
xr vcm vcm xr xr zr refr vbtr vbpr vbpcr vbncr vdd vss dvcc
xlr xr vcm vss rppd w=1u l=200u b=0
vzr zr vcm dc 0
vrefr refr 0 dc {vcm}

* 0.1 v on r2's load, z swept from vss to vdd
ez yz 0 vol='v(vcm) + 0.1'
xbz irefz vbtz vbpz vbpcz vbncz vdd vss dibiq_bias
xz yz vcm xz xz zz vcm vbtz vbpz vbpcz vbncz vdd vss dvcc
xxz xz vcm vss dibiq_xload
vzz zz 0 dc {vcm}

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
irefr vdd irefr dc 10u
irefz vdd irefz dc 10u

.csparam vdd_top={vdd - 0.1}
.csparam vdd_full={vdd}

.control
set wr_singlescale
set wr_vecnames
dc vrefr 0.1 $&vdd_top 0.02
wrdata range.txt v(xr) v(refr)
dc vzz 0 $&vdd_full 0.02
wrdata zrange.txt i(vzz)
.endc
.end
