Whole-modulator transient stops at clock edges
==============================================

Failure
-------

A transient run of the whole modulator (header, phases, four boosters, vinv, INT1, INT2, latch and dac, 374 sg13_lv devices) stopped with "Timestep too small" within the first few clocks, on the rising edge of en or on an edge of clk. With the first options (gear, reltol 1e-4, trtol 1, chgtol 1e-16) a 10-clock run at tt on a DC input of 20% FS stopped at 1.955 ms after 107 s of CPU. With reltol 1e-3 every run stopped on the en edge near 21 us.

What was found
--------------

These runs were made by hand with ngspice 45 and the kit's tt models. Because a single run passes or fails on small changes of the netlist, each test was repeated over eight or twelve values of the step argument and judged by the share of runs that stopped.

* The node named in the message is the first free node of the netlist in every case (clk, en, bs, or the first node of the header when the header is listed first), so it says nothing about the cause.
* The header's logic alone stops on the en edge in 1 to 4 of 12 runs at reltol 1e-3, and the header with the phases block in 8 of 8. A chain of 24 plain inverters, each loaded by 0.34 pF, stops in 3 to 7 of 8 runs with ngspice's default options, whether its supply is stiff or soft and whatever its pMOS bodies are tied to. Nothing special to this design is needed.
* Once a step has failed, the retries fail down to steps of 1e-18 s, although at such steps every node with capacitance is all but fixed. ngspice's source shows that a retry starts Newton from the last failed iterate and that the compiled PSP model takes its terminal voltages from that iterate. Whether this is why shorter steps do not help was not shown.
* The run stops only where the step has grown large just before a logic edge. With a maximum step of 30 ns the header and phases never stop, at 100 ns they always do.
* These changes did not help: itl4 up to 1000, gmin, rshunt, cshunt, bypass off, Sparse 1.3 or KLU, pivrel, abstol, vntol, plain capacitors in place of cap_cmim, and the model's gate current, GIDL, impact ionization or junction switches turned off in a copy of the model cards. chgtol 1e-16 made it worse.

Cause
-----

Newton fails on a long step taken into a logic edge, and ngspice does not recover from that failure by shortening the step. The root of the second part lies in the simulator and its model interface, not in the circuit.

Fix
---

The options are now gear, reltol 1e-4 and trtol 0.1, with the default chgtol. The tighter truncation-error bound keeps the steps short as a logic edge starts, so the first Newton attempt does not fail. Over eight step arguments the header and phases then never stop, and a 10-clock run of the whole modulator at tt on 20% FS went through. In that run x1 moved by +61 and -41 mV at each transfer, as b1 (vin - dacp + dacn) gives, and bs was high in 6 of 10 clocks.

The cost is CPU time. The run took 560 s for 10 clocks, about 56 s a clock against the plan's 2.3 s. After the later fixes to INT2 and the latch the same 10 clocks took 290 s. A whole 210-clock mod_dc run at tt on 0% FS, made after the INT2 fix and before the latch fix, took about 90 CPU minutes and read 0.00% FS. Nearly all points fall in the 5 us after each clk edge (about 1,000 points an edge), and 90% of the time is model evaluation. The 210-clock and 320-clock rows therefore stand in the pending list. Fewer logic devices and fewer switching nodes an edge are the way to the budget.

Every such stop met later fell 1.7 to 2 us into a 3 us fall of the bench's clk or on the rise of en, as the pin crossed the threshold of the header's first gate after a quiet stretch of long steps. The modulator decks now drive clk and en with 50 ns edges, whose breakpoints restart the steps short as the header switches, and run at trtol 1 (see Whole-modulator clock over its CPU budget).

A stop away from any edge came back when INT1's amplifier reset switches became two devices each (failure note INT1's floating amplifier inputs in phase 2): mod_dc at ss_cold stopped at 51 us, 31 us after en rose, at every input, with gear or trap, maxord 2 or a maximum step of 10 us. There the latch and the dac settle slowly for the first time, with no clk edge to restart the steps short, and the waveforms of the runs with and without the change agree to 1 mV up to that instant. trtol 0.5 carried the run through but cost 10% more time a clock at every corner (40 clocks by hand: 8.8, 9.5 and 7.9 s at tt, ss_cold and ff_hot). The modulator decks now share an unloaded source in the host include whose corners, every 2 us for the 100 us after en rises, are breakpoints that keep the steps short there; with it, 40-clock runs of mod_dc at -50, 0 and +50% FS at each of tt, ss_cold and ff_hot went through. The cause of the late edge was then found and fixed in the power-down revision: the latch powered up balanced and flipped only once vdda was nearly full, and a small capacitor from qb to vdda now presets it during the header's ramp (failure note Power-down revision that stopped the start-up run at ss_cold). With the preset and without the breakpoints, 40-clock runs of mod_dc at ss_cold at -50, 0 and +50% FS went through as well. The breakpoints stay, since start-up is the one stretch in which no clk edge restarts the steps short.
