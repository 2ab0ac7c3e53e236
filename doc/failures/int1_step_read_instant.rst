INT1 step too large at ss, 0.44 V, 0 C
======================================

Failure
-------

The INT1 bench read a step per clock of +6.95% against C_S/C_F at ss, 0.44 V, 0 C and +6.30% at ss with bcs passives, against the bound of 1% (int1_step), while ss_cold read -3.79% and tt -0.60%. The hold bench read a leak of -0.04% at ss, 0.44 V, 0 C, but a step of +10.7% from a held state of -0.39 FS. A step that is too large is not a loss of state, so the leakage of the held plate could not explain it. All figures are from the schematic, with `signoff sim` on int1_offset and int1_hold.

Cause
-----

Hand runs of the signoff decks with the inner nodes saved showed three causes.

Both INT1 benches read x1 5.1 us before the clock edge, 3 to 4 us after b2 falls. INT1's loop is open at that instant: the held plate, the summing node, the sampling capacitors and A1's input all float, and x1 follows A2 alone. INT2 takes its sample when b2e falls, 14 us before the edge, and x1 was settled there at tt and at ss, 0.44 V, 0 C. Between the two instants x1 moved by +2.9% of the state at ss, 0.44 V, 0 C, by -0.8% to -2.4% at tt and by +10% at ss_cold. At a state of 0.39 FS it moved by up to 6 mV in a way that depended on the time steps, so the leak at ss, 0.44 V, 0 C read -0.04% in the signoff run and -0.08% in a hand run that saved more nodes. Read 15 us before the edge, the same netlist gives the figures in the rows of the table below that are read before b2e falls. The step from a held state of -0.39 FS at ss, 0.44 V, 0 C goes from +10.7% to -0.02%. The -3.79% at ss_cold was a settling loss of -12.7% partly masked by x1's movement after b2 fell.

The held-plate switch, two stacked nMOS of 2 um by 1 um on each side, put a charge on the held plate when b2 fell that grew with the state. Across the falling edge the charge of the held plate's node rose by 0.50% of the state at about 0.06 FS and by 0.34% at 0.39 FS at ss, 0.44 V, 0 C, while phase 1 took back only 0.01%. The state therefore grew in every clock, by about 0.2 mV a clock at the states of the step bench's clocks 4 to 10 (28 to 62 mV), which is 4% of the 5.5 mV step. At tt the same charge (0.25% to 0.28% of the state) cancelled about half of the loss in phase 1 (0.51% at 0.39 FS), which is why tt's leak met its limit. The loss in phase 1 is the off current of the stack's inner device, whose gate is at 0 V and whose source is the lower of the held plate and the middle node. It is largest on the side whose held plate lies below A2's trip point.

The kit's edge capacitance (0.04 fF/um against 1.5 fF/um2) made C_S/C_F 0.36% larger than 1/8, which added 0.36% to the step at every corner.

The other suspects were ruled out at ss, 0.44 V, 0 C. x1 overshoots by about 20% some 40 us into phase 2 and is settled within 0.01 mV from 280 us before b2 falls, with 3 uV left on the summing nodes. The 100 kOhm source and C_S have a time constant of 50 ns against 450 us of phase 1, and the sampled difference is 44.00 mV at 10% FS, as applied. The input pass gates move it by 0.03 mV when b1 falls. In the step bench's clocks, x1's common mode stays within 1.5 mV of vinv and the summing nodes' within 11 mV in phase 2.

Fix
---

Both benches now read x1 15 us before the clock edge, while b2e is still high, which is what INT2 samples. The held-plate switch is now four nMOS of 0.3 um by 0.15 um, with the same W/L of 2. In this kit the short channel has the higher threshold: at ff_hot, with the gate at 0 V and the source at 0.11 V, one device draws 2.5 pA against 80 pA for 2 um by 1 um, and with 0.52 V from gate to source it passes 0.50 uA against 1.80 uA, so it leaks 33 times less for 3.6 times the on resistance. Its gate area is 44 times smaller, and so is its channel charge. C_S is 18.13 um square instead of 18.16 um.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss 0.44 V 0 C
     - ss, bcs
     - Bench
   * - int1_step, read after b2 falls, 2 um by 1 um (%)
     - -0.60
     - -3.79
     - not rerun
     - +6.95
     - +6.30
     - int1_offset
   * - int1_step, read before b2e falls, 2 um by 1 um (%)
     - +0.55
     - -12.7
     - -24.8
     - +4.07
     - +4.06
     - int1_offset
   * - int1_step, with the fix (%)
     - +0.01
     - -15.4
     - -1.36
     - +0.64
     - +0.71
     - int1_offset
   * - int1_leak, read before b2e falls, 2 um by 1 um (%)
     - 0.237
     - 0.457
     - 5.02
     - -0.325
     - -0.306
     - int1_hold
   * - int1_leak, with the fix (%)
     - 0.013
     - 0.945
     - 0.339
     - -0.083
     - -0.085
     - int1_hold
   * - pm_int1, with the fix (deg)
     - 46.7
     - 47.8
     - 45.6
     -
     -
     - stability

The ss, bcs figure read after b2 falls is the one in Crossings and mismatch. With the fix, the offset under mismatch (int1_offset, 20 samples) reads -0.14 to +0.23% FS at tt, -0.35 to +0.33% FS at ss_cold and -0.41 to +0.52% FS at ff_hot, and the step of the same samples spreads from -1.79 to +2.53% at tt, from -18.9 to -7.86% at ss_cold and from -5.50 to +3.78% at ff_hot. The stability bench read 46.5, 46.3 and 46.1 degrees before the change at tt, ss_cold and ff_hot, and was not run at the two crossings, where it stops at ss, 0.44 V, 0 C. With the fix, int1_step reads -5.96% at ff, 0.36 V, 70 C and -0.63% at tt, 0.36 V, 70 C, against -82.7% and -28.0% in Crossings and mismatch. A 2 pF capacitor on each middle node, which holds the middle node at the held plate's voltage through phase 1, brought int1_step at ss, 0.44 V, 0 C to +0.50% in a hand run with C_S trimmed. It loads x1 through the outer device in phase 2, and it lowered INT1's phase margin at ff_hot to 33.0 degrees and stopped the stability bench's first transient at tt, so it was not kept.

ss_cold is not fixed. At the end of its phase 2, x1 is still 7% short of the held state at a state of 40 mV, with -3.3 mV left on the summing nodes, and the new switch leaves this as it was (7.5% and -3.5 mV). The phase-2 response starts from a summing-node error of about -44 mV, slews for about 150 us and then rings at about 2.4 kHz, losing only about a third of its swing in each half period, which is far less damping than the stability bench's margin of 47.8 degrees at a crossover of 1.7 kHz suggests. With the gain from the held-plate switch removed, nothing offsets this loss any more, so int1_step and int1_leak at ss_cold are worse than before. Its cause is still open.
