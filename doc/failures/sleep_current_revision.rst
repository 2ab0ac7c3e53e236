Power-down revision that stopped the start-up run at ss_cold
============================================================

Failure
-------

The powered-down current reads 18.5 nA at ff_hot against the specification's 3 nA (mod_sleep, schematic). A revision of the header and the always-on logic, made on a branch and not merged, brought it to 2.45 nA at ff_hot, 0.073 nA at tt and 0.0042 nA at ss_cold (mod_sleep, schematic, `signoff sim` at each corner), but the whole modulator's start-up run then stopped at ss_cold with "timestep too small" 246 us after the start, while the header turned on, and the header's drop at ff_hot rose to 18.5 mV against the project's own 10 mV.

Cause
-----

An operating point of the mod_sleep deck at ff_hot, with a 0 V probe on each block's supply pin, split the 17.1 to 19.7 nA of the present design into the header switch (5.07 nA), the header's logic (4.75 nA with clk high, 7.30 nA with clk low), the dac (2.52 nA), the phases' pass-gate drives (1.79 nA) and 1.51 nA on each input through the off input switches. At ff_hot the kit's lv nMOS leaks most near l = 0.5 um: a 0.15 um device leaks 2.56 nA at l = 0.5 um, 1.19 nA at l = 8 um and 0.18 nA at l = 0.13 um. No length, finger width or stack of the lv pMOS gave the header switch a ratio of its current at a 10 mV drop to its off current of more than about 1,800, while the active current at ff_hot, about 3.5 uA, and the off bound of 1.5 nA ask for about 2,300.

The revision cut the switch from 40 um to 8 um, made every nMOS path that is off in sleep two l = 0.13 um devices in series (header latch and clock gate, the header's gate-driver pull-down, the phases' enable foot, the dac's enable foot), gave INT1's input and dac pass gates l = 0.13 um nMOS, and cut the soft-start capacitor to 18 um by 18 um. The sleep current fell to 2.43 nA held and 2.45 nA with clk running at ff_hot, with the header switch at 1.04 nA and each input at 0.082 nA, and header_off to 1.45 nA. The start-up failure followed the header's turn-on ramp: a wider gate-driver pull-down moved it to 134 us.

Fix
---

Not done yet. The present header stays in the design, and sleep_current and header_off stand in the pending list. The revision needs a header turn-on that the transient carries at ss_cold, and runs of mod_startup, mod_dc, int1_offset and int1_hold at every corner, before it is merged. The header's drop at ff_hot is the project's target, not the specification's, and a larger drop may be used once every block is shown working at the resulting vdda at ff_hot: in the revision's mod_current run at ff_hot vdda averaged 0.414 V with dips to 0.388 V for under 1 us at phase edges, and the clocks bench at ff, 0.41 V kept its boosted end level at 1.66 VDD.
