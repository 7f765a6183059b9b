# vco: VCTRL barely tuned the first design

Failure: the first design (shared footer of VDD-gated band legs, 16 base fins plus 63 leg fins,
next to a 4-fin VCTRL device; 8-fin ring stages) tuned 0.7% over VCTRL 0.2-0.5 V at code 0
(tt, hand run, 9.24 vs 9.18 GHz), far under the 8% a band needs.

Cause: the footer was many times stronger than the ring's own NMOS, so it dropped almost no
voltage and the VCTRL device, a small share of a switch that did not limit, moved nothing.

Fix: the footer is sized to limit the falling edges (16 base fins, 48 VCTRL fins, against
24-fin stages) and the band's footer legs are made weak (L = 800 nm). Tuning is now about
9-12% a band at tt (osc bench).
