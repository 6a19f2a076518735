import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py)
from tranbench import Figures  # noqa: E402

# each tone's last 0.5 us at hold current, before the next select edge and the run's end
WINDOWS = {"a": (3.0e-6, 3.5e-6), "b": (6.5e-6, 7.0e-6)}
DRIFT_SPAN = 0.1e-6


def post(rundir: Path) -> Figures:
    d = wv.read_raw(Path(rundir) / "amplitude.raw")
    figs = Figures()
    t = d["time"]
    vo = d["outp"] - d["outn"]
    amps = []
    for tone, (t0, t1) in WINDOWS.items():
        # envelope about a running mean at the tone as simulated
        f = wv.tone_freq(t, vo, t0, t1)
        te, ae = wv.envelope(t, vo, f)
        m = (te >= t0) & (te <= t1)
        if m.sum() < 100:
            amps.append(np.nan)
            continue
        amp = float(np.mean(ae[m]))
        first = np.mean(ae[m & (te < t0 + DRIFT_SPAN)])
        last = np.mean(ae[m & (te > t1 - DRIFT_SPAN)])
        figs.say(f"f_{tone}_sim_mhz", f / 1e6, "{:.4f}")
        figs.say(f"v_hold_{tone}_mv", amp * 1e3, "{:.2f}")
        figs.say(f"drift_{tone}_pct", 100 * abs(last - first) / amp, "{:.3g}")
        amps.append(amp)
    figs.say("v_hold_min_mv", wv.worst(amps, "min") * 1e3, "{:.2f}")
    return figs
