Subvolt Logger
==============

Subvolt Logger is a hard-macro, second-order delta-sigma ADC on IHP SG13G2 for a wearable patch chip fed by a biofuel cell. It runs straight from a 0.36 to 0.44 V rail between 0 and 70 C, is clocked at 1.024 kHz with an oversampling ratio of 64, and aims at 58 dB SNDR in an 8 Hz band on a few hundred nA. Its first integrator is a two-stage switched-capacitor integrator with correlated double sampling, which lifts the low gain of inverter amplifiers and cancels their offsets. A third-order CIC decimator in the host's 1.2 V logic gives 19-bit words at 16 Hz.

Every circuit is hand-written SPICE on the kit's sg13_lv transistors and cap_cmim capacitors, one block a file under `cells/`; the first integrator is also drawn, by a Magic script under `layout/`, and simulated extracted. Benches are plain ngspice decks under `benches/`, the decimator is SystemVerilog under `rtl/` with its Icarus benches under `tb/`, and the measurements and the model of errors and noise are Python under `subvolt/`. The datasheet (`doc/datasheet.rst`) is the reference for integrating the macro; the design review, the notes on the long runs and a short note on each design failure met so far are beside it under `doc/`.

Block diagram
-------------

```
 vinp,vinn --> [int1: C_S, C_F, C_H, C_T, A1 + A2] --x1--> [int2: A3] --x2--> [latch] --q--> [dac] --+--> bs --> [cic3] --> data[18:0], valid
   (100 kOhm)          ^                                        ^                                  |
                       +----------------- dacp, dacn (0 or vdd) +----------------------------------+
 clk, en --> [header: power switch, en latch, clock gate] --vdda, ckg--> [phases] --> [booster x4] --> switch gates
 vbp (pMOS body bias, near ground) --> every amplifier          [vinv] --> switch reference for int1, int2
```

Results
-------

The figures below are from `signoff run signoff/subvolt.toml` in the CI run of commit d65f537 on a clean clone: transistors with INT1 drawn and extracted, the model of errors and noise on block runs of the same netlists, and the decimator's RTL and flow. The datasheet gives every row at every corner with its source and bench; a row that is not met stands in `signoff/pending` with its best figure.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset, sinc3 over 200 clocks (% FS) | within 1 | -0.0069 | +0.0015 | -0.033 | transistors |
| DC error at -50 and +50% FS (% FS) | within 2 | -0.050, +0.047 | +2.09, -2.10 (missed) | +0.15, -0.18 | transistors |
| Sine tracking error, 4 Hz at -6 dBFS (% FS) | 2 or less at tt | 0.054 | | | transistors |
| INT1 offset under mismatch, 20 samples (% FS) | within 1.5 | -0.70 to +0.57 | -1.87 to -0.02 (missed) | -1.00 to +0.73 | INT1 extracted |
| Active supply current (nA) | 400 or less at tt | 309.3 | | | transistors |
| Powered-down current (nA) | 3 or less | 0.081 | 0.0053 | 2.64 | transistors |
| Integrators' common modes 8 clocks after enable (mV) | 10 or less | 0.24, 0.30 | 0.27, 0.17 | 0.022, 0.37 | transistors |
| INL over +-70% FS (% FS) | 1 or less | 0.0069 | none (missed) | 0.098 | model |
| SNDR at -6 dBFS and 2 Hz in 8 Hz (dB) | 58 or more | 57.62 (missed) | none (missed) | 56.68 (missed) | model |
| Input-referred noise in 8 Hz, estimate (uVrms) | 60 or less | 204.8 (missed) | 185.7 (missed) | 225.0 (missed) | model |
| Model against transistors at -50 and +50% FS (% FS) | within 0.3 at tt | -0.088, +0.042 | | | model and transistors |
| Decimator bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| Decimator route violations, setup and hold slack (ns) | 0, 0 or more | 0, 438,273, 0.116 | | | stock OpenROAD flow, slow and fast corners |

That CI run took 4,046 s on 8 cores with 29,659 CPU s in its child processes, alone on the machine, and passed or was open only on pending rows. A whole-modulator clock cost 6.4 to 9.5 CPU s across the corners in that run, against the 4 s that CI on 2 cores needs (pending cpu-clock and ci-time).

Tools
-----

The project needs ngspice 45 with the kit's compiled PSP models, the IHP SG13G2 kit under `$PDK_ROOT`, Magic and netgen for the layout and its extraction, KLayout for the kit's DRC deck and the layout picture, Icarus Verilog for the decimator's benches, OpenROAD-flow-scripts under `$FLOW_HOME` for the decimator's flow, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run` runs every bench at every corner and prints a verdict as its last line: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Use
---

Set up the Python environment, draw INT1 and extract it, and run the tests:

```
make setup layout extract test
```

Run the whole sign-off, as CI (`.ci/run`) does after the line above:

```
signoff run signoff/int1.toml && signoff run signoff/subvolt.toml
```

Longer runs are make targets whose results are recorded under `doc/`: `make crossings`, `make mismatch`, `make dc-sweep`, `make en-cycle` and `make figures`, which draws the datasheet's plots.
