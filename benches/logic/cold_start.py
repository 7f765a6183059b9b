"""Cold starts for the model bench: for each ratio, the logic from reset around a fresh
model, until LOCK has held for CONFIRM cycles, CAL_FAIL is set or LIMIT cycles pass."""
import json
import os
from pathlib import Path

import cocotb

from autssp.cosim import handover
from harness import ADDR_NDIV, Harness, load_params, new_loop

CONFIRM = 128
LIMIT = 2500


def lock_time(records):
    """Time of the REFD edge from which LOCK stayed high to the end, or None."""
    if not records or not records[-1].lock:
        return None
    first = len(records) - 1
    while first > 0 and records[first - 1].lock:
        first -= 1
    return records[first].t_refd


@cocotb.test()
async def cold_starts(dut):
    """One cold start a ratio; the results go to cold_starts.json."""
    params = load_params(os.environ["AUTSSP_PARAMS"])
    ratios = [int(n) for n in os.environ["AUTSSP_RATIOS"].split(",")]
    seed = int(os.environ["AUTSSP_SEED"])
    harness = Harness(dut, params, None)
    results = {}
    for n_div in ratios:
        await harness.reset(new_loop(params, seed=seed))
        if n_div != 31:
            await harness.write(ADDR_NDIV, n_div)
        held = 0
        for _ in range(LIMIT):
            record = await harness.step()
            held = held + 1 if record.lock else 0
            if held >= CONFIRM or record.cal_fail:
                break
        last = harness.records[-1]
        results[n_div] = {"lock_time": lock_time(harness.records) if held >= CONFIRM else None,
                          "vctrl": last.vctrl, "band": last.controls.band,
                          "cal_fail": last.cal_fail,
                          "handover": handover(harness.records, params.f_ref)}
        dut._log.info("N = %d: lock %s, band %d, VCTRL %.3f V, CAL_FAIL %s", n_div,
                      results[n_div]["lock_time"], last.controls.band, last.vctrl,
                      last.cal_fail)
    Path(os.environ["AUTSSP_LOGIC_OUT"], "cold_starts.json").write_text(json.dumps(results))
