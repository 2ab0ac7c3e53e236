DC error at plus and minus 50% FS at ss_cold
============================================

Failure
-------

With a converged time step, the DC error at plus and minus 50% FS missed the specification's main-function row at every corner (within 2% FS) at ss_cold. mod_dc ran its 200 clocks at trtol 1 with steps of up to 50 us, which had been checked over 10 clocks only. Over the 200 clocks that a word needs, at ss_cold with INT1 extracted, it read the error about 0.4% FS smaller than a run with shorter steps, and CI passed the row with -1.69 and +1.70% FS.

Runs of mod_dc at ss_cold, +50% FS, INT1 extracted with C_C at 10 units, gear and reltol 1e-4 (`signoff sim signoff/subvolt.toml mod_dc --corner ss_cold --at vin_pct=50`, one run each, on copies of the deck):

.. list-table::
   :header-rows: 1

   * - Step control
     - Word
     - Error (% FS)
     - CPU (s)
   * - trtol 1, steps up to 10 us
     - 193858
     - -2.098
     - 1243
   * - trtol 1, steps up to 5 us
     - 193849
     - -2.105
     - 1301
   * - trtol 1, steps up to 2.5 us
     - 193849
     - -2.105
     - 1444
   * - trtol 0.1, steps up to 5 us
     - 193843
     - -2.110
     - 2259

Halving the step from 5 us gives the same word to the LSB, so mod_dc now runs with steps of up to 5 us. At -50% FS it read +2.094% FS. The word is the first valid sinc3 word, 192 clocks after en.

Cause
-----

At ss_cold A1 and A2 do not settle within phase 1. A2's reset of x1 decays with a time constant of about 220 us and drags A1's shorted output with it through C_C, so that A1's output still carries 8.7 mV for a held state of 126 mV when phase 1 ends (int1_hold at ss_cold on the schematic, steps of up to 5 us, waveforms of o1, t2, x1 and the summing node read at 16 instants a clock; residue_pct 10.2%). The residue on C_H is a summing-node error of about -10 mV at the end of the next phase 2, and INT1 loses 1.5% of its state a clock. The loop's gain error of about -4% follows that leak: each change below that cut the leak cut the error too.

Fix
---

Not found. Three changes of INT1 were tried, each first on the schematic at ss_cold (int1_hold and int1_gain, `signoff sim --schematic`) against the same runs of the present INT1, and none landed:

.. list-table::
   :header-rows: 1

   * - Change
     - Leak (%)
     - Residue (% of state)
     - Step (%)
     - Error at +50 / -50% FS (% FS)
   * - none
     - 1.52
     - 10.1
     - -1.63
     - -2.105 / +2.094, extracted
   * - 1: A1's and A2's reset switches 1 um by 0.5 um, from 0.3 um by 1 um
     - 1.54
     - 10.1
     -
     -
   * - 2: C_C 8 units, from 10
     - 1.16
     - 7.2
     - -0.013
     - -1.64 / +1.64; -1.55 / +1.55 extracted
   * - 3: C_C 8 units and C_T 2 units, from 4
     - 0.96
     - 5.9
     - -0.60
     - -1.47 / +1.46

1. Wider reset switches change nothing, so the amplifiers and not the switches set the settling of phase 1.
2. A smaller C_C loads A1's output less and takes less charge off it as x1 resets. Drawn (the two places a side that C_C gave up hold units with both plates on A1's output; a unit on vss there put its top-plate tab 1.28 um from C_T's tab and failed the kit's TM1.b rule), DRC and LVS clean, it was run whole with INT1 extracted, by `signoff run signoff/int1.toml` (SIGNOFF PASS) and `signoff run signoff/subvolt.toml` (SIGNOFF OPEN, 26 of 34 spec items) on the change over commit f966a17, int1_offset at steps of up to 10 us. It met the DC error at every corner, -1.549 and +1.537% FS at +50 and -50% FS at ss_cold, with a phase margin of 47.7, 50.7 and 46.8 degrees at tt, ss_cold and ff_hot, and every row that holds without it held with it. The leak at ss_cold fell from 1.52 to 1.35% and the residue from 10.5 to 7.9% of the state, both read by int1_hold at its steps of up to 50 us, which were not checked for convergence. int1_offset's samples read -2.012..+0.371% FS at ss_cold against -1.869..-0.022% FS without it, sample 17 the worst in both, 7.7% worse, and -0.709..+0.848 and -1.385..+1.381% FS at tt and ff_hot against -0.696..+0.566 and -1.000..+0.734% FS, so no sample that meets 1.5% FS without the change misses with it. The samples are not the same draws with and without the change: each unit of C_C draws its own mismatch from the seeded sequence, so four units fewer shift the draws of every device after them in the netlist. But INT1's step at ss_cold, a listed miss, went from +3.61 to -8.31% in int1_gain at its steps of up to 50 us, and from +3.01 to -6.64% at steps of up to 5 us, where halving the step moves either by less than a tenth of a percent (below): the change more than doubles the error of a listed miss, and it is left out. It had been left out before on int1_offset at steps of up to 50 us, where its worst sample at ss_cold went from -1.62 to -1.79% FS; those steps are not converged at ss_cold.
3. C_T at 2 units as well, drawn the same way (DRC and LVS clean), read a phase margin of 44.9, 49.1 and 43.3 degrees at tt, ss_cold and ff_hot with INT1 extracted, under the specification's 45 at tt and ff_hot, and was left out.

INT1 is as before, with C_C at 10 units, and the row stands in the pending list with its figures at ss_cold after these three attempts. What remains is more transconductance in A1 and A2 at ss_cold without more current at tt and ff_hot, where the header's drop at ff_hot (pending) and the active current at tt (309 nA against 400) leave little room, or a phase plan that keeps x1 through phase 1 (failure note INT1 held output).

Steps of the INT1 benches at ss_cold
------------------------------------

Hand runs of int1_offset's deck of sample 17 at ss_cold, INT1 extracted, C_C at 10 units, taken from a `signoff sim` run and run by ngspice with only the largest step changed:

.. list-table::
   :header-rows: 1

   * - Largest step
     - Offset (% FS)
     - CPU (s)
   * - 50 us
     - -1.621
     - 44
   * - 40 us
     - -1.702
     - 54
   * - 20 us
     - -1.841
     - 56
   * - 10 us
     - -1.869
     - 53
   * - 5 us
     - -1.874
     - 53
   * - 2.5 us
     - -1.877
     - 57
   * - 1.25 us
     - -1.878
     - 62

Halving the step from 20 us moves the figure by 0.028% FS and from 10 us by 0.005% FS, for no more CPU, so int1_offset now steps at most 10 us at every corner.

int1_gain's deck at ss_cold without mismatch, INT1 extracted, taken the same way from `signoff sim signoff/subvolt.toml int1_gain --corner ss_cold --samples 0` on each netlist (the figure at 50 us is that run's):

.. list-table::
   :header-rows: 1

   * - Largest step
     - Step error, C_C 10 units (%)
     - Step error, C_C 8 units (%)
   * - 50 us
     - +3.606
     - -8.310
   * - 20 us
     - +2.727
     - -7.553
   * - 10 us
     - +2.907
     - -6.878
   * - 5 us
     - +3.007
     - -6.640
   * - 2.5 us
     - +3.043
     - -6.559

int1_gain still steps at most 50 us in CI, and its figure at ss_cold stands in the pending list as CI reads it.
