A3's common-mode loop rings with its outputs at the rails
=========================================================

Failure
-------

The INT1 hold bench did not finish within 30 minutes at ss, 0.44 V, 0 C and at tt, 0.44 V, 0 C (`make crossings`, schematic), and took 2,084 s at ss_cold with about twelve other simulations running (`signoff sim signoff/subvolt.toml int1_hold --corner ss_cold`). A copy of the ss, 0.44 V, 0 C run stopped at 9 ms, with the nodes of A1, A2 and A3 saved, shows the cause: up to clock 7 each phase 2 of the ss, 0.44 V, 0 C run takes 400 to 1,100 time points, and the phase 2 of clock 8 takes 63,000. In it, the common-mode sense node of A3, the amplifier of the INT2 load, swings 255 mV peak to peak with a period of 0.554 us, and its third harmonic, 0.185 us, reaches every node of INT1: 0.25 mV on A1's and A2's common-mode nodes and 0.02 mV on x1p and x1n. x1's differential state, 174 mV, is not disturbed beyond 3 uV. The same amplitude comes with gear and with trap integration, so the ringing is not an artefact of the method.

Cause
-----

The bench's INT2 load takes c1 x1, about 85 mV of its output a clock at a held state of 0.39 FS, and gets no DAC charge, since its dacp and dacn both sit at VDD/2. A3's output therefore runs toward the rails from the fifth clock at the held state on; x2 itself was not saved in the probe. fdamp's common-mode loop is three inversions through the sense and second-inversion nodes. The likely mechanism, not yet shown by a bench of its own, is that with the outputs near the rails the output nodes no longer set the loop's dominant pole, so the ring of small nodes oscillates. In the modulator the loop keeps x2 within about 0.35 FS, but an input beyond full scale drives x2 into the rails in the same way.

Fix
---

Not done yet. The hold bench has a time-out of 90 minutes, so that its leak figure is read at ss_cold. The amplifier's common-mode loop at saturated outputs needs a look of its own, with a bench that drives fdamp's outputs into the rails, and the modulator's overload recovery is to be run on transistors; both stand in the pending list.
