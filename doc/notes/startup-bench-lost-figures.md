# Start-up bench: a failed run took the other runs' figures with it

**Failure.** When the start-up bench's run from vdd stopped at slow_cold
(startup-wake-nan.md), the crossings record and the pending list read all four of its rows
as not measured. The bench had printed startup_ns 313 ns and vmid_rout_ohm 321.6 Ohm, both
over their limit of 300, before the run failed, but those figures stood only in its
command.log.

**Cause.** signoff takes no figure from a command bench that exits non-zero, so a figure
printed ahead of a failure never reaches its row. The bench also ran its three simulations
as one sequence: a failure in the supply ramp or in the DC runs would have skipped every
later run, and vmidbuf_on_ua, vmidbuf_off_ua and release_step_mv were printed only after
the DC runs, although the supply ramp measures them.

**Fix.** The three runs (supply ramp, DC runs, precharge from vdd) are independent, and the
bench now runs each of them whatever the others did. Each run prints its figures as soon as
it has them, and a failure is printed on stderr as it happens. At the end the bench fails,
exits 1 and names every run that failed, so a failure still fails the row. The figures of a
failed bench are still not judged by signoff, but every figure measured stands in the
bench's command.log, so the pending list can quote it. The bench's tests check this with
fake runs: the last or the first run failing, a figure that is not finite, and the exit
status and message of `python3 -m autssp.bench startup`.
