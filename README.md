Subvolt Logger
==============

Subvolt Logger is a hard-macro, second-order delta-sigma ADC on IHP SG13G2 for a wearable patch chip fed by a biofuel cell. It runs straight from a 0.36 to 0.44 V rail between 0 and 70 C, is clocked at 1.024 kHz with an oversampling ratio of 64, and aims at 58 dB SNDR in an 8 Hz band on a few hundred nA. The loop is a fully differential, discrete-time CIFB loop with a single-bit quantizer whose reference is the supply. Its first integrator is a two-stage switched-capacitor integrator with correlated double sampling, which lifts the low gain of inverter amplifiers and cancels their offsets.

Every circuit is hand-written SPICE on the kit's sg13_lv transistors and cap_cmim capacitors, one block a file under `cells/`. The benches under `benches/` are plain ngspice decks, and the measurements under `subvolt/` are Python.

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
| fdamp | Nine-inverter fully differential amplifier with its common-mode loop, pMOS bodies on vbp |
| int1 | Two-stage CDS integrator, b1 = C_S/C_F = 1/8 |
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

The figures below are from the schematic, with estimated wire loads and MIM plate parasitics and no layout, each from `signoff sim signoff/subvolt.toml BENCH --corner CORNER` on the netlist of this landing, and CI's `signoff run` repeats every row it holds. No figure comes from the model yet, because the model is not built. A row that is not met stands in `signoff/pending` with its best figure.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sine tracking error, 4 Hz at -6 dBFS through 100 kOhm (% FS) | 2 or less at tt | 0.83 | | | mod_sine |
| DC error at plus or minus 50% FS (% FS) | within 2 | +1.11 at +50% | +0.042 at +50% | +5.01 at -50% (missed) | mod_dc, by hand |
| Offset, sinc3 over 200 clocks (% FS) | within 1 | -0.006 | | | mod_dc, by hand |
| Active supply current (nA) | 400 or less at tt | 327.8 | | | mod_current |
| Powered-down current (nA) | 3 or less | 0.46 | 0.082 | 18.5 (missed) | mod_sleep |
| INT1 output common mode, 8 clocks after enable (mV) | 10 or less | 0.0007 | 0.0008 | 0.0013 | mod_startup |
| INT2 output common mode, 8 clocks after enable (mV) | 10 or less | 0.048 | 0.269 | 0.338 | mod_startup |
| Inverter-threshold bias, 8 clocks after enable (mV) | 10 or less | 0.0009 | 0.420 | 0.0010 | mod_startup |
| Boosted level, 8 clocks after enable (%) | 5 or less | 0.014 | 0.003 | 0.011 | mod_startup |
| INT1 input-referred offset under mismatch, 20 samples (% FS) | within 1.5 | -0.21 to 0.30 | -0.74 to 0.50 | -0.27 to 0.34 | int1_offset |
| INT1 step per clock at 10% FS against C_S/C_F (%) | within 1 | -0.63 | -3.72 (missed) | -27.8 (missed) | int1_offset |
| INT1 phase margin (deg) | 45 or more | 46.5 | 46.3 | 46.1 | stability |
| INT2 phase margin (deg) | 45 or more | 92.3 | 90.8 | 99.2 | stability |
| Common-mode loop phase margin, worst amplifier (deg) | 45 or more | 85.2 | 91.6 | 83.6 | stability |
| Non-overlap dead time (% of a half period) | 5 or less | 0.14 | 1.25 | 0.039 | clocks |
| Non-overlap gap over the slowest boosted edge | 3 or more | 8.61 | 12.4 | 7.17 | clocks |
| Boosted level at the start of a phase (VDD) | 1.8 or more | 1.93 | 1.94 | 1.91 | clocks |
| Boosted level at the end of a phase (VDD) | 1.6 or more | 1.87 | 1.93 | 1.64 | clocks |
| Header drop at active current (mV) | 10 or less | 0.77 | 1.17 | 8.40 | header |
| Header off leakage (nA) | 1.5 or less | 0.20 | 0.0062 | 9.89 (missed) | header |
| Comparator decision for 1 mV (us) | 20 or less | 0.61 | 1.20 | 0.45 | latch |
| fdamp DC gain (dB) | 24 or more | 40.4 | 43.5 | 32.5 | fdamp |
| fdamp supply current (nA) | | 77.6 | 1.88 | 874 | fdamp |
| CPU time of one modulator clock (s) | 8 or less | 10.6 (missed) | 11.4 (missed) | 9.4 (missed) | mod_dc, by hand |

Each amplifier is one fdamp, and A2 is one fdamp of twice the units, so the fdamp rows give the gain and current of A1 and A3 and half the current of A2.

The stability bench opens each loop at the break ports that INT1, INT2 and every amplifier carry at its cut, which the level above joins into one net, and finds each loop gain by Tian's method in the integrating phase. It first runs the phases and boosters on the clocks bench's loads and holds each switch gate that is on at its own booster's level at the end of its phase, 1.87, 1.93 and 1.64 VDD at the lowest at tt, ss_cold and ff_hot. Against an ideal 2 VDD the lower gates raise INT2's margin at ff_hot by 2.3 degrees and A3's common-mode margin by 3.1, and move INT1's by less than 0.1.

The DC rows come from 210-clock mod_dc runs made by hand with `--at vin_pct=V`, because CI stops mod_dc after 3 minutes (see below). At ff_hot INT1 loses part of its state in every clock (the INT1 step row), which the loop turns into a gain error.

The sine run took 2,703 s of CPU for its 256 clocks at tt, and the 210-clock mod_dc runs 2,223, 2,394 and 1,972 s at tt, ss_cold and ff_hot, each beside four to seven other simulations on the 8 cores, which slows a run by up to half. That is 9.4 to 11.4 s a clock against the budget of 8. The modulator decks drive clk and en with 50 ns edges and set trtol 1, which halves the time points of a clock, and the modulator was cut from 391 devices to 254. The four attempts and their figures are in the failure note Whole-modulator clock over its CPU budget. In the CI run of this landing the sine took 2,470 s of CPU and the whole of CI 2,774 s (46 minutes); CI runs the sine at tt to its end and stops the nine 210-clock mod_dc runs after 3 minutes, so offset and function_corners stand in the pending list with the hand runs' figures.

A hand run of the INT1 bench at ff_hot on the schematic, made on the netlist of the previous landing, put the held-plate leakage at about 0.17 pA a side per mV of held x1 (8.4 pA at 50 mV), so C_F loses about 3.9% of its voltage in each phase 1, which is the INT1 step error at ff_hot. The summing-node leakage was not measured, and the hold bench that would give both to the model is not built yet.

Tools
-----

The project needs ngspice 45 with the kit's compiled PSP models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run signoff/subvolt.toml` runs every bench at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Use
---

On a fresh machine, these commands set up the Python environment and run the tests:

```
make setup test
```

This one sets up and runs the main job, the modulator at tt on a DC input of 0% FS for 210 clocks, and prints the sinc3 word. It takes about 37 CPU minutes:

```
make setup run
```

CI (`.ci/run`) installs what it needs, runs `make setup test`, then `signoff run` on each configuration in `signoff/`, and prints the pending list.

Documents
---------

The design review and its table of findings are under `doc/`, and each design failure met so far has a short note there, with its cause and fix.
