# autssp: sub-sampling PLL with duty-cycle corrector, ASAP7 LVT, 0.7 V

autssp makes the forwarded clock of a die-to-die link: a 250 MHz reference in, a 4.0 to
7.75 GHz clock out (integer N = 16..31), duty-corrected, driving the lane's clock driver.
It is a sub-sampling PLL: the reference samples the oscillator's own waveform, so the
divider is out of the locked loop and the pump's noise is not multiplied by N squared. A
frequency-locked helper (PFD, 4 x TSPC 2/3 divider, dead-zone pump) brings the oscillator
to the right harmonic and then idles behind a wide dead zone. The sampler's pump is
compensated: branches driven from the control voltage add current to the up or the down
path as that path loses it at the ends of the control range, so the two stay matched over
0.20-0.50 V (technique after M. Barpour, K. Rajabpour Moghadam, P. Mohamadi Khalilabad,
"A fully integrated fractional-N frequency synthesizer in 180 nm CMOS technology for the
ISM frequency band", title in translation, sections 3-4; here the up branch measures the
loss on a replica of the enabled path, see doc/notes/pump-slow-top-end.md).

It is a pre-layout design on the ASAP7 predictive kit (LVT FinFETs), 0.7 V +-5%,
-40 to 125 C, low power first. Every analog block is hand-written transistors in spice/.

```
 REF_IN --1k--> refbuf --CKS/CKSB--> sampler --VSAM--> sscp + sscpcomp --+
                  |  \--PULSE (gated by SSEN)--------------^            |
                  |   \--REFD----------+                                v
                  |                    v                 VCTRL <--- lpf (R1, C1, C2; HOLD: precharge to VMID)
                  |        DIV-----> pfd --UP/DN--> dzpump ---^          |
                  |         ^                     (DZW, FLLACT, FLLCLR)  v
 bias: NB, PB, VREF, VMID   mmd (4 x div23) <--DVI-- vco (3-stage ring, 6-bit band bank)
                                                             |--SMP--> sampler
                                                             |--OBI--> outbuf --CLK_OUT--> load
                                                   dcc <-----+ (senses CLK_OUT, trims outbuf)
```

## Results

Figures printed by the benches in `signoff run signoff/autssp.toml` in CI (`bash .ci/run`
with an empty HOME on a clean clone of commit 071358b: 42 minutes on 8 cores and 195
CPU-minutes, over the 150 that CI may take (doc/notes/ci-cpu-budget.md); SIGNOFF OPEN, 28 of
37 spec items met, four faults caught), read from each bench's log. The transistor figures are from the **schematic**
(pre-layout; ideal R and C with the corner's spread, estimated wire loads). The model
figures are from the **model** fitted to that run's block runs on the schematic at the same
corner. No figure comes from an extracted layout. signoff's own table judges the rows;
signoff/pending lists what is open.

| figure | source | unit | limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| lowest frequency, any band, VCTRL 0.2-0.5 V | schematic | GHz | at most 4 | 2.216 | 1.334 | 3.818 |
| highest frequency, any band | schematic | GHz | at least 7.75 (8.14 at slow, a row of our own) | 13.43 | 8.688 | 20.30 |
| least band overlap | schematic | band | at least 0.25 | 0.566 | 0.479 | 0.622 |
| divider headroom (1.3: the sweep's top point still divides) | schematic | x | at least 1.1 | 1.3 | 1.3 | 1.3 |
| pump mismatch, worst of 16 seeds, compensated | schematic | % | at most 3 | 1.707 | 2.544 | 1.760 |
| same pump without its compensator (stretch, shown against it) | schematic | % | - | 7.549 | 19.01 | 6.998 |
| compensated, no mismatch (stretch) | schematic | % | - | 0.559 | 1.619 | 0.287 |
| pulsed up against down charge, one path at a time (a row of our own) | schematic | % | at most 25 | 14.62 | 17.64 | 7.68 |
| locked reference cycles of 41 (lock_typical at tt, lock_every_corner) | schematic | cycles | at least 32 | 35 | 38 | 36 |
| static phase error | schematic | ps | at most 2 | 2.086 | 3.088 | 1.613 |
| reference spur (bound at slow) | schematic | dBc | at most -35 | -61.35 | -59.30 | -58.16 |
| supply power, core, buffer, corrector and load (bound at tt) | schematic | mW | at most 12 | 0.518 | 0.429 | 0.670 |
| control voltage at lock (band code 15, 2, 37) | schematic | V | - | 0.320 | 0.342 | 0.361 |
| the core's secant gain, open-loop passes (printed, no row) | schematic | GHz/V | - | 5.36 | 3.10 | 5.77 |
| model against transistors on the 20 ps step, first 40 cycles | model and schematic | % | at most 20 | 5.77 | 8.95 | 7.17 |
| model's tail against the transistors', cycles 6-39 (a row of our own) | model and schematic | % | at most 50 | 97.5 | 26.3 | 491 |
| unity-gain frequency of the linearised loop, N = 16..31 | model | MHz | at most 25 | 48.5-74.4 | 36.4-50.9 | 30.9-58.7 |
| phase margin of the linearised loop, N = 16..31 | model | deg | at least 45 | -20.8 to 8.8 | -2.5 to 16.6 | 6.4 to 38.9 |
| cold start to LOCK, slowest of the 16 ratios, band search included (bound at slow) | model | us | at most 3 | 2.95 | 2.69 | 3.20 |
| ratios that lock from cold | model | ratios | at least 16 | 16 | 16 | 16 |
| jitter 1-125 MHz at 7.75 GHz, estimate from device noise and sensitivities (BSIM-CMG default noise parameters) | model | ps | at most 5 | 0.573 | 0.933 | 0.374 |
| start-up: bias settled plus filter precharged (a row of our own) | schematic | ns | at most 300 | 191.9 | 212.8 | 197.8 |
| precharge of VCTRL and VC1 to 1% of VMID (a row of our own) | schematic | ns | at most 100 | 24.7 | 40.7 | 14.2 |
| vmidbuf's output resistance (a row of our own) | schematic | Ohm | at most 300 | 89 | 100 | 130 |
| precharge switches' leakage into the filter, HOLD low (a row of our own) | schematic | nA | at most 5 | 0.50 | 1.91 | 0.68 |
| vwin's offset sigma, 16 seeds, VLO / VHI (a row of our own) | schematic | mV | at most 5 | 4.37 / 3.62 | 4.57 / 3.60 | 4.26 / 3.83 |
| lockdet's offset sigma, 16 seeds (a row of our own) | schematic | mV | at most 10 | 4.05 | 4.96 | 3.63 |
| vwin's leakage into VCTRL, WINEN high / low (a row of our own, bound at slow) | schematic | pA | at most 1000 | 24 / 51 | 51 / 97 | 12 / 29 |
| lockdet's kick on the held VSAM (a row of our own) | schematic | mV | at most 1 | 0.112 | 0.095 | 0.165 |
| vwin misreads two cycles after WINEN rises (a row of our own) | schematic | reads | at most 0 | 0 | 0 | 0 |
| logic bench: cases run, misses, outputs unknown after reset | model and RTL | cases | at least 6, 0, 0 | 33, 2, 0 | | |

The phase figures of the loop bench come from steps well under a picosecond at the
reference buffer's edges (doc/notes/loop-step-halving.md). CI runs the closed loop with the
logic's controls as bench levels. The logic in that loop through d_cosim runs as
`make loop-logic`, and its run at every corner on commit 0436ef1 is in
doc/notes/loop-logic.md. The linearised loop crosses over far above the specification's
25 MHz because the sampled edge is about six times steeper than the plan assumed
(doc/notes/loop-bandwidth-measured.md), and three redesigns of the loop's gain were rejected
(doc/notes/loop-bandwidth-redesign.md). The crossed corners are in doc/crossings.md. The
jitter estimate is described in doc/noise.md.

## Commands

| command | what it does |
|---|---|
| `make run` | the closed loop on transistors at the typical corner, N = 31, 7.75 GHz (`signoff sim signoff/autssp.toml loop --corner tt`), printing its figures; 30 to 40 CPU-minutes |
| `make model` | the model bench at the typical corner: block runs, then the linearised loop (bw_mhz, pm_deg at every N) and the cold starts with the logic in Icarus (lock_us, locked_n) |
| `make logic` | the logic's testbench: cocotb cases in Icarus around the model, and the reset test; about 1.7 CPU-minutes |
| `make false-lol` | the false loss-of-lock rate of the VSOK rule from long seeded model runs at 2, 3 and 4.5 ps rms (outside CI, about 30 CPU-minutes) |
| `make loop-steps C=tt` | the loop bench twice at one corner, the second with half the time step at the reference buffer's edges, and how far spe_ps and locked_cycles moved (doc/notes/loop-step-halving.md) |
| `make loop-logic C=tt` | the loop bench at one corner with the logic (rtl/) in Icarus in its closed loop through d_cosim, printing the logic's lock count, VSOK, FLLACT and DIV count figures besides the loop's own (doc/notes/loop-logic.md) |
| `make check` | the tests (pytest), then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make bench B=osc C=slow` | one bench at one corner, while designing |
| `make behav` | the closed loop on the behavioural fixtures (benches/behav/), a few minutes |
| `make flow` | the logic through the kit's stock OpenROAD flow (flow/run.sh: ASAP7 LVT cells, slow and fast corners, 5% derate), printing violations, setup and hold slack, area and power; about 20 CPU-minutes on two cores |
| `make duty-plot` | the corrector's bench (dcc) at slow and fast, then doc/plots/duty.png from those runs |
| `make wireload` | every bench at tt, slow and fast with every wire load doubled (signoff/wireload.toml, outside CI, about 190 CPU-minutes), then doc/wireload.md; `make wireload BENCHES=dcc` reruns one bench; `make wireload-1x COMMIT=C` takes the 1x figures from CI's report in build/signoff/autssp |
| `make datasheet WHAT="..."` | doc/datasheet.md's row and area tables from a whole signoff run (build/signoff/autssp), WHAT naming that run |
| `make crossings` | each block's shortest bench (osc, div, pump, det, startup and the model bench) once at each crossed corner of signoff/crossings.toml, outside CI, then doc/crossings.md with signoff's verdicts; `make crossings BENCHES="osc startup"` reruns those benches and keeps the others' records, `make crossings-doc` writes the document from the records alone |

`.ci/run` installs what the project uses and calls `make check`.

### signoff

The project needs the sign-off command `signoff` (installed on this kind of machine, with
ngspice 45 and the ASAP7 kit under `PDK_ROOT`). It is the project's sign-off: it runs the
benches at the typical, slow and fast corners, holds every figure to the specification's
locked limits (signoff/autssp.limits.toml, a copy of the locked file) and plants the
project's faults. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason;
it is what this landing gives.

## Layout of the project

| folder | content |
|---|---|
| spice/ | one subcircuit a file: refbuf, vco, sampler, sscp, sscpcomp, bias, vmidbuf, lpf, div23, pfd, dzpump, outbuf, dcc, vwin, lockdet (leaf cells); mmd.sp and autssp_core.sp (parents) |
| rtl/ | the control logic in SystemVerilog, one module a file (doc/logic.md: ports, registers, sequence) |
| flow/ | the logic's stock OpenROAD flow: run.sh, config.mk, the SDC and two hooks |
| benches/ | plain ngspice decks of the benches (osc, div, pump, loop, startup, dcc); benches/behav/ the behavioural fixtures and their closed loop; benches/logic/ the cocotb testbench of the logic and its model parameters (model_tt.json, generated by autssp/blocks.py) |
| autssp/ | sim.py (ngspice runs), measure.py (readers: crossings, duty, spur, mismatch, cycle count, locked window, step error; the mismatch sampler), blocks.py (block runs that fit the model), loop.py (the edge-by-edge model), linear.py (the linearised loop), cosim.py (the logic in Icarus around the model), bench.py and bench_*.py (the command benches), study.py with crossings.py and wireload.py (the runs and documents of `make crossings` and `make wireload`), datasheet.py, area.py, power_blocks.py and plots.py (the datasheet's tables, power split and plots) |
| signoff/ | autssp.toml (configuration), autssp.limits.toml (the locked limits), crossings.toml and wireload.toml (the crossed corners and the doubled wire loads, for `make crossings` and `make wireload` alone), pending (what is open) |
| tests/ | pytest cases of the readers (tests/cases/ inputs written here), tests/faults/ planted faults |
| doc/ | datasheet.md (what a chip team reads first), design.md (the blocks), dcc.md (the corrector), testbenches.md, design_review.rst (review findings, their fixes and coverage), logic.md, model.md, noise.md, ports.md (port changes), crossings.md and wireload.md (generated from their records in crossings/ and wireload/), plots/ (the datasheet's PNGs and their scripts), notes/ (each design failure met, its cause and fix) |

## What stays open

Every part of the specification is built. signoff/pending lists every row that is unmet,
with its figure and its recorded attempts, and the project's own open items. The static
phase error at slow and tt, the loop's bandwidth and phase margin, and the model's tail at
tt and fast wait for the loop's redesign (doc/notes/loop-bandwidth-redesign.md), as do the
fourth review's faults (doc/design_review.rst). CI takes more CPU time than its budget
(doc/notes/ci-cpu-budget.md). The logic runs in the transistor loop only outside CI
(`make loop-logic`), for that budget. With every wire load doubled the slow corner's top band
loses its headroom (doc/wireload.md). The crossed corners found four misses
(doc/crossings.md).
