# sampler: pedestal from the order of the hold edges

**Failure.** First design: transmission gate (96 + 96 fins), an nmos dummy on CKSB and a pmos
dummy on CKS, each half size. With refbuf's CKSB rising about 4 ps before CKS fell, the held
value was 130 to 180 mV below VIN at the hold (tt, VIN at 27 mV/ps).

**Cause.** Dummy cancellation only works for edges that arrive after the sample is taken.
CKSB's edge came first, while the nmos still tracked, so its dummy's charge came back from
VIN. CKS's whole edge then landed on the isolated VSAM, through the nmos switch and through
the pmos dummy (gate on CKS), both in the same direction: about 1.5 fC on about 8 fF.
With a TG, whichever edge comes second goes uncancelled, so the pedestal swings by tens of
mV per picosecond of skew.

**Fix.** The order is now fixed by design. refbuf makes CKSB rise first (3 to 4 ps ahead at
every corner), so the pmos opens while the nmos still tracks. The nmos alone defines the
sample. Its half-size nmos dummy takes its gate from a local inverter on CKS (CKD), so it
always switches after the nmos has opened. The pmos dummy is gone. Measured pedestal (held
value minus VIN where CKS crosses vdd/2, VIN 24-28 mV/ps): -10.6 mV tt, -32.0 mV slow,
+16.8 mV fast. The check deck is sam_tb.sp (hand-written, not committed). The figure still includes aperture
and tracking lag. It has not been split into those parts, and it is still larger than the
sampler's 0.5 ps share of the static phase error (see the report).
