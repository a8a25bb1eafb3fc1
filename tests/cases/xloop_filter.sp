* a stand-in for the filter's netlist: four two-stage loops of vccs, x1 to x4 closing each on a gate
.subckt sg13_hv_pmos d g s b
gpair 0 d s g 1m
.ends sg13_hv_pmos

.subckt dibiq_filter vin lp bp hp vcm iref vdd vss
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
xpb1 n1 x1 vss vss sg13_hv_pmos
xpb2 n2 x2 vss vss sg13_hv_pmos
xpb3 n3 x3 vss vss sg13_hv_pmos
xpb4 n4 x4 vss vss sg13_hv_pmos
r1 n1 vss 1meg
r2 n2 vss 1meg
r3 n3 vss 1meg
r4 n4 vss 1meg
c1 n1 vss 100p
c2 n2 vss 100p
c3 n3 vss 100p
c4 n4 vss 100p
gx1 vss x1 n1 vss 2m
gx2 vss x2 n2 vss 2m
gx3 vss x3 n3 vss 2m
gx4 vss x4 n4 vss 2m
rx1 x1 vss 5k
rx2 x2 vss 5k
rx3 x3 vss 5k
rx4 x4 vss 5k
cx1 x1 vss 1p
cx2 x2 vss 2p
cx3 x3 vss 3p
cx4 x4 vss 4p
rlp lp vss 1k
.ends dibiq_filter
