* dibiq core: the filter and one level shifter a tap line, tap0 to tap31 from the trim register on dvdd
* tap15 is the reset code's line and is active low; every other line closes its tap when high
.subckt dibiq_core vin lp bp hp vcm iref vdd vss dvdd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
xfilter vin lp bp hp vcm iref vdd vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ dibiq_filter

* dvdd detector and cascode bias, shared by the row
xdetect nok vb vcm dvdd vdd vss dibiq_shift_detect

* tap-line level shifters, the reset code's closed with dvdd absent
xshift0 tap0 g0 nok vb vcm dvdd vdd vss dibiq_shift
xshift1 tap1 g1 nok vb vcm dvdd vdd vss dibiq_shift
xshift2 tap2 g2 nok vb vcm dvdd vdd vss dibiq_shift
xshift3 tap3 g3 nok vb vcm dvdd vdd vss dibiq_shift
xshift4 tap4 g4 nok vb vcm dvdd vdd vss dibiq_shift
xshift5 tap5 g5 nok vb vcm dvdd vdd vss dibiq_shift
xshift6 tap6 g6 nok vb vcm dvdd vdd vss dibiq_shift
xshift7 tap7 g7 nok vb vcm dvdd vdd vss dibiq_shift
xshift8 tap8 g8 nok vb vcm dvdd vdd vss dibiq_shift
xshift9 tap9 g9 nok vb vcm dvdd vdd vss dibiq_shift
xshift10 tap10 g10 nok vb vcm dvdd vdd vss dibiq_shift
xshift11 tap11 g11 nok vb vcm dvdd vdd vss dibiq_shift
xshift12 tap12 g12 nok vb vcm dvdd vdd vss dibiq_shift
xshift13 tap13 g13 nok vb vcm dvdd vdd vss dibiq_shift
xshift14 tap14 g14 nok vb vcm dvdd vdd vss dibiq_shift
xshift15 tap15 g15 nok vb vcm dvdd vdd vss dibiq_shift_reset
xshift16 tap16 g16 nok vb vcm dvdd vdd vss dibiq_shift
xshift17 tap17 g17 nok vb vcm dvdd vdd vss dibiq_shift
xshift18 tap18 g18 nok vb vcm dvdd vdd vss dibiq_shift
xshift19 tap19 g19 nok vb vcm dvdd vdd vss dibiq_shift
xshift20 tap20 g20 nok vb vcm dvdd vdd vss dibiq_shift
xshift21 tap21 g21 nok vb vcm dvdd vdd vss dibiq_shift
xshift22 tap22 g22 nok vb vcm dvdd vdd vss dibiq_shift
xshift23 tap23 g23 nok vb vcm dvdd vdd vss dibiq_shift
xshift24 tap24 g24 nok vb vcm dvdd vdd vss dibiq_shift
xshift25 tap25 g25 nok vb vcm dvdd vdd vss dibiq_shift
xshift26 tap26 g26 nok vb vcm dvdd vdd vss dibiq_shift
xshift27 tap27 g27 nok vb vcm dvdd vdd vss dibiq_shift
xshift28 tap28 g28 nok vb vcm dvdd vdd vss dibiq_shift
xshift29 tap29 g29 nok vb vcm dvdd vdd vss dibiq_shift
xshift30 tap30 g30 nok vb vcm dvdd vdd vss dibiq_shift
xshift31 tap31 g31 nok vb vcm dvdd vdd vss dibiq_shift
.ends dibiq_core
