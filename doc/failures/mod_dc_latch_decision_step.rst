mod_dc stops at a late latch decision at ss_cold
================================================

Failure
-------

mod_dc at ss_cold and +25% FS, on the netlist of the corners landing (INT1 on its schematic with estimated wire loads, C_C of 1.7 pF), stopped with "Timestep too small; time = 0.133316, timestep = 6.25e-17: trouble with node clk" after 169,068 time points, 48,921 of them rejected. The same deck ran through at 0 and plus and minus 50% FS in CI. The case was run again here with `signoff sim` on a worktree of that landing (commit 15ae401) and stopped at the same instant, so the failure is deterministic for a given netlist and deck.

Cause
-----

A copy of the failing run saved every node from 132.8 ms to the stop (ngspice ascii raw file, read with numpy). The rising clk edge of clock 136 is at 133.3006 ms, and the stop is 15.4 us later, at the start of phase 1. At that instant three things coincide:

* The latch is deciding from x2 = 0.235 mV differential (0.065% FS), the smallest input that clock could give. Its nodes a and b start from 1.2 mV apart and are still at 0.17 V and 0.15 V, diverging at 0.1 V/us, when the run stops; q, which the hold stage lets follow a in early phase 1, is at 0.28 V on its way down. After a decisive input the same nodes are at the rails within 1 us of p1e.
* The boosters of b1 and b1e have just lifted their gates from 0 to 0.70 V, and g1n is falling.
* INT2 takes its dac and x1 charge, and x2 jumps by 57 mV.

The steps before the stop were 50 to 160 ns. Newton failed on the next step, and ngspice's retries then failed down to 6.25e-17 s, which is the behaviour that the failure note Whole-modulator transient stops at clock edges describes: a retry starts from the last failed iterate, so once one step has failed the run does not recover. clk, the node named, is the first free node of the netlist and has no part in it.

The stop depends on the step history as well as on the state. A restart of the same netlist from the saved node voltages at 132.81 ms (every node given as an initial condition) reproduced x2 = 0.235 mV at the same decision, and ran through with steps of up to 2.2 us in the decision's window. A run of the whole 200 clocks at trtol 0.5 in place of 1 also ran through, with 311,133 time points against about 254,000 at trtol 1, but the largest steps 12 to 20 us after each rising clk edge were no shorter than at trtol 1 (median 422 ns against 360 ns on the drawn netlist), so that run shows another step history rather than a bound that removes the case. With the drawn INT1, mod_dc at ss_cold and +25% FS runs through at trtol 1 and reads -1.08% FS, but the DC sweep at ss_cold stopped at -20% FS at 104.996 ms, 15.5 us after the rising clk edge of clock 107, naming clk. A copy of that run saved x2, the latch's nodes a and b, q, p1e, b1, b1e and g1n from 104.5 ms: the signature is the same. The latch decided from x2 = 0.232 mV, its nodes a and b were still 7 and 70 mV apart 1 and 2 us after p1e rose, q went down to 0.11 V and back up to 0.34 V as the hold stage followed a, b1 rose to 0.69 V and x2 jumped by 66 to 78 mV as INT2 took its charge, and the steps grew from 57 to 127 ns before the stop.

Fix
---

None yet, and no retry or option change is taken as one. The hazard is a late latch decision, which any input can bring about at some clock, landing in the boost edges, where a failed Newton step ends the run. The modulator decks keep trtol 1. Their DC sweep at ss_cold (DC sweep at ss_cold under `doc/`) records at which inputs the drawn netlist stops, and the case stays in the pending list as mod-dc-step.
