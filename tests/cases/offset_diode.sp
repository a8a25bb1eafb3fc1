diode-connected sg13_hv nmos and an rppd resistor, each fed by its own current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

idiode 0 d dc 60u
xm d d 0 0 sg13_hv_nmos w=12u l=4u ng=2

iresistor 0 a dc 50u
xr a 0 0 rppd w=1u l=20u b=0
.end
