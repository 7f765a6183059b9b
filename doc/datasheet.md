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
| REF_IN | in | 250 MHz reference (the benches drive it from 1 kOhm with 5 fF of route) |
| CLK_OUT | out | output clock (the benches load it with 3 fF of route, an INVx3 and an INVx8 with 10 fF) |
| B0..B5 | in | band code, 0 fastest, 63 slowest |
| P0..P3 | in | divide ratio N = 16 + 8 P3 + 4 P2 + 2 P1 + P0 |
| HOLD, HOLDB | in | precharge VCTRL and the R1-C1 node to VMID, and its complement |
| FLLEN | in | enable of the frequency-locked helper |
| DZW | in | wide dead zone of the helper's pump |
| SSEN | in | sampler pump enable (refbuf gates PULSE with it) |
| FLLCLR | in | clears FLLACT |
| DCCEN | in | duty-cycle corrector enable |
| WINEN | in | powers vwin's comparators |
| FLLACT | out | set-dominant latch: the helper's pump fired since the last clear |
| REFD | out | buffered reference, the logic's clock |
| DIV | out | divided oscillator |
| VLO, VHI | out | VCTRL below vwin's low or above its high threshold, both low while WINEN is low |
| VSOK | out | the held VSAM inside lockdet's window |

### Control logic (autssp_logic, rtl/)

| port | dir | width | meaning |
|---|---|---|---|
| RST_N | in | 1 | reset, active low, released through a synchroniser in each clock domain |
| REFD | in | 1 | clock, from the core |
| DIV | in | 1 | from the core, clocks the Gray counter and the reference watchdog |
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
Where a corner holds several values (mismatch seeds, or the divide ratios of the model
bench), the table gives the worst and the count. The bench column names the bench's run folder (spec/BENCH/CORNER) in the run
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

Generated by `python3 -m autssp.datasheet /tmp/ci2/build/signoff/autssp --run "bash .ci/run on a clean clone of commit ade1ad9, SIGNOFF OPEN" --datasheet doc/datasheet.md` from /tmp/ci2/build/signoff/autssp (report.json and spec/values.csv). Edit the generator, not this part.

Run: bash .ci/run on a clean clone of commit ade1ad9, SIGNOFF OPEN. signoff 1.6c, verdict OPEN.

| row | unit | limit | tt | slow | fast | least margin | source | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| range_low | GHz | ≤ 4 | 2.216 | 1.334 | 3.818 | 0.1821 | schematic | osc | met |
| range_high | GHz | ≥ 7.75 | 13.43 | 8.688 | 20.3 | 0.9379 | schematic | osc | met |
| band_overlap | band | ≥ 0.25 | 0.5656 | 0.4787 | 0.622 | 0.2287 | schematic | osc | met |
| divider_headroom | x | ≥ 1.1 | 1.3 | 1.3 | 1.3 | 0.2 | schematic | div | met |
| pump_mismatch | % | ≤ 3 | 1.707 (worst of 16) | 2.544 (worst of 16) | 1.76 (worst of 16) | 0.4559 | schematic | pump | met |
| pump_mismatch_uncompensated | % | none | 5.093 to 7.549 (16 values) | 16.46 to 19.01 (16 values) | 4.165 to 6.998 (16 values) |  | schematic | pump | stretch |
| pump_systematic | % | none | 0.559 | 1.619 | 0.2872 |  | schematic | pump | stretch |
| pump_systematic_uncompensated | % | none | 6.316 | 17.7 | 5.42 |  | schematic | pump | stretch |
| lock_typical | cycles | ≥ 32 | 37 |  |  | 5 | schematic | loop | met |
| lock_every_corner | cycles | ≥ 32 | 37 | 38 | 37 | 5 | schematic | loop | met |
| static_phase_error | ps | ≤ 2 | 2.09 | 3.024 | 1.601 | -1.024 | schematic | loop | missed, pending |
| ref_spur | dBc | ≤ -35 |  | -61.2 |  | 26.2 | schematic | loop | met |
| power | mW | ≤ 12 | 0.524 |  |  | 11.48 | schematic | loop | met |
| power_stretch | mW | ≤ 8 | 0.524 |  |  | 7.476 | schematic | loop | stretch |
| model_agreement | % | ≤ 20 | 4.02 | 10.23 | 11.12 | 8.884 | model and schematic | loop | met |
| jitter | ps | ≤ 5 | 0.5725 | 0.9326 | 0.3739 | 4.067 | model | model | met |
| jitter_stretch | ps | ≤ 4 | 0.5725 | 0.9326 | 0.3739 | 3.067 | model | model | stretch |
| cold_lock | us | ≤ 3 |  | 2.7 (worst of 15) |  | 0.2999 | model | model | met |
| lock_every_n | ratios | ≥ 16 | 16 | 16 | 16 | 0 | model | model | met |
| loop_bandwidth | MHz | ≤ 25 | 74.72 (worst of 16) | 50.97 (worst of 16) | 59.86 (worst of 16) | -49.72 | model | model | missed, pending |
| phase_margin | deg | ≥ 45 | -21.14 (worst of 16) | -2.52 (worst of 16) | 5.095 (worst of 16) | -66.14 | model | model | missed, pending |
| duty | % | ≥ 48, ≤ 52 |  | 51.56 (worst of 32) | 49.21 (worst of 32) | 0.4351 | schematic | dcc | met |
| logic_failures | cases | ≤ 0 | 2 |  |  | -2 | RTL and model | logic | missed, pending |
| logic_cases | cases | ≥ 6 | 33 |  |  | 27 | RTL and model | logic | met |
| logic_reset_unknowns | outputs | ≤ 0 | 0 |  |  | 0 | RTL and model | logic | met |
| flow_violations | violations | ≤ 0 | 0 |  |  | 0 | netlist of the flow | flow | met |
| flow_setup_slack | ns | ≥ 0 | 0.3233 |  |  | 0.3233 | netlist of the flow | flow | met |
| flow_hold_slack | ns | ≥ 0 | 0.008132 |  |  | 0.008132 | netlist of the flow | flow | met |
| pump_pulse_mismatch (own) | % | ≤ 25 | 14.62 | 17.64 | 7.676 | 7.356 | schematic | pump | met |
| startup_time (own) | ns | ≤ 300 | 192.6 | 212.3 | 198.3 | 87.73 | schematic | startup | met |
| precharge_time (own) | ns | ≤ 100 | 24.73 | 40.75 | 14.25 | 59.25 | schematic | startup | met |
| vmid_output_resistance (own) | Ohm | ≤ 300 | 89.39 | 99.81 | 129.9 | 170.1 | schematic | startup | met |
| precharge_switch_leakage (own) | nA | ≤ 5 | 0.5043 | 1.914 | 0.685 | 3.086 | schematic | startup | met |
| slow_headroom (own) | GHz | ≥ 8.14 |  | 8.688 |  | 0.5479 | schematic | osc | met |
| vwin_offset_low (own) | mV | ≤ 5 | 4.372 | 4.573 | 4.258 | 0.427 | schematic | det | met |
| vwin_offset_high (own) | mV | ≤ 5 | 3.62 | 3.601 | 3.827 | 1.173 | schematic | det | met |
| lockdet_offset (own) | mV | ≤ 10 | 3.992 | 4.384 | 3.484 | 5.616 | schematic | det | met |
| vwin_leakage (own) | pA | ≤ 1000 |  | 51.19 |  | 948.8 | schematic | det | met |
| vwin_leakage_disabled (own) | pA | ≤ 1000 |  | 96.53 |  | 903.5 | schematic | det | met |
| lockdet_kick (own) | mV | ≤ 1 | 0.1126 | 0.0928 | 0.1649 | 0.8351 | schematic | det | met |
| vwin_read_after_enable (own) | reads | ≤ 0 | 0 | 0 | 0 | 0 | schematic | det | met |
| model_tail (own) | % | ≤ 50 | 113.2 | 37.74 | 816 | -766 | model and schematic | loop | missed, pending |

### Row definitions

Generated by `python3 -m autssp.datasheet /tmp/ci2/build/signoff/autssp --run "bash .ci/run on a clean clone of commit ade1ad9, SIGNOFF OPEN" --datasheet doc/datasheet.md` from signoff/autssp.toml. Edit the generator, not this part.

| row | figure | what it measures |
|---|---|---|
| range_low | osc.fmin_ghz | lowest output frequency reached by any band within control 0.20 to 0.50 V |
| range_high | osc.fmax_ghz | highest output frequency reached by any band within control 0.20 to 0.50 V |
| band_overlap | osc.overlap_min | least overlap of each band with the next, as a share of the narrower band's range |
| divider_headroom | div.headroom | highest input frequency that the divider chain divides right at N = 16 and 31, over the oscillator's highest frequency (fastest band, control 0.50 V) at the corner |
| pump_mismatch | pump.mismatch_pct | \|Iup - Idn\| / mean of the two, each path enabled alone and fully steered to the output, worst over control 0.20 to 0.50 V, compensated pump, before any trim, each seed |
| pump_mismatch_uncompensated | pump.mismatch_nocomp_pct | the same pump without its compensator branches, same seeds: shown against pump_mismatch |
| pump_systematic | pump.systematic_pct | compensated pump, no mismatch |
| pump_systematic_uncompensated | pump.systematic_nocomp_pct | uncompensated pump, no mismatch |
| lock_typical | loop.locked_cycles | reference cycles at the run's end that each hold 31 output cycles, a phase error within 1 ps of its mean, and an idle frequency-locked pump |
| lock_every_corner | loop.locked_cycles | as lock_typical, at every corner |
| static_phase_error | loop.spe_ps | absolute mean time from the sampling edge at the sampler to the sampled input's crossing of vdd/2, in lock, untrimmed |
| ref_spur | loop.spur_dbc | largest sideband at 250 MHz offset of the output clock, in lock |
| power | loop.power_mw | mean supply power in lock: every analog block, output buffer, corrector and load |
| power_stretch | loop.power_mw |  |
| model_agreement | loop.step_error_pct | largest difference between the model's and the transistors' phase error after a reference phase step, as a share of the step, over 40 reference cycles |
| jitter | model.jitter_ps | rms, integrated 1 to 125 MHz at 7.75 GHz: an estimate from .noise and the impulse sensitivity function |
| jitter_stretch | model.jitter_ps |  |
| cold_lock | model.lock_us | from supply and reset to LOCK, band search included, the logic in Icarus |
| lock_every_n | model.locked_n | divide ratios of 16 to 31 that reach LOCK from cold in the model with the logic, with the control voltage settled within 0.20 to 0.50 V |
| loop_bandwidth | model.bw_mhz | highest unity-gain frequency of the open loop over N = 16 to 31 at the bands that the search picks |
| phase_margin | model.pm_deg | least phase margin of the open loop over N = 16 to 31, sampling delay included |
| duty | dcc.duty_pct | output duty cycle after correction, each seed |
| logic_failures | logic.failures |  |
| logic_cases | logic.cases | self-checking cases run, one of them a calibration that can't succeed |
| logic_reset_unknowns | logic.reset_unknowns |  |
| flow_violations | flow.violations | routing DRC, antenna, unrouted nets and max slew, capacitance and fanout after the stock flow |
| flow_setup_slack | flow.setup_slack_ns | worst setup slack at the slow and fast corners with a 5% derate |
| flow_hold_slack | flow.hold_slack_ns | worst hold slack at the slow and fast corners with a 5% derate |
| pump_pulse_mismatch | pump.pulse_mismatch_pct | \|Qup - Qdn\| / mean of the two, charge into VCTRL per 300 ps enable after twenty enables every 4 ns, each path pulsed alone, VSAM tied to VREF, VCTRL 0.35 V, no mismatch |
| startup_time | startup.startup_ns | supply final to NB and vdd - PB within 1% of their final values, plus HOLD rising to VCTRL and VC1 within 1% of VMID, filter from 0 V |
| precharge_time | startup.precharge_ns | HOLD rising to VCTRL and VC1 both within 1% of VMID, filter from 0 V, bias settled |
| vmid_output_resistance | startup.vmid_rout_ohm | vmidbuf with HOLD high, DC load from -20 to +20 uA on VMID, the larger of the two sides |
| precharge_switch_leakage | startup.precharge_leak_na | largest current between the lpf's switches and the filter with HOLD low, VCTRL 0.20-0.50 V |
| slow_headroom | osc.fmax_ghz | highest output frequency at the slow corner (band code 0, control 0.50 V), wire loads at 1x: 5% over 7.75 GHz |
| vwin_offset_low | det.vlo_sigma_mv | sigma of VLO's threshold on VCTRL less the drawn cell's, over the corner's mismatch seeds |
| vwin_offset_high | det.vhi_sigma_mv | sigma of VHI's threshold on VCTRL less the drawn cell's, over the corner's mismatch seeds |
| lockdet_offset | det.vsok_sigma_mv | sigma of VSOK's threshold on VSAM less the drawn cell's, over the corner's mismatch seeds |
| vwin_leakage | det.vctrl_leak_pa | largest current into vwin's VCTRL pin over 0.20-0.50 V and over both threshold sweeps, WINEN high |
| vwin_leakage_disabled | det.vctrl_leak_off_pa | largest current into vwin's VCTRL pin over 0.20-0.50 V, WINEN low |
| lockdet_kick | det.vsam_kick_mv | largest difference of the held VSAM (its mean while PULSE is high) between a sampler with lockdet and one without, two reference cycles |
| vwin_read_after_enable | det.vwin_misreads | VLO and VHI read wrong at the logic's read two REFD cycles after WINEN rises, VCTRL 5 mV either side of each threshold, four copies |
| model_tail | loop.tail_error_pct | largest difference over reference cycles 6-39 after the step between the model's and the transistors' phase error, each less its own mean over cycles 24-39, as a share of the transistors' largest excursion from that mean there |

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
step_error_pct compares it, and its VCTRL settles about 1 mV lower, where its fitted
oscillator curve reaches 7.75 GHz. Schematic and model, from the loop bench at tt in CI
(`bash .ci/run` on a clean clone of commit ade1ad9, 29.9 CPU-minutes), drawn by `python3
-m autssp.plots lock RUN/spec/loop/tt --run "..." --out doc/plots/lock_tt.png`, which
checks both phase-error series against the bench's log.

### Phase noise by source

![Phase noise by source](plots/phase_noise_tt.png)

The output's phase noise at N = 31 by source, with each source's rms jitter over 1 to
125 MHz (grey). This is an estimate from device noise and sensitivities: the ring's
impulse sensitivity from charge kicks in a transient of the schematic, each device's noise
from .noise at the cycle's bias points with BSIM-CMG's default noise parameters (the kit's
cards have no noise section), shaped by the sampled linear loop (doc/noise.md). Model and
schematic, from `signoff sim signoff/autssp.toml model --corner tt --out build/ds-model-tt`
on commit 1aa5ea0 (14.2 CPU-minutes), drawn by `python3 doc/plots/phase_noise.py
build/ds-model-tt/spec/model/tt/noise.json doc/plots/phase_noise_tt.png`.

### Duty cycle before and after correction

![Duty before and after correction](plots/duty.png)

The duty cycle at CLK_OUT with the corrector off (DCCEN low) and settled (DCCEN high),
for every mismatch seed, driven at 7.75 GHz from a 45% and from a 55% source, at slow and
fast. The corrector pulls every seed of either source to within 49.2-51.6% (the
specification's 48-52%), where the buffer alone leaves 43.7-59.7%. Schematic, from
`signoff sim signoff/autssp.toml dcc --corner C --out build/dcc-C` for C = slow and fast on
commit b8eb8bd, drawn by `python3 doc/plots/duty.py doc/plots/duty.png build/dcc-slow
build/dcc-fast` (`make duty-plot`). doc/dcc.md describes the corrector.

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
| transistor | fins x 27 nm (fin pitch) x 54 nm (contacted poly pitch) a finger, the pitch widened by the gate length above 20 nm |
| capacitor | 2 fF/um² (MOM over the lower metals) |
| resistor | 25 kOhm/um² (a 100 nm strip of 500 Ohm/sq on a 200 nm pitch) |
| kit cell | its footprint in the kit's LEF |

Wire loads (the Cw_ capacitors) are route, not devices, and are left out. At this
density the loop filter's C1 takes most of the core's device area.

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
| outbuf | Xob | 65 | 0.10 | 0.000 | 0.0 | 0.0 | 0.00 | 0.000 | 0.10 |
| dcc | Xdcc | 108 | 1.56 | 1.065 | 532.5 | 2045.0 | 81.80 | 0.000 | 615.86 |
| vwin | Xwin | 133 | 1.78 | 0.040 | 20.0 | 175.0 | 7.00 | 0.087 | 28.87 |
| lockdet | Xlkd | 82 | 0.97 | 0.025 | 12.6 | 90.0 | 3.60 | 0.044 | 17.21 |
| autssp_core | | 7853 | 109.96 | 57.258 | 28629.1 | 2548.8 | 101.95 | 0.131 | 28841.12 |

### The logic

The logic's area comes from its flow (flow/run.sh, the kit's stock OpenROAD flow on ASAP7
LVT cells), as placed and routed: `signoff sim signoff/autssp.toml flow --corner tt --out
build/flow` on commit 70f3b58. Its power is OpenSTA's report with the default activity
(a toggle rate of 0.1 on the inputs) and DIV at its fastest, so it overstates the locked
logic, whose registers mostly hold.

| block | cells | area (um²) | power, slow / fast corner (uW) |
|---|---|---|---|
| autssp_logic | 3122 (253 taps, 341 ties, 154 hold buffers) | 355.9 | 215 / 296 |

## Wire loads doubled

No block is drawn on this kit, so doc/wireload.md stands where a layout would: every
bench runs again at tt, slow and fast with every wire load doubled (`make wireload`,
signoff/wireload.toml), and the document gives each row's figure and margin at 1x and 2x.
The 2x figures are from the schematic, on the commits that its records name.

Most rows barely move. The pump's DC mismatch does not move at all, the divider keeps its
headroom, the start-up times move by a few nanoseconds, lockdet's offset sigma grows by
0.6-1.3 mV and the corrected duty at slow moves to 51.7% (0.3 points inside the
limit). Two rows move far:

- The slow corner's top band falls from 8.69 to 8.05 GHz, under the project's own 8.14 GHz
  headroom row, while the specification's 7.75 GHz still holds. The loss is mostly the
  band bank's plate wiring, which at code 0 lands on the ring nodes
  (doc/notes/wireload-slow-top-band.md).
- The static phase error at tt grows from 2.09 to 2.30 ps, and the model's agreement with
  the transistors on the phase step falls from 5.8% to 18.8% at tt and to 17.4% at fast,
  still within 20%.

The model bench at slow and fast and the loop bench at slow were not measured with doubled
loads (doc/wireload.md says why), so their rows there carry no 2x figure.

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
- With every wire load doubled, the slow corner's top band loses the headroom that the
  project holds over 7.75 GHz.
- The start-up waits take longer than the plan's budget, and the loop bench holds more
  transistor instances than the review's budget.
- At the crossed corners (doc/crossings.md) the pump's mismatch is over its limit at
  slow_cold, the det bench's offsets deck finds no operating point there, the startup
  bench stops there, and the dzpump's wide dead zone spreads far from its intended 1 ns.
- The logic runs in the transistor loop only outside CI, and CI takes more CPU time than
  it may.
- The linearised loop fits the pump's slope over a window that reaches past the pump
  table's point at tt, which moves the bandwidth and margin figures by a few percent.
