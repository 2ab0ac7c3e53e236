Subvolt Logger
==============

Subvolt Logger is a hard-macro, second-order delta-sigma ADC on IHP SG13G2 for a wearable patch chip fed by a biofuel cell. It runs straight from a 0.36 to 0.44 V rail between 0 and 70 C, is clocked at 1.024 kHz with an oversampling ratio of 64, and aims at 58 dB SNDR in an 8 Hz band on a few hundred nA. The loop is a fully differential, discrete-time CIFB loop with a single-bit quantizer whose reference is the supply. Its first integrator is a two-stage switched-capacitor integrator with correlated double sampling, which lifts the low gain of inverter amplifiers and cancels their offsets.

Every circuit is hand-written SPICE on the kit's sg13_lv transistors and cap_cmim capacitors, one block a file under `cells/`. The first integrator is also drawn, by a Magic script under `layout/` from the kit's device generators, and every bench simulates its extracted netlist. The benches under `benches/` are plain ngspice decks, and the measurements under `subvolt/` are Python.

Block diagram
-------------

```
 vinp,vinn --> [int1: C_S, C_F, C_H, C_T, A1 + A2] --x1--> [int2: A3] --x2--> [latch] --q--> [dac] --+--> bs
   (100 kOhm)          ^                                        ^                                  |
                       +----------------- dacp, dacn (0 or vdd) +----------------------------------+
 clk, en --> [header: power switch, en latch, clock gate] --vdda, ckg--> [phases] --> [booster x4] --> switch gates
 vbp (pMOS body bias, near ground) --> every amplifier          [vinv] --> switch reference for int1, int2
```

| Cell | Function |
|---|---|
| fdamp | Nine-inverter fully differential amplifier with its common-mode loop, pMOS bodies on vbp; fdamp_core is its devices alone, which the drawn INT1 uses |
| int1 | Two-stage CDS integrator, b1 = C_S/C_F = 2/16 units, drawn (INT1 layout under `doc/`) |
| int2 | Parasitic-insensitive integrator, c1 = 0.49, a2 = 1/8 |
| latch | Clocked-inverter comparator |
| dac | Inverter buffer on the unswitched vdd, drives dacp, dacn and bs |
| vinv | Inverter-threshold reference for the switches |
| phases | Non-overlapping phases and the pass-gate drives |
| booster | Capacitive doubler for the nMOS switch gates |
| header | Power switch, enable latch and clock gate |
| subvolt | Top cell with the pins vdd, vss, vbp, vinp, vinn, clk, en and bs |

Results
-------

The figures below are from the schematic, with estimated wire loads and MIM plate parasitics and no layout, each from `signoff sim signoff/subvolt.toml BENCH --corner CORNER` on the netlist of this landing unless the row says otherwise, and CI's `signoff run` repeats every row it holds. No figure comes from the model yet, because the model is not built. A row that is not met stands in `signoff/pending` with its best figure.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sine tracking error, 4 Hz at -6 dBFS through 100 kOhm (% FS) | 2 or less at tt | 0.15 | | | mod_sine, CI |
| DC error at plus or minus 50% FS (% FS) | within 2 | +0.25 at -50%, -0.24 at +50% | +1.45 at -50%, -1.46 at +50% | +0.38 at -50%, -0.41 at +50% | mod_dc, CI |
| Offset, sinc3 over 200 clocks (% FS) | within 1 | 0.000 | -0.0008 | 0.000 | mod_dc, CI |
| Active supply current (nA) | 400 or less at tt | 309.8 | 9.61 | 3,281 | mod_current |
| Powered-down current (nA) | 3 or less | 0.081 | 0.0051 | 2.64 | mod_sleep |
| INT1 output common mode at the end of phase 2, 8 clocks after enable (mV) | 10 or less | 0.196 | 0.761 | 0.150 | mod_startup, CI |
| INT2 output common mode at the end of phase 2, 8 clocks after enable (mV) | 10 or less | 0.559 | 0.357 | 0.512 | mod_startup, CI |
| Inverter-threshold bias, 8 clocks after enable (mV) | 10 or less | 0.0089 | 0.414 | 0.0067 | mod_startup, CI |
| Boosted level, 8 clocks after enable (%) | 5 or less | 0.0055 | 0.0025 | 0.0056 | mod_startup, CI |
| INT1 input-referred offset under mismatch, 20 samples (% FS) | within 1.5 | -0.14 to 0.23 | | | int1_offset, CI |
| INT1 step per clock at 10% FS against C_S/C_F (%) | within 1 | +0.010 | -16.0 (missed) | -1.36 (missed) | int1_offset |
| INT1 state lost in a clock at about 0.39 FS (%) | within 0.25 | 0.013 | 0.948 (missed) | 0.339 (missed) | int1_hold |
| INT1 phase margin (deg) | 45 or more | 46.7 | 47.8 | 45.5 | stability |
| INT2 phase margin (deg) | 45 or more | 92.3 | 90.8 | 99.4 | stability |
| Common-mode loop phase margin, worst amplifier (deg) | 45 or more | 85.4 | 91.7 | 83.9 | stability |
| Non-overlap dead time (% of a half period) | 5 or less | 0.15 | 1.52 | 0.042 | clocks |
| Non-overlap gap over the slowest boosted edge | 3 or more | 6.51 | 7.80 | 5.34 | clocks |
| Boosted level at the start of a phase (VDD) | 1.8 or more | 1.92 | 1.94 | 1.90 | clocks |
| Boosted level at the end of a phase (VDD) | 1.6 or more | 1.85 | 1.90 | 1.62 | clocks |
| Header drop at active current (mV) | 10 or less | 4.84 | 1.37 | 18.2 (missed) | header |
| Header off leakage (nA) | 1.5 or less | 0.037 | 0.0023 | 1.45 | header |
| Comparator decision for 1 mV (us) | 20 or less | 0.073 | 0.600 | 0.023 | latch |
| fdamp DC gain (dB) | 24 or more | 40.4 | 43.5 | 32.5 | fdamp |
| fdamp supply current (nA) | | 77.6 | 1.88 | 874 | fdamp |
| Modulator clock, elapsed time of a single-threaded run, eight runs at once (s) | 8 or less | 8.4 to 8.8 (missed) | 9.2 (missed) | 6.8 to 7.3 | mod_dc and mod_sine, CI |

Each amplifier is one fdamp, and A2 is one fdamp of twice the units, so the fdamp rows give the gain and current of A1 and A3 and half the current of A2. The rows marked CI are from the CI run of this landing on a clean clone, and the others from `signoff sim` runs on this landing's netlist, which CI repeated with the same figures, except mod_current's at ss_cold and ff_hot: CI runs that row at tt only, and those two figures are from runs of the power-down revision before INT1's held-plate switch was resized. The power-down revision of this landing has an 8 um header switch, two l = 0.13 um nMOS in series on every path that is off in sleep, short input switches in INT1 and a power-up preset of the latch (failure notes Powered-down current at ff_hot and Power-down revision that stopped the start-up run at ss_cold). The header bench loads vdda with a copy of the modulator's active current that follows the corner, 318 nA, 9.38 nA and 3.30 uA at tt, ss_cold and ff_hot against mod_current's 310 nA, 9.61 nA and 3.28 uA, and the header drops 18.2 mV at ff_hot against the project's 10 mV (failure note Header drop at ff_hot). int1_offset runs its 20 mismatch samples at tt.

The stability bench opens each loop at the break ports that INT1, INT2 and every amplifier carry at its cut, which the level above joins into one net, and finds each loop gain by Tian's method in the integrating phase. It first runs the header, phases and boosters on their switch-gate loads, the same circuit as the clocks bench's, and holds each switch gate that is on at its own booster's level at the end of its phase, 1.87, 1.93 and 1.64 VDD at the lowest at tt, ss_cold and ff_hot. Against an ideal 2 VDD the lower gates raise INT2's margin at ff_hot by 2.3 degrees and A3's common-mode margin by 3.1, and move INT1's by less than 0.1.

The INT1 hold bench builds a state of about +0.39 FS in six clocks, holds it for seven, drives it to about -0.39 FS and holds it again, and reads the share of the state lost in a clock from the drift at the two signs, so that a constant offset drift cancels. It gives no figure where the two held states are not of opposite sign and 2% FS or more each, or a reading of x1 lies outside plus or minus VDD. The figure lumps the leakage of the held plate and of the summing node with the part of the switches' charge injection that is odd in x1. Both INT1 benches read x1 15 us before the clock edge, while b2e is still high, which is the value that INT2 samples, because x1 runs freely once b2 has fallen (failure note INT1 step too large at ss, 0.44 V, 0 C). They load x1 with INT2's input and hold INT2's summing nodes and A3's inputs at vinv, so that A3 integrates nothing and stays off its rails. INT1's held-plate switch is four devices of 0.3 um by 0.15 um, whose short channel leaks far less at ff_hot than the former 2 um by 1 um stack, which lost 5% of the state in every clock there and turned it into the gain error of the DC row; C_S is trimmed to 1/8 of C_F with the kit's edge capacitance; and the amplifier reset switches are two devices whose middle goes to vinv in phase 2 (failure note INT1's floating amplifier inputs in phase 2). The latch bench now takes its phases from the phases block, so its decision times follow the corner and are shorter than the previous bench's.

CI runs mod_dc and mod_sine to their ends. In the CI run of this landing, with eight simulations on the 8 cores, the nine 200-clock mod_dc runs took 1,672 to 1,765 s at tt, 1,843 to 1,850 s at ss_cold and 1,352 to 1,469 s at ff_hot, and the 232-clock sine 1,973 s, so a clock costs 8.4 to 9.2 s at tt and ss_cold against the budget of 8 s, which stays in the pending list. Over the first 40 clocks of mod_dc at 0% FS, run by hand with about four other simulations beside them on the netlist with the split reset switches (before the held-plate switch and the power-down revision), a clock took 7.3 s at tt, 7.9 s at ss_cold and 6.5 s at ff_hot. The four attempts that got here are in the failure note Whole-modulator clock over its CPU budget. The whole of the CI run took 3,040 s (51 minutes), and a second one on a clean clone of the next commit, which changed only the pending list and documents, read the same figures in 3,292 s (55 minutes) with one hand simulation beside it; the INT1 hold bench, which took 20 to 35 minutes at ss_cold while A3 rang at its rails, now takes under 2 minutes. The DC error at plus and minus 50% FS is a gain error of about -0.5% at tt, -2.9% at ss_cold, where INT1 has not settled its rebuild of x1 when INT2 samples it, and -0.8% at ff_hot.

The crossings of the supply and temperature ranges, passives against transistors, and a longer mismatch sweep of INT1's offset are make targets outside CI (`make crossings`, `make mismatch`), and their results, failures too, are in Crossings and mismatch under `doc/`.

Tools
-----

The project needs ngspice 45 with the kit's compiled PSP models, the IHP SG13G2 kit under `$PDK_ROOT`, Magic and netgen for the layout and its extraction, KLayout for the kit's DRC deck and the layout picture, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run signoff/subvolt.toml` runs every bench at every corner and prints a verdict as its last line, and `signoff run signoff/int1.toml` checks the drawn INT1 alone. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Use
---

On a fresh machine, these commands set up the Python environment, draw INT1 and extract it, and run the tests:

```
make setup layout extract test
```

This one sets up and runs the main job, the modulator at tt on a DC input of 0% FS for 200 clocks, and prints the sinc3 word and the time it took:

```
make setup run
```

CI (`.ci/run`) installs what it needs, runs `make setup layout extract test`, then `signoff run` on each configuration in `signoff/`, prints the pending list, and prints its cores, its total time and the CPU seconds of the processes that it started.

Documents
---------

The design review and its table of findings are under `doc/`, with INT1 layout, which describes the drawn cell and its extracted capacitances, and each design failure met so far has a short note there, with its cause and fix.
