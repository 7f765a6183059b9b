Design review
=============

The plan's faults fall into four groups: R1-R10 from the first review, S1-S5 from the
second, R11-R13 from the changes for S1-S5, and R14-R18 from the landed design's CI run,
with R19-R23 from the changes for R14-R18. Each fault is shown with a failing case, and its
fix is covered by a row of signoff/autssp.toml, a bench, a logic case or a recorded run. A
"row" is a ``[[spec]]`` row of the locked limits; "pending" means that the item stands in
signoff/pending with its reason. Status figures come from ``signoff run
signoff/autssp.toml`` in CI unless another run is named.

Severity is *high* where the fault breaks a binding row or the loop's lock, *medium* where it
costs margin, time or a diagnosis.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - 128-fin pump sources at a few uA sit in weak inversion, so sigma(dI/I) is 5-24%
       against 3% on every one of 16 seeds
     - high
     - sources of about 40 uA in strong inversion, each at least 8000 fin-lengths, long L as
       one instance; mismatch measured with each path enabled alone and fully steered
     - row pump_mismatch at every corner, 16 seeds (bench pump)
     - met at tt, slow and fast
   * - R2
     - the band plan missed both ends of the range (7.77 GHz at the slow top, 4.45 GHz at the
       fast bottom) and left gaps between 6% bands
     - high
     - tt span 2.4-11.5 GHz with corner factors that include cscale, plus 10%; 6-bit bank of
       near-constant ratio, bands at least 8% wide
     - rows range_low, range_high, band_overlap at every corner (bench osc)
     - met at tt, slow and fast
   * - R3
     - one count in 32 is 3.1%, so the band search can stop 7.6% off while a band tunes
       +-3%; VCTRL near 0.1 V while the early decisions count
     - high
     - 1% resolution in the last decisions, the nearer of the last two bands kept; VCTRL
       precharged to VMID while the search counts; a band step after the FLL when VCTRL lies
       outside 0.25-0.45 V
     - rows lock_every_n and cold_lock (bench model, the logic in Icarus around the model);
       the logic bench's cold starts
     - met: every ratio locks from cold at every corner, 2.45 us at slow (model bench)
   * - R4
     - the sampler pump out-holds a 10 uA dead-zone pump up to 400 ps beyond its zone, so
       FLLACT fires every cycle and LOCK never rises; the FLL rings (zeta about 0.14)
     - high
     - the FLL acquires alone (SSEN low, dead zone at most 100 ps, 50-100 uA), then SSEN and
       a 1 ns dead zone (DZW)
     - row lock_typical (locked cycles count only with FLLACT low); rows lock_every_n,
       cold_lock
     - lock_typical met at tt; hand-over in the model's cold starts
   * - R5
     - FLLACT cleared on the REFD edge that reads it, so LOCK rested on the count alone; the
       count window sampled by DIV edges that lock parks next to REFD
     - high
     - set-dominant FLLACT latch (dzpump) cleared by the logic after it has read it; a
       free-running Gray count sampled on REFD's falling edge
     - logic bench: cold starts with DIV aligned to REFD in lock, cases with FLL activity
       in lock (DIV late and early)
     - the cases pass; logic_failures stays pending for an R12 miss
   * - R6
     - a dead divider never ends "read once stopped"; a TSPC cell that drops edges reads
       slow, so the search runs to code 0
     - medium
     - count by difference (a dead DIV reads 0 and ends in CAL_FAIL); a time-out on every
       wait; BAND resets to the slowest code; divider headroom of at least 1.1
     - row divider_headroom at every corner (bench div); the logic bench's dead-oscillator
       case
     - headroom met at every corner; logic case in the logic bench
   * - R7
     - C2 = C1/10 gives 37 deg at 18 MHz (31 deg with slow RC) after the half-period
       sampling delay
     - high
     - C2 = C1/20 and a loop designed from the measured gains
     - rows loop_bandwidth and phase_margin at every corner and every N (bench model)
     - unmet with the plan's filter (crossover far above 25 MHz from the measured gains);
       three redesign attempts recorded and rejected, the last two meeting both rows in the
       model but not the transistor loop's pull-in (doc/notes/loop-bandwidth-redesign.md),
       pending
   * - R8
     - a 10 fF hold behind about 0.5 kOhm lags by about 5 ps; slow clock edges open the gate
       early; leakage alone used the 1 ps budget at K_pd 1.5 uA/rad
     - high
     - C_h about 3 fF, R_on C_h at most 0.5 ps at slow, CKS edges at most 5 ps, the budget
       split by term
     - row static_phase_error at every corner (bench loop)
     - unmet: pending row static_phase_error
   * - R9
     - a 15-fin precharge gate leaks about 130 nA at ss 125 C, 2.3 ps of static phase error
     - medium
     - T-switch on each filter node, at most 5 nA into VCTRL when off
     - row static_phase_error at slow; row precharge_switch_leakage (1.91 nA at slow,
       startup bench on commit d7aab54, doc/notes/lpf-precharge-settling.md)
     - switch leakage met; static_phase_error pending
   * - R10
     - settling from a 30 ps preset (about 155 ns), a 20 ps step (about 140 ns) and 128 ns
       locked do not fit in a 400 ns run, and take about 600 ns at 6 MHz
     - medium
     - one transient whose preset offset is the step: the model comparison over its first
       40 cycles, the locked window from the rest, about 300 ns; at most 400 instances
     - rows lock_typical, lock_every_corner, model_agreement (bench loop); CI's time
     - 44 reference cycles a corner, breakpoints at the buffer's edges; model_agreement
       met at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - S1
     - nothing compares VCTRL with the 0.25-0.45 V limits; a target 0.9 of a 5% step from the
       last code leaves 4.5% to the loop, about 0.17 V in an 8% band
     - high
     - vwin, a transistor window comparator on VCTRL (VLO, VHI); after the FLL settles the
       logic steps the band towards mid-range and retries at most twice, then CAL_FAIL
     - det bench (thresholds, offsets, leakage) at every corner; the logic's band-step rule
       in the logic bench; row lock_every_n
     - built: vwin with its det rows met at every corner (offset sigma 4.6 mV at most,
       leakage 97 pA at slow, read right two cycles after WINEN rises); WINEN comes from
       the logic; the model takes vwin's measured thresholds
   * - S2
     - LOCK rests on the count and FLLACT, which a 1 ns dead zone lets pass while the
       sampler loop slips (0.1% off drifts 4 ps a cycle)
     - high
     - lockdet: VSAM within a window around VREF each cycle (VSOK); LOCK needs it in 60 of 64
       cycles, VSOK low in 16 of 32 sets LOL
     - det bench; the logic bench's slipping-loop case
     - lockdet built with a one-sided window (doc/notes/lockdet-early-edge.md); the LOL
       rule of 16 low in 32 misses a slip with it (pending lock_vsam_window)
   * - S3
     - no bench ramps the supply: bias start-up and precharge are assumed (VMID's 1 kOhm plus
       R1 into 57.5 pF takes 0.68 us to 1% at slow)
     - medium
     - a start-up bench on transistors at every corner; its times set the sequencer's waits
       and the model's cold start
     - startup bench at every corner; rows startup_time, precharge_time and cold_lock
     - built: 212.8 ns at slow, 191.9 ns at tt, 197.8 ns at fast (startup bench on commit
       d7aab54); the logic waits twice the slow times (432 ns, over the plan's 0.3 us), and
       the model's cold start at slow locks in 2.60 us (model bench on commit 59c36cd)
   * - S4
     - the duty bench drives the buffer from 45% only: a corrector that lengthens the high
       time by 6% but shortens it by 1% passes, while OBI at 55% stays near 54%
     - medium
     - the dcc bench drives from 45% and from 55% sources (wider if OBI's measured duty lies
       outside); the osc bench prints OBI's duty
     - row duty at slow and fast, both sources, 16 seeds (bench dcc)
     - met: 49.2-51.6% over 16 seeds from either source at slow and fast (dcc bench on
       commit b8eb8bd); OBI's duty is 50.0 / 50.8 / 50.3% at tt / slow / fast, so the two
       sources cover it
   * - S5
     - FLLCLR clears FLLACT on the cycle after a read of 1, so with DIV held 1.1 ns late the
       reads go 1, 0, 1, 0 and LOL never sees two in a row: about 10 ps of error with LOCK
     - high
     - the FLLACT sample taken at the end of an FLLCLR pulse is not valid; two successive
       valid samples reading 1 set LOL
     - logic bench: DIV held 1.1 ns late, and early by the dead zone plus 10 ps and 200 ps;
       fll_reads_alone_set_lol (DIV late, VSOK high) with the planted FLLCLR-mask slip
       (fault fllclr_mask)
     - built; the slip is caught

Review of the changes for S1-S5
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R11
     - VMID at 1.3-3.2 kOhm precharges 57.5 pF to 1% in 497 ns at slow; a factor-2 wait
       makes 994 ns against 0.3 us, so cold lock passes 3 us; each VLO/VHI retry adds an
       unbudgeted 0.3 us
     - high
     - each filter node through its own T-switch from a VMID buffer of at most 0.3 kOhm that
       runs only while HOLD is high (1% in about 85 ns); one retry budgeted (2.7 us in all)
     - startup bench at every corner; rows precharge_time, vmid_output_resistance,
       precharge_switch_leakage and cold_lock
     - built: vmidbuf of 100 Ohm at slow, 1% in 40.7 ns at slow (68.4 ns from vdd), switch
       leakage 1.91 nA at slow (startup bench on commit d7aab54)
   * - R12
     - a +-5 ps VSOK window lies inside the loop's own sampled phase noise plus its static
       offset, so 64 clean cycles take 0.8-100 us and 4-of-8 gives a false LOL every
       0.4-70 us
     - high
     - W is the held value of a 10 ps error at 7.75 GHz's slope (about 0.25 V); LOCK on VSOK
       in at least 60 of 64 cycles, LOL on VSOK low in at least 16 of 32; lockdet offset
       sigma at most 10 mV
     - det bench; the logic bench's cases with phase noise (about 2 ps rms, seeded) and with
       a slipping loop
     - logic rule built; the model reads VSOK one-sided as lockdet does, and the
       phase-noise case passes; the LOL rule for a one-sided window is open (pending
       lock_vsam_window)
   * - R13
     - with DIV early by more than the dead zone, the PFD pulse spans REFD's rising edge
       where FLLACT was sampled: every read after the first is 1 and ends an FLLCLR pulse,
       so none is valid and LOL never sets, while 2-8 ps of error holds with LOCK high
     - high
     - FLLACT sampled and FLLCLR clocked on REFD's falling edge through two flops; FLLCLR
       pulses only after valid reads of 1
     - logic bench: DIV early by the dead zone plus 10 ps and plus 200 ps, with the latch's
       and inverters' delays
     - rule built and its cases pass; see S5 for the planted slip

Third review
------------

These faults come from CI's run of the landed design (loop bench transients at every
corner, the model bench) and from cases run on the logic outside the logic bench.
R19-R23 come from the changes for R14-R18.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R14
     - with lockdet one-sided, a 0.1% slip reads VSOK low in about 31% of cycles, so 16 low
       in 32 never fires and LOL rests on the count alone
     - high
     - LOL on VSOK low in at least 8 of 32 while locked, over a sliding history; no false LOL
       with 2 ps rms of sampled phase noise in the model
     - logic bench: the slipping loop and the noisy good loop
     - met: 8 low in the last 32 cycles over a sliding history; false LOL about 1e-7 a day
       at 2 ps rms and 54 to 6400 a day at 3 ps (model with its corrected gain, make
       false-lol on commit 92d30b2, doc/logic.md); slip and window cases pass (logic bench
       on commit b8ae7d9)
   * - R15
     - the loop's small-signal gain is 4-5 times too high at tt, and cutting the pump current
       or R1 cut the hold range Q_sat R1 K_vco f_ref below the 1-3.5 MHz that the sampler
       loop must pull in
     - high
     - two conditions: f_c 7-15 MHz with at least 50 deg, and df_hold at least twice the
       hand-over error, by a wider linear range at full pump current
     - rows loop_bandwidth, phase_margin and jitter (bench model); df_hold_mhz and the
       pulled-in error at every corner
     - open, for the loop's redesign (pending loop_bandwidth, phase_margin, jitter)
   * - R16
     - while REFD stops, LOCK stays high and a stop of 1024 cycles wraps the count to a normal
       value; RST_N's release reaches every flop unsynchronised
     - high
     - a DIV-domain watchdog sets a sticky REFLOST that drops LOCK and sets LOL; a two-flop
       reset synchroniser in each clock domain
     - logic bench: reference stopped high and low, short and long; reset released near
       each clock's edges
     - met in the logic bench on commit b8ae7d9 (reference stops of 4 and 2048 periods, high
       and low; reset released on and near each clock's edges); the reset synchronisers'
       release paths and the watchdog's crossings are timed in the logic's flow, with
       1.7 ns of slack on the release paths (flow bench on commit 70f3b58)
   * - R17
     - the model's small-signal gain is about 2.3 times the transistors': it holds a
       period-2 cycle of 2.8 ps at tt where the transistors settle flat
     - high
     - find where the model's K_pd departs from the loop's; a figure of the project's own
       comparing the two tails after the step
     - loop bench at every corner: row model_tail (tail_error_pct)
     - cause found and fixed in part: the pump's table was measured with VSAM steady before
       each pulse (a third too much charge) and the sampler curve's slope came from a step of
       the pooled points (1.5 to 2 times too steep), doc/notes/model-loop-gain.md; the model
       settles at every corner (step_error_pct 5.8 / 9.0 / 7.2% in CI on commit
       071358b), but model_tail is met at slow only (pending). The rest is traced in
       doc/notes/model-tail.md: the bench reads the kicked crossing, the 0.1 V oscillator
       grid misses the bend at fast, and a 25 mV grid broke a cold start at fast
   * - R18
     - vwin's leakage aim of 10 pA into VCTRL was never derived; the plan allows 5 nA for the
       filter's switches, and 1 nA moves the lock point by about 0.01 ps
     - medium
     - vwin leaks at most 1 nA into VCTRL at slow; its strobe enable WINEN comes from the
       logic, high only while CHECK reads VLO and VHI
     - det bench rows of the project's own (leakage at slow, offsets, lockdet's kick); the
       logic bench's VLO and VHI cases with vwin's outputs held low while WINEN is low
     - met: 51 pA with WINEN high and 97 pA with it low at slow, offset sigma 4.6 mV (vwin)
       and 5.0 mV (lockdet) at most, kick 0.17 mV at most (det bench on commit 6981273)
   * - R19
     - K_pd R1 K_vco spreads 4.6:1 from slow to fast while 7-15 MHz allows 2.1:1, so no fixed
       design meets both loop conditions at every corner
     - high
     - the loop's gain spread over corners and N at most 2:1, by design or by a pump-current
       code that the logic sets from the band code found
     - model bench: gain spread, bw_mhz and df_hold_mhz at every corner and N
     - open, for the loop's redesign
   * - R20
     - a lower K_pd multiplies every offset into phase: at 10 MHz the pulsed pump's 1.3 fC
       offset alone is 2.8 ps
     - high
     - pump offset charge about 0.15 fC at every corner and seed; the static phase error
       budget re-derived term by term before the redesign's transistor changes
     - row pump_pulse_mismatch (tightened with the redesign); static_phase_error
     - open, for the loop's redesign
   * - R21
     - a watchdog that samples REFD with DIV reads a constant in lock, so REFLOST would fire
       after every lock
     - high
     - a REFD toggle flop synchronised into the DIV domain clears the watchdog, armed only
       while locked
     - logic bench: DIV at each corner's measured skew for 10^4 cycles, REFD stopped high
       and low
     - met: no REFLOST at skews of -40, -11, -7, +7, +11 and +40 ps over 10^4 locked cycles
       each (logic bench on commit b8ae7d9)
   * - R22
     - 8 of 32 in fixed blocks has little noise margin, and a slip of f_ref/32 can split its
       low run across two blocks forever
     - high
     - a sliding 32-cycle history; the false-LOL rate from the measured per-cycle low
       probability at 2 and 3 ps rms, with its correlation, under one a day
     - logic cases; the rate printed with its run
     - met: the history slides (a VSOK pattern case), and the slip cases beat at f_ref/32;
       false-LOL rates as for R14
   * - R23
     - the loop bench starts at the lock value, so no hand-over frequency error is pulled in,
       and a 7-15 MHz loop needs 0.23-0.33 us to settle a 20 ps step
     - medium
     - the FLL's quiet run and dead zone bound the hand-over error within df_hold / 2; the
       loop bench presets VCTRL off lock by twice that error
     - loop bench, loop-with-logic run, model bench
     - open, for the loop's redesign

Fourth review
-------------

The fourth review read CI's run of the landed design on a clean clone of commit 1aa5ea0
(SIGNOFF OPEN, 28 of 37 items, four faults caught), the closed loop's transients at every
corner, the netlists of vco, bias, vmidbuf, lpf, dcc and outbuf, the watchdog and the reset
synchroniser, and a second set of logic cases. Its faults shape the loop's redesign, which
follows once every part of the specification is built. R24 to R26 are built, and each of
the others that is open stands in signoff/pending under its own key.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R24
     - at slow_cold the startup bench's run with the filter from vdd stops on "timestep too
       small" at 400 ns, and the bench drops the figures of its earlier runs (startup_ns
       313 ns and vmid_rout 321.6 Ohm, each against 300)
     - medium
     - a bench whose later run fails still prints what it measured before; the run from
       vdd mended at slow_cold; the misses listed with their figures
     - make crossings, startup bench at slow_cold; the bench's tests (a failed run keeps the
       others' figures and fails the bench)
     - built: the runs are independent and each prints its figures at once; breakpoints over
       vmidbuf's 0.8 ns wake-up after HOLD rises end the NaN (doc/notes/startup-wake-nan.md).
       At slow_cold startup_ns 312.3 ns and vmid_rout_ohm 321.6 Ohm miss their 300 (make
       crossings BENCHES=startup on commit 3d271c2)
   * - R25
     - the startup bench leaves lockdet off NB and VREF, although the core hangs lockdet's
       tail on NB
     - medium
     - every consumer of NB, PB and VREF in the core sits on the startup bench
     - startup bench at every corner; a test that every cell of the core on NB, PB or VREF
       is on its deck
     - built with the clocks held low: bias_start_ns 168.7 / 171.2 / 184.9 ns at tt / slow /
       fast, within 1 ns of before (signoff sim, the bench of commit 3d271c2,
       doc/notes/startup-bench-lockdet-load.md)
   * - R26
     - a second reference loss before CLEAR raises no loss, and a stop of exactly 1024
       cycles wraps the DIV count to a normal value, so the sequencer stays LOCKED
     - high
     - every watchdog expiry is a new loss, crossing into the REFD domain as a toggle; the
       watchdog's quiet count saturates, so a stop gives one expiry
     - logic case reference_stopped_twice (a 40-period stop, a relock under AUTO_RELOCK
       without CLEAR, then a stop of exactly 1024 periods)
     - met in the logic bench on commit 79024c2, where it missed on 9e90d7d (the sequencer
       still LOCKED more than 1500 periods after the second stop); the crossings are timed in
       the logic's flow (flow bench on commit 79024c2)
   * - R27
     - CI's CPU time is the host's: the same work took 195 CPU-minutes on one host and 72 on
       another
     - medium
     - CI's CPU figure stated with the tt osc bench's CPU time of the same run; the closed
       loop's two-run form where its settling run would pass 30 minutes a corner
     - ci_cpu, with the host figure
     - open (pending review_R27, ci_cpu)
   * - R28
     - the loop's per-cycle gain a is 3.0 / 1.4 / 2.2-2.5 at tt / slow / fast where 8-20 MHz
       needs 0.2-0.5, and near the sampled pole at -1 a few percent of gain decide between
       settling and ringing
     - high
     - the routes to a lower gain costed; the static phase error budget re-derived for the
       chosen route before transistors change; model_tail judged again on that loop
     - rows loop_bandwidth, phase_margin, model_tail, static_phase_error
     - open (pending review_R28 and those rows)
   * - R34
     - the model bench's phase margin comes from the continuous loop with a half-period
       delay, far from the sampled loop near f_ref/3
     - medium
     - bw_mhz and pm_deg from the sampled loop in z
     - model bench pm_deg against a sampled fit of the loop bench's waveforms
     - open: bw_mhz and pm_deg come from the sampled loop (model bench at tt, slow and fast
       on commit 29fbd72, doc/notes/model-loop-conditions.md); the comparison with a
       sampled fit of the loop bench's waveforms is not made (pending review_R34)
   * - R35
     - the tuning slope within a band falls 2-3 times across the lock window, and PULSE is
       285 / 398 / 213 ps wide at tt / slow / fast, so a gain code from the band cannot see
       where VCTRL sits
     - medium
     - the tuning nearly linear over 0.25-0.45 V (slope within 1.3:1, printed for each band)
       or the window narrowed; the pump's charge independent of the pulse's width
     - osc bench slope spread per band; model bench gain spread
     - open (pending review_R35)

Review of the changes for R24-R28
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R29
     - a cut sized from a one-cycle fit of the transistor step (a "3-6x" cut) still leaves
       about 28-33 MHz at tt, and the spread over corners and N exceeds the window's 2.1:1
     - high
     - the cut sized from the block gains (6-15x at tt, 5-12x at fast, 3-7x at slow), a
       window of 8-20 MHz, a gain code from the band unless the spread fits without it
     - model bench bw_mhz and pm_deg on the chosen route's block runs
     - sized on paper (doc/notes/loop-redesign.md): k 4.04-7.71 from BAND[5:3], 8.6-19.2
       MHz and 59-64 deg in the model, spread 2.49:1; blocks not built (pending review_R29)
   * - R30
     - the two-run form read from ten transistor cycles at the open-loop preset leaves
       1.7-2.9 ps of drift in spe_ps, and its behavioural run has no sampler kick
     - high
     - an oscillator fitted to the ring's in-loop offset, the transistor run started from the
       settling run's end, spe_ps bracketed and refused above a drift bound, the form chosen
       by a fixed cycle-count rule
     - the loop bench at slow, both forms, one host
     - open (pending review_R30)
   * - R31
     - a lower Q' turns every charge offset into more phase, and the sampler's own part
       leaves almost nothing of 2 ps at slow
     - high
     - a signed budget per corner at the route's Q', the sampler's part cut first
     - the spe split deck at slow and fast; static_phase_error
     - budget derived on paper (doc/notes/loop-redesign.md): the pump's pulsed offset within
       +-0.2 fC and the sampler's part at 1.55 ps or less at slow; not built (pending
       review_R31)
   * - R32
     - a lower K_vco or R1 divides the hold range but not the disturbances it must take up
       (about 6 MHz at slow against a hold range of about 7 MHz)
     - high
     - at slow the cut comes from the pump's linear range; the model carries the kick
     - model bench df_hold_mhz; loop bench at slow preset off lock by twice the disturbances
     - df_hold_mhz and handover_mhz printed by the model bench; the kick not in the model
       (pending review_R32)
   * - R33
     - a lower R1 weakens the FLL, which shares it, and a larger C1 precharges 4-8 times
       slower, taking the cold lock at slow to 2.9-3.3 us
     - medium
     - the R1 route costed with a stronger FLL pump or a resistor switched by DZW and a
       stronger precharge, against cold lock
     - model bench cold_lock and lock_every_n; startup bench precharge_ns
     - not taken: the route keeps R1 and C1 and cuts the pump's slope near lock
       (doc/notes/loop-redesign.md)
