# Start-up bench: lockdet missing from the bias's loads

**Failure.** The start-up bench read the bias start on NB, PB and VREF loaded by sscp,
sscpcomp, dzpump, dcc, vwin and vmidbuf, but not by lockdet, whose first stage hangs a
32-fin L = 1 um tail on NB and whose threshold switch (Nq_p) charges Cq from VREF. The
bench also tied the sscp's VSAM input to VREF, where the core feeds it from the sampler's
hold node, so VREF carried the pump's two dummy gates as well. The bias start was read on
a load unlike the core's.

**Cause.** The bench's list of loads was kept by hand, and lockdet was not on it.

**Fix.** The deck now places every cell that the core connects to NB, PB or VREF (bias,
sscp, sscpcomp, vmidbuf, dzpump, dcc, vwin and lockdet) with the core's connections. VSAM
is its own node, held at vdd/2 as the sampler would hold it, and feeds both sscp and
lockdet. The cells sit in their start-up state with their clocks held low: no pump pulse,
the FLL and the corrector off, vwin disabled, and lockdet auto-zeroing with its tail on,
the state it holds for most of each reference cycle. A test reads the core's netlist and
checks that every cell on NB, PB or VREF is on the deck.

The start-up bench (`signoff sim signoff/autssp.toml startup --corner C`, schematic), on
commit ade1ad9 without lockdet and with the bench of commit 3d271c2:

| corner | bias_start_ns | startup_ns | precharge_ns | vmid_rout_ohm | precharge_leak_na |
|---|---|---|---|---|---|
| tt | 167.9 / 168.7 | 192.6 / 193.4 | 24.73 / 24.73 | 89.39 / 89.39 | 0.504 / 0.504 |
| slow | 171.5 / 171.2 | 212.3 / 211.9 | 40.75 / 40.75 | 99.81 / 99.81 | 1.914 / 1.914 |
| fast | 184.1 / 184.9 | 198.3 / 199.2 | 14.25 / 14.24 | 129.9 / 129.9 | 0.685 / 0.685 |

The bias start moves by less than 1 ns (-0.4 ns at slow, +0.8 and +0.9 ns at tt and fast),
since lockdet's 32 fins of 1 um add under 2% to the gate area on NB (1914 fin-um in all). The
bench takes 1.8 CPU-minutes a corner against 1.2-1.3 before: about three quarters of the
difference is lockdet's devices in every step of the supply ramp, the rest the breakpoints
after HOLD rises (startup-wake-nan.md).

The core's clocks do run during the start-up, since the logic counts its waits in REFD
cycles. A hand run of the deck at slow with REFD driving lockdet and vwin at 250 MHz (20 ps
edges) stopped on the kit's NaN iterate 0.6-0.9 ns after the first REFD edge, where
lockdet's own RC-delayed edges switch, with steps capped at 0.5 ns and at 20 ps. With trap
and steps capped at 4 ps it ran the first 300 ns in 7.8 CPU-minutes. Read against the values
at 295 ns, the 1% settling of NB and vdd - PB took 152.3 ns against 151.6 ns with the clocks
held low (the bench's run at slow), NB sat 0.24 mV higher, and its ripple was 0.66 mV peak
to peak. Holding the clocks low therefore costs under 1 ns of the bias start, and the bench
keeps them low, because a clocked REFD would need that step cap over the whole ramp.
