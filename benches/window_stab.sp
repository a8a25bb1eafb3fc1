dibiq x-loop margin of dvcc1 at its largest x current, iref from the row

.include cells/dibiq_filter.sp

* dvcc1 with 0.35 v across r1 either way, its x and z loads as in the stab bench
xbias iref vbt vbp vbpc vbnc vdd vss dibiq_bias
xdvcc1 y1 vcm x1 xs1 z1 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc2 y2 vcm x2 xs2 z2 vcm vbt vbp vbpc vbnc vdd vss dvcc
vy1 y1 vcm dc 0.35
vy2 y2 vcm dc -0.35
xx1 x1 vcm vss dibiq_x1load
xx2 x2 vcm vss dibiq_x1load
xw1 x1 vss cparasitic c=21f
xw2 x2 vss cparasitic c=21f
xhp1 z1 vcm vss dibiq_hpload
xhp2 z2 vcm vss dibiq_hpload
cz1 z1 0 70f
cz2 z2 0 70f

* tian probes, one loop driven at a time
vprobe1 x1 xs1 dc 0 ac 0
iprobe1 0 xs1 dc 0 ac 0
vprobe2 x2 xs2 dc 0 ac 0
iprobe2 0 xs2 dc 0 ac 0

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc {iref}

.control
set wr_singlescale
set wr_vecnames
foreach n 1 2
  alter vprobe$n acmag = 1
  ac dec 40 10k 2g
  wrdata stabv$n v(x$n) v(xs$n) i(vprobe$n)
  destroy all
  alter vprobe$n acmag = 0
  alter iprobe$n acmag = 1
  ac dec 40 10k 2g
  wrdata stabi$n v(x$n) v(xs$n) i(vprobe$n)
  destroy all
  alter iprobe$n acmag = 0
end
.endc
.end
