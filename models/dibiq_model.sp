* dibiq filter of four dvcc models with the core's own r and c, for the model benches
* the cards dvcc_place1 to dvcc_place4 and the wiring params come from tools/dvcc_params.py
.subckt dibiq_model vin lp bp hp vcm vdd vss

* input summer, first and second integrator, damping
ndvcc1 vin lp x1 x1 hp vcm vdd vss dvcc_place1
ndvcc2 hp vcm x2 x2 bp vcm vdd vss dvcc_place2
ndvcc3 bp vcm x3 x3 lp vcm vdd vss dvcc_place3
ndvcc4 vcm bp x4 x4 hp vcm vdd vss dvcc_place4

* x resistors with their phase caps, r2 and r3 at the reset code, r5, c1 and c2
xx1 x1 vcm vss dibiq_x1load
xx2 x2 vcm vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_xtrim
xx3 x3 vcm vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_xtrim
xx4 x4 vcm vss dibiq_xload
xhp hp vcm vss dibiq_hpload
xc1 bp vss dibiq_c1
xc2 lp vss dibiq_c2

* wiring of the drawn core beyond the dvccs' own ports
cwhp hp vss {cw_hp}
cwbp bp vss {cw_bp}
cwlp lp vss {cw_lp}
cwvin vin vss {cw_vin}
.ends dibiq_model
