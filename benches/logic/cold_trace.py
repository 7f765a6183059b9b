"""Cold starts as cold_start.py runs them, each ratio's periods from SSEN's first rise kept
in traces.json beside cold_starts.json."""
import json
import os
from pathlib import Path

import cocotb

from autssp.cosim import handover
from cold_start import CONFIRM, LIMIT, lock_time
from harness import ADDR_NDIV, Harness, load_params, new_loop


@cocotb.test()
async def cold_traces(dut):
    """One cold start a ratio, with the sampler loop's periods after hand-over."""
    params = load_params(os.environ["AUTSSP_PARAMS"])
    ratios = [int(n) for n in os.environ["AUTSSP_RATIOS"].split(",")]
    seed = int(os.environ["AUTSSP_SEED"])
    harness = Harness(dut, params, None)
    results, traces = {}, {}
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
        records = harness.records
        last = records[-1]
        results[n_div] = {"lock_time": lock_time(records) if held >= CONFIRM else None,
                          "vctrl": last.vctrl, "band": last.controls.band,
                          "cal_fail": last.cal_fail,
                          "handover": handover(records, params.f_ref)}
        first = next((k for k, r in enumerate(records) if r.controls.ssen), len(records))
        traces[n_div] = [{"t": r.t_refd, "phase_error": r.phase_error, "vctrl": r.vctrl,
                          "f_out": r.f_out, "dzw": r.controls.dzw, "lock": r.lock}
                         for r in records[first:]]
    out = Path(os.environ["AUTSSP_LOGIC_OUT"])
    (out / "cold_starts.json").write_text(json.dumps(results))
    (out / "traces.json").write_text(json.dumps(traces))
