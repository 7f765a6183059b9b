# vco: a capacitor-only bank could not span the corners with steps of 5% or less

Failure: with the band set by switched capacitors alone (period linear in the code), the
hand runs measured corner factors of 0.64 (slow) and 1.54 to 1.74 (fast, bank capacitors
at 0.85) against tt, not the 0.74 and 1.37 of the plan. Slow's top (code 0, 0.5 V) came
out at 7.0 GHz (< 7.75). Meeting slow's top and fast's bottom together needs a tt span of
about 5.6x, while a linear bank whose first step is 5% spans at most 1 + 63 x 0.05 = 4.15x
(its steps fall to 1.2% at code 63).

Cause: period linear in C gives steps of falling ratio; the slow corner's loss (supply,
temperature, cscale on the ideal capacitors, starving at low overdrive) is larger than the
plan assumed.

Fix: binary drive legs in the shared header (PMOS, on while the bit is low) make the drive
linear in the code as well; ln G bends down where ln C flattens, so the steps stay between
about 3% and 5% over a ~6x span (2.0-13 GHz at tt).
