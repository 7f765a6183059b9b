"""Reset tests of autssp_logic: every input unknown, then reset, then no output may be x or z;
and RST_N released on and near each clock's edges, with a right first DIV count."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

INPUTS = {"RST_N": 1, "REFD": 1, "DIV": 1, "FLLACT": 1, "VLO": 1, "VHI": 1, "VSOK": 1,
          "REG_ADDR": 3, "REG_WDATA": 8, "REG_WE": 1}
OUTPUTS = ("BAND", "P", "HOLD", "FLLEN", "DZW", "SSEN", "FLLCLR", "DCCEN", "WINEN", "LOCK", "LOL",
           "REG_RDATA")
IDLE = {"DIV": 0, "FLLACT": 0, "VLO": 0, "VHI": 0, "VSOK": 0, "REG_ADDR": 0,
        "REG_WDATA": 0, "REG_WE": 0}
PERIOD = 4000              # ps
DIV_LAG = 1000             # DIV rises this long after REFD, apart from every REFD edge
DIV_WIDTH = 200
RELEASE_OFFSETS = (-2, -1, 0, 1, 2)
RELEASE_CYCLES = 24
FIRST_COUNT_BY = 6         # REFD edges after the release by which the count reads one a cycle
UNKNOWN = set()


def unknown_outputs(dut):
    return {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


async def clock(dut, cycles):
    for _ in range(cycles):
        dut.REFD.value = 1
        await Timer(2000, "ps")
        dut.REFD.value = 0
        await Timer(2000, "ps")


@cocotb.test()
async def reset_clears_unknowns(dut):
    """Outputs are checked in reset with every other input unknown, with REFD running, and
    after release with the inputs at rest."""
    unknown = set()
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    await Timer(10, "ns")

    # reset with every other input unknown
    dut.RST_N.value = 0
    await Timer(10, "ns")
    unknown |= unknown_outputs(dut)

    # REFD running, still in reset
    await clock(dut, 4)
    unknown |= unknown_outputs(dut)

    # inputs at rest, reset released
    for name, value in IDLE.items():
        getattr(dut, name).value = value
    await clock(dut, 2)
    dut.RST_N.value = 1
    for _ in range(16):
        await clock(dut, 1)
        unknown |= unknown_outputs(dut)

    record(dut, unknown)
    assert not unknown, f"outputs unknown after reset: {sorted(unknown)}"


def record(dut, unknown):
    """Add to the outputs ever seen unknown and rewrite the report."""
    UNKNOWN.update(unknown)
    report = Path(os.environ["AUTSSP_LOGIC_OUT"]) / "reset.json"
    report.write_text(json.dumps({"unknown_outputs": sorted(UNKNOWN)}))
    dut._log.info("unknown outputs after reset: %s", sorted(unknown) or "none")


async def release_near(dut, clock, offset):
    """REFD and DIV run, RST_N is asserted, then released `offset` ps from a rising edge of
    `clock`. Returns the outputs seen unknown after the release and the DIV count's delta
    as each REFD rising edge takes it (None while unknown)."""
    for name, value in IDLE.items():
        getattr(dut, name).value = value
    dut.REFD.value = 0
    dut.RST_N.value = 0
    await Timer(PERIOD, "ps")

    # events in ps from now; REFD rises at PERIOD k, DIV at PERIOD k + DIV_LAG
    events = []
    for k in range(1, RELEASE_CYCLES + 5):
        t = PERIOD * k
        events += [(t, "REFD", 1), (t + PERIOD // 2, "REFD", 0),
                   (t + DIV_LAG, "DIV", 1), (t + DIV_LAG + DIV_WIDTH, "DIV", 0),
                   (t + PERIOD - 1000, "read", None)]
    edge = PERIOD * 3 + (DIV_LAG if clock == "DIV" else 0)
    release = edge + offset
    events.append((release, "RST_N", 1))
    events.sort(key=lambda e: e[0])

    unknown = set()
    deltas = []
    now = 0
    for t, name, value in events:
        if t > now:
            await Timer(t - now, "ps")
            now = t
        if name == "read":
            if now > release:
                unknown |= unknown_outputs(dut)
                delta = dut.divcount.delta.value
                deltas.append(int(delta) if delta.is_resolvable else None)
        else:
            getattr(dut, name).value = value
    return unknown, deltas


def first_count_error(deltas):
    """Why the counts read after a release are wrong, or None. They must be known, read
    zero until the DIV domain counts, then one edge a REFD cycle from FIRST_COUNT_BY on."""
    if any(d is None for d in deltas):
        return f"unknown count in {deltas}"
    started = next((i for i, d in enumerate(deltas) if d != 0), None)
    if started is None or started >= FIRST_COUNT_BY:
        return f"no count within {FIRST_COUNT_BY} REFD edges: {deltas}"
    if any(d != 1 for d in deltas[started:]):
        return f"a count other than one a cycle: {deltas}"
    return None


async def release_case(dut, clock):
    unknown = set()
    errors = []
    for offset in RELEASE_OFFSETS:
        seen, deltas = await release_near(dut, clock, offset)
        dut._log.info("release %+d ps from %s: counts %s", offset, clock, deltas)
        unknown |= seen
        error = first_count_error(deltas)
        if error:
            errors.append(f"{offset:+d} ps: {error}")
    record(dut, unknown)
    assert not unknown, f"outputs unknown after a release near {clock}: {sorted(unknown)}"
    assert not errors, f"release near {clock}: {'; '.join(errors)}"


@cocotb.test()
async def release_near_refd(dut):
    """RST_N released 2 ps before to 2 ps after a REFD rising edge, both clocks running: no
    unknown output and a right first DIV count."""
    await release_case(dut, "REFD")


@cocotb.test()
async def release_near_div(dut):
    """The same near a DIV rising edge."""
    await release_case(dut, "DIV")
