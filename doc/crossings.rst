Crossings and mismatch
======================

The specification's corners are tt, ss_cold (ss, 0.36 V, 0 C, wcs passives) and ff_hot (ff, 0.44 V, 70 C, bcs passives), and CI holds every row at those three. The runs below cover the other ends of the ranges, outside CI, on the schematic. They were made with `make crossings` and `make mismatch`, whose corners are in the crossings configuration under `sweeps/`: ss at 0.44 V and 0 C, ff at 0.36 V and 70 C, tt at 0.36 V and 70 C and at 0.44 V and 0 C, ss transistors with bcs passives and ff transistors with wcs passives, both at 0.40 V and 27 C, and tt at 0.36 V and 0.44 V and 27 C.

The fdamp and latch runs were made on the netlist before the stability bench's break ports were added, the clocks and mod_startup runs on the netlist after, and the header runs on the power-down revision of this landing; the break ports join into one net and leave the other benches' figures unchanged at tt. The int1_offset, int1_hold and stability runs were made again on the netlist of this landing, with INT1's held-plate switch of four 0.3 um by 0.15 um devices, C_S trimmed to 18.13 um, the amplifier reset switches split with their middle on vinv in phase 2, and both INT1 benches reading x1 before b2e falls with INT2's summing nodes held at vinv (failure notes INT1 step too large at ss, 0.44 V, 0 C and INT1's floating amplifier inputs in phase 2), by `signoff sim sweeps/crossings.toml int1_offset int1_hold stability --corner CORNER --samples 0`. Each bench ran once at each corner, without mismatch.

Crossings
---------

Every run in the table below predates the drawn INT1 and was made on its schematic with estimated wire loads and single capacitors, with the INT1 benches of that landing, which held the dac at VDD/2 and drove ideal gates. Since INT1 is drawn, `make crossings` simulates its extracted netlist. Only the INT1 benches have been run again since, in loop conditions (INT1 in loop conditions, below).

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
     - +0.59
     - -5.95, missed
     - -0.63
     - -0.043
     - +0.61
     - -0.30
     - int1_offset
   * - int1_leak (within 0.25%)
     - -0.083
     - 1.12, missed
     - 0.134
     - 0.017
     - -0.085
     - 0.068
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
     - 47.9
     - 48.8
     - 47.0
     - 46.6
     - 47.4
     - 46.3
     - stability
   * - stability_int2 (45 deg or more)
     - 90.9
     - 99.0
     - 93.7
     - 92.1
     - 91.1
     - 95.4
     - stability
   * - stability_cm (45 deg or more)
     - 88.8
     - 91.7
     - 87.2
     - 84.2
     - 87.2
     - 85.2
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
     - 0.96
     - 16.6, missed
     - 8.54
     - 3.47
     - 1.75
     - 11.9, missed
     - header
   * - header_off (1.5 nA or less)
     - 0.0029
     - 1.42
     - 0.32
     - 0.011
     - 0.0076
     - 0.20
     - header

What failed, and why:

- INT1's step and leak miss only at ff, 0.36 V, 70 C, by -5.95% and 1.12%, where the held plate still loses the most state in each phase 1 (design review finding 12). Before the held-plate switch was resized and the benches read x1 before b2e falls, they missed at every crossing but tt at 0.44 V and 0 C: -82.7% and 16.2% at ff, 0.36 V, 70 C, and a step too large by 6 to 7% at ss at 0.44 V and 0 C and with bcs passives. int1_step and int1_leak stand in the pending list with these figures.
- Before INT2's summing nodes were held at vinv, the hold bench did not finish within 30 minutes at ss and tt at 0.44 V and 0 C and at ss with bcs passives: A3, the amplifier of the bench's INT2 load, rang in its common-mode loop once its output ran toward the rails (failure note A3's common-mode loop rings with its outputs at the rails). The case stands in the pending list as a3-common-mode-ring.
- The stability bench first stopped at ss, 0.44 V, 0 C in its first transient, that of the phases and boosters, with "timestep too small" on vbp at 0.2 ms. Since the bench takes the phases, boosters and gate loads from the same include as the clocks bench, it runs at every crossing, with booster levels of 1.91 VDD at the end of a phase at ss, 0.44 V, 0 C.
- The header rows are from the power-down revision (8 um switch) and the header bench's present load, a copy of the modulator's active current that follows the corner by itself (failure note Header drop at ff_hot), run with `signoff sim sweeps/crossings.toml header`. That load was matched to mod_current only at tt, ss_cold and ff_hot. It draws 1.50 uA at ff, 0.36 V, 70 C and 1.39 uA at ff with wcs passives, where the drop misses as at ff_hot (header_drop), and the off leakage meets 1.5 nA at every crossing, 1.42 nA at the most. At tt at 0.36 V and 0.44 V and 27 C the drop is 4.75 and 5.51 mV and the off leakage 0.036 and 0.039 nA.

INT1 in loop conditions
-----------------------

int1_offset, int1_gain and int1_hold drive INT1 as the loop does: the dac cell at 0 or VDD in the ideal loop's bits, the switch gates from the header, phases and boosters on a host clock, and INT2 as the load of x1 (design review, findings 22 and 25). They were run at every crossing on the netlist of commit c458a4e, INT1 extracted, by `signoff sim sweeps/crossings.toml int1_offset int1_gain int1_hold --corner CORNER --samples 0`, once at each corner without mismatch. The step is the gain of INT1's transfer per clock at 10% FS against C_S/C_F, the leak the share of a held state of about 0.375 FS lost in a clock, the residue what C_H keeps at the end of b1e as a share of the state, and the offset the drift at zero input referred to the input.

.. list-table::
   :header-rows: 1

   * - Corner
     - int1_step (within 1%)
     - int1_leak (within 0.25%)
     - int1_residue (within 0.1%)
     - offset, nominal (% FS)
   * - ss, 0.44 V, 0 C
     - -0.892
     - -0.200
     - -0.0109
     - -0.0073
   * - ff, 0.36 V, 70 C
     - -2.34 (missed)
     - 1.64 (missed)
     - -1.2e-6
     - -0.0199
   * - tt, 0.36 V, 70 C
     - -1.10 (missed)
     - 0.0082
     - 4.6e-5
     - -0.0038
   * - tt, 0.44 V, 0 C
     - -0.863
     - -0.219
     - -1.1e-5
     - +0.0043
   * - ss, bcs passives
     - -1.04 (missed)
     - -0.224
     - -0.0050
     - -0.0028
   * - ff, wcs passives
     - -0.882
     - -0.097
     - 1.3e-5
     - -0.0052

The residue is met at every crossing; it misses only at ss_cold, with 10.5% of the state. The step misses at ff, 0.36 V, 70 C, where the held plate loses the most state in each phase 1 (design review finding 12, with a leak of 1.64%), and by 0.1% and 0.04% at tt, 0.36 V, 70 C and with bcs passives, where the steps on clocks whose bit changes read low as at tt. These runs took 62 to 306 CPU s for int1_offset, 120 to 434 s for int1_gain and 164 to 501 s for int1_hold, the most at ss, 0.44 V, 0 C.

Mismatch
--------

`make mismatch` runs int1_offset over 60 fixed-seed mismatch samples (seed 1) at tt at 0.36, 0.40 and 0.44 V and 27 C, three times the 20 samples that CI runs at tt, the only corner at which signoff runs a row's mismatch samples.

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

These runs were made on the netlist before INT1's held-plate switch was resized and the INT1 benches' read instant moved, and were not made again for this landing; CI's 20 samples at tt are on the present netlist. The offset is met with a margin of about six sigma at each supply. The step error misses at 0.36 and 0.44 V at tt, and its spread under mismatch is one more sign that INT1's transfer, not its offset, is the open part of the block.

With the INT1 benches in loop conditions (INT1 in loop conditions, above), int1_offset's 20 samples (seed 1) were run by hand at each of the three corners with `signoff sim signoff/subvolt.toml int1_offset --corner CORNER`, INT1 extracted, on the netlist of commit c458a4e. They read -0.70 to +0.57% FS at tt, the figures of CI, and -1.00 to +0.73% FS at ff_hot, but -1.62 to +0.16% FS at ss_cold, where sample 17 misses 1.5% FS. At ss_cold INT1 does not settle the loop's steps within phase 2, and the drift over the bits at zero input carries their step errors with the offset; the modulator's own offset reads +0.0015% FS at ss_cold in the CI run of 36f08af. CI now judges the samples at each of the three corners. Those steps of up to 50 us were not converged at ss_cold; int1_offset now steps at most 10 us and reads -1.87 to -0.02% FS there, where sample 17 misses, and the same figures as before at tt and ff_hot to the hundredth (failure note DC error at plus and minus 50% FS at ss_cold). The miss at ss_cold stands in the pending list.
