#!/usr/bin/env python3
"""Phase noise by source at the output, from the noise.json of a model bench run.

    python3 doc/plots/phase_noise.py build/.../noise.json doc/plots/phase_noise.png
"""
import json
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND = (1e6, 125e6)


def dbc(psd):
    """Single-sided phase PSD (rad^2/Hz) as L(f) in dBc/Hz."""
    psd = np.asarray(psd, dtype=float)
    return 10 * np.log10(np.where(psd > 0, psd / 2, np.nan))


def main(source, target):
    data = json.loads(open(source).read())
    f = np.asarray(data["f"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    if data["stable"]:
        total = np.zeros(f.size)
        for s in data["sources"]:
            psd = np.asarray(s["psd"], dtype=float)
            total += psd
            ax.semilogx(f, dbc(psd), lw=1.1, label=f"{s['name']} ({s['jitter_ps']:.2f} ps)")
        ax.semilogx(f, dbc(total), "k", lw=1.8, label=f"total ({data['jitter_ps']:.2f} ps)")
        title = "closed loop at N = 31, 7.75 GHz"
    else:
        for s in data["sources"]:
            if s["open_psd"] is not None:
                ax.semilogx(f, dbc(s["open_psd"]), lw=1.1, label=f"{s['name']}, open loop")
        radius = max(data["poles"])
        title = f"sources alone: the linear loop is unstable (pole at |z| = {radius:.2f})"
    ax.semilogx(f, dbc(data["ring_free"]), "k--", lw=1, label="ring, free running")
    # the sampled transfers have deep nulls at the reference's harmonics
    lines = ax.get_lines()[:-1] if data["stable"] else ax.get_lines()
    top = 10 * math.ceil(max(np.nanmax(line.get_ydata()) for line in lines) / 10)
    ax.set_ylim(top - (80 if data["stable"] else 110), top + (20 if data["stable"] else 5))
    ax.axvspan(*BAND, color="0.92", zorder=0)
    ax.set_xlim(f[0], f[-1])
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.005, f"{data['run']}\nestimate from device noise and sensitivities, "
             "BSIM-CMG default noise parameters", fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
