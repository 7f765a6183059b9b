# vwin: the threshold taps had not recovered from WINEN's kick at the read

**Failure.** The logic raises WINEN one REFD cycle into CHECK and reads VLO and VHI at the
end of the third, so vwin's latch closes for the read on the REFD fall 6.0 ns after WINEN
rises. The det bench's settling deck (four copies, each with its own bias cell, VCTRL 5 mV
either side of each threshold, WINEN rising 30 ps after a REFD edge) missed VLO at slow with
the first ladder of 1 uA: the copy 5 mV below VLO's threshold read VLO low. When the latch
closed, the VRL tap was still 8.3 mV below its value at WINEN's rise (`signoff sim
signoff/autssp.toml det --corner slow` on commit 66c28ab, schematic). The DC thresholds and
offsets were met.

**Cause.** While WINEN is low the comparators' tails are off and the pairs' common sources
float. When WINEN rises they fall to their operating points, and the pairs' gate capacitance
pulls the taps down, VRL by about 35 mV and VRH by about 12 mV at slow. With 1 uA in the
ladder the taps recover through about 190 kOhm at slow, with a time constant near 8 ns
(the tap capacitors and the pairs' gates), which is longer than the 6 ns before the latch
closes.

**Fix.** The ladder carries 4 uA (62.5, 50 and 62.5 kOhm), which costs 2.1 uW more from
the supply. The tap capacitors stay at 20 fF, since a hand run of the same deck at slow with
100 fF on each tap and the 1 uA ladder cut the kick to 8 mV but still left VRL 5 mV low at the read.
With the 4 uA ladder the deck as it stands (its outputs loaded by capacitors, commit 47534f7,
`signoff sim signoff/autssp.toml det --corner X`, schematic) gives:

| corner | misreads | outputs right from (ns after WINEN) | tap error at the latch's close (mV) |
|---|---|---|---|
| tt | 0 | 4.06 | 0.49 |
| slow | 0 | 4.06 | 0.65 |
| fast | 0 | 4.03 | 0.42 |

At slow the comparators' own outputs (OL, OH) are right 3.3 ns after WINEN rises. The
latched outputs follow them in the second REFD-high phase, at 4.06 ns, and hold to the
read. With WINEN high for only one cycle the latch would have closed on the wrong VHI of
the copy 5 mV below its threshold, so the two cycles are needed.

The row vwin_read_after_enable holds the misreads to none at every corner.
