Whole-modulator clock over its CPU budget
=========================================

Failure
-------

One clock of the whole modulator cost 29 to 35 s of CPU on the CI machine of this project (hand runs of the first 4 and 10 clocks at tt on 30% FS, schematic, with other simulations running beside them), against a budget of 8 s a clock at every corner. At that rate the 320-clock sine run took over 2.5 CPU hours and the 210-clock DC run about 1.7, so both were stopped in CI and their rows stood in the pending list.

Cause
-----

ngspice's time goes to the evaluation of the compiled PSP model: about 8 to 11 us of CPU for each device in each Newton iteration, with about 3 iterations a time point. The cost of a clock is therefore the number of devices times the number of time points. The points gather at the clock edges, where every logic stage that switches in sequence takes about 20 to 40 points at the options that keep Newton from failing (gear, reltol 1e-4, trtol 0.1), however fast it switches. Each clk edge had three bursts of about twelve stages in sequence (delay cells, squaring inverters, gates, each booster's delay and gate logic, output stage and plate), and the slow ramps of six delay cells took about 300 points of each edge.

Attempts
--------

The runs below were made by hand with ngspice 45 on copies of the mod_current deck on 30% FS, schematic, timed by `rusage all`. Runs compared with each other were made side by side, because the CPU time of one run moves by up to 30% with the load of the machine while its time points do not.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Change
     - Result
   * - 1, options
     - trtol 0.3, trtol 0.2, trap, abstol 1e-11 and 1e-10, reltol 3e-4 with trtol 0.03, itl4 30, maxord 1, and forced breakpoints every 25 ns for 3 us after each clk edge with trtol 1, 0.3 or the default
     - trtol 0.3 and trap save 23% at tt but stop with "timestep too small" at ss_cold, and trtol 0.3 also at tt once the logic was cut. The forced breakpoints stop at a clk edge whatever the trtol. trtol 0.2 ran 10 clocks at every corner and saves 17%, but has no long run behind it. The others save nothing. The options stay as they were.
   * - 2, amplifier units
     - The repeated unit devices of fdamp are one kit device each with m (one model evaluation, mismatch still drawn for the total area), and A2 is one fdamp of twice the units instead of two instances: 391 devices to 349
     - 117 s against 139 s for 4 clocks at tt, with the same 13,640 time points
   * - 3, logic
     - One delay cell for each delay of the phases block, NOR phase gates, boosters whose gate and plate drivers interlock instead of following a delay, a latch whose keeper is a weak cross-coupled pair and whose equalizer is three pMOS in series, a shared enable device in the dac, and a header whose enable latch is two NAND gates: 349 devices to 254
     - 25,027 time points and 216 s for 10 clocks at tt against 32,199 points and 388 s for the netlist before these attempts, run side by side; 229 s at ss_cold and 194 s at ff_hot
   * - 4, edges and bound
     - Every run above that stopped with "timestep too small" stopped 1.7 to 2 us into a 3 us fall of clk or on the rise of en, where the pin crosses the threshold of the header's first gate after a quiet stretch of 80 to 250 ns steps. The modulator decks now drive clk and en with 50 ns edges through the host's 10 kOhm, so the breakpoints at the ends of each ramp restart the steps short as the header switches, and set trtol 1
     - 13,071, 13,536 and 12,055 time points for 10 clocks at tt, ss_cold and ff_hot, against 25,027, 26,566 and 23,650 at trtol 0.1 with 3 us edges. x1 at the end of each phase 2 moves by 0.002, 0.091 and 0.019 mV and every bit is the same. The default trtol still stops on the en edge, and mod_sleep, whose power-down lets vdda collapse under the logic, stopped at trtol 1 at ss_cold and keeps trtol 0.1 and its 3 us edges, as the block benches do

With attempts 2 to 4 in place, 210-clock mod_dc runs took 2,223, 2,394 and 1,972 s of CPU at tt, ss_cold and ff_hot, 10.6, 11.4 and 9.4 s a clock, and the 256-clock sine run at tt took 2,703 s (hand runs with `signoff sim`, schematic, each beside four to seven other simulations on the 8 cores). The whole modulator now needs about 1,100 to 1,200 time points a clock, against 3,200 before.

Fix
---

Not met. The budget of 8 s a clock stands in the pending list with these figures. With the header, phases and boosters replaced by ideal pulse sources with 50 ns edges, in an experiment that is not a design, the analog core, latch and dac alone took about 2,100 points a clock at trtol 0.1, so at that bound the logic no longer sets the count. Further cuts lie in the device count of the core and latch and in a looser bound where it is shown to hold. CI runs mod_sine to its end and stops mod_dc after 3 minutes.
