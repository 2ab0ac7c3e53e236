INT1 step with short dac switches
=================================

Failure
-------

The power-down revision gave INT1's input and dac switches nMOS of l = 0.13 um. INT1's step per clock at 10% FS then read -3.30% at tt against the row's 1%, where it had read -0.63% (int1_offset, schematic, `signoff sim signoff/subvolt.toml int1_offset --corner tt`), and -3.27% at ss_cold.

Cause
-----

The dac switches' length alone moves the step at tt: with the input switches at l = 0.13 um and the dac switches back at 0.5 um, the step reads -0.645%, and with both at 0.5 um -0.634% (int1_offset without mismatch, schematic, hand copies of the cell). Which of the short device's charges or currents takes the missing 0.17 mV of x1 a clock was not found.

Fix
---

The dac switches' nMOS are back at l = 0.5 um, and the input switches keep l = 0.13 um. The step then reads -0.645% at tt and -4.08% at ss_cold, where it misses as it did before the revision, at -3.72% in the CI run of the landing before it (int1_offset, schematic). The input switch in series then sets the sensor's current in sleep: mod_sleep at ff_hot reads 0.179 nA on each input against 0.082 nA with both switches short, and 2.64 nA in all against the specification's 3 nA.
