sg13_hv nmos source follower, body on source, into an ideal current sink
.lib cornerMOShv.lib mos_tt
.temp 27

vdd vdd 0 dc 3.3
vg g 0 dc 2.2
xm vdd g s s sg13_hv_nmos w=12u l=4u ng=2
isink s 0 dc 60u
.end
