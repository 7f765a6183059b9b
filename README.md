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
with an empty HOME on a clean clone of commit ade1ad9: 48 min 23 s on 8 cores and 221.8
CPU-minutes, over the 150 that CI may take; SIGNOFF OPEN, every unmet row in
signoff/pending; five faults caught). CI on commit ee5a8a3 gave the same loop figures and
took 35 min 55 s and 193.5 CPU-minutes; its model bench reads bandwidth and margin from
the sampled loop (signoff/pending). Transistor figures are from the **schematic**
(pre-layout, ideal R and C at the corner's spread, estimated wire loads), model figures
from the **model** fitted to that run's block runs. No figure comes from an extracted
layout. doc/datasheet.md gives every row with its limit, margin, source and run, the power
by block, the area and the plots; signoff/pending lists what is open.

| figure | unit | tt | slow | fast |
|---|---|---|---|---|
| lowest frequency, any band | GHz | 2.216 | 1.334 | 3.818 |
| highest frequency, any band | GHz | 13.43 | 8.688 | 20.3 |
| least band overlap | band | 0.5656 | 0.4787 | 0.622 |
| pump mismatch, worst of 16 seeds | % | 1.707 | 2.544 | 1.76 |
| locked reference cycles of 41 | cycles | 37 | 38 | 37 |
| static phase error | ps | 2.09 | 3.024 | 1.601 |
| reference spur | dBc |  | -61.2 |  |
| supply power in lock | mW | 0.524 |  |  |
| model against transistors, 20 ps step | % | 4.02 | 10.23 | 11.12 |
| model's tail (own row) | % | 113.2 | 37.74 | 816 |
| unity-gain frequency, N = 16..31 | MHz | 48.55 to 74.72 | 36.44 to 50.97 | 31.56 to 59.86 |
| phase margin, N = 16..31 | deg | -21.14 to 8.799 | -2.52 to 16.62 | 5.095 to 38.11 |
| cold start to LOCK, slowest ratio | us |  | 2.7 |  |
| jitter 1-125 MHz, estimate | ps | 0.5725 | 0.9326 | 0.3739 |
| corrected duty, 16 seeds, 45% and 55% sources | % |  | 49.91 to 51.56 | 49.21 to 50.51 |
| flow violations |  | 0 |  |  |
| flow setup slack | ns | 0.3233 |  |  |
| flow hold slack | ns | 0.008132 |  |  |
| logic bench misses | cases | 2 |  |  |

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
| `make model` | the model bench at the typical corner: block runs, the cold starts with the logic in Icarus (lock_us, locked_n, handover_mhz), then the loop sampled once a cycle (bw_mhz, pm_deg, pole_magnitude, df_hold_mhz and loop_gain_per_cycle at every N, gain_spread) |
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
fourth review's faults R27-R35 (doc/design_review.rst). CI takes more CPU time than its budget
(doc/notes/ci-cpu-budget.md). The logic runs in the transistor loop only outside CI
(`make loop-logic`), for that budget. With every wire load doubled the slow corner's top band
loses its headroom (doc/wireload.md). The crossed corners found four misses
(doc/crossings.md).
