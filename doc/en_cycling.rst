En cycling
==========

The patch logs a few times a second and powers the macro down between bursts. `make en-cycle` runs mod_cycle, the whole modulator powered down twice and enabled again, once at each of tt, ss_cold and ff_hot, three corners side by side, outside CI. Every block is on transistors, from its schematic with estimated wire loads, and INT1 is simulated from its drawn and extracted layout. No row of the specification reads the bench.

The bench
---------

mod_cycle drives the top cell with the host's sources as mod_dc does: the supply straight on vdd, vbp at ground, a DC input of 30% FS through 100 kOhm and 0.5 pF on each side, and clk and en through 10 kOhm and 0.5 pF with 50 ns edges. clk runs at 1.024 kHz for the whole run, rising at (k + 1/2) tclk and falling at k tclk, so phase 1 is clk high. The run has three bursts of 64 clocks and ends at 196.31 ms, 201 clocks.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - en
     - Time
     - clk and phase at the edge
   * - rises
     - 20 us
     - low, before the first clock
   * - falls
     - 64.75 tclk, 63.232 ms
     - high, in the middle of phase 1
   * - rises
     - 69.25 tclk, 67.627 ms
     - low, after four clk rises powered down
   * - falls
     - 133.25 tclk, 130.127 ms
     - low, in the middle of phase 2
   * - rises
     - 137.25 tclk, 134.033 ms
     - low, after four clk rises powered down

en rises only while clk is low, so the header's enable latch sets at once and the first phase the switches see is a whole one. The deck keeps mod_dc's options: gear, reltol 1e-4 and trtol 1 behind the 50 ns edges, and the host include's breakpoints every 2 us for 100 us after the first enable. It adds breakpoints every 2 us from each en fall to 100 us after the next enable, since nothing else restarts the steps short while vdda collapses (see Failures below). It writes clk, en, bs, vdd, the differential input and vdda with wrdata.

The measure
-----------

`python3 -m subvolt.cycle` reads the written waveform. It finds each rise of en, counts as that burst's clocks the falling clk edges after the next clk rise and before en falls, and decides bs at each of them as the decimator samples it. The first 8 clocks of a burst are its start-up (architecture, Budgets, Start-up) and are left out, so each burst is judged on 56 clocks.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - density1, 2, 3
     - Share of ones over each burst's clocks after start-up
   * - in_pct
     - Differential input over vdd at the same edges, % FS
   * - cycle_diff_pct
     - Difference of (2d - 1) x 100 of a later burst from the first's, the one of largest magnitude, with its sign, % FS
   * - bursts, bursts_converted
     - Bursts found, and those whose (2d - 1) x 100 lies within burst_bound_pct of the input
   * - burst_bound_pct
     - Largest difference from its input that a burst of the shortest length can show on an ideal loop, % FS
   * - bs_high_off
     - Falling clk edges with en low at which bs is above 20% of vdd
   * - vdda_off_mv
     - vdda at the lowest point of each power-down, the highest of these
   * - vdda_ready_us
     - Time from en rising to vdda reaching 90% of vdd, the longest of the enables

A run that ends early, a burst shorter than 40 clocks, fewer than three enables, or a bit between the logic levels is an error, and the script prints no figures.

What a burst can read by itself
-------------------------------

INT1 integrates a1 (u - v) each clock, so over N clocks the sum of u - v equals the change of x1 divided by a1, and a burst's 2d - 1 differs from its input by the change of x1 over a1 N at most. With x1 within 0.39 FS on either side (architecture, Signal path) and a1 = 1/8, that is 6.24/N FS, 11.1% FS for 56 clocks, and two bursts may differ by twice that with no fault. One bit in 56 is 3.57% FS. In a Python run of the architecture's ideal loop at 30% FS over 20,000 clocks from zero states, windows of 56 clocks read between 5.0% FS below and 2.1% FS above the input, so a difference of about 7% FS between bursts needs no fault either. Only a burst that reads outside the bound, or one stuck at all ones or all zeros, shows that the macro did not convert.

Results
-------

Each figure below is from the runs of `make en-cycle-tt`, `make en-cycle-ss_cold` and `make en-cycle-ff_hot` on this deck, three at once beside other simulations on the 8 cores (build/en_cycle/CORNER), transistors with INT1 extracted. CPU time is ngspice's total analysis time over the run's 201 clocks.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - density1 (first burst)
     - 0.6429
     - 0.6429
     - 0.6607
   * - density2 (after en fell, clk high)
     - 0.6607
     - 0.6607
     - 0.6607
   * - density3 (after en fell, clk low)
     - 0.6429
     - 0.6607
     - 0.6429
   * - cycle_diff_pct (% FS)
     - +3.57
     - +3.57
     - -3.57
   * - bursts_converted
     - 3 of 3
     - 3 of 3
     - 3 of 3
   * - burst_bound_pct (% FS)
     - 11.1
     - 11.1
     - 11.1
   * - bs_high_off
     - 0
     - 0
     - 0
   * - vdda_off_mv
     - 20.5
     - 124.5
     - 3.97
   * - vdda_ready_us
     - 3.78
     - 207
     - 0.460
   * - CPU s a clock
     - 6.38
     - 6.95
     - 5.59
   * - Time points, rejected
     - 246,967, 62,105
     - 258,120, 69,682
     - 221,972, 52,115
   * - Source
     - transistors, INT1 extracted
     - transistors, INT1 extracted
     - transistors, INT1 extracted

The macro converted after both power-downs at every corner. Every burst reads 28.6 or 32.1% FS against the 30% FS input, and every later burst is within one bit in 56 of the first, well inside the 11.1% FS that a burst can show by itself.

The waveforms were read at each corner. bs falls within 0.2 us of en at tt, 2.5 us at ss_cold and 0.1 us at ff_hot, and stays at 0 V while en is low; where bs was high as en fell, it first rose 50 mV above vdd at tt, 15 mV at ss_cold and 44 mV at ff_hot for less than 0.2 us at tt and ff_hot and about 2 us at ss_cold. vdda falls from 0.395 V to 0.169 V in 10 us at tt, 0.359 V to 0.273 V at ss_cold and 0.422 V to 0.108 V at ff_hot, and at the end of the power-downs sits at 18 to 21 mV, 113 to 124 mV and 4 mV. After each enable it is back within 5 us at tt, within about 200 us at ss_cold, where the header's gate falls over about 140 us as designed, and within 1 us at ff_hot. At ff_hot the first and second bursts are the same bit for bit, vdda having drained to 4 mV before both; the third, after en fell with clk low, starts from another state and gives other bits. All 201 clk falls are present, and their spacing varies by 16 ns at most.

The deck's breakpoints after each en fall cost 7.4% of CPU at ss_cold and 15.6% at ff_hot (7.6% and 9.0% more time points) against the first deck, whose runs at those corners read the same densities.

Transitions of en and clk
-------------------------

The three corner runs show the macro converting again with en and clk given 50 ns edges through 10 kOhm and 0.5 pF, the host's edges in every modulator deck, and with en rising while clk is low. Two copies of the tt run deck, run by hand with ngspice with only en's two falls made slower, give a first reading of longer en falls at tt; en rises and clk edges were run at 50 ns only, and no slower edge was run at ss_cold or ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - en fall
     - Result at tt (transistors, INT1 extracted)
   * - 50 ns
     - 0.6429, 0.6607 and 0.6429 ones, cycle_diff_pct +3.57% FS, 6.38 CPU s a clock (make en-cycle-tt)
   * - 5 us
     - 0.6429, 0.6607 and 0.6429 ones, cycle_diff_pct +3.57% FS, 3 of 3 converted, bs_high_off 0, 6.12 CPU s a clock (hand run)
   * - 50 us
     - stopped with 'timestep too small' at 63.2617 ms, 29.3 us into the first fall, with en at 0.166 V (hand run; failure note En falling over 50 us stops the run at the enable latch)

The longest transition that these runs show the macro accepting is thus an en fall of 5 us at tt, and 50 ns for en rises, clk edges and every edge at ss_cold and ff_hot.

Failures
--------

The first deck, with breakpoints only for 100 us after each enable, stopped at tt 90 us after en fell with clk high, while vdda collapsed and the phases' non-overlap delay crossed on it with 9 us steps; its cause and fix are in the failure note mod_cycle stops as vdda collapses. The ss_cold and ff_hot runs of that deck went through and read the densities above. The hand run with en falling over 50 us stopped where the header's enable latch flips, with steps near 0.1 us, and has no fix yet. No cell was changed.
