Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand calculation, with no circuit simulation. A second reading of the plan against the specification added two cases (12 and 13). Each row gives the failing case, its severity, the fix and the run in this project that covers it. Runs named "signoff run" are ``signoff run signoff/dibiq.toml`` of 2026-12-25 on the extracted layout of the degenerated DVCC, and crossings are the extracted runs of ``make crossings`` of the same date.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and whether run
   * - 1
     - A 1 pF load on HP puts a pole at 1/(2 pi R5 C_HP) inside the loop and raises Q to about 0.86 at fast_hot.
     - serious
     - Only LP carries the 1 pF load. HP and BP see at most 50 fF in every bench, and the HP wire load is 20 fF.
     - Row q at four corners, run: 0.706 to 0.709. The crossing of slow MOS, hot, low R and low C, run: 0.710.
   * - 2
     - Z copies the capacitive current that leaves X, so i(Z)/v(Y) leads by several degrees at f0 and Q falls below 0.60.
     - serious
     - The X loop has a Miller cap with a nulling resistor and a shunt cap to VSS, so the copied Miller current gives DVCC1 with the largest R no excess lead. A cap_cmim at each X node is sized so that the copied lead cancels the X-loop lag at f0.
     - Rows zphase_1 to zphase_4, run: within 0.31, 0.46, 0.44 and 0.47 deg of zero. Row q, run, met. At two crossings zphase_2 to zphase_4 reach -0.56 and +0.52 deg, listed as pending.
   * - 3
     - Reading f0 at -90 deg and Q from the gain at f0 is exact only for two poles, and misreads a third-order response by 13 %.
     - serious
     - tools/acread.py fits 1/LP(jw) with a polynomial over 0.1 to 3 f0 and takes the lowest complex pole pair.
     - tests/test_acread.py, run: the third-order case reads 1.033 MHz and 0.716 within 0.5 %.
   * - 4
     - The output stages' current noise was left out of the noise budget, and at 10 pF it leaves 7 % margin on the 200 uV row.
     - serious
     - C = 20 pF with R halved. The output stages, their loads and the mirror have rppd source resistors.
     - Row noise, run: 117.7 uV at slow_hot, met. Stretch row noise_120, run: met.
   * - 5
     - The worst noise and Q case (hot, high R, low C) was in no locked corner.
     - serious
     - The corner slow_hot was added to the locked corners.
     - Every row at slow_hot, run.
   * - 6
     - Sources large enough for the flicker budget put the second pole of the X loop near its unity gain.
     - serious
     - The output stages are sized from the gm/ID table, and a 41 kOhm nulling resistor adds a left-half-plane zero near the loop's unity gain.
     - Rows pm_x1 to pm_x4, run: at least 56.1 deg. Row noise, run.
   * - 7
     - A 30 uA class-A X stage nears cut-off at 31 uA and loses its phase margin.
     - moderate
     - The X and Z stages run at 60 uA.
     - Rows pm_xpeak_source and pm_xpeak_sink, run: at least 69.3 deg. Rows recovery_overload_low and recovery_overload_high, run: within 0.01 dB of 0 dB 20 us after the release.
   * - 8
     - The offset budget did not add up, giving about 13 mV against the 5 mV stretch row.
     - moderate
     - Halving R halves the offset per uA of Z - X mismatch. The stretch row is expected unmet.
     - Stretch row offset_sigma, 30 samples, run: 8.1 mV sigma, missed and listed.
   * - 9
     - Loads and parasitics on BP and LP moved f0 by about -10 %.
     - moderate
     - C2 is drawn smaller by the 1 pF load, and wire loads are in the schematic.
     - Row lp_f0, run: 0.827 to 1.220 MHz. The crossings of the resistor corner against temperature, run: 0.826 MHz (fast MOS, -40 C, R and C high) and 1.222 MHz (slow MOS, 105 C, R and C low).
   * - 10
     - With pair bodies on VSS, pair A's gm moves with VIN and HD2 reaches about -55 dBc.
     - moderate
     - Both pairs have their bodies on their own sources.
     - Row thd, run: -72.8 dBc at slow_hot.
   * - 11
     - A "source device" read as a follower would make the X loop positive.
     - moderate
     - The output stages are common-source NMOS with PMOS current-source loads.
     - Rows pm_x1 to pm_x4 and function, run.
   * - 12
     - A filter whose LP latches at a rail after power-up passes the function rows (almost no ripple) and the startup row (already settled).
     - serious
     - The tran bench gives no ripple figure unless the 100 kHz gain to LP is within 0.5 dB, and the startup bench drives VIN 100 mV above VCM and gives no figure unless LP ends within 50 mV of VIN.
     - Project row tran_gain, run: within 0.01 dB. tests/test_tranread.py, run: a stuck output and a missing signal fail.
   * - 13
     - At 0.6 f0 and 0.8 Vpp, |VIN - LP| reaches 0.35 V, and DVCC1 must carry 31 uA in X, which a 40 uA class-A stage barely gives.
     - serious
     - Both pairs are degenerated equally (4.2 kOhm a side on 54 uA tails), and the X and Z stages run at 60 uA.
     - Project row thd_600k, run: -56.4 dBc at slow_hot, met. Row noise, run: met.

Second review
-------------

After the whole filter ran on transistors at the four locked corners on the schematic, the plan for the crossings, mismatch, layout and model was given to one reviewer who had no part in it, together with the specification, the circuit and its benches. Findings 1, 3 and 4 were confirmed by the reviewer's one-bench simulations on the schematic, which were not repeated here, and 2 and 5 by reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and whether run
   * - 1
     - ``signoff sim --at vdd=3.0`` keeps the corner's vcm of 1.8 V, so the input swings 1.4 to 2.2 V on a 3.0 V supply, and THD reads -71.5 dBc at a bias the product never sees. A row with ``at = {vdd = 3.6}`` has the same trap.
     - moderate
     - Every supply crossing also sets VCM to half its supply, and the crossing table records the VCM used.
     - Crossing table of ``make crossings``, run on the extracted layout with VCM given in every case. Row device_voltage sets vdd = 3.6 and vcm = 1.8 together, run.
   * - 2
     - A model fault that widens the Z stage of the shared DVCC moves the transistors and the block runs alike, so the model's f0 error stays near zero, and after layout a patch to the schematic alone moves no simulated figure.
     - serious
     - The model bench also prints the model's own f0 and Q as project rows. The fault patches the DVCC schematic and its layout script together and rebuilds the layout.
     - Fault tests/faults/z_stage_wide.patch in signoff/dibiq.toml, caught by row model_f0_own. Signoff run: the fault's model reads f0 = 1.411 MHz at fast_hot through a copy fit within its limit, and CI runs the fault at every corner.
   * - 3
     - At slow_cold THD goes -77.5, -64.5 and -51.4 dBc at 0.8, 1.0 and 1.2 Vpp as DVCC1's pair-A tail current falls to 0.97, 0.84 and 0.57 of its mid-swing value. A model with the pairs' transfer from one DC sweep would plot THD tens of dB better than the transistors above 0.8 Vpp.
     - serious
     - The model carries the tail current against the pairs' common mode, the cascode ranges and the class-A limits from block sweeps at the corner, and is compared with transistor transients where these act.
     - ``make sweeps`` of 2026-12-25, model against transistor transients. At slow_cold, 1.2 Vpp the model reads -53.8 dBc against -53.3 dBc. At tt 100 kHz it reads 0.8 dB less and at slow_hot 600 kHz 2.4 dB less distortion than the transistors, as the datasheet states.
   * - 4
     - With every X and Z stage device free of mismatch the offset sigma is still 9.7 mV (30 samples at tt). Reaching 5 mV by sizing alone needs several times the area on the X loop's high-impedance node.
     - moderate
     - The analysis is recorded as an attempt on the stretch row, and the X and Z stages are sized for matching only as far as phase margin and area allow. Offset trim is the way past it.
     - Design notes, Offset under mismatch and Offset by design (three attempts each). Stretch row offset_sigma, run: 8.1 mV from 30 samples on the extracted layout, 7.3 mV expected from DC sensitivities on the extracted layout (``make offset-budget``), missed and listed.
   * - 5
     - C1 and C2 as a 2 x 4 array of 57 um units with a ring of unit-size dummies need a 4 x 6 array of 83,000 um2, and the core exceeds 0.1 mm2 before routing.
     - moderate
     - One unit size for both, interleaved in two rows without dummy units. C1 has a fifth, smaller unit for what LP carries beyond BP.
     - Row core_area in signoff/dibiq_core.toml, run: 95,787 um2.


Third review
------------

After the brief was built (core drawn, every binding row met on the extracted layout, model and datasheet), the plan for the stretch rows and the f0 trim was given with the specification and the landed design to one reviewer who had no part in it. Findings 1 and 2 were confirmed by the reviewer's schematic runs, finding 3 by a deck of one switch, and finding 4 by reading. Findings 3 and 4 concern the f0 trim. Its strings, switches and level shifters are built; the trim register is not.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and whether run
   * - 1
     - Four times the gate area on the X and Z NMOS (24u/8u) cut the X loop's unity gain at slow_hot from 22.8 to 10.9 MHz and put f0 at 1.391 MHz and Q at 0.744 at fast_hot. Four times the mirror area put pm_x2 at 50.5 deg at slow_hot.
     - serious
     - No gate area is added on n1 or nd for noise or matching. rppd source resistors under the mirror, the X and Z NMOS and the PMOS loads cut their noise and threshold mismatch instead, and every step was checked on the margins, zphase and f0 at fast_hot.
     - Design notes, Noise at slow_hot by source degeneration (five attempts, each with its margin, zphase and fast_hot f0, schematic). Rows pm_x1 to pm_x4, zphase_1 to zphase_4 and lp_f0, run: at least 56.1 deg, within 0.47 deg, 1.220 MHz at fast_hot.
   * - 2
     - The 110 uV noise budget rested on a degeneration noise cut with no lever behind it, and the supply table no longer matched the built currents.
     - serious
     - The noise budget is the stretch row itself, with the class-A floor (a stage's noise conductance at least its current over the headroom given to its degeneration) as the analysis behind any decision that it is out of reach. The supply was held at 0.95 mA.
     - Stretch row noise_120, run: 117.7 uV at slow_hot, met. The floor analysis is in the Design notes (near 115 uV at slow_hot for this architecture at 0.95 mA). Row idd, run: 0.936 mA.
   * - 3
     - Tap switches at 1 % of R at slow_hot need 77 to 97 um of gate each, more area than the resistor row has.
     - serious
     - The switch on-resistance may be 2 % of R, and switches and level shifters may sit under the C1 and C2 arrays.
     - Each switch is a 40u/0.45u sg13_hv NMOS with its body on VSS, 171.6 Ohm (1.9 % of R) at slow_hot (Design notes, Trim ladder and tap switch, block bench run). Strings, switches and shifters lie inside the filter's outline, and row core_area reads 95,787 um2 in ``signoff run signoff/dibiq_core.toml``, run. The trim search rows (trimmed_f0, trimmed_q, the code margin and the steps) hold at the four corners in ``signoff run signoff/dibiq.toml``, run.
   * - 4
     - With VDD up and the trim logic's supply absent or before its reset, a latch-type level shifter may leave every tap of R2 and R3 open, and BP and LP run to a rail.
     - serious
     - The reset code's tap line is active low, so its tap is closed whenever the logic supply is absent or the register is in reset, and every other line is open.
     - Covered for the shifters: the startup bench runs the whole extracted core with dvdd arriving 20 us after VDD and every tap line low, and row startup_dvdd holds LP within 50 mV of VIN from 50 to 60 us at the four corners, run. The block bench shift_power_up checks the outputs from VDD at 2.5 V and after dvdd is lost (Design notes, Tap-line level shifter, run on the schematic). Not covered yet: the register's part (every flip-flop state decoded to a closed tap, rst_n), which is not built and stands in signoff/pending.

Findings on the drawn core and the model
----------------------------------------

Runs on the first drawn core at tt (extracted layout, 2026-12-25) and of the first model showed the following faults. They were fixed in the redrawn DVCC and core and in the model's fit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and whether run
   * - 1
     - The pairs' degeneration strips had no end dummies, and both outer strips fed n1, so an edge error of 1 % on them moved LP by +10.5 mV in all four DVCCs alike.
     - moderate
     - Each pair's strips are drawn as two halves in one row, mirrored about its centre between dummy strips, so a linear gradient cancels.
     - layout/dvcc.py, LVS match in ``signoff run signoff/dibiq_core.toml``. No gradient was simulated, because the PDK's models carry none.
   * - 2
     - Metal4 of the core crossed matched gates in three DVCCs and not in the fourth (the VSS sheet's drops and the bias lines).
     - moderate
     - The VSS sheet drops on the boundaries between DVCC slots, and the bias lines come down past the right end of the DVCC row.
     - tools/rules.py checks that no metal above Metal1 of the core's own crosses a gate or an rppd body of a placed DVCC, in ``make rules`` and CI, run: none. tests/test_rules.py draws a crossing case and a clear case of each.
   * - 3
     - The four-finger groups md|vss|mo|vss|md and nx|vss|nz|vss|nx gave m1 and xnx both diffusion-edge fingers and m2 and xnz none, and 0.1 % of i(Z)/i(X) moves LP by 2.5 mV.
     - moderate
     - The mirror, the X and Z stages and their cascodes are drawn ABBA from one- or two-finger units with a dummy at each row end, so each device of a pair has the same edge fingers.
     - layout/dvcc.py, LVS match. The layout-dependent effect is not in the PDK's models, so no run measures it.
   * - 4
     - The VCM port sat 300 um from the resistor row on 0.8 um Metal3 (about 33 Ohm shared by every resistor), X and XS were joined in the channel rather than at the resistor, and the resistor ends had single-cut via stacks.
     - minor
     - The VCM port is a Metal3 bus across the VCM ends of R1 to R5, X and XS run apart to the signal end of each resistor, and each resistor end has a two by two via stack.
     - LVS match and zero DRC errors in ``signoff run signoff/dibiq_core.toml``, run. The extraction is capacitance only, so the wire resistance is not simulated.
   * - 5
     - The model read 13 to 25 dB less distortion than the transistors, nearly all HD2, because its pairs were odd and its Z copy linear.
     - moderate
     - The model carries the pair gain against common mode, the Z copy's loss against its output voltage and current and the X error's curvature, each fitted from block runs of the extracted DVCC.
     - Project row model_thd, run: the model's THD at 100 kHz and 0.8 Vpp within 0.13 to 1.24 dB of the transistors' at the four corners, HD2 and HD3 each within 2 dB. ``make sweeps`` of 2026-12-25: within 0.8 dB at tt and 0.5 dB at slow_cold and 1.2 Vpp. At slow_hot and 600 kHz the model reads 2.4 dB less THD (3.4 dB less HD2), as the datasheet states.

Review of the landed work
-------------------------

The landed work (core drawn, every binding row met on the extracted layout) was reviewed by reading the netlists, benches, layout scripts and a GDS build. The runs named below are ``signoff run signoff/dibiq.toml`` and ``signoff run signoff/dibiq_core.toml`` of 2026-12-25 after the fixes. Findings 7 to 9 came from a later review that also ran copies of the CI's decks with IREF and VCM moved and timed the signoff run. Findings 10 and 11 came from runs made while the trim was built into the core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and whether run
   * - 1
     - The copy fit's limit had been raised from 8 to 40 times its tolerance so that the planted z_stage_wide fault still gave a model. Sound corners missed by 2.4 to 4.5 and the fault by 12 to 31 (its runs in the signoff run before the fix), so a copy fit 9 times worse than any sound corner's would have reached the THD sweeps unseen.
     - moderate
     - The fault's miss came from the copy's own curve in the X current, which a cubic could not follow at the middle of each sweep, and not from its loss. The fit now takes that curve to fifth order, the model carries it beyond beta (zc2 to zc5), and the limit is 8 again.
     - Signoff run: the copy fit misses by 2.3 to 4.5 at the four corners and by 3.3 to 5.7 with the fault, whose model f0 of 1.411 MHz at fast_hot fails row model_f0_own. tests/test_dvcc_params.py returns the curve and the loss from synthetic runs, for a Z stage 0.9 and 1.1 times as wide too, and checks that every card parameter is declared in the model.
   * - 2
     - The rule against metal over a placed DVCC covered its gates alone, while the rppd source resistors of the stages and the pairs' degeneration carry 32 % of the offset variance on the extracted layout (Design notes, Offset by design).
     - moderate
     - tools/rules.py guards the rppd bodies (PolyRes) of each placed DVCC as it guards the gates.
     - ``make rules`` and CI, run: no crossing in the core. tests/test_rules.py draws two bodies, one crossed by the parent's Metal4 and one clear, and a body crossed by another child's Metal5.
   * - 3
     - C1's fifth unit, 21.3 um square, gave 0.68 pF for the 1 pF of the LP load, and BP's total was about 0.24 pF short of LP's, so Q read 0.702 to 0.704 at every corner.
     - minor
     - The unit is sized from the node totals of the extracted core: LP's 1 pF load and 180 fF of wiring against BP's 194 fF of wiring, 50 fF pin load and third Y input, 0.92 pF (21.3 um by 28.8 um).
     - Row q, signoff run: 0.7072 at tt, 0.706 to 0.709 over the four corners.
   * - 4
     - The pair fit read the pair currents across one 16.3 um strip, while the drawn degeneration is two 8.15 um strips in series, about 70 Ohm (1.6 %) more.
     - minor
     - benches/model/dvcc_pairs.sp draws its reference as two 8.15 um strips in series.
     - Model bench of the signoff run at tt: the fit's saturation current is 54.0 uA, 1.6 % above the 53.2 uA that the sweep reads across the degeneration at zero difference (55.0 against 54.0 uA before).
   * - 5
     - The design notes gave the first drawn circuit's area, supply current and noise in the present tense.
     - minor
     - Each such figure is now from the present runs or marked as the first drawn circuit's.
     - Design notes, Area and Figures away from the plan's budgets.
   * - 6
     - The README, the datasheet and this review carried a placeholder where the expected offset sigma of the extracted layout belongs.
     - minor
     - ``make offset-budget`` was run on the extracted layout: 7.25 mV expected at tt.
     - README, datasheet and finding 4 of the second table give the figure with its run.
   * - 7
     - ``signoff run signoff/dibiq.toml`` took 5,973 s of CPU, about 55 minutes on two cores before the trim and its logic add their benches. The function transient alone took 1,246 s with a 2 ns step over 50 us.
     - moderate
     - Transient steps and lengths cut to what each figure needs, each deck run before and after at tt.
     - ``time signoff run signoff/dibiq.toml`` after the change, run: 3,267 s of CPU (user 3,236 s, sys 31 s) with the window rows below, and 503 s on 8 cores. Under ``taskset -c 0,1`` an earlier run of the same rows took 1,799 s (Design notes, Testbench CPU time). The figures before and after each change are in the Design notes, Testbench CPU time.
   * - 8
     - The rppd strips on the iref node print thousands of r3_cmc vmax warnings during dynamic gmin stepping of the operating point at three corners.
     - minor
     - None in the decks. A nodeset on the core's pins and bias lines removes the warnings but not the gmin stepping, and the nets that would end it are named differently in the schematic and the extracted core.
     - Design notes, Operating point of the core, runs of the thd deck's operating point at slow_cold with four nodesets.
   * - 9
     - The rows hold only in a narrow window of IREF (about 8.7 to 11.8 uA for thd_600k), and the datasheet gave no range for IREF or VCM.
     - moderate
     - The datasheet gives IREF 9 to 11 uA and VCM within 50 mV of VDD/2. The THD rows at 100 kHz and 600 kHz and the margins of DVCC1 at its largest X current are project rows at each end, judged where each end binds. The window was not centred.
     - The commands of ``make window`` at the four corners, run, and the twelve window rows of the signoff run, met. The least margin is -51.4 dBc at 600 kHz, IREF 9 uA, slow_cold.
   * - 10
     - The 64 tap switches and 32 shifters raised the cost of every bench of the core. A 5 us transient of the schematic at tt took 3.0 s of CPU before the trim and 33 s with strings, switches and the first shifters. Magic writes one device for each finger, so the extracted filter held 1,054 MOS for 154 devices and each 40 um switch was eight.
     - moderate
     - The benches of the filter's own rows run dibiq_filter with the tap-switch gates held at the shifters' output levels of the reset code, and the whole core runs where the trim circuits act (core_ac, startup, power_down, device_voltage). tools/merge_fingers.py merges Magic's fingers into the schematic's form, and signoff/dibiq.toml simulates those netlists.
     - Design notes, Cost of the tap switches and shifters in simulation: the ac bench at tt took 3.3 s merged against 13.2 s, with f0 and Q equal to 1e-5. tests/test_merge_fingers.py, run. The CPU of the signoff runs is in the Design notes, Testbench CPU time.
   * - 11
     - On the supply ramp the shifters' cascode bias vb rises above VCM, because its reference starts only once VCM exceeds a pmos threshold and its sink is weaker than the coupling of the row's 64 cascode gates. The reset tap then stays open until about 2 us after the end of the 10 us ramp at tt, and LP settles 4.4 us (tt) to 10.8 us (slow_cold) after VDD reaches 90 %, against 1.3 us before the shifters.
     - moderate
     - Not fixed. A stronger sink did not hold vb below VCM and made the tt deck stop with "timestep too small"; it was taken back.
     - Design notes, Reset tap late on the supply ramp, run at tt. Rows startup and startup_dvdd, met at every corner.

   * - 12
     - In the closed filter the damping loop cut the X-loop margins of DVCC2 and DVCC4 below 50 deg.
     - moderate
     - 40 kOhm in series with the X caps of DVCC2 to DVCC4.
     - Rows pm_x1 to pm_x4, in-filter stab bench, run.
