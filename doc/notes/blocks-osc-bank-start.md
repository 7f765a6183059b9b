# Oscillator runs: the band's footer legs switch on slowly from 0 V (fixed)

**Failure.** The oscillator runs of autssp/blocks.py start every node at 0 V. At band 13
(tt, VCTRL held at 0.35 V) the ring's period fell from 130.8 ps to 129.2 ps over the
first ten cycles and settled only after about 1.3 ns, so the first control level of every
band was read 0.5 to 1% slow, and a run with a shorter first level read all levels lower.
Band 42 settled within 0.5 ns.

**Cause.** The inverted band bits BB0-BB5 that switch the footer legs are driven by
minimum inverters, and each leg's gate (up to 32 devices of L = 800 nm) takes them about
2 ns to charge from 0 V. BB4 and BB5 stood at 0.43 V and 0.36 V after 0.1 ns and reached
0.70 V after 1-2 ns. The footer rail and the frequency followed them.

**Fix.** The runs set BB0-BB5 to the band's static levels in their initial conditions
(`bank_levels`), as in the product, where the band holds long before the loop runs. Band
13 then settles within two cycles (129.05 ps, then 129.06-129.18 ps), and the runs start
measuring after two cycles instead of three. The sampler runs take the same levels, since
their operating point no longer holds the ring (blocks-sampler-operating-point.md).
