mod_cycle stops as vdda collapses
=================================

Failure
-------

The first mod_cycle deck stopped at tt with "Timestep too small; time = 0.0633225, timestep = 6.25e-17: trouble with node clk", 90.1 us after en fell with clk high at 63.2324 ms, after 55,470 accepted time points. That deck had the same sources and edges as the present one, and breakpoints only for 100 us after each enable. The ss_cold and ff_hot runs of the same deck went through both power-downs.

Cause
-----

A copy of the failing run deck, run by hand with ngspice with every node saved from 63.2 ms, stopped at the same instant, and its ascii raw file was read with numpy. ena fell within 0.12 us of en and ckg 0.17 us after en; p1e was down by 0.2 us and p1 by 3.7 us. The header's gate reached vdd within 1 us, and vdda fell from 0.395 V to 0.169 V in 10 us and to 0.126 V at the stop. The fall of ckg had started the phases' non-overlap delay, which went on running on the collapsing supply. Its node rb fell from 0.40 V to 0.03 V over the 90 us, c2b and c2 were crossing at 2 to 9 mV/us, and p2 and p2e had begun to rise, to 12 and 15 mV, when the run stopped. No clk edge came in that stretch (the next fall is at 63.4766 ms), the steps had grown from 0.4 us to 9.4 us over the last 30 points, and Newton failed on the step into the crossing. The retries then failed down to 6.25e-17 s, as in the failure note Whole-modulator transient stops at clock edges. clk, the node named, is the first free node of the netlist and has no part in it.

This is the trap of a long step into a logic edge, on a slow edge made by the supply rather than by an input. A power-down mid-phase 1 ends the phase at once, and the following non-overlap transition then crawls as vdda drops. The short run of p2 at about 0.1 V of supply loses nothing that a power-down keeps, since the loop starts again from the state left in the capacitors, and is not a circuit fault.

Fix
---

The deck now places breakpoints every 2 us from 1 us after each en fall to 100 us after the next enable, from two unloaded pulse sources with 750 and 668 pulses, as the host include does for the 100 us after the first enable. This bounds the steps in the whole stretch in which vdda collapses and recovers with no clk edge, and it is not a retry with other options. With it the tt run went through its three bursts and read 0.6429, 0.6607 and 0.6429 ones, and ss_cold and ff_hot read the same densities as on the first deck. The breakpoints cost 7.4% of CPU at ss_cold and 15.6% at ff_hot, since each one cuts the next step short.
