dibiq x-loop stability in the closed filter, tian probe between x and xs of each dvcc

* tools/xloop.py writes dibiq_filter_open from the filter's netlist, x1 to x4 and xs1 to xs4 as ports
xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ x1 x2 x3 x4 xs1 xs2 xs3 xs4
+ dibiq_filter_open

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* source through 1 kohm at mid-rail, loads as in the ac bench
rsrc vcm vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

* tian probes, one loop driven at a time
vprobe1 x1 xs1 dc 0 ac 0
iprobe1 0 xs1 dc 0 ac 0
vprobe2 x2 xs2 dc 0 ac 0
iprobe2 0 xs2 dc 0 ac 0
vprobe3 x3 xs3 dc 0 ac 0
iprobe3 0 xs3 dc 0 ac 0
vprobe4 x4 xs4 dc 0 ac 0
iprobe4 0 xs4 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(x1) v(xs1) i(vprobe1) v(x2) v(xs2) i(vprobe2) v(x3) v(xs3) i(vprobe3) v(x4) v(xs4) i(vprobe4)
foreach n 1 2 3 4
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
