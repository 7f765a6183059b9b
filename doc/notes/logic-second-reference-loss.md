# Logic: a second reference stop before CLEAR raised no loss

**Failure.** The logic case reference_stopped_twice holds REFD high for 40 periods in lock,
lets the loop lock again under AUTO_RELOCK with REFLOST left set, and then holds REFD low
for exactly 1024 periods. On commit 9e90d7d (the case added, the watchdog unchanged) it
missed: the sequencer was still in LOCKED more than 1500 periods after the second stop
(`signoff sim signoff/autssp.toml logic --corner tt --out build/logic-r26-before`, 3 misses
of 34, the other two the listed search_picks_nearest_band and div_late_1100ps).

**Cause.** The REFD domain took a loss from the rise of the synchronised REFLOST. REFLOST is
sticky until CLEAR, so after the first stop the watchdog's second expiry set a flop that
was already set, and the REFD domain saw no change. The lock detector could not see the
stop either. Over 1024 periods the DIV counter gains exactly 1024 edges, and the 10-bit
count difference reads that as the normal count. The pins were right, because REFLOST
still held LOCK low and LOL high, but the sequencer never left LOCKED, so AUTO_RELOCK never
recalibrated after the second stop.

**Fix.** Every expiry of the watchdog now flips a toggle in the DIV domain. The toggle
crosses into the REFD domain through its own two flops, and a change between the second
and a third flop is the loss, whatever REFLOST holds. REFLOST crosses on a separate
two-flop synchroniser for STATUS and the register's LOCK bit. The quiet count already
stopped at 16, so a stop of any length gives one expiry. A count that wrapped would expire
every 32 DIV cycles, and an even number of toggles would read as no loss. flow/autssp_logic.sdc
bounds both crossings to 500 ps. The change adds three flops.

On commit 79024c2 the case passes: the sequencer left LOCKED 4 periods after REFD's
return and locked again. Every other case keeps its outcome, with failures 2 (the same two
listed misses), cases 34 and reset_unknowns 0 (`signoff sim signoff/autssp.toml logic
--corner tt --out build/logic-r26`).

Through the stock flow on the same commit (`signoff sim signoff/autssp.toml flow --corner
tt --out build/flow-r26`) the logic has no violations, a worst setup slack of 0.327 ns
(slow) and a worst hold slack of 0.009 ns (fast), 356.0 um2 and 3108 cells, against 0.323
ns, 0.008 ns, 355.9 um2 and 3122 cells on commit 70f3b58. The worst hold path now starts
at the expiry synchroniser's second flop, a REFD-domain path.
