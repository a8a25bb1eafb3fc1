* dibiq filter, variant c khn biquad of four dvccs, r2 and r3 tapped for the f0 trim
* g0 to g31 are the tap-switch gates, high on the one closed tap
.subckt dibiq_filter vin lp bp hp vcm iref vdd vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31

xbias iref vbt vbp vbpc vbnc vdd vss dibiq_bias

* input summer, first and second integrator, damping
xdvcc1 vin lp x1 x1 hp vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc2 hp vcm x2 x2 bp vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc3 bp vcm x3 x3 lp vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc4 vcm bp x4 x4 hp vcm vbt vbp vbpc vbnc vdd vss dvcc

* x resistors, r2 and r3 tapped, with their phase caps, r5, c1 and c2
xx1 x1 vcm vss dibiq_x1load
xx2 x2 vcm vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ dibiq_xtrim
xx3 x3 vcm vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ dibiq_xtrim
xx4 x4 vcm vss dibiq_xload
xhp hp vcm vss dibiq_hpload
xc1 bp vss dibiq_c1
xc2 lp vss dibiq_c2
.ends dibiq_filter

* x node of dvcc1: r1 and its phase cap
* z copies the cap current, a lead of w r c against the x-loop lag at f0, so r1 with its larger r needs less cap
.subckt dibiq_x1load x vcm vss
xr x vcm vss rppd w=1u l=43.53u b=0 $ 11.25 kohm from tools/khn_size.py at 20 pf
xcx x vss cap_cmim w=3u l=3u
.ends dibiq_x1load

* x node of dvcc2 or dvcc3: tapped r2 or r3 and its phase cap through a series resistor
.subckt dibiq_xtrim x vcm vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
xr x vcm vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ dibiq_trim_string
xrs x cx vss rppd w=0.5u l=78.5u b=0 $ 40 kohm, so the cap leads at f0 and no longer loads x near the x-loop crossover
xcx cx vss cap_cmim w=12u l=12u
.ends dibiq_xtrim

* x node of dvcc4: r4 and its phase cap through a series resistor
.subckt dibiq_xload x vcm vss
xr x vcm vss rppd w=1u l=30.7u b=0 $ 7.96 kohm from tools/khn_size.py at 20 pf
xrs x cx vss rppd w=0.5u l=78.5u b=0 $ as in dibiq_xtrim
xcx cx vss cap_cmim w=15.6u l=15.6u
.ends dibiq_xload

* r5 on hp
.subckt dibiq_hpload hp vcm vss
xr5 hp vcm vss rppd w=1u l=43.53u b=0 $ 11.25 kohm, equal to r1
.ends dibiq_hpload

* c1 on bp, four units of c2's size and one for what lp has beyond them
.subckt dibiq_c1 bp vss
xa bp vss cap_cmim w=56u l=56u
xb bp vss cap_cmim w=56u l=56u
xc bp vss cap_cmim w=56u l=56u
xd bp vss cap_cmim w=56u l=56u
xe bp vss cap_cmim w=21.3u l=28.8u $ 0.92 pf from the extracted node totals: lp's 1 pf load less what bp has beyond lp in wiring, pin load and its third y
.ends dibiq_c1

* c2 on lp, four units
.subckt dibiq_c2 lp vss
xa lp vss cap_cmim w=56u l=56u
xb lp vss cap_cmim w=56u l=56u
xc lp vss cap_cmim w=56u l=56u
xd lp vss cap_cmim w=56u l=56u
.ends dibiq_c2
