"""Cases of the logic bench: autssp_logic around the model at the typical corner."""
import os

import cocotb

from harness import (ADDR_BAND, ADDR_CLEAR, ADDR_CTRL, ADDR_NDIV, ADDR_STATUS, BIT_ERR,
                     BIT_LOCK, BIT_LOL, BIT_REFLOST, CTRL_AUTO_RELOCK, CTRL_DCCEN, CTRL_EN,
                     Harness, SteadyLoop, load_params, new_loop, pfd_sets)

SEED = 1
# A bound on the sequence, not the cold-lock figure, which the model bench prints
COLD_LIMIT = 1000
HOLD_CYCLES = 256          # LOCK must then stay high, with LOL low
FAIL_LIMIT = 2000          # a calibration that cannot succeed must end within this
DETECT_LIMIT = 64          # a held DIV offset must set LOL within this
READ_LIMIT = 16            # two valid FLLACT reads of 1, a clear and its masked reads apart
SLIP_LIMIT = 1000
SLIP_DETECT = 96           # three beats of the slip; the count rule needs about 500 cycles
RELOCK_LIMIT = 1500
NOISE_HOLD = 2000
PHASE_NOISE = 2e-12        # rms, on the sampled phase
# 0.1% fast, so that the sampled phase beats at f_ref / 32: a fixed 32-cycle block would
# split each run of low VSOK cycles at the same place every time
SLIP = 1 + 1 / (32 * 31)
FREQUENCY_STEP = 1.08
SEARCH_RATIOS = (16, 23, 31)
SEARCH_RESOLUTION = 0.01
UNREACHABLE = 0.5          # N = 31 needs 7.75 GHz: every band falls short at this scale
# DIV less REFD at the logic's pins in lock. The loop bench printed pfd_skew_ps (REFD less
# DIV) of -39.1, -10.0 and +8.0 ps at slow, tt and fast (loop bench in CI); both signs
# are run, each edge whole picoseconds away from REFD's.
SKEWS = (-40e-12, -11e-12, 7e-12, 40e-12, 11e-12, -7e-12)
LOCKED_CYCLES = 10_000
STOP_SKEW = -11e-12
STOP_SHORT = 4
STOP_LONG = 2048           # twice the 10-bit count's wrap, after which it reads normal again
WATCHDOG_LIMIT = 20        # periods from the stop to REFLOST: 16 DIV cycles and the synchroniser
CROSSING = 4               # periods for a clear to reach the DIV domain and the pins
STOP_FIRST = 40
STOP_WRAP = 1024           # exactly one wrap of the 10-bit count, which then reads normal
# Periods from REFD's return to the sequencer's LOCK flop falling on a loss: the first period
# of a stop held high has no rising edge, then come two synchroniser flops, the state and
# the LOCK flop.
RETURN_LIMIT = 5

PARAMS = load_params(os.environ["AUTSSP_PARAMS"])


async def start(dut, phase_noise=0.0, n_div=31):
    harness = Harness(dut, PARAMS, new_loop(PARAMS, seed=SEED, phase_noise=phase_noise))
    await harness.reset()
    if n_div != 31:
        await harness.write(ADDR_NDIV, n_div)
    return harness


async def cold_lock(harness):
    locked = await harness.run(COLD_LIMIT, until=lambda r: r.lock)
    assert locked, f"no LOCK within {COLD_LIMIT} cycles from reset"
    held = await harness.run(HOLD_CYCLES, until=lambda r: not r.lock or r.lol)
    assert not held, "LOCK dropped or LOL set in the first cycles after lock"
    return harness.records[-1]


def held_div(harness, offset, first, last=None):
    """Show the logic DIV at `offset` from REFD from period `first` on (to `last`), with
    the PFD's dzpump events that such an edge makes behind the wide dead zone."""
    dead_zone = harness.params.dz_wide
    period_time = harness.period_time

    def hook(k, period):
        if k < first or (last is not None and k > last):
            return period
        if offset >= 0:
            edge = period.t_refd + offset
            refd = period.t_refd
            edges = [edge]
        else:
            # An early edge belongs to the next REFD edge. Where the offset begins, the
            # period keeps its own edge as well so that no count window loses an edge.
            refd = period.t_refd + period_time
            edge = refd + offset
            edges = [edge] if k > first else sorted(period.div_edges + [edge])
        period.div_edges = edges
        period.fllact_set = pfd_sets(refd, edge, dead_zone, harness.params.fllact_delay)
        return period

    return hook


async def expect_cal_fail(harness):
    failed = await harness.run(FAIL_LIMIT, until=lambda r: r.cal_fail)
    assert failed, f"CAL_FAIL not set within {FAIL_LIMIT} cycles"
    assert not any(r.lock for r in harness.records), "LOCK rose on an impossible target"
    await harness.run(32)
    quiet = harness.records[-1].controls
    assert not (quiet.fllen or quiet.ssen or quiet.hold), "loop still driven after CAL_FAIL"


@cocotb.test()
async def cold_start_n31(dut):
    """Cold start at N = 31: LOCK rises and holds."""
    harness = await start(dut)
    last = await cold_lock(harness)
    dut._log.info("lock at %.3f us, band %d, VCTRL %.3f V",
                  next(r.t_refd for r in harness.records if r.lock) * 1e6,
                  last.controls.band, last.vctrl)


@cocotb.test()
async def cold_start_n16(dut):
    """Cold start at N = 16 (NDIV written after reset): LOCK rises and holds."""
    harness = await start(dut, n_div=16)
    last = await cold_lock(harness)
    assert last.controls.n_div == 16
    dut._log.info("lock at %.3f us, band %d, VCTRL %.3f V",
                  next(r.t_refd for r in harness.records if r.lock) * 1e6,
                  last.controls.band, last.vctrl)


@cocotb.test()
async def search_picks_nearest_band(dut):
    """At N = 16, 23 and 31 the searched band's frequency at VMID lies within 1% of the
    target's error in the best band."""
    for n_div in SEARCH_RATIOS:
        harness = await start(dut, n_div=n_div)
        found = await harness.run(COLD_LIMIT, until=lambda r: r.controls.fllen)
        assert found, f"no band searched at N = {n_div}"
        target = n_div * PARAMS.f_ref
        error = {band: abs(PARAMS.frequency(band, PARAMS.vmid) / target - 1)
                 for band in PARAMS.measured_bands()}
        band = harness.records[-1].controls.band
        assert error[band] <= min(error.values()) + SEARCH_RESOLUTION, \
            f"N = {n_div}: band {band} is {error[band]:.2%} off, the best {min(error.values()):.2%}"


@cocotb.test()
async def unreachable_target(dut):
    """No band reaches 7.75 GHz: CAL_FAIL, no LOCK, the loop left idle."""
    harness = await start(dut)
    harness.loop.osc_scale = UNREACHABLE
    await expect_cal_fail(harness)


@cocotb.test()
async def dead_oscillator(dut):
    """No DIV edges at all: every trial of the search counts nothing and CAL_FAIL is set."""
    harness = await start(dut)
    harness.loop.osc_scale = 0.0
    await expect_cal_fail(harness)


@cocotb.test()
async def vctrl_low_steps_band(dut):
    """VLO after the FLL settles in the searched band: the band steps to the next slower
    code and the FLL acquires again."""
    harness = await start(dut)
    await harness.run(COLD_LIMIT, until=lambda r: r.controls.fllen)
    searched = harness.records[-1].controls.band

    def low_in_searched_band(k, period):
        if harness.controls().band == searched:
            period.vlo = True
        return period

    harness.period_hook = low_in_searched_band
    stepped = await harness.run(COLD_LIMIT, until=lambda r: r.controls.band != searched)
    assert stepped, "the band did not step after VLO"
    await harness.run(2)
    last = harness.records[-1]
    assert last.controls.band == searched + 1, f"band {last.controls.band} after VLO in {searched}"
    assert last.controls.fllen and not last.controls.ssen and not last.cal_fail, \
        "the FLL does not acquire again in the stepped band"


@cocotb.test()
async def vctrl_high_gives_up(dut):
    """VHI after every FLL settle: two steps towards faster codes, then CAL_FAIL."""
    harness = await start(dut)

    def always_high(k, period):
        period.vhi = True
        return period

    harness.period_hook = always_high
    await harness.run(COLD_LIMIT, until=lambda r: r.controls.fllen)
    searched = harness.records[-1].controls.band
    failed = await harness.run(FAIL_LIMIT, until=lambda r: r.cal_fail)
    assert failed, f"CAL_FAIL not set within {FAIL_LIMIT} cycles"
    bands = sorted({r.controls.band for r in harness.records if r.controls.fllen})
    assert bands == [searched - 2, searched - 1, searched], f"bands tried: {bands}"
    assert not any(r.lock for r in harness.records), "LOCK rose while VHI stayed high"


@cocotb.test()
async def bad_register_writes(dut):
    """NDIV 15, NDIV 32 and an unused address each set ERR and change nothing."""
    harness = await start(dut)
    await cold_lock(harness)
    before = [await harness.read(a) for a in (ADDR_CTRL, ADDR_NDIV, ADDR_BAND)]
    assert before[1] == 31
    for address, data in ((ADDR_NDIV, 15), (ADDR_NDIV, 32), (6, 0xff)):
        await harness.write(address, data)
        status = await harness.read(ADDR_STATUS)
        assert status >> BIT_ERR & 1, f"ERR not set by a write of {data} to {address}"
        after = [await harness.read(a) for a in (ADDR_CTRL, ADDR_NDIV, ADDR_BAND)]
        assert after == before, f"registers changed by a refused write: {before} -> {after}"
        await harness.write(ADDR_CLEAR, 1 << BIT_ERR)
        status = await harness.read(ADDR_STATUS)
        assert not status >> BIT_ERR & 1, "ERR not cleared"
    assert all(r.lock for r in harness.records[-40:]), "a refused write disturbed the lock"


@cocotb.test()
async def enable_and_ratio_restart(dut):
    """In lock, clearing EN stops the loop; setting it restarts and locks; an NDIV write
    restarts the calibration at the new ratio."""
    harness = await start(dut)
    await cold_lock(harness)
    await harness.write(ADDR_CTRL, CTRL_DCCEN)
    await harness.run(3)
    last = harness.records[-1]
    assert not (last.lock or last.controls.fllen or last.controls.ssen or last.controls.hold), \
        "the loop still runs with EN clear"
    await harness.write(ADDR_CTRL, CTRL_EN | CTRL_AUTO_RELOCK | CTRL_DCCEN)
    await cold_lock(harness)
    await harness.write(ADDR_NDIV, 20)
    await harness.run(3)
    assert not harness.records[-1].lock, "LOCK held across a new ratio"
    last = await cold_lock(harness)
    assert last.controls.n_div == 20 and (await harness.read(ADDR_NDIV)) == 20


@cocotb.test()
async def relock_after_frequency_step(dut):
    """An 8% frequency step in lock: LOL sets, AUTO_RELOCK recalibrates and LOCK returns."""
    harness = await start(dut)
    await cold_lock(harness)
    band = harness.records[-1].controls.band
    harness.loop.osc_scale = FREQUENCY_STEP
    lost = await harness.run(RELOCK_LIMIT, until=lambda r: r.lol)
    assert lost, "LOL not set after the frequency step"
    relocked = await harness.run(RELOCK_LIMIT, until=lambda r: r.lock)
    assert relocked, f"no LOCK within {RELOCK_LIMIT} cycles of the loss"
    held = await harness.run(HOLD_CYCLES, until=lambda r: not r.lock)
    assert not held, "LOCK dropped after the relock"
    assert harness.records[-1].lol, "LOL is sticky until cleared"
    await harness.write(ADDR_CLEAR, 1 << BIT_LOL)
    assert not (await harness.read(ADDR_STATUS)) >> BIT_LOL & 1, "LOL not cleared"
    dut._log.info("band %d before the step, %d after", band, harness.records[-1].controls.band)


async def held_offset_case(dut, offset):
    harness = await start(dut)
    await cold_lock(harness)
    await harness.write(ADDR_CTRL, CTRL_EN | CTRL_DCCEN)
    harness.period_hook = held_div(harness, offset, harness.k)
    lost = await harness.run(DETECT_LIMIT, until=lambda r: r.lol)
    assert lost, f"LOL not set within {DETECT_LIMIT} cycles of DIV held {offset * 1e12:.0f} ps"


@cocotb.test()
async def div_late_1100ps(dut):
    """DIV held 1.1 ns late in lock: the FLL pump fires every cycle and LOL sets."""
    await held_offset_case(dut, 1.1e-9)


@cocotb.test()
async def div_late_dead_zone_100ps(dut):
    """DIV held late by the wide dead zone plus 100 ps in lock: LOL sets."""
    await held_offset_case(dut, PARAMS.dz_wide + 100e-12)


@cocotb.test()
async def div_early_dead_zone_10ps(dut):
    """DIV held early by the wide dead zone plus 10 ps: LOL sets."""
    await held_offset_case(dut, -(PARAMS.dz_wide + 10e-12))


@cocotb.test()
async def div_early_dead_zone_200ps(dut):
    """DIV held early by the wide dead zone plus 200 ps: LOL sets."""
    await held_offset_case(dut, -(PARAMS.dz_wide + 200e-12))


@cocotb.test()
async def fll_reads_alone_set_lol(dut):
    """DIV held late beyond the wide dead zone while VSOK stays high, as when the sampler
    loop holds its phase against the FLL pump: the FLLACT reads alone must set LOL. The
    read taken as a FLLCLR pulse ends may have lost an event that the pulse erased, so it
    must not break the run of valid reads of 1."""
    harness = await start(dut)
    await cold_lock(harness)
    await harness.write(ADDR_CTRL, CTRL_EN | CTRL_DCCEN)
    late = held_div(harness, PARAMS.dz_wide + 100e-12, harness.k)

    def hook(k, period):
        period = late(k, period)
        period.vlo, period.vhi, period.vsok = False, False, True
        return period

    harness.period_hook = hook
    lost = await harness.run(READ_LIMIT, until=lambda r: r.lol)
    assert lost, f"LOL not set within {READ_LIMIT} cycles by the FLLACT reads alone"


@cocotb.test()
async def single_fll_event(dut):
    """One isolated FLL event in lock (DIV late by the wide dead zone plus 100 ps for one
    cycle) is not a loss of lock."""
    harness = await start(dut)
    await cold_lock(harness)
    harness.period_hook = held_div(harness, PARAMS.dz_wide + 100e-12, harness.k, harness.k)
    lost = await harness.run(HOLD_CYCLES, until=lambda r: r.lol or not r.lock)
    assert not lost, "a single FLL event set LOL or dropped LOCK"


def slipping(harness):
    """From now on the sampler pump is dead and the oscillator 0.1% fast; the FLL's events
    are kept from the logic."""
    harness.loop.osc_scale = SLIP

    def controls(k, c):
        c.ssen = False
        return c

    def period(k, p):
        p.fllact_set = []
        return p

    harness.control_hook = controls
    harness.period_hook = period


@cocotb.test()
async def slip_at_handover(dut):
    """The sampler loop slips from the hand-over on, FLLACT quiet: LOCK never rises."""
    harness = await start(dut)
    handed = await harness.run(COLD_LIMIT, until=lambda r: r.controls.ssen)
    assert handed, "no hand-over to the sampler loop"
    slipping(harness)
    await harness.run(SLIP_LIMIT, until=lambda r: r.lol or r.cal_fail)
    records = harness.records
    assert not any(r.lock for r in records) or any(r.lol for r in records), \
        "LOCK rose on a slipping loop and LOL stayed low"


@cocotb.test()
async def slip_in_lock(dut):
    """The sampler loop starts to slip in lock, FLLACT quiet: the VSOK rule sets LOL within
    three beats, long before the DIV count could move."""
    harness = await start(dut)
    await cold_lock(harness)
    slipping(harness)
    first = harness.k
    lost = await harness.run(SLIP_DETECT, until=lambda r: r.lol)
    assert lost, f"LOL not set within {SLIP_DETECT} cycles of a 0.1% slip"
    dut._log.info("LOL %d cycles into the slip", harness.k - first)


@cocotb.test()
async def phase_noise_holds_lock(dut):
    """A good loop with 2 ps rms of sampled phase noise locks and holds LOCK, no false LOL."""
    harness = await start(dut, phase_noise=PHASE_NOISE)
    await cold_lock(harness)
    lost = await harness.run(NOISE_HOLD, until=lambda r: r.lol or not r.lock)
    assert not lost, f"LOL or LOCK low within {NOISE_HOLD} cycles of noisy lock"


async def steady_lock(dut, skew):
    """Reset, then LOCK with a loop held at its target, DIV `skew` after REFD."""
    harness = Harness(dut, PARAMS, SteadyLoop(PARAMS, skew))
    await harness.reset()
    locked = await harness.run(COLD_LIMIT, until=lambda r: r.lock)
    assert locked, f"no LOCK within {COLD_LIMIT} cycles with DIV {skew * 1e12:+.0f} ps from REFD"
    return harness


async def skew_holds_lock(dut, skew):
    harness = await steady_lock(dut, skew)
    lost = await harness.run(LOCKED_CYCLES, until=lambda r: r.reflost or r.lol or not r.lock)
    last = harness.records[-1]
    assert not lost, (f"DIV {skew * 1e12:+.0f} ps from REFD: after {len(harness.records)} "
                      f"cycles REFLOST {last.reflost}, LOL {last.lol}, LOCK {last.lock}")


@cocotb.test()
async def skew_minus_40ps(dut):
    """DIV 40 ps before REFD for 10^4 locked cycles: no REFLOST, LOCK held."""
    await skew_holds_lock(dut, SKEWS[0])


@cocotb.test()
async def skew_minus_11ps(dut):
    """DIV 11 ps before REFD for 10^4 locked cycles: no REFLOST, LOCK held."""
    await skew_holds_lock(dut, SKEWS[1])


@cocotb.test()
async def skew_plus_7ps(dut):
    """DIV 7 ps after REFD for 10^4 locked cycles: no REFLOST, LOCK held."""
    await skew_holds_lock(dut, SKEWS[2])


@cocotb.test()
async def skew_plus_40ps(dut):
    """DIV 40 ps after REFD for 10^4 locked cycles: no REFLOST, LOCK held."""
    await skew_holds_lock(dut, SKEWS[3])


@cocotb.test()
async def skew_plus_11ps(dut):
    """DIV 11 ps after REFD for 10^4 locked cycles: no REFLOST, LOCK held."""
    await skew_holds_lock(dut, SKEWS[4])


@cocotb.test()
async def skew_minus_7ps(dut):
    """DIV 7 ps before REFD for 10^4 locked cycles: no REFLOST, LOCK held."""
    await skew_holds_lock(dut, SKEWS[5])


async def stop_reference(harness, level, cycles):
    """Hold REFD at `level` for `cycles` periods (high: after one last rising edge), while
    DIV runs on. Returns the records of the stop."""
    first = harness.k
    harness.refd_hold = level
    await harness.run(cycles)
    harness.refd_hold = None
    return harness.records[first:]


async def short_stop(dut, level):
    harness = await steady_lock(dut, STOP_SKEW)
    stop = await stop_reference(harness, level, STOP_SHORT)
    assert all(r.lock and not r.lol and not r.reflost for r in stop), \
        "a stop shorter than the watchdog moved LOCK, LOL or REFLOST"
    lost = await harness.run(2 * DETECT_LIMIT, until=lambda r: r.lol)
    assert lost, f"the DIV edges counted over the stop did not set LOL within {2 * DETECT_LIMIT}"
    relocked = await harness.run(RELOCK_LIMIT, until=lambda r: r.lock)
    assert relocked, f"no LOCK within {RELOCK_LIMIT} cycles after the stop"
    assert not any(r.reflost for r in harness.records), "REFLOST set by a short stop"
    status = await harness.read(ADDR_STATUS)
    assert not status >> BIT_REFLOST & 1, "STATUS.REFLOST set by a short stop"


async def long_stop(dut, level):
    harness = await steady_lock(dut, STOP_SKEW)
    stop = await stop_reference(harness, level, STOP_LONG)
    first = next((i for i, r in enumerate(stop) if r.reflost), None)
    assert first is not None and first < WATCHDOG_LIMIT, \
        f"REFLOST not set within {WATCHDOG_LIMIT} periods of the stop (at {first})"
    dut._log.info("REFLOST %d periods into the stop", first + 1)
    held = stop[first:]
    assert all(r.reflost and not r.lock and r.lol for r in held), \
        "LOCK high or LOL low after REFLOST during the stop"
    assert all(r.lock and not r.lol for r in stop[:first]), "LOCK or LOL moved before REFLOST"

    # back: STATUS has REFLOST and LOL, the sequencer recalibrates, the pins stay held
    await harness.run(CROSSING)
    status = await harness.read(ADDR_STATUS)
    assert status >> BIT_REFLOST & 1 and status >> BIT_LOL & 1 and not status >> BIT_LOCK & 1, \
        f"STATUS 0x{status:02x} after the stop"
    relocked = await harness.run(RELOCK_LIMIT, until=lambda r: bool(int(dut.lock_flop.value)))
    assert relocked, f"the sequencer did not lock again within {RELOCK_LIMIT} cycles"
    assert not harness.records[-1].lock and harness.records[-1].lol, \
        "LOCK or LOL left REFLOST's hold before the clear"
    await harness.write(ADDR_CLEAR, 1 << BIT_REFLOST | 1 << BIT_LOL)
    await harness.run(CROSSING)
    last = harness.records[-1]
    assert last.lock and not last.lol and not last.reflost, "the clear did not release the pins"
    status = await harness.read(ADDR_STATUS)
    assert status & (1 << BIT_REFLOST | 1 << BIT_LOL | 1 << BIT_LOCK) == 1 << BIT_LOCK, \
        f"STATUS 0x{status:02x} after the clear"
    lost = await harness.run(HOLD_CYCLES, until=lambda r: r.reflost or r.lol or not r.lock)
    assert not lost, "LOCK, LOL or REFLOST moved after the clear"


@cocotb.test()
async def reference_stopped_high_short(dut):
    """REFD held high for 4 periods in lock: nothing moves during the stop; after it the DIV
    count sets LOL and the loop locks again, with no REFLOST."""
    await short_stop(dut, 1)


@cocotb.test()
async def reference_stopped_low_short(dut):
    """REFD held low for 4 periods in lock: as when held high."""
    await short_stop(dut, 0)


@cocotb.test()
async def reference_stopped_high_long(dut):
    """REFD held high for 2048 periods in lock: REFLOST within 20 periods, with LOCK low and
    LOL high from then on; after the stop the loop locks again, the pins stay held until
    REFLOST is cleared, and LOCK then holds."""
    await long_stop(dut, 1)


@cocotb.test()
async def reference_stopped_low_long(dut):
    """REFD held low for 2048 periods in lock: as when held high."""
    await long_stop(dut, 0)


@cocotb.test()
async def reference_stopped_twice(dut):
    """REFD held high for 40 periods in lock, the loop locked again under AUTO_RELOCK with
    REFLOST left set, then REFD held low for exactly 1024 periods: the second stop is a new
    loss, so the sequencer leaves LOCKED within 5 periods of REFD's return and locks
    again."""
    harness = await steady_lock(dut, STOP_SKEW)
    stop = await stop_reference(harness, 1, STOP_FIRST)
    assert any(r.reflost for r in stop), f"REFLOST not set by a stop of {STOP_FIRST} periods"
    left = await harness.run(RETURN_LIMIT, until=lambda r: not int(dut.lock_flop.value))
    assert left, f"the sequencer still LOCKED {RETURN_LIMIT} periods after the first stop"
    relocked = await harness.run(RELOCK_LIMIT, until=lambda r: bool(int(dut.lock_flop.value)))
    assert relocked, f"the sequencer did not lock again within {RELOCK_LIMIT} cycles"
    held = await harness.run(HOLD_CYCLES, until=lambda r: not int(dut.lock_flop.value))
    assert not held, "the sequencer left LOCKED after the relock"
    assert all(r.reflost and not r.lock for r in harness.records[-HOLD_CYCLES:]), \
        "LOCK rose with REFLOST left set"

    stop = await stop_reference(harness, 0, STOP_WRAP)
    assert all(r.reflost and not r.lock and r.lol for r in stop), \
        "LOCK high or LOL low during the second stop"
    back = harness.k
    left = await harness.run(RELOCK_LIMIT, until=lambda r: not int(dut.lock_flop.value))
    after = harness.k - back
    assert left and after <= RETURN_LIMIT, \
        (f"the sequencer left LOCKED {after if left else 'more than ' + str(after)} periods "
         f"after the second stop, where a new loss needs at most {RETURN_LIMIT}")
    dut._log.info("the sequencer left LOCKED %d periods after the second stop", after)
    relocked = await harness.run(RELOCK_LIMIT, until=lambda r: bool(int(dut.lock_flop.value)))
    assert relocked, f"the sequencer did not lock again within {RELOCK_LIMIT} cycles"


def vsok_pattern(first, lows):
    def hook(k, period):
        if k - first in lows:
            period.vsok = False
        return period
    return hook


@cocotb.test()
async def vsok_rule_sliding_window(dut):
    """In lock with AUTO_RELOCK clear, VSOK is forced low in patterns. Eight lows within 32
    cycles set LOL wherever they fall against the lock, eight spread over 33 cycles or
    seven within 32 do not."""
    harness = await steady_lock(dut, STOP_SKEW)
    await harness.write(ADDR_CTRL, CTRL_EN | CTRL_DCCEN)
    span_32 = set(range(4)) | set(range(28, 32))
    patterns = (
        ("8 in a row", set(range(8)), True, 3),
        ("4 + 4 over 32 cycles", span_32, True, 5),
        ("4 + 4 over 32 cycles", span_32, True, 21),
        ("4 + 4 over 32 cycles", span_32, True, 40),
        ("4 + 4 over 33 cycles", set(range(4)) | set(range(29, 33)), False, 7),
        ("7 within 32 cycles", {0, 5, 10, 15, 20, 25, 31}, False, 11),
    )
    for name, lows, sets_lol, delay in patterns:
        locked = await harness.run(RELOCK_LIMIT, until=lambda r: r.lock and not r.lol)
        assert locked, f"no LOCK before the pattern {name}"
        await harness.run(delay)
        first = harness.k
        harness.period_hook = vsok_pattern(first, lows)
        lost = await harness.run(max(lows) + 40, until=lambda r: r.lol)
        harness.period_hook = None
        dut._log.info("%s from %d cycles into lock: %s", name, delay,
                      f"LOL {harness.k - first} cycles after the first low" if lost else "no LOL")
        if sets_lol:
            assert lost, f"{name} (from {delay} cycles into lock) did not set LOL"
            # the detector flags its last loss as the sequencer leaves LOCKED
            await harness.run(CROSSING)
            await harness.write(ADDR_CLEAR, 1 << BIT_LOL)
        else:
            assert not lost and harness.records[-1].lock, f"{name} set LOL"
