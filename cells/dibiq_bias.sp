* cascoded mirror bias from the 10 ua reference
.subckt dibiq_bias iref vbt vbp vbpc vbnc vdd vss

* reference diode under its cascode resistor
* iref alone sets vbnc, so the block has no loop and no zero-current state
xrn iref gn vss rppd w=1u l=285u b=0 $ 74 kohm, lifts vbnc 0.74 v above the diode over the degenerated stages
xn0 gn gn vss vss sg13_hv_nmos w=2u l=2u ng=1 $ each sink below repeats it at 10 ua

* pmos load line
xn2 nc2 gn vss vss sg13_hv_nmos w=2u l=2u ng=1
xn2c vbp iref nc2 vss sg13_hv_nmos w=2u l=1u ng=1
xp2 vbp vbp sp2 vdd sg13_hv_pmos w=16u l=3u ng=2 $ x and z loads are 6 times this
xrp2 vdd sp2 vss rppd w=1u l=108u b=0 $ 6 times their source resistors

* pmos tail line
xn3 nc3 gn vss vss sg13_hv_nmos w=2u l=2u ng=1
xn3c vbt iref nc3 vss sg13_hv_nmos w=2u l=1u ng=1
xp3 vbt vbt vdd vdd sg13_hv_pmos w=14.8u l=1u ng=2 $ pair tails are 5.4 times this

* pmos cascode line
xn4 nc4 gn vss vss sg13_hv_nmos w=2u l=2u ng=1
xn4c vbpc iref nc4 vss sg13_hv_nmos w=2u l=1u ng=1
xp4 pc4 pc4 vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xr4 pc4 vbpc vss rppd w=1u l=330u b=0 $ 86 kohm, room for the loads and their source resistors

* nmos cascode line, kept off the reference node
xrnc iref vbnc vss rppd w=1u l=20u b=0

* line decoupling
xct vbt vdd cap_cmim w=20u l=20u
xcp vbp vdd cap_cmim w=20u l=20u
xcpc vbpc vdd cap_cmim w=20u l=20u
xcnc vbnc vss cap_cmim w=20u l=20u
.ends dibiq_bias
