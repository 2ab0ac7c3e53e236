INT1's floating amplifier inputs in phase 2
===========================================

Failure
-------

Besides the held plate's loss in phase 1 (see INT1 step at ff_hot), x1 also fell during each phase 2 while A1's output ramped. Hand runs of the INT1 bench's deck (int1_offset at 10% FS, schematic, ngspice on the deck that `signoff sim` wrote, every INT1 node saved) read the loss over clocks 7 and 8: 1.24% of the state in a phase 2 at ff_hot and 18.5% at ff, 0.36 V, 70 C, against 3.4% and 15.8% lost by the held plate in phase 1. At tt and ss_cold the phase 2 loss was under 0.05%.

Cause
-----

In phase 2 A2's input t2 floats behind C_T, and its reset switch to x1 is off with the whole state across it. Its leakage, in proportion to the state, pulled t2 toward x1, and the loop made up for it by ramping A1's output through C_T (by 3.2 mV across a phase 2 at a 38 mV state at ff_hot). That ramp took A1's input, and with it the summing node, 0.3 mV off virtual ground. A1's reset switch, from its floating input h1 to its ramping output, added about a third of the loss: with only A2's switch changed, ff 0.36 V 70 C still lost 3.7% in each phase 2.

Fix
---

Each of the four reset switches is two devices in series whose middle goes to vinv on b2, so that in phase 2 the device on the floating input sees only vinv's distance from the amplifier's trip point, and the other device's leakage from x1 or A1's output goes into vinv. The phase plan and the gate levels are unchanged. The same hand runs read a phase 2 loss of 0.04% at ff_hot and 0.31% at ff, 0.36 V, 70 C, with tt and ss_cold unchanged.

This removes only the smaller loss. The held plate still loses 3.4% of the state in each phase 1 at ff_hot and 14.1% at ff, 0.36 V, 70 C in the same runs. Capacitors of 0.5, 1 and 2 pF from the held-plate stack's middle node to vss (or 1 pF to vinv), which hold x1's last value through phase 1, were tried in the same hand runs on top of this fix: they cut the phase 1 loss at ff_hot to 1.5, 0.8 and 0.3%, but only to 9.6% at ff, 0.36 V, 70 C (1 pF), and they put a slow tail into phase 2 that moved the step of clocks 7 and 8 (read at the end of each phase 2) from +0.5% to +1.0 to +1.2% at tt (1 and 0.5 pF to vss) and from -12% to -18% (0.5 pF) and +27% (2 pF) at ss_cold. None is kept. The held plate's switch leaks because its gate sits only the trip point's 0.15 to 0.19 V below its channel in phase 1. The reference design drives its switches between 2 VDD and -VDD ("A 150 mV, Sub-1 nW, 0.75%-Full-Scale INL Delta-Sigma ADC for Power-Autonomous Sensor Nodes", Section II), which would put the gate about 0.4 V further below the channel, about four decades of leakage at 70 C. Such a level can only be driven by devices whose junctions stay reverse-biased below ground: pMOS in their n-wells, or nMOS in a p-well isolated over nBuLay, which the kit's LVS deck derives as an isolated p-well (read in its general derivations; no such device is simulated or drawn here). A low level below ground, or a phase plan in which x1 keeps its state, changes the levels or the phase plan and is reviewed before it is built.
