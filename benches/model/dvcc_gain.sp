dvcc gain against the common mode of y1 and y2 for the model: small differences at common modes from vcm - 0.6 v to vcm + 1.1 v

.include cells/dibiq_filter.sp

* y1 and y2 about vcm + co, x into r1's load
e1 y1 0 vol='v(vcm) + v(co) + v(vd) / 2'
e2 y2 0 vol='v(vcm) + v(co) - v(vd) / 2'
xbias iref vbt vbp vbpc vbnc vdd vss dibiq_bias
xg y1 y2 x x z vcm vbt vbp vbpc vbnc vdd vss dvcc
xl x vcm vss dibiq_x1load
vz z vcm dc 0
vd vd 0 dc 0
vco co 0 dc 0

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

.control
set wr_singlescale
set wr_vecnames
dc vd -0.04 0.04 0.01 vco -0.6 1.1 0.05
wrdata gain.txt v(co) v(x) v(vcm)
.endc
.end
