Latch decisions repeated after the device cut
=============================================

Failure
-------

Two first cuts of the smaller latch decided wrong in the latch bench at tt (schematic, `signoff sim signoff/subvolt.toml latch --corner tt`). In the first, case 6 decided wrong and sign_errors read 2. In the second, cases 5 and 6 both gave q low.

Cause
-----

The first cut drove qb from q through an inverter, so only a carried the gates of the hold stage. With x2's common mode 33 mV above the pre-amplifiers' trip point at tt, a and b both sat within 20 mV of vss and 0.3 mV apart, and regeneration favoured the lighter node. The second cut wrote q through nMOS stacks with the a- or b-gated device at the output and the p1e device at the foot. When p1e rose, each stack's middle node fell from the high output's level to vss and pulled its side of a or b down by about 1 mV, which favours the previous decision.

Fix
---

The hold stage drives q from a and qb from b, so both nodes carry equal loads, and keeps the order of the original hold stage, whose kick favours a change of decision. The keeper of phase 2 is now a weak cross-coupled pair that drives q and qb at every instant, and the equalizing window is three pMOS in series on p1n, p1e and p1n. The latch bench then reads no wrong decision and decision times of 0.61, 1.20 and 0.45 us at tt, ss_cold and ff_hot (schematic, `signoff sim signoff/subvolt.toml latch --corner CORNER`).

The hold stage's kick of about 0.7 mV toward a change is in the original design too. The latch bench alternates the sign of its small inputs, so a repeated sign at x2 = VDD/2 is not a case it runs.
