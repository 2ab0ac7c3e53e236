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
2. A smaller C_C loads A1's output less and takes less charge off it as x1 resets. Drawn (the two places per side that C_C left as dummies with both plates on A1's output; a dummy on vss put its top-plate tab 1.28 um from C_T's tab and failed the kit's TM1.b rule), DRC and LVS clean, it met the DC error with INT1 extracted, with a phase margin of 47.8, 50.7 and 46.9 degrees at tt, ss_cold and ff_hot. On the schematic at tt and ff_hot it left the leak and the step within 0.02% of 10 units. But it moved int1_offset's 20 mismatch samples at ss_cold, INT1 extracted, from -1.62..+0.16% FS to -1.79..+0.59% FS, sample 17 the worst in both; that row is a listed miss, and -1.79 is more than a tenth worse than -1.62, so the change was left out. The same samples on the schematic read -1.07..+0.51 (one run stopped) and -0.90..+0.57% FS. That judgement rested on int1_offset's steps of up to 50 us, which are not converged at ss_cold (below). At steps of up to 10 us (`signoff sim signoff/subvolt.toml int1_offset --corner tt,ss_cold,ff_hot --samples 20`, INT1 extracted) the samples read -1.869..-0.022% FS at ss_cold without the change and -2.012..+0.371% FS with it, sample 17 the worst in both: 7.7% worse, within a tenth. At tt and ff_hot they read -0.696..+0.566 and -1.000..+0.734% FS without it and -0.709..+0.848 and -1.385..+1.381% FS with it, so no sample that meets 1.5% FS without the change misses with it. The samples are not the same draws with and without the change: each unit of C_C draws its own mismatch from the seeded sequence, so four units fewer shift the draws of every device after them in the netlist.

int1_offset's step
------------------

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
3. C_T at 2 units as well, drawn the same way (DRC and LVS clean), read a phase margin of 44.9, 49.1 and 43.3 degrees at tt, ss_cold and ff_hot with INT1 extracted, under the specification's 45 at tt and ff_hot, and was left out.

INT1 is as before, and the row stands in the pending list with its figures at ss_cold. What remains is more transconductance in A1 and A2 at ss_cold without more current at tt and ff_hot, where the header's drop at ff_hot (pending) and the active current at tt (309 nA against 400) leave little room, or a phase plan that keeps x1 through phase 1 (failure note INT1 held output).
