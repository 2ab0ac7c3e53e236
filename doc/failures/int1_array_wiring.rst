Capacitor array wiring on A2's nodes
====================================

Failure
-------

The first drawn INT1 read a phase margin of 38.5 degrees at tt and 38.9 degrees at ff_hot in the stability bench on its extracted netlist, against 50.4 degrees on the schematic at tt and the limit of 45 (stability_int1), and its step at 10% FS read +1.03% at tt against the bound of 1% (int1_step), -0.12% on the schematic (`signoff sim signoff/subvolt.toml stability` and `int1_offset --samples 0`, extracted).

Cause
-----

The first array ran a vss shield beside every Metal4 track and Metal3 crossbar over the full height of the array, 0.3 um away. That put 180 fF on each of A2's inputs (t2p, t2n), 241 fF on A1's outputs and 233 fF on INT1's outputs, against estimates of 15, 2 and 30 fF. Hand runs on the schematic at tt with one lumped load added at a time read 43.3 degrees with 185 fF on t2 and 46.9 degrees with 240 fF on o1, so A2's floating inputs cost most of the margin.

The step came from the channel, where x1p's track ran beside h1n's and x1n's beside h1p's, 2.3 to 2.6 fF each. That is a path from INT1's output to A1's input that bypasses C_F. Runs of int1_offset at tt on copies of the extracted netlist with groups of couplings removed placed it: without every coupling of x1 to nets other than o1 and t2 the step read -0.04%, without the x1 to t2 couplings alone +1.08%, and without the couplings between C_S's plates and the summing node +0.49%.

Fix
---

The array keeps shields only around the summing nodes and the held plates, spaces every other track and crossbar 1 um or more, and ends each track at its highest unit. A2's inputs came down to 28 fF and A1's outputs to 28 fF in the array alone. The channel gives A1's and A2's inputs rows of their own between vss shields. With both, the margin read 47.6 degrees at tt and 47.1 at ff_hot, and the step +0.40% at tt, extracted. C_C then went from 8 units (1.98 pF) to 10 (2.48 pF), filling the array's last four inner places, which gives 50.8, 53.9 and 50.0 degrees at tt, ss_cold and ff_hot extracted, and a step of +0.89% at tt, within 1% but up from +0.40%; the cause of that rise was not isolated.
