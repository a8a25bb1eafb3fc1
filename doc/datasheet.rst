DIBIQ datasheet
===============

Description
-----------

DIBIQ is a continuous-time second-order low-pass filter with f0 = 1 MHz and Q = 0.707. It sits in the voltage and current sense paths of a PMIC and removes buck-converter switching ripple ahead of the housekeeping ADC. Its input drives only a gate, so the sense network sees a high impedance. f0 is trimmed once at final test through a 5-bit code that taps R2 and R3 together, and the code is held by a trim register on the logic supply dvdd.

The filter is the Kerwin-Huelsman-Newcomb state-variable biquad built from four differential voltage current conveyors (DVCCs). It is variant C of Table I in "Kerwin-Huelsman-Newcomb Filters Using DVCCs" (Section II), the variant in which LP, BP and HP all have positive polarity. Every capacitor returns to VSS and every resistor to the mid-rail node VCM. A bias block derives the gate lines of the four DVCCs from a 10 uA reference current. DIBIQ is designed on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors, for one 3.0 to 3.6 V supply from -40 to 105 C. The drawn core measures 405.5 x 236.2 um.

Block diagram
-------------

::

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

Each DVCC obeys the two port relations below, and the four DVCCs are connected as in the table that follows.

::

   v(X) - v(VCM) = v(Y1) - v(Y2)
   i(Z) = i(X)

.. list-table::
   :header-rows: 1

   * - block
     - Y1
     - Y2
     - X
     - Z
     - role
   * - DVCC1
     - VIN
     - LP
     - R1 to VCM
     - HP, with R5 to VCM
     - input summer
   * - DVCC2
     - HP
     - VCM
     - R2 to VCM
     - BP, with C1 to VSS
     - first integrator
   * - DVCC3
     - BP
     - VCM
     - R3 to VCM
     - LP, with C2 to VSS
     - second integrator
   * - DVCC4
     - VCM
     - BP
     - R4 to VCM
     - HP
     - damping

With voltages taken from VCM and G = 1/R, the network has the transfer functions and design equations below.

::

   LP/IN = G1 G2 G3 / D
   BP/IN = s C2 G1 G2 / D
   HP/IN = s^2 C1 C2 G1 / D
   D     = s^2 C1 C2 G5 + s C2 G2 G4 + G1 G2 G3

   w0 = sqrt(G1 G2 G3 / (C1 C2 G5))
   Q  = (1/G4) sqrt(C1 G1 G3 G5 / (C2 G2))

The expressions for w0 and Q are equations (6) of "Kerwin-Huelsman-Newcomb Filters Using DVCCs". With C1 = C2 = C, R1 = R5 and R4 held equal to R2, they give R2 = R3 = R4 = 1/(w0 C) and R1 = R5 = R2/Q, so Q = R4/R1. The LP gain at DC is exactly 1, the BP gain at f0 is Q and the HP gain at high frequency is 1. The resistor values below come from tools/khn_size.py at C = 20 pF.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - drawn as
   * - R1, R5
     - 11.25 kOhm
     - rppd, 1 um by 43.53 um
   * - R4
     - 7.96 kOhm
     - rppd, 1 um by 30.7 um
   * - R2, R3
     - 7.96 kOhm nominal, 6.37 to 9.91 kOhm over the 32 codes
     - tapped rppd strings 10 um wide with an sg13_hv switch to VCM at each tap (F0 trim)
   * - C1 (BP)
     - 20 pF node total
     - four cap_cmim units of 56 um by 56 um and one of 21.3 um by 28.8 um (0.92 pF) for what the LP node carries beyond them: its 1 pF load, less what BP carries beyond LP in wiring, pin load and its third Y input
   * - C2 (LP)
     - 20 pF node total with the 1 pF LP load
     - four cap_cmim units of 56 um by 56 um
   * - X-node cap of DVCC1
     -
     - cap_cmim, 3 um by 3 um
   * - X-node caps of DVCC2 and DVCC3
     -
     - cap_cmim, 12 um by 12 um, through a 40 kOhm rppd of 0.5 um by 78.5 um
   * - X-node cap of DVCC4
     -
     - cap_cmim, 15.6 um by 15.6 um, through a 40 kOhm rppd of 0.5 um by 78.5 um

Each DVCC contains two source-degenerated PMOS pairs on 54 uA tails with their bodies on their sources, one cascoded NMOS mirror, and matched cascoded common-source X and Z stages at 60 uA. The mirror devices, the X and Z NMOS and their PMOS loads each have an rppd source resistor. The X loop is compensated by a Miller capacitor with a 41 kOhm nulling resistor and by a shunt capacitor from its high-impedance node to VSS. The Z stage is a copy of the X stage, so i(Z) follows i(X).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - limits
   * - vin
     - input
     - sense input, the Y1 gate of DVCC1
     - 0.8 Vpp about VCM
   * - lp
     - output
     - filter output, the Z node of DVCC3 with C2, high impedance
     - 1 pF to VSS with no DC path (the ADC driver gate)
   * - bp
     - output
     - band-pass node, the Z node of DVCC2 with C1, for characterization
     - at most 50 fF
   * - hp
     - output
     - high-pass node, the Z node of DVCC1 and DVCC4 with R5, for characterization
     - at most 50 fF
   * - vcm
     - input
     - mid-rail from the system, the return of R1 to R5 and the reference of every X voltage
     - VDD/2
   * - iref
     - input
     - reference current of the bias block
     - 10 uA into the pin
   * - vdd
     - supply
     - positive supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground, the return of C1, C2 and the X-node caps
     - 0 V
   * - dvdd
     - supply
     - logic supply of the trim register; the shifters take it as their input level
     - 1.08 to 1.32 V, may arrive after VDD
   * - tap0 to tap31
     - input
     - tap lines from the trim register; tap15 (the reset code) closes its tap when low, every other line when high
     - 0 or dvdd, one line active

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - note
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
     -
   * - VCM
     - VDD/2 - 0.05
     - VDD/2
     - VDD/2 + 0.05
     - V
     - 1.65 V at 3.3 V
   * - IREF
     - 9
     - 10
     - 11
     - uA
     - into iref
   * - temperature
     - -40
     - 27
     - 105
     - C
     -
   * - dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
     - may be absent; the reset code's tap is closed then
   * - LP load
     -
     - 1
     -
     - pF
     - to VSS, no DC path
   * - HP load
     -
     -
     - 50
     - fF
     -
   * - BP load
     -
     -
     - 50
     - fF
     -
   * - input signal
     -
     -
     - 0.8
     - Vpp
     - about VCM, from a 1 kOhm source in every testbench

Electrical characteristics
--------------------------

Every figure in this section is from the extracted layout in ``signoff run signoff/dibiq.toml`` of 2026-12-26, and the model rows are from the model bench of the same run. In that run the filter testbenches simulate the extracted filter with the tap-switch gates at the reset code (the whole core where a row says so), with the fingers of each device merged. The stab testbench opens each X loop of that filter in turn, and the zphase and window_stab testbenches simulate the extracted DVCC with the core's load subcircuits and the X-node wiring read from the extracted core. In the source column, extracted means this run. Min and max are the least and greatest values over the four locked corners below, and typ is the value at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD (V)
     - VCM (V)
     - temperature (C)
     - R, C
   * - tt
     - tt
     - 3.3
     - 1.65
     - 27
     - typical
   * - slow_cold
     - ss
     - 3.0
     - 1.5
     - -40
     - high, high
   * - slow_hot
     - ss
     - 3.0
     - 1.5
     - 105
     - high, low
   * - fast_hot
     - ff
     - 3.6
     - 1.8
     - 105
     - low, low

The rows from lp_f0 to noise_120 are the specification's locked rows, and the rows from tran_gain on are the project's own rows in signoff/dibiq.toml. The rows offset_sigma and noise_120 are the specification's stretch rows, which gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 14 32 7 7 7 11 5 8 9

   * - row
     - conditions
     - min
     - typ
     - max
     - limit
     - unit
     - status
     - source
   * - lp_f0
     - frequency of the dominant LP pole pair, untrimmed
     - 0.833
     - 1.001
     - 1.225
     - 0.65 to 1.35
     - MHz
     - met
     - extracted
   * - q
     - quality factor of the dominant LP pole pair
     - 0.706
     - 0.708
     - 0.709
     - 0.60 to 0.85
     -
     - met
     - extracted
   * - lp_gain_10k
     - LP gain at 10 kHz
     - -0.003
     - -0.002
     - -0.002
     - -0.5 to 0.5
     - dB
     - met
     - extracted
   * - atten_10m
     - attenuation from VIN to LP at 10 MHz
     - 33.0
     - 36.0
     - 38.7
     - at least 30
     - dB
     - met
     - extracted
   * - noise
     - LP output noise from 1 kHz to 1 MHz, rms, from .noise
     - 88.8
     - 99.5
     - 117.9
     - at most 200
     - uV
     - met
     - extracted
   * - thd
     - THD at 100 kHz with 0.8 Vpp about VCM, from a transient
     - -89.0
     - -87.6
     - -72.8
     - at most -50
     - dBc
     - met
     - extracted
   * - idd
     - idle supply current from VDD, at tt only
     -
     - 0.936
     -
     - at most 1.0
     - mA
     - met
     - extracted
   * - function_tt
     - 10 MHz ripple attenuation in a transient from power-up with a 100 kHz 0.8 Vpp signal passing, at tt only
     -
     - 36.1
     -
     - at least 30
     - dB
     - met
     - extracted
   * - function
     - as function_tt, at every corner
     - 33.1
     - 36.1
     - 38.8
     - at least 30
     - dB
     - met
     - extracted
   * - pm_x1
     - phase margin of the X loop of DVCC1, opened between X and the pair-B gate inside the filter with every other loop closed, at the last fall of the return ratio through unity
     - 62.7
     - 63.9
     - 64.5
     - at least 50
     - deg
     - met
     - extracted
   * - pm_x2
     - as pm_x1, DVCC2
     - 55.1
     - 58.2
     - 60.6
     - at least 50
     - deg
     - met
     - extracted
   * - pm_x3
     - as pm_x1, DVCC3
     - 63.9
     - 65.8
     - 67.4
     - at least 50
     - deg
     - met
     - extracted
   * - pm_x4
     - as pm_x1, DVCC4
     - 61.7
     - 65.7
     - 68.7
     - at least 50
     - deg
     - met
     - extracted
   * - startup
     - time from VDD at 90 % until LP stays within 10 mV of its final value, whole core, capacitors discharged, dvdd 20 us after VDD
     - 1.24
     - 4.40
     - 10.74
     - at most 50
     - us
     - met
     - extracted
   * - model_f0
     - difference of the model's f0 from the transistors' f0, in percent of the latter
     - 0.09
     - 0.19
     - 0.31
     - at most 3
     - %
     - met
     - model and extracted
   * - offset_sigma
     - LP offset from VIN, untrimmed, sigma of 30 mismatch samples at tt
     -
     - 8.9
     -
     - at most 5
     - mV
     - unmet (stretch)
     - extracted
   * - noise_120
     - as noise
     - 88.8
     - 99.5
     - 117.9
     - at most 120
     - uV
     - met (stretch)
     - extracted
   * - tran_gain
     - 100 kHz gain to LP in the function transient after power-up
     - -0.005
     - -0.002
     - -0.002
     - -0.5 to 0.5
     - dB
     - met
     - extracted
   * - thd_600k
     - THD at 600 kHz (0.6 f0) with 0.8 Vpp about VCM, from a transient
     - -57.4
     - -57.4
     - -56.4
     - at most -50
     - dBc
     - met
     - extracted
   * - pm_xpeak_source
     - X-loop phase margin of DVCC1 sourcing its largest bench current (0.35 V across R1)
     - 69.3
     - 73.3
     - 73.7
     - at least 50
     - deg
     - met
     - extracted
   * - pm_xpeak_sink
     - X-loop phase margin of DVCC1 sinking its largest bench current (0.35 V across R1)
     - 72.9
     - 75.3
     - 76.1
     - at least 50
     - deg
     - met
     - extracted
   * - zphase_1
     - phase of i(Z) over v(Y1) - v(Y2) at 1 MHz, DVCC1 with R1
     - -0.260
     - 0.048
     - 0.310
     - -0.5 to 0.5
     - deg
     - met
     - extracted
   * - zphase_2
     - as zphase_1, DVCC2 with R2
     - -0.426
     - -0.004
     - 0.354
     - -0.5 to 0.5
     - deg
     - met
     - extracted
   * - zphase_3
     - as zphase_1, DVCC3 with R3
     - -0.474
     - -0.063
     - 0.284
     - -0.5 to 0.5
     - deg
     - met
     - extracted
   * - zphase_4
     - as zphase_1, DVCC4 with R4
     - -0.462
     - -0.011
     - 0.373
     - -0.5 to 0.5
     - deg
     - met
     - extracted
   * - q_mismatch
     - Q of every one of 30 mismatch samples at tt
     - 0.698
     -
     - 0.718
     - 0.60 to 0.85
     -
     - met
     - extracted
   * - lp_f0_mismatch
     - f0 of every one of 30 mismatch samples at tt
     - 0.992
     -
     - 1.008
     - 0.65 to 1.35
     - MHz
     - met
     - extracted
   * - recovery_overload_low
     - 100 kHz gain 20 us after VIN is released from 0.2 V, held there for 20 us through 1 kOhm
     - -0.005
     - -0.001
     - -0.001
     - -0.5 to 0.5
     - dB
     - met
     - extracted
   * - recovery_overload_high
     - as recovery_overload_low, released from VDD - 0.2 V
     - -0.005
     - -0.001
     - -0.001
     - -0.5 to 0.5
     - dB
     - met
     - extracted
   * - recovery_iref
     - time until LP settles within 10 mV of VIN after a 100 mV step 5 us after IREF returns from 20 us off
     - 0.35
     - 0.43
     - 0.51
     - at most 50
     - us
     - met
     - extracted
   * - device_voltage
     - largest steady-state magnitude of Vgs, Vds or Vgd of any MOS of the whole core, VDD 3.6 V and VCM 1.8 V at every corner, 100 kHz 0.8 Vpp signal
     - 2.73
     - 2.91
     - 3.06
     - at most 3.3
     - V
     - met
     - extracted
   * - model_f0_own
     - f0 of the model with DVCC parameters fitted at the corner
     - 0.835
     - 1.003
     - 1.227
     - 0.65 to 1.35
     - MHz
     - met
     - model
   * - model_q_own
     - Q of the model with DVCC parameters fitted at the corner
     - 0.708
     - 0.709
     - 0.711
     - 0.60 to 0.85
     -
     - met
     - model
   * - model_q
     - difference of the model's Q from the transistors' Q, in percent of the latter
     - 0.11
     - 0.18
     - 0.31
     - at most 3
     - %
     - met
     - model and extracted
   * - model_thd
     - difference of the model's THD from the transistors' THD at 100 kHz and 0.8 Vpp, in dB
     - 0.11
     - 0.83
     - 1.20
     - at most 3
     - dB
     - met
     - model and extracted

The five model rows are from the same run, in which the model bench fits the model to block runs of the extracted DVCC at each corner and compares it with the extracted core.

zphase_2 to zphase_4 are met with X-node caps sized to the extracted wiring, after the compensation was split into Miller and shunt caps (Design notes, sections Phase of i(Z) over v(Y) and the X-loop margin, and Lead of the copied Miller current). Their margin to the +/-0.5 deg band is 0.03 to 0.07 deg at fast_hot. At the crossing of slow MOS at 105 C with low R and C, zphase_3 and zphase_4 leave the band (Crossings).

pm_x2 to pm_x4 are met with a 40 kOhm rppd in series with each X-node cap of DVCC2 to DVCC4. The damping loop couples the X loops of DVCC2 and DVCC4 from about 10 to 25 MHz, and without the resistors pm_x2 and pm_x4 read 48.2 to 49.7 deg (Design notes, X-loop margin in the closed filter).

The stretch row noise_120 is met at every corner, with 117.9 uV at slow_hot. The stretch row offset_sigma is unmet. The 30-sample sigma on the extracted layout is 8.9 mV (8.1 mV over four draws of 30 samples), and the expected sigma from DC sensitivities (``make offset-budget`` at tt, 2026-12-25, before R2 and R3 became tapped strings) was 7.3 mV on the extracted layout and 8.3 mV on the schematic, where 30 samples gave 9.0 mV. The pairs give the largest share, and three recorded attempts show that 5 mV needs about three times the area of every matched pair (Design notes, Offset by design). Offset trim is the way past the limit.

Operating window
----------------

The rows below hold the THD and the X-loop margins at the ends of the IREF and VCM ranges. Each is judged at the one corner where its end binds among the four (Design notes, Operating window, from the commands of ``make window``). The figures are from the extracted layout in ``signoff run signoff/dibiq.toml`` of 2026-12-26.

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - corner
     - value
     - limit
     - unit
   * - thd_iref_low
     - THD, 100 kHz, 0.8 Vpp, IREF 9 uA
     - slow_hot
     - -77.2
     - at most -50
     - dBc
   * - thd_iref_high
     - THD, 100 kHz, 0.8 Vpp, IREF 11 uA
     - slow_hot
     - -67.4
     - at most -50
     - dBc
   * - thd_vcm_low
     - THD, 100 kHz, 0.8 Vpp, VCM 1.45 V
     - slow_hot
     - -68.8
     - at most -50
     - dBc
   * - thd_vcm_high
     - THD, 100 kHz, 0.8 Vpp, VCM 1.55 V
     - slow_cold
     - -72.9
     - at most -50
     - dBc
   * - thd600k_iref_low
     - THD, 600 kHz, 0.8 Vpp, IREF 9 uA
     - slow_cold
     - -51.7
     - at most -50
     - dBc
   * - thd600k_iref_high
     - THD, 600 kHz, 0.8 Vpp, IREF 11 uA
     - slow_hot
     - -53.8
     - at most -50
     - dBc
   * - thd600k_vcm_low
     - THD, 600 kHz, 0.8 Vpp, VCM 1.45 V
     - slow_hot
     - -54.0
     - at most -50
     - dBc
   * - thd600k_vcm_high
     - THD, 600 kHz, 0.8 Vpp, VCM 1.55 V
     - slow_cold
     - -56.7
     - at most -50
     - dBc
   * - pm_xpeak_source_iref_low
     - X-loop phase margin of DVCC1 sourcing its largest bench current, IREF 9 uA
     - slow_hot
     - 71.3
     - at least 50
     - deg
   * - pm_xpeak_source_iref_high
     - as above, IREF 11 uA
     - slow_hot
     - 67.6
     - at least 50
     - deg
   * - pm_xpeak_sink_iref_low
     - X-loop phase margin of DVCC1 sinking its largest bench current, IREF 9 uA
     - slow_hot
     - 73.8
     - at least 50
     - deg
   * - pm_xpeak_sink_iref_high
     - as above, IREF 11 uA
     - fast_hot
     - 71.4
     - at least 50
     - deg

The least margin is at 600 kHz with IREF at 9 uA at slow_cold, 1.4 dB inside the limit.

Typical curves
--------------

The curves below are from the extracted layout, drawn by ``make plots`` on 2026-12-26 from ``signoff sim signoff/dibiq.toml BENCH --corner CORNER`` runs of the ac, noise and startup testbenches.

.. figure:: lp_response.png

   LP magnitude and phase from VIN at tt, slow_cold and fast_hot.

.. figure:: noise_density.png

   LP output noise density at tt and slow_hot.

.. figure:: startup.png

   Power-up of the whole core at tt. VDD, VCM and IREF ramp in 10 us from discharged capacitors, with VIN 100 mV above VCM and dvdd absent until 20 us. The reset tap of R2 and R3 closes at about 12 us, and LP follows VIN from then on.

.. figure:: layout.png

   The drawn core, 405.5 x 236.2 um (95,787 um2 in ``signoff run signoff/dibiq_core.toml`` of 2026-12-26). The four DVCCs are abutted in one row under a channel of metal3 tracks, and C1 and C2 are interleaved as eight 56 um units in two rows. R2 and R3 lie under the capacitor array as two tapped strings, with the row of level shifters between them.

Changes from the published design
---------------------------------

The published design is variant C as simulated in Section III of "Kerwin-Huelsman-Newcomb Filters Using DVCCs". It runs on +/-1.5 V with the 0.5 um CMOS DVCC of its Fig. 4 (sizes in its Table III) and the bias voltages VB1 = VB2 = -0.52 V, and it uses C1 = C2 = 10 pF, R2 = R3 = R4 = 15.9 kOhm and R1 = R5 = 22.5 kOhm. DIBIQ keeps the network and its design equations (Section II, equations (6) and (7)). The DVCC is DIBIQ's own circuit, sized from a gm/ID table of sg13_hv. The changes are listed below with their reasons. Simulated figures in the reasons are from the schematic runs recorded in the Design notes (``signoff sim signoff/dibiq.toml BENCH --corner CORNER`` of 2026-12-24 and 2026-12-25), and the others are the design review's hand calculations (Design review, first table).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - reason
   * - One 3.0 to 3.6 V supply with sg13_hv MOS, rppd resistors and cap_cmim capacitors, in place of +/-1.5 V and a 0.5 um process.
     - These are the supply and process of the PMIC.
   * - Every resistor returns to VCM at VDD/2 and every capacitor to VSS, where the published circuit returns both to ground.
     - The filter has one supply, so its signals are referred to the mid-rail node that the system provides.
   * - C = 20 pF with every resistor halved (R2 to R4 7.96 kOhm, R1 and R5 11.25 kOhm).
     - The class-A output stages inject their current noise into every node through R, so a lower impedance level lowers the LP noise. At 10 pF the design review's hand calculation left 7 % margin on the 200 uV limit.
   * - The gate lines come from a cascoded mirror driven by a 10 uA reference current, in place of fixed bias voltages.
     - The specification asks for a cascoded mirror that distributes a 10 uA reference current. Every line is set by IREF alone, so the block has no loop and no zero-current state. A first bias block with such a loop stayed at zero current at slow_cold.
   * - Each pair half is a PMOS device with its body on its own source, in its own n-well.
     - Pair A's common mode follows VIN. With its bodies on a rail its gm would move with VIN, and the design review put HD2 near -55 dBc.
   * - Both pairs are degenerated by 4.2 kOhm a side, on 54 uA tails.
     - At 0.6 f0 and 0.8 Vpp the pairs carry about 0.35 V of Y1 - Y2, which must stay linear. The linear range follows the tail current times the degeneration, so the tails were raised from 40 to 54 uA with the resistors cut in step, which lowers the noise of the pair section within the 0.95 mA supply budget.
   * - The mirror, the X and Z NMOS and the PMOS loads have rppd source resistors.
     - They divide the devices' current noise and threshold mismatch by 1 + gm Rs without gate area on n1 or nd, the X loop's inner nodes. LP noise at slow_hot fell from 156.2 to 117.9 uV on the schematic over the attempts recorded in the Design notes.
   * - The X and Z stages are matched cascoded common-source NMOS stages with PMOS current-source loads, at 60 uA each.
     - The inverting stage makes the X loop negative. The shared cascodes hold both drains at the same voltages and raise the Z output resistance, so i(Z) matches i(X). At 0.6 f0 and 0.8 Vpp DVCC1 must carry 31 uA in X, while a 40 uA stage could source only 38 uA, and the thd600k testbench read -49.6 dBc at tt before the change and -54.8 dBc after it.
   * - The X loop has a 216 fF Miller capacitor with a 41 kOhm nulling resistor and a 294 fF shunt capacitor to VSS.
     - Z copies the Miller current, which leads the current in R by about w Cc (R + 1/gm2), so it grows with R. With Miller compensation alone DVCC1, which has the largest R, read +1.3 deg at slow_cold with no X cap. The shunt part adds lag and no copied current. The resistor places a left-half-plane zero near the loop's unity gain.
   * - A cap_cmim sits on each X node, 3 um a side on X1, 12 um on X2 and X3 and 15.6 um on X4, sized with the wiring of the drawn core included. The caps of X2 to X4 reach their nodes through a 40 kOhm rppd each.
     - Z copies every current that leaves X, including the capacitive current, so i(Z) leads v(Y1) - v(Y2) while the finite X loop lags. The caps set the copied lead to cancel the X-loop lag at f0, and R1, the larger resistor, needs the smaller cap. The series resistors end each cap's action at 11 to 18 MHz, below the X-loop crossover, where the damping loop couples the X loops of DVCC2 and DVCC4. Without them pm_x2 and pm_x4 read 47 to 50 deg in the closed filter.
   * - C1 and C2 are drawn from one unit size, and C1 carries an extra unit of 0.92 pF.
     - LP carries the 1 pF gate of the ADC driver, so C2 is drawn smaller by that 1 pF and both integrating nodes carry the same total, as the design equations assume. The extra unit is that 1 pF less what BP carries beyond LP in the extracted core (14 fF more wiring, its 50 fF pin load and a third Y input). With a unit of 0.68 pF, for the 1 pF alone, Q read 0.702 to 0.704 at the four corners.
   * - Only LP is a product output. HP and BP reach pins for characterization alone.
     - A load on HP places a pole at 1/(2 pi R5 C_HP) inside the loop and raises Q, to about 0.86 at fast_hot with 1 pF by the design review's hand calculation.

F0 trim
-------

R2 and R3 are rppd strings 10 um wide, each with a switch from every one of its 32 taps to VCM, and one code closes the same tap in both. Code k sets R2 and R3 so that f0 falls about 1.53 % a code at tt, and code 15, the reset code, lies 1.04 % below the nominal 7.96 kOhm, which puts f0 at 1.001 MHz at tt. Each tap line passes a level shifter from dvdd to VDD. The reset code's line is active low, so its tap is closed whenever dvdd is absent or the line is low, and every other tap is open then. A new tap closes in about 9 to 16 ns and an open one opens in about 110 to 180 ns (level shifter block bench, schematic), so a tap that takes over from another closes first.

The code is chosen once at 27 C, as at final test, as the code whose f0 lies nearest 1 MHz. The table gives the designed resistance of R2 and R3 and the f0 and Q of the extracted filter at tt and 27 C, from the trim bench of ``signoff run signoff/dibiq.toml`` of 2026-12-26, each code fitted at the trim search's one order (5).

.. list-table::
   :header-rows: 1

   * - code
     - R2, R3 (kOhm, designed)
     - f0 (MHz)
     - Q
   * - 0
     - 6.37
     - 1.256
     - 0.718
   * - 5
     - 6.83
     - 1.164
     - 0.714
   * - 10
     - 7.33
     - 1.080
     - 0.710
   * - 14
     - 7.76
     - 1.017
     - 0.708
   * - 15 (reset)
     - 7.88
     - 1.001
     - 0.708
   * - 16
     - 7.99
     - 0.987
     - 0.707
   * - 20
     - 8.46
     - 0.929
     - 0.705
   * - 25
     - 9.09
     - 0.862
     - 0.703
   * - 29
     - 9.63
     - 0.811
     - 0.701
   * - 31
     - 9.91
     - 0.787
     - 0.700

Trimmed f0 at each corner, with the code chosen at 27 C for the corner's process, R and C and then measured at the corner's own temperature (same run, extracted filter):

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - unit
   * - untrimmed f0 at 27 C (code 15)
     - 1.001
     - 0.825
     - 1.002
     - 1.238
     - MHz
   * - chosen code
     - 15
     - 2
     - 15
     - 29
     -
   * - trimmed f0 at the corner's temperature
     - 1.001
     - 1.010
     - 0.988
     - 0.989
     - MHz
   * - trimmed Q
     - 0.708
     - 0.715
     - 0.706
     - 0.701
     -
   * - largest f0 step between codes, 27 C
     - 1.55
     - 1.52
     - 1.54
     - 1.59
     - %

At code 0 and code 31 of the former ladder (0.8069 to 1.2531 of nominal), before the series resistors of the X caps, at tt and at the corner nearest each end, Q lay from 0.700 to 0.718, noise from 89.1 to 111.1 uV rms and THD at 100 kHz, 0.8 Vpp at most -79.9 dBc (Design notes, Codes at the ends of the ladder). The ladder leaves two codes of margin at slow_cold and at fast_hot, and none more. Codes 2 and 29 read 1.000 MHz there at 27 C, so each choice holds while f0 moves by less than about 0.75 %, and a process, R and C spread beyond the locked corners can leave the trim at the end of the ladder. At the five crossings of doc/crossings.rst the trim search chose codes 2 to 29 and met every trim row, with trimmed f0 from 0.980 to 1.015 MHz (Crossings). With IREF at zero and dvdd present, the VDD current of the whole core is 0.045 uA at fast_hot (0.24 uA from VCM, 0.036 uA from dvdd), from the power_down bench of the same run. The trim register is not part of the core yet.

Limits of use
-------------

The figures in this section are from the extracted layout in ``signoff run signoff/dibiq.toml`` of 2026-12-26.

LP must be loaded by the 1 pF gate of the ADC driver with no DC path. C2 is drawn for that load, and a different load changes the LP node's total capacitance and so f0 and Q. HP and BP must see at most 50 fF each, which is the load of every testbench. A larger load on HP raises Q, and a load on BP adds to C1.

The input range is 0.8 Vpp about VCM, characterized from a 1 kOhm source at 100 kHz and 600 kHz. Up to 1.2 Vpp the THD is given by the model sweeps below, with one transistor point at slow_cold, where the tail of DVCC1's input pair runs out of headroom first. After VIN is held at 0.2 V or at VDD - 0.2 V through 1 kOhm for 20 us, the 100 kHz gain to LP is within 0.01 dB of 0 dB 20 us after the release, at every corner. The crossings of process, supply, temperature and passives that the locked corners leave out were run on the extracted layout, the full set of block benches once before R2 and R3 became tapped strings and the stab, zphase and trim benches again with the present core (Crossings). Every block worked there. Every X loop keeps at least 55.0 deg in the closed filter over 28 crossings of process, R and C, supply and temperature. zphase_3 and zphase_4 reach -0.52 and -0.55 deg with slow MOS at 105 C and low R and C, outside the +/-0.5 deg band of their rows, and Q stayed between 0.705 and 0.710 in the earlier runs.

IREF may lie from 9 to 11 uA and VCM within 50 mV of VDD/2. Every row of this datasheet is met at 10 uA and VDD/2, and the THD rows at 100 kHz and 600 kHz and the phase margins of DVCC1 at its largest X current are met at each end of both ranges (Operating window). With IREF absent every current in the core is zero and the filter does not work. When IREF returns after 20 us off and VIN steps by 100 mV 5 us later, LP settles within 10 mV of VIN in at most 0.51 us.

The supply range is 3.0 to 3.6 V with VCM at half the supply. Every testbench drives VDD and VCM from ideal sources, so the rejection of supply and mid-rail disturbances and the source impedance that VCM may have are not characterized. At 3.6 V with the 100 kHz 0.8 Vpp signal, no MOS of the whole core sees more than 3.06 V in steady state (the level shifters' cascodes at slow_cold), against the 3.3 V rating of sg13_hv.

The following are not characterized:

- Density rules and antenna rules. ``signoff run signoff/dibiq_core.toml`` of 2026-12-26 ran density rules only on cells marked for them, and none is, and it did not run antenna rules. That run found zero errors in the PDK's DRC deck and an LVS match for all eight drawn cells.
- Wire resistance. The extractions of that run and of ``signoff run signoff/dibiq.toml`` carry wiring capacitance only, because neither configuration asks for resistance.
- The n-well junction capacitance of the pair sources, which Magic's extraction for the PDK does not give. One schematic run of the first design, whose pairs were half as wide, with 40 fF on each pair-source well moved the X-loop margins by at most 1.2 deg, so the wells are left out of the testbenches. That run was not repeated for the present pairs.
- Mismatch at any corner other than tt. Each mismatch row uses 30 samples at tt. The simulated netlists merge the fingers of each device, so mismatch is drawn once per device, as in the schematic.

Behavioural model
-----------------

models/dvcc.va is a Verilog-A model of the DVCC, compiled by OpenVAF. models/dibiq_model.sp builds the filter from four of them with the core's own load subcircuits, so R1 to R5, C1, C2 and the X-node caps are the PDK's rppd and cap_cmim at the corner, and adds the wiring capacitance of HP, BP, LP and VIN that the extracted core carries beyond the DVCCs' own ports. The model is continuous-time. Its small-signal port equations are

::

   v(X) - v(VCM) = (a1 (v(Y1) - v(VCM)) - a2 (v(Y2) - v(VCM))) / (1 + s tx) - rx i(X)
   i(Z)          = beta (i(X) + s cxz v(X)) - (gz + s cz) (v(Z) - v(VCM))

where i(X) is the current that X delivers into its load, and cxz is the X-node capacitance inside the DVCC and on the core's X wiring, whose current Z copies. Together with the X-node cap of each place it sets the lead that cancels the lag of the X loop.

The large-signal terms are these. Internally the X loop integrates the difference of the two pair currents. Each pair gives i = It u / (1 + psoft u^2 + abs(u)^psharp)^(1/psharp) with u = G vd / It, linear at first and flat past It, and It falls as the pair's common mode rises into the tail's headroom. The pair gain is G = g0 exp(gc1 c + gc2 c^2 + gc3 c^3) times a knee above and a knee below, where c is the common mode from VCM. The X error adds rx2 i(X)^2 + rx3 i(X)^3 to rx i(X). Z loses part of the copied current as a function of its own voltage and of i(X), and the X side loses the same function of v(X), so i(Z) gains loss(v(X), i(X)) - loss(v(Z), i(X)). The copy itself may bend beyond beta i(X), by zc2 i(X)^2 + zc3 i(X)^3 + zc4 i(X)^4 + zc5 i(X)^5, which a Z stage unlike its X twin shows. The class-A X stage sources at most isrc and sinks at most isnk, and the X voltage stays inside the range of its cascodes. Within vzhi of VDD and vzlo of VSS, Z keeps a square-law share of its source or sink current, rounded over wzhi and wzlo.

tools/dvcc_params.py fits every parameter at the corner from block runs of the extracted DVCC (benches/model): DC sweeps of the pair current against difference and common mode (common modes down to 0.45 V below VCM, the input range), of the DVCC's gain against common mode, of the class-A limits, of the X and Z ranges, of the X error against i(X), and of i(Z) against a forced X current with v(Z) and with v(X) moved, and AC runs of each DVCC with the X load of its place and of the Y and Z port admittances. No parameter is fitted to the filter's response or distortion. The values at tt are below (the model bench of ``signoff run signoff/dibiq.toml``, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - tt
   * - a1, a2
     - Y1 and Y2 gains to X, without load
     - 1.0000 to 1.0003
   * - tx
     - time constant of the closed X loop with the load of its place
     - 5.95 ns (DVCC1), 7.80 ns (DVCC2 to DVCC4)
   * - rx, rx2, rx3
     - X output resistance and its curvature
     - 70.2 Ohm, 4.1e4 V/A^2, 4.9e9 V/A^3
   * - beta
     - Z current gain
     - 1.0018 (DVCC1), 1.0012 (DVCC2 to DVCC4)
   * - zc2, zc3, zc4, zc5
     - bend of the Z copy beyond beta, per A, A^2, A^3 and A^4
     - 0.039, -3.0e3, -2.6e7, 1.7e12 (less than 0.4 nA within 50 uA of X current)
   * - cxz
     - X-node capacitance copied to Z
     - 522 fF (DVCC1), 607 to 628 fF (DVCC2 to DVCC4)
   * - gz, cz
     - Z output conductance and capacitance
     - 17.7 nS, 42.5 fF
   * - cy
     - Y input capacitance
     - 32.6 fF
   * - it0, g0
     - pair saturation current and gain with the tail in saturation
     - 54.0 uA, 144 uS
   * - psharp, psoft
     - sharpness and softness of the pair law
     - 9, 1.27
   * - gc1, gc2, gc3
     - pair gain against common mode, per V, V^2 and V^3
     - -1.22e-3, -2.99e-3, -1.98e-3
   * - vhead, vknee, sharp
     - headroom from VDD to the pair's common mode at which It starts to fall, and the knee's width and sharpness
     - 0.31 V, 0.53 V, 8
   * - isrc, isnk
     - class-A source and sink limits of X
     - 59 uA, 64 uA
   * - vxlo, vxhi
     - X range from VSS and from VDD
     - 0.80 V, 0.40 V
   * - vzlo, wzlo, vzhi, wzhi
     - Z range knees from VSS and from VDD, and their rounding
     - 0.518 V, 54 mV, 0.685 V, 28 mV

The model bench (``model`` in signoff/dibiq.toml) fits the parameters, runs the model's AC response and the transistors' (the extracted filter at the reset code), and takes f0 and Q of both from the dominant pole pair. It also runs both filters with 100 kHz and 0.8 Vpp about VCM and compares their THD. The results of the model bench in ``signoff run signoff/dibiq.toml`` of 2026-12-26 at each corner are below.

.. list-table::
   :header-rows: 1

   * - corner
     - model f0 (MHz)
     - transistor f0 (MHz)
     - f0 difference (%)
     - model Q
     - transistor Q
     - Q difference (%)
   * - tt
     - 1.0033
     - 1.0014
     - 0.19
     - 0.7089
     - 0.7076
     - 0.18
   * - slow_cold
     - 0.8352
     - 0.8326
     - 0.31
     - 0.7084
     - 0.7076
     - 0.11
   * - slow_hot
     - 0.9901
     - 0.9878
     - 0.23
     - 0.7077
     - 0.7060
     - 0.24
   * - fast_hot
     - 1.2265
     - 1.2254
     - 0.09
     - 0.7108
     - 0.7086
     - 0.31

.. list-table::
   :header-rows: 1

   * - corner
     - model THD, HD2, HD3 (dBc)
     - transistor THD, HD2, HD3 (dBc)
     - THD difference (dB)
   * - tt
     - -88.5, -92.7, -90.6
     - -87.6, -90.6, -90.7
     - 0.83
   * - slow_cold
     - -78.3, -83.6, -80.8
     - -78.5, -82.3, -81.3
     - 0.11
   * - slow_hot
     - -73.1, -76.0, -76.7
     - -72.8, -75.3, -76.8
     - 0.33
   * - fast_hot
     - -87.8, -88.9, -94.3
     - -89.0, -90.4, -94.6
     - 1.20

A slip in the DVCC that moves its block runs moves the model too. With every Z stage device and source resistor drawn 10 % wider than its X twin, in the schematic and the layout alike, the model reads f0 = 1.423 MHz at fast_hot (the planted fault in ``signoff run signoff/dibiq.toml`` of 2026-12-26), and the model's own f0 row fails. The copy fit of that slip misses its block runs by 3.3 to 5.7 times its tolerance, within its limit of 8, and the model carries the slip's Z copy as beta = 1.10 and a bend of about 24 nA at 40 uA of X sink current at tt.

Distortion
----------

The THD curves come from the model, run on 2026-12-25 by the commands of ``make sweeps`` (the four corners at once, each in its own copy of the tree) at the four locked corners, at 100 kHz from 0.1 to 1.2 Vpp and at 0.8 Vpp from 10 kHz to 1 MHz. THD is taken over harmonics 2 to 10 of LP in the last five periods. The same run simulates the transistors (the extracted core) at three points. Those runs came before R2 and R3 became tapped strings and before the series resistors of the X caps, and were not repeated.

.. figure:: thd_amplitude.png

   THD against input amplitude at 100 kHz, model at the four corners, transistor points marked.

.. figure:: thd_frequency.png

   THD against frequency at 0.8 Vpp, model at the four corners, transistor point marked.

.. list-table::
   :header-rows: 1

   * - point
     - model THD, HD2, HD3 (dBc)
     - transistor THD, HD2, HD3 (dBc)
     - model less transistors (dB)
   * - tt, 100 kHz, 0.8 Vpp
     - -88.4, -92.7, -90.5
     - -87.6, -90.6, -90.7
     - -0.8
   * - slow_cold, 100 kHz, 1.2 Vpp
     - -53.8, -60.6, -58.1
     - -53.3, -59.7, -57.8
     - -0.5
   * - slow_hot, 600 kHz, 0.8 Vpp
     - -58.9, -61.4, -62.5
     - -56.4, -58.0, -61.8
     - -2.4

At 100 kHz the model follows the transistors within 1.3 dB at every corner, with HD2 and HD3 each within 2 dB, and at slow_cold and 1.2 Vpp, where the tail of DVCC1's input pair runs out of headroom on the positive peaks, within 0.5 dB. At 600 kHz and slow_hot the model reads 3.4 dB less second harmonic than the transistors. There X sinks up to about 40 uA, and no block run covers the X loop's gain at that current, so the model's THD near f0 is a lower bound by about that much. The THD rows of this datasheet come from the transistors.
