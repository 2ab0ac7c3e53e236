INT1 step at ff_hot
===================

Failure
-------

The INT1 bench reads a step per clock of 3.97 mV at 10% FS at ff_hot against 5.50 mV from C_S/C_F, an error of -27.8% against the bound of 1% (int1_step), while tt reads -0.61% and ss_cold -3.75% (schematic, CI run of this landing). The drift at zero input stays near zero at every corner, so the error grows with the signal.

Cause
-----

The loss fits leakage of the held-plate switch in phase 1, which the design review foresaw as a compressive error. In phase 1 A2 is shorted input to output, so x1 sits at the trip point while the held plate of C_F keeps the last value of x1, up to about 60 mV away. The switch, a stack of two 2 um by 1 um nMOS, then leaks in proportion to that difference. A hand run of the INT1 bench at ff_hot with the plates of C_F saved shows it: across each phase 1 the voltage on C_F falls by 3.9% of its value, from 0.37 mV at 10.8 mV held to 1.93 mV at 49.7 mV held, which is a leakage of about 0.17 pA a side per mV of held x1 (8.4 pA at 50 mV). That is the size of the error seen. The 2 um width was chosen to move the switch's pole above INT1's crossover (see INT1 phase margin and Held-plate switch inside INT1's loop), and leakage grows with it. A hand run of the same bench at ff_hot with a clock four times faster reads -1.11%, so the loss grows with the hold time as leakage does. At ss_cold a clock four times slower turns -3.75% into +3.76%, so the ss_cold error is not incomplete settling alone, and its cause is still open.

Fix
---

Not done yet. A narrower switch brings the pole back into the loop, so the fix needs a held-plate switch whose off state sees no voltage, for example a middle node driven to the held plate's potential in phase 1, or a larger C_F with C_S scaled to keep b1. The row int1_step stands in the pending list.

The switch is now four devices of 0.3 um by 0.15 um with the same W/L. The short channel's higher threshold leaks 33 times less at ff_hot, and the loss at ff_hot fell to 0.34% a clock (failure note INT1 step too large at ss, 0.44 V, 0 C).
