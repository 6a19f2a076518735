#!/usr/bin/env python3
"""Figures of the threshold bench from threshold.raw and threshold_params.txt.

Usage: python3 benches/threshold_post.py [RUN_FOLDER]   (default: $SIGNOFF_DIR)

Prints `name = number` lines; exits non-zero when an input is missing or garbled
or when a figure cannot be found.
"""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wave import local_mean, read_params, read_raw  # noqa: E402

SETTLE = 20e-9          # after ARM rises, before READY is judged
SIGNALS = ["time", "v(outp)", "v(outn)", "v(ready)", "v(arm)", "v(det)", "v(dref)",
           "i(vddd)", "i(vddk)", "i(vhd)"]
PARAMS = ["f_tone", "a_design", "frac", "z_hold", "rt_scale", "vdd_run", "t_arm1", "t_cm", "t_ramp", "t_ramp_end",
          "t_arm_fall", "t_arm2", "t_step", "t_end"]


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level (rising or falling), linearly interpolated."""
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1]] if rising else k[~above[k + 1]]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def first_after(times: np.ndarray, t0: float, t1: float = math.inf) -> float:
    sel = times[(times > t0) & (times < t1)]
    return float(sel[0]) if sel.size else math.nan


def window(t: np.ndarray, t0: float, t1: float) -> np.ndarray:
    return (t >= t0) & (t <= t1)


def peak_amplitude(t: np.ndarray, vd: np.ndarray, t_at: float, period: float) -> float:
    """Differential peak over the cycle and a half before t_at."""
    sel = window(t, t_at - 1.5 * period, t_at)
    return float(np.max(np.abs(vd[sel]))) if np.count_nonzero(sel) > 10 else math.nan


def figures(w: dict[str, np.ndarray], p: dict[str, float]) -> dict[str, float]:
    t = w["time"]
    if t[-1] < p["t_end"] * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:.4g} s, not {p['t_end']:.4g} s")
    half = 0.5 * p["vdd_run"]
    period = 1.0 / p["f_tone"]
    vd = w["v(outp)"] - w["v(outn)"]
    ready, arm = w["v(ready)"], w["v(arm)"]
    ready_up = crossings(t, ready, half, True)
    ready_down = crossings(t, ready, half, False)
    arm_up = crossings(t, arm, half, True)
    arm_down = crossings(t, arm, half, False)
    fig: dict[str, float] = {}

    # levels with no signal, ARM low
    quiet = window(t, p["t_arm1"] - 50e-9, p["t_arm1"] - 5e-9)
    fig["det0_mv"] = 1e3 * float(np.mean(w["v(det)"][quiet]))
    fig["dref0_mv"] = 1e3 * float(np.mean(w["v(dref)"][quiet]))

    # supply currents while armed, below the threshold
    armed = window(t, p["t_arm1"] + 50e-9, p["t_cm"] - 5e-9)
    fig["i_det_ua"] = -1e6 * float(np.mean(w["i(vddd)"][armed]))
    fig["i_comp_ua"] = -1e6 * float(np.mean(w["i(vddk)"][armed]))

    # common-mode steps below the threshold
    t_first_arm = first_after(arm_up, p["t_arm1"] - 1e-9)
    fig["false_ready"] = float(np.count_nonzero(
        (ready_up > t_first_arm + SETTLE) & (ready_up < p["t_ramp"])))
    if np.any(ready[window(t, t_first_arm + SETTLE, p["t_ramp"])] > half):
        fig["false_ready"] = max(fig["false_ready"], 1.0)

    # firing on the slow ramp
    t_fire = first_after(ready_up, p["t_ramp"], p["t_ramp_end"])
    fig["a_fire_mv"] = 1e3 * peak_amplitude(t, vd, t_fire, period)
    i_hold = abs(float(np.mean(w["i(vhd)"][quiet])))
    fig["i_hold_ua"] = 1e6 * i_hold
    fig["a_ref_mv"] = 1e3 * p["frac"] * p["z_hold"] * i_hold * p["rt_scale"]
    fig["threshold_err_pct"] = 100.0 * (fig["a_fire_mv"] / fig["a_ref_mv"] - 1.0)
    fig["a_fire_over_design"] = fig["a_fire_mv"] / (1e3 * p["a_design"])

    # held until ARM falls, then released
    t_fall = first_after(arm_down, p["t_ramp_end"], p["t_arm2"])
    drops = ready_down[(ready_down > t_fire) & (ready_down < t_fall)]
    fig["ready_drops"] = float(drops.size) if math.isfinite(t_fire) else math.nan
    fig["release_ns"] = 1e9 * (first_after(ready_down, t_fall, p["t_arm2"]) - t_fall)

    # comparator delay: the cycle mean of DET - DREF crossing zero, to READY
    t_rearm = first_after(arm_up, p["t_arm2"] - 1e-9)
    early = ready_up[(ready_up > t_rearm) & (ready_up < p["t_step"])]
    fig["false_ready"] += float(early.size)
    diff = local_mean(t, w["v(det)"] - w["v(dref)"], period)
    after = t > p["t_step"]
    t_zero = first_after(crossings(t[after], diff[after], 0.0, True), p["t_step"])
    t_ready = first_after(ready_up, p["t_step"])
    fig["comp_delay_ns"] = 1e9 * (t_ready - t_zero)
    fig["step_to_ready_ns"] = 1e9 * (t_ready - p["t_step"])
    return fig


def post(rundir: Path) -> bool:
    w = read_raw(rundir / "threshold.raw")
    absent = [s for s in SIGNALS if s not in w]
    if absent:
        raise ValueError(f"threshold.raw holds no {', '.join(absent)}")
    fig = figures(w, read_params(rundir / "threshold_params.txt", PARAMS))
    for name, value in fig.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    missing = [n for n, v in fig.items() if not math.isfinite(v)]
    if missing:
        print(f"threshold_post: not found: {', '.join(missing)}", file=sys.stderr)
        return False
    return True


def main() -> None:
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("threshold_post: name the run folder or set $SIGNOFF_DIR")
    try:
        ok = post(Path(folder))
    except (OSError, ValueError) as err:
        sys.exit(f"threshold_post: {err}")
    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    main()
