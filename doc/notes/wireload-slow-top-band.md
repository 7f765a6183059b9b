# vco: the slow corner's headroom is lost with the wire loads doubled (open)

**Failure.** With every wire load doubled, the osc bench at slow_2x reads 8.053 GHz at
code 0 and VCTRL 0.50 V, under the 8.14 GHz of slow_headroom (`signoff sim
signoff/wireload.toml osc --corner slow_2x`, schematic). CI's run on commit 071358b read
8.688 GHz at slow, and the osc bench at slow on commit 0cacf77 read the same
(`signoff sim signoff/autssp.toml osc --corner slow`). range_high
(7.75 GHz) still holds at slow_2x, and the least band overlap falls from 0.479 to 0.384
band. The loop bench at slow_2x locks at 7.75 GHz in band code 0 at VCTRL 0.342 V, where
it locked in code 2 in CI's run, so the top band is the last one left at that corner.

**Cause.** Most of the loss comes from the wire loads of the band bank's plates (p10 to
p35), not from the ring nodes. At code 0 every bank switch is off, and each plate's
0.15 fF sits in series with a bank capacitor of 0.55 to 17.6 fF, so almost all of it adds
to the ring node's load: six plates put about 0.9 fF on each node beside the node's own
0.15 fF. We split the loads in hand runs of the osc bench's code-0 deck at slow (VCTRL
0.50 V, the deck and header of the loop bench's run at slow_2x, wireload set per net):

| loads at 2x, the rest at 1x | code 0 at slow |
|---|---|
| none | 8.693 GHz |
| every net | 8.058 GHz |
| the vco's own nets | 8.040 GHz |
| the 18 bank plates | 8.146 GHz |
| the ring nodes n1, n2, n3 | 8.571 GHz |
| VP, VN and SMPI | 8.695 GHz |
| the nets between blocks (SMP, DVI, OBI, CLK, the divider's outputs) | 8.716 GHz |

**Open.** A small mend would take back the plates' share from the fixed capacitors. In
the same hand deck, Cf1 to Cf3 at 4.5 fF in place of 5.0 fF give 8.430 GHz at slow with
every wire load doubled (4.0 fF give 8.839 GHz, and 9.607 GHz at 1x). Less fixed
capacitance makes the bank's first step larger (doc/notes/vco-slow-headroom.md), so the
steps, the overlap and the loop's lock band would have to be read again with the osc,
model and loop benches at every corner. That was not run.

## The slow corner's loop and model benches

Both benches failed at slow_2x in the model's block runs, before signoff read any figure:
"sam_b0/sam_op.log: Warning: singular matrix: check nodes xcp.gup and vdd#branch". The
sampler's block run at band 0 (the lock band at slow_2x) met a singular matrix in its
operating point, and ngspice's gmin stepping then completed. autssp/sim.py voids every run
whose log holds a singular matrix, as it should. The loop bench had printed its transistor
figures before the block runs stopped it, and signoff judges none of them: 34 locked
cycles, a static phase error of 3.60 ps, a spur of -60.4 dBc and 0.450 mW.

**Cause.** The operating-point deck of the sampler runs holds REFD and DIV low, and with
both clocks low the PFD's b nodes hold only charge (as in doc/notes/blocks-fll-pfd-start-state.md).
In hand runs of that deck at slow_2x (the header of `signoff sim signoff/wireload.toml
model --corner slow_2x`, the deck of its band-0 run at VCTRL 0.3397 V, here at 0.35 V) BU
and BD sat at 0.45 V and UP and DN at 11 mV with the deck's 10 GOhm shunts, and at 0.27 V
and 0.61 V with 1 GOhm. No other node moved by 2 mV. The failure is not one of the doubled loads: the same deck at slow 1x meets
the same singular matrix at this VCTRL, and CI's runs at slow solve at their own VCTRL
values.

**Fix.** The operating point leaves the PFD out, since it only loads REFD in these decks,
and every pass starts it reset, armed with UP, DN and RST low (PFD_HELD in
autssp/blocks.py), as the divider cell is started (doc/notes/blocks-sampler-op-singular.md).
With it left out, no node of the deck moves by 0.5 mV when the shunts change from 1 to
100 GOhm (slow_2x at 0.35 V, fast at 0.32 V). Hand runs of `operating_point` alone, VCTRL
0.20 to 0.50 V in steps of 0.01 V and at 0.3397 V, at tt, slow and fast with wireload 1
and 2:

| deck | runs with a singular matrix |
|---|---|
| commit 737b1dd | 0.3397 V at slow and slow_2x, 0.36 V at fast and fast_2x |
| commit af8f3fd | 0.32 V at fast and fast_2x |

A further 60 runs on af8f3fd at 0.305 to 0.365 V (the lock VCTRL of tt_2x, 0.3532 V, and of
fast_2x, 0.3625 V, among them) at the same six corners met none.

The model bench at tt (`signoff sim signoff/autssp.toml model --corner tt`, commit
af8f3fd, 14.8 CPU-minutes, the model on the schematic's block runs) gave a jitter of
0.573 ps, a slowest cold start of 2.948 us and 16 locked ratios, as CI's run on commit
071358b did. Its bandwidths span 48.5 to 61.1 MHz and its phase margins -6.2 to 8.8 deg,
where CI read 48.5 to 74.4 MHz and -20.8 to 8.8 deg. The same bench on commit 737b1dd gave
CI's 74.35 MHz and -20.8 deg at N 16. Every ratio found the same band and VCTRL in both
runs, and the 7.75 GHz sampler curve kept its slope (K_sam 1.679 V/rad at N 31). The
4 GHz curve (band 43) did not: K_sam at N 16 fell from 3.66 to 2.66 V/rad. The PFD's start
state moves REFD's edge by 0.014 ps, and that alone lands the curve's points elsewhere.
This is the slope's scatter of doc/notes/blocks-sampler-slope-scatter.md (open), not a
change of the sampler, but the model's largest bandwidth and least phase margin at tt
move with it.

At slow_2x the model bench now gets through its block runs (`signoff sim
signoff/wireload.toml model --corner slow_2x`, commit af8f3fd, 12.4 CPU-minutes, the model
on the schematic's block runs, outside `python3 -m autssp.wireload`, so its record is not
updated). The sampler's operating point at band 0 and VCTRL 0.3397 V solved without a
singular matrix. Every ratio locks (16, the slowest at N 16 in 2.72 us), the jitter at
N 31 is 0.924 ps, the bandwidths span 36.6 to 53.5 MHz and the phase margins -5.5 to
16.4 deg, so loop_bandwidth and phase_margin are missed there as at tt_2x. The loop bench
at slow_2x and the model bench at fast_2x were not run again.

**Open.** At fast and fast_2x the deck still meets a singular matrix at VCTRL 0.32 V
("check nodes n.xcomp.nror#di and vdd#branch"; dynamic and true gmin stepping fail, and
source stepping solves), at the compensator's replica pull-up, where no node holds only
charge. Two nodesets were tried in hand runs and kept out: XR at VCTRL moved the failure to
0.35 V at slow and to 0.44 V at fast, and the pump's and compensator's nodes from their
own operating point (pump, compensator and bias alone) failed in that smaller deck at slow,
0.3397 V. The cause is not found, so a model run whose lock or 4 GHz curve falls near
0.32 V at fast will stop there.

**Reverted and restored.** The fix above (commit af8f3fd) was in the two CI runs on a clean
clone that reached the loop's closed loop (commits c633bd5 and 663b8e7), in which
model_agreement, met at fast on commit 071358b with 7.2%, read 27.6% and 28.5% at fast. It
was reverted (commit 226c781) to test it as the cause. CI on 226c781 read 28.53% at fast
again, and its model bench at fast stopped on a singular matrix in the old operating point
(sam_b63, xvco.bb1), so the fix is not the cause and was restored. The miss came from the
model's tuning curve at the lock (doc/notes/loop-bench-lock-grid.md).
