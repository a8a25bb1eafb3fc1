dvcc class-a limits and x output resistance for the model

.include cells/dibiq_filter.sp

* x into about 1 kohm, y1 swept
el1 yl 0 vol='v(vcm) + v(dl)'
xbl irefl vbtl vbpl vbpcl vbncl vdd vss dibiq_bias
xl yl vcm xl xl zl vcm vbtl vbpl vbpcl vbncl vdd vss dvcc
vlx xl ll dc 0
xll ll vcm vss rppd w=1u l=3u b=0
vzl zl vcm dc 0
vdl dl 0 dc 0

* a test current out of x on r2's load
xbo irefo vbto vbpo vbpco vbnco vdd vss dibiq_bias
xo vcm vcm xo xo zo vcm vbto vbpo vbpco vbnco vdd vss dvcc
xxo xo vcm vss dibiq_xload
vzo zo vcm dc 0
io xo vcm dc 0

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
irefl vdd irefl dc 10u
irefo vdd irefo dc 10u

.control
set wr_singlescale
set wr_vecnames
dc vdl -0.5 0.5 0.01
wrdata stage.txt i(vlx) i(vzl) v(xl)
dc io -40u 40u 2u
wrdata rx.txt v(xo) v(vcm)
.endc
.end
