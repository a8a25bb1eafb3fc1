Crossings
=========

Each block's shortest benches (ac, stab, zphase, supply, startup) were run once on the schematic, outside CI, at the crossings of process, supply, temperature and passives that the locked corners leave out. VCM was set to half the supply in every case. `make crossings` repeats the runs and writes its logs to build/crossings/. The cases with a process, resistor or capacitor corner outside the locked set are defined in crossings/dibiq_crossings.toml.

The figures below are from the schematic (estimated wire loads) in the `make crossings` run of 2026-12-24.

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
     - 0.836
     - 0.702
     - 72.9 / 62.5
     - 75.8
     - +0.358 / +0.569
     - 0.822
     - 1.39
   * - fast, cold, high supply
     - ff
     - -40
     - 3.6 / 1.8
     - typical
     - 1.012
     - 0.702
     - 69.1 / 60.2
     - 74.2
     - +0.211 / +0.337
     - 0.824
     - 1.31
   * - fast, hot, low supply
     - ff
     - 105
     - 3.0 / 1.5
     - low, low
     - 1.240
     - 0.708
     - 62.2 / 59.2
     - 69.7
     - -0.387 / -0.563
     - 0.818
     - 1.22
   * - slow MOS, low R and C
     - ss
     - 105
     - 3.0 / 1.5
     - low, low
     - 1.243
     - 0.709
     - 62.1 / 59.7
     - 69.4
     - -0.464 / -0.680
     - 0.812
     - 1.22
   * - fast MOS, high R and C
     - ff
     - -40
     - 3.6 / 1.8
     - high, high
     - 0.836
     - 0.702
     - 71.8 / 61.4
     - 75.8
     - +0.385 / +0.610
     - 0.827
     - 1.39

Every block worked in every case, and every row was met except zphase_2 to zphase_4. Those rows already miss at the locked corners and stand in the pending list. The crossing widens their spread from -0.680 deg (slow MOS with low R and C, where the X loop is slowest against the largest X current) to +0.610 deg (fast MOS with high R and C). Q stays between 0.702 and 0.709, so the filter figures are not at risk. The worst phase margin of the crossings is 59.2 deg (fast, hot, low supply), against 59.1 deg at fast_hot.
