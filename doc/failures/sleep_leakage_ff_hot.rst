Powered-down current at ff_hot
==============================

Failure
-------

mod_sleep read 18.5 nA at ff_hot against the specification's 3 nA (schematic, `signoff sim signoff/subvolt.toml mod_sleep --corner ff_hot`). An operating point of the same deck with en low, split by block, put 5.07 nA in the header switch, 4.75 to 7.30 nA in the header's logic (clk high or low), 2.52 nA in the dac, 1.79 nA in the pass-gate drives of phases and 1.51 nA on each input.

Cause
-----

The kit's lv nMOS leaks most near l = 0.5 um: at ff_hot a 0.15 um device leaks 2.56 nA at 0.5 um, 1.19 nA at 8 um and 0.18 nA at 0.13 um, and width changes this little. Every nMOS that is off in sleep had l = 0.5 um, including the input switches, which pass the sensor's current through the dac switches into the dac. The header switch, 40 um wide for a 10 mV drop, leaked 5 nA. No length, finger width or stack of the lv pMOS gives more than about 1800 between its current at 10 mV and its off current, so a header that leaks 1 nA cannot hold a 10 mV drop at ff_hot's 3.3 uA.

Fix
---

Every nMOS path that is off in sleep in the header, the pass-gate drives and the dac's gate drive has two l = 0.13 um devices in series, and INT1's input switches are nMOS of l = 0.13 um. Its dac switches were short too at first and are back at 0.5 um (failure note INT1 step with short dac switches). These short devices conduct less than those of 0.5 um, so no edge became faster. The header switch is 8 um, and its gate capacitor is 0.48 pF, so that its weaker pull-down still turns it on well within the first half clock: at ss_cold vdda reaches 90% about 205 us after en rises (a hand run of the start-up deck).

The whole modulator's start-up run then stopped at ss_cold as the header turned on, which a power-up preset of the latch fixed (failure note Power-down revision that stopped the start-up run at ss_cold).

mod_sleep now reads 2.64 nA at ff_hot, 0.081 nA at tt and 0.0051 nA at ss_cold (schematic, `signoff sim signoff/subvolt.toml mod_sleep --corner CORNER`, the larger of clk stopped high and clk running). The split below is from the same deck at ff_hot with a 0 V probe on each block's supply pin and on the header's vdda output, averaged over the clocks with clk running (clk stopped high differs by under 0.02 nA).

.. list-table::
   :header-rows: 1

   * - Part
     - Current at ff_hot (nA)
   * - Header switch
     - 1.04
   * - Header logic (enable latch, clock gate, gate driver)
     - 0.44
   * - dac gate drive and drivers
     - 0.64
   * - Pass-gate drives of phases
     - 0.15
   * - n-wells of the pass gates in INT1 and INT2
     - 0.008
   * - Inputs vinp and vinn, through the off input switches
     - 0.36 (0.179 each)
   * - Total
     - 2.64

The header then drops 18.2 mV at ff_hot's active current (failure note Header drop at ff_hot).
