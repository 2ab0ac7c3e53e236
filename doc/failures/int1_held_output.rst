INT1 held output: the free plate's common mode
==============================================

Failure
-------

A revised phase plan for INT1 was built and taken back out. It keeps the state on x1 through phase 1: C_F's bottom plate stays on x1, and its free plate f joins the summing node in phase 2 (switch on b2) and A2's input t in phase 1 (switch on b1e), so that A2 alone holds x1 through C_F while A1 is shorted, and A2's own short is removed. No switch then holds the state across it. The plan passed a review before it was built (see the design review, Review of INT1's held-output plan). On the INT1 hold bench (int1_hold, schematic, signoff sim) the first build read a leak of 0.0096% of the state a clock at tt, against 0.245% for the present INT1, but -0.48% at ff_hot, where the state grew by itself, and the step at a state of -0.39 FS was 8.1% short.

Cause
-----

Nothing ties f and t to a DC level, and each of them carries an on switch with a boosted gate in one phase. The gate current of such a switch flows into the floating node. An operating point of one 1 um by 1 um sg13_lv nMOS with its gate at 0.8 V and its channel at 0.17 V draws 16.8 pA at tt and 90 pA at ff_hot (the gate at 0 V draws 0.009 pA). The summing node, reset to vinv in each phase 1, takes back only about one eighth of f's common-mode charge in each clock, so the common mode of f and t settled 51 mV above vinv at ff_hot (t at 234 to 238 mV, vinv at 185 mV). A2's inverters then sit far from their trip point, and A2's gain in phase 1 fell to 16 dB (x1 at 138 mV over t at 21 mV), which left the summing node 6 mV off virtual ground in phase 2. The review had found the common mode slow at start-up, but had taken it to settle at vinv.

Smaller switches cut the gate current. With the plate switches at 0.5/0.5 um and 0.15/0.5 um, ff_hot read a leak of 0.21% with t still 15 to 21 mV above vinv; with both at 0.15/0.13 um, t sat within 5 mV of vinv and the leak read -0.08% at ff_hot and 0.014% at tt. That build showed the second fault: between the fall of b2 and the rise of b1e both switches on f are open and the loop is open, so x1 is held by nothing. At ff_hot x1 swung from 163 mV to 305 mV and back within 20 us, f followed it through C_F, and the short-channel switches let part of f's charge go: x1 came back 7.5 mV lower, 4.6% of the state in one gap. A run of the bench at ss_cold did not finish within 10 CPU minutes.

Fix
---

Not done yet. The present INT1 stays in the design, and the row int1_leak stands in the pending list with its figure. The held-output plan needs two more parts, each a change of the phase plan that is reviewed before it is built: a reset of f's common mode to vinv at the end of phase 2, while f is still on the summing node and the loop is closed (a boosted late phase 2, that is p2 and not p2e, from one more booster), and a way to keep the loop closed across the gap after b2 falls, for example by opening f's summing-node switch on the late phase 2 only after the reset.
