Header drop at ff_hot
=====================

Failure
-------

The header drops 18.2 mV at ff_hot against the project's own target of 10 mV (header bench, schematic, `signoff sim signoff/subvolt.toml header --corner ff_hot`). It drops 4.84 mV at tt and 1.37 mV at ss_cold.

The bench now loads vdda with 53 copies of the amplifiers' unit inverter at its trip point and 270 MOhm beside them, so the load follows the corner and vdda by itself and no longer picks its current from the supply. It draws about what mod_current reads for the whole modulator at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Header bench load (nA)
     - Header bench drop (mV)
     - mod_current supply current (nA)
     - mod_current vdda, mean (mV)
     - mod_current vdda, lowest (mV)
   * - tt
     - 318
     - 4.84
     - 310
     - 395.3
     - 368.5
   * - ss_cold
     - 9.38
     - 1.37
     - 9.61
     - 358.6
     - 333.2
   * - ff_hot
     - 3,299
     - 18.2
     - 3,281
     - 422.0
     - 388.4

mod_current averages over the last four of its 17 clocks. Its lowest vdda is the deepest dip over those clocks.

Cause
-----

The switch is 8 um wide, sized for the off leakage of 1.45 nA at ff_hot against the bound of 1.5 nA (failure note Header leakage at ff_hot). A 10 mV drop at ff_hot's 3.28 uA with at most 1.5 nA off asks for a ratio of about 2,200 between the switch's current at 10 mV and its off current, and no length, finger width or stack of the kit's lv pMOS gives more than about 1,800 with its gate at vss when on and at vdd when off.

Blocks at ff_hot's vdda
-----------------------

The drop at ff_hot may grow where every block is shown working at the resulting vdda (Subvolt Logger architecture, Blocks, header). Each block bench was run at ff_hot with its supply at 0.422 V, mod_current's mean vdda, beside its run at 0.44 V (schematic, `signoff sim signoff/subvolt.toml BENCH --corner ff_hot --at vdd=0.422`).

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.44 V
     - 0.422 V
     - Bench
   * - Boosted level at the start of a phase (VDD)
     - 1.90
     - 1.90
     - clocks
   * - Boosted level at the end of a phase (VDD)
     - 1.62
     - 1.64 (0.693 V, 1.57 times 0.44 V)
     - clocks
   * - Non-overlap gap over the slowest boosted edge
     - 5.34
     - 5.29
     - clocks
   * - Comparator decision for 1 mV (us), wrong decisions
     - 0.023, none
     - 0.025, none
     - latch
   * - INT1 step per clock at 10% FS against C_S/C_F (%)
     - -27.7
     - -38.1
     - int1_offset, no mismatch
   * - INT1 offset at zero input (% FS)
     - -0.00006
     - -0.00001
     - int1_offset, no mismatch

The int1_offset bench ties vdda to vdd. A hand copy of it that holds vdda 18 mV under vdd at 0.44 V, so that the inputs, the dac and the pass-gate drives stay at 0.44 V, read -38.3% for the step at ff_hot.

The clocks, latch and the other figures hold at 0.422 V, but INT1, whose step already missed at ff_hot by its loss of state in each clock (int1_leak), lost about 10.6 points more. After INT1's held-plate switch was resized (failure note INT1 step too large at ss, 0.44 V, 0 C), int1_offset at ff_hot reads a step of -1.36% at 0.44 V and -1.87% at 0.422 V (`signoff sim signoff/subvolt.toml int1_offset --corner ff_hot --at vdd=0.422 --samples 0`), and the whole modulator, whose runs go through the header, meets its DC error (+0.38% FS at -50% FS, -0.41% FS at +50% FS) and its offset (0.000% FS) at ff_hot in CI. The drop stays above the project's own 10 mV, so header_drop stands in the pending list.

Fix
---

Not done yet. A switch wide enough for 10 mV, about 15 um, would leak about 1.9 nA at ff_hot by scaling the 8 um switch's 1.04 nA, and header_off would read about 2.3 nA with the logic (an estimate, not a run). The ways left change the architecture and wait for review: a header gate driven below vss while on, or above vdd while off, from the boosters' kind of doubler. Once INT1's loss of state at ff_hot is fixed, its step should be read again at vdda 18 mV under vdd.
