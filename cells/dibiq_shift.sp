* tap-line level shifters from dvdd to vdd, with vcm as the mid rail

* every code but reset, out at vdd (tap closed) only for in high with dvdd present
.subckt dibiq_shift in out nok vb vcm dvdd vdd vss

* input complement on dvdd
xinp inb in dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=0.15u l=0.13u

* low-side latch on vcm, lc low closes the tap
xplc lc lo vcm vcm sg13_hv_pmos w=0.3u l=1.5u $ long, so a 1.08 v input wins at -40 c
xplo lo lc vcm vcm sg13_hv_pmos w=0.3u l=1.5u
xnlc lc in vss vss sg13_hv_nmos w=0.6u l=0.45u
xnlo lo inb vss vss sg13_hv_nmos w=0.6u l=0.45u
xnok lo nok vss vss sg13_hv_nmos w=0.6u l=0.45u $ holds the tap open while dvdd is absent

* high-side latch, ha low closes the tap
xpha ha hb vdd vdd sg13_hv_pmos w=0.3u l=0.8u
xphb hb ha vdd vdd sg13_hv_pmos w=0.3u l=0.8u
xpca ma vb ha vdd sg13_hv_pmos w=1u l=0.45u $ ha and hb rest near vcm, not at vss
xpcb mb vb hb vdd sg13_hv_pmos w=1u l=0.45u
xnca ma vcm sa vss sg13_hv_nmos w=1u l=0.45u
xncb mb vcm sb vss sg13_hv_nmos w=1u l=0.45u
xnia sa lo vss vss sg13_hv_nmos w=1u l=0.45u
xnib sb lc vss vss sg13_hv_nmos w=1u l=0.45u
xqa vcm vcm ha vss sg13_hv_nmos w=0.3u l=1u $ keeps ha near vcm - vt while xpha is off, where leakage alone would let it fall to vss
xqb vcm vcm hb vss sg13_hv_nmos w=0.3u l=1u

* output stack
xpot po ha vdd vdd sg13_hv_pmos w=5u l=0.45u $ strong, closing edge
xpoc out vcm po vdd sg13_hv_pmos w=5u l=0.45u
xqo vcm vcm po vss sg13_hv_nmos w=0.3u l=1u $ holds po up while the tap is open
xnoc out vcm no vss sg13_hv_nmos w=0.6u l=0.45u
xnob no lc vss vss sg13_hv_nmos w=0.3u l=4u $ weak, so opening trails closing
.ends dibiq_shift

* reset code, out at vdd (tap closed) for in low or dvdd absent
.subckt dibiq_shift_reset in out nok vb vcm dvdd vdd vss

* input complement on dvdd
xinp inb in dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=0.15u l=0.13u

* low-side latch on vcm, lc low closes the tap
xplc lc lo vcm vcm sg13_hv_pmos w=0.3u l=1.5u $ long, so a 1.08 v input wins at -40 c
xplo lo lc vcm vcm sg13_hv_pmos w=0.3u l=1.5u
xnlc lc inb vss vss sg13_hv_nmos w=0.6u l=0.45u
xnlo lo in vss vss sg13_hv_nmos w=0.6u l=0.45u
xnok lc nok vss vss sg13_hv_nmos w=0.6u l=0.45u $ holds the tap closed while dvdd is absent

* high-side latch, ha low closes the tap
xpha ha hb vdd vdd sg13_hv_pmos w=0.3u l=0.8u
xphb hb ha vdd vdd sg13_hv_pmos w=0.3u l=0.8u
xpca ma vb ha vdd sg13_hv_pmos w=1u l=0.45u $ ha and hb rest near vcm, not at vss
xpcb mb vb hb vdd sg13_hv_pmos w=1u l=0.45u
xnca ma vcm sa vss sg13_hv_nmos w=1u l=0.45u
xncb mb vcm sb vss sg13_hv_nmos w=1u l=0.45u
xnia sa lo vss vss sg13_hv_nmos w=1u l=0.45u
xnib sb lc vss vss sg13_hv_nmos w=1u l=0.45u
xqa vcm vcm ha vss sg13_hv_nmos w=0.3u l=1u $ keeps ha near vcm - vt while xpha is off, where leakage alone would let it fall to vss
xqb vcm vcm hb vss sg13_hv_nmos w=0.3u l=1u

* output stack
xpot po ha vdd vdd sg13_hv_pmos w=5u l=0.45u $ strong, closing edge
xpoc out vcm po vdd sg13_hv_pmos w=5u l=0.45u
xqo vcm vcm po vss sg13_hv_nmos w=0.3u l=1u $ holds po up while the tap is open
xnoc out vcm no vss sg13_hv_nmos w=0.6u l=0.45u
xnob no lc vss vss sg13_hv_nmos w=0.3u l=4u $ weak, so opening trails closing
.ends dibiq_shift_reset

* one for every row of shifters, nok at vcm while dvdd is absent
.subckt dibiq_shift_detect nok vb vcm dvdd vdd vss
xdn nok dvdd vss vss sg13_hv_nmos w=0.6u l=0.45u
xpl nok dvdd vcm vcm sg13_hv_pmos w=0.3u l=2u $ gate on dvdd, strong while dvdd is absent and nearly off once it is up

* vb, one pmos threshold below vcm, from a reference current drawn by a long pmos with its gate on vss
xps1 g1 vss vcm vcm sg13_hv_pmos w=0.3u l=10u $ three in series for 30 um, body on vcm as xpl
xps2 g2 vss g1 vcm sg13_hv_pmos w=0.3u l=10u
xps3 g vss g2 vcm sg13_hv_pmos w=0.3u l=10u
xng g g vss vss sg13_hv_nmos w=1.2u l=4u
xnb vb g vss vss sg13_hv_nmos w=0.3u l=8u $ an eighth of the reference, so vb sits close to a threshold below vcm
xpb vb vb vcm vdd sg13_hv_pmos w=4u l=0.45u $ body on vdd as the cascodes, which then rest near vcm
.ends dibiq_shift_detect
