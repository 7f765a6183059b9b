#!/usr/bin/env python3
"""Duty at CLK_OUT with the corrector off and settled, each seed and source, from the
duty.tsv that bench dcc leaves in each corner's folder of a run kept with --out.

    python3 doc/plots/duty.py doc/plots/duty.png build/dcc-slow build/dcc-fast
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from autssp.bench_dcc import TABLE, read_table  # noqa: E402

LIMITS = (48, 52)
COLOURS = {45.0: "tab:blue", 55.0: "tab:red"}


def tables(run):
    """Every corner's duty table under one run folder (signoff's spec/dcc/CORNER)."""
    found = sorted(Path(run).glob(f"spec/dcc/*/{TABLE}"))
    if not found:
        raise SystemExit(f"{run}: no spec/dcc/*/{TABLE}")
    return found


def main(target, runs):
    paths = [p for run in runs for p in tables(run)]
    fig, axes = plt.subplots(1, len(paths), figsize=(3.2 * len(paths), 3.6), dpi=80,
                             sharey=True, squeeze=False)
    for ax, path in zip(axes[0], paths):
        rows = read_table(path)
        corner = rows[0]["corner"]
        for source, colour in COLOURS.items():
            seeds = [r for r in rows if r["source_pct"] == source and r["seed"] > 0]
            if not seeds:
                seeds = [r for r in rows if r["source_pct"] == source]
            x = [r["seed"] for r in seeds]
            ax.plot(x, [r["duty_off_pct"] for r in seeds], "o", mfc="none", ms=4,
                    color=colour, label=f"{source:g}% source, off")
            ax.plot(x, [r["duty_pct"] for r in seeds], "o", ms=4, color=colour,
                    label=f"{source:g}% source, corrected")
        for y in LIMITS:
            ax.axhline(y, color="0.4", lw=0.8, ls="--")
        ax.axhline(50, color="0.7", lw=0.6)
        ax.set_title(f"{corner} (run {path.parents[3].name})", fontsize=9)
        ax.set_xlabel("mismatch seed")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("duty at CLK_OUT (%)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="lower center", ncol=4)
    fig.suptitle("bench dcc, outbuf + dcc + load at 7.75 GHz, schematic", fontsize=9)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
