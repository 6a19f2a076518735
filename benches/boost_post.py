import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py)
from tranbench import Figures  # noqa: E402

T_EDGE = 2.0e-6   # the bench's data edge (SEL_B rising, as the controller acts on DATA)
SETTLED = 0.5e-6  # final-amplitude window at the run's end


def transition(raw: Path) -> float:
    d = wv.read_raw(raw)
    t = d["time"]
    vo = d["outp"] - d["outn"]
    f = wv.tone_freq(t, vo, t[-1] - SETTLED, t[-1])
    te, ae = wv.envelope(t, vo, f)
    ts, _ = wv.settle_time(te, ae, T_EDGE, t[-1])
    return ts


def post(rundir: Path) -> Figures:
    figs = Figures()
    t_on = transition(Path(rundir) / "boost_on.raw")
    t_off = transition(Path(rundir) / "boost_off.raw")
    figs.say("t_boost_us", t_on * 1e6)
    figs.say("t_hold_us", t_off * 1e6)
    if np.isfinite(t_on) and np.isfinite(t_off) and t_off > 0:
        figs.say("t_ratio", t_on / t_off)
    return figs
