# Bias: VMID output resistance above 1 kOhm (OPEN)

**Failure.** VMID, a PMOS flipped voltage follower (Nfv1 follower, Nfv2 shunt, Ib = 10 uA
from NB), first read 0.43 V with 3-5 kOhm: Nfv1 sat in triode because the shunt device
(8 fins) held FX only ~10 mV below VMID.

**Fix so far.** Nfv2 cut to one fin (FX low enough for Nfv1 to saturate), Nfv1 8 fins.
Measured (bias alone, final R1 = 12.5k, DC load
swept +-20 uA): VMID 0.37 V tt, 0.33 slow, 0.40 fast; output resistance at zero load
1.9 kOhm tt, 3.2 kOhm slow, 1.3 kOhm fast; it sources tens of uA but cannot sink 10 uA
(Ib ~10 uA). Bias supply current 40-43 uA over the corners.

**Open.** <= 1 kOhm is met at no corner. More loop gain (a longer Nfv1, or more Ib) or a
two-stage follower is the next step; the sinking limit matters if HOLD precharges from a
VCTRL above VMID.
