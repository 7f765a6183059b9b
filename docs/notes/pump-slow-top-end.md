# Pump: up current collapses above VCTRL ~0.42 V at the slow corner (OPEN, row unmet)

**Failure.** pump_mismatch at slow: 12.0 to 15.4% over the 16 seeds (systematic 13.0%,
uncompensated 13.9%); tt 0.38-2.15% and fast 1.16-2.89% meet the 3% row.

**Cause.** At slow (0.665 V, 125 C) the up path has 0.165 V for source and output device
when VCTRL = 0.5 V. The output PMOS's gate is at VREF = 0.3325 V and, hot, its Vsg is only
~0.15 V, so UPX sits near 0.48-0.52 V: above VCTRL ~0.42 V Nupo leaves saturation, UPX
follows VCTRL, and the source loses up to 13-15% of its current at 0.5 V. The compensator
(a VCTRL-driven NMOS into a 1:1 mirror) is sized for the gentle tilt at tt and fast; a
sub-threshold device cannot give both the 0.3-1 uA tilt there and the ~5 uA knee at slow.

**Tried.** A narrower Nupo (128 fins) to raise UPX: slow top end barely moved (UPX is set
by the hot Vt) while the source at tt/fast fell deeper into its knee and random mismatch
rose (tt worst seed 3.9%). Reverted to 384 fins.

**Open.** Needs a compensator that follows the headroom (e.g. one that senses UPX against
VCTRL, which sscpcomp's ports allow) or an output-device gate level that tracks the PMOS Vt
while keeping the VSAM-vs-VREF steering; not done in this round.

## Second round: headroom budget and attempt 1 (recorded attempts: 1 of 3)

**Headroom, measured (hand DC probe of bias + sscp, pump bench sweeps, no mismatch).** The
summing node with the path enabled sits at UPX0 = VREF + Vsg(Nupo): 0.475 V slow, 0.553 V tt,
0.609 V fast, so Nsrc has Vsd 0.19 / 0.147 / 0.126 V. Nupo stays a cascode only while
UPX0 - VCTRL exceeds ~3 Ut (0.10 V hot): at slow that ends at VCTRL ~0.38 V; the top end
would need UPX0 >= 0.60 V, leaving Nsrc ~0.06 V. A single PB-gated PMOS on these cards has no
flat region to spare: normalised to Vsd 0.35 V it carries 0.87 at 0.20 V, 0.73 at 0.14 V and
0.49 at 0.08 V (slow, Vsg at PB 0.443 V), the same for L = 1, 2, 4 and 8 um (the cards'
output conductance does not fall with L). In deep triode the source would move ~1 %/mV with
UPX, so a cascode that fits at slow puts the random row out of reach. The up source's
deficit at slow, uncompensated: 0.6 uA at 0.40 V, 1.8 at 0.45 V, 5.0 at 0.50 V (mismatch
-1.5 / -4.7 / -13.8 %); tt needs 0.6 uA at 0.50 V, fast 0.2 uA.

**Attempt 1: a compensator that senses the headroom (UPX against VCTRL).** Ncun (gate
VCTRL) became one side of an NMOS pair whose other side has its gate on UPX, with a tail from
NB, into the same PMOS mirror (widened). Swept by hand (tail 4-32 uA, UPX side 1-8x the VCTRL
side, mirror 8-64 fins). Best (tail 16 uA, 4:16 fins at L = 40n, mirror 48 fins), systematic
mismatch over 0.20-0.50 V: slow -8.6 % at 0.50 V (was -12.9 %), -1.5 % at 0.45 V; tt -0.4 %;
fast -0.5 % (was +1.3 %). It tracks the corner the right way (no current at fast, 0.5 uA at tt,
2 uA at slow) but the pair's nUt-wide sigmoid cannot follow the deficit, which grows about
three-fold per 40 mV at the top end; more tail current over-corrects tt at 0.45 V first.
**Rejected, not kept**, for a reason the DC bench cannot see: in the loop UPX is pulsed.
While the path is disabled Nupx holds UPX near 0.25 V, below VCTRL, so the pair sends its
whole tail into UPX; at each enable that current must die out through the mirror within the
300 ps pulse, a charge error on the up path only. A headroom sensor is valid only on a node
that stays at its enabled level, which UPX does not.

**State after attempt 1: still unmet at slow** (best kept figure: the first round's 12.0-15.4 %
over the seeds). Directions not yet tried: a compensator that reproduces Nupo's reverse
current from VCTRL and a replica of UPX0 (VREF + Vsg at Nupo's density, a PMOS follower) with
gates only, so nothing depends on the pulsed node; or a lower VCTRL ceiling at slow, which is
the specification owner's call, not the pump's.
