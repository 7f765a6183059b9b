# Testbenches

Each command bench is a Python module (autssp/bench_NAME.py, run as `python3 -m autssp.bench
NAME`) that runs its decks at one corner and prints its figures as `name = value`. signoff
passes the corner's header (models, temperature, parameters) in $SIGNOFF_HEADER and the
leaf cells in $SIGNOFF_NETLIST, and the bench works in $SIGNOFF_DIR. The decks in benches/
are fragments. The bench puts the header, the leaf cells and the kit's cells ahead of each
deck and fills its `@NAME@` fields or `.param` values. ngspice runs in batch mode with one
thread, and a run that does not finish cleanly fails the bench. Blocks and route are loaded as in the core: 1 fF on every
net between blocks, and the lane's clock driver on the output (3 fF of route, kit INVx3,
kit INVx8 and 10 fF). Several benches start without an operating point, because the bias
must start by itself or because the band bank's operating point is singular
(doc/notes/osc-operating-point.md). Those that include the band bank put 10 GOhm from every
node to ground (`rshunt`), since the bank's switched-off plates float otherwise and stop
the transient. From VCTRL that shunt draws about a hundredth of the filter switch's own
leakage.

## Oscillator (osc.sp)

The vco runs at one band code and one VCTRL (`.param b0..b5, vc`), each output loaded by
its next stage. SMP drives the sampler, tracking. DVI drives the first divider cell,
dividing by 2, whose outputs carry the route of the next cell, because bare outputs switch
within one step and stop the run at a NaN iterate. OBI drives outbuf at a neutral trim
(VTP = VTN = vdd/2) and the lane's load. The ring starts by itself from 0 V. The inverted
band bits start at their static levels, because their minimum inverters take about 2 ns to
charge the footer legs' gates (doc/notes/blocks-osc-bank-start.md).

## Divider (div.sp)

The divider chain runs at one input frequency (`@FCLK@`) and one ratio (`@P0@..@P3@`), with
DIV loaded by the pfd and REF held low. FIN is a 0 to vdd pulse with 10 ps edges through
kit INVx1 and INVx2, so that it has real edges and a drive like the vco's DVI buffer. The
run has no operating point, and the TSPC nodes start at 0 V.

The chain settles for 32 input cycles, and the run divides right when the next four rising
crossings of DIV lie exactly N input periods apart, within a quarter of an input period,
with no other edge between them. The input is an ideal pulse, so any slip is a whole period.
The input frequency steps upward over 1.0, 1.15 and 1.3 times f_osc (band code 0, VCTRL
0.50 V, at the corner), each point at N = 31 and then N = 16, until a point fails. Four
equal steps between the last point that passed and the first that failed then run upward
the same way. headroom is the highest frequency passed, with every lower point passed, over
f_osc.

## Pump (pump.sp, pump_pulse.sp)

pump.sp holds two copies of bias and sscp, the first with sscpcomp and the second without.
Both share the drawn mismatch (one subcircuit definition each), so they differ by the
compensator alone. Each path is enabled alone and fully steered while VCTRL is swept
slowly between 0.20 and 0.50 V. The run is one transient from a supply ramp, with no
operating point, followed by quasi-static ramps of 0.3 V in 10 us. The displacement
current into the control node (about 3 nA) is below 0.01% of the 40 uA, and the ramp is
slow enough for sscpcomp's servo to follow.

| time | stimulus |
|---|---|
| 0-0.1 us | supply ramp from 0 to vdd |
| 0-1 us | settle, VCTRL at 0.20 V |
| 1-11 us | up path alone (UPEN high, DNEN low, VSAM at vdd), VCTRL 0.20 to 0.50 V |
| 11-12 us | down path enabled instead (VSAM at 0), settle |
| 12-22 us | down path alone, VCTRL 0.50 to 0.20 V |

The currents are read at the same control voltages on both ramps. For seeds 1 to mmseeds
the cells carry a delvtrand on every transistor (`measure.with_mismatch`), and a last run
takes the cells as they are. The time step is capped at 20 ns. Steps of 5 ns moved no seed's mismatch by more than
0.0005 points at tt (`signoff sim pump` on commit 9853de7) for twice the CPU time.

pump_pulse.sp measures the charge per pulse into VCTRL at 0.35 V. Two copies of bias, sscp
and sscpcomp, each with its own bias, pulse the up path alone and the down path alone.
Each copy's VSAM is its own VREF, so the steering pair sits exactly at its null. After the
supply ramp and 1 us of settling, twenty enables of 300 ps arrive every 4 ns. Each enable
has 20 ps edges and is squared by an inverter of the size of refbuf's PULSE driver. The
loop cancels a difference between the up and down charge by moving the held VSAM off VREF,
and the sampler turns that into a static phase error.

## Start-up (startup.sp)

The supply ramps from 0 in 10 ns, about the turn-on of a power switch ahead of the block.
A ramp much shorter than the bias's own start keeps nearly all of that start after the
supply is final, where bias_start_ns counts it. NB, PB and VREF carry every cell that the
core connects to them (sscp, sscpcomp, vmidbuf, dzpump, dcc, vwin and lockdet), because
their gates are most of what the start-up must charge. Each sits in its start-up state with
its clocks held low: no pump pulse, the FLL and the corrector off, vwin disabled on VCTRL,
and lockdet auto-zeroing with its tail on. VSAM, which feeds sscp and lockdet, is held at
vdd/2.

| time | event |
|---|---|
| 0-10 ns | supply from 0 to vdd, HOLD low |
| 10-500 ns | the bias starts by itself |
| 500 ns | HOLD rises: vmidbuf drives VMID and the lpf's switches close |
| 800 ns | HOLD falls: the filter holds and the buffer stops |
| 900 ns | end |

The kit's model meets a NaN iterate when a whole HOLD edge falls in one step, at fast
within the supply ramp, and at slow_cold in vmidbuf's slew as it wakes, up to 0.8 ns after
HOLD rises. Breakpoint sources put corners every 1 ps over each HOLD edge, at most 10 ps
apart over the 2 ns after each HOLD rise, and every 10 ps over the ramp, which holds the
step short there.

The supply is final where VDD first reaches 99.9% of vdd, and HOLD rises and falls
where it crosses vdd/2. A second run starts with the filter charged to vdd (a restart after
the loop left the filter high), and DC sweeps give vmidbuf's output resistance and the
leakage of the filter's switches. The three runs are independent. Each prints its figures
as soon as it has them, and a failed run does not stop the others, so the bench fails only
at the end, naming every run that failed, with all the other figures in its log.

## Window comparators (det)

vwin is read from DC sweeps: the drawn cell alone for its thresholds and its leakage into
VCTRL, then every seed's copy on one sweep for the offsets. One transient then enables it
at a REFD edge as the logic does, up to the read two edges later. lockdet is read in short
transients. The drawn cell sees a wide VSAM ramp inside its compare window, for its load on
VSAM and the window's timing. Its threshold comes from copies on steady VSAM levels, read at
VSOK after the latch closes, in three rounds that narrow the bracket to 0.6 mV. Every seed's
copy then sees a narrow ramp from 50 mV below that threshold, read against the drawn cell's
own. Two reference cycles with refbuf, the samplers and the pumps of the loop then take the
threshold back to the held value and give the kick and the window's margins.

## Closed loop (loop.sp)

The loop bench runs the core on transistors at N = 31 (7.75 GHz) from a preset band and
control voltage, found on the oscillator at the corner and refined by open-loop passes of
the core. The reference starts 20 ps late against the oscillator's crossing, and the run
lasts until that step has settled. doc/model.md (Step error) describes the comparison with
the model. The reference is 0 to vdd with 30 ps edges (10-90%, so 37.5 ps from 0 to
100%) behind 1 kOhm and 5 fF of route. Its period `tper` is 4 ns, or longer than the pass
for the single pulse of the first open-loop pass. The core and its load share one supply,
so the power includes the output buffer and the load. The integration settings and the
breakpoint source come with each pass.

The controls come from one of two decks. In loop_levels.sp the logic is not in the run, and
its register values stand as sources. FLLEN rises just after the first reference edge, as
the logic clocked by REFD would raise it, because before that edge the PFD sees divider
edges alone. FLLCLR pulses once a cycle at the reference's falling edge, where the logic
reads FLLACT, away from the rising edges. WINEN is low, as the sequencer leaves it outside
CHECK.

In loop_logic.sp the logic runs in Icarus through d_cosim, wrapped by
benches/loop_logic_top.sv, and the bench adds the d_cosim model card. XSPICE holds every
d_cosim output at 0 through the operating point, so each control leaves the wrapper as its
difference from the preset, and each dac_bridge and kit inverter turn it back
(doc/notes/loop-logic.md). The operating point therefore sees the preset levels, and
nothing switches at t = 0. The input bridges have delays of 1 ps in place of XSPICE's
1 ns, because REFD clocks the logic. VSOK, VLO, VHI and FLLACT are read at REFD's edges,
each at least 0.5 ns from its own changes.

## Behavioural fixtures (benches/behav/)

The fixtures are port-compatible stand-ins for the analog blocks, listed in
benches/behav/README.md. Their parameters are the `params:` defaults on each `.subckt`
line. Every XSPICE code model has explicit delays, because the default is 1 ns (the floor is
1 ps). The bridges switch at vdd/2 of the global `vdd`, not of the VDD port, and drive 0 to
vdd against ground.

**vco_behav.** With f in Hz and the phase in cycles,

    f_band = fc rband^(codec - code)
    f      = f_band (1 + (kvco / fc) (VCTRL - vc0))
    phase  = fcar time + TH,   dTH/dt = f - fcar
    SMP    = vdd/2 (1 + tanh(a sin(2 pi phase))),   a = smp_slope / (vdd/2 2 pi f)

so every band has the same fractional tuning, and SMP is a ring-like wave whose slope
through vdd/2 is smp_slope at every frequency. DVI and OBI are the same phase through a
steep tanh (about 3 ps edges at 7.75 GHz), at other ring taps. The defaults put band 15 at
7.75 GHz with VCTRL at 0.35 V, and rband 1.024 gives 11.0 GHz at code 0 and 2.5 GHz at
code 63. The integrator is a 1 F capacitor fed by a current in Hz, so its voltage is in
cycles. It integrates f - fcar rather than f, because over a 300 ns run the whole phase
reaches about 2300 cycles, and ngspice's relative tolerance on a node that large would be
worth a large fraction of a picosecond. fcar only sets the numerics. The integrator's
current is off at the operating point, so TH starts at zero. F and TH are model state and
carry no wire load.

**sampler_behav.** The switch conductance is g = (1/ron) (1 + tanh((V(CKS) - V(CKSB)) /
vsw)) / 2, on when the gate pair is driven apart one way and off the other, turning over
within about 2 vsw. The current flows from VIN to VSAM, so VIN carries the load as with a
real switch. The default tracking lag ron ch is 0.3 ps.

**sscp_behav.** With currents into VCTRL,

    y        = clamp(gcp (VREF - VSAM), -ipk, +ipk)
    i_up     = eu (ipk/2 + y/2 + i_upx)
    i_dn     = ed (ipk/2 - y/2 + i_dnx)
    I(VCTRL) = i_up - i_dn
    eu       = (1 + tanh((V(UPEN) - vdd/2) / ven)) / 2, and ed likewise from DNEN

A held sample above VREF draws current out of VCTRL and slows an oscillator whose frequency
rises with VCTRL, which is negative feedback with the sampling edge on SMP's rising slope.
UPX and DNX are held at V(VCTRL), as they sit one switch away from VCTRL in the transistor
pump. Current that a compensator drives into UPX joins the up current while UPEN is high,
and current that it draws from DNX joins the down current while DNEN is high. NB and PB
take no current.

**lpf_behav.** Z(s) as in the lpf, with ideal R and C at the corner's spread. While HOLD is
high a switch of rhold ties VCTRL to VMID. Otherwise the fixture draws ileak from VCTRL
(0 by default, where the transistor T-switch is allowed 5 nA at slow).

**mmd_behav.** A synchronous 5-bit counter Q of XSPICE flip-flops counts FIN's rising
edges. It steps Q <= Q + 1 while Q is not 30, and loads Q <= 15 - P = {0, ~P3, ~P2, ~P1,
~P0} at the terminal count TC (Q = 30), so Q runs through 16 + P = N states. DIV = Q4
rises once every N input cycles, as Q steps from 15 to 16. At TC the incrementer gives 31,
so the load is an AND of each next bit with NAND(TC, Pi) for bits 0-3 and with ~TC for
bit 4. A gate takes 1 ps and a flop about 3 ps, far inside the 91 ps period of the
fastest band.

**refbuf_behav.** CKS = vdd/2 (1 - tanh((V(REF_IN) - vdd/2) / vsh)), and CKSB and REFD are
its complement. PULSE = REF_IN and not(REF_IN delayed by taup) and SSEN, a pulse of taup
from REF_IN's rising edge, as the hold begins. vsh of 15 mV turns a 30 ps (10-90%)
reference edge into a CKS edge of about 2 ps.

**Closed loop (loop.sp).** The behavioural loop closes the sampler loop at N = 31 from the
plan's starting values at tt. The filter starts at the lock control voltage, and the
reference is dphi late on the lock phase, the sampling edge dphi after SMP's rising
crossing of vdd/2. One transient settles it, with tolerances tight enough to hold VCTRL to
about 10 uV (20 kHz, 0.01 ps a cycle) and the phase integrator to about 1e-5 cycles.
