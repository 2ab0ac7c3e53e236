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

Every nMOS path that is off in sleep in the header, the pass-gate drives and the dac's gate drive has two l = 0.13 um devices in series, and the input and dac switches of INT1 are nMOS of l = 0.13 um. These short devices conduct less than those of 0.5 um, so no edge became faster. The header switch is 8 um, and its gate capacitor is 0.48 pF, so that its weaker pull-down still turns it on within about 140 us at ss_cold.

mod_sleep now reads 2.45 nA at ff_hot, 0.073 nA at tt and 0.0042 nA at ss_cold. At ff_hot the header switch leaks 1.04 nA, the header logic 0.44 nA, the dac 0.64 nA, the pass-gate drives 0.15 nA and each input 0.082 nA. The header drops 18.5 mV at ff_hot under a 3.5 uA load, where the modulator runs with vdda at 0.414 V on average, and the clocks, latch and fdamp benches at ff, 0.41 V and 70 C meet their rows.
