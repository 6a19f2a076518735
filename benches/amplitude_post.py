import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py)
from tranbench import Figures  # noqa: E402

# each tone's last 0.5 us at hold current, before the next select edge and the run's end
WINDOWS = {"a": (3.0e-6, 3.5e-6), "b": (6.5e-6, 7.0e-6)}
DRIFT_SPAN = 0.1e-6
# each tone's select edge in amplitude.spice (A: the cold start, B: the switch from A), less the
# controller's latency from EN or DATA to its select, three clocks at most (two synchroniser
# flops and the state flop): the enable and transition times count from the earliest EN or
# DATA edge that gives this select edge
TCK = 31.25e-9
T_SEL = {"a": 0.1e-6, "b": 3.5e-6}
LATENCY = 3 * TCK
SETTLE_NAME = {"a": "t_enable_us", "b": "t_transition_us"}
# the settling is judged up to 10 ns before each window's end: at 3.5 us SEL_B joins B's tank to
# OUTP/OUTN, and the envelope's last periods before a step read it
END_MARGIN = 10e-9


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
        # settling within 10% of the window's mean, as the pattern bench judges its edges; a
        # tone still outside the band in its window gets the window's end, a lower bound
        t_edge = T_SEL[tone] - LATENCY
        t_set, _ = wv.settle_time(te, ae, t_edge, t1 - END_MARGIN)
        if not np.isfinite(t_set):
            print(f"amplitude_post: tone {tone} not settled in its window; "
                  f"{SETTLE_NAME[tone]} is the window's end, a lower bound")
            t_set = t1 - END_MARGIN - t_edge
        figs.say(SETTLE_NAME[tone], t_set * 1e6)
    figs.say("v_hold_min_mv", wv.worst(amps, "min") * 1e3, "{:.2f}")
    return figs
