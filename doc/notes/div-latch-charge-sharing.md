# div: the modulus latch lost its state to charge sharing (wrong ratio)

**Symptom.** The first design of div23 in the chain, tt, 8 GHz in, P = 1101 (N = 29): DIV
periods alternated 13 and 21 input cycles. Cell 2 swallowed in two division cycles out of
three.

**Cause.** The modulus latch LA (an n-latch of MODIN, open while A is low) had its data
transistor next to its output and its clock transistor at the rail:
`LB - N(MODIN) - la1 - N(AB) - VSS`. While A was high the latch was closed (AB low) and
la1 sat at 0 V from the open phase. When the next cell's MODOUT rose in that phase,
N(MODIN) joined LB to la1 (each with its 0.15 fF wire load): LB fell from 0.70 V to
0.44 V. The p-stage MZ, gated by LB, then half conducted and charged MODOUT to 0.6 V, so
the previous cell saw a modulus pulse that was not there.

**Fix.** The clock transistor sits next to the output, the data transistor at the rail
(`LB - N(AB) - la1 - N(MODIN) - VSS`): a closed latch is cut off from la1. With that the
same run gives 29 input cycles in every DIV period. The output stages of both TSPC
flip-flops were ordered the same way at that time (clock transistor at the rail, so the
inner node follows the output while the clock is low and adds no charge at the clock's
rise); that change was made with the fix, not tested on its own.

**Rule kept.** In a dynamic stage, the transistor that isolates a held node is the one
next to it.
