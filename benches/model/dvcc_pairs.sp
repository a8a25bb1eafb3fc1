dvcc pair transfer for the model: difference swept at common modes from vcm - 0.6 v to vcm + 1.1 v

.include cells/dibiq_filter.sp

* pair a at vcm + co, x into 31 kohm so the x loop holds
ea1 ya1 0 vol='v(vcm) + v(co) + v(vd) / 2'
ea2 ya2 0 vol='v(vcm) + v(co) - v(vd) / 2'
xbias iref vbt vbp vbpc vbnc vdd vss dibiq_bias
xa ya1 ya2 xa xa za vcm vbt vbp vbpc vbnc vdd vss dvcc
xla xa vcm vss rppd w=1u l=120u b=0
vza za vcm dc 0
vd vd 0 dc 0
vco co 0 dc 0

* degeneration alone, as xra1 is drawn: two half strips in series, at half the tail current
xrr1 rr rh vss rppd w=1u l=8.15u b=0
xrr2 rh vss vss rppd w=1u l=8.15u b=0
irr vss rr dc 27u

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

.control
set wr_singlescale
set wr_vecnames
dc vd -0.5 0.5 0.025 vco -0.6 1.1 0.1
let rdeg = v(rr) / 27u
wrdata pairs.txt v(co) v(xa.ta) v(xa.sa1) v(xa.sa2) rdeg
.endc
.end
