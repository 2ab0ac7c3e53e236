Unequal delays of the single-cell phases
========================================

Failure
-------

The first cut of the phases block with one delay cell for each delay gave an early time of 0.29 us on one clk edge and 0.39 us on the other at tt, and dead times of 0.78 and 0.52 us (clocks bench, schematic, at tt).

Cause
-----

Each delay cell is a single inverter with l = 1 um driving a cmim capacitor, so its rise and fall delays are set by one pMOS and one nMOS. With a 0.45 um pMOS against a 0.15 um nMOS the pMOS was the weaker of the two.

Fix
---

The pMOS of both delay cells is 0.6 um wide, which brings the early times to 0.38 to 0.42 us and the dead times to 0.58 to 0.69 us at tt. The clocks bench then reads dead_pct of 0.14, 1.25 and 0.039% and gap_edge_ratio of 8.6, 12.4 and 7.2 at tt, ss_cold and ff_hot (schematic, `signoff sim signoff/subvolt.toml clocks --corner CORNER`).
