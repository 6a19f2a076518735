import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py, ahead of the standard library's wave)
from pattern_post import SETTLED, crossings, env_at, first_after, summarize  # noqa: E402
from tranbench import Figures  # noqa: E402

OFF_BAND = 0.10          # a '0' is settled once its envelope stays below this share of the hold
CM_BEFORE = 25e-9        # common-mode window just before the select closes
CM_AFTER = 100e-9        # and the window of its step after it
CM_SMOOTH = 4            # carrier periods in the common mode's running mean
SELECT_DELAY = 4 * 31.25e-9 + 10e-9  # data edge to a select's settled state, at the latest

REQUIRED = ["t_one_max_us", "t_zero_max_us", "a_end_over_hold_min", "a_end_over_hold_max",
            "cm_step_max_mv", "ready_max_us", "drv_swing_min_pct", "limit_ends", "select_errors"]

# worst-of figures: (figure, per-bit figure, pick)
ONE_WORST = [
    ("t_one_max_us", "t_settle_us", "max"),
    ("a_end_over_hold_min", "a_end_over_hold", "min"),
    ("a_end_over_hold_max", "a_end_over_hold", "max"),
    ("cm_step_max_mv", "cm_step_mv", "maxabs"),
    ("ready_max_us", "ready_us", "max"),
    ("drv_swing_min_pct", "drv_swing_pct", "min"),
]
ZERO_WORST = [("t_zero_max_us", "t_settle_us", "max")]


def off_time(te: np.ndarray, ae: np.ndarray, t_edge: float, t_end: float, a_hold: float) -> float:
    """Time from t_edge to the last moment the envelope is at or above OFF_BAND x a_hold.

    Interpolated between the last envelope point at or above the level and the next one; 0.0
    when the envelope is below it from the edge on, NaN when it is still above it at the last
    point before t_end (the '0' has not settled) or no envelope point lies in the window.
    """
    m = (te > t_edge) & (te < t_end)
    tw, aw = te[m], ae[m]
    level = OFF_BAND * a_hold
    if tw.size == 0 or not a_hold > 0:
        return float("nan")
    above = np.nonzero(aw >= level)[0]
    if above.size == 0:
        return 0.0
    k = int(above[-1])
    if k == tw.size - 1:
        return float("nan")
    frac = (aw[k] - level) / (aw[k] - aw[k + 1])
    return float(tw[k] + frac * (tw[k + 1] - tw[k]) - t_edge)


def post(rundir: Path, raw: str = "ook.raw") -> Figures:
    d = wv.read_raw(Path(rundir) / raw)
    figs = Figures()
    t = d["time"]
    vdd = float(np.max(d["en"]))
    half = vdd / 2
    vo = d["outp"] - d["outn"]
    cm = 0.5 * (d["outp"] + d["outn"])
    rises = crossings(t, d["data"], half, True)
    falls = crossings(t, d["data"], half, False)
    t_en = first_after(crossings(t, d["en"], half), t[0])
    if not np.isfinite(t_en) or rises.size == 0 or falls.size == 0:
        return figs
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    bounds = [x for x, _ in edges[1:]] + [t[-1]]

    # TONE
    # the keyed tone from the settled window of every '1', and its envelope
    f_ones = [wv.tone_freq(t, vo, t1 - SETTLED, t1) for (t0, bit), t1 in zip(edges, bounds) if bit]
    if not np.all(np.isfinite(f_ones)):
        return figs
    f_tone = float(np.mean(f_ones))
    figs.say("f_tone_mhz", f_tone / 1e6, "{:.4f}")
    te, ae = wv.envelope(t, vo, f_tone)
    cm_smooth = wv.local_mean(t, cm, CM_SMOOTH / f_tone)

    arm_up = crossings(t, d["arm"], half, True)
    rdy_up = crossings(t, d["ready"], half, True)
    sel = {b: d[f"sel_{b}"] > half for b in "ab"}
    ones, zeros = [], []
    limit_ends = select_errors = 0
    a_hold = np.nan
    n_one = n_zero = 0
    for (t_edge, bit), t_next in zip(edges, bounds):
        rec: dict = {}
        late = (t > t_edge + SELECT_DELAY) & (t < t_next)
        if not bit:
            # OOK '0': both selects open, the envelope below 10% of the hold amplitude before it
            n_zero += 1
            name = f"zero{n_zero}"
            select_errors += int(np.any(sel["a"][late]) or np.any(sel["b"][late]))
            rec["t_settle_us"] = off_time(te, ae, t_edge, t_next, a_hold) * 1e6
            figs.say(f"{name}_t_settle_us", rec["t_settle_us"], "{:.4g}")
            zeros.append(rec)
            continue

        # OOK '1': one select closed for the whole bit, the other open
        n_one += 1
        name = f"one{n_one}"
        closed = [b for b in "ab" if np.all(sel[b][late])]
        opened = [b for b in "ab" if not np.any(sel[b][late])]
        if len(closed) != 1 or len(opened) != 1:
            select_errors += 1
            ones.append(rec)
            continue
        b = closed[0]
        ts, a_hold = wv.settle_time(te, ae, t_edge, t_next)
        rec["t_settle_us"] = ts * 1e6
        figs.say(f"{name}_t_settle_us", rec["t_settle_us"], "{:.4g}")
        figs.say(f"{name}_a_hold_mv", a_hold * 1e3, "{:.1f}")

        # the boost: from the first ARM after the edge to the boost gate falling
        a0 = first_after(arm_up, t_edge)
        bst = d[f"xdut.xl.b{b}"]
        b_on = first_after(crossings(t, bst, half, True), a0 - 1e-9)
        b_off = first_after(crossings(t, bst, half, False), b_on)
        rec["a_end_over_hold"] = env_at(te, ae, b_off - 2e-9, b_off + 2e-9) / a_hold
        figs.say(f"{name}_a_end_over_hold", rec["a_end_over_hold"], "{:.3g}")
        t_ready = first_after(rdy_up, a0)
        rec["ready_us"] = (t_ready - t_edge) * 1e6 if t_ready < t_next else np.nan
        figs.say(f"{name}_ready_us", rec["ready_us"], "{:.4g}")
        ended_by_ready = np.isfinite(t_ready) and t_ready <= b_off + 1e-9
        limit_ends += int(not ended_by_ready)
        print(f"{name}_ended_by = {1 if ended_by_ready else 2}")

        # Output common mode as the select closes: its mean just before, and its largest
        # deviation from that over the next 100 ns. The running mean over a few carrier periods
        # leaves out the switch's charge injection, which lasts about 2 ns.
        t_sel = first_after(crossings(t, d[f"sel_{b}"], half, True), t_edge)
        before = (t > t_sel - CM_BEFORE) & (t < t_sel)
        after = (t > t_sel) & (t < t_sel + CM_AFTER)
        if before.any() and after.any():
            rec["cm_before_mv"] = 1e3 * float(np.mean(cm[before]))
            dev = 1e3 * cm_smooth[after] - rec["cm_before_mv"]
            rec["cm_step_mv"] = float(dev[np.argmax(np.abs(dev))])
            figs.say(f"{name}_cm_before_mv", rec["cm_before_mv"], "{:.1f}")
            figs.say(f"{name}_cm_step_mv", rec["cm_step_mv"], "{:.3g}")
        settled = (t > t_next - SETTLED) & (t < t_next)
        figs.say(f"{name}_cm_hold_mv", 1e3 * float(np.mean(cm[settled])), "{:.1f}")
        rec["drv_swing_pct"] = 100 * (np.max(d["drv"][settled]) - np.min(d["drv"][settled])) / vdd
        figs.say(f"{name}_drv_swing_pct", rec["drv_swing_pct"], "{:.3g}")
        ones.append(rec)

    fine = ("t_settle_us", "ready_us")
    summarize(figs, ones, ONE_WORST, fine)
    summarize(figs, zeros, ZERO_WORST, fine)
    figs.say("limit_ends", limit_ends, "{:d}")
    figs.say("select_errors", select_errors, "{:d}")
    return figs
