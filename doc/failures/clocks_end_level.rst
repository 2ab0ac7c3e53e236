Boosted level read on the falling edge
======================================

Failure
-------

With the interlocked booster the clocks bench read boost_end_vdd of 1.629 at ff_hot, while the waveform gave 1.644 VDD at the crossing of the phase.

Cause
-----

The bench found the end level at a time passed on through `$&`, which keeps about six digits, about 10 ns at 3 ms. Here it moved the instant about 2.6 ns later, and the new booster starts to fall about 2 ns after its input crosses 50%. The same bench measured the fall edges between 90% and 10% of the peak, which the end level at ff_hot lies below, so the fall edges were never timed there.

Fix
---

Each end level is found in one meas at the crossing of its phase, and each fall edge is timed between 90% and 10% of its own end level. The clocks bench at ff_hot then reads boost_end_vdd 1.640 and gap_edge_ratio 7.17 (schematic, `signoff sim signoff/subvolt.toml clocks --corner ff_hot`).
