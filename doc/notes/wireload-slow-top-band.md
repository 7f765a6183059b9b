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

Both benches fail at slow_2x in the model's block runs, before signoff reads any figure:
"sam_b0/sam_op.log: Warning: singular matrix: check nodes xcp.gup and vdd#branch". The
sampler's block run at band 0 (the lock band at slow_2x) meets a singular matrix in its
operating point, and ngspice's gmin stepping then completes. autssp/sim.py voids every run
whose log holds a singular matrix, as it should. This is the kind of path-dependent
operating point that doc/notes/blocks-sampler-op-singular.md describes, met at a band that
no 1x corner locks in. The loop bench had printed its transistor figures before the block
runs stopped it (build/wireload/loop/slow_2x/spec/loop/slow_2x/command.log), and signoff
judges none of them: 34 locked cycles, a static phase error of 3.60 ps, a spur of
-60.4 dBc and 0.450 mW.
