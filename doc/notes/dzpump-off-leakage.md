# dzpump: off leakage into VCTRL ten times the aim

**Failure.** The first design had two stacked output switches a side (8 fins, L=20n each) with
the middle node left floating. At slow (SS, 0.665 V, 125 C) the idle pump leaked
+11.5 nA into VCTRL at 0.2 V and +8.8 nA at 0.5 V (aim: 1 nA or less), and the up current
fell to 32 uA at VCTRL 0.5 V.

**Cause.** A floating middle node only gives the stack effect, a few times less current
than one device; an LVT PMOS fin leaks ~6 nA at 125 C. The switches were also too narrow
for the 0.165 V left above VCTRL = 0.5 V at slow.

**Fix.** While a side is off, its middle node is clamped to the far rail (pm to VSS by a
1-fin NMOS, nm to VDD by a 1-fin PMOS). The outer switch then has a reverse gate bias of
vdd - VCTRL (source side) or VCTRL (sink side), and its subthreshold current falls by
decades. The outer source switch is L=40n (32 fins), since its reverse bias is smallest
(0.165 V at VCTRL 0.5 V, slow); the inner switches went to 24 fins for headroom.

**Result** (a hand DC sweep, with a bias of 10 uA into 40-fin L=1u diodes, slow):
+0.17 nA at VCTRL 0.2 V, -0.66 nA at 0.5 V; the up current 53 uA at 0.5 V.
