"""Closes the logic's loops around the edge-by-edge model.

Each reference period the harness reads the logic's controls, asks autssp.loop.Loop for the
period and turns it into pin events: REFD, DIV pulses at the model's edges, FLLACT from a
set-dominant latch like the dzpump's, and the VLO, VHI and VSOK levels. Cases may replace
the controls that the model sees or the period that the logic sees.

The model's fllact_set intervals already carry the latch's delay, so the latch follows them
at once. FLLCLR reaches it through two kit inverters and the same latch delay. SteadyLoop
stands in for the model where a case needs a loop held at its target for many cycles.
"""
import heapq
from dataclasses import dataclass

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from autssp.loop import Controls, Loop, Params, Period

PS = 1e-12
# Two kit inverters between FLLCLR and the latch, estimated: no bench measures them yet.
INVERTER_DELAY = 20e-12
DIV_WIDTH = 200e-12
LEVEL_DELAY = 1e-9
RESET_TIME = 20e-9
# The REFD domain's reset synchroniser releases on the second REFD edge after RST_N, so the
# register port takes its first write on the third.
RESET_EDGES = 2

ADDR_CTRL, ADDR_NDIV, ADDR_BAND, ADDR_STATUS, ADDR_CLEAR = range(5)
BIT_LOCK, BIT_LOL, BIT_DONE, BIT_CAL_FAIL, BIT_ERR, BIT_FLLACT, BIT_REFLOST = range(7)
CTRL_EN, CTRL_AUTO_RELOCK, CTRL_DCCEN, CTRL_BAND_FORCE = (1, 2, 4, 8)


@dataclass
class Record:
    k: int
    t_refd: float
    controls: Controls
    vctrl: float
    phase_error: float
    f_out: float
    lock: bool
    lol: bool
    done: bool
    cal_fail: bool
    reflost: bool = False


class SteadyLoop:
    """A loop held at its target: one DIV edge a period, `skew` after REFD, VSOK high, VLO,
    VHI and FLLACT quiet, whatever the controls. Far lighter than the model."""

    osc_scale = 1.0

    def __init__(self, params: Params, skew=0.0):
        self.params = params
        self.skew = skew
        self.t = 0.0

    def period(self, controls: Controls) -> Period:
        p = self.params
        t0 = self.t
        self.t += 1.0 / p.f_ref
        t_refd = t0 + p.d_refd
        return Period(t0=t0, t_refd=t_refd, div_edges=[t_refd + self.skew], fllact_set=[],
                      vctrl=p.vmid, vsam=p.vdd / 2, phase_error=0.0,
                      f_out=controls.n_div * p.f_ref, vlo=False, vhi=False, vsok=True)


def pfd_sets(t_refd, div_edge, dead_zone, delay):
    """FLLACT's set interval for one REFD and DIV edge pair: the part of the PFD pulse beyond
    the dead zone, which ends with the later edge, moved by the latch's delay."""
    width = abs(div_edge - t_refd)
    if width <= dead_zone:
        return []
    end = max(t_refd, div_edge) + delay
    return [(end - (width - dead_zone), end)]


class Harness:
    def __init__(self, dut, params: Params, loop: Loop):
        self.dut = dut
        self.params = params
        self.loop = loop
        self.period_time = 1.0 / params.f_ref
        self.control_hook = None
        self.period_hook = None
        self.refd_hold = None       # 0 or 1 holds REFD there: the reference stopped
        self.records = []
        self._clear_state()

    def _clear_state(self):
        self.heap = []
        self.order = 0
        self.latch = False
        self.sets_on = 0
        self.clear_on = False
        self.write_op = None
        self.k = 0
        self.offset = 0

    # pins
    def _idle_inputs(self):
        d = self.dut
        for name in ("REFD", "DIV", "FLLACT", "VLO", "VHI", "VSOK", "REG_ADDR", "REG_WDATA",
                     "REG_WE"):
            getattr(d, name).value = 0

    async def reset(self, loop=None):
        """Reset the logic; the model's time zero is the release of RST_N."""
        if loop is not None:
            self.loop = loop
        self._clear_state()
        self.records = []
        self._idle_inputs()
        self.dut.RST_N.value = 0
        await Timer(round(RESET_TIME / PS), "ps")
        self.dut.RST_N.value = 1
        self.offset = round(get_sim_time("ps"))

    def controls(self):
        d = self.dut
        return Controls(band=int(d.BAND.value), n_div=16 + int(d.P.value),
                        hold=bool(int(d.HOLD.value)), fllen=bool(int(d.FLLEN.value)),
                        dzw=bool(int(d.DZW.value)), ssen=bool(int(d.SSEN.value)))

    # events
    def _push(self, t, kind, value=None):
        heapq.heappush(self.heap, (self.offset + round(t / PS), self.order, kind, value))
        self.order += 1

    def _latch_to(self, level):
        if self.latch != level:
            self.latch = level
            self.dut.FLLACT.value = int(level)

    def _apply(self, kind, value):
        d = self.dut
        if kind == "refd":
            d.REFD.value = value if self.refd_hold is None else self.refd_hold
        elif kind == "div":
            d.DIV.value = value
        elif kind == "set":
            self.sets_on += 1 if value else -1
            if value:
                self._latch_to(True)
            elif self.sets_on == 0 and self.clear_on:
                self._latch_to(False)
        elif kind == "clear":
            self.clear_on = bool(int(d.FLLCLR.value))
            if self.clear_on and self.sets_on == 0:
                self._latch_to(False)
        elif kind == "levels":
            # vwin's outputs stay low while WINEN keeps its comparators off
            vlo, vhi, vsok = (int(v) for v in value)
            enabled = int(d.WINEN.value) if d.WINEN.value.is_resolvable else 0
            d.VLO.value, d.VHI.value, d.VSOK.value = vlo & enabled, vhi & enabled, vsok
        elif kind == "register":
            d.REG_ADDR.value, d.REG_WDATA.value, d.REG_WE.value = value

    async def _advance(self, end_ps):
        while self.heap and self.heap[0][0] < end_ps:
            t_ps, _, kind, value = heapq.heappop(self.heap)
            now = round(get_sim_time("ps"))
            if t_ps > now:
                await Timer(t_ps - now, "ps")
            self._apply(kind, value)
        now = round(get_sim_time("ps"))
        if end_ps > now:
            await Timer(end_ps - now, "ps")

    async def step(self):
        """One reference period of the model and the logic."""
        controls = self.controls()
        if self.control_hook:
            controls = self.control_hook(self.k, controls)
        period = self.loop.period(controls)
        if self.period_hook:
            period = self.period_hook(self.k, period)

        half = self.period_time / 2
        self._push(period.t_refd, "refd", 1)
        self._push(period.t_refd + half, "refd", 0)
        self._push(period.t_refd + half + INVERTER_DELAY + self.params.fllact_delay, "clear")
        for edge in period.div_edges:
            self._push(edge, "div", 1)
            self._push(edge + DIV_WIDTH, "div", 0)
        for start, end in period.fllact_set:
            self._push(start, "set", True)
            self._push(end, "set", False)
        self._push(period.t_refd + LEVEL_DELAY, "levels", (period.vlo, period.vhi, period.vsok))
        if self.write_op is not None:
            self._push(period.t0, "register", (*self.write_op, 1))
            self._push(period.t_refd + half, "register", (0, 0, 0))
            self.write_op = None

        await self._advance(self.offset + round((period.t0 + self.period_time) / PS))
        d = self.dut
        self.records.append(Record(
            k=self.k, t_refd=period.t_refd, controls=controls, vctrl=period.vctrl,
            phase_error=period.phase_error, f_out=period.f_out, lock=bool(int(d.LOCK.value)),
            lol=bool(int(d.LOL.value)), done=bool(int(d.regs.done.value)),
            cal_fail=bool(int(d.regs.cal_fail.value)),
            reflost=bool(int(d.refwatch.reflost_div.value))))
        self.k += 1
        return self.records[-1]

    async def run(self, cycles, until=None):
        """Up to `cycles` periods; True as soon as until(record) holds."""
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                return True
        return False

    # register port
    async def write(self, address, data):
        while self.k < RESET_EDGES:
            await self.step()
        self.write_op = (address, data)
        await self.step()

    async def read(self, address):
        self.dut.REG_ADDR.value = address
        await self.step()
        return int(self.dut.REG_RDATA.value)


def load_params(path):
    return Params.from_json(path)


def new_loop(params, seed=1, phase_noise=0.0):
    return Loop(params, seed=seed, phase_noise=phase_noise, vctrl=0.0)
