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

Every figure below is from `signoff run signoff/subvolt.toml` in the CI run on a clean clone of commit 97f6d63. INT1 is simulated from its drawn and extracted layout (Magic, capacitance only), and every other block from its schematic with estimated wire loads; signoff's table calls both "on the schematic", since the configuration is of kind models. The rows marked model come from the model of errors and noise, whose parameters the `model` bench fits from block runs on the same netlists at the same corner; the noise figure is an estimate from .noise and sampled kT/C. A row that is not met stands in `signoff/pending` with its best figure.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sine tracking error, 4 Hz at -6 dBFS through 100 kOhm (% FS) | 2 or less at tt | 0.054 | | | mod_sine |
| DC error at minus and plus 50% FS (% FS) | within 2 | -0.047, +0.047 | +1.70, -1.69 | +0.15, -0.18 | mod_dc |
| Offset, sinc3 over 200 clocks (% FS) | within 1 | -0.0099 | +0.0099 | -0.033 | mod_dc |
| Active supply current (nA) | 400 or less at tt | 309.3 | | | mod_current |
| Powered-down current (nA) | 3 or less | 0.081 | 0.0053 | 2.64 | mod_sleep |
| INT1 output common mode, 8 clocks after enable (mV) | 10 or less | 0.24 | 0.27 | 0.022 | mod_startup |
| INT2 output common mode, 8 clocks after enable (mV) | 10 or less | 0.30 | 0.17 | 0.37 | mod_startup |
| Inverter-threshold bias, 8 clocks after enable (mV) | 10 or less | 0.0074 | 0.43 | 0.0041 | mod_startup |
| Boosted level, 8 clocks after enable (%) | 5 or less | 0.0019 | 0.0020 | 0.0038 | mod_startup |
| INT1 input-referred offset under mismatch, 20 samples (% FS) | within 1.5 | -0.51 to 0.80 | | | int1_offset |
| INT1 step per clock at 10% FS against C_S/C_F (%) | within 1 | +0.89 | -12.3 (missed) | -1.81 (missed) | int1_offset |
| INT1 state lost in a clock at about 0.39 FS (%) | within 0.25 | -0.105 | 1.45 (missed) | 0.387 (missed) | int1_hold |
| INT1 phase margin (deg) | 45 or more | 50.8 | 53.9 | 50.0 | stability |
| INT2 phase margin (deg) | 45 or more | 92.3 | 90.8 | 99.4 | stability |
| Common-mode loop phase margin, worst amplifier (deg) | 45 or more | 85.4 | 91.6 | 83.8 | stability |
| Non-overlap dead time (% of a half period) | 5 or less | 0.15 | 1.52 | 0.042 | clocks |
| Non-overlap gap over the slowest boosted edge | 3 or more | 6.51 | 7.80 | 5.34 | clocks |
| Boosted level at the start of a phase (VDD) | 1.8 or more | 1.92 | 1.94 | 1.90 | clocks |
| Boosted level at the end of a phase (VDD) | 1.6 or more | 1.85 | 1.90 | 1.62 | clocks |
| Header drop at active current (mV) | 10 or less | 4.84 | 1.37 | 18.2 (missed) | header |
| Header off leakage (nA) | 1.5 or less | 0.037 | 0.0023 | 1.45 | header |
| Comparator decision for 1 mV (us) | 20 or less | 0.073 | 0.600 | 0.023 | latch |
| fdamp DC gain (dB) | 24 or more | 40.4 | 43.5 | 32.5 | fdamp |
| Modulator clock, ngspice's analysis time, more runs than cores (CPU s) | 8 or less, 4 aimed | 5.4 to 6.3 | 5.4 to 7.0 | 4.3 to 5.4 | mod_dc and mod_sine |
| INL over plus and minus 70% FS, model (% FS) | 1 or less | 0.0069 | none (missed) | 0.098 | model |
| SNDR at -6 dBFS and 2 Hz in 8 Hz, model (dB) | 58 or more | 57.62 (missed) | none (missed) | 56.68 (missed) | model |
| Input-referred noise in 8 Hz, model, estimate (uV) | 60 or less | 204.8 (missed) | 185.7 (missed) | 225.0 (missed) | model |
| Model against transistors at minus and plus 50% FS (% FS) | within 0.3 at tt | -0.091, +0.042 | | | agreement |

The drawn INT1 passes DRC and LVS and its own row in `signoff run signoff/int1.toml` (SIGNOFF PASS in the same CI run), and its layout, extracted capacitances and the comparison with its schematic are in INT1 layout under `doc/`. The mod_dc and mod_sine clocks are the 'Total analysis time' of each 200-clock and 232-clock run over its clocks; the same runs read 4.5 to 5.1 s a clock in the previous landing's CI, with fewer simulations beside them. At ss_cold the model refuses INT1's per-clock fit, because INT1 does not settle within phase 2 there (design review, finding 21), so INL and SNDR have no value at that corner. The noise estimate is set by A1's sampled noise in phase 1 referred through INT1's noise gain of about 9.4, and it also holds SNDR below 58 dB.

CI on that commit took 3,232 s on 8 cores with 20,479 CPU s in its child processes. It ended SIGNOFF PASS for int1 and SIGNOFF FAIL for subvolt, whose every spec failure was pending and whose only other failure was the planted INT2 fault: the model's rows fail at ss_cold without the fault, so signoff cannot count it as caught, and it now stands in the pending list (a hand run shows the fault taking the model's INL at tt from 0.0069% to 9.2% FS). The commit after it adds that pending row and these documents, and has not been through a whole CI run.

The crossings of the supply and temperature ranges and a longer mismatch sweep of INT1's offset are make targets outside CI (`make crossings`, `make mismatch`); their results, failures too, are in Crossings and mismatch under `doc/` and were made on the schematic before INT1 was drawn. `make dc-sweep` runs mod_dc at ss_cold at every 5% FS from -70 to +70% FS; its results are in DC sweep at ss_cold under `doc/`. `make en-cycle` runs mod_cycle, the modulator powered down twice and enabled again at 30% FS, at tt, ss_cold and ff_hot; its results are in En cycling under `doc/`.

The model of errors and noise (`subvolt/model.py`) runs the CIFB loop clock by clock with parameters that the `model` bench fits at each corner from block runs in loop conditions: INT1 extracted with the dac in the ideal loop's bit pattern and its gates from the boosters, INT2, the latch, and .noise of each amplifier in its phase. Its figures, the agreement bench and the noise estimate are described in Model of errors and noise under `doc/`.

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

The design review and its table of findings are under `doc/`, with INT1 layout, which describes the drawn cell and its extracted capacitances, Model of errors and noise, DC sweep at ss_cold, and a short note for each design failure met so far, with its cause and fix.
