* differential voltage current conveyor, two degenerated pmos pairs, class-a x and z stages
.subckt dvcc y1 y2 x xs z ref vbt vbp vbpc vbnc vdd vss

* pair tails
xta ta vbt vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ 40 ua, 0.15 v of vsd at slow_cold with vin at 1.9 v
xtb tb vbt vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ matched to xta

* pair a, y1 and y2
* bodies on their sources, so the gm of pair a does not move with vin
xra1 ta sa1 vss rppd w=1u l=22u b=0 $ 5.7 kohm, widens the linear range past 0.35 v of difference
xra2 ta sa2 vss rppd w=1u l=22u b=0
xpa1 n1 y1 sa1 sa1 sg13_hv_pmos w=40u l=0.5u ng=4 $ gm/id about 12 at 20 ua, moderate inversion with a small gate load on hp
xpa2 nd y2 sa2 sa2 sg13_hv_pmos w=40u l=0.5u ng=4

* pair b, xs and ref
xrb1 tb sb1 vss rppd w=1u l=22u b=0
xrb2 tb sb2 vss rppd w=1u l=22u b=0
xpb1 nd xs sb1 sb1 sg13_hv_pmos w=40u l=0.5u ng=4
xpb2 n1 ref sb2 sb2 sg13_hv_pmos w=40u l=0.5u ng=4

* wide-swing cascoded mirror
xmc1 nd vbnc md vss sg13_hv_nmos w=8u l=1u ng=2
xm1 md nd vss vss sg13_hv_nmos w=8u l=4u ng=2 $ gm/id about 4, long because its noise is the largest share
xmc2 n1 vbnc mo vss sg13_hv_nmos w=8u l=1u ng=2
xm2 mo nd vss vss sg13_hv_nmos w=8u l=4u ng=2

* x stage
xnx nx n1 vss vss sg13_hv_nmos w=12u l=4u ng=2 $ 60 ua at gm/id about 3.3 from the gm/id table, 48 um2 against flicker
xnxc x vbnc nx vss sg13_hv_nmos w=12u l=1u ng=2
xpxc x vbpc px vdd sg13_hv_pmos w=24u l=1u ng=3
xpx px vbp vdd vdd sg13_hv_pmos w=72u l=4u ng=12 $ 60 ua, 6 times the bias diode, 288 um2 so that z matches x

* z stage, a copy of x
xnz nz n1 vss vss sg13_hv_nmos w=12u l=4u ng=2
xnzc z vbnc nz vss sg13_hv_nmos w=12u l=1u ng=2
xpzc z vbpc pz vdd sg13_hv_pmos w=24u l=1u ng=3
xpz pz vbp vdd vdd sg13_hv_pmos w=72u l=4u ng=12

* miller compensation
xcc cz n1 cap_cmim w=12u l=12u $ 216 ff, unity gain near 30 mhz
xrz x cz vss rppd w=1u l=70u b=0 $ 18 kohm, left-half-plane zero, 12 to 15 deg more margin than at 5 kohm
.ends dvcc
