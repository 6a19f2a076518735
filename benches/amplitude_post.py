import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py)
from tranbench import Figures  # noqa: E402

PARAMS = ("t_a", "t_b", "tck")
SETTLED = 0.5e-6     # final-amplitude window before each select edge and the run's end
DRIFT_SPAN = 0.1e-6
SETTLE_NAME = {"a": "t_enable_us", "b": "t_transition_us"}
# the settling is judged up to 10 ns before each window's end: at t_b SEL_B joins B's tank to
# OUTP/OUTN, and the envelope's last periods before a step read it
END_MARGIN = 10e-9


def post(rundir: Path) -> Figures:
    d = wv.read_raw(Path(rundir) / "amplitude.raw")
    par = wv.read_params(Path(rundir) / "amplitude_params.txt", PARAMS)
    figs = Figures()
    t = d["time"]
    # each tone's select edge (A: the cold start, B: the switch from A), less the controller's
    # latency from EN or DATA to its select, three clocks at most (two synchroniser flops and the
    # state flop): the enable and transition times count from the earliest EN or DATA edge that
    # gives this select edge
    t_sel = {"a": par["t_a"], "b": par["t_b"]}
    windows = {"a": (par["t_b"] - SETTLED, par["t_b"]), "b": (t[-1] - SETTLED, t[-1])}
    latency = 3 * par["tck"]
    vo = d["outp"] - d["outn"]
    amps = []
    for tone, (t0, t1) in windows.items():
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
        t_edge = t_sel[tone] - latency
        t_set, _ = wv.settle_time(te, ae, t_edge, t1 - END_MARGIN)
        if not np.isfinite(t_set):
            print(f"amplitude_post: tone {tone} not settled in its window; "
                  f"{SETTLE_NAME[tone]} is the window's end, a lower bound")
            t_set = t1 - END_MARGIN - t_edge
        figs.say(SETTLE_NAME[tone], t_set * 1e6)
    figs.say("v_hold_min_mv", wv.worst(amps, "min") * 1e3, "{:.2f}")
    return figs
