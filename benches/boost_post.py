"""Figures of the boost bench: the transition time of one FSK edge with the boost (t_boost_us)
and at hold current only (t_hold_us), by the specification's definition (final amplitude: the
mean envelope over the last 0.5 us of the run), and their ratio t_ratio."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py)

T_EDGE = 2.0e-6  # the bench's data edge (SEL_B rising, as the controller acts on DATA)


def transition(raw: Path) -> float:
    d = wv.read_raw(raw)
    t = d["time"]
    te, ae = wv.envelope(t, d["outp"] - d["outn"], 915e6)
    ts, _ = wv.settle_time(te, ae, T_EDGE, t[-1])
    return ts


def post(rundir: Path) -> bool:
    t_on = transition(Path(rundir) / "boost_on.raw")
    t_off = transition(Path(rundir) / "boost_off.raw")
    if not (np.isfinite(t_on) and np.isfinite(t_off) and t_off > 0):
        return False
    print(f"t_boost_us = {t_on * 1e6:.4g}")
    print(f"t_hold_us = {t_off * 1e6:.4g}")
    print(f"t_ratio = {t_on / t_off:.4g}")
    return True
