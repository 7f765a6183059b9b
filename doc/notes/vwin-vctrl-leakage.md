# vwin: leakage into VCTRL above the 10 pA aim (open)

**Failure.** vwin's gates are the only thing it puts on VCTRL, yet the det bench reads
51 pA into VCTRL at slow with the comparators on and 97 pA with WINEN low (24 and 51 pA at
tt, 12 and 29 pA at fast), against an aim of 10 pA at slow.

**Cause.** The kit's cards model gate tunnelling (igcmod = 1). An LVT pmos leaks about
0.33 pA through one fin of 20 nm gate at 0.25 V (slow), an nmos about 7 fA, and the VLO
comparator needs a pmos pair (VCTRL near 0.25 V leaves an nmos tail no headroom). Its
two 12-fin, 400 nm devices, sized for 2.7 mV of pair offset, hold 480 fin-lengths of gate.
With WINEN low the tail is off and the pair's common source floats up, so the channel is probably
more strongly inverted and the leak doubles.

**Fix.** None yet. Parking the pair's common source at VSS while disabled (and the output
low, with one more inversion before the latch) should take the disabled leak down, since
it is the state the loop runs in. The figures already sit far below the 60 nA leakage
budget of the static phase error (0.1 nA over 4 uA/rad is 0.5 fs at 7.75 GHz).
