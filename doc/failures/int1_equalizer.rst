INT1 phase-1 equalizer
======================

Failure
-------

The phase-1 change of the design review's finding 21 was built after its review (design review, Review of INT1's phase-1 equalizer) and taken back out. Two nMOS of 0.3 um by 0.5 um joined o1p to o1n and x1p to x1n, gate bq, from a fifth booster whose input pq was a new tap of the phase generator, high for a time D from the rise of phase 1. The drawn INT1 took both switches and the port bq, DRC and LVS clean, with INT1's phase margin at 50.8, 53.9 and 50.0 degrees at tt, ss_cold and ff_hot, extracted (stability, `signoff sim`).

The equalizer removes the residue that finding 21 names. With INT1 extracted and driven as the loop drives it (int1_hold, `signoff sim`, samples 0), the residue on C_H at the end of b1e at ss_cold fell from 10.5% of the state to -0.00098%. On the former bench, with the dac at VDD/2 and ideal gates on INT1's schematic, the leak at ss_cold fell from 0.948% to 0.054% a clock and the step error from -20.3% to -1.39%.

It was not landed for two faults:

* int1_offset at ss_cold, INT1 extracted, stopped with "Timestep too small ... trouble with node clk" in 9 of its 20 mismatch samples, each 19 to 29 us after a clk edge, where the same bench on the INT1 without the equalizer ran all 20. With the held-plate switches at 0.15 um it stopped in 7 of 20, and with the equalizer switches tied off in 11 of 20, so the stops come from the additions to the phase generator and the fifth booster, not from INT1's switches. The node was not found.
* The first delay cell for pq, a slow cell of its own (an nMOS of 0.15 um by 4 um on a 40 um and later a 60 um cap_cmim square, one squaring inverter), gave D of 11.1 and 21.9 us at ss_cold, and stopped the nominal int1_offset run at ss_cold. A copy of the run that saved the phase and booster nodes showed the cell's ramp crossing its squaring inverter 21 us after p1 rose, the inverter's output taking 5 us to rise, with pq and the booster's input starting to fall: a slow input edge into logic, 20 to 30 us after a clock edge, where the truncation bound of trtol 1 has let the steps grow again. With three squaring inverters the stop moved to the cell's other ramp, 28 us after the falling clk edge; with the deck's longest step cut from 50 us to 5 us it moved to 0.256 ms. A third copy of the non-overlap cell after c2, whose ramps lie within the clock's burst of edges, gave D of 8.6, 0.82 and 0.22 us at ss_cold, tt and ff_hot (clocks, schematic) and ran the nominal runs through; the mismatch samples above were run on it.

In loop conditions the equalizer does not bring int1_step and int1_leak within their rows at ss_cold. x1 is rebuilt from zero in every phase 2, overshoots (to 197 mV for a held 169 mV in one clock of int1_hold) and is still falling by about 8 mV in each eighth of the phase when b2e falls, with A1's input 2.5 to 12 mV off. int1_hold read a leak of -1.35% at ss_cold with held states of +40.6% and -22.3% FS against the ideal loop's 37.5%, and int1_offset a step error of -2.09% with the held-plate switches at 0.13 um and +0.47% at 0.15 um.

The held-plate switches were also tried at the kit's minimum length of 0.13 um. On the former bench at ff_hot (schematic) the leak fell from 0.350% to 0.278%, and in loop conditions, extracted, it read 0.206% at ff_hot, but the step error at ss_cold moved from +0.47% to -2.09%. They stay at 0.15 um.

Fix
---

None landed: INT1, the phase generator and the boosters are as before, and the rows int1_step, int1_leak and int1_residue stand in the pending list with their figures. The equalizer with the third non-overlap cell is the sixth recorded attempt at INT1's rows at ss_cold. Landing it needs the node of the stops in the mismatch samples found in a saved copy of a failing run, and the settling of phase 2 in loop conditions at ss_cold, which now sets both rows, needs a change of its own (more current in A1 and A2 at ss_cold, or a plan that keeps x1 through phase 1, as the failure note INT1 held output describes). The same settling shows in int1_offset's mismatch samples at ss_cold, run by hand in loop conditions without the equalizer: sample 17 reads -1.62% FS against 1.5% (Crossings and mismatch, Mismatch); CI judges the samples at tt, where they are met.
