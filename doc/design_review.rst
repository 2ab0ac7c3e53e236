Design review
=============

The plan in Subvolt Logger architecture was reviewed before any circuit was designed. Each finding was worked as a concrete case against the plan's own figures, the plan was corrected where the case held, and no limit of the specification was eased. The benches named below are the project's own, and each row they carry is held at tt, ss_cold and ff_hot unless the row says otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 14 40 8 38 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - Non-overlap targets in conflict
     - A delay built from subthreshold logic changes by about 410 times between ff_hot and ss_cold. A gap of 2 us at ff_hot grows to 0.82 ms at ss_cold, longer than the 488 us half period, so neither phase is ever asserted.
     - serious
     - The gap is sized at ss_cold, where the dead time is at most 5% of a half period. At every corner it need only be three times the slowest boosted-gate edge at that corner. The delay cells are the same logic as the gate drivers, so both track.
     - clocks (dead_time, gap_edge), mod_dc (function_corners)
   * - Miller capacitor around A2
     - A2's input floats behind C_T in phase 2, so a capacitor around A2 takes its charge through C_T. With a gain of 10 and 2 pF, A2's effective gain falls to 0.43, INT1's loop gain to 11 dB, and +50% FS reads 3.5% FS low at ss_cold. A capacitor of 9 pF restores 45 degrees of margin, but INT1 then no longer settles in a half period.
     - serious
     - No capacitor is placed around A2. The dominant pole is a load of about 6 pF on x1, and A1's output node is kept small.
     - stability (stability_int1), int1_offset (int1_step), mod_dc (function_corners at ss_cold)
   * - Booster output pMOS without a legal well
     - The output pMOS has its source on the boost node at 2 VDD. On a well at vbp its p+ junction is forward-biased by up to 0.88 V and draws 5.7 to 112 uA at ff_hot, which clamps the node. On a well at vdda the node still loses 38 mV in a half period at ff_hot.
     - serious
     - Every pMOS whose source sees a boosted node is placed in its own n-well tied to that node, and the well's capacitance is counted in the booster's load.
     - clocks (boost_start, boost_end), mod_startup (startup_boost)
   * - Booster droop at ff_hot
     - The off charging nMOS sits at a gate-source voltage of zero and leaks 0.14 to 0.31 nA at ff_hot. On 0.5 pF over a half period that is a droop of 16 to 34% of 0.88 V.
     - minor
     - The boosted level must be 1.8 VDD or more at the start of a phase and 1.6 VDD or more at its end, at every corner. This sets the boost capacitor or calls for a stacked charging device.
     - clocks (boost_end, worst at ff_hot)
   * - Signal-dependent leakage on the held plate of C_F
     - The held plate follows x1, up to 86 mV from the common mode at ff_hot. There its off switch leaks about 9 times the 1 pA budget, which is a compressive error of 0.45 to 0.67% FS at +50 to +70% FS.
     - minor
     - The held-plate switch is a stack of two devices or has a channel of 4 um or more. Its leakage is budgeted at the full x1 swing, and the model takes leakage as a function of x1.
     - int1_offset, mod_dc (function_corners at ff_hot). The run of leakage against x1 for the model is not built yet.
   * - kT/C budget without the CDS nodes
     - The summing node in phase 1 and A1's input node in phase 2 add their own sampled noise. With bcs capacitors the kT/C line is about 40 uVrms at ff_hot, and the total about 51 uVrms rather than 40 uVrms, so the stretch sizing did not hold.
     - minor
     - The noise budget and the model's estimate count every sampled node. The stretch sizing was withdrawn.
     - model (noise), not built yet
   * - Amplifier current split
     - Three equal lines of 80 nA did not describe amplifiers whose currents are set by different constraints, and the line for vbp's junction current was about 1000 times too large.
     - minor
     - A1, A2 and A3 have their own lines of 60, 80 and 60 nA. vbp's junction current is budgeted at 1 nA and is reported beside the supply current.
     - mod_current (active_current at tt, with vbp's current printed beside it), fdamp (current of one amplifier)
   * - CPU time of CI without the planted faults
     - A planted fault reruns its row at every corner. Aimed at function_corners it adds six long runs, which brings CI to about 40 minutes. The sine run alone takes 10.4 CPU minutes.
     - minor
     - Faults are aimed at short benches and never at mod_dc. The sine run has a budget of 12 CPU minutes. CI aims at 30 minutes and must stay under 60.
     - The total time printed at the end of every CI run
   * - Decimator word wraps at positive full scale
     - A bitstream of all ones sums to 64^3 = 2^18. Summed as plus and minus one in two's complement, the 19-bit word wraps, and a positive overload reads as negative full scale.
     - minor
     - bs is summed as 0 or 1, and data is unsigned offset binary from 0 to 2^18.
     - cic_bench, not built yet. The sinc3 measurement behind mod_dc and mod_sine sums in the same way, and its tests check that all ones reads 2^18 and all zeros reads 0.
   * - Amplifier gain floor too low for INT1
     - Two amplifiers of 20 dB give 40 dB only before the three capacitive dividers of C_F, C_H and C_T against their parasitics (about 0.89, 0.91 and 0.91). INT1's loop gain is then at most 37.3 dB at ss_cold.
     - minor
     - The amplifier's gain floor is 24 dB at ss_cold.
     - fdamp (fdamp_gain), int1_offset (int1_step)
   * - Agreement run as one long chain
     - Two long transistor runs in one command take about 24 CPU minutes, 80% of the default bench time-out of 30 minutes, so a slower extracted netlist would time out and fail the row.
     - minor
     - The agreement command runs its two transistor points side by side and sets its own minutes.
     - agreement, not built yet

The review found the loop's signs, its noise and signal transfer functions, the state swings, the latch and DAC timing, the device ratings at the boosted nodes, the forward-biased junctions on vbp, overload recovery and the first decimator words sound. It could not settle by hand whether the header meets a drop of 10 mV at the active current of ff_hot together with an off leakage of 1.5 nA at ff_hot, an on-to-off ratio of about 4,700. The header bench holds both (header_drop, header_off).

Second review of the plan
-------------------------

A second reading of the plan against the specification found two cases in power-down. Both held for the plan as written (Subvolt Logger architecture, Blocks and Verification) and are handled in the circuits. The header bench shows the second at every corner, since it prints the off current both with clk running and with clk stopped high before en falls (off_stopped_na). The first is shown only by mod_sleep on the whole modulator.

.. list-table::
   :header-rows: 1
   :widths: 40 8 40 20

   * - Case
     - Severity
     - Handling in this project
     - Covered by
   * - The input switches conduct in power-down. At ff_hot, with en low and clk running, the sensor still holds vinp and vinn at VDD/2. With the pass gates' pMOS gates and wells on vdda, both pMOS on each side of C_S turn on as vdda falls, and current flows from each input into the dac, which holds dacp and dacn at 0 V. That is about 17 nA a side, or 34 nA against the limit of 3 nA, and a figure of vdd current alone does not see it.
     - serious
     - The pMOS gates of the input pass gates (g1n and g2n) are driven by NAND gates on the unswitched vdd and are held high while ena is low. Their n-wells are on vdd. mod_sleep adds the currents of vinp and vinn to its figure.
     - mod_sleep (sleep_current)
   * - The modulator never powers down when the host stops clk high. The host ends a burst with clk held high and then lowers en, or lowers en during the last high half period. A latch that passes en only while clk is low never passes the low en, so vdda stays up and the amplifiers draw about 200 nA at tt and about 6 uA at ff_hot through the whole sleep.
     - serious
     - The header's enable latch is cleared at once by en low, whatever clk does, and is set only while clk is low, so that no runt phase reaches the switches at turn-on.
     - mod_sleep (sleep_current), run first with clk stopped high before en falls and then with clk running, the larger current being its figure

Review of the first circuits
----------------------------

The first whole modulator was read against its netlists and waveforms, and its short benches were run at two crossings of the specification's ranges. The findings are numbered as in the review's own table (Subvolt Logger design review, Review of the first circuits). Each row names the fix made here, or says that none is made yet, and the run or test that shows it. Figures are from the schematic, each from `signoff sim` on the bench and corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - #
     - Case
     - Severity
     - Handling in this project
     - Run or test that shows it
   * - 12
     - INT1 loses a share of its state every clock. x1 returns to A2's trip point in each phase 1, so the whole state sits across the held-plate switch and is rebuilt on x1 in each phase 2.
     - serious
     - Fixed at tt and the hot corners within the present phase plan and levels; ss_cold and ff_hot still miss the block rows. The held-plate switch is four devices of 0.3 um by 0.15 um, whose short channel leaks 33 times less at ff_hot than the former 2 um by 1 um stack and puts 44 times less channel charge on the held plate, C_S is trimmed to 1/8 of C_F with the kit's edge capacitance, and both INT1 benches read x1 before b2e falls, where INT2 samples it (failure note INT1 step too large at ss, 0.44 V, 0 C). Each amplifier reset switch is two devices whose middle goes to vinv in phase 2, since a single off switch from x1 leaked into A2's floating input in proportion to the state (failure note INT1's floating amplifier inputs in phase 2). Before these, a held-output phase plan was reviewed (below), built in three sizings and taken back out (failure note INT1 held output: the free plate's common mode), and capacitors on the held-plate stack's middle node were tried and not kept. At ss_cold INT1 still rebuilds the whole state on x1 in each phase 2 and has not settled when INT2 samples it, which a phase plan that keeps x1's state through phase 1 would remove; int1_step and int1_leak stand in the pending list with their figures.
     - int1_hold (int1_leak), `signoff sim` on the netlist of this landing: 0.013% a clock at tt, 0.948% at ss_cold and 0.339% at ff_hot, against 0.237%, 0.457% and 5.02% with the former 2 um by 1 um held-plate switch read at the same instant; the crossings are in Crossings and mismatch. Hand runs of the int1_offset deck before the switch was resized: splitting the reset switches cut the phase 2 loss from 1.24% to 0.04% of the state at ff_hot and from 18.5% to 0.31% at ff 0.36 V 70 C. mod_dc (function_corners) in CI: +0.38% FS at -50% FS and -0.41% FS at +50% FS at ff_hot, against +5.02% and -5.00% with the former held-plate switch, and +1.45% and -1.46% at ss_cold, all met.
   * - 13
     - mod_dc defined its own vin_pct after the value that signoff writes for a row, and ngspice keeps the later definition, so function_corners ran at 0% FS.
     - serious
     - The deck has no default for vin_pct, the post script prints in_pct, the input that each run saw, and the main job passes its input with --at.
     - mod_dc run logs in CI, one in_pct line for each run
   * - 14
     - mod_startup read INT1's common mode while x1 was still shorted to A2's input, so startup_int1_cm could not fail.
     - serious
     - cm1 and cm2 are read at the end of phase 2, where INT2 samples x1 and the latch takes x2, 8 and 16 clocks after enable.
     - mod_startup at tt: cm1_err 0.475 mV, cm2_err 0.050 mV (0.001 mV before)
   * - 15
     - Whole-modulator runs were far over budget, and CI stopped mod_dc and mod_sine after 3 minutes.
     - serious
     - Logic cut from 391 to 254 devices, 50 ns clk and en edges with trtol 1 in the modulator decks (failure note Whole-modulator clock over its CPU budget). mod_dc runs 200 clocks, the number its offset row reads, and mod_sine 232, and both run to their end in CI.
     - mod_dc at 0% FS, 200 clocks, with three to five other simulations beside it: 1,500 s at ss_cold and 1,248 s at ff_hot, 7.5 and 6.2 s a clock; the 232-clock sine at tt, 1,661 s, 7.2 s a clock. In the CI run of this landing, eight runs at once: 8.5 to 9.1 s a clock at tt and ss_cold and 6.8 to 7.2 s at ff_hot, and 3,404 s for the whole of CI, printed by .ci/run
   * - 16
     - Power-down current at ff_hot, 19.8 nA against 3 nA.
     - serious
     - The header switch is 8 um, every nMOS path that is off in sleep is two l = 0.13 um devices in series, and INT1's input switches are nMOS of l = 0.13 um (failure notes Powered-down current at ff_hot and INT1 step with short dac switches). A MIM capacitor from qb to vdda presets the latch at power-up, so the modulator starts through the slower header turn-on at every corner (failure note Power-down revision that stopped the start-up run at ss_cold). The header then drops 18.2 mV at ff_hot against the project's 10 mV, so header_drop stands in the pending list; INT1's step at ff_hot reads -1.87% at that vdda against -1.36% at 0.44 V, and the modulator's rows at ff_hot, run through the header, are met (failure note Header drop at ff_hot).
     - mod_sleep: 2.64 nA at ff_hot, 0.081 nA at tt and 0.0051 nA at ss_cold; header: off 1.45 nA at ff_hot, drop 18.2 mV at ff_hot; mod_startup meets its four rows at every corner
   * - 17
     - The comparator's output floated between phases, and the latch bench picked its phase timing from the supply.
     - minor
     - The latch drives q at every instant through its weak keeper, and the latch bench takes its phases from the phases block driven by a clk with 50 ns edges, so the timing follows the corner (failure note Latch bench timed from the supply).
     - latch at tt: decision 0.072 us, no wrong decision. At ff 0.36 V 70 C (crossings): 0.042 us, no wrong decision, q at 0.3557 V high and 0.0001 V low through phase 2, read from the waveform
   * - 18
     - The stability bench held b2 at an ideal 2 VDD.
     - minor
     - The stability bench first runs the phases, the boosters and their switch-gate loads as the clocks bench does, and holds each gate that is on in the integrating phase at its own booster's level at the end of its phase. INT1, INT2 and every amplifier have a pair of break ports at each loop's cut, which the level above joins into one net, so the bench is a plain deck that opens each loop through its probe and finds the loop gain by Tian's method; the netlist rewriter is retired.
     - stability, whose log prints the levels used (1.87, 1.93 and 1.64 VDD at the lowest at tt, ss_cold and ff_hot): INT1 46.5, 46.3 and 46.1 degrees, INT2 92.3, 90.8 and 99.2, common mode 85.2, 91.6 and 83.6. A copy of the deck with every gate at 2 VDD at ff_hot read 46.07, 96.91 and 80.51, the figures of the retired bench
   * - 19
     - A3's offset reaches the output through INT1's leak, 0.615 ε/(b1 c1) times A3's offset.
     - minor
     - Carried by finding 12's leak budget, which is not met. No modulator run has mismatch, and the model that would carry the term is not built.
     - The model's offset term, not built yet (pending: model)
   * - 20
     - The held-plate switch injects charge that depends on x1.
     - minor
     - No dummies. The INT1 hold bench measures the loss per clock at states of either sign, so the part of the injection that is odd in x1 is inside its leak figure, lumped with the leakage; the two are not separated.
     - int1_hold (int1_leak)

Review of INT1's held-output plan
---------------------------------

A revised INT1 phase plan was reviewed before it was built by one reviewer who had no part in it and read only the specification and the plan. In the plan, C_F's bottom plate stays on x1, and its free plate joins the summing node in phase 2 and A2's input in phase 1, so A2 alone holds x1 through C_F while A1 is shorted, and no switch holds the state across it. The reviewer worked each case in numbers.

.. list-table::
   :header-rows: 1
   :widths: 40 8 52

   * - Case
     - Severity
     - Result
   * - The common mode of A2's input and of the free plate is tied to no DC level. It relaxes toward vinv only by a factor of 0.79 to 0.91 a clock, and x1's common mode is still 10.5 to 15 mV off at clock 8 unless vinv settles within about half a clock.
     - serious
     - Held. Asked for a common-mode reset of the free plate, or switches kept open until vinv settles. The build then showed the common mode pumped away from vinv by the gate current of the boosted on-switches (failure note INT1 held output: the free plate's common mode).
   * - The plan's budget text puts INT1's dominant pole on x1 as a load of about 6 pF, while INT1 is compensated by C_C; the time constant is about C_C/(β gm1), near 90 us at ss_cold.
     - minor
     - Held; the plan's text is the architecture's and is not edited here.
   * - Leakage of the held state, charge injection, phase margin, A2's offset residual and noise.
     - none
     - Worked and found within budget: a leak of 0.061% a clock at ff_hot and 0.082% at ff 0.36 V 70 C, injection of 0.07% FS, a phase margin of 48.9 to 50.7 degrees, an A2 offset residual of 17 uV or less, and 18.5 uVrms of added noise, about 54 uVrms in all against 60.

The plan was built and taken back out, as the failure note records: the review did not foresee the gate current of the boosted switches into the floating free plate, nor the open-loop gap between the fall of b2 and the rise of b1e, in which x1 is held by nothing. Both fixes named there change the phase plan again, and each is reviewed before it is built.

Review of the corners landing
-----------------------------

The landing that closed the corners was read against its cells and benches, with hand copies of the int1_offset deck run at ss_cold and whole-modulator runs at further inputs (Subvolt Logger design review, Review of the corners landing). The rows below are the findings that the model, decimator and INT1 landings take up, numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - #
     - Case
     - Severity
     - Handling in this project
     - Run or test that shows it
   * - 21
     - At ss_cold INT1 does not store its offsets within phase 1: A2's reset carries the state through C_T and C_C onto A1's shorted node, whose residue on C_H becomes a summing-node error in the next phase 2, a loss of about 0.94% of the state a clock.
     - serious
     - A phase-1 equalizer of A1's outputs and x1 was reviewed (Review of INT1's phase-1 equalizer, below), built, and taken back out: it removed the residue, but its additions to the phase generator stopped int1_offset at ss_cold in 7 to 11 of 20 mismatch samples (failure note INT1 phase-1 equalizer). The residue has a row of its own (int1_residue, finding 24). The model's INT1 run in loop conditions shows the same at ss_cold: the summing node is still 1.7 and -7.9 mV off when b2e falls, and the per-clock model leaves 4.85e-3 FS rms a clock against its bound of 1e-3 FS, so the model refuses INT1's fit there and gives no INL or SNDR at ss_cold.
     - model at ss_cold (int1_fit_rms, printed with the refused fit's figures); int1_step and int1_leak, pending. int1_residue, pending: 10.5% of the state at ss_cold, under 1e-5% at tt and ff_hot (int1_hold, `signoff sim`, INT1 extracted); -0.00098% at ss_cold with the equalizer built
   * - 22
     - The INT1 benches hold the dac at VDD/2, so C_S moves by 0.1 VDD at most in phase 2, three to seventeen times less than in the loop, and the error depends on the previous clock.
     - serious
     - The model's INT1 run drives INT1 as the loop does: the dac cell at 0 or VDD in the ideal loop's bit pattern over DC inputs of 0, plus and minus 25, 50 and 70% FS, the switch gates from the header, phases and boosters on a host clock, x1 loaded by INT2, states up to 0.37 FS. The model takes INT1's gain, offset, leak (linear and cubic in the state) and settling memory per clock from a least-squares fit to that run. The block benches int1_offset and int1_hold now drive INT1 in the same way, through one include that wires the host clock and enable, the header, the phases and the boosters for all three decks (finding 25). int1_offset runs four clocks from enable, six at zero input with the ideal loop's bits and seven at 10% FS: vos_pct is x1's drift over one period of the four bits at zero input referred through C_S/C_F, and step_err_pct the slope of a straight-line fit of x1's change per clock against C_S/C_F times (u - v) over the last six clocks at 10% FS, less one; the clocks on either side of the input step are left out. int1_hold builds the ideal loop's peak of 0.375 FS of either sign with bits of one sign at zero input and holds each for six clocks with alternating bits, whose ideal sum is zero; leak_pct is the difference of the two holds' mean drifts over the difference of their mean states, which cancels the offset's drift. x1 is read when b2e falls, where INT2 samples it.
     - model, every corner (CI of 97f6d63): at tt gain 0.9913, leak -0.103%, memory 0.0076, fit rms 8.1e-5 FS. In a run of the same INT1 deck at ss_cold with `signoff sim`, the step at zero input read +9.7% and +9.1% against C_S/C_F on clocks where the bit changes and -0.8% to +1.8% where it repeats, as the finding says. int1_offset and int1_hold with `signoff sim`, samples 0, INT1 extracted, at tt, ss_cold and ff_hot: step_err_pct -0.89%, +3.61% and -1.28%, leak_pct -0.208%, 1.52% and 0.272%, vos_pct +0.0030%, -0.215% and -0.018% FS; with the dac at VDD/2 and ideal gates the same netlist read +0.89%, -12.28% and -1.81%, -0.105%, 1.45% and 0.387%, and -0.025%, +0.0077% and -0.038% FS. Steps on clocks where the bit changes read 1.6 to 2.3% low at tt and ff_hot against 0 to 0.5% low where it repeats, and 6.4 to 9.7% high at ss_cold. At ss_cold the zero-input drift is about what a leak of 1.5% a clock gives on the window's mean state of 0.017 FS (0.20% FS), a mean that those larger steps leave
   * - 23
     - No bench shows the macro converting again after a power-down: mod_startup starts from a cold supply and mod_sleep reads only currents, and a run with en falling over 50 us stopped with "timestep too small" at the fall.
     - minor
     - mod_cycle runs the whole modulator at 30% FS through three bursts of 64 clocks, with en falling once while clk is high and once while it is low and rising again while clk is low, en and clk given 50 ns edges through 10 kOhm, outside CI as `make en-cycle`, since CI's time is over its aim. Every burst converted at every corner. The first deck stopped at tt as vdda collapsed after en fell, on a long step into the slow non-overlap edge that the falling supply made; break points every 2 us from each en fall to 100 us after the next enable fixed it (failure note mod_cycle stops as vdda collapses). A hand run at tt with en falling over 50 us still stops where the header's enable latch snaps (failure note En falling over 50 us stops the run at the enable latch; pending en-slow-fall); a fall over 5 us runs through. The datasheet's pin table states 50 ns for clk and en at every corner and 5 us for an en fall at tt.
     - make en-cycle, recorded in En cycling: ones density 0.643, 0.661, 0.643 at tt, 0.643, 0.661, 0.661 at ss_cold and 0.661, 0.661, 0.643 at ff_hot, every later burst within one bit in 56 (3.57% FS) of the first
   * - 24
     - Phase 1 has no stability or settling figure: A1 and A2 settle as followers loaded by C_H, C_T and C_C, and their settling at ss_cold sets finding 21.
     - minor
     - int1_hold prints the residue on C_H at the end of b1e as a share of the state, residue_pct: A1's differential input 2 us before b1e falls, in the fifth clock of each held state, differenced between the two states, which cancels A1's offset, and divided by the difference of x1 at the end of the phase 2 before. The row int1_residue holds it within 0.1% at every corner, the architecture's budget.
     - int1_hold at tt, ss_cold and ff_hot; int1_residue misses at ss_cold with 10.5% and stands pending
   * - 25
     - The INT1 benches drove the switch gates with ideal pulses of 0 to 2 VDD, where the boosters give about 1.6 VDD at the end of a phase at ff_hot.
     - minor
     - int1_offset, int1_gain and int1_hold take their gates from the header, phases and boosters on a host clock and enable, through the same include as the model's INT1 run (finding 22). signoff/int1.toml's int1_drawn bench, which lists only INT1 and its amplifier core as cells, keeps its ideal gates and its dac at VDD/2, and says so.
     - int1_offset, int1_gain and int1_hold, every corner
   * - 26
     - CI ran about 6 CPU hours in 55 minutes on 8 cores, and must fit 120 minutes on a machine of 2 cores.
     - serious
     - .ci/run prints the cores it ran on, each configuration's CPU seconds and the total of its child processes beside its time, and the README records them. Each landing reports the CPU seconds of a whole-modulator clock at each corner, from ngspice's analysis time. The clock still costs more than the 4 CPU s that 2 cores need, and stays pending (cpu-clock).
     - .ci/run's last lines: CI of 97f6d63 took 3,232 s on 8 cores with 20,479 CPU s, which 2 cores would need about 2.8 hours for (pending ci-time); the model and agreement benches print the CPU seconds of their own runs
   * - 28
     - mod_dc at ss_cold and +25% FS stopped with "timestep too small" at 133.3 ms, naming clk, where CI's inputs run through.
     - serious
     - Cause found, no fix yet (failure note mod_dc stops at a late latch decision at ss_cold): the latch decides from x2 of about 0.23 mV, regenerates for 1 to 2 us into the b1 and b1e boost edges and INT2's transfer, 15 us after the rising clk edge, and Newton fails there on a step of about 110 ns, from which ngspice does not recover. A run at trtol 0.5 passed the case without shortening the steps in that window, and is not taken as a fix. A make target runs mod_dc at ss_cold at every 5% FS from -70 to +70% FS.
     - The failing case rerun on the corners landing's netlist and the drawn one; make dc-sweep, recorded in DC sweep at ss_cold under `doc/`
   * - 27
     - The README gave two pairs of CI times for one landing, and INT1's held-plate comment called l = 0.15 um the minimum length, where the kit's lv minimum is 0.13 um.
     - minor
     - The README is a short front page with one set of CI figures, from the CI run of the landing, named by its commit; the results and their sources are in the datasheet, and the history of each figure stays in the failure notes and this review. The held-plate comment says that 0.15 um was chosen near the minimum, and that an op of one 0.3 um device at ff, 0.44 V and 70 C leaks 161 pA at 0.13 um against 242 pA at 0.15 um, so the minimum would leak 1.5 times less again; the change waits for INT1's next drawing, since the drawn INT1 and its LVS follow the schematic.
     - Reading the README and cells/int1.spice; the op run of the two lengths (one device, kit models at ff, not a bench of the project)
   * - 29
     - Unconverged 50 us steps flattered ss_cold; converged, +-50% FS misses 2% FS.
     - serious
     - mod_dc 5 us, int1_offset 10 us steps; C_C 8 worsened INT1's step; pending (failure note DC error at plus and minus 50% FS at ss_cold).
     - halving runs

Review of INT1's phase-1 equalizer
----------------------------------

The phase-1 change of finding 21 was reviewed before it landed by one reviewer who had no part in it. The plan added a differential equalizer at the start of phase 1: one boosted nMOS from o1p to o1n and one from x1p to x1n, gate bq, high for a time D from the rise of phase 1, from a new tap pq of the phase generator and a fifth booster. While bq is high, the move that A2's reset makes on x1 goes into the switches instead of through C_T and C_C onto A1's shorted nodes and C_H. The reviewer read the specification, the architecture's int1 row, the findings 21 to 25, the notes on signoff, ngspice and the kit, the cells and the INT1 benches, and ran hand copies of int1_offset, int1_hold and stability with `signoff sim`, INT1 as schematic, the switch gates as the benches' ideal pulses, with inner nodes saved. The extracted INT1, real boosters and pq, the crossings, the loop-condition run and any whole-modulator run were not part of the review.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Case
     - Severity
     - Result
   * - Phase-1 residue at ss_cold
     - none
     - As built, C_H kept 10.8 to 11.3% of the state at the end of b1e; int1_offset's step read -20.29% and int1_hold a leak of 1.393% (ideal gates, samples 0). With equalizers of 0.3 um by 1 um and bq at 2 VDD for 40 us, x1 fell from 44.6 to 0.04 mV within 2 us of bq's rise, the residue on C_H was below 0.001% of states of 13 to 44 mV, the leak read 0.054% and the step -1.39%. Asked for a row for the residue at every corner.
   * - Phase-2 settling at ss_cold
     - minor
     - x1 is still rebuilt from zero in each phase 2, with the summing node 0.06 to 0.14 mV off at the end; the step error is nearly the same from small states and from -0.39 FS (-1.39 and -1.19%), so it is mostly a gain. int1_step stays pending at ss_cold, its cause open.
   * - ff_hot
     - serious
     - The plan leaves ff_hot as it was: step -1.47%, leak 0.350% with and without the equalizer, the held plate's loss (finding 12 of the review of the first circuits). Asked that the plan say so and that those rows stay pending.
   * - Offsets still cancelled
     - minor
     - Under 20 mismatch samples at ss_cold the offset read -0.909 to +0.646% FS against 1.5%. C_H is cleared in every phase 1 and A1's offset stored again within b1e. Asked for the baseline under the same samples beside it.
   * - bq overlapping b2
     - none
     - pq rises only after p1n falls, so bq rises after b1 and b1e, a non-overlap gap after b2. Asked that the clocks bench time bq's rise against b2's fall.
   * - D and switch size
     - minor
     - bq at 1.6 VDD for 6 us read the same step and leak as 40 us at 2 VDD, an equalizing time constant of about 0.6 us at ss_cold; 4 us at tt and 1.1 us at ff_hot left no residue. A D of 40 us would need about 9 pF of delay capacitor.
   * - Leakage of the off equalizers at ff_hot
     - none
     - +0.0004% a clock on the leak and -0.0014% on the step: both switches join nodes that the amplifiers drive in phase 2, never a held plate.
   * - Active and sleep current
     - none
     - About 0.2 nA more at tt against 309 of 400 nA, by hand; the new cells sit on vdda behind the header, so sleep gains under 0.01 nA. Asked for mod_current and mod_sleep to be run.
   * - Charge injection
     - none
     - 1.8 uV differential on x1 and o1 when bq falls at ss_cold, 0.1 uV 30 us later.
   * - Start-up
     - none
     - pq is low while p1 is low, and an equalizer only forces a difference to zero, so nothing can latch. Asked that startup_boost include bq.
   * - CPU cost of a clock
     - serious
     - About 20 devices more and a new burst of edges when bq falls, +20 to +35% a clock by hand, which could take ss_cold over the 8 s budget. Asked for the cost to be measured at the three corners before landing.
   * - Phase margin
     - none
     - 51.906 against 51.908 degrees at ff_hot on the schematic with bq low; about 0.5 fF on o1.
   * - bq's fall and the late latch decision
     - minor
     - With D near 6 us, bq would fall 13 to 14 us after clk rises at ss_cold, where mod_dc stopped on a late latch decision (finding 28). Asked for D of 20 us or more at ss_cold.

The verdict was to build with these changes. The equalizer was built on them, with D from a third copy of the non-overlap cell (8.6 us at ss_cold, short of the 20 us asked for, since a slower cell of its own stopped the runs), bq's rise timed against b2's fall in the clocks bench and its level in startup_boost, and the residue's row. It removed the residue in loop conditions (-0.00098% of the state at ss_cold, INT1 extracted), but int1_offset stopped with "timestep too small" in 7 to 11 of its 20 mismatch samples at ss_cold, and it was taken back out (failure note INT1 phase-1 equalizer). The CPU cost of a clock and mod_current and mod_sleep were not run on it.
