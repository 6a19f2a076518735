"""Figures of the amplitude bench: the settled differential amplitude OUTP - OUTN of each tone at
hold current (the mean envelope over the last 0.5 us of each tone's window), and the smaller one.
Also the envelope's drift over that window (how settled the tone is: the relative change of the
envelope between the first and the last 0.1 us of the window)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py)

WINDOWS = {"a": (3.0e-6, 3.5e-6), "b": (6.5e-6, 7.0e-6)}


def post(rundir: Path) -> bool:
    d = wv.read_raw(Path(rundir) / "amplitude.raw")
    t = d["time"]
    te, ae = wv.envelope(t, d["outp"] - d["outn"], 915e6)
    amps = {}
    for tone, (t0, t1) in WINDOWS.items():
        m = (te >= t0) & (te <= t1)
        if m.sum() < 100:
            return False
        amps[tone] = float(np.mean(ae[m]))
        first = np.mean(ae[m & (te < t0 + 0.1e-6)])
        last = np.mean(ae[m & (te > t1 - 0.1e-6)])
        print(f"v_hold_{tone}_mv = {amps[tone] * 1e3:.2f}")
        print(f"drift_{tone}_pct = {100 * abs(last - first) / amps[tone]:.3g}")
    print(f"v_hold_min_mv = {min(amps.values()) * 1e3:.2f}")
    return True
