# DIBIQ

DIBIQ is a continuous-time second-order low-pass filter with f0 = 1 MHz and Q = 0.707 for the voltage and current sense paths of a PMIC. It removes buck-converter switching ripple ahead of the housekeeping ADC. The filter is the Kerwin-Huelsman-Newcomb state-variable biquad built from four differential voltage current conveyors (DVCCs), variant C of "Kerwin-Huelsman-Newcomb Filters Using DVCCs" (Section II, Table I), with every capacitor returned to VSS and every resistor returned to the mid-rail node VCM. It is designed on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors, for one 3.0 to 3.6 V supply from -40 to 105 C.

## Block diagram

```
                 +-----------+  hp   +-----------+  bp   +-----------+
  vin ---------->| y1        |------>| y1  dvcc2 |------>| y1  dvcc3 |-----+--> lp
          +----->| y2 dvcc1 z|   |   |  x      z |   |   |  x      z |     |
          |      |  x        |   |   +--+--------+   |   +--+--------+     |
          |      +--+--------+   |      r2     c1 ===|      r3     c2 ===  |
          |         r1           r5                  |                     |
          |                      |   +-----------+   |                     |
          |                      +---|z  dvcc4 y2|<--+                     |
          |                          |  x        |                         |
          |                          +--+--------+                         |
          |                             r4                                 |
          +----------------------------------------------------------------+

  every r returns to vcm, every c to vss; dibiq_bias feeds vbt, vbp, vbpc, vbnc from iref

  r2 and r3 are tapped strings with one switch to vcm at each of 32 taps:

  x --[piece 0]--+--[piece 1]--+-- ... --+--[piece 31]--+
                 |             |         |              |
               sw 0          sw 1      ...            sw 31 --> vcm
                 |             |                        |
  tap0 -->[shift]+   tap1 -->[shift]+    ...   tap31 -->[shift]+      (dvdd to vdd, one shifter a line)

  one shifter drives the switch of its tap in both strings; dibiq_shift_detect feeds nok and vb to the row
```

Each DVCC obeys v(X) - v(VCM) = v(Y1) - v(Y2) and i(Z) = i(X). With C1 = C2 = C, R1 = R5 and R4 = R2, the design equations give R2 = R3 = R4 = 1/(w0 C), R1 = R5 = R2/Q and a DC gain of exactly 1 to LP. f0 is trimmed by R2 and R3 together, so Q = R4/R1 and the DC gain do not move with the code.

## Core ports

| pin | direction | function |
|---|---|---|
| vin | input | sense input, 0.8 Vpp about VCM at most, gate load only |
| lp | output | filter output, high impedance, 1 pF load (ADC driver gate) |
| bp, hp | output | internal nodes for characterization, at most 50 fF load |
| vcm | supply | mid-rail from the system, VDD/2 |
| iref | input | 10 uA reference current into the pin |
| vdd, vss | supply | 3.0 to 3.6 V |
| dvdd | supply | logic supply of the trim register, 1.08 to 1.32 V, may arrive after VDD |
| tap0 to tap31 | input | tap lines from the trim register on dvdd; tap15 (the reset code) closes its tap when low, every other line when high |

## Blocks

| file | block | contents |
|---|---|---|
| cells/dvcc.sp | dvcc | two source-degenerated PMOS pairs on 54 uA tails with bodies on their sources, one cascoded NMOS mirror, matched cascoded common-source X and Z stages at 60 uA, an rppd source resistor under each mirror device, stage device and load, Miller compensation with a nulling resistor and a shunt cap on the loop's high-impedance node |
| cells/dibiq_bias.sp | dibiq_bias | cascoded mirror from IREF to the tail line vbt, the load line vbp (its diode degenerated like the loads) and the cascode lines vbpc and vbnc, each decoupled with cap_cmim |
| cells/dibiq_filter.sp | dibiq_filter | four DVCCs, the bias block, and the load subcircuits: R1 with its X-node cap, R4 and R2 and R3 (tapped strings) with theirs through a 40 kOhm series rppd each, R5 on HP, C1 on BP and C2 on LP; its ports g0 to g31 are the tap-switch gates |
| cells/dibiq_trim_string.sp | dibiq_trim_string | one tapped string of 32 rppd pieces 10 um wide with a 40u/0.45u sg13_hv switch to VCM at each tap, written by tools/trim_ladder.py (its first line gives the command) |
| cells/dibiq_shift.sp | dibiq_shift, dibiq_shift_reset, dibiq_shift_detect | the tap-line level shifters from dvdd to VDD, with VCM as a mid rail so that no device sees more than 3.3 V at 3.6 V, and the detector that makes nok (dvdd absent) and the cascode bias vb for the row |
| cells/dibiq_core.sp | dibiq_core | the filter, one shifter for each tap line (dibiq_shift_reset on tap15) and the detector |
| models/dvcc.va | dvcc (model) | Verilog-A port model of the DVCC, compiled by OpenVAF |
| models/dibiq_model.sp | dibiq_model | the filter of four DVCC models with the core's own load subcircuits and the core's extracted wiring on HP, BP, LP and VIN |

The element values at 20 pF come from tools/khn_size.py (R2 to R4 7.96 kOhm, R1 and R5 11.25 kOhm). The ladder of R2 and R3 runs from 0.800 to 1.245 of nominal in 32 codes, so that f0 falls about 1.53 % a code at tt; code 15, the reset code, lies 1.04 % below nominal, which puts f0 at 1.001 MHz at tt. Devices are sized from the gm/ID table tools/gmid_sg13_hv.csv, which `make gmid` generates with tools/gmid.py. The X-node caps are sized with the wiring of the drawn core included, so that the lead of the copied X current cancels the X-loop lag at f0.

## Changes from the published design

| published | DIBIQ | reason |
|---|---|---|
| +/-1.5 V, 0.5 um CMOS | one 3.0 to 3.6 V supply, sg13_hv | the PMIC supply and process |
| C = 10 pF | C = 20 pF, R halved | the class-A output stages inject their current noise through R, so a lower impedance level lowers the LP noise |
| ideal grounds | resistors to VCM, capacitors to VSS | single supply |
| plain differential pairs | degenerated pairs with bodies on their sources | pair A's common mode follows VIN, and 0.35 V of Y1 - Y2 must stay linear at 0.6 f0 |
| plain mirror and output stages | rppd source resistors under the mirror, the X and Z stages and their loads | they divide the devices' current noise and threshold mismatch without gate area on the X loop's inner nodes |
| current-source gate line vbn | PMOS tail line vbt | the pairs are PMOS with PMOS tails, so no DVCC device takes an NMOS current-source gate |
| no X-node capacitance | cap_cmim at each X node, through a 40 kOhm rppd on X2 to X4 | the lead of the copied X current cancels the X-loop lag at f0; the resistor ends the cap's action below the X-loop crossover, where the damping loop couples the X loops of DVCC2 and DVCC4 |
| fixed R2 and R3 | R2 and R3 tapped, 32 codes, level shifters from the trim register's supply | f0 spreads -18 % to +24 % untrimmed over the process, R and C corners; the trim brings it within 1 MHz +/-3 % |
| no compensation capacitor listed (Fig. 4, Table III) | a Miller cap with a nulling resistor and a shunt cap from the high-impedance node to VSS | Z copies the Miller current, whose lead grows with R, so part of the compensation goes to VSS and DVCC1 with the largest R has no excess lead |

## Layout

Each cell is drawn by a short KLayout script in layout/ from the PDK's PCells, with straight metal placed by the script. `make layout` runs the core's script, which draws every other cell into its own layout and writes all eight into build/gds/, so no parent carries a stale child. The filter's script reads the size of each X-node cap and of its series resistor and the length of R1, R4 and R5 from their load subcircuits in cells/dibiq_filter.sp, the string's script its piece lengths and switch size from cells/dibiq_trim_string.sp, and the shifters' script their device sizes from cells/dibiq_shift.sp.

| cell | size | area | drawn as |
|---|---|---|---|
| dvcc | 100 x 94 um | 9,400 um2 | pairs A and B each ABBA from half devices, each half in its own n-well tied to its source; the pair degeneration resistors as two halves each in one row, mirrored about its centre between dummies; the source resistors of the mirror and of the X and Z stages as ABBA pairs of folded strips with dummies between the pairs; the mirror, its cascodes, the X and Z stages and their cascodes ABBA from one- or two-finger units with a dummy at each row end; the X and Z loads as a cross-coupled quad of eight-finger units; the tails in one diffusion with one edge finger each; xcc over rz and xcn over the mirror's source resistors |
| dibiq_bias | 115.5 x 24 um | 2,772 um2 | the four NMOS sinks in one row with end dummies, cascodes above them, long rppd resistors folded into strips of up to 20 um, decoupling caps over the devices |
| dibiq_trim_string | 246.8 x 31.2 um | 7,700 um2 | the first piece as one strip along the top, the short pieces back below it in order, all 10 um wide in one orientation, the 32 switches in a row under their junctions with the VCM bus on Metal2 above them; Metal1 and Metal2 only |
| dibiq_shift, dibiq_shift_reset | 7.4 x 32.3 um | 239 um2 | one column at the switch pitch, rails edge to edge on Metal1 (dvdd, vss, nok, vcm, vb, vdd), the output on a Metal2 line through the cell; Metal1 and Metal2 only |
| dibiq_shift_detect | 16.3 x 32.0 um | 522 um2 | the same rails, at the end of the shifter row |
| dibiq_filter | 405.5 x 236.2 um | 95,787 um2 | the four DVCCs abutted in one row on shared metal3 straps, a channel of metal3 tracks above it in which the X and XS wires of each DVCC run apart to the signal end of its resistor, C1 and C2 as eight 56 um units in two rows (ABBA over BAAB, no dummy units) on one metal5 VSS sheet with a fifth unit on C1 for what LP carries beyond BP, the X-node caps in one column, R1, R4 and R5 in one row of 1 um rppd strips between dummies with the VCM port on a metal3 bus across their VCM ends, the series resistors of the X2 to X4 caps as 0.5 um strips right of that row, each cap's plate climbing on metal4 and running across above the row to its strip, R2 and R3 as two strings under the array with their switch rows facing across a 48 um gap and the tap-switch gates across it on Metal2, and the bias block with its lines dropped on metal4 past the right end of the DVCC row |
| dibiq_core | 405.5 x 236.2 um | 95,787 um2 | the filter, with the 32 shifters and the detector in one row in the gap between the strings, each output on its gate line, the tap lines on Metal3 over the row and the upper string to the left edge, and the rails joined to VSS and VCM at the left end and to VDD on Metal3 from the bias block's VDD line at the right |
Sizes and areas are those of the drawn cells in `signoff run signoff/dibiq_core.toml` of 2026-12-26; the shifters and the strings lie inside the filter's outline, so the core is no larger than the filter. Substrate ties on VSS lie within 20 um of every N+ area outside a well, and every n-well is tied. The VSS sheet comes down to the DVCC straps on the boundaries between DVCC slots, so no metal of the core's own above metal1 crosses a gate or an rppd body of any DVCC, and the four DVCCs see the same metal above their matched devices. tools/rules.py checks this rule along with LU.b and the wide-metal spacing. Each end of R1, R4 and R5 has a via stack of two by two cuts. Every core port is labelled on metal in the top cell. doc/layout.png is drawn from the GDS by `make doc/layout.png`.

![layout](doc/layout.png)

## Results

Every figure below is from the extracted layout in `signoff run signoff/dibiq.toml` of 2026-12-26, with the fingers of Magic's netlists merged (`make extract`). The benches of the filter's own rows simulate the extracted filter with the tap-switch gates held at the shifter outputs of the reset code. The stab bench opens each X loop inside that filter in turn. The zphase and window_stab benches simulate the extracted DVCC with the filter's load subcircuits and the X-node wiring read from the extracted filter. core_ac, startup, power_down and device_voltage simulate the whole extracted core with its shifters, every tap line low. Corners are those of signoff/dibiq.limits.toml: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, R and C high), slow_hot (ss, 3.0 V, 105 C, R high, C low) and fast_hot (ff, 3.6 V, 105 C, R and C low). Untrimmed figures are at the reset code.

| row | limit | tt | slow_cold | slow_hot | fast_hot | unit |
|---|---|---|---|---|---|---|
| lp_f0 (untrimmed) | 0.65 to 1.35 | 1.001 | 0.833 | 0.988 | 1.225 | MHz |
| q | 0.60 to 0.85 | 0.708 | 0.708 | 0.706 | 0.709 | |
| lp_gain_10k | -0.5 to 0.5 | -0.002 | -0.002 | -0.003 | -0.002 | dB |
| atten_10m | at least 30 | 36.0 | 38.7 | 35.8 | 33.0 | dB |
| noise (1 kHz to 1 MHz) | at most 200 | 99.5 | 88.8 | 117.9 | 109.0 | uV rms |
| thd (100 kHz, 0.8 Vpp) | at most -50 | -87.6 | -78.5 | -72.8 | -89.0 | dBc |
| idd | at most 1.0, tt only | 0.936 | | | | mA |
| function (ripple attenuation) | at least 30 | 36.1 | 38.8 | 35.9 | 33.1 | dB |
| pm_x1 | at least 50 | 63.9 | 64.5 | 62.7 | 62.8 | deg |
| pm_x2 | at least 50 | 58.2 | 60.6 | 55.8 | 55.1 | deg |
| pm_x3 | at least 50 | 65.8 | 67.4 | 64.0 | 63.9 | deg |
| pm_x4 | at least 50 | 65.7 | 68.7 | 63.4 | 61.7 | deg |
| startup (whole core, dvdd 20 us after VDD) | at most 50 | 4.40 | 10.74 | 4.62 | 1.24 | us |
| model_f0 | at most 3 | 0.19 | 0.31 | 0.23 | 0.09 | % |
| offset_sigma (stretch) | at most 5 | 8.9 (30 samples) | | | | mV |
| noise_120 (stretch) | at most 120 | 99.5 | 88.8 | 117.9 | 109.0 | uV rms |

Project rows from the same run:

| row | limit | tt | slow_cold | slow_hot | fast_hot | unit |
|---|---|---|---|---|---|---|
| tran_gain (100 kHz after power-up) | -0.5 to 0.5 | -0.002 | -0.002 | -0.005 | -0.002 | dB |
| thd_600k (0.6 f0, 0.8 Vpp) | at most -50 | -57.4 | -56.7 | -56.4 | -56.6 | dBc |
| pm_xpeak_source (DVCC1, 31 uA out of X) | at least 50 | 73.3 | 73.7 | 69.3 | 72.9 | deg |
| pm_xpeak_sink (DVCC1, 31 uA into X) | at least 50 | 75.3 | 76.1 | 72.9 | 73.3 | deg |
| zphase_1 (DVCC1, R1) | -0.5 to 0.5 | 0.05 | 0.31 | -0.04 | -0.26 | deg |
| zphase_2 (R2) | -0.5 to 0.5 | 0.00 | 0.35 | -0.11 | -0.43 | deg |
| zphase_3 (R3) | -0.5 to 0.5 | -0.06 | 0.28 | -0.16 | -0.47 | deg |
| zphase_4 (R4) | -0.5 to 0.5 | -0.01 | 0.37 | -0.19 | -0.46 | deg |
| q_mismatch, lp_f0_mismatch (30 samples at tt) | 0.60 to 0.85, 0.65 to 1.35 | all 30 met | | | | |
| recovery_overload (gain 20 us after release from 0.2 V and from VDD - 0.2 V) | -0.5 to 0.5 | -0.001 | -0.002 | -0.005 | -0.002 | dB |
| recovery_iref (settled after IREF returns and VIN steps) | at most 50 | 0.43 | 0.51 | 0.43 | 0.35 | us |
| device_voltage (whole core at 3.6 V, VCM 1.8 V) | at most 3.3 | 2.91 | 3.06 | 2.88 | 2.73 | V |
| model_f0_own (f0 of the model) | 0.65 to 1.35 | 1.003 | 0.835 | 0.990 | 1.227 | MHz |
| model_q_own (Q of the model) | 0.60 to 0.85 | 0.709 | 0.708 | 0.708 | 0.711 | |
| model_q (model against transistors) | at most 3 | 0.18 | 0.11 | 0.24 | 0.31 | % |
| model_thd (model against transistors, 100 kHz, 0.8 Vpp) | at most 3 | 0.83 | 0.11 | 0.33 | 1.20 | dB |
| core_f0 (whole core) | 0.65 to 1.35 | 1.001 | 0.832 | 0.987 | 1.225 | MHz |
| core_q (whole core) | 0.60 to 0.85 | 0.708 | 0.708 | 0.706 | 0.709 | |
| startup_dvdd (largest LP - VIN, 50 to 60 us after VDD, dvdd 20 us late) | at most 50 | 1.01 | 1.41 | 1.22 | 0.51 | mV |
| power_down (VDD current, IREF 0, dvdd present) | at most 2, fast_hot | | | | 0.045 | uA |
| trim_codes_lost | 0 | 0 | 0 | 0 | 0 | |
| trim code chosen at 27 C | | 15 | 2 | 15 | 29 | |
| trim_code_margin | at least 2 | 15 | 2 | 15 | 2 | codes |
| trimmed_f0 (chosen code, own temperature) | 0.97 to 1.03 | 1.001 | 1.010 | 0.988 | 0.989 | MHz |
| trimmed_q | 0.60 to 0.85 | 0.708 | 0.715 | 0.706 | 0.701 | |
| trim_step_max (27 C) | at most 1.6 | 1.55 | 1.52 | 1.54 | 1.59 | % |
| trim_step_min (27 C) | at least 1.0 | 1.51 | 1.49 | 1.50 | 1.53 | % |

Rows of the operating window from the same run, each at the corner where its end binds (doc/design_notes.rst, Operating window):

| row | condition | corner | limit | value | unit |
|---|---|---|---|---|---|
| thd_iref_low | THD, 100 kHz, 0.8 Vpp, IREF 9 uA | slow_hot | at most -50 | -77.2 | dBc |
| thd_iref_high | THD, 100 kHz, 0.8 Vpp, IREF 11 uA | slow_hot | at most -50 | -67.4 | dBc |
| thd_vcm_low | THD, 100 kHz, 0.8 Vpp, VCM 1.45 V | slow_hot | at most -50 | -68.8 | dBc |
| thd_vcm_high | THD, 100 kHz, 0.8 Vpp, VCM 1.55 V | slow_cold | at most -50 | -72.9 | dBc |
| thd600k_iref_low | THD, 600 kHz, 0.8 Vpp, IREF 9 uA | slow_cold | at most -50 | -51.7 | dBc |
| thd600k_iref_high | THD, 600 kHz, 0.8 Vpp, IREF 11 uA | slow_hot | at most -50 | -53.8 | dBc |
| thd600k_vcm_low | THD, 600 kHz, 0.8 Vpp, VCM 1.45 V | slow_hot | at most -50 | -54.0 | dBc |
| thd600k_vcm_high | THD, 600 kHz, 0.8 Vpp, VCM 1.55 V | slow_cold | at most -50 | -56.7 | dBc |
| pm_xpeak_source_iref_low | X-loop phase margin of DVCC1 sourcing its largest bench current, IREF 9 uA | slow_hot | at least 50 | 71.3 | deg |
| pm_xpeak_source_iref_high | as above, IREF 11 uA | slow_hot | at least 50 | 67.6 | deg |
| pm_xpeak_sink_iref_low | X-loop phase margin of DVCC1 sinking its largest bench current, IREF 9 uA | slow_hot | at least 50 | 73.8 | deg |
| pm_xpeak_sink_iref_high | as above, IREF 11 uA | fast_hot | at least 50 | 71.4 | deg |

The model rows (model_f0, model_f0_own, model_q_own, model_q and model_thd) are from the Verilog-A model fitted to block runs of the extracted DVCC, against the extracted filter, in the same run. The model, its fit and its distortion sweeps are described in the datasheet, doc/datasheet.rst.

The startup figure grew from about 1.3 us to 4.4 us at tt and 10.8 us at slow_cold once the bench ran the whole core: until the shifters' outputs are defined on the ramp (VDD about 1.5 to 1.9 V), no tap of R2 and R3 is closed. The merged netlists draw mismatch once for each device, as the schematic does, where Magic's netlists drew it for each finger. offset_sigma reads 8.9 mV here. A change to the extracted netlist gives every sample other draws. Over four draws of 30 samples (120 in all) the sigma is 8.1 mV, against 8.4 mV for the core before the series resistors of the X caps (doc/design_notes.rst, X-loop margin in the closed filter). It stays an unmet stretch row after the three attempts of doc/design_notes.rst.

`signoff run signoff/dibiq_core.toml` of the same date found zero DRC errors in the PDK's deck and an LVS match for all eight cells, and tools/rules.py found no violation of LU.b, of the wide-metal spacing rules or of the rule on metal over the DVCCs' gates and rppd bodies in any of them. The rows that are not met yet, and every part not built yet, are listed in signoff/pending. Crossings of the corners are in doc/crossings.rst, all outside CI on the extracted layout: every block bench once before R2 and R3 became tapped strings, and the stab, zphase and trim benches again with the present core. Every X loop keeps at least 55.0 deg over 28 crossings. zphase_3 and zphase_4 leave their band with slow MOS at 105 C and low R and C, and the list names them.

## Verification

Each bench in benches/ is a plain ngspice deck, and each prints the figures of its rows. Python tools in tools/ read the waveforms.

| bench | what it does | figures |
|---|---|---|
| ac | AC sweep from a 1 kOhm source; tools/acread.py fits 1/LP(jw) over 0.1 to 3 f0 and takes the dominant pole pair | lp_f0_mhz, q, lp_gain_10k_db, atten_10m_db |
| noise | .noise at LP, integrated from 1 kHz to 1 MHz | lp_noise_uv |
| thd | 100 kHz, 0.8 Vpp about VCM, the last 5 of 7 periods | thd_dbc |
| thd600k | 600 kHz, 0.8 Vpp about VCM, the last 5 of 9 periods | thd600k_dbc |
| tran | supply, VCM and IREF ramp in 10 us, then 100 kHz 0.8 Vpp with a 10 MHz 100 mVpp ripple, read over the last period from 15 to 25 us; no figure unless the 100 kHz gain is within 0.5 dB of 0 dB | ripple_atten_db, tran_gain_db |
| supply | supply ramp, then idle, mean VDD current | idd_ma |
| startup | the whole core: supply ramp from discharged capacitors, VIN 100 mV above VCM, dvdd 20 us after VDD, every tap line low; no figure unless LP ends within 50 mV of VIN | settle_us, lp_error_mv (largest LP - VIN from 50 to 60 us) |
| offset | supply ramp, then the mean of LP - VIN at DC from 15 to 20 us, one value per mismatch sample | lp_offset_mv |
| stab | tools/xloop.py: the extracted filter with each X loop opened in turn between x and the pair-B gate by a Tian probe, every other loop closed, the loads and source of the ac bench; the margin is read at the last fall of the return ratio through unity, because below about 10 MHz the return ratio belongs to the filter's outer loops | pm_x1_deg to pm_x4_deg, ugf_x1_mhz to ugf_x4_mhz |
| zphase | each DVCC with the X resistor and X cap of its place, phase of i(Z) over v(Y1) - v(Y2) at 1 MHz | zphase_1_deg to zphase_4_deg |
| recovery_overload | two cores, VIN held at 0.2 V and at VDD - 0.2 V through 1 kOhm for 20 us, then 100 kHz 0.8 Vpp; gain over two periods from 20 us after the release | recovery_low_gain_db, recovery_high_gain_db |
| recovery_iref | IREF off for 20 us, then VIN stepped by 100 mV 5 us after it returns; no figure unless LP ends within 10 mV of VIN | iref_recovery_us |
| device_voltage | the whole core, 100 kHz 0.8 Vpp in steady state at 3.6 V and VCM 1.8 V; tools/devvolt.py takes every MOS from ngspice's device listing | device_v_max |
| window, window600k | one deck: one core with IREF, VCM and the input frequency taken from the row, 0.8 Vpp, two periods or 6.7 us to settle and five measured; no figure unless the gain is within -1 to 1 dB (window, 100 kHz) or -6 to 3 dB (window600k, 600 kHz), as in thd and thd600k | thd_dbc |
| window_stab | DVCC1 alone at its largest X current in either direction (0.35 V across R1), with the X and Z loads of its place and its loop opened by a Tian probe, on a bias block fed with IREF taken from the row (10 uA for rows pm_xpeak_source and pm_xpeak_sink) | pm_xpeak_source_deg, pm_xpeak_sink_deg |
| model | tools/model_bench.py: the DVCC block runs of benches/model/ at the corner, the fit of the model parameters, then the ac and the 100 kHz 0.8 Vpp transient of the model filter and of the transistor filter (the extracted filter) | model_f0_mhz, model_q, transistor_f0_mhz, transistor_q, f0_error_pct, q_error_pct, model_thd_dbc, transistor_thd_dbc, thd_error_db, with HD2 and HD3 of each |
| core_ac | the ac bench on the whole core, every tap line low | lp_f0_mhz, q, lp_gain_10k_db, atten_10m_db |
| power_down | the whole core with IREF at zero and dvdd present, mean currents from 30 to 40 us of a transient | idd_down_ua, ivcm_down_ua, idvdd_down_ua |
| trim | tools/trim_search.py: the operating point at the reset code and 27 C, whose node voltages become nodesets; LP swept at every code at 27 C and every code's pole pair fitted at one order, the lowest that meets the fit's residual limit at every code; the code nearest 1 MHz on a log scale chosen; LP at that code at the corner's own temperature | trim_codes_lost, trim_fit_order, trim_code, trim_code_margin, untrimmed_f0_mhz, trim_f0_mhz, trimmed_f0_mhz, trimmed_q, trim_step_max_pct, trim_step_min_pct |

signoff/dibiq.toml (kind models) holds every row at the four locked corners and plants three circuit faults: tests/faults/r4_as_r1.patch (DVCC4 given the X load of DVCC1 in the schematic and the layout script, caught by row q), tests/faults/z_stage_wide.patch (every Z stage device of the DVCC 10 % wider than its X twin in the schematic and the layout script, caught by the model's own f0 row model_f0_own, because the block runs that the model is fitted from move with it) and tests/faults/tap14_open.patch (the drain of tap switch 14 left unconnected in the string's schematic and layout script, caught by row trim_codes_lost). It simulates the netlists of `make extract`, which merges the fingers of Magic's netlists with tools/merge_fingers.py. signoff/dibiq_core.toml (kind analog) runs DRC, LVS and extraction on the eight drawn cells at tt and the two extreme corners, holds the areas, reads the string's resistance at the reset code and the shifters' closed level and delays on their extracted cells, and plants a layout fault (tests/faults/pair_b_gate_open.patch, one pair-B gate left without its via, caught by LVS).

## Tools and setup

The project needs the sign-off command `signoff`, which runs every bench at every corner and holds each figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. Besides signoff, the project needs ngspice, OpenVAF, KLayout, Magic and Netgen with the IHP SG13G2 PDK under $PDK_ROOT, GNU make, and Python 3 with numpy, the klayout module, matplotlib and pytest.

On a fresh machine with these installed:

```
make layout     # build/gds/ for all eight cells
make extract    # Magic's netlists of every cell with their fingers merged, in build/merged/
make sim        # the whole filter at tt: f0, Q, the LP figures, noise and the function transient
make test       # pytest, tools/rules.py on every cell, then signoff run on every configuration in signoff/, then the pending list
make model      # build/model/dvcc.osdi from models/dvcc.va
make crossings  # the crossings of doc/crossings.rst, outside CI
make window     # both ends of IREF and of VCM at the four corners, outside CI
make sweeps     # THD of the model over amplitude and frequency at the four corners, outside CI
make offset-budget  # expected LP offset sigma from DC sensitivities at tt, each device's share, outside CI
make plots      # the datasheet's curves from the extracted layout
```

`.ci/run` installs the Python and Debian packages it uses, builds the layout and then calls `make test`. `make gmid` regenerates the gm/ID table.

tools/trim_ladder.py sizes the tap ladder of R2 and R3 and writes cells/dibiq_trim_string.sp. `signoff sim blocks/dibiq_blocks.toml BENCH --samples 0` runs the trim's block benches (tap_switch, trim_string and the level shifters' shift_delay, shift_static and shift_power_up) outside CI. The shifters' design, results and rail heights, the ladder and the trim search are in doc/design_notes.rst. The trim register that drives tap0 to tap31 is not built yet.

## Documents

- doc/datasheet.rst is the datasheet: pins, operating conditions, electrical characteristics, typical curves and limits of use.
- doc/design_review.rst holds the findings of both design reviews with their fixes and the runs that cover them.
- doc/design_notes.rst records each design failure met during the work, with its cause and fix.
- doc/crossings.rst holds the crossing table.
