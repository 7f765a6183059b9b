# vco: band width fell at the slow codes once the header legs were in

Failure: with header drive legs alone, band width over VCTRL 0.2-0.5 V fell from 16% at
code 0 to 9% at code 63 (tt) and to 7.2% at code 63 at slow (hand runs), under the 8%
every band needs, and K_vco varied twice over the bands.

Cause: VCTRL acts on the footer (falling edges) only; as the header legs switch off, the
rising edges take a larger share of the period and VCTRL's share shrinks.

Fix: weak binary footer legs (L = 800 nm, on while the bit is low, through one local
inverter a bit) leave the footer as the code rises, so VCTRL's device carries a larger
share of the footer current at the slow codes. This evens the band width across codes.
