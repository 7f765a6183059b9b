# Loop bandwidth redesign from the measured gains

The first loop used the plan's filter (R1 1.3 kOhm, C1 50 pF, C2 2.5 pF), sized for
K_pd 4 uA/rad and K_vco 2 GHz/V. The block runs give K_pd near 40 uA/rad and K_vco near
3.4 GHz/V at tt for 7.75 GHz (doc/notes/loop-bandwidth-measured.md), so the same filter puts
the linearised crossover far above 25 MHz with a negative phase margin. This note records
the redesign attempts.

## Levers

The crossover is close to K_pd R1 K_vco C1 / (C1 + C2) once it lies well above the zero.
Three quantities set K_pd: the sampled slope, the pump's transconductance and the pulse
width. A lower sampled slope divides the pump's offset by less, so it raises the static
phase error. That leaves the pulse width, the pump's current and the filter. Attempt 1
kept the pump's current devices as sized for the matching row, and attempt 2 scales them
down.

**Pulse width.** We ran the pump run of autssp/blocks.py (bias, sscp, sscpcomp behind the
reference buffer, VCTRL 0.35 V, tt) with the three long devices of the buffer's delay line
at other lengths:

| delay-line L | tau_p | dQ/dVSAM near VREF | Q at VSAM = VREF | VSAM offset to cancel it |
|---|---|---|---|---|
| 160 nm | 105 ps | 5.9 fC/V | -0.63 fC | -106 mV |
| 240 nm | 185 ps | 40.2 fC/V | -1.07 fC | -27 mV |
| 320 nm (drawn) | 288 ps | 60.7 fC/V | -0.75 fC | -12 mV |

The pump needs about 90 ps to turn on, so a shorter pulse loses gain faster than its width,
while the up/down charge difference at the pulse's edges stays. The offset that the loop
must hold on VSAM grows from 12 mV to 27 mV at 185 ps, and the static phase error grows
with it. We keep the pulse as drawn.

**Filter.** With K_pd and K_vco fixed, a crossover f_c needs R1 near f_c / (K_pd K_vco),
and the zero must sit well below the lowest crossover over corners and ratios to keep the
margin there, so C1 grows as 1 / (R1 f_z). The crossover also falls by about half from
N = 31 to N = 16, because K_vco follows the output frequency while the sampled slope falls
with it, so K_sam hardly changes. One fixed filter therefore spans a factor of two or more
in bandwidth over the ratios before the corners add theirs.

## Attempt 1

**Change.** spice/lpf.sp: R1 120 Ohm (was 1.3 kOhm), C1 400 pF (50 pF), C2 10 pF (2.5 pF,
now C1/40), each times the corner's scale. The pulse and the pump are unchanged. At tt the
zero sits at 3.3 MHz, under half of the lowest crossover there, and the pole at 136 MHz. C2
at a fortieth of C1 keeps the pole far enough above the highest crossover that the margin
holds from the slowest to the fastest loop.

**Verification.** The linearised loop with the measured gains of
doc/notes/loop-bandwidth-measured.md (same runs), before and after:

| corner | N | f_c before (MHz) | margin before (deg) | f_c after (MHz) | margin after (deg) |
|---|---|---|---|---|---|
| tt | 31 | 83 | -30 | 15.2 | 60 |
| tt | 16 | 49 | 8 | 7.1 | 57 |
| slow | 31 | 30 | 27 | 4.1 | 54 |
| slow | 16 | 51 | -2 | 8.3 | 63 |
| fast | 31 | 105 | -41 | 17.4 | 57 |
| fast | 16 | 97 | -34 | 15.6 | 57 |

Every crossover is now under the specification's 25 MHz, with 54 deg or more on the fitted
slopes. The 7 to
15 MHz target is not met at every corner and ratio: slow at N = 31 sits at 4.1 MHz, where
K_sam is a third of tt's, and fast at N = 31 at 17.4 MHz. The spread over corners and
ratios is a factor of four, twice the target's width, so no fixed filter meets it; a
band-dependent R1 or a flatter K_vco would be needed for that. The fast figure at N = 16
rests on a sampled curve that was not resolved (its local slope gives 7.1 MHz and 48 deg
instead).

**Costs.** C1 is eight times the plan's. The precharge from VMID scales with C1 + C2: 497 ns
to 1% at slow with the first filter becomes about 3.9 us with VMID's present output
resistance (scaled, not simulated), and about 0.6 us with the plan's 0.3 kOhm VMID buffer.
Both exceed the 0.3 us that the cold-lock budget gives the bias and the precharge, so the
start-up (VMID's buffer or a precharge of C1 from a stronger source) must be redesigned with
this filter. The static phase error does not move: K_pd, the pump's offset and the sampled
slope are unchanged, and the leakage term stays below 0.01 ps. The ripple on VCTRL from one
pulse falls with the larger C2.

**Result on the transistors and in the cold start.** Two runs with these values, both at
tt on the schematic:

- The loop bench (`signoff sim signoff/autssp.toml loop --corner tt`, commit 7afe279 with
  this filter and the breakpoints of doc/notes/loop-fast-timestep.md, 35 CPU-minutes) settled
  too slowly for its 56 reference cycles: 10 locked cycles at the end against 32, so
  lock_typical, met with the first filter, was missed. The phase error read 1.68 ps over the
  last 32 cycles, which were still settling.
- The model bench's cold starts (the logic in Icarus around the model, 16 ratios) ended in
  CAL_FAIL at every ratio (doc/notes/model-cold-start-fll-damping.md). The frequency-locked
  helper shares the filter, and its proportional step (dead-zone pump current times R1) fell
  from about 90 mV to 8 mV, so it rings for microseconds and the sequencer's FLL wait runs
  out.

**Status.** Rejected, and the first filter is back in spice/lpf.sp. loop_bandwidth and
phase_margin stay unmet with the first filter's figures. The next attempt must keep the
FLL's I R1 and the transistor loop's settling within the bench while it lowers the sampler
loop's gain: a filter whose R1 is raised while the FLL acquires (DZW low) and lowered when
the sampler loop runs, or a lower sampler-pump gain that lets R1 stay near 1.3 kOhm.

## Attempt 2

**Change.** The sampler pump runs at 1/8 of its first current, so K_pd falls eightfold while
R1 stays at 1.3 kOhm and the FLL keeps its step of about 90 mV (67 and 74 uA of dead-zone
pump current at tt). In spice/sscp.sp the tails Nsrc and Nsnk went to twice the length and a
quarter of the fins (76 and 80 fins at 4 um), and the steering and off-path devices to 112,
7 and 112 fins (up) and 80, 5 and 80 fins (down) at 80 nm, which keeps the 16:1 steering
ratio. sscpcomp's replica kept its size, so it now runs at four times the pump, and its
outputs were cut to match (Ncm 12 fins, the down mirror 1:8). spice/lpf.sp: C1 70 pF (was 50
pF) and C2 1.5 pF (2.5 pF), each times the corner's scale. The zero sits at 1.75 MHz and the
pole at 83 MHz at tt.

**Pump.** Pump bench on the schematic (`signoff sim ... pump`, 16 seeds), and the pulsed
charge slope from the pump deck of autssp/blocks.py (buffer's pulse, VCTRL 0.35 V, VSAM =
VREF +- 10 mV):

| corner | mismatch_pct | systematic_pct | without sscpcomp | dQ/dVSAM | tau_p | DC Iup / Idn at 0.35 V, without sscpcomp |
|---|---|---|---|---|---|---|
| tt | 0.60-2.47 % | 1.44 % | 4.0-6.8 % | 5.94 fC/V | 288 ps | 4.39 / 4.57 uA |
| slow | 0.68-2.71 % | 1.55 % | 16.4-19.0 % | 6.97 fC/V | 398 ps | 4.72 / 4.91 uA |
| fast | 0.53-2.37 % | 1.12 % | 3.1-6.3 % | 6.05 fC/V | 217 ps | 4.42 / 4.61 uA |

The matching row holds at every corner, with the worst seed 0.3 points closer to 3% at slow
than the first pump's 2.38%. The charge slope is a tenth of the first pump's 60.7 fC/V. One
pulse at VSAM = VREF leaves -0.11 fC at tt (-0.75 fC before), which the loop cancels 19 mV
above VREF instead of 12 mV.

**Model.** Model bench on the schematic's block runs (`signoff sim ... model`), one run a
corner:

| corner | bw_mhz over N = 16..31 | pm_deg | lock_us (N = 31) | locked_n | CPU time |
|---|---|---|---|---|---|
| tt | 7.06-19.55 | 57.6-66.4 | 2.79 | 15 | 11 min |
| slow | 9.61-19.82 | 53.9-66.5 | 3.76 | 16 | 14 min |
| fast | 7.23-14.05 | 61.8-63.8 | 3.04 | 16 | 17 min |

With the first pump and filter the tt run gave 29.9-91.5 MHz, -38.1 to 33.6 deg, lock at
2.24 us and 16 ratios. The crossover now lies under 25 MHz with 53.9 deg or more at every
corner and ratio, so loop_bandwidth and phase_margin are met in the model. The 7-15 MHz
target holds at fast and is missed at tt for N = 25 and 29-31 (15.2 to 19.6 MHz) and at slow
for N = 16-19 (15.4 to 19.8 MHz), where K_pd K_vco is highest. Cold lock at N = 31 takes
3.76 us at slow and 3.04 us at fast, over the 3 us of cold_lock, and 2.79 us at tt.

**Cold start.** At tt the ratio N = 28 ends in CAL_FAIL. A trace of that cold start (same
parameters, the logic in Icarus) shows the FLL handing over at 2.17 us with the output 6 MHz
(0.09%) below 7.0 GHz. The sampler loop then pulls in slowly, because the pump's full charge
of about 1.2 fC a pulse (tt) moves the frequency through R1 by only about 1.3 MHz (1.2 fC x
250 MHz x R1 x K_vco), and it holds the phase from about 3.8 us. The sequencer's 500-cycle
lock wait ends at 4.17 us, just before LOCK. The other ratios lock between 2.55 and 4.10 us
at tt. Cold starts on the same tt parameters with one thing changed, all in the model, show
that this sits on the edge of the lock wait rather than on one value:

| change (model only) | ratios in CAL_FAIL |
|---|---|
| none | 28 |
| C1 50 pF | 18 |
| C1 50 pF, C2 2.5 pF | 18, 31 |
| dead-zone pump current x1.4 | 24 |
| dead-zone pump current x2 | 27 |
| pump table with twice the full charge at the same slope | none (slow: 31) |

**Loop.** The loop bench at tt on the schematic (`signoff sim ... loop --corner tt`, 33
CPU-minutes) did not settle the 20 ps step within its 64 reference cycles. The phase error
rose from 20.2 ps to 23.6 ps at cycle 21 and was still 21.9 ps at cycle 39, so locked_cycles
read 5 against 32 and lock_typical, met with the first pump, is missed. The spe_ps of 19.4
ps is that unsettled error, not a static phase error, so no static phase error of attempt 2
was measured against the 2.0 ps of the first loop at tt. The model on the same block runs
takes the step in about 22 cycles (step_error_pct 3040). The closed loop locked at VCTRL
0.3491 V, 0.25 mV under the preset, which is about 1 MHz at 4.3 GHz/V. The pump, saturated,
moves VCTRL by only about 4 mV/us (1.2 fC a pulse at 250 MHz into 71.5 pF), so it needs 15
to 20 cycles to take up that error while the phase runs away, and the step itself lies far
outside the sampler's linear range of about 1 ps either side. The first pump took up both
within seven cycles (doc/notes/loop-preset-tail.md). The same run gave spur_dbc -60.8 and
power_mw 0.47.

**Status.** Rejected. The sampler loop meets loop_bandwidth and phase_margin in the model at
every corner, but on the transistors it no longer takes the bench's step within its run, so
lock_typical, which the first loop meets, would be lost, and one cold start at tt ends in
CAL_FAIL where the first loop locked every ratio. The first pump and filter are back in
spice/sscp.sp, spice/sscpcomp.sp and spice/lpf.sp. A pump with a gain this low needs a
larger charge far from lock than near it, which attempt 3 tries.

## Attempt 3

**Change.** From attempt 2, the tails went to 1/4 of the first pump's (152 and 160 fins at 4
um, 8.8 and 9.1 uA at tt) with the steering and off-path devices scaled with them, and a 30
kOhm resistor (times rscale) in the source of each dummy device. The degeneration cuts the
slope near VREF back to attempt 2's while the pulse's charge far from lock grows. sscpcomp's
outputs follow the pump (Ncm 24 fins, the down mirror 1:4), so its replica runs at twice the
pump. The filter is attempt 2's.

**Pump.** The pump deck of autssp/blocks.py at tt gave 5.2 fC/V at VCTRL 0.35 V (6.5 fC/V
with 20 kOhm, and 3.2 fC/V with a 105 mV offset with 64 kOhm), a charge of -2.0 and +1.7 fC
a pulse at VSAM = VREF -+ 0.35 V (-1.3 and +1.1 fC in attempt 2), and -0.34 fC at VSAM =
VREF, which the loop cancels 65 mV above VREF. Against attempt 2's 19 mV that adds about 0.4
ps of static phase error at tt (held-value slope 122 mV/ps). Pump bench on the schematic:

| corner | mismatch_pct | systematic_pct | without sscpcomp |
|---|---|---|---|
| tt | 0.79-2.24 % | 1.43 % | 4.3-6.7 % |
| slow | 1.12-3.23 % | 2.21 % | 16.6-19.2 % |
| fast | 0.50-2.13 % | 1.12 % | 3.4-6.1 % |

One seed at slow misses the 3% row. The systematic error at slow is worst at VCTRL 0.20 V
(-2.2 %, against -1.3 % in attempt 2), where the compensated up current, read 1.0 us after
the supply ramp, is 1.4 % below the uncompensated one (see the status below). Doubling
sscpcomp's replica and servo device, to keep the replica at four times the pump, made slow
much worse (12.0-17.8 %), and that cause was not found either.

**Model.** Model bench on the schematic's block runs, one run a corner:

| corner | bw_mhz over N = 16..31 | pm_deg | lock_us (N = 31) | locked_n | CPU time |
|---|---|---|---|---|---|
| tt | 6.66-18.41 | 58.9-66.4 | 2.62 | 16 | 12 min |
| slow | 5.86-14.42 | 61.2-68.0 | 3.69 | 16 | 11 min |
| fast | 7.82-12.93 | 62.5-63.8 | 2.86 | 16 | 12 min |

loop_bandwidth and phase_margin are met at every corner and ratio, every cold start locks,
and cold lock at slow is still over 3 us. The 7-15 MHz target holds at fast and is missed at
tt for N = 18 (6.7 MHz) and N = 29-31 (15.8 to 18.4 MHz) and at slow for N = 31 (5.9 MHz).

**Loop.** The loop bench at tt on the schematic (30 CPU-minutes) took the 20 ps step in
about 18 cycles and gave locked_cycles 47, spe_ps 1.70 (2.0 ps with the first loop),
spur_dbc -58.1, power_mw 0.47 and step_error_pct 7.6. The model and the transistors agree on
the step within 20% here for the first time. The check of spe_ps with half the time step was
not run for this attempt.

**Pump bench settle.** The slow seed's 3.23% is the first point of the up ramp, read 1.0 us
after the supply ramp. A hand run of the nominal pump deck at slow, stopped at 3 us, shows
the compensated copy still settling there: PB 2 mV above its final value and the servo's G
at 0.55 V on its way to 0.47 V, while the copy without sscpcomp has settled by 0.6 us. Its
up current reads 9.33 uA at 1.0 us and 9.47 uA at 1.2 us (VCTRL 0.206 V). The doubled
source adds gate area on PB, so the bias and the servo start more slowly than with the
first pump. With the bench's settle at 2 us (a copy of benches/pump.sp and
autssp/bench_pump.py) the pump bench read 0.74-2.24% at tt, 0.61-2.67% at slow and
0.44-2.13% at fast, with the uncompensated copy unchanged (16.58-19.19% at slow). Neither
more up correction (Ncm 28 fins: 3.04%) nor less down correction (the down mirror 1:5.3:
3.12%) had brought the seed under 3% with the 1 us settle. So the matching holds once the
servo has settled, and the servo's settling after power-up becomes a start-up figure that
must end before SSEN rises.

**Loop at slow.** The loop bench at slow on the schematic (`signoff sim ... loop --corner
slow`, 34 CPU-minutes) did not take the 20 ps step within its 64 reference cycles. The phase
error stayed near 20 ps for six cycles, then rose by about 0.5 ps a cycle and levelled off
at 29.6 ps near cycle 37, with the held VSAM at 67-84 mV, far below VREF. The sampler was
in saturation for the whole run, so the pump gave its full charge every cycle, and that
charge at a quarter of the first current takes up the ring's offset of about 1 MHz from its
open-loop tuning (doc/notes/loop-step-pull-in.md) only after 35 to 40 cycles. locked_cycles
read 4 against 32, so lock_every_corner, which the first loop meets at slow, would be lost.
The model on the same corner's block runs took the step in about 25 cycles (step_error_pct
375), because it has no such offset. At fast the same attempt took the step (loop bench at fast,
schematic, 40 CPU-minutes): locked_cycles 52, spe_ps 1.38, spur_dbc -61.7, power_mw 0.61
and step_error_pct 24.3.

**Status.** Rejected. Attempt 3 meets loop_bandwidth, phase_margin, static_phase_error and
model_agreement at tt, but its pull-in at slow is too weak for the loop bench's step, which
the first loop takes in a few cycles at every corner. A lower small-signal gain needs a
full-scale charge well above the first pump's quarter far from lock, for example a pump
whose degeneration is bypassed while the held value lies outside the linear range. The
first pump and filter stay in spice/sscp.sp, spice/sscpcomp.sp and spice/lpf.sp, and
loop_bandwidth and phase_margin stay unmet with the three attempts recorded here.
