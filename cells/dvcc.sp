* differential voltage current conveyor, two degenerated pmos pairs, class-a x and z stages
.subckt dvcc y1 y2 x xs z ref vbt vbp vbpc vbnc vdd vss

* pair tails
xta ta vbt vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ 54 ua, 5.4 times the bias diode
xtb tb vbt vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ matched to xta

* pair a, y1 and y2
* bodies on their sources, so the gm of pair a does not move with vin
xra1 ta sa1 vss rppd w=1u l=16.3u b=0 $ 4.2 kohm, 54 ua times r kept from the 40 ua design for the same linear range
xra2 ta sa2 vss rppd w=1u l=16.3u b=0
xpa1 n1 y1 sa1 sa1 sg13_hv_pmos w=80u l=0.5u ng=8 $ 40 um2 against flicker and offset, gm/id about 12
xpa2 nd y2 sa2 sa2 sg13_hv_pmos w=80u l=0.5u ng=8

* pair b, xs and ref
xrb1 tb sb1 vss rppd w=1u l=16.3u b=0
xrb2 tb sb2 vss rppd w=1u l=16.3u b=0
xpb1 nd xs sb1 sb1 sg13_hv_pmos w=80u l=0.5u ng=8
xpb2 n1 ref sb2 sb2 sg13_hv_pmos w=80u l=0.5u ng=8

* wide-swing cascoded mirror, degenerated
* rm holds 0.23 v at 54 ua, so the mirror still sinks both tails at wcs with md where vbnc puts it
xmc1 nd vbnc md vss sg13_hv_nmos w=24u l=1u ng=4 $ wide, so md sits high enough for the drop across rm
xm1 md nd sm1 vss sg13_hv_nmos w=23u l=2.8u ng=2
xrm1 sm1 vss vss rppd w=2u l=32u b=0 $ 4.2 kohm, gm rs about 1.3
xmc2 n1 vbnc mo vss sg13_hv_nmos w=24u l=1u ng=4
xm2 mo nd sm2 vss sg13_hv_nmos w=23u l=2.8u ng=2
xrm2 sm2 vss vss rppd w=2u l=32u b=0

* x stage
xnx nx n1 snx vss sg13_hv_nmos w=24u l=2u ng=4 $ 48 um2 as before on n1, four times the w/l for the drop across rnx
xrnx snx vss vss rppd w=2u l=36u b=0 $ 4.7 kohm, 0.28 v at 60 ua cuts flicker and threshold mismatch
xnxc x vbnc nx vss sg13_hv_nmos w=20u l=1u ng=4
xpxc x vbpc px vdd sg13_hv_pmos w=32u l=1u ng=4
xpx px vbp spx vdd sg13_hv_pmos w=96u l=3u ng=16 $ 60 ua, 6 times the bias diode
xrpx vdd spx vss rppd w=2u l=36u b=0 $ 4.7 kohm, as much as the cascode leaves at x = 1.95 v and vdd = 3 v

* z stage, a copy of x
xnz nz n1 snz vss sg13_hv_nmos w=24u l=2u ng=4
xrnz snz vss vss rppd w=2u l=36u b=0
xnzc z vbnc nz vss sg13_hv_nmos w=20u l=1u ng=4
xpzc z vbpc pz vdd sg13_hv_pmos w=32u l=1u ng=4
xpz pz vbp spz vdd sg13_hv_pmos w=96u l=3u ng=16
xrpz vdd spz vss rppd w=2u l=36u b=0

* compensation, miller and shunt
* z copies the miller current, a lead that grows with the x resistor, so part of the
* compensation goes to vss and dvcc1 with the largest resistor still has no excess lead
xcc cz n1 cap_cmim w=12u l=12u $ 216 ff
xrz x cz vss rppd w=1u l=160u b=0 $ 41 kohm, left-half-plane zero near the unity gain
xcn n1 vss cap_cmim w=14u l=14u $ 294 ff, unity gain about 25 mhz
.ends dvcc
