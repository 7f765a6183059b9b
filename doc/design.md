# Analog design

The analog core (spice/autssp_core.sp) holds every block of the PLL as transistors. The
reference enters refbuf, which makes the sampler's clocks CKS and CKSB, the pump pulse
PULSE and the logic's clock REFD. The sampler holds the oscillator's SMP output on VSAM at
each reference edge, and sscp, with sscpcomp, steers a pulse of current into VCTRL by the
held value. The lpf filters VCTRL, and the vco runs from it in one of 64 bands. The
oscillator's DVI output feeds the divider mmd, whose DIV meets REFD in the pfd, and dzpump
drives VCTRL from the pfd's UP and DN behind its dead zone. OBI drives outbuf, whose duty
dcc trims, and outbuf drives CLK_OUT. vwin compares VCTRL with its window (VLO, VHI) and
lockdet compares the held VSAM with VREF (VSOK), both strobed by REFD. bias provides NB,
PB, VREF and VMR, and vmidbuf drives the precharge level VMID from VMR.

The core's ports are the logic's controls (band, divide ratio, HOLD and HOLDB, FLLEN, DZW,
SSEN, FLLCLR, DCCEN, WINEN) and what the logic reads (FLLACT, REFD, DIV, VLO, VHI, VSOK),
with the supply, REF_IN and CLK_OUT. doc/ports.md lists where they differ from the plan.
Every net between blocks carries 1 fF of route and every local net 0.15 fF, both scaled by
`wireload` and `cscale`. The 3 fF on CLK_OUT belongs to the bench's load. A bench includes
autssp_core.sp after the leaf cells and mmd.sp.

## Reference buffer (refbuf)

REF_IN arrives with 30 ps edges behind 1 kOhm and 5 fF, so the input inverter is small.
Its output X splits into a pass gate (A) and an inverter (B) of equal delay, and two
inverters follow on each side, crossed, so that CKS comes from B and CKSB from A. The
sampler tracks while CKS is high. On REF_IN's rising edge CKSB rises a few picoseconds
before CKS falls, because the sampler's pmos switch must open first.

PULSE enables both pump paths (UPEN and DNEN). It rises two gates after CKSB, just after
the hold begins, and falls tau_p later, when a delay line of three long-channel inverters
has passed the edge. SSEN low holds PULSE low, so that the logic can keep the sampler loop
off while the FLL acquires. REFD is a full-swing copy of the reference from one small
inverter on AB, and clocks the pfd and the logic.

## Sampler

The sampler is a transmission gate of 96 fins a side onto a 3 fF hold capacitor. It tracks
SMP while CKS is high and holds from REF_IN's rising edge. CKSB rises first, so the pmos
opens while the nmos still tracks and its charge returns to the input. CKS then falls and
the nmos alone defines the sample. The nmos's channel charge and CKS's feed-through are
cancelled by a half-size nmos dummy whose gate (CKD) is CKS inverted inside the cell. The
dummy therefore turns on only after the switch has opened, and the cancellation does not
hang on a sub-picosecond skew between CKS and CKSB. A pmos dummy on CKS would add CKS's
feed-through instead of cancelling it.

The dummy's source reaches VSAM through a 5 Ohm strap. With drain and source on one net
the loop's operating point was singular (doc/notes/loop-sampler-dummy-singular.md).

## Sub-sampling pump (sscp)

The up source Nsrc, a PB mirror of 38 uA, feeds the summing node UPX. From UPX a PMOS pair
steers the current: Nupo (gate GUP at VREF while enabled) to VCTRL, and Nupd (gate VSAM) to
VSS. While UPEN is low, GUP is pulled to VDD, which keeps Nupo off for any VCTRL in
0.2-0.5 V, and Nupx, a copy of Nupo with its gate at VREF, takes the current to VSS. The
source keeps running, VCTRL sees no charge between pulses, and UPX rests at the level it
holds in the pulse, so no charge is spent recharging it at each enable
(doc/notes/pump-pulsed-charge.md). The down path is the NMOS mirror image (Nsnk, Ndno,
Ndnd, Ndnx).

The pair is unequal (16:1 in W/L) and works in weak inversion. With VSAM at VREF most of
the tail then goes to the output, and the slope of the output current with VSAM,
I p (1 - p) / (n Ut), is a fraction of a balanced pair's. A held VSAM above VREF pushes
current into VCTRL. The balance of up and down current rests on Nsnk and the bias's Nn1
(same L, replica drain voltages) and on sscpcomp's servo. The up source is drawn 5% under
the down sink, so that the servo always adds to it and can follow the down side at both
ends of the range. UPX and DNX are ports so that sscpcomp can add its currents there.

## Pump compensator (sscpcomp)

The compensator follows the branches of Barpour et al. ("A fully integrated fractional-N
frequency synthesizer in 180 nm CMOS technology for the ISM frequency band", title in
translation, sections 3-4), with the up branch measured on a replica instead of guessed
from VCTRL.

The up source loses current once its output device leaves saturation near the top of the
control range, by an amount that depends strongly on the corner, and the down sink loses
some at the bottom. A half-scale replica of the enabled pump (Nsr and Nror for the up path,
Ndor, Nsnr and Ncdr for the down path with its compensator) meets at XR. An OTA whose gates
are the only load on VCTRL and XR drives G until XR equals VCTRL. Ncr then supplies what the
replica's up side lacks against its down side at the live control voltage, and Ncm, twice
Ncr, adds twice that into UPX. Because the up source is drawn 5% under the sink, the servo
adds the headroom loss at the top and gives back less where the down side loses at the
bottom. G is a DC node (Cg), so the correction does not follow the pulsed UPX. It flows to
VSS through the pump's off-path while UPEN is low and into VCTRL with the up current while
UPEN is high.

The down compensator is Ncdp, whose gate is VCTRL, so it conducts more as VCTRL falls. The
mirror Ncdd and Ncdm adds that current to DNX.

## Bias

bias is a constant-gm reference with K = 4 (Nn1 and Nn2 of equal size, the PMOS pair 4:1).
Branch A copies the pump's stack. Npa, a PB mirror like Nsrc, sees the same Vsd as Nsrc
through Nra (gate VREF, like Nupo), and Nn1, the NB diode like Nsnk, sees the same Vds as
Nsnk through Nrn (gate VREF, like Ndno). The up and down currents then do not carry the
long devices' output conductance at two different drain voltages, which matters because
Nsrc sits near its knee. PB is set for Npa at the pump's low Vsd, so a saturated PB
consumer runs a little high.

At start-up SU stays high and Nsu3 pulls PB down until Nsu2 sinks more than Nsu1 sources.
Nsu2 is an Nn1 of 9 fins, so it reads the core's own current density, and Nsu1, gated by
VREF, sources about that density a fin once VREF has settled. VREF is still rising on C1
when the core arrives, so SU releases with NB close to its final value. The core then
settles in one or two of its own time constants instead of climbing alone from a threshold
near 0.25 V (doc/notes/bias-start-loads.md).

VREF is vdd/2 from a divider whose Thevenin resistance is 6.25 kOhm, so that the hot gate
leakage of the enabled Nupo or Ndno hardly moves it. The divider's lower tap VIN (vdd/8)
drives a PMOS flipped voltage follower whose output VMR = VIN + Vsg feeds only vmidbuf's
input.

## Precharge buffer (vmidbuf)

While HOLD is high vmidbuf drives VMID to its input VIN (VMR). The error amplifier uses an
nmos pair, because an input near 0.35 V leaves a pmos pair no tail headroom. A 64-fin PMOS
sources the precharge current into a filter that starts at 0 V, and a 20 uA standing sink
sets the output stage's gm. A second pair, its reference side drawn 1.5 times wider, turns
on the sink device Nsk only once VMID lies some 15 mV above VIN, as for a filter precharged
from above. The standing current alone would take some 500 ns to pull the filter down
(doc/notes/vmidbuf-sink.md). With HOLD low the buffer draws no current and VMID rests on
VIN, so the lpf's outer switches sit in deep cut-off.

## Loop filter (lpf)

The filter is the second-order network

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

from VCTRL to VSS, with the plan's values (R1 1.3 kOhm, C1 50 pF, C2 = C1/20). HOLD high
precharges VCTRL and the R1-C1 node VC1 to VMID through T-switches. Each inner switch, on
VCTRL or VC1, is an nmos and a pmos whose far nodes are pulled, when off, to VDD (nmos side)
and VSS (pmos side). With VCTRL or VC1 between 0.2 and 0.5 V the inner devices then sit at
Vgs of -0.17 V or less whatever VMID does. The fins go where the charge flows (C1), and the
pmos halves stay small because an off pmos leaks most near the top of the range. With the
measured gains the sampler loop crosses over far above 25 MHz on these values
(doc/notes/loop-bandwidth-redesign.md).

## Oscillator (vco)

The vco is a three-stage ring, lightly starved from VCTRL, with a 6-bit band code (code 0
fastest). The ring's P sources sit on a header rail VP and its N sources on a footer rail
VN. The header has a base device and binary legs that are on while their bit is low, and the
footer has a base device, the VCTRL device and binary legs on while the bit is high. A
capacitor bank on every ring node, switched on while its bit is high, adds load in the same
binary weights. A bank alone spans about 4x from a first step of 5%, its steps falling to
about 1%. The header legs make the drive fall with the code as well, so the bands keep
similar steps over a span of about 6x. The footer legs are weak (long L), so that VCTRL's
share of the drive rises only as the header's falls. Each ring node drives one equal
buffer (SMP, DVI, OBI), which keeps the ring symmetric. SMP has a second stage that drives
the sampler's 96 fins and its hold capacitor rail to rail.

## Divider (div23, mmd)

mmd chains four div23 cells, N = 16 + 8 P3 + 4 P2 + 2 P1 + P0. Cell k divides its clock by
2, or by 3 once a division cycle when Pk is high, and clocks cell k+1. The modulus signal
runs back from cell 3, whose MODIN is tied high, to cell 0. DIV is cell 3's FOUT, whose
period is one whole division cycle. It comes from a static inverter, so it drives the pfd
and 1 fF of route full swing. Cell 0's MODOUT has the same period but comes from a dynamic
stage sized for the chain alone.

div23 is a Vaucher-style 2/3 cell on a single-phase clock. On each rising edge of FIN

    A <= ~A & ~B      (flip-flop FA holds AB = ~A:  AB <= ~(AB & BB))
    B <= M & P        (flip-flop FB holds BB = ~B:  BB <= ~(M & P))

where M = A & L, and L is MODIN latched while A is low and held from A's rise (latch LA,
p-stage MZ). FOUT = A rises every 2 FIN cycles, or 3 when the cell swallows (M and P).
MODOUT = M is high for one FIN cycle once a division cycle, when MODIN was high at A's
rise. FA and FB are Yuan-Svensson TSPC flip-flops with the logic in the first stage: a
p-latch (clock PMOS next to X), a precharged n-stage (Y) and a clocked output stage.

Every device has one fin at L = 20 nm. The chain divides far above 1.3 times the highest
output frequency at slow, so the least size there is serves. In the dynamic stages the
transistor that isolates a held node sits next to that node
(doc/notes/div-latch-charge-sharing.md).

## Phase-frequency detector (pfd)

The pfd has two resettable TSPC flip-flops with D tied high, one clocked by REF and one by
DIV. UP and DN reset both through one NOR of the inverted outputs, which is the AND of UP
and DN. In each flip-flop the armed node a is pulled low by RST and recharged through a
PMOS pair (RST low and the clock low), so it re-arms only after the clock has fallen, and a
clock held high never retriggers. The active-low output b is discharged by the clock's
rising edge while a is high and pulled back high once RST drops a. b is dynamic while low,
until the reset. The reset path is three gates long (the NOR, the pull-down on a and the
pull-up on b), and its length sets the minimum UP and DN pulse. UP and DN drive the
dead-zone pump's input gates and 1 fF of route.

## Dead-zone pump (dzpump)

Each of UP and DN discharges a delay node (xu, xd) that is precharged high while the input
is low. The pump switch turns on once the node has fallen past an inverter threshold and
turns off as soon as the input falls, since the node precharges within a few picoseconds.
A pulse shorter than the discharge time does nothing, and a longer one drives the pump for
about its width less the dead zone. With DZW low a fast leg discharges the node, which
gives a short dead zone for acquisition. With DZW high only a slow leg, an NB mirror of
1 uA, discharges it, which gives a zone near 1 ns, so that the FLL stays idle in lock.
FLLEN low holds the delay nodes high and turns their discharge foot off.

Each side mirrors an 8 uA bias device into a local diode with a gain of 8.75, which gives
70 uA a side. The bias devices' drains never move, so the switching output devices never
kick NB or PB. The output switches are two in series on each side. While off, their middle
node is clamped to the far rail (pm to VSS, nm to VDD), so the outer switch sits at a
reverse gate bias of vdd - VCTRL (source) or VCTRL (sink), which cuts the off leakage into
VCTRL by decades when hot.

FLLACT comes from a set-dominant latch, fa = NOR(ENUP, ENDN, fb), fb = NOR(FLLCLR, fa) and
FLLACT = not fa. It is set while either pump switch is on and cleared by FLLCLR unless a
set is on at that time.

## Window comparator (vwin)

vwin compares VCTRL with VRH = 0.45/0.70 vdd (VHI, an nmos pair) and VRL = 0.25/0.70 vdd
(VLO, a pmos pair, because 0.25 V leaves an nmos tail no headroom). The taps come from a
resistor ladder with a capacitor on each, so that they recover from the pairs' kick within
two REFD cycles of WINEN rising. The pairs' only gates on VCTRL are the input devices, so
vwin draws no DC current from VCTRL. WINEN low turns the tails off and holds VLO and VHI
low. The outputs are latched while REFD is high, so that they stand still when the logic
reads them at REFD's rising edge.

## Lock detector (lockdet)

lockdet is an auto-zeroed inverter comparator on the held VSAM. VSOK is high while the
held value lies above VREF - W, the late edge of the lock window. The early edge is left
open (doc/notes/lockdet-early-edge.md).

Two RC delays from REFD time the comparison. The input switch closes after PULSE has ended
at every corner, and the comparison window closes well before the sampler tracks again.
While AZ is high the first gain stage is biased at its own trip point and the input
capacitor's left plate is at VSS. The threshold is about VREF Cq / Cx, because Cq's plate
steps from VREF to 0 as the comparison starts and moves G down by the charge that VSAM at
the threshold moves it up. Cq was trimmed by simulation at tt. The first stage has a tail
from the bias, which bounds its current over the corners. A latch, transparent while the
window is open, holds the result until the next window.
