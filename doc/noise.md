# Jitter estimate

The model bench estimates the output's rms jitter at N = 31 (7.75 GHz), integrated from 1 to
125 MHz, and prints it as jitter_ps with one line for each source. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the figure is an estimate from
simulated sensitivities and device noise. The kit's model cards have no noise section, so
every device uses BSIM-CMG's default noise parameters, and the estimate is only as good as
those defaults. The code is autssp/noise.py, and the bench runs it after the cold starts,
on the block runs of its own corner.

## The ring

The ring's sensitivity comes from one transient of the loaded ring at the lock band and
VCTRL that the bench has just measured, with the loads of the oscillator runs (sampler,
first divider cell, output buffer and the lane's inverters). The run uses trap at 200 steps
a cycle. After 7 cycles of settling, 40 small charge kicks are injected, one every two
cycles and a twenty-fourth of a cycle: 24 into n1 (0.2 fC, about 2% of the node's swing
charge), 8 into the header rail VP and 8 into the footer rail VN (0.1 fC each). Because each
slot is a little longer than two cycles, the kicks walk through the cycle on their own,
and we never need to know where the ring starts. The signs alternate, so the phase stays
near its start and the even-order part of each kick's error cancels.

The phase step of each kick is read from the crossings of n1, n2 and n3, both edges, by one
least-squares fit on the period measured before the first kick: every crossing train has its own offset, all share one period, and each
kick adds a step to every crossing after it. Crossings within a cycle of a kick are left
out, so the amplitude has settled. A step divided by its charge is the ISF at that kick's
phase, in rad/C (a positive value is a phase lead). n2 and n3 take n1's function shifted
by their own measured delay, and VP and VN repeat every third of a cycle, since every stage
draws on them once in each third.

Device noise comes from .noise at 32 bias points of the cycle before the first kick. Every
transistor of the ring, its header and its footer is copied into one deck at each bias
point, held at its four terminal voltages by ideal sources, and the deck's output is the sum
of all drain currents, so that ngspice's contribution of each copy is that copy's own
drain-current noise. Each device's noise acts through the ISF of its drain less that of its
source. With k(x) that difference and S(x, f) the device's current noise at phase x, the
ring's free-running phase noise (single-sided, rad²/Hz) is

    S_ring(f) = sum over devices of [ mean(k² S_w) + (mean(k sqrt(S_fl(f))))² ] / (2 pi f)²

where S_w is the white level (read at the oscillator's frequency) and S_fl the rest. The
first term is the thermal noise that every harmonic of the ISF folds to the carrier; the
second is flicker, which only the ISF's mean, weighted by the noise's own cycle, converts.

## The other sources

| source | where it enters | how its noise is found |
|---|---|---|
| SMP buffer | sampler input, as phase | .noise at 8 points of each stage's ramp |
| output buffer | the output, outside the loop | as the SMP buffer, OBI to CLK_OUT |
| sampler kT/C | sampler input, as phase | VSAM's noise in track, integrated to 100 THz, over K_sam |
| pump and bias | VCTRL, while the pulse is on | .noise of the pump's output current at the lock point |
| R1 | in series with C1 | 4kTR1 at the corner's temperature and spread |

A buffer stage moves its edge by the noise charge collected over its ramp divided by the
current that drives the node at its crossing. We take that current from the same copies
at the crossing's bias, and the ramp from where the node leaves its rail to its crossing.
This is a simpler model than the ring's, and it is good enough because both buffers add
under 2% of the total variance at slow. The refbuf and the reference's own source are not in the
estimate, and neither are the idle dead-zone pump and the filter's off switches.

The pump runs only for tau_p each reference period, so each pulse delivers the current
noise's integral over tau_p. That charge reads exactly like the correction charge of a phase
error of q / (K_pd T_ref) at the sampler, and the folding of every reference harmonic
through the pulse's sinc is summed out to 100 GHz.

## The loop

Each source is shaped by the linearised loop of autssp/linear.py at N = 31, taken as the
sampled system it is: at each reference edge the sampler reads the phase error and the
pump delivers -K_pd T_ref times it as a pulse of tau_p, while C2, C1 and the oscillator's
phase move between edges exactly (a matrix exponential). That gives the sampled loop gain
L(z) with all its aliases, the closed-loop poles, and, with the continuous correction
G_c(f) = K_pd Z(s) 2 pi K_vco / s P(f), the output spectrum:

    ring, R1:            S(f) |1 - Q(f)|² + sum over k ≠ 0 of S(f - k f_ref) |Q(f)|²
    sampler-side phase:  (2 sigma² / f_ref + sum over k of S(f - k f_ref)) |Q(f)|²
    Q(f) = G_c(f) / (1 + L(f))

The sum over k is the sampler folding the disturbance near each reference harmonic into
its samples. Near 125 MHz, where the band ends at half the reference, the folded terms are
as large as the direct ones.

The loop crosses over far above 25 MHz with little phase margin, so the closed loop peaks,
and the estimate keeps that peak. The bench prints the largest |1/(1+L)| and |Q| in the
band and where they are. When a closed-loop pole lies outside the unit circle,
the small-signal noise transfer does not exist. The bench then prints the sources alone and
the poles, and leaves jitter_ps out, so the row reads as not measured.

## Results

The sampled loop at N = 31 is stable at every corner, and the model bench prints a jitter
estimate at each. In CI on commit 32adef7 (model bench on the schematic's block runs):

| corner | loop at N = 31 (linear.py) | closed-loop poles, |z| | peak of the sampled transfer | jitter_ps |
|---|---|---|---|---|
| tt | 48.5 MHz, 8.9 deg | 0.938, 0.562, 0.562 | 3.9 dB at 55 MHz | 0.573 |
| slow | 39.0 MHz, 13.1 deg | 0.955, 0.662, 0.662 | 4.0 dB at 41 MHz | 0.934 |
| fast | 51.3 MHz, 14.9 deg | 0.910, 0.422, 0.422 | 2.7 dB at 63 MHz | 0.374 |

The ring's thermal noise is nearly the whole figure at every corner (0.565, 0.924 and 0.365
ps). The loop crosses over far above 25 MHz, so these estimates will move with the loop's
redesign.

A model bench run at slow on the design of commit 425e8ac (schematic block runs, the
plan's pump and filter, the model's gain before its correction in
doc/notes/model-loop-gain.md) splits its 0.904 ps by source as follows. Its loop crossed
over at 36.3 MHz with 16.9 deg, and its spectra are in doc/plots/phase_noise.png, made by
doc/plots/phase_noise.py from that run's noise.json.

| source | jitter, 1 to 125 MHz |
|---|---|
| ring, thermal | 0.895 ps |
| ring, flicker | 0.073 ps |
| SMP buffer | 0.074 ps |
| output buffer | 0.050 ps |
| sampler kT/C | 0.014 ps |
| pump and bias | 0.020 ps |
| R1 | 0.042 ps |
| total | 0.904 ps |

In the runs on that design the ring's free-running noise at 1 and 10 MHz is -78.2 and
-99.0 dBc/Hz at slow, -80.8 and -101.9 dBc/Hz at tt, and -83.4 and -104.9 dBc/Hz at fast.
The ring dominates because the loop crosses over at 36 MHz, so most of the band lies where
the ring runs free, and the closed loop's peak near 45 MHz adds to it. The sampler's own
noise, 0.77 mV rms on the held value (about 9 fF in all), is small at the sampler's gain,
as a sub-sampling loop intends. The tt and slow runs of that design predate the device
copies' abstol (doc/notes/noise-replica-op-fast.md) and the fit's own period
(doc/notes/noise-isf-cycle-slip.md), neither of which they needed.

The estimate adds 67 s of CPU to the model bench at tt and 58 s at slow (`python3 -m
autssp.noise` on each corner's parameters of that design), nearly all of it in the kicked
ring's run.

## Checks of the method

The ring's spectrum was run again with half the time step (400 steps a cycle) and with
twice the kick charge, from the parameters of the tt model bench (schematic) through
`python3 -m autssp.noise`. Neither moves it by more than 0.1 dB, about 1% in jitter:

| offset | 200 steps, 0.2 fC | 400 steps | 0.4 fC kicks |
|---|---|---|---|
| 100 kHz | -55.83 dBc/Hz | -55.84 dBc/Hz | -55.82 dBc/Hz |
| 1 MHz | -80.83 dBc/Hz | -80.83 dBc/Hz | -80.88 dBc/Hz |
| 10 MHz | -101.88 dBc/Hz | -101.88 dBc/Hz | -101.97 dBc/Hz |
| 100 MHz | -122.00 dBc/Hz | -122.00 dBc/Hz | -122.09 dBc/Hz |

With twice the charge the rms of n1's ISF moved by 0.2%. The rails' rms moved by 10 to 15%,
since 0.2 fC is a large kick on their small capacitance, but their mean, which sets what
their devices' flicker noise does, moved by 0.2%. The fit of the crossings leaves 6.5 fs
rms in every run.

tests/test_noise.py checks the ISF read from an ideal three-node ring whose phase steps by
a known function at each kick (with half and twice the charge, with the sign turned, and
with a period guess 2% off),
the sampled loop gain against the sum of the continuous correction over 8001 aliases, the
closed-loop step against linear.step_response, the pump's white noise against its charge
variance, a white source through the known transfer inside and outside the loop, and the
readers on garbled input.
