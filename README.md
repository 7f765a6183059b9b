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
loss on a replica of the enabled path, see docs/notes/pump-slow-top-end.md).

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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make run` | the closed loop on transistors at the typical corner, N = 31, 7.75 GHz (`signoff sim signoff/autssp.toml loop --corner tt`), printing its figures; about half an hour |
| `make check` | the tests (pytest), then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make bench B=osc C=slow` | one bench at one corner, while designing |
| `make behav` | the closed loop on the behavioural fixtures (benches/behav/), a few minutes |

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
| spice/ | one subcircuit a file: refbuf, vco, sampler, sscp, sscpcomp, bias, lpf, div23, pfd, dzpump, outbuf, dcc (leaf cells); mmd.sp and autssp_core.sp (parents) |
| benches/ | plain ngspice decks of the benches (osc, div, pump, loop); benches/behav/ the behavioural fixtures and their closed loop |
| autssp/ | sim.py (ngspice runs), measure.py (readers: crossings, duty, spur, mismatch, cycle count, locked window; the mismatch sampler), bench.py and bench_*.py (the command benches) |
| signoff/ | autssp.toml (configuration), autssp.limits.toml (the locked limits), pending (what is open) |
| tests/ | pytest cases of the readers (tests/cases/ inputs written here), tests/faults/ planted faults |
| docs/ | review.md (review findings and their coverage), ports.md (port changes), notes/ (each design failure met, its cause and fix) |

## What is not built yet

signoff/pending lists it, row by row: the SystemVerilog logic and its flow, the loop model
(jitter, cold lock, every ratio, bandwidth, phase margin, agreement with the transistors),
the corrector's own bench, the wire-load doubling study, the datasheet and three of the
four planted faults.
