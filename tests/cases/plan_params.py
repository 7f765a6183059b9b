"""Writes plan_params.json beside this file: model parameters built from the plan's
starting values (K_vco 2 GHz/V at 7.75 GHz, 20 mV/ps sampled slope, K_pd 4 uA/rad, R1
1.3 kOhm, C1 50 pF, C2 C1/20). It is a test input, not a measurement of any corner."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from autssp.loop import Params  # noqa: E402

VDD = 0.7
F_REF = 250e6
T_REF = 1 / F_REF
F_TOP, F_BOTTOM = 11.5e9, 2.4e9          # band 0 and band 63 at mid-range
TUNING = 2e9 / 7.75e9                     # fractional tuning per volt: 2 GHz/V at 7.75 GHz
SLOPE = 20e-3 / 1e-12                     # held value's slope at 7.75 GHz, V/s
I_PUMP = 40e-6
TAU_P = 300e-12
K_PD = 4e-6
K_SAM = SLOPE / (2 * np.pi * 7.75e9)
G_CP = K_PD / K_SAM * T_REF / TAU_P       # pump transconductance for K_pd 4 uA/rad


def params():
    vctrl = np.round(np.arange(0.10, 0.6001, 0.05), 3)
    ratio = (F_TOP / F_BOTTOM) ** (1 / 63)
    f_mid = F_TOP / ratio ** np.arange(64)
    osc_f = f_mid[:, None] * (1 + TUNING * (vctrl[None, :] - 0.35))

    # Held value: a tanh edge whose slope scales with frequency, so K_sam is the same
    sam_f = [4e9, 7.75e9]
    sam_dt = np.round(np.arange(-60, 60.01, 0.5), 2) * 1e-12
    sam_v = [VDD / 2 - VDD / 2 * np.tanh(sam_dt * SLOPE * f / 7.75e9 / (VDD / 2))
             for f in sam_f]

    # Pump: a steered pair of I_PUMP, flat in VCTRL (compensated)
    cp_vsam = np.round(np.arange(0, VDD + 1e-9, 0.025), 3)
    cp_vctrl = np.round(np.arange(0.1, 0.6001, 0.1), 3)
    q = I_PUMP * TAU_P * np.tanh(G_CP * (cp_vsam - VDD / 2) / I_PUMP)
    cp_q = np.repeat(q[:, None], cp_vctrl.size, axis=1)

    return Params(
        corner="tt", source="tests/cases/plan_params.py (plan starting values, not measured)",
        vdd=VDD, f_ref=F_REF,
        osc_vctrl=vctrl.tolist(), osc_f=osc_f.tolist(),
        sam_f=sam_f, sam_dt=sam_dt.tolist(), sam_v=[v.tolist() for v in sam_v],
        cp_vsam=cp_vsam.tolist(), cp_vctrl=cp_vctrl.tolist(), cp_q=cp_q.tolist(),
        tau_p=TAU_P, i_leak=1e-9,
        r1=1.3e3, c1=50e-12, c2=2.5e-12, vmid=0.35, t_bias=100e-9, t_precharge=85e-9,
        fll_i_up=75e-6, fll_i_dn=75e-6, dz_narrow=80e-12, dz_wide=1e-9, pfd_min=30e-12,
        fllact_delay=50e-12,
        d_sample=40e-12, d_refd=60e-12, d_div=150e-12)


if __name__ == "__main__":
    params().to_json(Path(__file__).with_suffix(".json"))
