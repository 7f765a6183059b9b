# lpf: precharge cannot settle in 50 ns

**Failure.** The plan asks for VCTRL to be precharged to VMID in <= 50 ns, with VMID
<= 1 kOhm. The filter holds C1 + C2 = 52.5 pF (60.4 pF at slow). VMID's 1.2 kOhm alone at
slow is a 72 ns time constant, so 1 % takes 4.6 of them: 330 ns before any switch. The
first switch sizes (16-fin inner, 32-fin outer) gave 563 ns to 1 % at slow.

**Cause.** The source impedance and the capacitor. The switch adds to that, and it cannot
remove it.

**Fix (partial).** The R1-C1 node (VC1) is precharged directly, through its own T-switch,
beside VCTRL's. Fins go where the charge flows: inner VC1 switch 32 n + 16 p, outer 48 n +
32 p, VCTRL inner only 8 + 8. Measured from 0 V to within 1 % of 0.35 V (lpf_set_tb.sp,
VMID 1 kOhm*rscale): 497 ns at slow, 336 ns at tt, 218 ns at fast. The 10 % figures are
238, 163 and 107 ns. Off leakage into the filter is still <= 1.3 nA at slow. The 50 ns
target stays unmet. Meeting it needs VMID near 100 Ohm, or an active precharge. This is for
the bias and sequencer owners.
