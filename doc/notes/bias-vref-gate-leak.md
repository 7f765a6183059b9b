# Bias: VREF moved with gate leakage (slow corner offset)

**Failure.** At slow (125 C) the uncompensated pump read Iup 3.9% below Idn in mid-range,
though the source and sink each matched their bias devices within 0.1%.

**Cause.** VREF came from a 200k/200k divider (100 kOhm Thevenin). The gate of whichever
output device was enabled (Nupo in the up sweep, Ndno in the down sweep) hangs on VREF, and
its gate leakage (opposite signs for PMOS and NMOS) moved VREF by ~3.7 mV between the two
sweeps. Through the replica stack that changed the bias current by ~4% between the sweeps,
so Iup and Idn were measured at different bias currents.

**Fix.** Divider of 50k + 50k (25 kOhm Thevenin, 7 uA), with its 2 pF decoupling. Slow
mid-range offset went to ~0 (DC sweep). In the loop both gates hang on VREF during the pulse,
so the same leak would shift the lock point by a smaller amount; a stiffer VREF helps both.

**Second fix (pump attempt 3).** With sscpcomp's replica servo in place the same effect was
the next limit at slow: VREF still moved 1.5 mV between the pump bench's up and down sweeps
on 25 kOhm, which the servo's replica (on its own vdd/2) reads as a ~1 % shift of the bias.
The divider is now 12.5k + 12.5k (6.25 kOhm Thevenin, ~27 uA at 0.7 V); VIN keeps its ratio
(9.375k + 3.125k). See pump-slow-top-end.md for the figures.
