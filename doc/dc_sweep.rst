DC sweep at ss_cold
===================

`make dc-sweep` runs mod_dc, the modulator on transistors with INT1 extracted, at ss_cold (ss, 0.36 V, 0 C, wcs passives) at DC inputs every 5% FS from -70 to +70% FS, through the 100 kOhm source, for 200 clocks each, with the deck's own options (gear, reltol 1e-4, trtol 1). Its output is the last sinc3 word of each run. It is run outside CI, since its 29 runs take about 8.5 CPU hours. The run recorded here was made on the netlist and decks of commit 6433c96, which bc77c53 keeps unchanged, five runs at once beside other simulations on the 8 cores (build/dc_sweep).

Results
-------

28 of the 29 inputs ran through. At -20% FS the run stopped with "timestep too small" at 104.996 ms, 15.5 us after the rising clk edge of clock 107, naming clk; its cause is in the failure note mod_dc stops at a late latch decision at ss_cold, and the case stands in the pending list as mod-dc-step. No run was repeated.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Input (% FS)
     - sinc3 output (% FS)
     - Error (% FS)
   * - -70
     - -68.188
     - +1.812
   * - -65
     - -63.194
     - +1.806
   * - -60
     - -58.199
     - +1.801
   * - -55
     - -53.255
     - +1.744
   * - -50
     - -48.303
     - +1.697
   * - -45
     - -43.379
     - +1.621
   * - -40
     - -38.496
     - +1.504
   * - -35
     - -33.601
     - +1.399
   * - -30
     - -28.754
     - +1.246
   * - -25
     - -23.923
     - +1.077
   * - -20
     - stopped at 104.996 ms
     - none
   * - -15
     - -14.299
     - +0.701
   * - -10
     - -9.521
     - +0.479
   * - -5
     - -4.752
     - +0.248
   * - +0
     - 0.010
     - +0.010
   * - +5
     - 4.761
     - -0.239
   * - +10
     - 9.527
     - -0.473
   * - +15
     - 14.310
     - -0.690
   * - +20
     - 19.100
     - -0.900
   * - +25
     - 23.920
     - -1.080
   * - +30
     - 28.761
     - -1.240
   * - +35
     - 33.617
     - -1.383
   * - +40
     - 38.496
     - -1.504
   * - +45
     - 43.401
     - -1.599
   * - +50
     - 48.310
     - -1.690
   * - +55
     - 53.283
     - -1.717
   * - +60
     - 58.224
     - -1.776
   * - +65
     - 63.220
     - -1.780
   * - +70
     - 68.193
     - -1.807

The transfer is compressed by about 3.2%: a least-squares line through the 28 points has a slope of 0.968 and an intercept of -0.0034% FS, and the points lie within 0.42% FS of that line. The error grows fastest at small inputs (-0.24% FS at +5% FS, about -4.8% of the input) and least at the ends (-1.81% FS at +70% FS, -2.6%), so the loss of INT1's state at ss_cold (int1_leak, pending) is larger at small states than at large ones. The function_corners row reads the same runs' kind at plus and minus 50% FS (+1.70 and -1.69% FS in CI) against its limit of 2% FS; in this sweep no input ran beyond 1.82% FS. This is a transistor figure of one 200-clock word at each input and not the INL row, which the model gives.

Each run took 4.8 to 7.3 CPU s a clock (ngspice's analysis time over 200 clocks, median 5.4 s) with about 240,000 time points, 29% of them rejected.
