DC sweep at ss_cold
===================

`make dc-sweep` runs mod_dc, the modulator on transistors with INT1 extracted, at ss_cold (ss, 0.36 V, 0 C, wcs passives) at DC inputs every 5% FS from -70 to +70% FS, through the 100 kOhm source with 0.5 pF to ground at each pin, for 200 clocks each, with the deck's own options (gear, reltol 1e-4, trtol 1, steps of up to 5 us). Its output is the last sinc3 word of each run. It is run outside CI, since its 29 runs take about 11 CPU hours. The run recorded here took eight of the 29 inputs, `signoff sim signoff/subvolt.toml main_dc --corner ss_cold --at vin_pct=-70,-50,-30,-20,10,30,50,70 -j 8`, the target's command with `DC_SWEEP=-70,-50,-30,-20,10,30,50,70`, on the netlist and decks of commit 36f08af, eight runs at once on the 8 cores (build/dc_sweep).

Results
-------

All eight inputs ran through, -20% FS among them, where the former sweep at steps of up to 50 us stopped (failure note mod_dc stops at a late latch decision at ss_cold). In the runs at +50 and -20% FS, vdd stayed at 0.360 V, the differential input at 0.180 and -0.072 V, and the bits' density over clocks 20 to 200 read 0.739 and 0.406.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Input (% FS)
     - sinc3 output (% FS)
     - Error (% FS)
   * - -70
     - -67.483
     - +2.517
   * - -50
     - -47.906
     - +2.094
   * - -30
     - -28.566
     - +1.434
   * - -20
     - -18.998
     - +1.002
   * - +10
     - 9.470
     - -0.530
   * - +30
     - 28.556
     - -1.444
   * - +50
     - 47.895
     - -2.105
   * - +70
     - 67.471
     - -2.529

The transfer is compressed by about 4.0%: a least-squares line through the eight points has a slope of 0.9605 and an intercept of +0.0055% FS, and the points lie within 0.27% FS of that line. The error grows fastest at small inputs (-0.53% FS at +10% FS, -5.3% of the input) and least at the ends (-2.53% FS at +70% FS, -3.6%), so the loss of INT1's state at ss_cold (int1_leak, pending) is larger at small states than at large ones. The function_corners row reads the same deck at plus and minus 50% FS, -2.105 and +2.094% FS here, against its limit of 2% FS, and misses (pending; failure note DC error at plus and minus 50% FS at ss_cold). The former sweep, at steps of up to 50 us, read a compression of about 3.2% and -1.69% FS at +50% FS. This is a transistor figure of one 200-clock word at each input and not the INL row, which the model gives.

Each run took 6.8 to 7.4 CPU s a clock (ngspice's analysis time over 200 clocks) with about 270,000 to 280,000 time points.
