* tap-line level shifters, dvdd to vdd, defined with dvdd absent

* latch, e high unless in is high with dvdd present
.subckt dibiq_shift_latch in e xe me ok dvdd vdd vss

* input complement on dvdd
xinp inb in dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=0.15u l=0.13u

* e branch, pulled down by in
* each cascode gate sits on the far node of its own branch, so no gate rests at dvdd = 0 under a high drain
xp1e xe xd vdd vdd sg13_hv_pmos w=0.3u l=1.5u $ long, so the input pair wins at 1.08 v and -40 c
xp2e e me xe vdd sg13_hv_pmos w=0.6u l=0.4u
xn2e e xe me vss sg13_hv_nmos w=1u l=0.45u
xn1e me in vss vss sg13_hv_nmos w=2u l=0.45u

* d branch, pulled down by inb
xp1d xd xe vdd vdd sg13_hv_pmos w=0.3u l=1.5u
xp2d d md xd vdd sg13_hv_pmos w=0.6u l=0.4u
xn2d d xd md vss sg13_hv_nmos w=1u l=0.45u
xn1d md inb vss vss sg13_hv_nmos w=2u l=0.45u

* takes e high while dvdd is absent, when neither input can pull down
xpl xe ok vdd vdd sg13_hv_pmos w=1u l=0.4u
.ends dibiq_shift_latch

* output stack, out = not a, driven from the split nodes of a
.subckt dibiq_shift_drive xa ma out xo mo vdd vss
xp1o xo xa vdd vdd sg13_hv_pmos w=2u l=0.4u $ strong, closing edge
xp2o out mo xo vdd sg13_hv_pmos w=2u l=0.4u
xn2o out xo mo vss sg13_hv_nmos w=1u l=0.45u
xn1o mo ma vss vss sg13_hv_nmos w=0.3u l=6u $ weak, so opening trails closing
.ends dibiq_shift_drive

* every code but reset, out high (tap closed) only for in high with dvdd present
.subckt dibiq_shift in out ok dvdd vdd vss
xlatch in e xe me ok dvdd vdd vss dibiq_shift_latch
xdrive xe me out xo mo vdd vss dibiq_shift_drive
.ends dibiq_shift

* reset code, out high (tap closed) for in low or dvdd absent
.subckt dibiq_shift_reset in out ok dvdd vdd vss
xlatch in e xe me ok dvdd vdd vss dibiq_shift_latch

* inner stage, f = not e
xp1f xf xe vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xp2f f mf xf vdd sg13_hv_pmos w=0.6u l=0.4u
xn2f f xf mf vss sg13_hv_nmos w=0.6u l=0.45u
xn1f mf me vss vss sg13_hv_nmos w=0.6u l=0.45u

* output stage, closing edge on the strong pmos
xp1o xo xf vdd vdd sg13_hv_pmos w=2u l=0.4u
xp2o out mo xo vdd sg13_hv_pmos w=2u l=0.4u
xn2o out xo mo vss sg13_hv_nmos w=1u l=0.45u
xn1o mo mf vss vss sg13_hv_nmos w=0.6u l=0.45u
.ends dibiq_shift_reset

* one for every shifter of the core, ok high once dvdd is up
.subckt dibiq_shift_detect ok dvdd vdd vss
xdn q dvdd vss vss sg13_hv_nmos w=2u l=0.45u
xpu1 q dvdd p1 vdd sg13_hv_pmos w=0.4u l=10u $ four long pmos in series on dvdd, the only static current with dvdd up and strong with it absent
xpu2 p1 dvdd p2 vdd sg13_hv_pmos w=0.4u l=10u
xpu3 p2 dvdd p3 vdd sg13_hv_pmos w=0.4u l=10u
xpu4 p3 dvdd vdd vdd sg13_hv_pmos w=0.4u l=10u
xip ok q vdd vdd sg13_hv_pmos w=1u l=0.4u
xin ok q vss vss sg13_hv_nmos w=1u l=0.45u
.ends dibiq_shift_detect
