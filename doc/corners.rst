Crossings of the ranges
=======================

The locked corners pair slow transistors with a low supply, cold or hot, and fast ones with a high
supply and heat. Once, outside CI, we ran each block's shortest bench at the crossings that the
specification's ranges allow as well. The configuration is ``mk/crossings.toml`` and
``make crossings`` runs it. The runs below are of 2026-12-21 on the schematic, with the blocks as
committed at that date, one run a bench and crossing with no mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - best case
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - worst case
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - best case
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - worst case

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - bias start_us
     - at most 1.0
     - 0.067
     - 0.020
     - 0.058
     - 0.053
   * - ota gain_db
     - at least 50
     - 56.6
     - 66.4
     - 63.6
     - 63.0
   * - ota settling_ns
     - at most 20
     - 7.1
     - 14.5
     - 9.9
     - 9.7
   * - ota pm_differential_deg
     - at least 60
     - 71.8
     - 78.0
     - 68.1
     - 76.6
   * - ota pm_common_deg
     - at least 60
     - 96.8
     - 93.2
     - 97.6
     - 93.2
   * - ota cascode_margin_mv
     - at least 0
     - **-7.9**
     - 23.2
     - 21.2
     - 33.7
   * - phases nonoverlap_ns
     - at least 0.5
     - 0.78
     - **0.47**
     - 0.67
     - 0.61
   * - phases enable_margin_ns, enable_hold_ns
     - 10 and 0.5
     - 22.5, 1.68
     - 22.5, 1.33
     - 21.8, 2.07
     - 22.8, 1.25
   * - phases slot_errors, first_phase_ok
     - 0 and 1
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
   * - phases rail_excursion_mv
     - at most 50
     - 103
     - 116
     - 103
     - 107
   * - comparator resolve_ns
     - reported
     - 0.87
     - 0.96
     - 2.83
     - 0.62
   * - comparator decision_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator dac_bit_errors, dac_sign_errors
     - 0 and 0
     - 0, 0
     - 0, 0
     - **4, 2**
     - 0, 0
   * - feedthrough quarter_line_dbc, no mismatch
     - at most -76
     - -94.4
     - -83.2
     - -83.3
     - not run

Three crossings find faults that the locked corners do not show, and each is on the pending list.

- At ss_cold_bcs the comparator still decides right but takes 2.83 ns to resolve 1 mV, while the
  DAC's latch timing comes from an rppd and cap_cmim delay that best-case passives make short.
  Four DAC latches close on the old bit, and two steps then have the wrong sign. A DAC whose
  latch closes on a gate chain, about 4.5 ns after the strobe at ss_cold and ss_cold_bcs, reads no
  decision, latch or sign error at the four corners and the four crossings (comparator, eight
  runs, 2026-12-21). It is not in the committed design yet, because the whole modulator with it
  and two other changes stopped at tt (see the design notes).
- At ss_cold_high the gap between a phase line and the next one's complement falls to 0.47 ns
  against 0.5 ns. The fast supply shortens the pulse that sets it while the cold, slow devices
  keep the line edges slow.
- At ff_hot_low the OTA's top cascodes leave saturation by 7.9 mV at +/-0.3 V, though the gain
  still reads 56.6 dB. The top stack needs about 0.3 V at 85 C, and 1.08 V leaves no more.

The input sampling bench (15 min of CPU a run) was not run at the crossings, and the feedthrough
bench did not finish at ff_hot_wcs before these notes were written, so neither is covered here.
