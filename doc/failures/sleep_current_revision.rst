Power-down revision that stopped the start-up run at ss_cold
============================================================

Failure
-------

The revision of the header and the always-on logic that brought the powered-down current to 2.45 nA at ff_hot (failure note Powered-down current at ff_hot) stopped the whole modulator's start-up run at ss_cold with "timestep too small" 246 us after the start, while the header turned on. A wider pull-down on the header's gate moved the stop to 134 us, and the original gate driver of the 40 um header, which ramps the gate in about 20 us, moved it to 74 us.

Cause
-----

The latch's output pair q, qb is held between decisions by a weak cross-coupled keeper and nothing else. It powers up balanced, and the first decision comes only with the first phase 1, 488 us after the start. Read from the waveforms of the stopped runs, q and qb stayed equal while vdda rose and began to part only once vdda was near its final 0.352 V. Each run stopped at the same state of that parting, q at 0.18 V and qb at 0.077 V, whatever the turn-on ramp, when the dac's gate drive crossed its threshold and dacp set off on a rail-to-rail edge at an instant that no clk or en edge marks. With trtol at 1, the modulator decks rely on the 50 ns clk and en edges to restart the steps short, so ngspice stepped from about 1 us into that edge and Newton failed. The revision's ena foot of the dac, two 2 um devices of l = 0.13 um, only changed the timing of the flip: the dac's original foot let the same run pass through it, and so did the 40 um switch.

Fix
---

A 4 um by 4 um MIM capacitor from qb to vdda presets the latch at power-up. qb rides up with vdda, so the keeper settles to q low while vdda is still below 0.2 V at ss_cold, and the dac takes its state during the header's soft ramp, before any clock edge. The same revised header and gate driver (8 um switch, 18 um by 18 um soft-start capacitor, two l = 0.13 um pull-down devices) then start the modulator at every corner. The original fast gate driver also starts it at ss_cold with the preset (a hand run of the start-up deck to 0.6 ms, with INT1's dac switches still short). The header's drop at ff_hot, which the revision raised, is in the failure note Header drop at ff_hot.

The rows, schematic, from `signoff sim signoff/subvolt.toml BENCH --corner CORNER`:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - INT1 output common mode after 8 clocks (mV)
     - 0.365
     - 0.257
     - 0.503
     - mod_startup
   * - INT2 output common mode after 8 clocks (mV)
     - 0.200
     - 0.580
     - 0.136
     - mod_startup
   * - Inverter-threshold bias after 8 clocks (mV)
     - 0.0017
     - 0.406
     - 0.0126
     - mod_startup
   * - Boosted level after 8 clocks (%)
     - 0.0070
     - 0.00066
     - 0.0051
     - mod_startup
   * - Powered-down current (nA)
     - 0.081
     - 0.0051
     - 2.64
     - mod_sleep
