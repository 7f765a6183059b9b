# Loop bench: the transient stopped at the reference buffer's edges (fixed)

**Failure.** At the fast corner (ff, 0.735 V, -40 C) the loop bench's passes stopped with
"Timestep too small ... trouble with node ref_in", the step collapsing to 5e-24 s. The
300 ns closed loop stopped under every setting of the bench's old ladder: trap at 4.8 ns,
trap with chgtol 1e-16 at 27 ns, and gear with chgtol 1e-16 once ended right after its
initial solution without an error line and once ran past the bench's 50-minute budget.

**Cause.** One Newton iterate of the kit's BSIM-CMG turns NaN when a whole driver edge falls
inside one time step, and ngspice evaluates at that iterate again after it rejects the step,
so every retry is NaN. With a 4 ps cap that happens at the buffer's fastest edges (CKS
switches in 1.3-1.7 ps at fast, REFD in 3.2-3.7 ps). The node in the message is only the
first node of ngspice's list that no source holds, so REF_IN was never the place, and the
earlier guesses about REF_IN's input stage and its gate charge are withdrawn. The delay
line's output DLB is fast too. A first version that protected the output edges alone stopped at
fast 2278 ps after a rising reference edge, which is where DLB rises (278 ps after the
falling edge), under both of its settings.

**Fix.** Breakpoints every picosecond, from a dummy PWL source on its own node (1 GOhm to
ground), over every group of the buffer's edges: the rising-edge outputs (CKSB, CKS, REFD,
then PULSE), the falling-edge outputs, and DLB falling (the pulse's end) and rising. Each
window runs from 15 ps before the group's first edge to 20 ps after its last. The edges are
measured at the run's corner. The first open-loop pass has a single reference pulse and
breakpoints over the whole period after it, and it measures the edges that place the
breakpoints of every later pass. Trap, the 4 ps cap and the default chgtol stay. A pass
that stops is run again with breakpoints every 0.5 ps over windows twice as wide.
The breakpoints have since gone to 2 ps apart (1 ps for the second setting), and the first
pass now covers 1 ns after each edge of its pulse (doc/notes/loop-bench-cost.md).

Delays from the reference source's edge, measured in the first open-loop pass of each
corner's bench run (schematic):

| corner | CKSB, CKS, REFD after the rising edge | the same after the falling edge | DLB falling | DLB rising |
|---|---|---|---|---|
| tt | 57.5-61.3 ps | 58.2-62.9 ps | 340.2 ps | 370.2 ps |
| slow | 66.8-72.9 ps | 66.7-73.8 ps | 462.1 ps | 512.6 ps |
| fast | 50.7-54.1 ps | 52.1-55.5 ps | 262.4 ps | 277.7 ps |

With the breakpoints the closed loop runs to its end at every corner under the first
setting. The runs below are `signoff sim signoff/autssp.toml loop --corner X` (schematic,
commit 7afe279 with this change's working tree, 56 closed-loop cycles, lpf R1 1.3 kOhm,
C1 50 pF, C2 2.5 pF, refbuf as drawn). CPU time is that of the
bench's ngspice runs (user and sys), the band pick on the oscillator included.

| corner | locked_cycles | spe_ps | spur_dbc | power_mw | closed-loop time points | CPU time |
|---|---|---|---|---|---|---|
| tt | 50 | 1.993 | -59.54 | 0.5096 | 94145 | 21.6 min |
| slow | 51 | 3.027 | -61.65 | 0.4212 | 95210 | 21.2 min |
| fast | 50 | 1.572 | -61.43 | 0.6549 | 94318 | 23.2 min |

The slow run had `gminsteps=0` in benches/osc.sp for its band pick
(doc/notes/vco-bench-timestep.md). Every pass of these runs shows neither a stop nor a
singular matrix.

A second fast run (the study of doc/notes/loop-step-halving.md, whose windows end one
breakpoint later) read 50 cycles, 1.564 ps, -58.86 dBc and 0.6549 mW.

The fine steps also sharpen the phase figures. With 4 ps steps at the sampling edges the
locked phase error read 3.29 ps at tt and 3.58 ps at slow in CI, against 1.99 ps and 3.03 ps
in the runs above. Halving the step at the edges moves spe_ps by 0.01 ps or less
(doc/notes/loop-step-halving.md).
