"""Figures of the pattern bench, from the binary raw file that benches/pattern.spice writes.

Definitions are the specification's (Conditions and definitions):
- amplitude is the differential peak OUTP - OUTN; a tone is settled once its envelope stays
  within 10% of its final amplitude, the mean envelope over the last 0.5 us before the next
  edge (or the end of the run);
- transition time runs from DATA crossing VDD/2 to the last moment the envelope is outside
  that band, and the settled tone must be the new one (identified against the simulated pair:
  the tone of each branch is measured in its own settled windows, and each segment's tone must
  lie nearer its own branch's simulated tone than the other's);
- average power is VDD times the mean supply current, references included, over whole bit
  periods after the first tone has settled (edge 1 to edge 4: three bit periods).
Per edge it prints the review's figures (R1, R2, R4, R6, R10, R11): the seed, the READY-to-
boost-off latency, A_end/A_hold, the boost charge, what ended the boost, the common-mode step,
READY edges inside blanking and the driver inverter's swing. Only figures that were found are
printed; post() returns False when a required figure is missing.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py, ahead of the standard library's wave)

F0 = 915e6
VTH = 0.6  # logic threshold of the bench's 1.2 V signals, scaled below by vdd


def crossings(t, v, level, rising=True):
    s = v > level
    idx = np.where((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def env_at(te, ae, t0, t1):
    m = (te >= t0) & (te <= t1)
    return float(np.mean(ae[m])) if m.any() else float("nan")


def say(name, value, fmt="{:.4g}"):
    if value is None or not np.isfinite(value):
        return False
    print(f"{name} = {fmt.format(value)}")
    return True


def post(rundir: Path, raw: str = "pattern.raw") -> bool:
    d = wv.read_raw(Path(rundir) / raw)
    t = d["time"]
    vdd = float(np.max(d["en"]))
    half = vdd / 2
    vo = d["outp"] - d["outn"]
    te, ae = wv.envelope(t, vo, F0)
    t_en = crossings(t, d["en"], half)[0]
    edges = list(crossings(t, d["data"], half, True)) + list(crossings(t, d["data"], half, False))
    edges = sorted(edges)
    bounds = edges + [t[-1]]
    ok = True

    # --- enable: cold start of branch A
    t_set, a_fin0 = wv.settle_time(te, ae, t_en, bounds[0])
    ok &= say("t_enable_us", t_set * 1e6)
    say("a_hold_a_mv", a_fin0 * 1e3, "{:.1f}")

    # --- the boost's growth at the cold start (review R14): the envelope's time constant between
    # 2% and 30% of the hold amplitude, and M = 1 + (2Q/omega)/tau with the resonator's
    # 2Q/omega = 2 x 983 / (2 pi 914.2 MHz) = 342 ns
    m = (te > t_en) & (te < bounds[0]) & (ae > 0.02 * a_fin0) & (ae < 0.3 * a_fin0)
    if m.sum() > 20:
        slope = np.polyfit(te[m], np.log(ae[m]), 1)[0]
        if slope > 0:
            say("tau_boost_ns", 1e9 / slope, "{:.3g}")
            say("m_boost", 1 + 342e-9 * slope, "{:.3g}")

    # --- tones of the two branches, each in its own settled windows (last 0.5 us of a segment)
    seg_t0 = [t_en] + edges
    # each segment's branch from DATA just after it starts (A: data 0, B: data 1)
    seg_branch = ["b" if np.interp(t0 + 5e-9, t, d["data"]) > half else "a" for t0 in seg_t0]
    seg_f = [wv.tone_freq(t, vo, bounds[k] - 0.5e-6, bounds[k]) for k in range(len(seg_t0))]
    if "a" not in seg_branch or "b" not in seg_branch:
        return False
    f_a = np.mean([f for f, b in zip(seg_f, seg_branch) if b == "a"])
    f_b = np.mean([f for f, b in zip(seg_f, seg_branch) if b == "b"])
    say("f_a_sim_mhz", f_a / 1e6, "{:.4f}")
    say("f_b_sim_mhz", f_b / 1e6, "{:.4f}")
    wrong_tone = 0
    for f, b in zip(seg_f, seg_branch):
        own, other = (f_a, f_b) if b == "a" else (f_b, f_a)
        wrong_tone += int(abs(f - own) >= abs(f - other))
    if not f_b - f_a > 0.5e6:
        wrong_tone += 1
    say("wrong_tone_segments", wrong_tone, "{:d}")

    # --- per edge
    arm_up = crossings(t, d["arm"], half, True)
    arm_dn = crossings(t, d["arm"], half, False)
    rdy_up = crossings(t, d["ready"], half, True)
    ren_up = crossings(t, d["rdy_en"], half, True)
    i_vdd = -d["i(vdd)"]
    t_tr, unwanted, seeds, kills, a_ratio, charges, cm_steps = [], [], [], [], [], [], []
    limit_ends = 0
    blank_ready = 0
    for k, te_k in enumerate(edges):
        new = seg_branch[k + 1]
        old = seg_branch[k]
        t_next = bounds[k + 1]
        ts, a_fin = wv.settle_time(te, ae, te_k, t_next)
        t_tr.append(ts)
        print(f"edge{k + 1}_t_transition_us = {ts * 1e6:.4g}")
        print(f"edge{k + 1}_a_final_mv = {a_fin * 1e3:.1f}")
        # the boost of this edge: the first ARM pulse after the edge
        a0 = arm_up[arm_up > te_k]
        a0 = a0[0] if a0.size else np.nan
        a1 = arm_dn[arm_dn > a0]
        a1 = a1[0] if a1.size else np.nan
        # seed: the new resonator's amplitude when its own boost starts (after the overlap)
        vr = d[f"r{new}_p"] - d[f"r{new}_n"]
        m = (t > a0 - 40e-9) & (t < a0)
        seed = 0.5 * (np.max(vr[m]) - np.min(vr[m])) if m.any() else np.nan
        seeds.append(seed)
        say(f"edge{k + 1}_seed_mv", seed * 1e3, "{:.3g}")
        # what ended the boost, and the latency from READY to the boost gate falling
        bst = d[f"xdut.xl.b{new}"]
        b_dn = crossings(t, bst, half, False)
        b_dn = b_dn[(b_dn > a0)]
        b_off = b_dn[0] if b_dn.size else np.nan
        en_k = ren_up[(ren_up > a0) & (ren_up < a1)]
        r_k = rdy_up[(rdy_up > (en_k[0] if en_k.size else a1)) & (rdy_up <= b_off + 1e-9)] \
            if np.isfinite(b_off) else np.array([])
        r_any = rdy_up[(rdy_up > a0) & (rdy_up < a1)]
        blank_ready += int(np.sum((r_any > a0) & (r_any < (en_k[0] if en_k.size else a1))))
        # READY may already be high when RDY_EN rises: the boost then ends on RDY_EN
        rdy_hi_at_en = en_k.size and np.interp(en_k[0], t, d["ready"]) > half
        if r_k.size or rdy_hi_at_en:
            t_cause = r_k[0] if r_k.size else en_k[0]
            kill = b_off - t_cause
            kills.append(kill)
            print(f"edge{k + 1}_ended_by = 1")
            say(f"edge{k + 1}_ready_to_boost_off_ns", kill * 1e9, "{:.3g}")
        else:
            limit_ends += 1
            print(f"edge{k + 1}_ended_by = 2")
        a_end = env_at(te, ae, b_off - 2e-9, b_off + 2e-9)
        a_ratio.append(a_end / a_fin)
        say(f"edge{k + 1}_a_end_over_hold", a_end / a_fin, "{:.3g}")
        # boost charge: supply current above the settled hold current, boost on to 50 ns after off
        base = np.mean(i_vdd[(t > t_next - 0.5e-6) & (t < t_next)])
        m = (t >= a0) & (t <= b_off + 50e-9)
        q = np.trapezoid(i_vdd[m] - base, t[m]) if m.any() else np.nan
        charges.append(q)
        say(f"edge{k + 1}_boost_charge_nc", q * 1e9, "{:.3g}")
        # common-mode step of the boosted branch: during the boost against the settled hold
        cm = d[f"xdut.xl.xc.x{new}.xl.cm"]
        mb = (t > a0 + 10e-9) & (t < b_off)
        cm_step = (np.mean(cm[mb]) - np.mean(cm[(t > t_next - 0.5e-6) & (t < t_next)])) \
            if mb.any() else np.nan
        cm_steps.append(abs(cm_step))
        say(f"edge{k + 1}_cm_step_mv", cm_step * 1e3, "{:.3g}")
        # unwanted (old) tone against the new one at the end of the transition
        w0 = te_k + ts
        if t_next - w0 >= 2.1e-6:
            lv = wv.tone_levels(t, vo, w0, t_next, [f_a if new == "a" else f_b,
                                                     f_b if new == "a" else f_a])
            u = 20 * np.log10(lv[0] / max(lv[1], 1e-12))
            unwanted.append(u)
            say(f"edge{k + 1}_unwanted_db", u, "{:.3g}")
        else:
            print(f"# edge{k + 1}: window after the transition is under 2.1 us; "
                  "unwanted tone not measured", file=sys.stderr)

    ok &= say("t_transition_max_us", max(t_tr) * 1e6) if t_tr and np.all(np.isfinite(t_tr)) else False
    say("seed_min_mv", np.nanmin(seeds) * 1e3, "{:.3g}") if seeds else None
    if kills:
        say("ready_to_boost_off_max_ns", max(kills) * 1e9, "{:.3g}")
    if a_ratio and np.all(np.isfinite(a_ratio)):
        say("a_end_over_hold_min", min(a_ratio), "{:.3g}")
        say("a_end_over_hold_max", max(a_ratio), "{:.3g}")
    if charges and np.all(np.isfinite(charges)):
        say("boost_charge_max_nc", max(charges) * 1e9, "{:.3g}")
    if cm_steps and np.all(np.isfinite(cm_steps)):
        say("cm_step_max_mv", max(cm_steps) * 1e3, "{:.3g}")
    print(f"limit_ends = {limit_ends}")
    print(f"ready_in_blanking = {blank_ready}")
    if len(unwanted) == len(edges):
        say("unwanted_db_min", min(unwanted), "{:.3g}")

    # --- power: from the first edge over whole bit periods (pattern: edge 1 to edge 4)
    if len(edges) >= 2:
        m = (t >= edges[0]) & (t <= edges[min(3, len(edges) - 1)])
        p = vdd * np.trapezoid(i_vdd[m], t[m]) / (t[m][-1] - t[m][0])
        ok &= say("p_avg_mw", p * 1e3)
        say("i_avg_ma", p / vdd * 1e3)
    else:
        ok = False

    # --- driver inverter swing in each settled window, as a share of VDD
    sw = []
    for k in range(len(seg_t0)):
        m = (t > bounds[k] - 0.5e-6) & (t < bounds[k])
        sw.append((np.max(d["drv"][m]) - np.min(d["drv"][m])) / vdd)
    say("drv_swing_min_pct", 100 * min(sw), "{:.3g}")

    # --- headroom over hold and boost, the active branch: tail V_DS and load V_SD, in the
    # settled states. Left out: the first 60 ns after a tail's drain switch closes (its drain
    # node starts at 0 V, and at a boost the load's common-mode loop takes ~40 ns to bring the
    # boosted leg in, while the sources sag) and the last 10 ns before it opens (the node
    # collapses as the switch's gate falls). The least tail V_DS over all of the on-time,
    # transients included, is printed beside it (tail_vds_min_all_mv).
    def settled_on(v, skip=60e-9):
        on = v > half
        for t_up in crossings(t, v, half, True):
            on &= ~((t >= t_up) & (t < t_up + skip))
        for t_dn in crossings(t, v, half, False):
            on &= ~((t > t_dn - 10e-9) & (t <= t_dn))
        return on

    vds, vsd = [], []
    for b in "ab":
        on = settled_on(d[f"sel_{b}"])
        bo = settled_on(d[f"xdut.xl.b{b}"])
        # the load: on, and 60 ns away from the boost's edges (the drains jump when the tail's
        # and the load leg's switches do not open at the same instant)
        steady = on.copy()
        for t_b in np.concatenate([crossings(t, d[f"xdut.xl.b{b}"], half, r) for r in (True, False)]):
            steady &= ~((t >= t_b) & (t < t_b + 60e-9))
        for side in "pn":
            vds.append(np.min(d[f"xdut.xl.xc.x{b}.xt.h{side}"][on]))
            if bo.any():
                vds.append(np.min(d[f"xdut.xl.xc.x{b}.xt.b{side}"][bo]))
            vsd.append(vdd - np.max(d[f"r{b}_{side}"][steady]))
    say("tail_vds_min_mv", min(vds) * 1e3, "{:.4g}")
    vall = []
    for b in "ab":
        for n, g in (("h", d[f"sel_{b}"]), ("b", d[f"xdut.xl.b{b}"])):
            on = g > half
            if on.any():
                vall += [np.min(d[f"xdut.xl.xc.x{b}.xt.{n}{side}"][on]) for side in "pn"]
    say("tail_vds_min_all_mv", min(vall) * 1e3, "{:.4g}")
    say("load_vsd_min_mv", min(vsd) * 1e3, "{:.4g}")
    say("load_vsd_min_all_mv", min(vdd - np.max(d[f"r{b}_{side}"][d[f"sel_{b}"] > half])
                                   for b in "ab" for side in "pn") * 1e3, "{:.4g}")
    return bool(ok)
