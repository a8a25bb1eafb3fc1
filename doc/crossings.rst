Crossings
=========

Each block's shortest benches (ac, stab, zphase, supply, startup) were run once on the extracted layout, outside CI, at the crossings of process, supply, temperature and passives that the locked corners leave out. VCM was set to half the supply in every case. ``make crossings`` repeats the runs and writes its logs to build/crossings/. The cases with a process, resistor or capacitor corner outside the locked set are defined in crossings/dibiq_crossings.toml.

The figures below are from the extracted layout in the ``make crossings`` run of 2026-12-25, in which the filter testbenches simulate the extracted core and the stab and zphase testbenches the extracted DVCC with the core's X loads. That run came before R2 and R3 became tapped strings with their switches and shifters, and before the series resistors of the X caps, and it has not been repeated whole since. Its phase margins come from the former stab testbench, which held each DVCC alone with its Y inputs at VCM and so opened the damping loop. The margins in the closed filter and the trim search were run again with the present core (below).

.. list-table::
   :header-rows: 1

   * - case
     - MOS
     - temp (C)
     - VDD / VCM (V)
     - R, C
     - f0 (MHz)
     - Q
     - PM x1 / x2 to x4 (deg)
     - PM at peak X current (deg)
     - zphase x1 / x2 to x4 (deg)
     - idd (mA)
     - start-up (us)
   * - slow, cold, high supply
     - ss
     - -40
     - 3.6 / 1.8
     - high, high
     - 0.827
     - 0.707
     - 65.4 / 56.1
     - 73.5
     - +0.311 / +0.460
     - 0.936
     - 1.39
   * - fast, cold, high supply
     - ff
     - -40
     - 3.6 / 1.8
     - typical
     - 1.000
     - 0.706
     - 63.3 / 55.2
     - 74.5
     - +0.202 / +0.274
     - 0.937
     - 1.31
   * - fast, hot, low supply
     - ff
     - 105
     - 3.0 / 1.5
     - low, low
     - 1.219
     - 0.709
     - 63.4 / 58.3
     - 72.9
     - -0.263 / -0.479
     - 0.934
     - 1.23
   * - slow MOS, low R and C
     - ss
     - 105
     - 3.0 / 1.5
     - low, low
     - 1.222
     - 0.710
     - 64.1 / 59.1
     - 72.4
     - -0.319 / -0.563
     - 0.929
     - 1.23
   * - fast MOS, high R and C
     - ff
     - -40
     - 3.6 / 1.8
     - high, high
     - 0.826
     - 0.706
     - 64.5 / 55.1
     - 73.4
     - +0.351 / +0.521
     - 0.940
     - 1.39

Every block worked in every case. Every row was met except zphase_2 to zphase_4 at two crossings. With slow MOS at 105 C and low R and C, where the X loop is slowest against the largest X current, they read -0.507, -0.528 and -0.563 deg, and with fast MOS at -40 C and high R and C zphase_2 reads +0.521 deg, against the +/-0.5 deg band that the locked corners meet. The misses stand in signoff/pending as a project item. Q stays between 0.705 and 0.710 in every case, so the filter figures are not at risk. The least phase margin of the crossings is 55.1 deg (fast MOS, -40 C, high R and C), against 56.1 deg at slow_cold.

X-loop margins in the closed filter
-----------------------------------

The stab testbench opens each X loop inside the whole extracted filter in turn, with every other loop closed (tools/xloop.py). It was run at 28 crossings: the MOS, R and C of each case below, each at -40 and 105 C and at VDD 3.0 V (VCM 1.5 V) and 3.6 V (VCM 1.8 V), with ``signoff sim CONFIG stab --corner CASE --at vdd=... --at vcm=... --at temp=-40,105`` (2026-12-26, the present core, merged netlists). Each cell gives pm_x2 / pm_x4 in degrees.

.. list-table::
   :header-rows: 1

   * - case
     - MOS
     - R, C
     - -40 C, 3.0 V
     - -40 C, 3.6 V
     - 105 C, 3.0 V
     - 105 C, 3.6 V
   * - tt
     - tt
     - typical
     - 58.0 / 65.9
     - 58.0 / 65.9
     - 58.0 / 65.0
     - 58.1 / 65.0
   * - slow_cold
     - ss
     - high, high
     - 60.6 / 68.7
     - 60.7 / 68.7
     - 60.6 / 67.9
     - 60.7 / 67.9
   * - slow_hot
     - ss
     - high, low
     - 55.7 / 64.2
     - 55.8 / 64.3
     - 55.8 / 63.4
     - 55.9 / 63.4
   * - slow_low_rc
     - ss
     - low, low
     - 55.4 / 63.1
     - 55.5 / 63.1
     - 55.4 / 62.1
     - 55.5 / 62.1
   * - fast_hot
     - ff
     - low, low
     - 55.0 / 62.7
     - 55.0 / 62.7
     - 55.1 / 61.8
     - 55.1 / 61.7
   * - fast_cold
     - ff
     - typical
     - 57.7 / 65.7
     - 57.8 / 65.7
     - 57.8 / 64.9
     - 57.9 / 64.8
   * - fast_high_rc
     - ff
     - high, high
     - 60.1 / 68.2
     - 60.2 / 68.3
     - 60.3 / 67.5
     - 60.3 / 67.5

pm_x2 is the least of the four margins in every case, 55.0 deg at the least (fast_hot MOS, R and C at -40 C and 3.0 V). pm_x1 lies from 60.6 to 66.6 deg and pm_x3 from 63.2 to 68.0 deg. Before the series resistors of the X caps the same testbench read pm_x2 and pm_x4 of 47.7 and 47.4 deg at fast_cold, 48.7 and 47.9 deg at fast_high_rc and 49.7 and 50.7 deg at slow_low_rc, each at the case's own supply and temperature (Design notes, X-loop margin in the closed filter).

Trim search at the crossings
----------------------------

The trim bench (``trim`` in signoff/dibiq.toml) was run at the five crossing cases with the supply and VCM of each (``signoff sim CONFIG trim --corner CASE --at vdd=... --at vcm=...``, 2026-12-26, extracted filter with merged fingers, the present ladder of R2 and R3). Every trim row was met.

.. list-table::
   :header-rows: 1

   * - case
     - untrimmed f0 at 27 C (MHz)
     - code
     - trimmed f0 (MHz)
     - trimmed Q
     - largest step (%)
   * - slow_cold, VDD 3.6 V, VCM 1.8 V
     - 0.830
     - 2
     - 1.015
     - 0.715
     - 1.53
   * - fast_cold (ff, -40 C), VDD 3.6 V
     - 1.004
     - 15
     - 1.011
     - 0.706
     - 1.57
   * - fast_hot, VDD 3.0 V, VCM 1.5 V
     - 1.233
     - 29
     - 0.984
     - 0.701
     - 1.59
   * - slow_low_rc (ss, 105 C, low R and C), VDD 3.0 V
     - 1.229
     - 29
     - 0.980
     - 0.701
     - 1.58
   * - fast_high_rc (ff, -40 C, high R and C), VDD 3.6 V
     - 0.831
     - 3
     - 1.001
     - 0.713
     - 1.53

zphase was run again at the five crossing cases and at slow_hot with VDD 3.6 V and slow_cold with VDD 3.0 V (``signoff sim CONFIG zphase`` with the supply and VCM of each case, 2026-12-26, the present core, merged netlists). At slow_low_rc, VDD 3.0 V, zphase_1 to zphase_4 read -0.320, -0.467, -0.516 and -0.554 deg, so zphase_3 and zphase_4 miss. The same case read -0.451, -0.4999 and -0.564 deg for zphase_2 to zphase_4 before the series resistors of the X caps and the present ladder. Every other case lies inside the band, from -0.470 deg (zphase_4, fast_hot at 3.0 V) to 0.439 deg (zphase_4, fast_high_rc at 3.6 V).
