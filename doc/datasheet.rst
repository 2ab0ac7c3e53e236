Subvolt Logger datasheet
========================

Subvolt Logger is a hard-macro, second-order delta-sigma ADC on IHP SG13G2 for a host that runs from a biofuel cell. The modulator runs straight from a 0.36 to 0.44 V rail between 0 and 70 C, takes a 1.024 kHz clock, and gives a bitstream at that rate; a third-order CIC decimator in the host's 1.2 V logic turns it into 19-bit words at 16 Hz, an oversampling ratio of 64 and an 8 Hz band. The reference is the supply: full scale is a differential peak of VDD around a common mode of VDD/2.

Design
------

The loop is a fully differential, discrete-time CIFB loop with a single-bit quantizer. Its first integrator is a two-stage switched-capacitor integrator with correlated double sampling: the offset and the low gain of its inverter amplifiers, A1 and A2, are stored on C_H in phase 1 and cancelled in phase 2, so that inverter amplifiers of about 40 dB serve at 0.36 V. The second integrator is a parasitic-insensitive integrator on one inverter amplifier, A3. A clocked-inverter latch decides the sign of the second state, and an inverter buffer on vdd drives the feedback plates and bs. A pMOS header switches the analog rail vdda, and capacitive boosters drive every nMOS switch gate to about 1.8 VDD.

::

   vinp,vinn --> [int1: C_S, C_F, C_H, C_T, A1 + A2] --x1--> [int2: A3] --x2--> [latch] --q--> [dac] --+--> bs
                         ^                                        ^                                  |
                         +----------------- dacp, dacn (0 or vdd) +----------------------------------+
   clk, en --> [header: power switch, en latch, clock gate] --vdda, ckg--> [phases] --> [booster x4] --> switch gates
   vbp --> pMOS bodies of every amplifier                          [vinv] --> switch reference for int1, int2

   bs, clk, en, rst_n (host, 1.2 V after level shifting) --> [cic3] --> data[18:0], valid

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Parameter
     - Value
     - Note
   * - b1 = C_S/C_F
     - 2/16 units
     - unit cap_cmim of 12.8 um by 12.8 um, 0.248 pF
   * - c1, a2
     - 0.49, 1/8
     - INT2's input and feedback coefficients
   * - C_H, C_T, C_C
     - 4, 4 and 10 units
     - CDS storage, A2's input and the compensation
   * - INT1 area
     - 345.6 um by 196.0 um
     - drawn; the other blocks are schematics

The drawn INT1 and its extraction are described in INT1 layout, and the model of errors and noise in Model of errors and noise.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 9 8 12 16 16 19 20

   * - Pin
     - Direction
     - Domain
     - Level
     - Range
     - Load or drive
     - Longest transition
   * - vdd
     - supply
     - vdd
     - 0.4 V
     - 0.36 to 0.44 V
     - 309 nA at tt when active
     - n/a
   * - vss
     - ground
     - vdd
     - 0 V
     -
     -
     - n/a
   * - vbp
     - bias
     - vdd
     - 0 V
     - near ground
     - pMOS bodies, forward-biased wells
     - static
   * - vinp, vinn
     - analog in
     - vdd
     - CM VDD/2
     - 0 to VDD; full scale VDD differential peak
     - switched C_S of 0.5 pF; source up to 100 kOhm, with 0.5 pF to ground at each pin in every bench
     - n/a
   * - clk
     - in
     - vdd
     - VDD logic
     - 1.024 kHz, 50% duty
     - five gates of the header's always-on logic, 0.41 um2 in all
     - 50 ns through 10 kOhm and 0.5 pF, at every corner
   * - en
     - in
     - vdd
     - VDD logic
     - high runs, low powers down
     - three gates of the header's always-on logic, 0.19 um2 in all
     - 50 ns through 10 kOhm and 0.5 pF, at every corner; a fall of 5 us at tt (a fall over 50 us stopped the simulation, pending)
   * - bs
     - out
     - vdd
     - VDD logic
     - 1 means x2 was positive
     - up to 5 fF (benches' load); changes within 50 us after clk rises, low while en is low
     - driven by the dac buffer
   * - cic3 clk, rst_n, en, bs
     - in
     - host 1.2 V
     - host logic
     - rst_n asynchronous, active low
     - one standard cell input each
     - the host's standard-cell slews
   * - cic3 data[18:0], valid
     - out
     - host 1.2 V
     - host logic
     - data 0 to 2^18, unsigned offset binary
     - standard-cell outputs
     -

The longest transitions are those the runs have shown; a digital input of this macro is specified with the edges that its benches give (50 ns through 10 kOhm and 0.5 pF of wiring in every whole-modulator run).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Condition
     - Typical
     - Range
     - Corner names
   * - Supply vdd
     - 0.40 V
     - 0.36 to 0.44 V
     - ss_cold at 0.36 V, ff_hot at 0.44 V
   * - Temperature
     - 27 C
     - 0 to 70 C
     - ss_cold at 0 C, ff_hot at 70 C
   * - Process, passives
     - tt, typical
     - ss with wcs passives to ff with bcs passives
     -
   * - Clock
     - 1.024 kHz
     - fixed
     - the host's clock, level shifted to vdd
   * - Input source impedance
     - 100 kOhm
     - up to 100 kOhm
     - every bench drives the inputs through it, with 0.5 pF of wiring to ground at each pin

Results
-------

Every figure below is from `signoff run signoff/subvolt.toml` in the CI run of commit d65f537 on a clean clone. Every modulator bench drives vinp and vinn through 100 kOhm with 0.5 pF of wiring to ground at each pin, mod_dc steps at most 5 us and int1_offset at most 10 us. Transistor figures come from the whole modulator or a block bench with INT1 simulated from its drawn and extracted layout (Magic, capacitance only) and every other block from its schematic with estimated wire loads; signoff's own table calls both "on the schematic", since the configuration is of kind models. Figures marked model come from the model of errors and noise, whose parameters the `model` bench fits from block runs on the same netlists at the same corner; its noise figure is an estimate from .noise and sampled kT/C, as ngspice has no periodic noise analysis. Min and max are taken over the three corners, and tt is the typical value. A figure marked missed stands in the pending list below.

The corners are tt (typical, 0.40 V, 27 C), ss_cold (ss, 0.36 V, 0 C, wcs passives) and ff_hot (ff, 0.44 V, 70 C, bcs passives). A row bounded at tt alone is run at tt alone, as the specification bounds it.

.. list-table::
   :header-rows: 1
   :widths: 30 11 10 10 10 8 8 13

   * - Figure
     - Limit
     - tt (typical)
     - ss_cold
     - ff_hot
     - Min
     - Max
     - Source; bench
   * - Sine tracking error, 4 Hz at -6 dBFS through 100 kOhm (% FS)
     - 2 or less at tt
     - 0.054
     -
     -
     -
     -
     - transistors, INT1 extracted; mod_sine
   * - DC error at -50% FS (% FS)
     - within 2
     - -0.050
     - +2.09 (missed)
     - +0.15
     - -0.050
     - +2.09 (missed)
     - transistors, INT1 extracted; mod_dc
   * - DC error at +50% FS (% FS)
     - within 2
     - +0.047
     - -2.10 (missed)
     - -0.18
     - -2.10 (missed)
     - +0.047
     - transistors, INT1 extracted; mod_dc
   * - Offset, sinc3 over 200 clocks (% FS)
     - within 1
     - -0.0069
     - +0.0015
     - -0.033
     - -0.033
     - +0.0015
     - transistors, INT1 extracted; mod_dc
   * - Active supply current (nA)
     - 400 or less at tt
     - 309.3
     -
     -
     -
     -
     - transistors, INT1 extracted; mod_current
   * - Powered-down current (nA)
     - 3 or less
     - 0.081
     - 0.0053
     - 2.64
     - 0.0053
     - 2.64
     - transistors, INT1 extracted; mod_sleep
   * - INT1 output common mode, 8 clocks after enable (mV)
     - 10 or less
     - 0.24
     - 0.27
     - 0.022
     - 0.022
     - 0.27
     - transistors, INT1 extracted; mod_startup
   * - INT2 output common mode, 8 clocks after enable (mV)
     - 10 or less
     - 0.30
     - 0.17
     - 0.37
     - 0.17
     - 0.37
     - transistors, INT1 extracted; mod_startup
   * - Inverter-threshold bias, 8 clocks after enable (mV)
     - 10 or less
     - 0.0074
     - 0.43
     - 0.0041
     - 0.0041
     - 0.43
     - transistors, INT1 extracted; mod_startup
   * - Boosted level, 8 clocks after enable (%)
     - 5 or less
     - 0.0019
     - 0.0020
     - 0.0038
     - 0.0019
     - 0.0038
     - transistors, INT1 extracted; mod_startup
   * - INL over +-70% FS (% FS)
     - 1 or less
     - 0.0069
     - none (missed)
     - 0.098
     - 0.0069
     - 0.098
     - model on block runs, INT1 extracted; model
   * - SNDR at -6 dBFS and 2 Hz in 8 Hz (dB)
     - 58 or more
     - 57.62 (missed)
     - none (missed)
     - 56.68 (missed)
     - 56.68
     - 57.62
     - model on block runs, INT1 extracted; model
   * - Input-referred noise in 8 Hz, estimate (uVrms)
     - 60 or less
     - 204.8 (missed)
     - 185.7 (missed)
     - 225.0 (missed)
     - 185.7
     - 225.0
     - model on block runs, INT1 extracted, .noise and kT/C; model
   * - Noise, stretch (uVrms)
     - 30 or less
     - 204.8 (missed)
     - 185.7 (missed)
     - 225.0 (missed)
     - 185.7
     - 225.0
     - model on block runs, INT1 extracted; model
   * - SNDR, stretch (dB)
     - 66 or more
     - 57.62 (missed)
     - none (missed)
     - 56.68 (missed)
     - 56.68
     - 57.62
     - model on block runs, INT1 extracted; model
   * - Model against transistors at -50 and +50% FS (% FS)
     - within 0.3 at tt
     - -0.088, +0.042
     -
     -
     -
     -
     - model on block runs, INT1 extracted against transistors, INT1 extracted; agreement
   * - INT1 input-referred offset, 20 mismatch samples (% FS)
     - within 1.5
     - -0.70 to +0.57
     - -1.87 to -0.02 (missed)
     - -1.00 to +0.73
     - -1.87 (missed)
     - +0.73
     - INT1 extracted; int1_offset
   * - INT1 step per clock at 10% FS against C_S/C_F (%)
     - within 1
     - -0.89
     - +3.61 (missed)
     - -1.28 (missed)
     - -1.28
     - +3.61
     - INT1 extracted; int1_gain
   * - INT1 state lost in a clock at about 0.39 FS (%)
     - within 0.25
     - -0.208
     - 1.52 (missed)
     - 0.272 (missed)
     - -0.208
     - 1.52
     - INT1 extracted; int1_hold
   * - INT1 residue on C_H after phase 1, share of the state (%)
     - within 0.1
     - -6e-7
     - 10.5 (missed)
     - 3.6e-6
     - -6e-7
     - 10.5
     - INT1 extracted; int1_hold
   * - INT1 phase margin (deg)
     - 45 or more
     - 50.8
     - 53.9
     - 50.0
     - 50.0
     - 53.9
     - INT1 extracted; stability
   * - INT2 phase margin (deg)
     - 45 or more
     - 92.3
     - 90.8
     - 99.4
     - 90.8
     - 99.4
     - schematic; stability
   * - Common-mode loop phase margin, worst amplifier (deg)
     - 45 or more
     - 85.4
     - 91.6
     - 83.8
     - 83.8
     - 91.6
     - schematic; stability
   * - fdamp DC gain, 1 pF loads (dB)
     - 24 or more
     - 40.4
     - 43.5
     - 32.5
     - 32.5
     - 43.5
     - schematic; fdamp
   * - Non-overlap dead time (% of a half period)
     - 5 or less
     - 0.15
     - 1.52
     - 0.042
     - 0.042
     - 1.52
     - schematic; clocks
   * - Non-overlap gap over the slowest boosted edge
     - 3 or more
     - 6.51
     - 7.80
     - 5.34
     - 5.34
     - 7.80
     - schematic; clocks
   * - Boosted level at the start of a phase (VDD)
     - 1.8 or more
     - 1.92
     - 1.94
     - 1.90
     - 1.90
     - 1.94
     - schematic; clocks
   * - Boosted level at the end of a phase (VDD)
     - 1.6 or more
     - 1.85
     - 1.90
     - 1.62
     - 1.62
     - 1.90
     - schematic; clocks
   * - Header drop at active current (mV)
     - 10 or less
     - 4.84
     - 1.37
     - 18.2 (missed)
     - 1.37
     - 18.2
     - schematic; header
   * - Header off leakage (nA)
     - 1.5 or less
     - 0.037
     - 0.0023
     - 1.45
     - 0.0023
     - 1.45
     - schematic; header
   * - Comparator decision for 1 mV (us)
     - 20 or less
     - 0.073
     - 0.600
     - 0.023
     - 0.023
     - 0.600
     - schematic; latch

Plots
-----

.. image:: figures/dc_sweep.png

The sinc3 output of the transistor modulator at ss_cold against its DC input at eight inputs from -70 to +70% FS, from the DC sweep at ss_cold (INT1 extracted, mod_dc with steps of up to 5 us). The error is a gain error of about -4.0%, with the eight points within 0.27% FS of their own line; it passes 2% FS beyond about plus and minus 47% FS (function_corners, pending).

.. image:: figures/spectrum.png

The model's output spectrum at tt for a -6 dBFS sine at 2 Hz over 16,384 clocks with a Hann window, the noise estimate injected at the input. The dotted line is the band edge at 8 Hz.

.. image:: figures/inl.png

The model's DC transfer over plus and minus 70% FS less its least-squares line, with each corner's nominal parameters; the inl row takes the worst of these and of the four mismatch samples. At ss_cold the model refuses INT1's per-clock fit, and the plot draws no curve there.

.. image:: figures/offset_hist.png

INT1's input-referred offset over the fixed-seed mismatch samples of int1_offset at tt, INT1 extracted, with the limits of 1.5% FS, from the former bench, which held the dac at VDD/2 and drove ideal gates; `make figures` has not been run on the bench in loop conditions, whose samples read -0.70 to 0.57% FS at tt in CI.

.. image:: figures/int1_layout.png

The drawn INT1: the capacitor array above, A1, A2 and the switches in the strip below.

Each plot is generated by doc/figures/datasheet.py from the runs of `make figures` (the `model` bench at each corner and int1_offset's 20 mismatch samples at tt, on the netlist of this landing, whose figures are those of the table above), and from the table of DC sweep at ss_cold for the first; the layout picture by `make layout-png`.

Power-up and power-down
-----------------------

The header's enable latch is set only while clk is low, and cleared at once when en falls, so that no runt phase reaches the switches. Sequencing:

1. Hold en low with vdd up. The modulator draws its powered-down current (3 nA or less at every corner), bs is low, and clk may run or stop at either level.
2. Raise en while clk is low, or at any time: the latch waits for the next low clk. The header's gate falls over about 140 us at ss_cold, so that vdda ramps softly, the boosters charge and vinv settles; both integrators' output common modes, vinv and the boosted levels are within their limits 8 clocks after en rises (mod_startup).
3. Read bs from the first clock on; the first 8 clocks carry the start-up and are discarded by the decimator's fill (see below).
4. Lower en at any time. The modulator stops at once, with clk high or low, and bs falls.

The macro converts again after a power-down. In the en-cycling runs (En cycling, `make en-cycle`; transistors, INT1 extracted, 30% FS through 100 kOhm), en fell once with clk high, in the middle of phase 1, and once with clk low, in the middle of phase 2, with four clk rises powered down each time, and rose again with clk low; every burst converted at each corner. bs fell within 2.5 us of en and stayed low.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ones density of bursts 1, 2 and 3, 56 clocks each after 8 start-up clocks
     - 0.643, 0.661, 0.643
     - 0.643, 0.661, 0.661
     - 0.661, 0.661, 0.643
   * - Largest difference of a later burst from the first (% FS)
     - +3.57
     - +3.57
     - -3.57
   * - vdda at its lowest while powered down (mV)
     - 20.5
     - 124.5
     - 3.97
   * - en rising to vdda at 90% of vdd (us)
     - 3.78
     - 207
     - 0.460

One bit in 56 is 3.57% FS, and a burst of 56 clocks can read up to 11.1% FS from its input on an ideal loop by the change of x1 alone, so the bursts agree within what a burst can resolve. The decimator needs 192 clocks after each enable for its first word.

Decimator
---------

cic3 is a third-order CIC with decimation 64 in synthesisable SystemVerilog (rtl/cic3.sv), for the host's 1.2 V standard cells. It samples bs on the falling edge of clk, half a period after bs changes, and sums it as 0 or 1, so data is unsigned offset binary from 0 (all zeros) to 2^18 (all ones), with mid-scale 2^17 at zero input. Its integrators and combs are 19 bits wide and wrap modulo 2^19, which the combs undo since a word never exceeds 2^18.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - the modulator's 1.024 kHz clock; every register takes the falling edge
   * - rst_n
     - in
     - asynchronous reset, active low; clears the filter, data and valid
   * - en
     - in
     - the modulator's en, sampled on the falling edge; low clears the filter, data and valid
   * - bs
     - in
     - the modulator's bitstream, after the host's level shifter
   * - data[18:0]
     - out
     - the last word, held for 64 clocks
   * - valid
     - out
     - high for one clock with each new word, from the third word after en rises

Timing: a word is formed on every 64th falling edge after en rises and appears on data at that edge. The first two words span clocks from before en rose and are not flagged; valid first rises with the third word, 192 clocks (187.5 ms) after en rises, then once every 64 clocks (62.5 ms). A burst therefore needs 192 clocks before its first word. That word's kernel spans clocks 3 to 192 of the burst and weighs the 8 start-up clocks by 56 parts in 262,144 in all (0.02%), so a start-up bit moves it by 0.04% FS at most.

The decimator's figures come from the `cic_bench` and `cic_flow` benches in the CI run of commit d65f537 on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 25

   * - Figure
     - Limit
     - Value
     - Source; bench
   * - Words that differ from the reference model, or valid pulses out of place
     - 0
     - 0
     - RTL in Icarus; cic_bench
   * - Unknown output bits after reset
     - 0
     - 0
     - RTL in Icarus; cic_bench
   * - Route violations
     - 0
     - 0
     - stock OpenROAD flow; cic_flow
   * - Setup slack, worse of slow and fast with a 5% derate (ns)
     - 0 or more
     - 438,273
     - stock OpenROAD flow; cic_flow
   * - Hold slack, worse of slow and fast with a 5% derate (ns)
     - 0 or more
     - 0.116
     - stock OpenROAD flow; cic_flow

The self-checking bench compares every word with a direct convolution of the bitstream with the 190-tap sinc3 kernel, over all-ones (2^18), all-zeros (0), alternating (2^17), pseudo-random and ramped bitstreams, with en dropped mid-word and rst_n asserted mid-word; the reset test counts unknown bits of data and valid after reset with en low and high. The flow script (flow/cic3) times the platform's slow and fast Liberty corners with a derate of 5% on cell and net delays, bs, en and rst_n arriving up to 50 us after the rising clk edge and data and valid captured on the next rising edge. The flow's own `make lvs` is left out: on this platform it prints that LVS is not supported and compares nothing. In a run of `make cic-flow` on the merged flow the routed block held 1,819 standard cells besides fill (142 flip-flops and 115 hold buffers), 23,195 um2 of cells in a core of 54,232 um2, and took about 4 minutes on 2 cores.

Pending rows
------------

Every row below stands in the pending list (signoff/pending), which each CI run prints with its best figure and reason; none is signed off.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Best figure and reason
   * - DC error at plus and minus 50% FS
     - -2.105 and +2.094% FS at +50 and -50% FS at ss_cold against 2 (transistors, INT1 extracted, mod_dc with steps of up to 5 us); met at tt and ff_hot. INT1 does not settle within phase 1 at ss_cold (design review, finding 21) and loses about 1.5% of its state a clock. Three changes of INT1 were tried and left out (failure note DC error at plus and minus 50% FS at ss_cold).
   * - INT1 offset
     - -1.87% FS at ss_cold, the worst of 20 mismatch samples, against 1.5 (INT1 extracted, steps of up to 10 us); met at tt and ff_hot. INT1 does not settle within phase 1 at ss_cold (design review, finding 21).
   * - SNDR
     - 57.62 dB at tt and 56.68 dB at ff_hot against 58 dB (model), set by the noise estimate; about 68 dB without noise. No value at ss_cold, where the model refuses INT1's fit.
   * - Noise
     - 204.8, 185.7 and 225.0 uVrms at tt, ss_cold and ff_hot against 60 (model, estimate). A1's sample in phase 1, referred through INT1's noise gain of about 9.4, gives 177 to 216 uVrms alone; meeting 60 uVrms needs a larger C_S against C_F or a quieter A1 in phase 1, a change of INT1's phase plan.
   * - INL
     - 0.0069% FS at tt and 0.098% FS at ff_hot (model); no value at ss_cold, where INT1 does not settle its offsets within phase 1 and the model refuses its per-clock fit (design review, finding 21).
   * - INT1 step, leak and residue
     - Step +3.61% at ss_cold (int1_gain's steps of up to 50 us; +3.01% at 5 us) and -1.28% at ff_hot against 1%; leak 1.52% and 0.272% against 0.25%; residue on C_H after phase 1 10.5% of the state at ss_cold against 0.1% (INT1 extracted, in loop conditions). The phase-1 residue and phase 2's settling at ss_cold, and the held plate's loss at the hot corners. A phase-1 equalizer removed the residue but stopped the INT1 benches in mismatch runs at ss_cold and was taken out (failure note INT1 phase-1 equalizer).
   * - Header drop
     - 18.2 mV at ff_hot against the project's own 10 mV (schematic); the modulator's DC error and offset, run through the header, are met there.
   * - INT2 fault
     - The planted INT2 fault moves the model's INL at tt from 0.0069% to 9.2% FS, but cannot be counted as caught while the model's rows fail without it.
   * - Whole-modulator clock and CI time
     - A whole-modulator clock costs 6.4 to 9.5 CPU s of ngspice's analysis time across the corners, and the sine 7.5 s, in the CI run of d65f537, with mod_dc at steps of up to 5 us (6.2 to 8.7 s in that of 36f08af on the same decks, 6.4 to 11.0 s in that of be7b2f1 at 50 us), over the plan's 8 s at ss_cold and over the 4 s that CI on a machine of 2 cores needs; that CI took 4,046 s on 8 cores with 29,659 CPU s, over the hour here and about 4.1 hours on 2 cores against a limit of 2.
   * - mod_dc at ss_cold
     - Runs at +25 and -20% FS with steps of up to 50 us stopped with 'timestep too small' at a late latch decision; cause found, no fix. With steps of up to 5 us the run at -20% FS runs through (DC sweep at ss_cold).
   * - Slow en fall
     - A run at tt with en falling over 50 us stops where the header's enable latch snaps; falls of 5 us run through. No fix yet.
   * - A3's common-mode ring
     - A3's common-mode loop rings at 1.8 MHz with its outputs near the rails; overload recovery is not run on transistors.
