Stability bench's operating point in the integrating phase
==========================================================

Failure
-------

Once INT1's capacitors became units, the stability bench gave no figure at ss_cold, on the schematic and on the extracted netlist alike. First the operating point of phase 2 with INT1's loop opened for the common-mode loops stopped ('Transient op failed, timestep too small', trouble with node vbp). Once that was mended, the boosters' transient stopped at 0.2 ms with the same message, with 8 and with 10 units of C_C. With the transient started from zero (uic), it ran, but INT1's margin at ss_cold read 29.2 degrees where the run before had read 43.1, on the same netlist.

Cause
-----

In phase 2 every input of INT1 floats: the summing nodes behind C_S, C_F and C_H, A1's inputs behind C_H and A2's inputs behind C_T, each held only by the leakage of its off reset switch. Newton and gmin stepping fail there, and ngspice's transient operating point settles wherever the previous analysis left the nodes. After the run from zero, A1's inputs sat at 38 mV and A2's at 257 mV, far off the trip point of 157 mV, and the margin was read around that point. The bench had read plausible levels before only because the earlier state happened to lie near the trip point.

Fix
---

A resistor of 1e10 ohm beside each reset switch of INT1 (summing node to vinv, A1's and A2's inputs to their outputs) gives every node a DC path to the level that the resets leave, so the operating point of phase 2 is found by Newton's method with gmin or source stepping and no longer depends on the run before. With INT1's loop opened for the common-mode loops, the inductor across the break is a short for that operating point, so it is the same problem and converges the same way. The corners of these resistors lie below 20 Hz, and the margin is read above 100 Hz. The boosters' transient starts from zero (uic), since the unpowered integrators have no operating point worth finding. With these, every node of INT1 sits at 157 mV in phase 2 at ss_cold, and the margins read 51.0 degrees at ss_cold and 48.2 at tt with 8 units of C_C (extracted). With 10 units the bench ran at every corner on the extracted netlist and on the schematic alike (table in INT1 layout).

A source that held A1's inputs at their closed-loop level while INT1's loop was open was tried first: it let the extracted netlist through, but on the schematic the operating point still fell off at tt (C_H's plates at -95 mV) and then A2's inputs at 304 mV, since with the loop cut the high-gain stages have no defined point; it was taken out again.
