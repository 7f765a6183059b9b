# Start-up bench: NaN in vmidbuf's wake-up at slow_cold

**Failure.** At the crossed corner slow_cold (ss, 0.665 V, -40 C, rscale 1.2, cscale 1.15)
the run with the filter starting at vdd stopped at 400.376 ns with "Timestep too small ...
trouble with node xbias.na", 0.38 ns after HOLD began to rise (`make crossings` on commit
b80f910, and `signoff sim signoff/crossings.toml startup --corner slow_cold` on commit
ade1ad9). The other three crossed corners and tt, slow and fast ran.

**Cause.** vmidbuf wakes slowly at that corner, and its slew came after the breakpoints
over HOLD's edge had ended. While HOLD is low the buffer's tails float (TL at 0.41 V, TE at
0.31 V), and HOLD's edge kicks TL up to 0.74 V. With the filter near vdd none of the lpf's
nmos switches conducts, so the edge also lifts their middle node MN to 1.18 V through the
592 fins of gate, and MN pulls VMID from 0.38 to 0.54 V. The tail, weakest at ss and
-40 C, takes 0.3 ns to bring TL down to where the pair conducts. The buffer then slews (DA,
TL, VMID and MN move by 0.2 to 0.6 V) until about 0.8 ns after the edge. The breakpoints
ended 150 ps after the edge, the step had grown to 80 ps, and the kit's model met its NaN
iterate in the slew (startup-bench-ramp-nan.md). The main deck's HOLD rise at slow_cold
has a similar slew, taken in steps of up to 100 ps, and ran.

A hand run of the failing deck that saved every node showed the state above. The node that
ngspice names is only the first of its list.

**Fix.** Both decks now place breakpoints at most 10 ps apart for 2 ns after HOLD rises (a
dummy pulse of 20 ps period on its own node, 1 GOhm to ground), after the 1 ps corners
over the edge itself. The run from vdd at slow_cold then completes. Its figure does not
depend on the breakpoints: precharge_high_ns reads 141.19 ns with pulses 4 ps apart over
1, 2 or 4 ns, with pulse periods of 20 and 40 ps over 2 ns, and with trap in place of gear
(hand runs of the bench's deck).

`make crossings BENCHES=startup` on commit 3d271c2 (schematic, with lockdet on the bias,
startup-bench-lockdet-load.md) reads at slow_cold:

| figure | value | limit |
|---|---|---|
| startup_ns | 312.3 ns | 300 (missed) |
| precharge_ns | 55.3 ns | 100 |
| vmid_rout_ohm | 321.6 Ohm | 300 (missed) |
| precharge_leak_na | 0.35 nA | 5 |
| bias_start_ns | 257.0 ns | |
| precharge_high_ns | 141.2 ns | |

The two misses are the circuit's at that corner. The failed run on commit ade1ad9 had
printed 313.1 ns and 321.6 Ohm before it stopped. Note
that precharge_high_ns at slow_cold is longer than the logic's precharge wait of 21 REFD
cycles (84 ns). MN's lift to 1.18 V, 0.52 V above vdd, lasts under 1 ns after HOLD rises
on a filter near vdd. It was not changed here.
