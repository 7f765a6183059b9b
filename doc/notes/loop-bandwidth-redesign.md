# Loop bandwidth redesign from the measured gains

The first loop used the plan's filter (R1 1.3 kOhm, C1 50 pF, C2 2.5 pF), sized for
K_pd 4 uA/rad and K_vco 2 GHz/V. The block runs give K_pd near 40 uA/rad and K_vco near
3.4 GHz/V at tt for 7.75 GHz (doc/notes/loop-bandwidth-measured.md), so the same filter puts
the linearised crossover far above 25 MHz with a negative phase margin. This note records
the redesign attempts.

## Levers

The crossover is close to K_pd R1 K_vco C1 / (C1 + C2) once it lies well above the zero.
Three quantities set K_pd: the sampled slope, the pump's transconductance and the pulse
width. The pump's current devices are sized for the matching row and stay as they are,
and a lower sampled slope divides the pump's offset by less, so it raises the static phase
error. That leaves the pulse width and the filter.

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
