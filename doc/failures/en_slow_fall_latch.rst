En falling over 50 us stops the run at the enable latch
=======================================================

Failure
-------

A copy of the mod_cycle run deck at tt with en's two falls over 50 us in place of 50 ns, run by hand with ngspice, stopped with "Timestep too small; time = 0.0632617, timestep = 6.25e-17: trouble with node clk", 29.3 us into the first fall, which comes while clk is high. The same copy with falls over 5 us went through all three bursts. A whole-modulator run with en falling over 50 us and clk high had stopped the same way at ff_hot and ss_cold before (design review, finding 23).

Cause
-----

A second copy with every node saved from 63.25 ms stopped at the same instant. en was at 0.166 V and falling at 8 mV/us. The header's enable latch was flipping: slp, the nand of en and y, had risen to 0.147 V, and y, the nand of clk and slp, was falling at 0.4 V/us and speeding up, since with clk high the two gates form a loop with gain above one. ena had begun to fall, to 0.359 V. The steps were 0.07 to 0.14 us before the stop, so this is not the long step into a logic edge of the failure note mod_cycle stops as vdda collapses. Newton failed at the start of the latch's regenerative snap, and the retries failed down to 6.25e-17 s. Whether a shorter step would carry the snap was not run. Nothing in the waveforms up to the stop points to a fault of the circuit: the latch snaps as it should once en has crossed its threshold.

Fix
---

No fix yet. The runs that the results stand on give en 50 ns edges through 10 kOhm, the host's edges, and the note En cycling states 5 us at tt as the longest en fall shown.
