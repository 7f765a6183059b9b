"""Bench loop with the logic (rtl/) in its closed loop (`python3 -m autssp.bench loop_logic`):
autssp.bench_loop with the logic on unless AUTSSP_LOOP_LOGIC=off."""
from autssp import bench_loop


def main(c):
    bench_loop.main(c, logic=bench_loop.logic_wanted(default="on"))
