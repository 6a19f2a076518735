import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py, ahead of the standard library's wave)
from tranbench import Figures  # noqa: E402

F_P = {"a": 914.2e6, "b": 915.8e6}        # parallel resonance of resonators A and B
Q_TIME = 2 * 983 / (2 * np.pi * 914.2e6)  # 2Q/omega of the resonator, 342 ns
SETTLED = 0.5e-6                          # final-amplitude window before each edge
UNWANTED_WINDOW = 0.4e-6                  # two-tone fit from the moment of settling
AFTER_BOOST = 100e-9                      # common-mode jump window after a boost
HALF_SPACING = (F_P["b"] - F_P["a"]) / (F_P["a"] + F_P["b"])  # 875 ppm

# worst-of figures: (figure, per-edge or per-tone figure, pick)
EDGE_WORST = [
    ("t_transition_max_us", "t_transition_us", "max"),
    ("seed_min_mv", "seed_mv", "min"),
    ("old_boost_gate_max_mv", "old_boost_gate_mv", "max"),
    ("i_peak_edge_max_ma", "i_peak_ma", "max"),
    ("boost_charge_max_nc", "boost_charge_nc", "max"),
    ("cm_step_max_mv", "cm_step_mv", "maxabs"),
    ("cm_end_jump_max_mv", "cm_end_jump_mv", "maxabs"),
    ("unwanted_db_min", "unwanted_db", "min"),
]
# over every boost: the cold start's and the data edges'
BOOST_WORST = [
    ("a_end_over_hold_min", "a_end_over_hold", "min"),
    ("a_end_over_hold_max", "a_end_over_hold", "max"),
    ("settle_tau_max_ns", "settle_tau_ns", "max"),
]
TONE_WORST = [
    ("drv_swing_min_pct", "drv_swing_pct", "min"),
    ("tank_loss_max_db", "tank_loss_db", "max"),
]


def crossings(t, v, level, rising=True):
    s = v > level
    idx = np.where((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def env_at(te, ae, t0, t1):
    m = (te >= t0) & (te <= t1)
    return float(np.mean(ae[m])) if m.any() else float("nan")


def first_after(times, t0):
    later = times[times > t0]
    return later[0] if later.size else np.nan


def summarize(figs: Figures, records: list[dict], table, fine=("t_transition_us",)) -> None:
    """Each (figure, per-record key, pick) of table: the worst over records; keys in fine to 4 digits."""
    for name, key, pick in table:
        fmt = "{:.4g}" if key in fine else "{:.3g}"
        figs.say(name, wv.worst([r.get(key) for r in records], pick), fmt)


def wrong_tones(pulls: list[float], branches: list[str]) -> int:
    """Segments not on their own resonator, from each segment's pull against its own f_p.

    The circuit's own capacitance pulls each tone below its resonator's f_p by
    the same fraction for both tones: the branches are the same circuit, the
    resonators differ only in f_p, and each segment is read while its branch is
    the selected one. A segment on its own resonator therefore shares the pull
    of the others (their median), and one running on the other resonator
    stands 1750 ppm off. Where no segment stands off, the branches' own
    medians must still agree, which catches every segment of one branch on
    the wrong resonator.
    """
    pulls = np.asarray(pulls, dtype=float)
    if not np.all(np.isfinite(pulls)) or set(branches) != {"a", "b"}:
        return len(branches)
    common = np.median(pulls)
    wrong = int(np.sum(np.abs(pulls - common) >= HALF_SPACING))
    own = {b: np.median([p for p, x in zip(pulls, branches) if x == b]) for b in "ab"}
    return wrong or int(abs(own["a"] - own["b"]) >= HALF_SPACING)


class Boosts:
    """The boosts of one run: what ended each, READY to the gate off, the amplitude at its end."""

    def __init__(self, t, d, half):
        self.t, self.d, self.half = t, d, half
        self.arm_up = crossings(t, d["arm"], half, True)
        self.arm_dn = crossings(t, d["arm"], half, False)
        self.rdy_up = crossings(t, d["ready"], half, True)
        self.ren_up = crossings(t, d["rdy_en"], half, True)
        self.limit_ends = self.blank_ready = 0

    def analyse(self, name, t_start, t_next, branch, te, ae, a_fin, figs) -> dict:
        """The first ARM pulse after t_start on the branch; READY or the cycle limit ended it."""
        t, d, half = self.t, self.d, self.half
        a0 = first_after(self.arm_up, t_start)
        a1 = first_after(self.arm_dn, a0)
        bst = d[f"xdut.xl.b{branch}"]
        b_on = first_after(crossings(t, bst, half, True), a0 - 1e-9)
        b_off = first_after(crossings(t, bst, half, False), b_on)
        rec = {"a0": a0, "b_on": b_on, "b_off": b_off}

        en_k = self.ren_up[(self.ren_up > a0) & (self.ren_up < a1)]
        t_blank_end = en_k[0] if en_k.size else a1
        r_k = self.rdy_up[(self.rdy_up > t_blank_end) & (self.rdy_up <= b_off + 1e-9)] \
            if np.isfinite(b_off) else np.array([])
        r_any = self.rdy_up[(self.rdy_up > a0) & (self.rdy_up < a1)]
        self.blank_ready += int(np.sum(r_any < t_blank_end))
        # READY may already be high when RDY_EN rises: the boost then ends on RDY_EN
        rdy_hi_at_en = en_k.size and np.interp(en_k[0], t, d["ready"]) > half
        if r_k.size or rdy_hi_at_en:
            t_cause = r_k[0] if r_k.size else en_k[0]
            rec["ready_to_boost_off_ns"] = (b_off - t_cause) * 1e9
            print(f"{name}_ended_by = 1")
            figs.say(f"{name}_ready_to_boost_off_ns", rec["ready_to_boost_off_ns"], "{:.3g}")
        else:
            self.limit_ends += 1
            print(f"{name}_ended_by = 2")

        rec["a_end_over_hold"] = env_at(te, ae, b_off - 2e-9, b_off + 2e-9) / a_fin
        figs.say(f"{name}_a_end_over_hold", rec["a_end_over_hold"], "{:.3g}")
        # the hold amplitude's settling after the boost, which sizes the benches' settled windows
        rec["settle_tau_ns"] = 1e9 * wv.settle_tau(te, ae, b_off + 20e-9, t_next - SETTLED, a_fin)
        figs.say(f"{name}_settle_tau_ns", rec["settle_tau_ns"], "{:.3g}")
        return rec


def post(rundir: Path, raw: str = "pattern.raw") -> Figures:
    d = wv.read_raw(Path(rundir) / raw)
    figs = Figures()
    t = d["time"]
    vdd = float(np.max(d["en"]))
    half = vdd / 2
    vo = d["outp"] - d["outn"]
    t_en = first_after(crossings(t, d["en"], half), t[0])
    edges = sorted(list(crossings(t, d["data"], half, True)) + list(crossings(t, d["data"], half, False)))
    if not np.isfinite(t_en) or not edges:
        return figs
    bounds = edges + [t[-1]]
    seg_t0 = [t_en] + edges
    seg_lo = [t[0]] + edges
    # each segment's branch from DATA just after it starts (A: data 0, B: data 1)
    seg_branch = ["b" if np.interp(t0 + 5e-9, t, d["data"]) > half else "a" for t0 in seg_t0]

    # TONES
    seg_f = [wv.tone_freq(t, vo, bounds[k] - SETTLED, bounds[k]) for k in range(len(seg_t0))]
    f_sim = {b: np.mean([f for f, x in zip(seg_f, seg_branch) if x == b]) for b in "ab"
             if b in seg_branch}
    if len(f_sim) < 2 or not np.all(np.isfinite(list(f_sim.values()))):
        return figs
    figs.say("f_a_sim_mhz", f_sim["a"] / 1e6, "{:.4f}")
    figs.say("f_b_sim_mhz", f_sim["b"] / 1e6, "{:.4f}")
    pulls = [wv.step_corrected_freq(f, t, bounds[k] - SETTLED, bounds[k]) / F_P[b] - 1
             for k, (f, b) in enumerate(zip(seg_f, seg_branch))]
    for b in "ab":
        figs.say(f"pull_{b}_ppm", 1e6 * np.mean([p for p, x in zip(pulls, seg_branch) if x == b]),
                 "{:.0f}")
    figs.say("wrong_tone_segments", wrong_tones(pulls, seg_branch), "{:d}")

    # ENVELOPE
    # each segment's envelope about a running mean at its own simulated tone
    env = {b: wv.envelope(t, vo, f_sim[b]) for b in "ab"}
    te_parts, ae_parts = [], []
    for k, b in enumerate(seg_branch):
        te_b, ae_b = env[b]
        m = (te_b >= seg_lo[k]) & (te_b < bounds[k])
        te_parts.append(te_b[m])
        ae_parts.append(ae_b[m])
    te, ae = np.concatenate(te_parts), np.concatenate(ae_parts)

    # ENABLE
    t_set, a_fin0 = wv.settle_time(te, ae, t_en, bounds[0])
    figs.say("t_enable_us", t_set * 1e6)
    figs.say("a_hold_a_mv", a_fin0 * 1e3, "{:.1f}")
    # growth at the cold start: time constant between 2% and 30% of the hold amplitude
    m = (te > t_en) & (te < bounds[0]) & (ae > 0.02 * a_fin0) & (ae < 0.3 * a_fin0)
    if m.sum() > 20:
        slope = np.polyfit(te[m], np.log(ae[m]), 1)[0]
        if slope > 0:
            figs.say("tau_boost_ns", 1e9 / slope, "{:.3g}")
            figs.say("m_boost", 1 + Q_TIME * slope, "{:.3g}")

    i_vdd = -d["i(vdd)"]
    boosts = Boosts(t, d, half)
    cold = boosts.analyse("enable", t_en, bounds[0], seg_branch[0], te, ae, a_fin0, figs)
    m = (t >= cold["a0"]) & (t <= cold["b_off"] + 50e-9)
    i_peak_cold = 1e3 * np.max(i_vdd[m]) if m.any() else np.nan
    figs.say("i_peak_cold_ma", i_peak_cold, "{:.3g}")
    boost_records = [cold]

    # SETTLED TONES
    tank = {b: wv.envelope(t, d[f"r{b}_p"] - d[f"r{b}_n"], f_sim[b]) for b in "ab"}
    tones = []
    for k, b in enumerate(seg_branch):
        w0, w1 = bounds[k] - SETTLED, bounds[k]
        m = (t > w0) & (t < w1)
        tone = {"drv_swing_pct": 100 * (np.max(d["drv"][m]) - np.min(d["drv"][m])) / vdd}
        te_r, ae_r = tank[b]
        a_out = env_at(te, ae, w0, w1)
        tone["tank_loss_db"] = 20 * np.log10(env_at(te_r, ae_r, w0, w1) / a_out)
        label = "enable" if k == 0 else f"edge{k}"
        figs.say(f"{label}_tank_loss_db", tone["tank_loss_db"], "{:.3g}")
        tones.append(tone)

    # EDGES
    records = []
    for k, t_edge in enumerate(edges):
        new, old = seg_branch[k + 1], seg_branch[k]
        t_next = bounds[k + 1]
        name = f"edge{k + 1}"
        rec: dict = {}
        settled = (t > t_next - SETTLED) & (t < t_next)

        ts, a_fin = wv.settle_time(te, ae, t_edge, t_next)
        rec["t_transition_us"] = ts * 1e6
        figs.say(f"{name}_t_transition_us", ts * 1e6)
        figs.say(f"{name}_a_final_mv", a_fin * 1e3, "{:.1f}")

        # the boost of this edge: the first ARM pulse after the edge
        bst_rec = boosts.analyse(name, t_edge, t_next, new, te, ae, a_fin, figs)
        boost_records.append(bst_rec)
        a0, b_on, b_off = bst_rec["a0"], bst_rec["b_on"], bst_rec["b_off"]

        # seed: the new resonator's amplitude when its own boost starts (after the overlap)
        vr = d[f"r{new}_p"] - d[f"r{new}_n"]
        m = (t > a0 - 40e-9) & (t < a0)
        rec["seed_mv"] = 1e3 * 0.5 * (np.max(vr[m]) - np.min(vr[m])) if m.any() else np.nan
        figs.say(f"{name}_seed_mv", rec["seed_mv"], "{:.3g}")

        # the old branch's boost gate must stay low through the select change and the new boost,
        # and the supply's peak with it
        m = (t >= t_edge) & (t <= b_off + 50e-9)
        rec["old_boost_gate_mv"] = 1e3 * np.max(d[f"xdut.xl.b{old}"][m]) if m.any() else np.nan
        rec["i_peak_ma"] = 1e3 * np.max(i_vdd[m]) if m.any() else np.nan
        figs.say(f"{name}_old_boost_gate_mv", rec["old_boost_gate_mv"], "{:.3g}")
        figs.say(f"{name}_i_peak_ma", rec["i_peak_ma"], "{:.3g}")

        # boost charge: supply current above the settled hold current, boost on to 50 ns after off
        base = np.mean(i_vdd[settled])
        m = (t >= a0) & (t <= b_off + 50e-9)
        rec["boost_charge_nc"] = 1e9 * np.trapezoid(i_vdd[m] - base, t[m]) if m.any() else np.nan
        figs.say(f"{name}_boost_charge_nc", rec["boost_charge_nc"], "{:.3g}")

        # boosted branch's common mode against its settled hold value: the largest deviation
        # over the boost from its first instant, and over the 100 ns after it
        cm = d[f"xdut.xl.xl{new}.cm"]
        cm_hold = np.mean(cm[settled])
        for key, lo, hi in (("cm_step_mv", b_on, b_off), ("cm_end_jump_mv", b_off, b_off + AFTER_BOOST)):
            dev = cm[(t >= lo) & (t <= hi)] - cm_hold
            rec[key] = 1e3 * dev[np.argmax(np.abs(dev))] if dev.size else np.nan
            figs.say(f"{name}_{key}", rec[key], "{:.3g}")

        # old tone against the new one at the moment the new tone settles
        w0 = t_edge + ts
        if np.isfinite(w0) and w0 + UNWANTED_WINDOW <= t_next:
            a_new, a_old = wv.tone_pair(t, vo, w0, w0 + UNWANTED_WINDOW, f_sim[new], f_sim[old])
            rec["unwanted_db"] = 20 * np.log10(a_new / max(a_old, 1e-12))
            figs.say(f"{name}_unwanted_db", rec["unwanted_db"], "{:.3g}")
        records.append(rec)

    summarize(figs, records, EDGE_WORST)
    figs.say("i_peak_edge_over_cold", wv.worst([r.get("i_peak_ma") for r in records], "max") / i_peak_cold,
             "{:.3g}")
    summarize(figs, boost_records, BOOST_WORST)
    # kill latency over the boosts READY ended; the others count in limit_ends
    figs.say("ready_to_boost_off_max_ns",
             wv.worst([r["ready_to_boost_off_ns"] for r in boost_records if "ready_to_boost_off_ns" in r],
                      "max"), "{:.3g}")
    figs.say("limit_ends", boosts.limit_ends, "{:d}")
    figs.say("ready_in_blanking", boosts.blank_ready, "{:d}")
    summarize(figs, tones, TONE_WORST)

    # POWER
    # from the first edge over whole bit periods (pattern: edge 1 to edge 4)
    if len(edges) >= 2:
        m = (t >= edges[0]) & (t <= edges[min(3, len(edges) - 1)])
        p = vdd * np.trapezoid(i_vdd[m], t[m]) / (t[m][-1] - t[m][0])
        figs.say("p_avg_mw", p * 1e3)
        figs.say("i_avg_ma", p / vdd * 1e3)

    # HEADROOM
    # Settled states only: the first 60 ns after a tail's drain switch closes are left out
    # (its drain node starts at 0 V and the load's common-mode loop takes about 40 ns to bring
    # the boosted leg in) and the last 10 ns before it opens. The least values over all of the
    # on-time, transients included, are printed beside them (*_all_mv).
    def settled_on(v, skip=60e-9):
        on = v > half
        for t_up in crossings(t, v, half, True):
            on &= ~((t >= t_up) & (t < t_up + skip))
        for t_dn in crossings(t, v, half, False):
            on &= ~((t > t_dn - 10e-9) & (t <= t_dn))
        return on

    vds, vsd, vds_all, vsd_all = [], [], [], []
    for b in "ab":
        on = settled_on(d[f"sel_{b}"])
        bo = settled_on(d[f"xdut.xl.b{b}"])
        steady = on.copy()
        for t_b in np.concatenate([crossings(t, d[f"xdut.xl.b{b}"], half, r) for r in (True, False)]):
            steady &= ~((t >= t_b) & (t < t_b + 60e-9))
        for side in "pn":
            hold_tail, boost_tail = d[f"xdut.xl.xc.xt{b}_h{side}"], d[f"xdut.xl.xc.xt{b}_b{side}"]
            vds.append(np.min(hold_tail[on]) if on.any() else np.nan)
            if bo.any():
                vds.append(np.min(boost_tail[bo]))
            vsd.append(vdd - np.max(d[f"r{b}_{side}"][steady]) if steady.any() else np.nan)
            for gate, node in ((d[f"sel_{b}"], hold_tail), (d[f"xdut.xl.b{b}"], boost_tail)):
                if np.any(gate > half):
                    vds_all.append(np.min(node[gate > half]))
            vsd_all.append(vdd - np.max(d[f"r{b}_{side}"][d[f"sel_{b}"] > half]))
    figs.say("tail_vds_min_mv", 1e3 * wv.worst(vds, "min"))
    figs.say("tail_vds_min_all_mv", 1e3 * wv.worst(vds_all, "min"))
    figs.say("load_vsd_min_mv", 1e3 * wv.worst(vsd, "min"))
    figs.say("load_vsd_min_all_mv", 1e3 * wv.worst(vsd_all, "min"))
    return figs
