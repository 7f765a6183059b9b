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

## Third round: attempt 3, a replica servo (recorded attempts: 3 of 3; not landed)

**What.** sscpcomp's up branch replaced by a servo on a half-scale replica of the enabled
pump: Nsr (PB, 160 fins L=2u) and Nror (192 fins L=40n) as the up path, Ndor (144 fins) and
Nsnr (NB, 160 fins L=2u) plus a half copy of the down compensator's output as the down
path, both meeting at a node XR; the cascode gates on a local 100k/100k divider (VREF is not
a port of sscpcomp). A 5-transistor OTA (NMOS pair L=1u 16 fins, PMOS mirror, 2 uA tail
from NB, 0.2 pF on its output G) compares XR with VCTRL (gates only: no DC current into
VCTRL) and drives Ncr (48 fins L=1u) into the replica's up node until XR = VCTRL; Ncm (2x
Ncr) adds the same correction into UPX. G is a DC node, so the correction does not depend on
the pulsed UPX. It only adds current: where the up side is already stronger G rails at VDD.
The down compensator (Ncdp) is kept. Beside it, bias's VREF divider cut from 50k+50k to
12.5k+12.5k: with the servo in place the slow top end was seen to be limited by VREF moving
1.5 mV between the bench's up and down sweeps (the enabled output gate's leakage, hot), which
shifts the bias by ~1% (probe: replica down current 19.08 uA in the up sweep, 19.34 uA in the
down sweep). Instances: sscp 14, sscpcomp 15, bias 12, total 41 (budget 50).

**Figures (pump bench, `signoff sim signoff/autssp.toml pump`, run on a scratch copy of the
project with these three files).**

| corner | mismatch_pct, 16 seeds | systematic | before (attempts 0-2, kept) |
|---|---|---|---|
| slow | 2.23-3.96 % (8 over 3 %) | 2.86 % | 12.0-15.4 % |
| tt | 0.22-1.74 % | 0.39 % | 0.38-2.15 % |
| fast | 0.33-4.35 % (4 over 3 %) | 0.85 % | 1.16-2.89 % |

At slow the top end is now held (systematic -1.96 % at 0.50 V, -0.4 % at 0.41 V, against
-13.4 / -1.2 % without compensation); what remains is the low end, +2.86 % at 0.20 V, where
the down path leaves saturation and the fixed down compensator gives only 0.07 uA hot. A
slower ramp (scratch, 10 us a sweep) gave -1.5 % at 0.50 V: part of the top-end residue is
the servo lagging the bench's 0.15 V/us ramp.

**Why it fails at fast.** There the down compensator over-corrects at low VCTRL, so the
servo is asked to act at 0.20-0.35 V, where the NMOS input pair's tail has no headroom (its
source node at 0-30 mV): the loop slews from the rail, then overshoots; seed 7 reads +4.35 %
at 0.38 V with XR 66 mV off VCTRL. A weakened up source (6 %) so that the servo always acts
(scratch variant) fixed slow to -0.5..-2.0 % but oscillated at fast: the loop has two high
impedance nodes (G and XR, the latter the cascoded replica output, ~0.5 MOhm) and was not
compensated for the larger servo current.

**Pulsed check (scratch deck, 10 pulses of 280 ps flat + 20 ps edges every 4 ns, each path
alone, fully steered, VCTRL held).** tt, 0.35 V: charge per period into VCTRL, compensated
up 2.88 fC / down 6.38 fC; without the compensator 3.40 / 6.44 fC (an ideal 40 uA x 300 ps is
12 fC). In this deck the pulsed pump, with or without compensation, delivers a fraction of
its DC current and its up/down charges differ by ~2x; the likely cause (summing nodes and
output gates not settling within the pulse) was not probed, and the deck (PWL enables, no
kit drivers) is a scratch check, not a bench. The DC row does not see this; the closed loop does. Ncm's drain adds to UPX and
costs 0.5 fC of up charge a pulse. Only this one point ran in the time (3.4 min a run).

**Verdict: rejected for now, not landed.** It is the first cut to bring slow near the row,
but it breaks fast, which was met. The files stay as attempts 0-2 left them. Next steps, in
order: a wider-range OTA input (complementary pair, ~5 more instances) or an input level
shift so the servo works at 0.20 V; lead compensation of G (series R with Cg) checked by a
step at each corner; a matching servo for the down path's low end or a down compensator that
grows hot; and first of all the pulsed charge deficit above, which is larger than any DC
mismatch.
