from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the source tree
# benches/ first, ahead of the standard library's own `wave` module.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tranbench import missing_figures, row_figures  # noqa: E402
from wave import envelope, extrapolate_zero_step, read_params, read_wrdata, tone_freq  # noqa: E402

FIT_START = 0.1e-6  # past the start (the first steps are backward Euler)
FIT_END_MARGIN = 0.2e-6  # before the end of each run
FREQ_START = 0.02e-6
RUN_LENGTH = {"h0": 2e-6, "h1": 1e-6, "h2": 1e-6}  # as benches/ringdown.spice runs them


def measure(path: Path, length: float) -> tuple[float, float, float] | None:
    """(step, frequency, Q) of one ring-down run, or None if not measurable."""
    w = read_wrdata(path, ["v(p)"])
    t, v = w["time"], w["v(p)"]
    if t.size < 100 or t[-1] < length * (1 - 1e-6):
        raise ValueError(f"{path}: the run ends at {t[-1]:.4g} s, not {length:.4g} s")
    step = float(np.median(np.diff(t)))
    f = tone_freq(t, v, FREQ_START, t[-1])
    if not math.isfinite(f):
        return None
    te, ae = envelope(t, v, f)
    m = (te >= FIT_START) & (te <= t[-1] - FIT_END_MARGIN) & (ae > 0)
    if np.count_nonzero(m) < 10:
        return None
    slope = np.polyfit(te[m], np.log(ae[m]), 1)[0]
    if slope >= 0:
        return None
    tau = -1.0 / slope
    return step, f, math.pi * f * tau


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        par = read_params(run / "ringdown_params.txt")
        fp, q = par["fp_ring"], par["q_ring"]
    except (OSError, KeyError, ValueError) as err:
        print(f"ringdown_post: no bench parameters: {err}", file=sys.stderr)
        return 1

    res = {}
    for k in ("h0", "h1", "h2"):
        try:
            res[k] = measure(run / f"ringdown_{k}.txt", RUN_LENGTH[k])
        except (OSError, ValueError) as err:
            print(f"ringdown_post: {k}: {err}", file=sys.stderr)
            res[k] = None

    figures: dict[str, float] = {}

    def say(name: str, value: float, fmt: str) -> None:
        print(f"{name} = {fmt.format(value)}")
        figures[name] = value

    if res["h0"] is not None:
        _, f0, q0 = res["h0"]
        say("q_num", q0, "{:.2f}")
        say("q_err_pct", abs(q0 - q) / q * 100, "{:.3f}")
        say("f_sim_mhz", f0 / 1e6, "{:.6f}")
        say("f_err_ppm_bench", (f0 - fp) / fp * 1e6, "{:.2f}")
    if res["h1"] is not None and res["h2"] is not None:
        h1, f1, q1 = res["h1"]
        h2, f2, q2 = res["h2"]
        fx = extrapolate_zero_step(h1, f1, h2, f2)
        qx = extrapolate_zero_step(h1, q1, h2, q2)
        say("f_extrap_mhz", fx / 1e6, "{:.6f}")
        say("f_err_ppm_extrap", (fx - fp) / fp * 1e6, "{:.3f}")
        say("f_err_ppm_extrap_abs", abs(fx - fp) / fp * 1e6, "{:.3f}")
        say("q_extrap", qx, "{:.2f}")
    missing = missing_figures(figures, row_figures("ringdown", os.environ.get("SIGNOFF_CORNER")))
    if missing or len(figures) < 8:
        print(f"ringdown_post: not found: {', '.join(missing) or 'some of the eight figures'}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
