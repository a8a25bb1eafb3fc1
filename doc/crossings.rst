Crossings
=========

Each block's shortest benches (ac, stab, zphase, supply, startup) were run once on the extracted layout, outside CI, at the crossings of process, supply, temperature and passives that the locked corners leave out. VCM was set to half the supply in every case. ``make crossings`` repeats the runs and writes its logs to build/crossings/. The cases with a process, resistor or capacitor corner outside the locked set are defined in crossings/dibiq_crossings.toml.

The figures below are from the extracted layout in the ``make crossings`` run of 2026-12-25, in which the filter testbenches simulate the extracted core and the stab and zphase testbenches the extracted DVCC with the core's X loads. That run came before R2 and R3 became tapped strings with their switches and shifters, and it has not been repeated since.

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

Trim search at the crossings
----------------------------

The trim bench (``trim`` in signoff/dibiq.toml) was run once at the five crossing cases by the commands of ``make crossings`` (2026-12-25, extracted filter with merged fingers, the present ladder of R2 and R3). Every trim row was met.

.. list-table::
   :header-rows: 1

   * - case
     - untrimmed f0 at 27 C (MHz)
     - code
     - trimmed f0 (MHz)
     - trimmed Q
     - largest step (%)
   * - slow_cold, VDD 3.6 V, VCM 1.8 V
     - 0.827
     - 2
     - 1.012
     - 0.715
     - 1.55
   * - fast_cold (ff, -40 C), VDD 3.6 V
     - 1.001
     - 15
     - 1.008
     - 0.706
     - 1.57
   * - fast_hot, VDD 3.0 V, VCM 1.5 V
     - 1.230
     - 29
     - 0.982
     - 0.701
     - 1.59
   * - slow_low_rc (ss, 105 C, low R and C), VDD 3.0 V
     - 1.225
     - 28
     - 0.993
     - 0.702
     - 1.58
   * - fast_high_rc (ff, -40 C, high R and C), VDD 3.6 V
     - 0.828
     - 2
     - 1.013
     - 0.714
     - 1.55

zphase at the two crossings where it left its band was run again with the tapped strings (``signoff sim crossings/dibiq_crossings.toml zphase`` with the supply and VCM of each case, 2026-12-25, merged netlists). At slow_low_rc, VDD 3.0 V, zphase_1 to zphase_4 read -0.320, -0.451, -0.4999 and -0.564 deg, so zphase_4 still misses. At fast_high_rc, VDD 3.6 V, they read 0.351, 0.413, 0.342 and 0.443 deg, all inside the band.
