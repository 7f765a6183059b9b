# Static phase error: the sampler's dummy and switch (attempts 2 and 3)

**Failure.** The loop bench read a static phase error of 2.08 ps at tt, 3.26 ps at slow and
1.59 ps at fast against the specification's 2 ps (CI on commit b63d304, schematic). Attempt
1 (doc/notes/pump-pulsed-charge.md) held the pump's summing nodes between pulses and did not
bring it under 2 ps.

**Cause.** The split in doc/notes/spe-split.md puts the whole error in the sampler. Two
terms dominate:

- The half-size dummy over-cancels. At lock the nmos switch opens while SMP is being pulled
  to ground by the oscillator's buffer, so its channel charge leaves through SMP and only
  CKS's feed-through reaches VSAM (about -20 mV). The dummy, turned on by CKD after the hold,
  takes its whole channel and both overlaps from VSAM and lifts the held value by 70 to
  90 mV. On the falling edge that the loop locks to, a held value that is too high must be
  met by a later sample.
- VSAM lags SMP while CKS falls. CKS takes about 5 ps to fall at slow, CKSB has already
  opened the pmos, and the nmos alone, with its gate falling, carries VSAM's 9.9 fF (hold
  capacitor, route, the pump's steering gates, the switches' and the dummy's overlap; small
  signal at 1 GHz in hold, tt and slow alike). The sample is effectively taken 1.5 to 2 ps
  before CKS crosses vdd/2.

The hand-written split deck (doc/notes/spe-split.md) gave these lock points with single
changes to spice/sampler.sp. The hold capacitor is a weak lever, since it is only a third of
VSAM's load, and the dummy and the switch's width are strong ones.

| sampler | tt | slow |
|---|---|---|
| as it was (nmos 96 fins, dummy 48 fins, Ch 3 fF) | 2.02 ps | 2.97 ps |
| dummy 24 fins | 1.83 ps | 2.57 ps |
| Ch 1.5 fF | | 2.83 ps |
| no dummy and no CKD inverter | 1.57 ps | 2.15 ps |
| no dummy, nmos 160 fins | 1.35 ps | 1.76 ps |
| no dummy, nmos 224 fins | | 1.56 ps |

## Attempt 2

**Change.** spice/sampler.sp: the dummy, its strap and the local CKD inverter are gone, and
the nmos switch has 160 fins (was 96). The pmos switch and the hold capacitor are unchanged.
The sampler has four fewer instances, and VSAM's load falls to 8.1 fF at tt and 8.4 fF at
slow.

**Result.** Loop bench on the schematic, `signoff sim signoff/autssp.toml loop --corner C`
in the working copy with this sampler, run on two cores beside each other:

| corner | spe_ps | locked_cycles | spur_dbc | power_mw | step_error_pct | CPU time |
|---|---|---|---|---|---|---|
| tt | 1.297 | 40 | -58.4 | 0.514 | 17.95 | 22.0 min |
| slow | 1.789 | 40 | -63.3 | 0.423 | 18.68 | 23.3 min |
| fast | 1.002 | 40 | -59.3 | 0.661 | 17.47 | 21.3 min |
| slow, breakpoints 1 ps apart | 1.772 | 40 | -62.3 | 0.423 | 18.85 | 22.6 min |

Every row of the loop bench is met at every corner, model_agreement included (24.2% at tt
before). With breakpoints 1 ps apart at the buffer's edges instead of 2 ps (bench_loop's
BREAK_STEP halved in a hand-edited copy, its own open-loop passes) spe_ps at slow moved by
0.017 ps and locked_cycles not at all. The held VSAM 1 ns after the sampling edge reads
389 mV at tt and 369 mV at slow, so the pump still holds VSAM 35 to 40 mV above VREF, as
before. At slow the phase error was still falling by about 0.005 ps a cycle at the end of
the run.

The held value now falls faster through the lock point, which raises the loop's gain, and
at fast the locked loop alternates from cycle to cycle. The phase error reads 0.93 and
1.21 ps in turn and the held VSAM 262 and 541 mV up to the run's end, where the first
sampler's loop rang down to within 0.02 ps by cycle 30. The loop's bandwidth and phase
margin are still those of the plan's filter, which fail their rows, and a filter redesigned
from the new sampler's gain must take this in.

The pump's offset is not fixed by this attempt, but it now matters far less. In the split
deck with this sampler the charge into VCTRL falls by 29 fC for every picosecond of phase
at tt and by 15 fC at slow near the lock point (against about 4 fC before at slow), so the
pump's -1.7 fC at tt and -1.4 fC at slow move the lock point by only -0.06 ps and -0.10 ps.
A pump that matched in pulsed operation would leave the static phase error near 1.4 ps at
tt and 1.9 ps at slow.

## Attempt 3

**Change.** From attempt 2, the nmos switch went to 224 fins for more margin at slow, where
the split deck gave 1.56 ps against 1.76 ps.

**Result.** Loop bench on the schematic, as for attempt 2:

| corner | spe_ps | locked_cycles | spur_dbc | power_mw | step_error_pct | CPU time |
|---|---|---|---|---|---|---|
| tt | 1.204 | 40 | -60.2 | 0.520 | 24.44 | 26.6 min |
| slow | 1.576 | 40 | -59.4 | 0.428 | 24.64 | 25.5 min |

**Status.** Rejected. The static phase error fell by 0.1 ps at tt and 0.2 ps at slow, but
step_error_pct rose over the 20% of model_agreement at both corners, a row that attempt 2
meets at both and that CI met at slow before. The model's parameters come from block runs
of this sampler, and the wider switch's larger kick on SMP was not studied further. The
sampler of attempt 2 is the one to keep.

## Not in the design yet

spice/sampler.sp still has the dummy. With the sampler of attempt 2, two other benches
broke in one run each at the design of commit 5c146de with this sampler: the model bench's
sampler operating point at fast logged a singular matrix during gmin stepping (band 34),
which sim.py refuses, and the det bench's held-value deck read held values of -0.13 V at tt,
below lockdet's threshold, so its check of VSOK found no edge. Both must be mended before
the sampler of attempt 2 goes in.
