# autssp datasheet

autssp is a sub-sampling PLL with a duty-cycle corrector that makes the forwarded clock of
a die-to-die link. It takes a 250 MHz reference and gives 4.0 to 7.75 GHz (integer
N = 16..31) to the lane's clock driver, on ASAP7 LVT FinFETs at 0.7 V +-5% over -40 to
125 C, with low power as its first goal. The reference samples the oscillator's own
waveform, so the divider is outside the locked loop and the pump's noise is not multiplied
by N squared. A frequency-locked helper (PFD, a chain of four 2/3 dividers, a dead-zone
pump) brings the oscillator to the right harmonic and then idles behind a wide dead zone.
A control block in SystemVerilog (autssp_logic) runs the start-up, the band search and the
lock detection from the buffered reference.

The design is pre-layout. Every analog block is a hand-written transistor subcircuit in
spice/, and every figure below comes from ngspice on those schematics or from the loop
model fitted to them. None comes from an extracted layout.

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

vwin (on VCTRL) and lockdet (on the held VSAM) sit in the core too and report to the
logic, strobed by REFD.

## Ports

### Analog core (autssp_core, spice/autssp_core.sp)

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 0.7 V +-5%, ground |
| REF_IN | in | 250 MHz reference; the benches drive it from 1 kOhm with 5 fF of route |
| CLK_OUT | out | output clock; the benches load it with 3 fF of route, an INVx3 and an INVx8 with 10 fF |
| B0..B5 | in | band code, 0 fastest, 63 slowest |
| P0..P3 | in | divide ratio N = 16 + 8 P3 + 4 P2 + 2 P1 + P0 |
| HOLD, HOLDB | in | precharge VCTRL and the R1-C1 node to VMID; HOLDB is the complement |
| FLLEN | in | enable of the frequency-locked helper |
| DZW | in | wide dead zone of the helper's pump |
| SSEN | in | sampler pump enable (refbuf gates PULSE with it) |
| FLLCLR | in | clears FLLACT |
| DCCEN | in | duty-cycle corrector enable |
| WINEN | in | powers vwin's comparators |
| FLLACT | out | set-dominant latch: the helper's pump fired since the last clear |
| REFD | out | buffered reference, the logic's clock |
| DIV | out | divided oscillator |
| VLO, VHI | out | VCTRL below vwin's low or above its high threshold; low while WINEN is low |
| VSOK | out | the held VSAM inside lockdet's window |

### Control logic (autssp_logic, rtl/)

| port | dir | width | meaning |
|---|---|---|---|
| RST_N | in | 1 | reset, active low, released through a synchroniser in each clock domain |
| REFD | in | 1 | clock, from the core |
| DIV | in | 1 | from the core; clocks the Gray counter and the reference watchdog |
| FLLACT, VLO, VHI, VSOK | in | 1 each | from the core |
| REG_ADDR, REG_WDATA, REG_WE | in | 3, 8, 1 | register port, sampled on REFD's rising edge |
| BAND | out | 6 | to B0..B5 |
| P | out | 4 | to P0..P3 (N = 16 + P) |
| HOLD, FLLEN, DZW, SSEN, WINEN, FLLCLR, DCCEN | out | 1 each | to the core's inputs of the same names |
| LOCK | out | 1 | locked, and no reference loss since the last clear |
| LOL | out | 1 | sticky: loss of lock or reference loss seen |
| REG_RDATA | out | 8 | read data, valid one REFD cycle after REG_ADDR |

Every output leaves a flop with an asynchronous reset (LOCK and LOL are also gated by the
reference watchdog), so the outputs are defined while RST_N is low.

### Registers

Registers are 8 bits wide and written on REFD's rising edge while REG_WE is high.

| address | name | access | reset | content |
|---|---|---|---|---|
| 0 | CTRL | read/write | 0x07 | bit 0 EN, bit 1 AUTO_RELOCK, bit 2 DCCEN, bit 3 BAND_FORCE |
| 1 | NDIV | read/write | 31 | divide ratio, 16 to 31 |
| 2 | BAND | write: forced code, read: code in use | 63 | bits 5..0 |
| 3 | STATUS | read only | 0x00 | bit 0 LOCK, 1 LOL, 2 DONE, 3 CAL_FAIL, 4 ERR, 5 FLLACT, 6 REFLOST |
| 4 | CLEAR | write 1 to clear | | LOL, CAL_FAIL, ERR and REFLOST at their STATUS positions |
| 5-7 | | unused | | a write sets ERR |

A write to NDIV outside 16..31 or to an unused address sets ERR and changes nothing else.
A legal NDIV write restarts the calibration, as does setting EN. doc/logic.md describes
the sequence, the lock and loss-of-lock rules and the reference watchdog.

## Operation

After reset the logic waits for the bias, precharges the loop filter to VMID, searches the
band by counting DIV against REFD with VCTRL held at VMID, lets the helper acquire alone
behind its narrow dead zone, and checks VCTRL against vwin's window. It then hands the loop
to the sampler with the helper parked behind its wide dead zone. LOCK rises once the last
64 reference cycles look locked. The loop starts on its own at N = 31 (7.75 GHz) with EN,
AUTO_RELOCK and DCCEN set, and a write of NDIV selects another ratio.

## Specification

Each row of the specification (signoff/autssp.limits.toml) and each of the project's own
rows (signoff/autssp.toml, marked "own") is given at the three corners below, with its
limit and its least margin over the corners that it binds (negative where it is missed).
A blank corner is one that the row does not bind, and a figure in parentheses is printed
there but not judged. "Schematic" figures are ngspice on the pre-layout transistors with
ideal R and C at the corner's spread and estimated wire loads. "Model" figures come from
the edge-by-edge loop model fitted to block runs on the schematic at the same corner.
Where a corner holds several values (mismatch seeds), the table gives the worst and the
count. The bench column names the bench's run folder (spec/BENCH/CORNER) in the run
named above the table.

| corner | process | VDD | temperature | R | C |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | x 1.0 | x 1.0 |
| slow | ss | 0.665 V | 125 C | x 1.2 | x 1.15 |
| fast | ff | 0.735 V | -40 C | x 0.8 | x 0.85 |

On these model cards hot is slow, so slow and fast together cover both ends of the
temperature range. The kit has no mismatch models. The benches draw each device's
threshold offset themselves, with 16 fixed seeds.

### Rows at each corner

### Row definitions

## Plots

### Tuning curves

![Tuning curves](plots/tuning.png)

The loaded oscillator's frequency at every band code, at VCTRL 0.20 and 0.50 V and at
0.35 V on every eighth code, joined by straight lines. The grey band is the specified
4.0 to 7.75 GHz. Schematic, from `AUTSSP_OSC_WORKERS=1 signoff sim signoff/autssp.toml osc
--corner C --out build/ds-osc-C` for C = tt, slow and fast on commit 1aa5ea0 (4.8, 5.1 and
5.8 CPU-minutes), drawn by `python3 -m autssp.plots tuning build/ds-osc-tt/spec/osc/tt
build/ds-osc-slow/spec/osc/slow build/ds-osc-fast/spec/osc/fast --run "..."`, which reads
each point's run with the bench's own period reader and checks the lowest and highest
frequency against the bench's printed figures.

### Lock transient

![Lock transient](plots/lock_tt.png)

The closed loop at N = 31 after the reference is placed 20 ps late, at tt. The
transistors' phase error is read at each sampling edge and VCTRL is the whole waveform.
The model answers the same step from the block runs of the same bench run, as the bench's
step_error_pct compares it, and its VCTRL settles about 2 mV lower, where its fitted
oscillator curve reaches 7.75 GHz. Schematic and model, from `signoff sim
signoff/autssp.toml loop --corner tt --out build/ds-loop-tt` on commit 1aa5ea0 (35.8
CPU-minutes), drawn by `python3 -m autssp.plots lock build/ds-loop-tt/spec/loop/tt --run
"..." --out doc/plots/lock_tt.png`, which checks both phase-error series against the
bench's log.

### Phase noise by source

![Phase noise by source](plots/phase_noise_tt.png)

### Duty cycle before and after correction

The corrector's own bench is not built yet (signoff/pending: dcc_bench), so
doc/plots/duty.png, made from that bench's runs at slow and fast, is not here yet.

## Power by block

The loop bench prints the whole supply power in lock. To split it, the closed-loop deck
of the loop bench's run at tt is run once more with a copy of the core, made at run time,
in which every block instance draws VDD through its own 0 V source (spice/ is unchanged).
The load's two inverters share one more. Each block's power is its mean current over the
bench's locked window times VDD, the window found as the bench finds it. Each row is the
supply current that the block draws, so a driver is charged with the gate load it drives.
The sum is checked against the deck's whole supply current and against the bench's
power_mw, both within 1%. The loop bench's run is `signoff sim signoff/autssp.toml loop
--corner tt --out build/ds-loop-tt` on commit 1aa5ea0 (schematic, 35.8 CPU-minutes), and
the split is one more ngspice run of its closed-loop pass (29.3 CPU-minutes). It runs
outside CI. The ring takes about half of the power, and the lane's load, the output buffer,
the sampler's pump and the bias most of the rest.

### Power at lock, tt

Generated by `python3 -m autssp.power_blocks build/ds-loop-tt/spec/loop/tt build/power-blocks-tt --datasheet doc/datasheet.md` from the deck loop_0.sp of build/ds-loop-tt/spec/loop/tt over its locked window (28.767-168.767 ns, 35 reference cycles). Edit the generator, not this part.

| block | instance | power (uW) | share (%) |
|---|---|---|---|
| refbuf | Xref | 10.04 | 1.9 |
| sampler | Xsam | 0.22 | 0.0 |
| sscp | Xcp | 51.36 | 9.9 |
| sscpcomp | Xcomp | 18.23 | 3.5 |
| bias | Xbias | 42.28 | 8.2 |
| vmidbuf | Xvmid | 0.01 | 0.0 |
| lpf | Xlpf | 0.00 | 0.0 |
| vco | Xvco | 253.02 | 48.8 |
| mmd | Xmmd | 11.20 | 2.2 |
| pfd | Xpfd | 0.70 | 0.1 |
| dzpump | Xdz | 11.25 | 2.2 |
| outbuf | Xob | 37.12 | 7.2 |
| dcc | Xdcc | 0.90 | 0.2 |
| vwin | Xwin | 6.00 | 1.2 |
| lockdet | Xlkd | 7.72 | 1.5 |
| INVx3 + INVx8 (the lane's load) | Xld1, Xld2 | 68.45 | 13.2 |
| sum | | 518.48 | 100.0 |
| whole supply, i(Vdd) | | 518.48 | |
| loop bench's power_mw | | 518.48 | |

## Area

The device area below is the area of the devices alone, with no wiring, wells, guard
rings or spacing. It is computed by `python3 -m autssp.area` from spice/*.sp on these
assumptions:

| device | area |
|---|---|
| transistor | fins x 27 nm (fin pitch) x 54 nm (contacted poly pitch) a finger; a gate longer than 20 nm widens the pitch by the difference |
| capacitor | 2 fF/um² (MOM over the lower metals) |
| resistor | 25 kOhm/um² (a 100 nm strip of 500 Ohm/sq on a 200 nm pitch) |
| kit cell | its footprint in the kit's LEF |

Wire loads (the Cw_ capacitors) are route, not devices, and are left out.

### Device area by block

Generated by `python3 -m autssp.area doc/datasheet.md` from spice/*.sp. Edit the generator, not this part.

| block | instance | fins | transistors (um²) | C (pF) | capacitors (um²) | R (kOhm) | resistors (um²) | kit cells (um²) | total (um²) |
|---|---|---|---|---|---|---|---|---|---|
| refbuf | Xref | 768 | 1.17 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 1.17 |
| sampler | Xsam | 264 | 0.38 | 0.003 | 1.5 | 0.0 | 0.00 | 0.000 | 1.89 |
| sscp | Xcp | 2091 | 37.16 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 37.16 |
| sscpcomp | Xcomp | 1083 | 25.31 | 1.500 | 750.0 | 200.0 | 8.00 | 0.000 | 783.31 |
| bias | Xbias | 918 | 30.94 | 2.000 | 1000.0 | 37.5 | 1.50 | 0.000 | 1032.44 |
| vmidbuf | Xvmid | 408 | 4.21 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 4.21 |
| lpf | Xlpf | 778 | 1.13 | 52.500 | 26250.0 | 1.3 | 0.05 | 0.000 | 26251.19 |
| vco | Xvco | 631 | 2.40 | 0.119 | 59.5 | 0.0 | 0.00 | 0.000 | 61.87 |
| mmd | Xmmd | 120 | 0.17 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 0.17 |
| pfd | Xpfd | 28 | 0.04 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 0.04 |
| dzpump | Xdz | 376 | 2.64 | 0.006 | 3.0 | 0.0 | 0.00 | 0.000 | 5.64 |
| outbuf | Xob | 62 | 0.09 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 0.09 |
| dcc | Xdcc | 144 | 3.81 | 2.150 | 1075.0 | 2030.0 | 81.20 | 0.000 | 1160.01 |
| vwin | Xwin | 133 | 1.78 | 0.040 | 20.0 | 175.0 | 7.00 | 0.087 | 28.87 |
| lockdet | Xlkd | 82 | 0.97 | 0.025 | 12.6 | 90.0 | 3.60 | 0.044 | 17.21 |
| autssp_core | | 7886 | 112.20 | 58.343 | 29171.6 | 2533.8 | 101.35 | 0.131 | 29385.26 |

### The logic

The logic's standard-cell area comes from its flow (flow/), which is not built yet
(signoff/pending: flow).

| block | area (um²) | from |
|---|---|---|
| autssp_logic | | the flow's placement |

## Wire loads doubled

doc/wireload.md reruns the benches with every wire load doubled (wireload = 2) at each
corner and gives how far each row's margin moves. That study is not run yet
(signoff/pending: wireload_study).

## What stays unmet

signoff/pending lists every open item with its figures and attempts. In short:

- The static phase error is over its limit at slow and tt. A sampler without its dummy
  meets it at every corner but raises the loop's gain, so it waits for the loop's
  redesign.
- The linearised loop crosses over far above the 25 MHz limit and its phase margin is
  under 45 degrees at every corner, because the sampled edge is much steeper than the plan
  assumed. Three redesigns of the loop's gain were tried and rejected.
- The model's tail after the phase step does not follow the transistors' at tt and fast,
  so the bandwidth, margin and jitter rows rest on a model whose small-signal settling is
  not yet matched.
- Two of the logic's self-checking cases miss: the band search at N = 16 picks a band that
  is not the nearest, and a DIV held 1.1 ns late lies inside the measured wide dead zone,
  so the logic has nothing to flag.
- The corrected duty cycle has no bench yet, the logic's flow (area and timing) is not
  built, and neither is the wire-load study nor the fourth planted fault.
- The start-up waits take longer than the plan's budget, the loop bench holds more
  transistor instances than the review's budget, the crossed corners show four misses
  (doc/crossings.md), and CI takes more CPU time than it may.
