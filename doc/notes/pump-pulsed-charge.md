# Pump: each pulse delivered a third to a half of its charge (fixed)

**Failure.** A pulsed run of bias + sscp + sscpcomp (hand-written deck: ten 300 ps enables every
4 ns, VCTRL held at 0.2/0.35/0.5 V, each path alone and fully steered, tt) gave 2.9 fC up
and 6.3 fC down per pulse against about 11-12 fC from the DC currents: the loop's pump gain
was a third to a half of the DC g_cp, and up and down differed by 70%, which the loop
would turn into a static phase offset. The DC pump bench (pump_mismatch) can't see this.

**Cause.** While a path was disabled its off-path device (gate at the rail) pulled the
summing node away from the level it holds in the pulse: UPX to about 0.25 V (on-level
~0.55 V), DNX to about 0.45 V. At every enable the source first recharged the summing node,
whose capacitance is set by the long source device (L = 2 um, ~300 fins) and the wide
output device, before any current reached VCTRL.

**Fix.** The off-path device is now a copy of the output device (same L and fins) whose gate
sits at VREF while the path is disabled and at the rail while it is enabled: the source's
current is steered between two equal devices with the same gate level, so the summing node
rests at its pulse level. GUPX/GDNX are switched like GUP/GDN (an UPEN inverter is added).
Pulsed, same deck, tt, VCTRL 0.35 V: 9.3 fC up and 10.4 fC down (0.2 V: 9.4/10.1; 0.5 V:
9.1/10.5). The remaining 7-14% up/down difference in pulsed charge is open: it moves the
lock point (static phase error), not the DC matching that pump_mismatch judges.
