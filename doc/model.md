# Loop model

The loop model (autssp/loop.py) steps the PLL one reference period at a time, and inside
each period from event to event: the REFD edge, the sampling edge, the end of the pump
pulse, every DIV edge, the PFD's reset and the moment a dead-zone pump switch turns on.
Between two events every current into VCTRL is constant, so the filter is updated exactly
and only the oscillator's phase is integrated numerically. Every curve that the model uses
is measured on the blocks at the run's corner, so the model never takes a slope from the
plan. The logic's outputs arrive once a period as `Controls` (band, ratio, HOLD, FLLEN,
DZW, SSEN), and each period returns a `Period` with its DIV edges, FLLACT set intervals,
held value, phase error and window comparator outputs. The logic bench and the cold starts
of the model bench run the RTL in Icarus around it (autssp/cosim.py).

## Equations

Times are absolute, from power-up. The reference edge of period k is at t0 = k / f_ref,
REFD rises at t0 + d_refd, and the sampler takes its sample at t_s = t0 + d_sample.

**Filter.** The states are VCTRL (on C2) and VC1 (on C1). For a constant current I into
VCTRL during a time t, we use the charge-weighted mean and the difference of the two nodes:

    v_m = (C1 VC1 + C2 VCTRL) / (C1 + C2)        v_m(t) = v_m(0) + I t / (C1 + C2)
    d   = VCTRL - VC1                             d(t) = d_inf + (d(0) - d_inf) exp(-t / tau)
    tau = R1 C1 C2 / (C1 + C2)                    d_inf = I R1 C1 / (C1 + C2)
    VCTRL = v_m + d C1 / (C1 + C2)                VC1 = v_m - d C2 / (C1 + C2)

I is the sum of i_leak (always), the sampler pump while its pulse lasts and the dead-zone
pump while a switch is on. While HOLD is high both nodes settle to VMID as
exp(-t ln(100) / t_precharge) and the pumps are ignored, because the VMID buffer holds the
nodes. Before t_bias every pump is off.

**Oscillator.** The phase phi counts cycles and is an integer where SMP falls through
vdd/2 (the locking slope). It follows dphi/dt = f_band(VCTRL(t)) osc_scale, where f_band is
the measured tuning of the band, a monotone cubic (PCHIP) through its points in VCTRL,
held at the table's end values outside it. Straight lines between points 0.1 V apart read
2.16 or 3.57 GHz/V on either side of a point near slow's lock VCTRL, where the core
measures 3.12 GHz/V (doc/notes/model-kvco-curve.md). The tuning bends between the points,
and at fast's lock the cubic reads 4.64 GHz/V where the core measures 5.8 to 6.0 GHz/V.
The loop bench's block runs therefore step VCTRL 25 mV apart over 0.25-0.45 V in the lock
band and its neighbours, which gives 5.72 GHz/V there (doc/notes/loop-bench-lock-grid.md).
The model bench keeps the 0.1 V points, because the finer curve tips the band search at
N = 17 at fast into a band that its window cannot lock (doc/notes/model-tail.md). Since
VCTRL(t) is known in closed form between events, the phase is integrated by Simpson's rule
on steps of 20 ps or less (the frequency moves by well under 0.1% in a step).

**Divider.** Every n_div-th oscillator edge clocks DIV, d_div later. The edge that DVI
passes to the divider is taken at the same instant as SMP's falling crossing, and d_div
holds the whole path from there to DIV. A change of ratio takes effect from the next count.

**Sampler.** At t_s the fractional phase x = phi - round(phi) gives the sampling offset
dt = x / f from the nearest falling crossing (positive: the edge is late). The held value
is interpolated in the measured curve sam_v(dt), and between the measured frequencies
linearly in frequency. The curve covers the falling crossing only, so for |x| > 1/4 we take
the rising crossing as its mirror image, which assumes a 50% duty waveform. With
phase_noise set, a seeded Gaussian time of that rms is added to the sampling instant.

**Sampler pump.** With SSEN high the pump delivers the measured charge Q(VSAM, VCTRL)
(bilinear in its table, VCTRL at the pulse's start) as a constant current Q / tau_p from
t_s to t_s + tau_p.

**PFD and dead-zone pump.** REFD sets UP and DIV sets DN; once both are high they reset
together pfd_min later, and an edge that arrives while its output is high is ignored. With
FLLEN high, the source (fll_i_up) or the sink (fll_i_dn) runs for the part of the pulse
beyond the dead zone (dz_narrow with DZW low, dz_wide with DZW high). Each on-interval,
delayed by fllact_delay, is returned as a FLLACT set interval.

**Window comparators.** VLO and VHI compare VCTRL at the end of the period with vlo and
vhi. VSOK is high while the held VSAM lies above vdd/2 - vsok_window, one-sided as lockdet
reads it. The three thresholds are lockdet's and vwin's as drawn, and a run that leaves the
det run out takes the plan's values and says so in thresholds_source.

## Parameters

Every parameter is measured at the run's corner by `autssp.blocks.measure` and kept in
the run's folder as params.json. A run that leaves the det run out takes the plan's values
for the thresholds, and `Params.source` and `thresholds_source` record where every value
came from.

| parameter | block and run |
|---|---|
| osc_vctrl, osc_f | vco loaded as in the oscillator bench, every band over VCTRL 0.15-0.55 V (bands beyond the output range at the two ends only) |
| sam_f, sam_dt, sam_v | sampler on the ring's own waveform, driven by refbuf from the stated source, at the bands for 7.75 GHz and 4 GHz |
| cp_vsam, cp_vctrl, cp_q, tau_p | sscp, sscpcomp and bias with refbuf's real pulse, VSAM swinging as the sampler tracks SMP before each hold |
| i_leak | VCTRL with every pump off |
| r1, c1, c2 | spice/lpf.sp with the corner's rscale and cscale |
| vmid, d_sample, d_refd, d_div | bias with vmidbuf on (vmid), refbuf and the divider chain |
| fll_i_up, fll_i_dn, dz_narrow, dz_wide, pfd_min, fllact_delay | pfd and dzpump |
| t_bias, t_precharge | the start-up bench at slow (bias_start_ns, precharge_ns), taken at every corner; the run is named in thresholds_source |
| vlo, vhi, vsok_window | vwin and lockdet as drawn (autssp.bench_det.thresholds) |

## Block runs

`autssp.blocks.measure` makes every run at the corner, three ngspice runs at a time, each
single-threaded. The kit's BSIM-CMG returns a NaN iterate when a whole switching edge
falls inside one time step, so every run caps its step (40 steps a cycle and at most 5 ps
in the oscillator and divider runs, 4 ps with the reference buffer in the sampler runs,
8 ps in the pump and FLL runs) and any run that still stops is repeated with
breakpoints at the stop's delay after every reference edge. Runs of one kind (the two
sampler curves included) share those breakpoints, so that only the first pays for the
repair. The FLL run starts at the tighter charge tolerance, which shortens its steps at
every edge without breakpoints (doc/notes/blocks-fll-timestep.md). The cost of a run is set by its simulated time over
the step cap. Every deck that holds the bias starts it from a nodeset of NB and PB at the
bias cell's own operating point at the corner, solved first from a deck of the bias alone
(doc/notes/det-vwin-singular.md).

**Oscillator.** One run a band steps VCTRL through the five levels of osc_vctrl and reads
one whole period of SMP (rising or falling crossings) half a cycle after each step. The
ring starts from 0 V with a kick on n1 and with its band's inverted bits already at their
levels (doc/notes/blocks-osc-bank-start.md), and settles within two cycles. Each worker
takes a run of neighbouring codes from fast to slow and sizes each run on the code before
it. A band that lies wholly more than 5% beyond 4.0-7.75 GHz, judged from its neighbour,
is run at 0.15 V and 0.55 V only, first with 10 ps steps, and its row holds the straight
line between them at the inner levels. No ratio can lock in such a band, and the band
search reads it only near VMID, where the line is within about 1% of the curve. That saves
the slow codes, which have the longest periods. Trap at 40 steps a cycle reads the
frequency within 0.15% of 1.25 ps steps (doc/notes/blocks-osc-step.md).

**Sampler.** The held value is measured at the band and VCTRL whose frequency is nearest
7.75 GHz and 4 GHz. A pilot edge gives the reference buffer's delay and the ring's period
and phase. The pilot runs twelve periods past 0.4 ns at least, so that eight crossings that
no sampling edge disturbed remain for the fit (doc/notes/blocks-sampler-pilot-cold.md).
The coarse pass places seven sampling edges at fixed offsets from the undisturbed falling
crossing, and each fine pass places seven more 0.35 ps apart (stretched
with the period) around the crossing of the lock level, the held value at which one pump
pulse cancels a period of leakage. Each sample moves the ring's phase by up to a couple of
picoseconds (the sampler's kick and the change of SMP's load between track and hold), so
every pass moves each edge by the miss of the same edge in the pass before. A curve is
resolved once four measured points lie within 1 ps (stretched) of the lock crossing, on
both sides of it. Every pass carries the divider's first cell alone, the whole load on
DVI, because the later cells move the ring's phase against the pilot's
(doc/notes/blocks-sampler-divider-chain.md). The operating point that every pass starts
from leaves that cell out, and the passes start it from the state it holds with its clock
low (doc/notes/blocks-sampler-op-singular.md). d_div comes from a run of its own, the ring at
the lock band with the whole chain, which traces each DIV edge back to the falling crossing
of SMP that started it.

The offset of each sample is read against the crossing extrapolated from the three before
it, and that reading scatters by about 0.7 ps from sample to sample (tt, band 13: the
ring's phase between two samples moved by 0.3-2 ps at one offset). The held values
themselves follow the true offset closely, so near the crossing the measured points fall
out of order by a few tens of millivolts. The model's curve is those measured values made
monotone by pooling: each run of points out of order is replaced by its mean, which is the
least-squares falling curve through them (`blocks.monotone_falling`). Within 2.5 ps of the
lock crossing (stretched with the period) the curve is instead the least-squares straight
line through the measured points there, because pooled runs of four to seven scattered
points turn into steps whose slope at the lock point read twice the closed loop's at tt
(doc/notes/model-loop-gain.md). The held value in the model thus comes from the waveform,
every lock level has one lock offset, and the slope fit of the linearised loop cannot turn
positive.

**Pump.** One run for each level of cp_vctrl steps VSAM through the eleven levels of
cp_vsam, one reference pulse each at the loop's own 4 ns period, and integrates the current
into VCTRL over 1.5 ns from PULSE's rise. VSAM is driven as the sampler drives it in the
loop. For the half period before each sample it swings rail to rail like SMP (a 50%
trapezoid at 7.75 GHz with 22 ps edges), its last falling edge reaches the level at the
sampling instant, and the level is then held. The sampler's switch hangs on CKS and CKSB
with its input on VSAM, and a run whose CKS falls more than 0.5 ps from the instant it
assumed is repeated at the instant found. The swing matters because the pump's dummy-side
devices drag its summing nodes UPX and DNX along with VSAM, so that each pulse starts with
them off their rest levels. With VSAM steady before each pulse the run gave a third more
charge per pulse than the closed loop (doc/notes/model-loop-gain.md). A call over a
few bands (the loop bench's, over the lock band and its neighbours) runs the pump only at
the two levels either side of the lock VCTRL, which are all that the model reads near the
lock point, and it measures no 4 GHz curve.

## Linearised loop

The bench's bandwidth and phase margin come from the loop linearised at the lock point
(autssp/linear.py). For a ratio N and the band in use, the lock VCTRL is where the band
runs at N f_ref. The lock value of VSAM is where one pulse's charge cancels a period of
leakage, Q(VSAM, VCTRL) + i_leak / f_ref = 0, and the sampling offset is where the held
value equals it. Then:

| gain | definition |
|---|---|
| K_sam | slope of the held value at that offset, over 2 pi f_out (V/rad) |
| K_cp | dQ/dVSAM at the lock point, times f_ref (A/V) |
| K_pd | K_sam K_cp (A/rad) |
| K_vco | slope of the band's tuning at the lock VCTRL (Hz/V) |

The held value's slope is a straight line fitted to the curve's points within 1 ps of the
lock offset. Near the block runs' own lock crossing the curve is already the straight line
through their points within 2.5 ps, so the fit returns that line's slope. The curve pools
the measured points that fall out of order into flat runs, so the slope of a single segment
ranges from zero to several times the fit's, and a fit that does not fall by 1 mV/ps is
refused (doc/notes/model-loop-gain.md). The fit rests on five to ten points, and at tt its
slope moved between 101 and 151 mV/ps from one set of points to another, so K_sam and the
bandwidth carry a spread of about a fifth (doc/notes/blocks-sampler-slope-scatter.md).

### Sampled loop

The sampler reads the phase error once a reference cycle, and the pump answers with one
short pulse, so the margin is read in z. Each sampling edge reads the phase error theta,
and the pump delivers -K_pd T_ref theta as a pulse of tau_p (PULSE's measured width) from
that edge. The states are VCTRL, VC1 and the oscillator's phase, with theta' = 2 pi K_vco
VCTRL. The filter and the phase move exactly over the pulse and over the rest of the
period by the matrix exponential, so from one edge to the next

    x[k+1] = Phi x[k] + Gamma q[k]        q[k] = -K_pd T_ref theta[k]        theta[k] = c x[k]

where Phi = exp(A (T_ref - tau_p)) exp(A tau_p) and Gamma is the state at the next edge
left by a unit charge spread over the pulse. The open loop is

    L(z) = K_pd T_ref c (z I - Phi)^-1 Gamma

that is, the phase error at one edge made by the correction of the error at the edge
before. bw_mhz is the first frequency below f_ref / 2 where |L(exp(j 2 pi f T_ref))| = 1,
and pm_deg is 180 deg plus the phase of L there. The closed loop's poles are the
eigenvalues of Phi - K_pd T_ref Gamma c. A loop whose gain stays above one up to f_ref / 2
has no crossing, and the bench then fails at that ratio.

The log gives the continuous form beside it for comparison:

    G(s) = K_pd Z(s) 2 pi K_vco / s exp(-s / (2 f_ref))
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

There is no 1/N because the sampler compares the oscillator itself with the reference. The
half-period delay is the lag of a zero-order hold, a pulse that fills the period. The
pump's pulse lasts 210-400 ps, so G overstates the lag by about 360 f_c (T_ref - tau_p) / 2
degrees, which is 6.7 deg at 10 MHz and 30 deg at 45 MHz. In the 8-20 MHz window the two
forms agree within a few degrees, and at the crossovers of 33-71 MHz that the corners show
today they part by 15-28 deg (doc/notes/model-loop-conditions.md). The plan's hand case
(K_pd 4 uA/rad, K_vco 2 GHz/V, R1 1.3 kOhm, C1 50 pF, C2 2.5 pF, a 300 ps pulse) gives
these figures (tests/test_linear.py):

| case | sampled f_c, margin | continuous f_c, margin |
|---|---|---|
| hand case | 10.1 MHz, 63.6 deg | 10.0 MHz, 58.0 deg |
| a quarter of its pump | 3.14 MHz, 48.2 deg | 3.14 MHz, 46.3 deg |
| four times its pump | 34.9 MHz, 45.9 deg | 33.3 MHz, 28.8 deg |
| a pulse as long as the period | 9.99 MHz, 58.1 deg | 10.0 MHz, 58.0 deg |

Note that the largest pole is nearly always the real one near exp(-T_ref / (R1 C1)),
the integral path's settling (0.91 in the hand case, 0.90-0.96 at the corners), so
pole_magnitude reads that. The ringing comes from the other two poles, a complex pair,
and the log lists every pole. `linear.step_response` steps the same matrices. Its
response obeys the poles' characteristic polynomial and decays by the largest pole
each cycle, and it is a cross-check of the edge-by-edge model for small steps
(tests/test_loop.py).

### Hold range and gain per cycle

The hold range is the largest frequency error that the pump's saturated pulse holds
through R1:

    df_hold = Q_sat R1 K_vco f_ref

Q_sat is the pump's charge in one pulse with the held value on its plateau (the sampling
edge early) or on its floor (late), less the charge at the lock point, read at the lock
VCTRL. The plateau and the floor are the held value's extremes within a quarter period of
the locking crossing. The two signs differ, and the bench takes the smaller and names its
side in the log. K_vco is the local slope at the lock VCTRL, as in the gains above.

The gain per cycle is

    a = Q' R1 K_vco T_out C1 / (C1 + C2)        Q' = K_pd T_ref 2 pi f_out

where Q' is the pulse's charge per unit of phase error in time, printed in fC/ps. For
small a this equals 2 pi f_c T_ref of the continuous loop (0.249 in the hand case, which
crosses at 10 MHz), and the 8-20 MHz window needs a = 0.2-0.5. gain_spread is the largest
a over the smallest across the ratios at the corner. Because a follows K_vco, which
changes 2-3x across the lock window within a band, the spread depends on where the search
leaves VCTRL in each band.

### Frequency error at hand-over

In each cold start the bench reads the oscillator's mean frequency error f - N f_ref over
the last reference period before SSEN rises, and the same before DZW widens
(`cosim.handover`, from the harness's records). This is the FLL's residual that the
sampler loop must take up. Where a control rises more than once, the largest error
counts. handover_mhz is the largest magnitude over every ratio and both controls, and a
cold start that never raises SSEN or DZW leaves it out (the log names the ratio). The
model carries no sampler kick on the ring, so the figure holds the FLL's part only. Today
the sequencer raises SSEN and DZW on the same edge, so the two readings are equal.

## Model bench

`python3 -m autssp.bench model` measures the blocks, runs a cold start for each ratio with
the logic in Icarus, and then computes the linearised loop for every ratio at the band
that the search picked. It prints:

| figure | meaning |
|---|---|
| bw_mhz | unity-gain frequency of the sampled loop L, one for each N of 16..31 |
| pm_deg | phase margin of L, one for each N |
| pole_magnitude | \|z\| of the closed loop's largest pole, one for each N |
| df_hold_mhz | hold range from the smaller sign of Q_sat, one for each N |
| loop_gain_per_cycle | a, one for each N |
| gain_spread | largest a over smallest, over N |
| handover_mhz | largest \|f - N f_ref\| before SSEN rises or DZW widens, over N |
| lock_us | cold start of each ratio, from reset to LOCK, one for each N |
| locked_n | ratios whose cold start reaches LOCK and holds it, with no calibration failure and VCTRL within 0.20-0.50 V at the end |

bw_mhz and pm_deg feed the loop_bandwidth and phase_margin rows. pole_magnitude,
df_hold_mhz, loop_gain_per_cycle, gain_spread and handover_mhz are figures of the project's
own, with no row. The log names every ratio with its band, VCTRL, gains, the sampled
and the continuous figures, the poles, Q', the saturated charge of both signs and the
hand-over errors, and it gives the ratios with the smallest and largest bandwidth, the
spread of a and the smallest hold range against the largest hand-over error. A failed
block run or cold start, and a ratio whose band gives no lock point or whose sampled loop
has no crossing, make the bench exit non-zero, because a ratio left out of bw_mhz or
pm_deg would go unjudged. A cold start that never locks, at any ratio, leaves lock_us out
wholly, and its row then fails as not measured, because the worst lock time is unknown.

## Step error

The loop bench compares the model with the transistors on the response to a reference
phase step. Its closed loop on transistors starts from the preset that runs the open-loop
ring at 7.75 GHz, with the first sampling edge placed 20 ps after the oscillator's falling
crossing (doc/notes/loop-reference-placement.md), and gives the phase error at each
reference edge. While that runs, the bench makes the model's block runs at the same corner
in its own folder (`autssp.blocks.measure` over the lock band and its two neighbours, in a
child process whose CPU time is printed apart). The model then starts in the same band at
its own lock VCTRL (`phase_step(..., vctrl=None, ...)`), with the transistors' first phase
error and no frequency error. The step is that first error less the transistors' mean over
their locked window, which is the 20 ps placement less the static phase error. The step
error is

    step_error_pct = 100 max over k = 0..39 of |pe_model[k] - pe_transistor[k]| / |step|

taken over the first 40 reference cycles (`measure.step_error_pct`). A 20 ps step whose
two trajectories differ by at most 3 ps reads 15%. A difference in the static phase
error counts in full, because it shows in every cycle. The bench prints both trajectories
in its log, with the held VSAM of the same cycles, and step_ps with the figure.

The step error is dominated by the large early cycles, so the bench also judges the tail,
where the loop is small-signal and its gain and damping show:

    tail_error_pct = 100 max over k = 6..39 of |(pe_model[k] - m_model) - (pe_transistor[k] - m_transistor)| / max over k = 6..39 of |pe_transistor[k] - m_transistor|

where each m is that trajectory's own mean over cycles 24-39 (`measure.tail_error_pct`).
A model that settles at once reads 100%, and one that rings in opposite phase 200%.

The two trajectories are not quite the same quantity. The bench reads the transistors'
phase error against SMP's crossing as the sampling edge leaves it, and the edge's kick
pulls that crossing towards itself (doc/notes/blocks-sampler-kick.md). The model's is the
ring's own offset, against the crossing that no sample touched, as the block runs read it.
Near the lock the reading shrinks the ring's excursions to between a third (fast) and 0.85
(slow) of their size and takes 0.8-1.6 ps off the static error, and the model does not
model it (doc/notes/model-tail.md). The bench therefore also prints the transistors' offsets
against the crossing extrapolated from the three before it, with the tail figure of the
model against those, in its log only.

Note that the transistors' preset is exact only for the open-loop ring. In the closed loop
the ring has run up to a few MHz off that tuning at the same VCTRL
(doc/notes/loop-step-pull-in.md), and the figure counts that offset as the loop does. When
the transistors keep fewer than 32 locked cycles, their mean over the last 32 is not a lock
value. The bench then says so in its log, and the figure shows only that the two responses
part.

## What the model leaves out

- Device noise. The phase_noise argument only spreads the sampling instant, for the
  logic's tests. The jitter estimate is a separate analysis.
- The supply, the bias start-up and the precharge as circuits. They enter as t_bias,
  t_precharge and VMID.
- The held value's dependence on anything but the offset and the frequency. Kickback,
  pedestal and droop are in the measured curve only as far as its run contains them.
- Reference ripple on VCTRL within a period beyond the rectangular pump pulse, so the
  model gives no spur.
- The PFD's and dead-zone pump's own edges. The pump switches fully on and off, and the
  ring's waveform is assumed to have 50% duty away from the measured falling edge.
- Frequencies outside the measured VCTRL range, which are held at the table's end values.
