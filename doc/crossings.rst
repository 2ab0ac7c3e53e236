Crossings and mismatch
======================

The specification's corners are tt, ss_cold (ss, 0.36 V, 0 C, wcs passives) and ff_hot (ff, 0.44 V, 70 C, bcs passives), and CI holds every row at those three. The runs below cover the other ends of the ranges, outside CI, on the schematic. They were made with `make crossings` and `make mismatch`, whose corners are in the crossings configuration under `sweeps/`: ss at 0.44 V and 0 C, ff at 0.36 V and 70 C, tt at 0.36 V and 70 C and at 0.44 V and 0 C, ss transistors with bcs passives and ff transistors with wcs passives, both at 0.40 V and 27 C, and tt at 0.36 V and 0.44 V and 27 C.

The fdamp, latch, int1_offset and int1_hold runs were made on the netlist before the stability bench's break ports were added, and the clocks, header, stability and mod_startup runs on the netlist of this landing; the break ports join into one net and leave the other benches' figures unchanged at tt. Each bench ran once at each corner, without mismatch. The INT1 hold bench then had a time-out of 30 minutes, since raised to 90 minutes.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 26 10 11 11 11 11 10 10

   * - Row (limit)
     - ss 0.44 V 0 C
     - ff 0.36 V 70 C
     - tt 0.36 V 70 C
     - tt 0.44 V 0 C
     - ss, bcs
     - ff, wcs
     - Bench
   * - fdamp_gain (24 dB or more)
     - 43.3
     - 27.5
     - 36.3
     - 41.1
     - 42.4
     - 36.6
     - fdamp
   * - int1_step (within 1%)
     - +6.91, missed
     - -82.7, missed
     - -28.0, missed
     - +0.29
     - +6.30, missed
     - -9.59, missed
     - int1_offset
   * - int1_leak (within 0.25%)
     - no figure, time-out
     - 16.2, missed
     - 4.91, missed
     - no figure, time-out
     - no figure, time-out
     - 1.74, missed
     - int1_hold
   * - latch_decision (20 us or less)
     - 0.114
     - 0.042
     - 0.083
     - 0.054
     - 0.162
     - 0.037
     - latch
   * - latch_sign (no wrong decision)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - latch
   * - stability_int1 (45 deg or more)
     - no figure, run stopped
     - 49.2
     - 47.0
     - 46.4
     - 46.5
     - 46.6
     - stability
   * - stability_int2 (45 deg or more)
     - no figure, run stopped
     - 98.9
     - 93.6
     - 92.0
     - 91.1
     - 95.3
     - stability
   * - stability_cm (45 deg or more)
     - no figure, run stopped
     - 91.3
     - 86.9
     - 84.0
     - 87.2
     - 84.9
     - stability
   * - startup_int1_cm (10 mV or less)
     - 0.567
     - 0.073
     - 0.132
     - 0.568
     - 0.558
     - 0.247
     - mod_startup
   * - startup_int2_cm (10 mV or less)
     - 0.238
     - 0.036
     - 0.170
     - 0.0017
     - 0.194
     - 0.349
     - mod_startup
   * - startup_bias (10 mV or less)
     - 0.0059
     - 0.0010
     - 0.0019
     - 0.0009
     - 0.0033
     - 0.0013
     - mod_startup
   * - startup_boost (5% or less)
     - 0.0085
     - 0.0003
     - 0.0045
     - 0.0173
     - 0.0085
     - 0.0168
     - mod_startup
   * - dead_time (5% or less)
     - 0.27
     - 0.078
     - 0.16
     - 0.10
     - 0.32
     - 0.074
     - clocks
   * - gap_edge (3 or more)
     - 13.3
     - 6.11
     - 7.59
     - 10.1
     - 11.9
     - 7.22
     - clocks
   * - boost_start (1.8 VDD or more)
     - 1.93
     - 1.92
     - 1.93
     - 1.93
     - 1.93
     - 1.93
     - clocks
   * - boost_end (1.6 VDD or more)
     - 1.91
     - 1.75
     - 1.87
     - 1.86
     - 1.91
     - 1.77
     - clocks
   * - header_drop (10 mV or less)
     - 49.5, missed
     - 0.081, refused
     - 0.151, refused
     - 17.6, missed
     - 1.74
     - 0.42
     - header
   * - header_off (1.5 nA or less)
     - 0.0070
     - 9.69, missed
     - 1.79, missed
     - 0.045
     - 0.034
     - 1.48
     - header

What failed, and why:

- INT1's step and leak miss at every crossing but tt at 0.44 V and 0 C. This is INT1's loss of state in each clock (design review finding 12), worst at ff, 0.36 V, 70 C, where the hold bench's state reached only 10% FS because so much of it was lost. int1_step and int1_leak stand in the pending list with these figures. The table's INT1 figures were read 5.1 us before the clock edge, after b2 falls, and with the former held-plate switch of 2 um by 1 um. Read 15 us before the edge and with the switch of 0.3 um by 0.15 um (failure note INT1 step too large at ss, 0.44 V, 0 C), ss at 0.44 V and 0 C reads +0.64% for int1_step and -0.083% for int1_leak, and ss with bcs passives reads +0.71% and -0.085%. int1_step reads -5.96% at ff, 0.36 V, 70 C and -0.63% at tt, 0.36 V, 70 C. The other INT1 figures at the crossings have not been rerun.
- The hold bench did not finish within 30 minutes at ss and tt at 0.44 V and 0 C and at ss with bcs passives. A copy of the ss, 0.44 V, 0 C run stopped at 9 ms showed A3, the amplifier of the bench's INT2 load, ringing in its common-mode loop once its output ran toward the rails (failure note A3's common-mode loop rings with its outputs at the rails). The case stands in the pending list as a3-common-mode-ring.
- The stability bench stopped at ss, 0.44 V, 0 C in its first transient, that of the phases and boosters, with "timestep too small" on vbp at 0.2 ms, so no margin was found there. It stands in the pending list as stability-ss-hiv-cold.
- The header bench draws a load current that it picks from the supply, 8 uA above 0.42 V, 40 nA below 0.38 V and 260 nA between, which is ff_hot's, ss_cold's and tt's active current. At the crossings the load therefore does not follow the corner: at ss and tt at 0.44 V the bench draws ff_hot's 8 uA, hence drops of 49.5 and 17.6 mV, and at 0.36 V and 70 C it draws 40 nA, a drop of under 0.2 mV that signoff refuses as a figure that seems not to be in mV. The header's drop at the crossings is therefore not known; the bench is listed in the pending list as header-bench-load. The off leakage at ff and tt at 0.36 V and 70 C misses as at ff_hot (header_off).

Mismatch
--------

`make mismatch` runs int1_offset over 60 fixed-seed mismatch samples (seed 1) at tt at 0.36, 0.40 and 0.44 V and 27 C, three times the 20 samples that CI runs at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 30 15 35

   * - Supply
     - int1_offset (within 1.5% FS)
     - Sigma (% FS)
     - int1_step at the nominal sample, and its spread over the samples (%)
   * - 0.36 V
     - -0.559 to +0.425
     - 0.236
     - -1.65, missed; -6.66 to +2.16
   * - 0.40 V
     - -0.320 to +0.264
     - 0.143
     - -0.63; -3.62 to +2.26
   * - 0.44 V
     - -0.167 to +0.160
     - 0.087
     - -3.78, missed; -5.83 to -1.85

The offset is met with a margin of about six sigma at each supply. The step error misses at 0.36 and 0.44 V at tt, and its spread under mismatch is one more sign that INT1's transfer, not its offset, is the open part of the block.
