Header leakage at ff_hot
========================

Failure
-------

The header's off leakage at ff_hot is 10.9 nA against the project's own bound of 1.5 nA, and 0.21 nA at tt (header bench, schematic, CI run of this landing). Its drop at the active current of ff_hot is 8.40 mV, inside the 10 mV bound. The powered-down current of the whole macro, 3 nA at every corner, is the specification's limit that this bound serves.

Cause
-----

The switch is 40 um wide at l = 0.5 um, sized for the drop at ff_hot, and its subthreshold current at zero gate drive grows about 30 times from tt to ff_hot.

Fix
---

Two devices of 80 um in series, with the same drop, were tried and leaked as much, 10.9 nA at ff_hot. The switch is now 8 um, with short stacked nMOS in the logic, and the header bench reads 1.45 nA at ff_hot with clk running and with clk stopped high, 0.037 nA at tt and 0.0023 nA at ss_cold (schematic, `signoff sim signoff/subvolt.toml header --corner CORNER`). Its drop at ff_hot is then 18.2 mV, which the failure note Header drop at ff_hot covers. The failure note Powered-down current at ff_hot gives the whole fix.
