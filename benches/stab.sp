dibiq x-loop stability of each dvcc with the loads of its place, tian probe between x and xs

.include cells/dibiq_filter.sp

* dvcc1 to dvcc4 with their x resistors and z loads, inputs held at mid-rail
xbias iref vbt vbp vbpc vbnc vdd vss dibiq_bias
xdvcc1 vin vcm x1 xs1 z1 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc2 vcm vcm x2 xs2 z2 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc3 vcm vcm x3 xs3 z3 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc4 vcm vcm x4 xs4 z4 vcm vbt vbp vbpc vbnc vdd vss dvcc
xx1 x1 vcm vss dibiq_x1load
xx2 x2 vcm vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_xtrim
xx3 x3 vcm vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_xtrim
xx4 x4 vcm vss dibiq_xload

* dvcc1 again at the largest x current of the benches, 0.35 v across r1 either way
xdvcc5 y5 vcm x5 xs5 z5 vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc6 y6 vcm x6 xs6 z6 vcm vbt vbp vbpc vbnc vdd vss dvcc
vy5 y5 vcm dc 0.35
vy6 y6 vcm dc -0.35
xx5 x5 vcm vss dibiq_x1load
xx6 x6 vcm vss dibiq_x1load

* x-node wiring of the drawn core outside the dvcc, from the extraction of
* signoff sim signoff/dibiq_filter.toml ac of 2026-12-25, x less the dvcc's own x and xs
xw1 x1 vss cparasitic c=21f
xw2 x2 vss cparasitic c=65f
xw3 x3 vss cparasitic c=44f
xw4 x4 vss cparasitic c=30f
xw5 x5 vss cparasitic c=21f
xw6 x6 vss cparasitic c=21f

* z loads from the core: hp (r5), bp (c1) and lp (c2), with the other gates, wiring and the 1 pf adc load
xhp1 z1 vcm vss dibiq_hpload
xhp4 z4 vcm vss dibiq_hpload
xhp5 z5 vcm vss dibiq_hpload
xhp6 z6 vcm vss dibiq_hpload
xc1 z2 vss dibiq_c1
xc2 z3 vss dibiq_c2
cz1 z1 0 70f
cz2 z2 0 90f
cz3 z3 0 1.04p
cz4 z4 0 70f
cz5 z5 0 70f
cz6 z6 0 70f

* bench-only dc hold of the integrating nodes, open at every swept frequency
lz2 z2 vcm 1meg
lz3 z3 vcm 1meg

* tian probes, one loop driven at a time
vprobe1 x1 xs1 dc 0 ac 0
iprobe1 0 xs1 dc 0 ac 0
vprobe2 x2 xs2 dc 0 ac 0
iprobe2 0 xs2 dc 0 ac 0
vprobe3 x3 xs3 dc 0 ac 0
iprobe3 0 xs3 dc 0 ac 0
vprobe4 x4 xs4 dc 0 ac 0
iprobe4 0 xs4 dc 0 ac 0
vprobe5 x5 xs5 dc 0 ac 0
iprobe5 0 xs5 dc 0 ac 0
vprobe6 x6 xs6 dc 0 ac 0
iprobe6 0 xs6 dc 0 ac 0

* supplies, reference and source
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u
rsrc vcm vin 1k

.control
set wr_singlescale
set wr_vecnames
foreach n 1 2 3 4 5 6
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
