Model of errors and noise
=========================

The model is the discrete-time CIFB loop of the plan (Subvolt Logger architecture, Signal path), run clock by clock in Python (`subvolt/model.py`). Its parameters come from block runs made at the same corner by the `model` bench, which simulates the blocks through the corner's models and the drawn INT1's extracted netlist, fits their transfers per clock, and runs the loop with what they give. It judges the rows inl, sndr and noise and the two stretch rows. The `agreement` bench compares it with the transistor modulator at tt.

Loop
----

Each function holds one block, with the parameters named as in the plan. v is the bit of clock n (+1 or -1), u the input and x1, x2 the states, all in FS.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Transfer per clock
     - Parameters from
   * - INT1 (`int1`)
     - x1 += g b1 (u + o1 - v) - ε1 x1 - ε3 x1³ + μ Δx1, where Δx1 is the previous clock's change, clipped at 0.48 FS
     - INT1 run in loop conditions; o1 also from four mismatch samples
   * - INT2 (`int2`)
     - x2 += c1 x1 - a2 v - ε2 x2 + o2, with x1 as INT2 sampled it in the phase 2 before
     - INT2 run in loop conditions; o2 from four mismatch samples
   * - Latch (`quantizer`)
     - v = sign(x2 - latch offset + hysteresis/2 · previous v)
     - latch run
   * - Decimator (`decimator`)
     - sinc3 words of the bits summed as 0 or 1, one every 64 clocks, the same sum as the transistor benches' measurement
     - none
   * - Noise
     - white noise at the input, one sample a clock, of the variance of the noise estimate below
     - noise run

The plan's b1 = 1/8 stays a constant, so g carries INT1's whole gain error. The loop turns a leak ε1 into a DC gain error of about -2.04 ε1 (a2/(b1 c1) = 2.04), which the model's tests check.

Block runs
----------

Every block run is a plain deck body under `benches/` that a runner under `subvolt/` completes with the corner's header and netlist, runs in ngspice and reads. Each drives its block as the loop does, from a host clock with 50 ns edges through 10 kOhm, through the header, the phases and the four boosters, with the dac cell at 0 or VDD in the bit pattern that the ideal loop gives over a staircase of DC inputs (0, plus and minus 25, 50 and 70% FS), so that the states reach about 0.37 FS of x1 and 0.33 FS of x2. Where a neighbour is held ideal, the deck says why.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Run
     - What it drives and loads
     - What the model takes
   * - INT1 (`model_int1.sp`)
     - INT1 extracted, the dac cell driven by the ideal bits in place of the latch, x1 loaded by INT2 with its summing nodes held at vinv, 33 clocks after 4 settling clocks; x1 read just before each fall of b2e
     - g, o1, ε1, ε3, μ by least squares, and the fit's rms; then 9 clocks at zero input for each of mismatch seeds 1 to 4, o1 alone fitted
   * - INT2 (`model_int2.sp`)
     - INT2 with the latch as its load and its dac plates from the dac cell, x1 from sources that follow the ideal loop's x1 (INT1 is characterised on its own), 58 clocks; x2 read as clk falls
     - c1, a2, ε2, o2 and the fit's rms; o2 for mismatch seeds 1 to 4
   * - Latch (`model_latch.sp`)
     - latch and dac on the phases of a host clock, x2 through 200 MOhm and 1 pF as a stand-in for A3; each small level decided after a decision of +25 mV and after one of -25 mV, in 0.5, 0.1 and 0.025 mV steps
     - offset (mean of the two thresholds) and hysteresis (their difference, positive when the latch keeps its last decision)
   * - Noise (`model_noise.sp`)
     - .noise with the sparse solver, the switch gates static at their levels (boosted gates at 1.8 VDD), from 1 kHz to 100 GHz; the capacitor unit from an .ac run
     - the variance across C_F in phase 2, at A1's input in phase 1 and at x2 in phase 1; C_S and the summing node's capacitance

The INT1 fit is refused when it leaves more than 1e-3 FS rms a clock, the leak budget's loss at 0.39 FS, since the model's figures then rest on a transfer that does not describe INT1. The rows inl and sndr then get no value at that corner and fail, and the figures of the refused fit are printed under names that begin with refused.

Noise estimate
--------------

ngspice has no periodic noise analysis, so noise_uv is an estimate, the root sum of four parts, each referred to the input and taken in the band as a white sample a clock (a share of 1/64):

* INT1 in phase 2: the noise across C_F, which C_F keeps when b2 falls, referred through b1.
* A1's sample in phase 1: the noise at A1's input, which C_H stores, comes back in phase 2 as an error of the summing node, and the charge of C_S and C_F carries it to x1, so it is referred through (C_S + C_F + the node's parasitic)/C_S, about 9.4.
* The summing node's reset at the end of phase 1: 2kT C/C_S² with C the node's capacitance with C_F in series with its floating held plate. The CDS returns the node to its sampled level in phase 2, so this part may be smaller than counted; the plan's budget counts it, and so does the estimate.
* A3 in phase 1: the noise at x2, which reaches the input through (1 - z⁻¹)/(b1 c1).

Results
-------

The figures below come from the `model` bench in the CI run of commit 97f6d63 on a clean clone, on the drawn INT1's extracted netlist and the other blocks' schematics. The model's own figures are the model's; every block parameter comes from the transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - INT1 gain g
     - 0.9913
     - 0.970 (refused)
     - 0.9854
   * - INT1 leak ε1, ε3 (FS⁻²)
     - -0.103%, -0.0024
     - 12.5%, -1.90 (refused)
     - 0.451%, -0.032
   * - INT1 memory μ
     - 0.0076
     - 0.0005 (refused)
     - 0.0106
   * - INT1 fit rms (FS a clock)
     - 8.1e-5
     - 4.85e-3
     - 1.7e-4
   * - INT1 offset, nominal and seeds 1 to 4 (% FS)
     - 0.0065; -0.044, 0.615, 0.157, -0.481
     - not run
     - 0.0098; -0.029, 0.499, -0.348, -0.348
   * - INT2 c1, a2
     - 0.480, 0.1236
     - 0.484, 0.1244
     - 0.436, 0.1132
   * - INT2 leak ε2, fit rms (FS)
     - 0.62%, 2.1e-4
     - 0.37%, 7.5e-5
     - 5.46%, 1.3e-3
   * - A3 offset o2, seeds 1 to 4 (FS a clock)
     - 4.6e-3, -7.7e-3, -3.2e-3, -3.7e-3
     - 5.1e-3, -9.3e-3, -4.9e-3, -2.2e-3
     - 9.9e-3, -7.7e-3, 1.7e-3, -1.7e-3
   * - Latch offset, hysteresis (mV)
     - 0, -0.075
     - 0, -0.075
     - -0.025, -0.675
   * - Noise parts: INT1 phase 2, A1 phase 1, summing node, A3 (uV)
     - 32.8, 196.6, 31.4, 35.1
     - 25.6, 176.8, 28.3, 41.8
     - 40.6, 215.5, 35.8, 35.0
   * - noise_uv, estimate (uV), limit 60
     - 204.8
     - 185.7
     - 225.0
   * - inl_pct over plus and minus 70% FS, limit 1
     - 0.0069
     - none (29.7 from the refused fit)
     - 0.098
   * - sndr_db at -6 dBFS and 2 Hz, limit 58
     - 57.62
     - none (37.0 from the refused fit)
     - 56.68
   * - DC error at -50 and +50% FS, 200 clocks (% FS)
     - -0.138, +0.089
     - -6.48, +5.59 from the refused fit
     - +0.341, -0.409

INL and SNDR are the worst over the nominal parameters and the four mismatch samples, each sample taking its INT1 and A3 offsets. SNDR is measured with a periodic Hann window over 16,384 clocks after 512 settling clocks, the sine in bin 32, three bins taken as signal and two as DC. The noise row is missed at every corner by a factor of 3.1 to 3.8, and A1's sample in phase 1 sets it: about 170 uV rms at A1's input, differential, multiplied by the noise gain of 9.4. The noise also takes SNDR below 58 dB at tt and ff_hot; without noise, the same loop gives about 68 dB. The plan's noise budget did not refer the amplifiers' sampled noise through the noise gain of INT1, so it read about 51 uV.

At ss_cold the INT1 run shows the phase-1 residue of the design review's finding 21: the summing node is still 1.7 and -7.9 mV off vinv when b2e falls, the per-clock form leaves 4.85e-3 FS rms, and the refused fit reads DC errors of -6.5 and +5.6% FS where the transistor modulator reads +1.70 and -1.69% FS. The model therefore gives no INL or SNDR at ss_cold until INT1 settles there.

Agreement with the transistors
------------------------------

The `agreement` bench runs mod_dc's deck at -50 and +50% FS on the transistors (200 clocks each, side by side) while the block runs make the model's parameters, and compares the last decimated words. In the CI run of 97f6d63 the transistors read -50.047 and +50.047% FS and the model -50.138 and +50.089% FS, a difference of -0.091 and +0.042% FS against the limit of 0.3% FS, so diff_pct is -0.091% FS. Both transistor points read the same words as mod_dc's runs at tt. The model's difference comes mostly from its own gain: INT1's leak of -0.103% a clock gives +0.21% of gain in the loop, while the transistors read +0.09%.

Beyond tt no row compares them. Against CI's mod_dc figures of the drawn INT1 (CI of f220223, -0.047 and +0.047% FS at tt, +1.70 and -1.69% FS at ss_cold, +0.15 and -0.18% FS at ff_hot; at ss_cold mod_dc then stepped up to 50 us, and with steps of up to 5 us it reads +2.094 and -2.105% FS, CI of 36f08af), the model's DC errors at -50 and +50% FS differ by -0.09 and +0.04% FS at tt and by +0.19 and -0.23% FS at ff_hot. At ss_cold the model has no INT1 and misses the transistors by 8.2 and 7.3% FS on the refused fit, for the reason above.

Cost
----

In the CI run of 97f6d63 a model run took about 1,100 to 1,150 CPU s of ngspice's analysis time at tt and ff_hot: the INT1 run 373 to 439 s with its four seeds, the INT2 run 491 to 533 s with its seeds, the latch run 153 to 155 s and the noise run a few seconds. The bench runs the four blocks at once, and each block's mismatch seeds at once after its nominal run, so that its time is that of its longest chain (an INT2 or INT1 nominal run and one seed) rather than the sum; the CPU seconds are the same. At ss_cold the INT1 seeds are not run once the fit is refused. The agreement bench's transistor runs cost 6.3 CPU s a clock at tt, with the other benches of CI beside them on the 8 cores.

Planted fault
-------------

tests/faults/int2_dac_phase_swapped.patch swaps b1 and b2 on the nMOS halves of INT2's dac-plate switches, a slip that leaves the pMOS halves on g1n. The `model` bench then fits a2 = -0.004 and c1 = 0.065 from the INT2 run, and the loop's INL at tt reads 9.2% FS against 1% (hand run with `signoff sim` on a patched worktree of bc77c53); CI plants it against the inl row, but signoff counts a fault as caught only where a row that passed without it fails, and inl has no value at ss_cold without the fault, so the fault stands in the pending list until the model gives INL at ss_cold. A first choice, INT2's x1 sampling switches with their phases swapped, took c1 to about zero and SNDR to -27 dB, but left INL at 0.030% FS, because INT2 then integrates the dac alone and keeps the DC transfer; it was not kept, since SNDR already misses its limit without a fault.
