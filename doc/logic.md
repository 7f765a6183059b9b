# Control logic

The logic (rtl/, SystemVerilog, top module `autssp_logic`) brings the PLL from reset to
lock by itself and keeps watching it. It runs on REFD, the buffered 250 MHz reference,
except for a Gray counter and a reference watchdog clocked by DIV. After reset it waits
for the bias, precharges the loop filter to VMID, finds the oscillator band by counting
DIV against REFD, lets the frequency-locked helper (FLL) acquire alone behind its narrow
dead zone, checks that the control voltage sits inside its window, and then hands the loop
to the sampler with the FLL parked behind its wide dead zone. LOCK rises once the last 64
cycles look locked. Every wait on the analog loop has a time-out that ends in CAL_FAIL, so
no fault can leave the sequence hanging.

After reset the loop starts on its own at N = 31 (7.75 GHz) with EN, AUTO_RELOCK and DCCEN
set. A user who wants another ratio writes NDIV, which restarts the calibration.

| module | file | job |
|---|---|---|
| autssp_logic | autssp_logic.sv | top level, wiring only |
| autssp_seq | autssp_seq.sv | sequencer, band search, time-outs |
| autssp_divcount | autssp_divcount.sv | Gray counter on DIV, read on REFD's falling edge |
| autssp_fllmon | autssp_fllmon.sv | FLLACT reader and FLLCLR pulse (falling edge of REFD) |
| autssp_lockdet | autssp_lockdet.sv | LOCK condition and the loss-of-lock rules |
| autssp_refwatch | autssp_refwatch.sv | reference watchdog in the DIV domain, REFLOST |
| autssp_resetsync | autssp_resetsync.sv | reset synchroniser, one in each clock domain |
| autssp_regs | autssp_regs.sv | register block, sticky flags |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| RST_N | in | 1 | reset, active low: asserts at once, released through a synchroniser in each clock domain |
| REFD | in | 1 | the logic's clock, from refbuf |
| DIV | in | 1 | divided oscillator, from mmd; clocks the Gray counter only |
| FLLACT | in | 1 | dzpump's set-dominant latch: the FLL pumped since the last clear |
| VLO, VHI | in | 1 | vwin: VCTRL below 0.25 V, above 0.45 V; low while WINEN is low |
| VSOK | in | 1 | lockdet: held VSAM within its window around VREF |
| REG_ADDR, REG_WDATA, REG_WE | in | 3, 8, 1 | register port, sampled on REFD's rising edge |
| BAND | out | 6 | band code, 0 fastest, 63 slowest |
| P | out | 4 | divide ratio N = 16 + P |
| HOLD | out | 1 | precharge VCTRL and the R1-C1 node to VMID |
| FLLEN, DZW | out | 1 | FLL enable, wide dead zone |
| SSEN | out | 1 | sampler pump enable |
| WINEN | out | 1 | vwin's enable: its comparators run, and VLO and VHI can rise, only while it is high |
| FLLCLR | out | 1 | clears FLLACT, one REFD cycle long |
| DCCEN | out | 1 | duty-cycle corrector enable (CTRL.DCCEN) |
| LOCK | out | 1 | locked, and no REFLOST since the last clear |
| LOL | out | 1 | loss of lock or REFLOST seen since the last clear (sticky) |
| REG_RDATA | out | 8 | read data, registered: valid one REFD cycle after REG_ADDR |

Every output leaves a flop with an asynchronous reset, except LOCK and LOL, which are each
gated by the REFLOST flop (see Reference loss). The outputs are therefore defined while
RST_N is low whatever the other inputs do.

## Registers

Registers are 8 bits wide and written on REFD's rising edge while REG_WE is high.

| address | name | access | reset | content |
|---|---|---|---|---|
| 0 | CTRL | read/write | 0x07 | bit 0 EN, bit 1 AUTO_RELOCK, bit 2 DCCEN, bit 3 BAND_FORCE |
| 1 | NDIV | read/write | 31 | divide ratio, 16 to 31 |
| 2 | BAND | write: forced code, read: code in use | 63 | bits 5..0 |
| 3 | STATUS | read only | 0x00 | see below |
| 4 | CLEAR | write 1 to clear | | same bit positions as STATUS (LOL, CAL_FAIL, ERR, REFLOST) |
| 5-7 | | unused | | a write sets ERR |

| STATUS bit | name | meaning |
|---|---|---|
| 0 | LOCK | the loop is locked now and REFLOST is clear (as the LOCK pin) |
| 1 | LOL | sticky: a loss of lock was seen |
| 2 | DONE | the calibration (search, FLL, window check) has finished and the lock wait has begun |
| 3 | CAL_FAIL | sticky: a wait timed out or no band fits |
| 4 | ERR | sticky: a refused write |
| 5 | FLLACT | the last FLLACT read |
| 6 | REFLOST | sticky: REFD stopped while locked (held in the DIV domain, read through two flops) |

A write to NDIV outside 16..31, or to an unused address, sets ERR and changes nothing else.
A legal NDIV write restarts the calibration, and so does a CTRL write that sets EN while
it was clear. Clearing EN stops the sequence with every loop control low. With BAND_FORCE
set the next calibration skips the search and uses the forced code, which the window check
never steps. Writes to STATUS are ignored. A new event wins over a clear in the same cycle.
The register port takes its first write on the third REFD edge after RST_N rises, once the
REFD domain's reset synchroniser has released.

## Sequence

```
 reset -> BIAS -> PRECHARGE -> SETTLE <-> MEASURE -> PICK -> FLL <-> CHECK -> LOCK_WAIT <-> LOCKED
                      ^          (one trial a bit)    |      |        |          |            |
                      |                               +------+--------+----------+            |
                      |                               |  no band, time-out, third VLO/VHI     |
                      |                               v                                       |
                      |                           FAILED (CAL_FAIL)                           |
                      +------------ loss of lock or REFLOST, with AUTO_RELOCK ----------------+
```

REFLOST counts as a loss of lock once REFD runs again. Without AUTO_RELOCK a loss of lock
sends LOCKED back to LOCK_WAIT.

| state | HOLD | FLLEN | DZW, SSEN | WINEN | leaves when | time-out |
|---|---|---|---|---|---|---|
| BIAS | 0 | 0 | 0 | 0 | BIAS_CYCLES have passed (first start after reset only) | |
| PRECHARGE | 1 | 0 | 0 | 0 | PRECHARGE_CYCLES have passed | |
| SETTLE, MEASURE | 1 | 0 | 0 | 0 | every band bit has been decided | a trial never exceeds SEARCH_WINDOW |
| PICK | 1 | 0 | 0 | 0 | next cycle: the nearer of two bands, or CAL_FAIL if no band comes within 1/16 | |
| FLL | 0 | 1 | 0 | 0 | 32 cycles with one DIV edge each, the last 16 with no valid FLLACT read of 1 | FLL_TIMEOUT |
| CHECK | 0 | 1 | 0 | 1 | VLO or VHI read after CHECK_CYCLES | at most two retries |
| LOCK_WAIT | 0 | 1 | 1 | 0 | the lock condition holds | LOCK_TIMEOUT |
| LOCKED | 0 | 1 | 1 | 0 | loss of lock, or REFLOST once REFD runs again | |
| FAILED, IDLE | 0 | 0 | 0 | 0 | a restart | |

The controls leave through flops one cycle after the state, so a state decode never
glitches onto the analog blocks. HOLD stays high through the search so that every count
is taken with VCTRL at VMID.

| parameter | default | time |
|---|---|---|
| BIAS_CYCLES | 87 | 348 ns |
| PRECHARGE_CYCLES | 21 | 84 ns |
| SETTLE_CYCLES | 4 | 16 ns a trial |
| SEARCH_WINDOW | 100 | 400 ns, the longest trial |
| CHECK_CYCLES | 3 | 12 ns a window check |
| FLL_WINDOW | 16 | the quiet run; the count run is twice this |
| FLL_TIMEOUT | 500 | 2 us a try |
| LOCK_TIMEOUT | 500 | 2 us |

The bias and precharge waits are twice the start-up bench's times at slow, rounded up to
whole REFD cycles: the bias settles in 172.0 ns and the precharge in 40.7 ns
(`signoff sim signoff/autssp.toml startup --corner slow` on commit baa3bdd, schematic). The
two waits take 432 ns together, more than the 0.3 us that the start-up budget gives them,
because the bias settles slowly under the pump's mirrors (doc/notes/bias-start-loads.md).
The measured times themselves (212.8 ns at slow) stay within 0.3 us. A restart after the
first start skips the bias wait, and the precharge wait also covers a filter left at vdd
(precharge_high_ns, 68.4 ns at slow on commit d7aab54, doc/notes/vmidbuf-sink.md).

### Band search

The search is binary over BAND, one bit at a time from bit 5, with VCTRL held at VMID.
Each trial sets a code, waits SETTLE_CYCLES and then counts DIV edges against REFD cycles.
At the target every REFD cycle carries one DIV edge, so after k cycles a count c above k
means the band is too fast. Quantisation can move c by one edge at each end of the count,
so the trial stops as soon as c >= k + 2 (too fast) or c <= k - 2 (too slow), and
otherwise at k = 100, where a count of 100 against 99 resolves 1%. A band far from the
target is decided in a few cycles, and only the trials near it take the full window. For
example, a band 5% fast reads c = k + 2 at about k = 40.

A trial that reads fast keeps its bit set (a slower code is needed). The last trial read
fast and the last read slow are the two bands either side of the target, and PICK keeps the
nearer one by comparing |c - k| / k of both. If every trial read slow, code 0 gets one more
trial. When the nearer band is still more than 1/16 away, no band can reach the target at
mid-range control (or DIV is dead, which counts zero), and CAL_FAIL is set. At N = 31 the
search took about 1 us in the model (see Results), within the 1.2 us budget.

### FLL and the control window

The FLL runs alone (DZW and SSEN low) until the last 32 REFD cycles each held exactly one
DIV edge and the last 16 had no valid FLLACT read of 1. With a narrow dead zone near
80 ps, 16 quiet cycles bound the frequency error near 0.25%. That bound is wider than the
sampler loop's hold range (signoff/pending, hold_range_handover), and a hand-over 0.25%
off is not captured on transistors: a loop run at tt, N = 31, handed over 0.25% fast,
slipped phase. Lock from cold relies on the FLL's residual being smaller, as the model's
cold starts show (model bench, handover_mhz). The window check then reads VLO and VHI. VLO
means the band is too fast for mid-range control, so the band steps one code slower (+1)
and the FLL acquires again. VHI steps one code faster. After two steps, or at either end
of the codes, a third hit sets CAL_FAIL.

vwin runs only during the window check, so that its comparators draw no current and put
no kick on VCTRL while the sampler loop runs. CHECK lasts CHECK_CYCLES REFD cycles and
reads VLO and VHI on the edge that ends it. WINEN leaves its flop one cycle into CHECK, so
the comparators run for two cycles before the read, and vwin's latch closes for the read
on the REFD fall before it. WINEN drops one cycle after CHECK ends. While WINEN is low vwin
holds VLO and VHI low, so a stale VLO or VHI cannot reach a later check.

### Lock and loss of lock

LOCK rises when, over the last 64 cycles, every cycle held exactly one DIV edge, no valid
FLLACT read saw 1 with the wide dead zone, and VSOK was high in at least 60 of them. The
window slides, so LOCK can rise on the first cycle that satisfies it.

While locked, any one of these sets LOL and drops LOCK:

- VSOK low in at least 8 of the last 32 cycles,
- a DIV count other than 64 in a 64-cycle window,
- two successive valid FLLACT reads of 1.

With AUTO_RELOCK the calibration then starts again from the precharge. Without it the
controls stay as they are and the detector returns to its lock wait (with its time-out).
LOL stays set until CLEAR clears it.

lockdet's window is one-sided (doc/notes/lockdet-early-edge.md). VSOK reads low only where
the held VSAM falls below VREF - W, and a slipping loop passes through that part of the
phase in about 31% of each beat. A 0.1% slip beats at about f_ref / 32, so it reads about
ten low cycles in a row every 32 cycles, and 16 low cycles in 32 would never be reached.
The count of low cycles slides over the last 32 cycles (a shift register of VSOK), so a
run of low cycles is counted whole wherever it falls. Counted in fixed blocks of 32, a
slip beating at exactly f_ref / 32 could split its run across the same block boundary
every time and never trip.

### False loss of lock

A rule that trips on fewer low cycles has less margin against noise, so the rate of false
trips is computed from the model (`make false-lol`, autssp/false_lol.py). The edge-by-edge
model runs locked at N = 31 (band 16, which the search picks there at tt) with
benches/logic/model_tt.json and seeded Gaussian noise on each sampling instant, and each
cycle reads VSOK as lockdet does: low where the held VSAM lies below vdd/2 - vsok_window
(0.0747 V). The measured held curve reaches that threshold 11.77 ps late of the crossing.
N = 31 is the worst ratio, because at lower frequencies the held curve falls more slowly
(at 4.0 GHz it stays above the threshold over the 40 ps that its block run covers).

The sampled noise is white, so given the loop's own phase before a sample, a cycle reads
low with probability Q((11.77 ps - phase) / sigma). The run gives that phase for every
cycle (the sampled offset less that cycle's noise draw). From these probabilities we
compute how often the count of a 32-cycle window first reaches 8 at its last cycle. The
binomial figure takes every cycle at the run's mean probability, as if independent. The
correlated figure takes each cycle's own probability over every window of the run, which
keeps the correlation of the loop's phase (its ripple and its wander). It still treats the
cycles of a window as independent given that phase, and so ignores that a low reading
pumps the next phases early, which lowers their probability: the figure errs high. A run
at 4.5 ps rms checks it against a direct count.

| sampled noise, rms | loop phase: mean, rms | lows seen | p_low | p_low from the phase | binomial, a day | correlated, a day | events seen, expected (correlated) |
|---|---|---|---|---|---|---|---|
| 2 ps | 2.60 ps, 1.65 ps | 28 | 1.4e-4 | 1.8e-4 | 7.3e-11 | 9.6e-8 | 0, 9e-16 |
| 3 ps | 2.44 ps, 2.16 ps | 1112 | 5.6e-3 | 5.7e-3 | 54 | 6.4e3 | 0, 6e-5 |
| 4.5 ps | 2.17 ps, 2.81 ps | 6956 | 3.48e-2 | 3.51e-2 | 5.4e7 | 4.0e8 | 0, 3.7 |

These are model figures: `python3 -m autssp.false_lol --noise-ps 2 3 4.5` (`make false-lol`)
on commit 92d30b2, seed 1, 2 x 10^5 cycles at each level after 3000 to settle, with
benches/logic/model_tt.json (block runs on the schematic at tt from CI's model bench on
commit 32adef7, with the model's corrected gain, K_sam 1.679 V/rad at the lock point), 27
CPU-minutes in all. At 2 ps rms the rule trips falsely about once in 30,000 years by the
higher figure, far within the limit of one a day. At 3 ps rms it would trip 54 to 6400
times a day (every 13 s to 30 min), so the rule holds while the sampled noise stays near
2 ps rms, with the jitter estimate at 0.57 ps rms at tt (doc/noise.md). The loop spreads
2 ps of sampled noise into 1.65 ps rms of phase before the sample. At 4.5 ps the run
counted no event where the binomial figure expects 0.5 and the correlated one 3.7, so the
correlated figure errs high, as expected, and we take it as the bound.

### Reference loss

While REFD stops, no flop in its domain moves: LOCK would stay high, and a stop of 1024
cycles would wrap the 10-bit count back to a normal one. A watchdog in the DIV domain
covers this (autssp_refwatch). A flop toggles on every REFD rising edge, and its level is
carried into the DIV domain through two flops. The watchdog counts the DIV cycles in which
that level has not changed, and it is armed only while LOCK, also carried over through two
flops, is high. After 16 DIV cycles without a change the watchdog expires: it sets the
sticky REFLOST flop in the DIV domain and flips an expiry toggle. REFLOST holds the LOCK pin
low and the LOL pin high at once, because their own flops in the REFD domain cannot move
while REFD is stopped.

REFLOST and the expiry toggle each reach the REFD domain through two flops. REFLOST is
STATUS bit 6. Each change of the expiry toggle counts as a loss of lock, so LOL sets and,
with AUTO_RELOCK, the calibration starts again from the precharge once REFD returns. A
loss is raised by every expiry, not by REFLOST's rise, because REFLOST may still be set
from an earlier stop that was never cleared, and the lock detector cannot always see a
stop of its own: over a stop of exactly 1024 cycles the count wraps back to a normal one
(doc/notes/logic-second-reference-loss.md). The quiet count stops at 16, so a stop of any
length gives one expiry. The pins stay held until REFLOST is cleared through CLEAR, whose
request reaches the DIV domain as a toggle through two flops. LOCK therefore returns only
after the clear, even when the loop has locked again, so that a user who polls LOCK cannot
miss a reference loss.

REFD itself is never sampled with DIV. In lock DIV sits at a fixed skew from REFD, so such
a sample would be constant (the watchdog would fire after every lock), or random where the
skew falls inside the flop's window. The toggle changes once a REFD cycle instead. A sample
caught mid-change either repeats the old level or takes the new one early, and the next
sample moves on, so two DIV cycles in a row without a change cannot come from a running
REFD.

REFLOST sets on the 19th DIV edge after REFD's last rising edge: two edges through the
synchroniser and one to compare, then 16 without a change (76 ns at 250 MHz). A shorter
stop leaves REFLOST clear, and LOL then sets once REFD returns because the DIV count over
the stop is off. Note that the watchdog needs DIV: if the oscillator stops as well, it
cannot fire.

### Reset

RST_N asserts every flop at once and is released through a two-flop synchroniser in each
clock domain (autssp_resetsync), so that its release never lands inside a flop's recovery
window and the flow can time it. The REFD domain leaves reset on the second REFD rising
edge after RST_N rises, the DIV domain on the second DIV rising edge. The DIV domain stays
in reset until DIV runs. The flops on REFD's falling edge (the FLLACT reader and the read
of the count) take the REFD domain's reset, which is released half a cycle before their
first edge.

### Reading FLLACT

FLLACT is sampled on REFD's falling edge, about 2 ns from any PFD event, through two flops,
and FLLCLR is clocked on the same edge. A read of 1 that is valid starts a one-cycle FLLCLR
pulse and masks the next three reads. Two of them hold samples taken before the clear
could act. The third is the sample taken as the pulse ends, which reads 0 whenever the
pulse erased a new event. With DIV held 1.1 ns late, for instance, the dzpump fires every
cycle, the valid reads are 1, 1, and LOL sets. Counting that third read would give 1, 0,
1, 0 and hide the fault.

## Testbench

The logic bench (`python3 -m autssp.bench_logic`, signoff bench `logic`) runs the RTL in
Icarus under cocotb and closes its loops around the edge-by-edge model (autssp/loop.py)
with the parameters in benches/logic/model_tt.json. Each REFD period the harness
(benches/logic/harness.py) reads the controls, steps the model and turns the period into
pins: REFD, a 200 ps DIV pulse at each model edge, VLO, VHI and VSOK 1 ns after REFD
rises (VLO and VHI held low while WINEN is low, as vwin holds them), and FLLACT from a
set-dominant latch that the model's set intervals drive and FLLCLR clears through two kit
inverters (20 ps, an estimate) and the latch's delay. Seeds are fixed and every limit is a
count of cycles. Where a case needs a loop held at its target for many cycles, a light
stand-in (SteadyLoop) replaces the model: one DIV edge a period at a fixed skew from REFD,
VSOK high, VLO, VHI and FLLACT quiet. A case can also hold REFD high or low while DIV runs
on, as when the reference stops.

| case | stimulus | passes when |
|---|---|---|
| cold_start_n31 | reset | LOCK within 1000 cycles, then 256 cycles with LOCK high and LOL low |
| cold_start_n16 | reset, NDIV = 16 | the same |
| search_picks_nearest_band | reset at N = 16, 23, 31 | the searched band's error at VMID is within 1% of the best band's |
| unreachable_target | oscillator scaled by 0.5 at N = 31 | CAL_FAIL within 2000 cycles, no LOCK, loop controls low |
| dead_oscillator | no DIV edges | the same |
| vctrl_low_steps_band | VLO forced in the searched band | band steps to the next slower code, FLL acquires again |
| vctrl_high_gives_up | VHI always | two steps faster, then CAL_FAIL, no LOCK |
| bad_register_writes | in lock: NDIV 15, NDIV 32, address 6 | ERR each time, registers unchanged, LOCK held, ERR clears |
| enable_and_ratio_restart | in lock: EN cleared, then set; then NDIV = 20 | loop controls low with EN clear, LOCK again after each restart, at N = 20 |
| relock_after_frequency_step | in lock: oscillator 8% fast | LOL, then LOCK again (AUTO_RELOCK) and held, LOL sticky until cleared |
| div_late_1100ps | in lock: DIV 1.1 ns after REFD | LOL within 64 cycles |
| div_late_dead_zone_100ps | in lock: DIV late by the wide dead zone + 100 ps | LOL within 64 cycles |
| div_early_dead_zone_10ps | in lock: DIV early by the wide dead zone + 10 ps | LOL within 64 cycles |
| div_early_dead_zone_200ps | in lock: DIV early by the wide dead zone + 200 ps | LOL within 64 cycles |
| fll_reads_alone_set_lol | in lock: DIV late by the wide dead zone + 100 ps, VSOK held high | LOL within 16 cycles |
| single_fll_event | in lock: DIV late by the wide dead zone + 100 ps for one cycle | no LOL, LOCK held for 256 cycles |
| slip_at_handover | from the hand-over: sampler pump off, oscillator 1/992 fast (the sampled phase beats at f_ref / 32), FLLACT quiet | LOCK never rises (or LOL sets) |
| slip_in_lock | the same, from lock | LOL within 96 cycles (the count rule would need about 500) |
| phase_noise_holds_lock | 2 ps rms of sampled phase noise | lock, then 2000 cycles with no LOL |
| vsok_rule_sliding_window | SteadyLoop, in lock with AUTO_RELOCK clear, VSOK forced low: 8 in a row; 4 + 4 spanning 32 cycles, at 5, 21 and 40 cycles into lock; 4 + 4 spanning 33 cycles; 7 within 32 | LOL for each of the first four, none for the last two |
| skew_minus_40ps, skew_minus_11ps, skew_plus_7ps | SteadyLoop from reset, DIV 40 ps before, 11 ps before, 7 ps after REFD | LOCK within 1000 cycles, then 10^4 cycles with no REFLOST, no LOL and LOCK high |
| skew_plus_40ps, skew_plus_11ps, skew_minus_7ps | the same at the opposite signs | the same |
| reference_stopped_high_short, reference_stopped_low_short | SteadyLoop in lock, REFD held high (after one last rising edge) or low for 4 periods | LOCK, LOL and REFLOST unmoved during the stop; LOL within 128 cycles after it, then LOCK again; REFLOST never set |
| reference_stopped_high_long, reference_stopped_low_long | the same for 2048 periods, twice the count's wrap | REFLOST within 20 periods, with LOCK low and LOL high from then to the end of the stop; after it STATUS shows REFLOST and LOL, the sequencer locks again with the pins still held, and after CLEAR LOCK is high and LOL low for 256 cycles |
| reference_stopped_twice | SteadyLoop in lock, REFD held high for 40 periods, no CLEAR, then held low for exactly 1024 periods (one wrap of the count) | after each stop the sequencer leaves LOCKED within 5 periods of REFD's return and locks again (AUTO_RELOCK), holding LOCKED for 256 cycles after the first relock; LOCK low and LOL high throughout the second stop |

The skews are the loop bench's pfd_skew_ps at slow, tt and fast (REFD less DIV: -39.1,
-10.0 and +8.0 ps, CI on commit 5535839, transistors), rounded to whole picoseconds and
run at both signs, since the simulator orders coincident edges arbitrarily and every edge
must fall apart from REFD's.

The held-DIV cases show the logic a DIV edge at a fixed offset from REFD together with the
dzpump events that such an edge makes behind the wide dead zone, while the model keeps
running underneath. An early edge belongs to the next REFD edge. DIV 1.1 ns late reaches
the dzpump only while the wide dead zone is shorter than that, whereas the case at the dead
zone plus 100 ps does whatever the measured zone.

Separate reset tests (benches/logic/reset.py) count the outputs that are ever x or z:

| case | stimulus | passes when |
|---|---|---|
| reset_clears_unknowns | every input unknown, RST_N asserted, REFD running in reset, then released with the inputs at rest | no output unknown |
| release_near_refd | REFD and DIV running (DIV 1 ns after REFD), RST_N released 2, 1 and 0 ps before and 1 and 2 ps after a REFD rising edge | no output unknown; the DIV count reads 0 until the DIV domain counts, then one edge a cycle, from the sixth REFD edge at the latest |
| release_near_div | the same near a DIV rising edge | the same |

The bench prints `failures` and `cases` (both modules' cases), and `reset_unknowns`, and
names each failed case on a `# miss:` line. It exits non-zero when Icarus or cocotb cannot
run.

autssp.cosim.cold_starts() runs the same harness from reset once a ratio
(benches/logic/cold_start.py) for the model bench's lock_us and locked_n.

### In the transistor loop

The loop bench can also run this RTL in its closed loop on transistors, inside ngspice
through d_cosim and Icarus (`make loop-logic C=tt`, or the configuration's loop bench when
it runs `autssp.bench loop_logic`). The testbench module benches/loop_logic_top.sv resets
the logic and presets it to the lock wait that a finished search and FLL would leave, and
the logic then clocks on the core's own REFD, counts its DIV, reads its FLLACT, VLO, VHI
and VSOK, and drives every control through a kit inverter. doc/notes/loop-logic.md has the
hook-up and the runs.

### Results

With benches/logic/model_tt.json (block runs on the schematic from the model bench at tt
in CI on commit 32adef7), 32 of the 34 cases pass and reset_unknowns is 0 (`signoff sim
signoff/autssp.toml logic --corner tt` on commit 79024c2, about 1.6 minutes of CPU time).
The misses are search_picks_nearest_band and div_late_1100ps. At N = 16 the search picks band 43, 1.76%
off at VMID, where the best band is 0.72% off. The case passed on the same parameters
with the model's oscillator curve drawn as straight lines, and misses since the curve is
the monotone cubic (doc/notes/logic-search-pick-cubic.md). The second miss is
div_late_1100ps. DIV 1.1 ns late
lies inside the measured wide dead zone at tt (1.17 ns), so the dzpump stays idle and no
rule of the logic can see the late edge (doc/notes/logic-div-late-dead-zone.md). In the
same run slip_in_lock set LOL 13 cycles into the slip, by the VSOK rule, and the long
reference stops set REFLOST 19 DIV edges after REFD's last rising edge (20 periods into
the stop held high, 19 into the stop held low, whose last edge comes a period earlier).
In reference_stopped_twice the sequencer left LOCKED 4 periods after the second stop. The
reset synchroniser delays every start by two REFD cycles (8 ns). The model bench's
cold-lock figures quoted in doc/ come from runs without it.

The held-DIV cases check only that LOL sets, not which rule set it, and they can pass
under the planted FLLCLR-mask slip (tests/faults/logic-fllclr-mask.patch) by the count
rule. Where the held offset begins, one count reads two DIV edges, and the count rule then
sets LOL at the end of its 64-cycle window (doc/notes/logic-held-div-count-rule.md). The
case fll_reads_alone_set_lol therefore holds VSOK high and allows 16 cycles, which two
valid reads of 1 need at most, so that only the FLLACT rule can pass it. It
passes on the clean logic and misses under the slip, and signoff plants the slip through
`bench_logic --require fll_reads_alone_set_lol`. On commit f2e8528 the slip made that case
miss, together with div_late_dead_zone_100ps and both early cases, and the command exited
with `required cases missed`. The planted NDIV range slip
(tests/faults/logic-ndiv-range.patch) fails bad_register_writes and is planted the same
way, which on commit f2e8528 also ended in `required cases missed`.

With a rule of 16 low cycles in 32 in place of 8 (a hand run of the same cases with
VSOK_LOW_MAX = 16), slip_in_lock set no LOL within 96 cycles and
vsok_rule_sliding_window missed its first pattern, eight low cycles in a row.

## Implementation flow

The logic goes through the stock OpenROAD flow (ORFS in $FLOW_HOME) on the asap7 platform
with its LVT cells. `flow/run.sh FOLDER` runs ORFS's Makefile with flow/config.mk from
synthesis to the final report, leaving out only the GDS merge. Yosys reads rtl/ with
read_slang, which ORFS calls when SYNTH_HDL_FRONTEND is slang. Synthesis maps at the slow
Liberty (CORNER = WC), and every later step times both corners: slow (the kit's SS Liberty,
0.63 V, 100 C) and fast (FF, 0.77 V, 25 C). The flow bench (`make flow`, signoff bench
`flow`) runs the script in its own folder and reads the flow's own reports.

The constraints are in flow/autssp_logic.sdc, in ps and fF.

| constraint | value |
|---|---|
| REFD | 4000 ps (250 MHz) |
| DIV | 2064 ps, its fastest (7.75 GHz / 16) |
| clock uncertainty | 50 ps setup, 20 ps hold |
| derate | 5%, early and late, on cells and nets |
| REG_ADDR, REG_WDATA, REG_WE | input delay 0 to 1500 ps |
| VSOK | input delay 700 to 1500 ps (lockdet's strobe closes about 0.7 ns after REFD rises) |
| VLO, VHI | input delay 0 to 2100 ps (vwin's latch is open while REFD is high) |
| outputs | output delay 0 to 1500 ps, 3 fF |
| limits | slew 150 ps, fanout 32, inputs driven by BUFx2 |

The port delays count from the mean arrival of REFD at the registers. The flow skips its
own repair after the clock tree, and flow/post_cts.tcl reads the SDC again with the tree
built, so that `at_mean_arrival` (/opt/signoff/sdc.tcl) can name a register clock pin as
the reference, and then repairs setup and hold.

REFD and DIV are unrelated until lock, so every crossing is bounded by a maximum delay
without clock latency, and its hold check is dropped, because the receiving flop samples
at any phase.

| path | bound |
|---|---|
| RST_N to the four flops of the reset synchronisers | 500 ps |
| FLLACT to the first flop of its synchroniser | 500 ps |
| REFD toggle, LOCK and the clear toggle to the first flops in the DIV domain | 500 ps |
| REFLOST and the expiry toggle to the first flops of their synchronisers on REFD | 500 ps |
| Gray count to its first flops on REFD's fall | 2000 ps, under one DIV period |
| REFLOST to the LOCK and LOL pins | 1000 ps inside the block |

The synchronisers' outputs release every other flop, and those paths are timed as
recovery and removal checks in their own domain: at 2064 ps in the DIV domain, and at
half a period for the flops on REFD's falling edge.

`signoff sim signoff/autssp.toml flow --corner tt --out build/flow` on commit 79024c2 gave
the figures below, from the flow's routed layout with its own OpenRCX parasitics. The run
took 19.8 CPU-minutes (user and sys of the flow) and 12.5 minutes on two cores, two thirds
of it in the detailed router (doc/notes/flow-cpu-time.md).

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.327 ns | 0.390 ns |
| worst hold slack | 0.037 ns | 0.009 ns |
| power | 211 uW | 290 uW |

| figure | value |
|---|---|
| routing DRC, antenna, unrouted nets | 0, 0, 0 |
| max slew, capacitance, fanout violations | 0, 0, 0 |
| cell area | 356.0 um2 in a core of 751 um2 |
| cells | 3108 |

The worst setup path is FLLCLR, which leaves a flop on REFD's fall and must reach the pin
1500 ps before the next rise. The longest paths between registers end in the sequencer's
band register (seq.BAND), with 0.49 ns to spare at slow. The area and cell count leave out
fill cells and include 253 tap cells, 344 tie cells (nearly all on the set pins of the 341
flops) and 145 hold buffers. The power is the flow's report_power at each corner, with
OpenSTA's default activity (a toggle rate of 0.1 on the inputs, propagated through the
logic) and DIV running at its fastest, so it overstates the locked logic, where DIV runs
at 250 MHz. The clock trees take 36% of it at slow and 41% at fast.
