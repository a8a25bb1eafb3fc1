* cascoded mirror bias from the 10 ua reference
.subckt dibiq_bias iref vbt vbp vbpc vbnc vdd vss

* reference diode under its cascode resistor
* iref alone sets vbnc, so the block has no loop and no zero-current state
xrn iref gn vss rppd w=1u l=240u b=0 $ 62 kohm, lifts vbnc 0.62 v above the diode for the 60 ua stages
xn0 gn gn vss vss sg13_hv_nmos w=2u l=2u ng=1 $ each sink below repeats it at 10 ua

* pmos load line
xn2 nc2 gn vss vss sg13_hv_nmos w=2u l=2u ng=1
xn2c vbp iref nc2 vss sg13_hv_nmos w=2u l=1u ng=1
xp2 vbp vbp vdd vdd sg13_hv_pmos w=12u l=4u ng=2 $ x and z loads are 6 times this

* pmos tail line
xn3 nc3 gn vss vss sg13_hv_nmos w=2u l=2u ng=1
xn3c vbt iref nc3 vss sg13_hv_nmos w=2u l=1u ng=1
xp3 vbt vbt vdd vdd sg13_hv_pmos w=20u l=1u ng=2 $ pair tails are 4 times this

* pmos cascode line
xn4 nc4 gn vss vss sg13_hv_nmos w=2u l=2u ng=1
xn4c vbpc iref nc4 vss sg13_hv_nmos w=2u l=1u ng=1
xp4 pc4 pc4 vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xr4 pc4 vbpc vss rppd w=1u l=260u b=0 $ 68 kohm, keeps 0.68 v across the x and z loads

* nmos cascode line, kept off the reference node
xrnc iref vbnc vss rppd w=1u l=20u b=0

* line decoupling
xct vbt vdd cap_cmim w=20u l=20u
xcp vbp vdd cap_cmim w=20u l=20u
xcpc vbpc vdd cap_cmim w=20u l=20u
xcnc vbnc vss cap_cmim w=20u l=20u
.ends dibiq_bias
