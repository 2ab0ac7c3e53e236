Latch bench timed from the supply
=================================

Failure
-------

The latch bench drew its own phase pulses and chose their gaps from the supply: 20 us below 0.38 V and 2 us above. At ff, 0.36 V and 70 C it left q driven by nothing for 27 us between the fall of p1e and the rise of p2, q reversed during phase 2, and a later decision was not found (design review finding 17).

Once the bench took its phases from the phases block, the latch decided right at ff, 0.36 V and 70 C, but the decision time was not found at first: the search for q's crossing started at p1e's rise, printed by `$&` with six significant digits, which is 10 ns at a time of 10 ms, and at this corner q crosses VDD/2 within 20 ns of p1e.

Cause
-----

The bench's gaps followed the supply, not the logic speed of the corner, and the latch cell of that time had no device driving q while both p1e and p2 were low. The second fault is a rounding of the search's start time: a start printed late by up to 10 ns can fall after the crossing.

Fix
---

The latch cell drives q at every instant through a weak cross-coupled keeper, which was added with the device cut of the logic (see Latch decisions repeated after the device cut). The bench now drives the phases block from a clk pulse with 50 ns edges, so gaps, early phases and edges follow the corner, and it changes x2 60 us after each clk rise. The search for q's crossing starts 1 us before p1e's rise. At ff, 0.36 V and 70 C (schematic, `signoff sim sweeps/crossings.toml latch --corner ff_lowv_hot`) the latch decides in 0.042 us with no wrong decision, and q holds 0.3557 V high and 0.0001 V low through phase 2, read from the waveform.
