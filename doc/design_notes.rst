Design notes
============

Each entry is a failure met while the circuit was designed, with its cause and fix. Figures come from ``signoff sim signoff/dibiq.toml BENCH --corner CORNER`` runs on the schematic on 2026-12-24 unless another run is named.

Bias block stuck at zero current at slow_cold
---------------------------------------------

The first bias block made vbnc from a PMOS branch mirrored off vbp, while the vbp diode was fed by an NMOS sink whose cascode sat on vbnc. That is a loop with a stable zero-current state. At tt the operating point found the live state, but at slow_cold every gmin and source stepping failed, the transient operating point settled at vbnc = 0.06 V and vbp = 2.99 V, and the ac bench read no pole at all.

Fix: IREF now flows through a 62 kOhm rppd into the reference diode, and vbnc is taken from the top of that resistor, the iref node, through an rppd of its own (5.2 kOhm), which carries no current and keeps the line's decoupling off the reference node. With the degenerated stages the resistor became 74 kOhm. Every line is set by IREF alone, so the block has no loop. The ac bench at slow_cold then read f0 = 0.857 MHz and Q = 0.709.

Distortion at 0.6 f0 from the 40 uA output stages
-------------------------------------------------

With 40 uA X and Z stages the thd600k bench read -49.6 dBc at tt, above the -50 dBc of the project row. A DC sweep of one DVCC with R1 showed that X could source only 38 uA, and at 0.35 V of Y1 - Y2 DVCC1 must source 31 uA, so the NMOS common-source device was close to cut-off and the loop gain fell on one half of the wave. The pairs were still far from full steering with their 5.7 kOhm of degeneration.

Fix: the X and Z stages run at 60 uA. The NMOS devices went from 8/2 um to 12/4 um and the mirror from 8/2 um to 8/4 um, so their gm and flicker stay about where they were. The thd600k bench then read -54.8 dBc at tt, and the noise bench 138.6 uV instead of 156.0 uV.

Output devices in triode after the current increase
---------------------------------------------------

At 60 uA the 12/4 um NMOS needs about 0.4 V of drain voltage, but the cascode on vbnc held its drain at 0.40 V at tt. Fix: the vbnc resistor went from 37 kOhm to 62 kOhm, which raised vbnc from 1.42 V to 1.67 V at tt and the drain node to 0.60 V. The X swing down to 1.05 V is kept, because the cascode needs only its own saturation voltage above that node.

Phase of i(Z) over v(Y) and the X-loop margin
---------------------------------------------

After the current increase, zphase read -0.94 deg for DVCC2 to DVCC4 (7.96 kOhm) and -0.24 deg for DVCC1 (11.25 kOhm) at tt. The lag of the X loop (about f0 over its 26 MHz unity gain) was larger than the lead of the capacitive X current that Z copies. One X-node capacitor inside the DVCC cannot null both, because the lead grows with R. The fix was made in the core with a cap_cmim on each X node. Three attempts are recorded below.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - zphase_2 over the corners
     - pm_x2, least
   * - 1
     - 210 fF on x2 to x4, 60 fF on x1, nulling resistor 5.2 kOhm
     - -0.34 deg at tt, PM fell to 54.8 deg at tt
     - 54.8 deg (tt)
   * - 2
     - nulling resistor 18 kOhm, same caps
     - +0.06 to -0.89 deg
     - 63.8 deg (fast_hot)
   * - 3
     - 350 fF on x2 to x4
     - +0.57 (slow_cold) to -0.54 deg (fast_hot)
     - 59.1 deg (fast_hot)
   * - 3a
     - as 3 with the Miller capacitor cut from 216 fF to 150 fF
     - +0.60 to -0.45 deg
     - 51.2 deg (slow_cold), reverted

The 18 kOhm nulling resistor puts a left-half-plane zero near the second pole and added 12 to 15 deg of margin at tt. The spread of 1.1 deg across the corners comes from the unity gain of the X loop, which moves from 22 MHz (fast_hot) to 31 MHz (slow_cold), and it is wider than the +/-0.5 deg band. Attempt 3 was kept and rows zphase_2 to zphase_4 stayed pending, with Q between 0.703 and 0.708 at every corner. With the degenerated stages the X loop's unity gain moves much less over the corners (19.4 to 21.4 MHz on the schematic), and with the compensation split into Miller and shunt caps (Lead of the copied Miller current, below) the rows were met on the extracted layout: +0.46 to -0.47 deg over the four corners, with Q between 0.702 and 0.704 (``signoff run signoff/dibiq.toml`` of 2026-12-25).

Offset under mismatch
---------------------

The LP offset sigma (30 samples at tt, stretch limit 5 mV) was 15.0 mV as first drawn up. With every X and Z stage device free of mismatch the sigma is still 9.7 mV, a run of the second design review (finding 4) that was not repeated here. The pairs give about 2.0 mV and the mirror about 2.8 mV of each DVCC's offset, and each DVCC's offset reaches LP with an rss weight of about 2.45. Sizing alone can't reach 5 mV without several times the area on the X loop's high-impedance node, so the X and Z stages were sized for matching only as far as phase margin and area allow.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - offset sigma
     - cost
   * - 1
     - as first drawn up (PMOS loads 36 um / 2 um, NMOS sinks 12 um / 4 um)
     - 15.0 mV
     -
   * - 2
     - NMOS sinks 18 um / 6 um
     - 11.4 mV
     - X-loop unity gain 26.8 to 18 MHz at tt, zphase -0.81 deg at tt and -1.74 deg at fast_hot; with the Miller cap cut to 150 fF the margin fell to 52.7 deg at slow_cold. Reverted.
   * - 3
     - PMOS loads 72 um / 4 um (288 um2), bias diode 12 um / 4 um to keep the ratio of 6
     - 13.9 mV
     - none seen: margins, zphase and f0 unchanged, noise at slow_hot 161.6 to 156.0 uV. Kept.

The figures are from ``signoff sim signoff/dibiq.toml offset --corner tt`` on the schematic. The stretch row stays unmet at 13.9 mV, and offset trim is the way past it.

Loop probe in the closed filter
-------------------------------

A first stab bench opened each X loop with a Tian probe inside the whole filter. Below about 10 MHz the return ratio there includes the outer filter loop through the integrators, and it read -37 dB at 10 kHz for DVCC1, so no phase margin of the X loop could be read. The stab bench then placed each DVCC with the X resistor, X cap and Z load of its place, held its Y inputs at VCM and held the integrating Z nodes at VCM for DC only, through an inductor that is open at every swept frequency. That opens the damping loop, and the bench now probes inside the filter again (X-loop margin in the closed filter, below).

X-node capacitance of the drawn core
------------------------------------

The first extraction of the drawn core put about 50 fF on each X node inside the DVCC (41 fF on x and 9 fF on xs) and 22 to 38 fF of core wiring on top of it, against the 10 fF wire load that the schematic had assumed. The X-node caps were still sized for 10 fF, so the lead of the copied X current grew, and zphase_1 read +0.620 deg at slow_cold and zphase_2 +0.748 deg (``signoff run signoff/dibiq.toml`` on the extracted layout, first run of 2026-12-24). Row zphase_1, met on the schematic, was then missed.

Fix: the X-node caps are sized with the extracted wiring included. The cap of X1 went from 6.3 um to 3 um a side, and those of X2 to X4 from 15.3 um to 14.5 um, which centres each row's spread on zero. zphase_1 then read +0.391 to -0.398 deg, and zphase_2 to zphase_4 +0.622 to -0.625 deg, which stay pending. The stab and zphase benches then carried the core wiring outside the DVCC as cparasitic loads, read from the extraction of ``signoff run signoff/dibiq_core.toml`` (22, 38, 38 and 26 fF on X1 to X4 for the first core). The redrawn core runs X and XS apart to each resistor, and its extraction of 2026-12-25 gave 21, 51, 42 and 30 fF, with 28 fF on x and 13 fF on xs inside the DVCC. The benches, the model's block runs and the X caps (15.6 um on X2 to X4) were re-taken from it.

DRC of the first core layout
----------------------------

The first drawn core passed LVS but failed the PDK's DRC deck in ``signoff run signoff/dibiq_core.toml`` with 29 errors. The one-column via stacks from the resistor heads to metal4 left their metal2 and metal3 pads under the minimum area of 0.144 um2 (M2.d, M3.d, 14 each), and the top-plate tab of the X2 cap came within 1.64 um of the TopMetal1 plate of the 1 pF unit (TM1.b). Fix: each such stack gets 0.6 x 0.8 um pads on metal2 and metal3, and the 1 pF unit moved 1.2 um to the left. The next run found zero errors.

Rows moved by the layout
------------------------

Against ``signoff sim ... --schematic`` runs of the same circuit, one row moved by more than a third of its margin. zphase_1 went from -0.089 to +0.065 deg at tt, +0.190 to +0.391 deg at slow_cold and -0.495 to -0.398 deg at fast_hot. The schematic DVCC has no X-node wiring, while the extracted DVCC carries 50 fF there, and with R1 of 11.25 kOhm that is about 0.2 deg of lead at 1 MHz. Every other row moved by less than a third of its margin. The largest moves were thd_600k at slow_hot (-53.1 to -52.2 dBc), atten_10m at fast_hot (35.3 to 34.5 dB) and pm_x2 at tt (61.2 to 60.2 deg).

The offset sigma fell from 13.9 mV on the schematic to 8.1 mV on the extracted layout (30 samples at tt). The drawn DVCC splits the pairs, the mirror and the X and Z stages into units, and each unit of the extracted netlist draws its mismatch on its own, while a schematic device with many fingers takes one draw. Which of the two the PDK's statistical model means for a device of many fingers was not analysed further.

Pair-source well capacitance
----------------------------

Magic's extraction for the PDK gives no n-well junction capacitance, and each pair half sits in its own n-well on its source. The stab bench was run once on the schematic with 40 fF from each of sa1, sa2, sb1 and sb2 to VSS in a scratch copy of the DVCC (``signoff sim signoff/dibiq.toml stab --schematic`` at the four corners, 2026-12-24, with the first X caps and the X wiring of the first extraction). The X-loop margins pm_x1 to pm_x4 rose by 0.4 to 1.2 deg, and pm_xpeak_source fell by 0.3 to 0.45 deg, the largest fall at fast_hot (69.2 to 68.7 deg). Every margin stays above 58 deg, so the wells were left out of the benches.

Operating point of the extracted core
-------------------------------------

The bias block folds its long rppd resistors into strips of up to 20 um. At the junctions of those strips ngspice reports a singular matrix at the first step of every operating point (for example "check node xbias.net_66_08_21" in the stab bench of 2026-12-25), then finds the point by dynamic gmin stepping. With the redrawn core that took about 26 s for each operating point at tt and several minutes at slow_cold, so the stab bench, which solves twelve, ran 6 min at tt and about 96 min at slow_cold, past signoff's 30 min time-out. Fix: the options of signoff/dibiq.toml add rshunt = 1e12, 1 pS from every node to ground, which is 0.003 % of the Z output conductance. The stab bench then ran in 57 s at tt and 67 s at slow_cold, the ac bench with its 30 samples in 37 s instead of 134 s, and every figure of those runs was unchanged to the printed digits (f0 1.0024 MHz, Q 0.70288 and pm_x2 58.2 deg at tt). The LP gain at 10 kHz moved by 1.4 udB. In the first extracted run of 2026-12-24 the operating points of the ac, noise and thd benches were reached only through the transient fallback. No run.log of the ``signoff run signoff/dibiq.toml`` of 2026-12-25 shows a fallback, while 98 operating points there still needed gmin stepping. Every DC figure of the project comes from a transient.

Area
----

The DVCC is 9,400 um2, a 100 um slot of the core's row, against the 4,000 um2 of a DVCC in the plan's budget (``signoff run signoff/dibiq_core.toml`` of 2026-12-25). Its PMOS X and Z loads carry 288 um2 each for matching, each pair half sits in its own n-well, and the HV devices need wider spacing. The core is 95,787 um2, under the 0.1 mm2 of its row, because the capacitor array has no dummy units and the X caps, resistors and bias block share the space beside it. The first drawn circuit was 8,670 um2 a DVCC and 91,648 um2 in all (the same command, 2026-12-24).

Figures away from the plan's budgets
------------------------------------

- The supply current is 0.936 mA at tt against the 600 uA budget (limit 1 mA), because the X and Z stages carry 60 uA instead of 40 uA and the tails 54 uA instead of 40 uA (``signoff run signoff/dibiq.toml`` of 2026-12-25). The first drawn circuit drew 0.82 mA.
- The LP noise is 117.7 uV at slow_hot against the 120 uV budget (limit 200 uV), in the same run. The first drawn circuit read 156.0 uV, and the steps that brought it down are in Noise at slow_hot by source degeneration. Source degeneration of the pairs (gm Rs of about 1.1) roughly doubles the mirror noise referred to the inputs, and it was kept for the linear range.
- The bias lines differ from the plan. The plan names vbn, vbnc, vbp and vbpc, but the DVCC has no NMOS current source, since its tails are PMOS. The tail gate line is vbt instead of vbn.

Model filter settled with LP at VSS
-----------------------------------

The first Verilog-A model had an ideal integrator in its X loop and cut the Z current to zero near either rail. In a first KHN deck of four models with ideal R and C (2026-12-25, outside signoff) the operating point failed every stepping and settled with LP and BP at 0 V and HP at 2.92 V. At VSS the Z stage of DVCC3 could neither source nor sink, so nothing lifted LP. Fix: Z now loses only its sink current near VSS and only its source current near VDD, as a class-A stage does, and the X loop has a finite DC gain of 1e4. The same deck then settled at VCM and read f0 = 0.978 MHz with the default parameters.

Pair fit in deep triode
-----------------------

The pair sweep, once extended to 1.1 V above VCM at tt, reached a common mode where the tail runs in deep triode (2.1 uA at zero difference) and the pair current grows with the difference instead of saturating. The tanh fit of that common mode failed at the edge of its search range. Fix: tools/dvcc_params.py leaves out each common mode whose tail current at zero difference is below a quarter of the largest, and keeps the tail current of every common mode in its record.

Model gain taken twice through the X load
-----------------------------------------

The first fit of the Verilog-A model took the Y gains from v(X)/v(Y) of each DVCC with the resistor of its place, and the model then applied its own X output resistance on top of them. The loaded gain already holds the drop across that resistance (46 Ohm at tt, 63 Ohm at fast_hot, against 7.2 to 11.3 kOhm), so the model's f0 read 1.2 to 1.5 % low at slow_hot and fast_hot (``signoff sim signoff/dibiq.toml model``, 2026-12-25, on the extracted layout). Fix: tools/dvcc_params.py returns each gain to no load with the resistance that the place's load current and X voltage give at 10 kHz. The model's f0 at fast_hot then read 0.24 % from the transistors, and its Q 0.38 %.

Model distortion at slow_cold from the pair fit
-----------------------------------------------

The first large-signal fit gave each pair i = It tanh(vd / Vs) with Vs = Rdeg It + Vdeg, the tail current It against the pairs' common mode as a tanh knee. The fitted Rdeg came out negative and was held at zero, so the model's pair gain fell in step with the tail, and the soft knee of the fit took 4 % off the tail at 0.4 V above VCM, where the block run shows 2 %. At slow_cold the model read -57.9 dBc at 100 kHz and 0.8 Vpp against -77.5 dBc on the transistors, and -45.7 dBc at 1.2 Vpp against -51.5 dBc (``make sweeps``, 2026-12-25, on the first model). Fix: the small-signal gain and the saturation current of the pair are fitted apart, each against common mode with a knee whose sharpness is fitted too. The model then read -74.2, -62.6 and -50.1 dBc at 0.8, 1.0 and 1.2 Vpp at slow_cold (one model run at each amplitude on the fit of that corner), and its f0 stayed within 0.26 % of the transistors at the four corners.

Z copy fit bent by the ends of its sweep
----------------------------------------

The first fit of the Z copy's even-order terms took the current a class-A stage loses at its output as one cubic in its output voltage and current, over the whole block run (plus and minus 40 uA out of X, Z and X each moved 0.6 V about VCM). The loss grows steeply where the stage sinks 40 uA with its output 0.6 V below VCM, and the cubic bent its middle to follow. It missed the block runs by 16 to 25 % of the loss at tt, slow_cold and slow_hot, and on the path of DVCC3 at 100 kHz (5 uA out of X, 0.4 V on Z) it gave 6.8 dB more second harmonic in i(Z) than the block run at tt (tools/dvcc_params.py on the block runs of benches/model/dvcc_copy.sp at each corner, 2026-12-25). Fix: the loss is split into a sink side, a polynomial in the output voltage scaled by exp(zi1 i + zi2 i^2), and a source side that does not depend on the current. The block run at tt factors this way (singular values of 1127, 12 and 0.35 nA). The fit then misses by 1.7 to 3.9 %, and the second harmonic on DVCC3's path is within 0.8 dB of the block runs at every corner.

Pair gain against common mode fitted in stages
----------------------------------------------

The pair gain that the tanh fit of the pair sweep gives moves by 0.04 % at 0.4 V above VCM at tt, while the gain of the whole DVCC falls by 0.13 % there, and at slow_hot by 0.40 % at 0.4 V below VCM. The model's gain shape is therefore taken from the DVCC's own gain (benches/model/dvcc_gain.sp). A first fit took the knee from the common modes more than 0.45 V above VCM and a cubic from those inside. At slow_cold the knee starts inside that window, and the fit missed the gain sweep by 0.28 % at 0.35 V above VCM, about as much as the gain falls there (tools/dvcc_params.py on the block runs of 2026-12-25). Fix: the cubic and both knees are fitted together, each common mode to within 2e-5 plus 3 % of its log gain. The fit then misses by less than 0.01 % within 0.3 V of VCM and by 0.06 % at 0.4 V above it at slow_cold, and the second and third harmonics that DVCC1's gain makes at 0.8 Vpp, read from the gain sweep and from the fit along the filter's path, agree within 0.5 dB at every corner.

Expected offset from DC sensitivities
-------------------------------------

A sigma from the 30 mismatch samples of the offset_sigma row carries about 13 % of its own error. ``make offset-budget`` runs tools/offset_budget.py as the command bench of sweeps/dibiq_offset.toml at tt, on the extracted layout and on the schematic, and writes the expected sigma with the share of every device, role and DVCC to build/offset/. The circuit is benches/budget/offset_op.sp, the settled state of the offset bench.

Every PSP MOS and r3_cmc resistor of the simulated netlist is perturbed alone, so each extracted finger and resistor strip counts with its own area, as in the kit's samples. ``alter`` raises a MOS's delvto by 1 mV, its factuo by 1 %, and its l and w by one kit sigma. For a resistor it sets the r3_cmc switch sw_mman, with nsmm_rsh chosen for 1 % more sheet resistance, then nsmm_w and nsmm_l at one sigma. Each step is its own operating point at reltol 1e-7, started from node sets of the first. Every altered parameter is read back, the first point must return after the last step, and a stepping failure, transient fallback or ngspice error fails the run.

Each drawn device takes the role of the schematic device whose nets it shares, so that the variance can be summed by role and by DVCC, and the run fails when devices without a role carry more than 1 % of it. The extraction leaves some nets without a label, such as the source and drain of the Z load in two of the four DVCCs. A net of that kind stands for the schematic nets that the MOS on it allow, and a resistor strip that ends there takes its role from them. The first run on the redrawn core stopped at the 1 % limit because those strips had no role (2.9 % of the variance), and the rerun named every device.

The sigmas are read from the kit at run time: delvto_mm, factuo_mm, dl_mm and dw_mm from sg13g2_moshv_mismatch.lib, with the 1/sqrt(m l w) law checked in sg13g2_moshv_mod_mismatch.lib, and smm_rsh, smm_w and smm_l of res_rppd from resistors_mod_mismatch.lib. Each change of v(lp) - v(vin) times its sigma is a contribution, and the expected sigma is the root sum of squares of all of them. offset_pelgrom_mv keeps delvto, factuo and sheet resistance alone.

The sum is first order and takes the draws as independent, as the kit makes them. It leaves out capacitor mismatch, which has no DC effect, and the common shift of the resistor draws (nsmm is drawn about 1), which moves the offset by less than 1 uV. The schematic draws dl and dw once for a device of several fingers, the layout once for each finger, so the schematic's geometry part is larger. On five mismatch samples of each view at tt, each device's sensitivity times its drawn deviation (from the listing of the sample) summed to the sample's DC offset within 0.2 mV, for offsets of 5 to 22 mV.

For the circuit before the degeneration described below, the expected sigma at tt on 2026-12-25 was 10.25 mV on the extracted layout (9.81 mV from delvto, factuo and sheet resistance) and 11.09 mV on the schematic. The 30-sample figures of 8.1 mV and 13.9 mV lie 21 % below and 25 % above, on opposite sides, about 1.6 and 1.9 times the error of a 30-sample sigma. On the extracted layout the X and Z NMOS carry 34 % of the variance, the mirror 29 %, the pairs 28 %, the degeneration resistors 4 % and the PMOS loads 4 %.

Noise at slow_hot by source degeneration
----------------------------------------

The first drawn circuit read 155.4 uV at slow_hot on the extracted layout against the 120 uV stretch row. Per device at slow_hot (``noise v(lp) vsrc dec 50 1k 1meg 1`` and ``print all``, schematic) the X and Z NMOS, the mirror and the PMOS loads each gave 4,700 to 5,800 uV^2, the pairs 4,100 and their degeneration 2,900. Gate area on the mirror or on the X and Z NMOS sits on nd and n1, the X loop's inner nodes, so each step below adds resistance in a source instead and keeps the gate area on those nodes. Every attempt was run with ``signoff sim signoff/dibiq.toml ac noise stab zphase thd thd600k supply --schematic --samples 0`` at the four corners on 2026-12-25. zphase_2 stands for zphase_2 to zphase_4, which move together.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - noise slow_hot, tt (uV)
     - least PM (deg)
     - zphase_2 (deg)
     - f0 fast_hot (MHz)
     - idd (mA)
   * - 0
     - as drawn first
     - 156.2, 134.1
     - 59.3
     - +0.54 to -0.57
     - 1.246
     - 0.822
   * - 1
     - mirror (16u/2u, 7.4 kOhm) and X and Z NMOS (24u/2u, 4.7 kOhm) degenerated at the same gate area, vbnc 0.08 V higher, NMOS cascodes twice as wide
     - 140.4, 118.7
     - 59.6
     - +0.42 to -0.40
     - 1.235
     - not run
   * - 2
     - PMOS loads 96u/3u over 4.5 kOhm, the bias diode degenerated six times as much, PMOS cascodes twice as wide, vbpc 0.2 V lower
     - 131.9, 111.0
     - 59.4
     - +0.44 to -0.39
     - 1.235
     - 0.823
   * - 3
     - pairs twice as wide (80u/0.5u), Miller cap 253 fF, nulling resistor 22 kOhm
     - 123.6, 104.0
     - 61.1
     - +0.60 to -0.26
     - 1.231
     - not run
   * - 4
     - tails from 40 to 54 uA with their degeneration cut to 4.2 kOhm (same drop), Miller cap 338 fF
     - 116.8, 98.5
     - 62.9
     - +1.31 to +0.35
     - 1.205
     - 0.933
   * - 5
     - as 4 with the compensation split into Miller and shunt caps, mirror degeneration cut to 4.2 kOhm with 23u/2.8u devices and wide cascodes (see the two notes below), X caps re-taken
     - 117.9, 99.4
     - 55.4
     - +0.40 to -0.40
     - 1.236
     - 0.934

Attempt 5 is the circuit as built. Two other steps were tried and dropped. PMOS loads at a quarter of their W/L with the same area (36u/8u) need about 0.95 V across them at 105 C, and the cascode leaves 0.5 V at VDD = 3.0 V, so the loads ran in triode and the stage current fell to 52 uA at slow_hot. Twice the gate area on the X and Z NMOS (34u/2.8u) with their degeneration gave 129.0 uV, but the X loop's unity gain fell to 15.6 MHz and zphase_2 to -1.15 deg at fast_hot.

A class-A stage has a noise floor. Four devices put their current noise into each Z node: the X and Z NMOS and the X and Z PMOS loads, because the X loop copies the X stage's noise onto Z. A degenerated current source with V_h across device and resistor has a noise conductance of at least about I / V_h, the value of a bare resistor that takes all of V_h. At 60 uA and VDD = 3.0 V, with X between 1.05 and 1.95 V and a cascode in saturation on each side, V_h is about 0.75 V, so the floor is 80 uS per device. As built each device gives about 95 uS (gm Rs of 1.3, 5.2 kOhm at the wcs resistor corner), and the four output stages together give 4,700 uV^2 of thermal noise at slow_hot, against 4,000 uV^2 at the floor. The pair section (pairs, their degeneration and the mirror) gives 6,600 uV^2. Its noise resistance falls only with the tail current at a fixed linear range (tail current times degeneration), and the tails are at the 0.95 mA budget. R1 to R5 give 1,300 uV^2 at this impedance level. The floor of this architecture at 0.95 mA is therefore near 115 uV at slow_hot, so noise_120 is met with little left to gain.

Lead of the copied Miller current
---------------------------------

With the tails at 54 uA (attempt 4 above) zphase_1 read +1.30 deg at slow_cold with no X cap on X1 (schematic). Z copies the current of the X device, which includes the Miller current. Relative to the current in R, that current leads by about w Cc (R + 1/gm2), where gm2 is the degenerated stage's transconductance, so the lead grows with R and with the degeneration. The X-loop lag falls as the pairs' gm rises, so the two no longer cancelled, and DVCC1 with the largest R (11.25 kOhm) had a lead that no X cap can take back. Fix: part of the compensation is a shunt cap from n1 to VSS (294 fF), which adds lag and no copied current, with a 216 fF Miller cap and a 41 kOhm nulling resistor. DVCC1 is then centred with its 13.5 fF X cap, and DVCC2 to DVCC4 take the lead they lack from a 347 fF X cap. zphase_1 read +0.27 to -0.25 deg and zphase_2 +0.40 to -0.40 deg over the corners (schematic), with the least margin 55.4 deg (pm_x2 at slow_cold).

Latch of the degenerated mirror
-------------------------------

With the mirror degenerated by 5.5 kOhm and its cascodes at 8u/1u, the operating point of the ac bench at tt settled with n1 and nd at 3.0 V, every pair device in triode and LP at 0.32 V, and a transient from that state held it for 50 us. The wide-swing cascode holds the mirror's drain md near 0.57 V, and with 5.5 kOhm in its source the diode can sink only about 95 uA before it enters triode. Full steering puts both tails, 108 uA, into one side, so the diode's gate ran to the top and the loop had no way back. A copy of the circuit with resistor strips of the same value but another width settled in the working state, so the margin was nil. Fix: the mirror's degeneration was cut to 4.2 kOhm and its cascodes widened to 24u/1u, which raises md by about 0.12 V. The mirror then sinks about 150 uA before triode at tt. An operating point started from every node of the latched state, at each of the four corners, settled at LP = VCM and stayed there for 50 us.

Offset by design
----------------

The degeneration that lowers the noise also divides the threshold mismatch of the mirror, the X and Z NMOS and the PMOS loads by 1 + gm Rs, but adds the resistors' own mismatch. ``make offset-budget`` on the schematic at tt (2026-12-25) gave an expected sigma of 11.09 mV before and 8.30 mV after (6.75 mV from threshold, current factor and sheet resistance alone). The pairs now carry 44 % of the variance, the X and Z NMOS 18 %, the source resistors of the stages 15 %, the mirror 9 % and the pairs' degeneration 9 %. The 30-sample row read 9.03 mV on the schematic. Three attempts were recorded.

On the extracted layout of the redrawn core, ``make offset-budget`` at tt (2026-12-25) gave an expected sigma of 7.25 mV, 6.74 mV of it from threshold, current factor and sheet resistance. The schematic view, rerun the same day, again gave 8.30 mV with 6.75 mV of those parts, so the two views differ only in the length and width part, which the layout draws once for each finger. The pairs carry 28 % of the variance, the X and Z NMOS 23 %, the source resistors of the stages 20 %, the pairs' degeneration 12 %, the mirror 11 %, the mirror's source resistors 5 % and the PMOS loads 1 %. The 30-sample row reads 8.1 mV on the same view, 12 % above, which is within the error of a 30-sample sigma.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - offset
     - cost
   * - 1
     - the degeneration of the noise attempts (attempt 5 above)
     - 8.30 mV expected, 9.03 mV from 30 samples
     - none
   * - 2
     - in turn twice the gate area on the X and Z NMOS, on the mirror, and four times the area of the pairs' degeneration strips
     - 9.06, 8.94 and 9.12 mV from the same 30 samples (9.20 mV before)
     - n1 and nd capacitance for the first two
   * - 3
     - pairs at 80u/1u and every degeneration resistor at twice its area
     - 6.28 mV expected, 6.72 mV from 30 samples
     - noise 119.5 uV at slow_hot, zphase_2 -0.81 deg at fast_hot before the caps are re-taken, and about 2,500 um2 more in each DVCC

The variance is spread over every matched pair of the DVCC, so 5 mV needs about three times the area on each of them, pairs included. That costs the noise margin through the pairs' gm, the X loop's bandwidth through n1 and nd, and about 40 % more DVCC area, which the 0.1 mm2 core does not have. The row stays pending with the expected sigma and the 30-sample figure of the extracted layout, and offset trim is the way past it.

Extraction of the first redrawn DVCC
------------------------------------

The first draft of the redrawn DVCC never reached LVS in ``signoff run signoff/dibiq_core.toml --only drc,lvs`` of 2026-12-25. Magic wrote the DVCC's .ext file and then ran for more than 14 minutes inside ext2spice without writing the netlist, and the run was stopped. The DRC of the same run named the cause (M1.b). Where the pair drains came down through the tail tracks, a pair drain and a tail drain ran 0.05 um apart on metal1, and extractions of clipped parts of the flattened cell narrowed the hang to a 2 x 5 um region holding those two wires. Fix: the tail tracks now lie below the pair drain tracks, so the two sets of drains never meet, and the next extraction took 3 s. When Magic hangs on a cell, its DRC errors are worth clearing first.

LVS of the split load rows
--------------------------

In the next run of the same day, LVS of dvcc found one rppd, one sg13_hv_pmos and two nets too few, and a net of three PMOS sources and drains left unmatched. The X and Z load units of the upper row are mirrored against those of the lower row (Z X over X Z), and both rows take their strips to the same four tracks between them. At every strip position one row's spx or px therefore met the other row's spz or pz on metal1, and the four load nets became two. Fix: the upper row sits 2 um to the right, which puts every upper strip at least 0.7 um from a lower one and clear of the lower row's gate line. A first shift of half a strip pitch gave an LVS match but left two spz vias 0.39 um apart beside the centre gap of the rows (V1.b), because that gap breaks the strip pitch. With 2 um the run found an LVS match and no DRC error.

Z edges reaching into the signal range
--------------------------------------

On the redesigned DVCC the model read 5.1 dB more THD than the transistors at slow_hot and 2.4 dB more at slow_cold (``signoff sim signoff/dibiq.toml model``, 2026-12-25, extracted layout), nearly all of it third harmonic (HD3 -68.4 against -76.8 dBc at slow_hot). The model filter was then run in a scratch deck with one large-signal term of the fitted cards switched off at a time. The gain shape, the X error's curvature and the pairs' saturation each moved HD3 by less than 0.6 dB. Sharper Z edges (vzk from 0.12 to 0.03 V) brought HD3 to -75.4 dBc.

The model cut the Z source current near VDD and the sink current near VSS with logistic steps, their width vzk taken from the slope of the Z sweep (benches/model/dvcc_range.sp) at half height. The degenerated stages leave saturation slowly, so vzk came out at 0.10 to 0.12 V at the slow corners, and the exponential foot of so wide a step reaches far into the signal range. At slow_hot the steps lost 22 nA at 0.4 V below VCM and 43 nA at 0.4 V above it, where the Z sweep shows 6 nA and 2.5 nA. The copy fit had taken i(Z) of its block run as it stands, so the model carried this loss on top of the measured one. On DVCC3, whose Z drives LP, it is an error current that reaches LP nearly undivided at 100 kHz.

Fix: each edge is now a square law in the headroom h, a share 1 - (1 - h/knee)^2 of the current kept inside the knee, rounded over a width, and all of it past the knee. Knee and width of each side are fitted to the Z sweep from the rail to VCM, and the fit misses the share of current by 0.25 to 0.9 % rms at the four corners. The copy fit now takes off the current of the model's own edges before it fits the loss. Within 0.6 V of VCM the edges lose less than 0.5 nA.

Z copy fit ruled by its corners
-------------------------------

With the edges fixed, the model still read HD3 of -90.5 dBc at fast_hot against -94.6 dBc on the transistors. The copy fit was plain least squares over its grid, and the points where X sinks 40 uA with Z 0.6 V from VCM, which lose tens to hundreds of nA, ruled it. At small X current its third-order loss came out 3 to 7 times too large: the third harmonic of i(Z) for 0.4 V on Z and no X current was 0.71, 1.20, 3.85 and 0.97 nA (tt, slow_cold, slow_hot, fast_hot) against 0.13, 0.31, 1.71 and 0.13 nA in the block run. The filter never meets those corners, because the X current and the Z voltage of DVCC3 are in quadrature.

Fix: each point of the copy is fitted to within 10 pA plus 3 % of its change from the middle of its sweep, as the gain fit does. On elliptical paths of up to 5 uA and 0.4 V the largest error in the second or third harmonic of i(Z) fell from 0.57, 0.93, 2.13 and 0.82 nA to 0.25, 0.27, 1.14 and 0.27 nA, and the relative error at 20 and 40 uA stayed about as it was. The fit misses by 2.4 to 4.5 times its tolerance at the four corners. With the planted fault (every Z device 10 % wider than its X twin) it missed by 12 to 31, and its limit was raised from 8 to 40 so that the bench still ran for the model's f0 to show the fault. That eased limit was taken back (Z copy of a stage unlike its twin, below).

Pair law of the degenerated pairs
---------------------------------

The tanh fit of the pair sweep gave a saturation current of 68.3 uA and a gain of 153.7 uS at VCM at tt, against a tail of 54.0 uA and a small-signal slope of 144.9 uS, and missed the sweep by 0.74 uA rms. With 4.2 kOhm of degeneration the pair stays close to linear and then levels off abruptly. The gain of a tanh falls too early and its current levels off too late. Fix: the pair law is i = It u / (1 + psoft u^2 + |u|^psharp)^(1/psharp) with u = G vd / It, where psoft sets the cubic at small difference and psharp how abruptly the current levels off. Both are fitted at VCM and held for the other common modes. At tt the fit gives 54.9 uA and 146.1 uS (psharp 9, psoft 1.27), misses the sweep by 0.05 uA rms, and follows the pair's transconductance within 2 % up to 0.35 V of difference. At 100 kHz and 0.8 Vpp no harmonic of the model filter moved by more than 0.15 dB. At 600 kHz and 0.8 Vpp at tt the model's HD3 went from -55.7 to -61.5 dBc, against -59.0 dBc on the transistors (one scratch run of benches/model/transistor_thd.sp). In ``make sweeps`` of the same day the model reads 2.5 dB less THD than the transistors at slow_hot, 600 kHz and 0.8 Vpp (HD2 -61.6 against -58.0 dBc, HD3 -62.6 against -61.9 dBc). The missing second harmonic was not traced. X then sinks up to about 40 uA of its 53 uA limit, and no block run covers the X loop's gain at that current.

Z copy of a stage unlike its twin
---------------------------------

With the copy fit's limit at 40 times its tolerance, a fit 9 times worse than any sound corner's reached the model unseen. The planted fault's block runs were fitted again with one part of the law changed at a time (a scratch script over tools/dvcc_params.py, on the fault runs of ``signoff run signoff/dibiq.toml`` of 2026-12-25). The Z stage's loss scaled against that of X, as a stage 1.1 times as wide would have it, left the miss at 24 at tt. A fifth-order polynomial in the X current, in place of the cubic that took the copy's own current, brought it to 3.3. The fault's Z stage does not copy the X current in proportion. Its i(Z) bends from 1.1 i(X) by about 24 nA at 40 uA of sink, and the middle of each sweep, held to 10 pA, shows it. The model carried only beta i(X), so the bend was in no model.

Fix: the copy's own curve in the X current is a fifth-order polynomial, and the model carries its powers from the second (zc2 to zc5, with the current held at 50 uA as in the loss) beside beta. The limit is 8 again. In the same run after the fix the sound DVCC misses by 2.3 to 4.5 and the fault by 3.3 to 5.7, the sound DVCC bends by less than 0.4 nA within 50 uA, and the fault's model reads f0 = 1.411 MHz at fast_hot, which fails row model_f0_own. In that run, which also has the resized C1 below, model_thd moved by at most 0.07 dB (0.25 to 0.32 dB at slow_hot) and model_q by at most 0.01 %.

Pair fit's reference strip
--------------------------

benches/model/dvcc_pairs.sp reads the pair currents as the drops across the degeneration over the resistance of a reference strip. The reference was one 16.3 um strip, while the drawn degeneration of each pair half is two 8.15 um strips in series, whose two extra heads add about 70 Ohm (1.6 %). The fit's saturation current read 55.0 uA at tt, against 54.0 uA across the degeneration at zero difference in the same sweep. Fix: the reference is two 8.15 um strips in series, as drawn. The model bench of the signoff run then gives 54.0 uA and 144 uS at tt, against 53.2 uA at zero difference: both readings moved by 1.6 %, and the fit's current stays 1.6 % above the tail, because the pair law's current is the level it reaches past the 0.5 V of the sweep (52.7 uA at 0.5 V).

C1's fifth unit
---------------

C1 had a fifth unit, 21.3 um square, for the 1 pF that LP's load adds to C2, 0.684 pF with the kit's area and perimeter terms. Q read 0.702 to 0.704 at every corner. In the extracted core at tt, the C2 units, the 1 pF load and 180 fF of wiring sit on LP. The C1 units, 194 fF of wiring and the 50 fF pin load sit on BP, which also carries one more Y input than LP. In a scratch copy of the ac deck of the signoff run at tt, 0.2, 0.3 and 0.4 pF more on BP gave Q of 0.7064, 0.7082 and 0.7100, 0.018 per pF, so BP was 0.24 pF short. Fix: the unit is 21.3 um by 28.8 um, 0.924 pF, taller than before to keep clear of the X caps' wires. ``signoff run signoff/dibiq.toml`` then reads Q = 0.7072 at tt and 0.706 to 0.709 over the four corners, with f0 0.6 % lower (0.995 MHz at tt). The schematic, which has no wiring, reads Q of 0.709 to 0.711.

Layout build of the fault runs
------------------------------

A CI run failed with fault r4_as_r1 reported as not built. Its ``make layout`` had stopped in the kit's PCell library with FileNotFoundError on /tmp/rfnmosHV_code_pre.py. The library writes each preprocessed PCell module to the temp folder under a fixed name, loads it and deletes it, and signoff builds the two faults at the same time, so one KLayout run deleted the other's file. Eight KLayout runs of layout/dibiq_trim_string.py started together, three times over, failed once in 24. Fix: the Makefile gives every KLayout run a temp folder of its own (TMPDIR from mktemp). With it, 32 such runs in four groups of eight all passed.

Testbench CPU time
------------------

``time signoff run signoff/dibiq.toml`` took 5,973 s of CPU, about 55 minutes on a two-core machine. Most of it went to transients whose step was set finer than their figures need. Fix: each deck below was run before and after its change at tt on the extracted core of the same build, outside signoff, with ngspice alone on one core (2026-12-25).

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - figure before
     - figure after
     - CPU before (s)
     - CPU after (s)
   * - tran
     - 50 us at 2 ns, read over two periods from 30 us, to 25 us at 2 ns, read over the last period from 15 us
     - 36.7884 dB, -0.00174721 dB
     - 36.7884 dB, -0.00174721 dB
     - 280
     - 133
   * - recovery_overload
     - largest step 10 ns to 50 ns
     - -0.00164078 dB (both cores)
     - -0.00165015 dB (both cores)
     - 157
     - 44
   * - recovery_iref
     - largest step 20 ns to 50 ns
     - 0.4292 us
     - 0.4299 us
     - 44
     - 25
   * - startup
     - largest step 20 ns to 50 ns
     - 1.30318 us
     - 1.30352 us
     - 39
     - 16
   * - thd600k
     - 20 us at 4 ns to 15 us at 8 ns, the last 5 of 9 periods
     - -57.358 dBc
     - -57.371 dBc
     - 69
     - 29
   * - offset
     - mean of LP - VIN from 30 to 40 us after a supply ramp, to the mean from 15 to 20 us
     - -9.34099 mV (sample 1)
     - -9.34099 mV (sample 1)
     - 12
     - 8
   * - device_voltage
     - largest step 20 ns to 50 ns
     - 2.04181 V
     - 2.04181 V
     - 33
     - 17

Five other changes were tried and not kept. The offset read from the operating point gave the same figure to 0.0001 mV in 5 s, but a failed operating point in ngspice silently becomes a transient one, so the offset stays a transient mean. The tran bench with a 4 ns or a 5 ns step read 37.00 or 37.16 dB of ripple attenuation against 36.79 dB, so its step stays 2 ns. The thd bench with a 40 ns step read -86.4 dBc at tt against -87.6 dBc, which is the bench's own accuracy at that level, for 21 s against 32 s. In the stab bench 20 points a decade in place of 40 saved nothing, because its twelve operating points (one for each ac run, each with gmin stepping) take the time. Opening all six loops in one pair of ac runs took 11 s against 49 s, but each margin moved by 0.2 to 0.45 deg, because the loops share the bias lines.

With these changes and the twelve rows of the operating window below, ``time signoff run signoff/dibiq.toml`` reported 3,267 s of CPU (user 3,236 s, sys 31 s) and 503 s of wall time on 8 cores (2026-12-25, with other ngspice runs on four of the cores for part of the time). Every row was met. An earlier run of the same tree, with the offset read from the operating point, took 3,524 s of CPU and 534 s on 8 cores, and under ``taskset -c 0,1`` 1,799 s of wall time and 3,164 s of CPU (user 3,133 s, sys 30 s). The two-core run was not repeated with the transient offset, which adds about 90 s of CPU.

With the trim in the core (Cost of the tap switches and shifters in simulation, below), ``time signoff run signoff/dibiq.toml`` on Magic's netlists took 5,490 s of CPU (user) and 1,245 s of wall time under ``taskset -c 0-4`` (2026-12-25, with the first ladder and before the startup and device_voltage benches ran the whole core). With the fingers merged and every bench of this section, it took 2,862 s of CPU (user) and 38 s of system time, and 798 s of wall time under ``taskset -c 0-5``, with all 55 rows and the three faults met. ``signoff run signoff/dibiq_core.toml`` took 145 s of CPU (user) beside it.

Operating point of the core
---------------------------

The operating point of every bench that starts from DC needs dynamic gmin stepping at every corner. At slow_cold, slow_hot and fast_hot it prints thousands of r3_cmc warnings ("V(i1,c) voltage is greater than specified by vmax") on the rppd strips of the iref node, 2,656 in the thd run at slow_cold. vmax is the model's default of 9.9e9 V, so these are Newton iterates far from any solution, not voltages of the circuit. Attempts, each on the operating point of the thd deck at slow_cold on the extracted core:

.. list-table::
   :header-rows: 1

   * - nodeset
     - gmin stepping
     - warnings
     - CPU (s)
   * - none
     - yes
     - 2,656
     - 7.1
   * - iref, vbt, vbp, vbpc, vbnc, LP, BP, HP and VIN at their solution
     - yes
     - 0
     - 8.0
   * - the same nets at offsets from VDD
     - yes
     - 140 to 328
     - 6.9 to 7.1
   * - every labelled net of the extracted core, 98 nets, at its solution
     - no
     - 0
     - 1.7

Only the nets inside the DVCCs bring the Newton iteration home without gmin stepping, and each of the seven groups of DVCC nets tried alone with the bias lines still needed it. Those nets are named xcore.xdvcc1_tb in the extracted core and xcore.xdvcc1.tb in the schematic, and their values move with temperature, which a deck cannot read. The decks therefore carry no nodeset, and the warnings stay in the logs of gmin stepping. The operating point that gmin stepping reaches was not compared with the one reached from the full nodeset.

Operating window
----------------

A reference current made from a bandgap voltage across an untrimmed rppd resistor spreads about +/-10 % with the kit's sheet-resistance corners. The window testbenches (window, window600k and window_stab in signoff/dibiq.toml) take IREF, VCM and the input frequency from the row. window and window600k run one deck and differ only in the gain band that their reader accepts, that of thd at 100 kHz and that of thd600k. The runs below were made on 2026-12-25 on the extracted core at the four locked corners, each corner in its own copy of the tree, with the commands that ``make window`` now runs, except that both frequencies then ran as one window bench whose reader accepted -6 to 3 dB of gain. The band does not change a THD figure, and every gain read lay within the narrower band of its frequency (-0.007 to -0.001 dB at 100 kHz). The THD figures are in dBc, at 0.8 Vpp, with VCM at VDD/2 where IREF moves and IREF at 10 uA where VCM moves.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - THD, 100 kHz, IREF 9 uA
     - -88.4
     - -80.2
     - -77.2
     - -89.8
   * - THD, 100 kHz, IREF 11 uA
     - -85.8
     - -75.4
     - -67.4
     - -87.4
   * - THD, 100 kHz, VCM - 50 mV
     - -85.9
     - -79.9
     - -68.7
     - -86.9
   * - THD, 100 kHz, VCM + 50 mV
     - -87.9
     - -72.8
     - -76.3
     - -90.9
   * - THD, 600 kHz, IREF 9 uA
     - -53.9
     - -51.4
     - -55.7
     - -54.2
   * - THD, 600 kHz, IREF 11 uA
     - -59.7
     - -59.9
     - -53.8
     - -58.0
   * - THD, 600 kHz, VCM - 50 mV
     - -57.2
     - -56.5
     - -54.0
     - -56.5
   * - THD, 600 kHz, VCM + 50 mV
     - -57.5
     - -56.6
     - -58.0
     - -56.7
   * - PM at the largest X source current, IREF 9 / 10 / 11 uA (deg)
     - 76.1 / 73.2 / 71.1
     - 76.9 / 73.6 / 71.1
     - 71.3 / 69.3 / 67.5
     - 75.7 / 72.9 / 70.8
   * - PM at the largest X sink current, IREF 9 / 10 / 11 uA (deg)
     - 77.9 / 75.3 / 73.0
     - 79.8 / 76.1 / 73.0
     - 73.8 / 72.9 / 73.5
     - 75.8 / 73.3 / 71.4

Each end binds at one corner. For the 100 kHz THD this is slow_hot for both ends of IREF and for the low end of VCM, and slow_cold for the high end of VCM. At 600 kHz it is slow_cold for IREF at 9 uA and VCM + 50 mV, and slow_hot for IREF at 11 uA and VCM - 50 mV. The project rows of the window are judged at those corners alone, which keeps them to about 280 s of CPU. The low end of IREF at slow_cold and 600 kHz is the closest to its limit, 1.4 dB inside -50 dBc. Near f0 the class-A stages run short of current there. The high end at slow_hot is 3.8 dB inside, where headroom at 3.0 V runs out. A bias change that centres the window moves the supply current, the noise and every margin at once, and was not tried. The datasheet gives IREF from 9 to 11 uA and VCM within 50 mV of VDD/2, the range these runs cover.

Trim ladder and tap switch
--------------------------

The first ladder of R2 and R3 came from tools/trim_ladder.py. At 7.96 kOhm, 32 codes from 0.80 to 1.28 of nominal and a 10 um wide string, the f0 step is 1.505 % and code 15 lies 0.43 % above nominal, so code 15 is the reset code. Codes 1 to 31 each add a piece of 97 to 153 Ohm, 3.5 to 5.6 um long, whose two heads are 4.6 to 7.2 % of it. At 1 um width the pieces would be about 0.1 um long, below the rppd minimum, and the tool refuses that width.

The tap switch was measured with benches/blocks/tap_switch.sp (``signoff sim blocks/dibiq_blocks.toml tap_switch`` and the same deck run directly with ngspice at the four corners, 2026-12-25), on schematic devices. Every device has L = 0.45 um, its gate at VDD and both ends at VCM.

.. list-table::
   :header-rows: 1

   * - switch
     - tt (Ohm)
     - slow_cold (Ohm)
     - slow_hot (Ohm)
     - fast_hot (Ohm)
   * - 20 um, body on VSS
     - 181.9
     - 200.9
     - 343.2
     - 186.3
   * - 40 um, body on VSS
     - 90.9
     - 100.5
     - 171.6
     - 93.2
   * - 60 um, body on VSS
     - 60.6
     - 67.0
     - 114.4
     - 62.1
   * - 80 um, body on VSS
     - 45.5
     - 50.2
     - 85.8
     - 46.6
   * - 40 um, body on VCM
     - 64.8
     - 62.4
     - 110.9
     - 70.8
   * - 60 um, body on VCM
     - 43.2
     - 41.6
     - 73.9
     - 47.2

At slow_hot R2 is about 8.9 kOhm (sheet resistance at wcs and 105 C), so 2 % of it is 177 Ohm. A 40 um switch with its body on VSS just meets that (171.6 Ohm, 1.9 %), and 60 um leaves room (1.3 %). An off 60 um switch adds 21 to 23 fF to its tap at 1 MHz. The width is not chosen yet.

cells/dibiq_trim_string.sp is written by tools/trim_ladder.py (its first line gives the command) with 40 um switches, the first piece giving up their 91 Ohm at tt. benches/blocks/trim_string.sp closes one tap at a time and reads the resistance from X to VCM (``signoff sim blocks/dibiq_blocks.toml trim_string --samples 0``, 2026-12-25, schematic).

.. list-table::
   :header-rows: 1

   * - code
     - tt (kOhm)
     - slow_cold (kOhm)
     - slow_hot (kOhm)
     - fast_hot (kOhm)
   * - 0
     - 6.366
     - 6.937
     - 7.181
     - 5.829
   * - 15 (reset)
     - 7.991
     - 8.704
     - 8.976
     - 7.316
   * - 31
     - 10.182
     - 11.088
     - 11.403
     - 9.320

At tt code 15 lies 0.42 % above the 7.958 kOhm of R2. The ladder was redrawn once the string was in the filter (Trim ladder against the filter's f0, below).

layout/dibiq_trim_string.py draws the string alone, 246.7 by 31.2 um. xp0 is one strip along the top, the short pieces run back below it in order, all at 10 um width and one orientation, and the 32 switches sit in a row under their junctions with the vcm bus on Metal2 above them. ``signoff run signoff/dibiq_trim_string.toml`` (2026-12-25) found no DRC violation and an LVS match of 64 devices and 35 ports. Its first run failed rule V1.c1 at a Via1 of the vss tie that sat on the corner of the tie's Metal1. The vias were moved inside. On the extracted string the resistance at codes 0, 15 and 31 was 6.366, 7.992 and 10.186 kOhm at tt, 6.937, 8.705 and 11.092 at slow_cold, and 5.829, 7.317 and 9.324 at fast_hot, within 0.04 % of the schematic. The extraction carries wiring capacitance only (754 fF), so the Metal1 bridges between pieces are not in these figures. The trim_string block bench now runs in signoff/dibiq_core.toml on the extracted string.

Tap-line level shifter
----------------------

cells/dibiq_shift.sp holds dibiq_shift for every tap line but the reset code's, dibiq_shift_reset for that one, and dibiq_shift_detect, one for each row of 32 shifters. vcm is used as a mid rail, so that no device sees more than vdd - vb from gate or drain to source in any state. A low-side latch on vcm (xplc and xplo, bodies on vcm) is written by sg13_hv pull-downs from in, from its complement inb (an sg13_lv inverter on dvdd) and from nok. Its nodes lc and lo swing from 0 to vcm and drive the nmos inputs of a high-side latch, whose pmos cascodes take vb and whose nmos cascodes take vcm on their gates. The low level of the high-side nodes ha and hb therefore rests near vcm. The output stack drives the two switch gates from 0 to vdd through a pmos and an nmos cascode on vcm. Its pmos is 5 um wide and its pull-down a 0.3/4 um nmos, so a tap closes before the one it replaces opens. The two shifters differ only in which latch node each pull-down writes, so in low with dvdd ramping has inb and nok writing the same node.

The detector pulls nok down with an nmos on dvdd against xpl, a pmos from vcm whose gate is also on dvdd. xpl is strong while dvdd is absent and nearly off once dvdd is up (at most 10 nA at fast_hot). vb is a diode-connected pmos from vcm over an nmos sink. The diode's body is on vdd, as the cascodes' bodies are. The sink takes an eighth of a reference current set by 30 um of pmos with its gate on vss, so vb lies 0.9 to 1.3 V below vcm (0.35 V at slow_cold, 0.87 V at fast_hot, 0.54 V at slow_cold with vdd at 3.6 V). The largest voltage on any device is then vdd - vb, across the pmos cascodes.

Three problems of the first drawings of this design are kept here.

- Floating low nodes. With their pmos off, ha, hb and the output pmos drain po were held by leakage alone. Under the 1e12 Ohm node shunt of the benches they fell to 0 V at -40 C, which put up to 3.6 V across the latch pmos and the output pmos. Fix: three nmos clamps (xqa, xqb, xqo) with gate and drain on vcm hold each node at about vcm - Vt. They are off once their node is high, and each shifter draws at most 0.32 nA.
- nok late on the supply ramp. With xpl's gate on vss and 60 um long to keep its current small with dvdd up, nok lagged vcm by up to 0.9 V during the 10 us ramp, and at tt both outputs closed at vdd = 2.6 V. Fix: xpl's gate went to dvdd, which let it shrink to 2 um, 30 times stronger while dvdd is absent.
- vb at -40 C. Made from a pmos diode over an nmos diode, vb carried 30 pA at slow_cold, too little to follow vcm on the ramp or to recover from an edge. Fix: the reference current above. The detector now draws 100 to 260 nA in all with dvdd up.

The block benches of blocks/dibiq_blocks.toml load each output with the gates of two 40/0.45 um ng=8 switches and 50 fF, add 80 fF on nok and 120 fF on vb for the rest of a row, and drive in from two sg13g2_inv_1 on dvdd. The table holds ``signoff sim blocks/dibiq_blocks.toml BENCH --corner CORNER`` runs of 2026-12-25 on the schematic. The last column is slow_cold with ``--at vdd=3.6 --at vcm=1.8``.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - slow_cold, 3.6 V
   * - largest MOS voltage, whole run (shift_static) (V)
     - at most 3.3
     - 2.70
     - 2.65
     - 2.51
     - 2.73
     - 3.06
   * - closing delay, slower shifter (shift_delay) (ns)
     - at most 50
     - 8.9
     - 13.0
     - 14.2
     - 7.2
     -
   * - opening delay, faster shifter (shift_delay) (ns)
     - at most 500
     - 109.0
     - 113.7
     - 183.5
     - 109.5
     -
   * - opening over closing (shift_delay)
     - at least 2
     - 12.2
     - 8.7
     - 13.0
     - 15.2
     -
   * - largest excursion of an open output from vdd = 2.5 V (shift_power_up) (mV)
     - at most 300
     - 1.2
     - 0.9
     - 1.5
     - 1.5
     -
   * - largest drop of the reset output from vdd = 2.5 V (shift_power_up) (mV)
     - at most 300
     - 0.28
     - 0.28
     - 0.31
     - 0.30
     -
   * - vdd from which the reset output stays closed (shift_power_up) (V)
     -
     - 1.46
     - 1.85
     - 1.29
     - 1.00
     -
   * - largest shifter current from vdd or vcm (shift_static) (nA)
     - at most 20
     - 0.13
     - 0.11
     - 0.13
     - 0.32
     - 0.13
   * - detector current from vdd and vcm (shift_static) (nA)
     - at most 500
     - 182
     - 129
     - 102
     - 237
     - 256

In every state the closed output read vdd and the open output at most 0.02 mV. When dvdd was lost while in was high, dibiq_shift opened and dibiq_shift_reset closed before dvdd had fallen to 0 V, at most 0.84 us after the start of its 1 us fall. The largest voltage of each run is the pmos cascodes' gate to source, vdd - vb, a steady-state value. Over the edges no other device saw more than 2.78 V (slow_cold, 3.6 V). Runs of the same decks outside signoff with the MOS corners sf and fs at slow_cold, slow_cold with 3.6 V and fast_hot gave the same states, closing delays of 6.4 to 11.4 ns, opening at least 8.3 times slower, and at most 3.02 V on any device.

layout/dibiq_shift.py draws the three cells from the kit's PCells, with the sizes read from cells/dibiq_shift.sp. dibiq_shift and dibiq_shift_reset are 7.4 by 32.3 um, on Metal1 and Metal2 only. Each shifter's devices stand in three columns: the two sides of the high-side latch, each an input, an nmos cascode, a pmos cascode and a latch pmos stacked on shared stripes, and the output stack with its pull-down standing upright under its cascode. The detector is 16.3 by 32.0 um. Its 30 um reference pmos lies in three rows in a vcm well that reaches down to the vss rail, so that well stands back 0.25 um from both cell edges below the shifters' own vcm well. Rows of shifters with a detector at either end passed the kit's three DRC decks. ``signoff run signoff/dibiq_shift.toml`` (2026-12-25) found no DRC violation and an LVS match for all three cells. Its first LVS run found vb shorted to ha and hb, because the gate pad poly of each latch pmos touched the end of its cascode's gate. The latch row was raised by 0.25 um. On the extracted cells the shift_delay bench read closing delays of 10.8, 16.3 and 8.5 ns, opening over closing of 10.6, 7.4 and 13.4, and a closed level at vdd at tt, slow_cold and fast_hot. The shifters now sit in the core (Tapped R2 and R3 in the filter), and signoff/dibiq_core.toml checks all eight cells together in place of the separate configurations of the string and the shifters.

Each rail is a Metal1 strip across the whole cell at the same height in all three cells, so that cells abutted in a row join. vss and vcm have two rails each, joined inside every cell. out is a Metal2 strip from the bottom edge to the top edge, and in is a 0.6 um square of Metal2 that takes a Via2 from above.

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - x (um)
     - y (um)
   * - dvdd
     - Metal1
     - whole width
     - 0.30 to 0.90
   * - vss
     - Metal1
     - whole width
     - 3.10 to 3.90 and 9.85 to 10.65
   * - nok
     - Metal1
     - whole width
     - 5.50 to 5.90
   * - vcm
     - Metal1
     - whole width
     - 7.65 to 8.25 and 16.35 to 16.95
   * - vb
     - Metal1
     - whole width
     - 18.45 to 18.95
   * - vdd
     - Metal1
     - whole width
     - 30.65 to 31.45
   * - out (shifters)
     - Metal2
     - 6.53 to 6.91
     - 0 to 32.3
   * - in (shifters)
     - Metal2
     - 0.42 to 1.02
     - 1.69 to 2.29

Tapped R2 and R3 in the filter
------------------------------

The core is now two cells. dibiq_filter holds the four DVCCs, the bias block, the loads and both tapped strings, with the tap-switch gates g0 to g31 as its ports. dibiq_core holds the filter, the 32 shifters and their detector, with the trim register's lines tap0 to tap31 and dvdd as its ports. The strings lie under the C1 and C2 array, R3 mirrored below R2 so that the switch rows face each other across a 48 um gap. The shifter row of the core sits in that gap, each shifter's output on its gate line. Each string's X and XS wires climb on Metal4 at the left edge and join on the head of the string. The two substrate ties are joined across the gap on Metal2 and reach the VSS sheet through the lower string's tie, so that the core's tap lines can pass over the upper one. R2 and R3 left the resistor row, and dummies of R4's length took their places, so R1, R4 and R5 keep their neighbours.

The first run of zphase at tt with the strings in place read zphase_2 = 0.47 deg and zphase_3 = 0.41 deg, against 0.05 and 0.03 deg with the former 1 um strips. The string's own capacitance along its first piece adds a lead, equal to about 150 fF more of X cap. Q at tt fell from 0.7072 to 0.7033. The X-node wiring of the extracted filter grew by 13.7 fF on X2 and 1.9 fF on X3 (the stab and zphase decks then carried 65 and 44 fF). Fix: the X caps of R2 and R3 went from 15.6 um to 12 um square. ``signoff sim signoff/dibiq.toml zphase --corner tt`` then read 0.047 and -0.012 deg, and the ac bench read f0 = 0.991 MHz and Q = 0.7076 at tt on the extracted filter (2026-12-25).

Trim ladder against the filter's f0
-----------------------------------

With the first ladder (geometric in R, 1.505 % a code) the trim search on the extracted filter read f0 steps of 1.59 to 1.68 % at tt, above the 1.6 % of the plan. Over the 32 codes, f0 followed K / (R - 449 Ohm) to 0.018 % rms, where R is the designed resistance of the code. f0 is therefore about 6 to 12 % more sensitive to R than 1 / R, most at the low codes. tools/trim_ladder.py took an --offset option, which makes R - offset geometric, so that the f0 steps are equal. A ladder from 0.81 to 1.27 of nominal with a 449 Ohm offset gave steps of 1.54 to 1.60 % at tt, but missed at two corners in ``signoff run signoff/dibiq.toml``: slow_cold chose code 1, and fast_hot read a 1.627 % step. Its steps at slow_cold were about 2 % smaller, and those at fast_hot about 2 % larger, than at tt.

Fix: the ends were placed from the f0 that the trim search read at each corner at 27 C. At the reset code slow_cold needs f0 raised 1.227 times and fast_hot lowered 1.224 times. Two codes of margin at each end then leave a step of 1.517 %, so the ladder runs from 0.8069 to 1.2531 of nominal with the 449 Ohm offset (cells/dibiq_trim_string.sp, first line). Code 15 lies 0.30 % below nominal.

Every step of the trim search has a second term. The pole fit of tools/acread.py reads f0 about 0.05 % high or low where the fit window gains or loses a point of the 15-a-decade sweep, so one step in about ten reads 0.05 % more than its neighbours. That step falls on different codes at different corners, so it comes from the fit and not from the string.

Cost of the tap switches and shifters in simulation
---------------------------------------------------

A 5 us transient of the schematic at tt took 3.0 s of CPU before the trim, 6.8 s with both strings and their 64 switches, and 33 s with the first shifters as well (2026-12-25, ngspice alone on one core). The extracted netlists cost more still, because Magic writes one device for each finger. The filter's extraction holds 1,054 MOS for 154 devices of the schematic, and each 40 um switch alone is eight. The ac bench of the extracted filter took 13.2 s at tt.

Two fixes:

- tools/merge_fingers.py merges the fingers of each device of Magic's netlist into the schematic's form: the widths summed, ng the count, and each side's diffusion area and perimeter the sums of its fingers' on that net. `make extract` writes these netlists to build/merged/, and signoff/dibiq.toml names them as the extracted views (signoff matches them with the schematic). The ac bench at tt then took 3.3 s and read f0 = 0.989665 MHz and Q = 0.707551, against 0.989655 MHz and 0.707548 from Magic's netlist.
- The benches of the filter's own rows simulate dibiq_filter with the tap-switch gates held at the shifter outputs of the reset code (g15 at VDD, every other at VSS). The whole core, shifters and detector included, is simulated where the trim circuits act or could act: core_ac (f0 and Q at every corner), startup (with dvdd 20 us after VDD), power_down and device_voltage.

Trim search
-----------

tools/trim_search.py sweeps the extracted filter at every code in one ngspice run. The first version took 9 min 42 s of CPU at tt, because every operating point of the 64 sweeps went through gmin stepping (about 1,300 iterations each). The search now takes the operating point once, at the reset code and 27 C, and gives its node voltages to the sweeps as nodesets, so each later operating point needs about 10 iterations. It then took 3 min 16 s with the same figures, and 1 min 52 s with the sweep cut to 15 points a decade over 50 kHz to 6 MHz, the fit window of the lowest and highest f0 of the ladder.

Start-up of the whole core at slow_cold
---------------------------------------

The startup and device_voltage benches stopped at slow_cold with "timestep too small" once they ran the whole core, at 5.9 us into the supply ramp of the startup bench (VDD about 1.8 V), on a node of the bias block's folded resistor. The same deck on Magic's unmerged netlist stopped at the same point, so the merge is not the cause, and the filter alone had passed. The same deck ran through with the largest step at 25 ns or 20 ns instead of 50 ns, or with the trapezoidal method. Fix: both benches take a largest step of 25 ns. The startup deck took 68.5 s at slow_cold alone on one core.

Reset tap late on the supply ramp
---------------------------------

With the whole core in the startup bench, the settling time after VDD reaches 90 % grew from 1.3 us to 4.4 us at tt and 10.8 us at slow_cold. A copy of the tt deck that saved the gate of tap 15 and the detector's lines (2026-12-25, merged netlist) showed why. g15 stayed at about 0.9 V, with the tap open, until 11.5 us, and closed to VDD at 12 us, 2 us after the end of the 10 us ramp. vb rose above VCM from the start of the ramp (0.50 V against 0.33 V at 2 us, 2.22 V against 1.65 V at 10 us) and came down slowly afterwards (1.47 V at 15 us). While vb is above VCM the pmos cascodes of the high-side latches are off, so the reset shifter cannot pull its output up. The reference current that sets vb starts only once VCM exceeds a pmos threshold, and its sink (an eighth of that current) is weaker than the coupling of the 64 cascode gates on vb to the rising nodes of the row. The shift_power_up block bench loads vb with a fixed 120 fF to ground and did not show this.

One attempt was made: the sink took the whole reference current (1.2/4 um in place of 0.3/8 um). vb still stayed above VCM from 2 to 8 us, and the deck then stopped at tt with "timestep too small" at 8 us, so the change was taken back. The rows still hold: startup (at most 50 us) and startup_dvdd (LP within 1.4 mV of VIN from 50 to 60 us at every corner). A bias for vb that is defined from the first volt of the ramp is left for the shifters' next revision.

Codes at the ends of the ladder
-------------------------------

Copies of the ac, noise and thd decks with the tap-switch gates at code 0 or code 31 were run on the extracted filter at tt and at the corner nearest each end (code 0 at slow_cold, code 31 at fast_hot), with ``signoff sim`` of a scratch configuration that includes signoff/dibiq.toml (2026-12-25, merged netlists, not in CI).

.. list-table::
   :header-rows: 1

   * - code, corner
     - f0 (MHz)
     - Q
     - noise (uV rms)
     - THD, 100 kHz, 0.8 Vpp (dBc)
   * - 0, tt
     - 1.252
     - 0.718
     - 98.7
     - -89.1
   * - 0, slow_cold
     - 1.037
     - 0.716
     - 89.1
     - -79.9
   * - 31, tt
     - 0.785
     - 0.701
     - 100.3
     - -85.9
   * - 31, fast_hot
     - 0.957
     - 0.700
     - 111.1
     - -86.9

Q moves by about 2.5 % from one end of the ladder to the other, noise stays within the 120 uV of the stretch row, and THD stays at least 29 dB inside its limit. The zphase bench was not run at the end codes; the lead that a code adds shows in Q above.

Drawing the core with its shifters
----------------------------------

The first DRC of dibiq_core failed M2.b and M2.e at every shifter. The filter's tap-gate lines were 0.40 um wide and the shifters' outputs, which lie on them, 0.38 um, so each gate line stood 0.01 um out of the output on both sides and came within 0.20 um of the shifter's own Metal2 beside it. Fix: the gate lines are drawn at the outputs' width (GATE_WIDTH in layout/dibiq_filter.py). The first LVS then found tap22 shorted to VSS: its line on Metal3 crossed the Metal3 pad of the via stack that took the upper string's substrate tie up to the VSS sheet. Fix: the two ties are joined across the gap on Metal2 and reach the sheet through the lower tie's stack alone, below the tap lines.

Trim search failures
--------------------

- The model bench stopped at every corner once R2 and R3 were strings: its model filter takes the load subcircuits of cells/dibiq_filter.sp, and dibiq_xtrim calls dibiq_trim_string, which only the netlist of listed cells holds. Fix: the model decks include that netlist too.
- At fast_hot the trim bench stopped with "fit window 155282 to 4.65846e+06 Hz is not inside the sweep": code 0 puts f0 at 1.55 MHz, and the sweep ended at 4.5 MHz. Fix: 50 kHz to 6 MHz.
- The planted fault tap14_open made the fit of code 14 fail, so the bench stopped with no figure, and signoff reported that no row went from pass to fail. Fix: a code whose response is read but has no pole pair is counted as lost (trim_codes_lost, at most 0), the steps run across it, and the fault is caught by that row.

X-loop margin in the closed filter
----------------------------------

The stab bench placed each DVCC alone with the loads of its place and its Y inputs at VCM, which opens the damping loop. It now opens each X loop inside the whole extracted filter, between X and the pair-B gate, with every other loop closed and the source and loads of the ac bench (tools/xloop.py), and reads the margin at the last fall of the return ratio through unity, 15 to 34 MHz. Below about 10 MHz the return ratio belongs to the outer loops: it reads 1e-4 at 10 kHz for DVCC2, and for DVCC4 it crosses unity twice below 2 MHz. On the extracted filter before the fix this bench read pm_x2 48.2 to 49.5 deg and pm_x4 49.0 to 49.7 deg at the four locked corners, and 47.7 and 47.4 deg at fast_cold (ff, 3.6 V, -40 C), against 57.0 to 59.3 deg from the former bench. pm_x1 (62.7 to 64.6 deg) and pm_x3 (57.3 to 58.5 deg) were met (``signoff sim signoff/dibiq.toml stab`` and ``signoff sim crossings/dibiq_crossings.toml stab``, 2026-12-26).

Z2 drives BP, the Y2 input of DVCC4, and Z4 drives HP, the Y1 input of DVCC2. From about 10 to 25 MHz this damping loop returns part of each X loop's signal through the other conveyor with added lag. Its gain there is the filter's own, R5/R4 times f0/f (about 0.14 at 10 MHz), so it cannot be cut without moving f0 and Q. In a copy of the deck with 1 F from HP to VCM, pm_x2 and pm_x4 rose by 7.9 to 8.7 deg at tt, slow_hot and fast_cold. The X caps of DVCC2 to DVCC4 (216 and 365 fF) give the lead at f0 that zphase needs, but near the crossover they also load X, and Z copies their current into BP and HP.

Fix: a 40 kOhm rppd (0.5 by 78.5 um) in series with each of those caps. The cap's branch then has a zero at 18 MHz on X2 and X3 and 11 MHz on X4. At 1 MHz its current falls by 0.15 to 0.4 % and turns by 3 to 5 deg, so the lead that it gives i(Z) there (0.6 to 1.1 deg) moves by less than 0.01 deg. Values were first tried as ideal resistors in a copy of the extracted netlist:

.. list-table::
   :header-rows: 1

   * - series resistor
     - pm_x2 / pm_x4 at tt (deg)
     - pm_x2 / pm_x4 at fast_cold (deg)
   * - none
     - 49.5 / 49.5
     - 47.7 / 47.4
   * - 10 kOhm
     - 51.9 / 56.1
     -
   * - 20 kOhm
     - 54.4 / 60.9
     - 53.9 / 61.0
   * - 40 kOhm
     - 58.0 / 65.4
     - 57.6 / 65.5
   * - 80 kOhm
     - 60.3 / 67.4
     - 59.7 / 67.2

Each resistor mostly helps its own loop. With 40 kOhm on X2 alone, pm_x2 read 56.6 deg and pm_x4 48.4 deg at fast_cold, and on X4 alone 49.2 and 64.9 deg. With 40 kOhm the damping loop still takes 6.4 to 6.7 deg from each loop, against about 8 deg before. Drawn at 20 kOhm (39.5 um), the resistors left pm_x2 at 52.0 deg at fast_hot, so 40 kOhm was kept. In ``signoff run signoff/dibiq.toml`` of 2026-12-26 pm_x2 reads 55.1 to 60.6 deg and pm_x4 61.7 to 68.7 deg, and over 28 crossings of supply, temperature, MOS, R and C every X loop keeps at least 55.0 deg (Crossings).

Six other things failed or moved with the fix:

- f0 fell by 0.36 % at tt (0.99662 to 0.99300 MHz from a sixth-order fit, 0.24 % from the resistors and the rest from the redrawn X wiring). The X loops peak less below their crossover, so the conveyors' gain at f0 falls. The response rose by 1.4 % at 3 MHz and 8.7 % at 10 MHz, and atten_10m fell by 0.7 dB.
- The trim search chose code 1 at slow_cold, so trim_code_margin read 1. The ladder had placed code 2 there only 0.25 % above the f0 at which code 1 lies nearer 1 MHz.
- The pole fit of tools/acread.py took order 4 at some codes of the ladder and 5 at others, and at slow_hot one code did not settle in six fits. With 20 kOhm such a code was seen to change order from one fit to the next. A change of order moves the pole pair of one response by about 0.2 %, so trim_step_max read 1.74 to 2.79 % and trim_codes_lost read 1 at slow_hot. The 0.05 % steps of Trim ladder against the filter's f0 had the same cause. Fix: the trim search reads every code at one order, the lowest that meets the fit's residual limit at every code (trim_fit_order, 5 at every corner now).
- The build of the planted fault r4_as_r1, which gives DVCC4 the X load of DVCC1, stopped with KeyError 'xrs', because the filter's layout script drew a series resistor for X4 whatever its load subcircuit held. The script now draws one only where the load subcircuit has one.
- The first drawing of the 20 kOhm trial failed LVS in ``make extract`` with VCM joined to a cap plate: the metal4 runs from the plates to the resistors sat just above the resistors' tops, which at 39.5 um put them across the metal4 VCM drop of the resistor row. The runs now sit above the X-cap column whatever the resistors' length.
- device_voltage stopped at slow_cold with "timestep too small" at 5.85 us on the supply ramp, at a junction of the folded 86 kOhm rppd from pc4 to vbpc in the bias block. Its largest step went from 25 ns to 20 ns, which Start-up of the whole core at slow_cold found would also work. The cause on the ramp is not fixed.

The ladder was then placed again from the trim search at 27 C, so that code 2 at slow_cold and code 29 at fast_hot each read 1 MHz: 0.8002 to 1.2452 of nominal with the 449 Ohm offset (cells/dibiq_trim_string.sp, first line). They read 0.99988 and 1.00000 MHz, so each choice holds while f0 moves by less than about 0.75 %. Code 15 lies 1.04 % below nominal R and gives 1.001 MHz at tt. Every trim row is met at the four corners and at the five crossings of Crossings.

zphase_1 to zphase_4 stay within 0.474 deg of zero at the four corners. At slow_low_rc (ss, 105 C, low R and C, 3.0 V) zphase_4 moved from -0.564 to -0.554 deg and zphase_3 from -0.4999 to -0.516 deg.

offset_sigma read 8.91 mV against 7.99 mV before. With the same seed the samples of the old and the new core correlate by only 0.15, so the new netlist gives every sample other draws. Over four draws of 30 samples (the default of signoff and ``--seed`` 1 to 3) the old core read 7.99, 8.53, 8.68 and 8.65 mV and the new one 8.91, 8.34, 7.16 and 7.73 mV. Pooled over 120 samples that is 8.42 mV before and 8.14 mV after, so the fix does not worsen the offset (``signoff sim signoff/dibiq.toml offset --corner tt``, 2026-12-26).
