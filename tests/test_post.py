import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))  # ahead of the standard library's wave
import amplitude_post  # noqa: E402
import boost_post  # noqa: E402
import pattern_post  # noqa: E402
import tranbench  # noqa: E402
import wave as wv  # noqa: E402
from rawfile import quiet, raises, run_tests, write_raw  # noqa: E402

tranbench.ROOT = ROOT
VDD = 1.2
F_A = 906.0e6
F_B = F_A * 915.8 / 914.2  # both tones pulled by the same fraction


def exits(fn, *args) -> str:
    try:
        quiet(fn, *args)
    except SystemExit as stop:
        assert stop.code not in (None, 0), stop.code
        return str(stop.code)
    raise AssertionError(f"{fn.__name__} did not exit")


# OPERATING POINT

def latch_log(cq: str, cqb: str) -> str:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with tempfile.TemporaryDirectory() as tmp:
        deck = (CASES / "latch_op.spice").read_text().replace(
            ".param cq=1p cqb=1.1p", f".param cq={cq} cqb={cqb}")
        (Path(tmp) / "latch_op.spice").write_text(deck)
        (Path(tmp) / ".spiceinit").write_text("set num_threads=1\n")
        proc = subprocess.run(["ngspice", "-b", "latch_op.spice"], cwd=tmp, capture_output=True,
                              text=True, env=dict(os.environ, HOME=tmp))
    return proc.stdout + proc.stderr


def test_fallback_to_a_set_latch_fails() -> None:
    """ngspice's transient op leaves the latch set (tests/cases/latch_op.spice): the bench fails."""
    log = latch_log("1p", "1.1p")
    assert "Transient op started" in log and "source stepping failed" in log, log[-2000:]
    message = exits(tranbench.check_operating_point, log, "latch_op", True)
    assert "latch is not reset" in message, message


def test_fallback_to_a_reset_latch_is_checked() -> None:
    """The same fall-back leaving the latch reset passes, and is counted."""
    log = latch_log("1.1p", "1p")
    assert quiet(tranbench.check_operating_point, log, "latch_op", True) == (3, 1)


def test_fallback_without_a_state_fails() -> None:
    """A fall-back in a run that prints no operating point, or a transient with none, fails."""
    log = "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"
    exits(tranbench.check_operating_point, log, "seednoise", False)
    exits(tranbench.check_operating_point, log, "pattern", True)
    assert tranbench.check_operating_point("Note: Dynamic gmin stepping completed\n",
                                           "seednoise", False) == (0, 0)


def test_state_errors() -> None:
    """READY high, a gate off the rails, a boost gate without ARM and a missing node are named."""
    op = {"vdd": 1.08, "ready": 0.0, "sel_a": 0.0, "sel_b": 0.0, "arm": 0.0, "rdy_en": 0.0,
          tranbench.LATCH_Q: 0.0, tranbench.LATCH_QB: 1.08}
    for true, comp in tranbench.GATE_PAIRS:
        op[true], op[comp] = 0.0, 1.08
    assert tranbench.state_errors(op) == []
    for change, words in (({"ready": 1.08}, "READY is high"),
                          ({"xdut.xl.sna": 0.6}, "off the rails"),
                          ({"xdut.xl.ba": 1.08, "xdut.xl.bna": 0.0}, "boost gate is high"),
                          ({"sel_a": 1.08}, "does not follow SEL_A")):
        errors = tranbench.state_errors(dict(op, **change))
        assert any(words in e for e in errors), (change, errors)
    errors = tranbench.state_errors({k: v for k, v in op.items() if k != tranbench.LATCH_QB})
    assert errors and "not in the operating point" in errors[0], errors


# ROWS AND FIGURES

def test_row_figures_by_corner() -> None:
    """The pattern's rows from both files; power is judged at typical only."""
    typical = tranbench.row_figures("pattern", "typical")
    cold = tranbench.row_figures("pattern", "slow_cold")
    assert {"t_transition_max_us", "t_enable_us", "unwanted_db_min", "cm_step_max_mv",
            "wrong_tone_segments", "p_avg_mw"} <= typical, typical
    assert "p_avg_mw" not in cold and "t_transition_max_us" in cold
    assert tranbench.row_figures("ringdown") == {"q_err_pct", "f_err_ppm_extrap_abs"}


def test_missing_row_figure_fails() -> None:
    """A post that misses one row's figure, or prints it as NaN, makes tranbench exit non-zero."""
    os.environ["SIGNOFF_CORNER"] = "typical"
    every = {n: 1.0 for n in tranbench.row_figures("pattern", "typical")}
    tranbench.check_figures("pattern", every)
    for name in ("cm_step_max_mv", "unwanted_db_min"):
        short = dict(every)
        short.pop(name)
        assert name in exits(tranbench.check_figures, "pattern", short)
        assert name in exits(tranbench.check_figures, "pattern", dict(every, **{name: math.nan}))
    exits(tranbench.check_figures, "pattern", {})
    assert "i_avg_ma" in exits(tranbench.check_figures, "prbs", {"t_transition_max_us": 1.0},
                               {"i_avg_ma"})


def test_worst_picks_follow_the_rows() -> None:
    """Every worst-of figure picks in its row's direction (and its name's, where no row is)."""
    rows = {}
    for path in ("signoff/avelyn.toml", "signoff/avelyn.limits.toml"):
        import tomllib
        with (ROOT / path).open("rb") as fh:
            for row in tomllib.load(fh).get("spec", []):
                rows[row["figure"]] = row
    for name, _, pick in pattern_post.EDGE_WORST + pattern_post.TONE_WORST:
        row = rows.get(f"pattern.{name}")
        if row is not None and "max" in row:
            assert pick in ("max", "maxabs"), name
        elif row is not None and "min" in row:
            assert pick == "min", name
        assert ("_min" in name) if pick == "min" else ("_max" in name), name


def test_summaries_both_orders() -> None:
    """Each edge summary is the worst of unequal per-edge values, in either order."""
    per_edge = {key: [1.0, -4.0, 3.0, 2.0] for _, key, _ in pattern_post.EDGE_WORST}
    for order in (lambda x: x, lambda x: x[::-1]):
        records = [{key: order(v)[k] for key, v in per_edge.items()} for k in range(4)]
        figs = wv_figures(records, pattern_post.EDGE_WORST)
        for name, _, pick in pattern_post.EDGE_WORST:
            assert figs[name] == {"max": 3.0, "min": -4.0, "maxabs": 4.0}[pick], (name, figs[name])


def wv_figures(records, table):
    figs = tranbench.Figures()
    quiet(pattern_post.summarize, figs, records, table)
    return figs


# SYNTHETIC PATTERN

EDGE_T0 = [2.7e-6, 5.2e-6, 7.7e-6, 10.2e-6]


def pattern_raw(path: Path, edge: dict) -> None:
    """A synthetic pattern run: enable at 0.2 us, four edges 2.5 us apart, each with its own
    settling time constant, READY latency, boost charge, common-mode dip and tank loss."""
    rng = np.random.default_rng(21)
    t = np.cumsum(np.r_[0.0, rng.uniform(45e-12, 55e-12, 270000)])
    t = t[t <= 12.7e-6]
    z = np.zeros_like(t)
    step = lambda t0, t1=np.inf: ((t >= t0) & (t < t1)).astype(float)  # noqa: E731
    col = {"time": t, "en": VDD * step(0.2e-6)}
    data = z.copy()
    for k, te in enumerate(EDGE_T0):
        data += VDD * step(te) * (1 if k % 2 == 0 else -1)
    col["data"] = data
    seg_t0 = [0.2e-6] + EDGE_T0
    seg_end = EDGE_T0 + [t[-1] + 1e-9]
    branch = ["a", "b", "a", "b", "a"]
    freq = {"a": F_A, "b": F_B}
    vo = z.copy()
    tank = {"a": 1e-3 * np.sin(2 * np.pi * F_A * t), "b": 1e-3 * np.sin(2 * np.pi * F_B * t)}
    sel = {"a": z.copy(), "b": z.copy()}
    bst = {"a": z.copy(), "b": z.copy()}
    cm = {"a": 0.8 + z, "b": 0.8 + z}
    arm, ready, rdy_en, drv = z.copy(), z.copy(), z.copy(), z.copy()
    i_vdd = -5e-4 + z
    for k, b in enumerate(branch):
        # the output follows the new branch from its boost on, 50 ns after the data edge
        t0, t1 = seg_t0[k], seg_end[k]
        a0, b_off = t0 + 50e-9, t0 + 250e-9
        t_on = t0 if k == 0 else a0
        inside = step(t_on, t1 + 50e-9)
        tau, loss, swing = edge["tau"][k], edge["loss_db"][k], edge["swing"][k]
        r0 = 0.02 if k == 0 else 0.2
        amp = 0.25 * (1 - (1 - r0) * np.exp(-np.clip(t - t_on, 0, None) / tau))
        vo += inside * amp * np.sin(2 * np.pi * freq[b] * t)
        driven = inside > 0
        tank[b] = np.where(driven, amp * 10 ** (loss / 20) * np.sin(2 * np.pi * freq[b] * t), tank[b])
        drv += step(t0, t1) * (VDD / 2 + swing * VDD / 2 * np.sin(2 * np.pi * freq[b] * t))
        sel[b] += VDD * step(t0 + 40e-9, (seg_end[k] + 71e-9) if k < 4 else np.inf)
        arm += VDD * step(a0, t0 + 320e-9)
        rdy_en += VDD * step(t0 + 200e-9, t0 + 320e-9)
        bst[b] += VDD * step(a0 + 1e-9, b_off)
        if k == 0:
            # the cold start's boost, ended by READY like the edges'
            ready += VDD * step(b_off - COLD["latency_ns"] * 1e-9, b_off + 20e-9)
            i_vdd -= step(a0 + 1e-9, b_off) * COLD["charge_nc"] * 1e-9 / (b_off - a0 - 1e-9)
            continue
        j = k - 1
        ready += VDD * step(b_off - edge["latency_ns"][j] * 1e-9, b_off + 20e-9)
        i_vdd -= step(a0 + 1e-9, b_off) * edge["charge_nc"][j] * 1e-9 / (b_off - a0 - 1e-9)
        # a pulse on the old branch's boost gate as the selects change
        bst[branch[k - 1]] += edge["glitch_mv"][j] * 1e-3 * step(a0, a0 + 0.7e-9)
        dip = edge["cm_mv"][j] * 1e-3 * np.exp(-(((t - (a0 + 30e-9)) / 8e-9) ** 2))
        cm[b] = cm[b] + dip
        # the seed: the new resonator rings at the given amplitude before its boost
        ring = edge["seed_mv"][j] * 1e-3 * np.sin(2 * np.pi * freq[b] * t)
        tank[b] = np.where((t >= t0 - 0.1e-6) & (t < a0 + 1e-9), ring, tank[b])
        # the old tone, db below the new one as it enters the band (0.9 x 0.25 V), ringing down
        old = branch[k - 1]
        t_settle = a0 + tau * math.log(8)
        a_old = 0.225 * 10 ** (-edge["unwanted_db"][j] / 20)
        vo += step(a0, t1 + 50e-9) * a_old * np.exp(-(t - t_settle) / 0.34e-6) \
            * np.sin(2 * np.pi * freq[old] * t + 0.7)
    col.update({"outp": 0.8 + vo / 2, "outn": 0.8 - vo / 2, "arm": arm, "ready": ready,
                "rdy_en": rdy_en, "drv": drv, "i(vdd)": i_vdd})
    for b in "ab":
        col[f"r{b}_p"], col[f"r{b}_n"] = 0.8 + tank[b] / 2, 0.8 - tank[b] / 2
        col[f"sel_{b}"] = sel[b]
        col[f"xdut.xl.b{b}"] = bst[b]
        col[f"xdut.xl.xl{b}.cm"] = cm[b]
        for side in "pn":
            col[f"xdut.xl.xc.xt{b}_h{side}"] = edge["tail_v"][b] + z
            col[f"xdut.xl.xc.xt{b}_b{side}"] = 0.3 + z
    write_raw(path, {("time" if n == "time" else n if n.startswith("i(") or "(" in n else f"v({n})"): v
                     for n, v in col.items()})


EDGES = {
    "tau": [0.25e-6, 0.15e-6, 0.3e-6, 0.2e-6, 0.12e-6],
    "loss_db": [0.3, 0.6, 1.4, 0.9, 0.2],
    "swing": [0.95, 0.93, 0.97, 0.91, 0.96],
    "latency_ns": [3.0, 7.0, 2.0, 5.0],
    "charge_nc": [0.45, 0.62, 0.5, 0.55],
    "cm_mv": [-12.0, 8.0, -40.0, 20.0],
    "seed_mv": [15.0, 9.0, 20.0, 12.0],
    "unwanted_db": [46.0, 31.0, 42.0, 38.0],
    "glitch_mv": [0.0, 35.0, 0.0, 80.0],
    "tail_v": {"a": 0.19, "b": 0.21},
}
# the cold start's boost: the longest READY latency of the run, so that it sets the worst
COLD = {"latency_ns": 9.0, "charge_nc": 0.3}


def reversed_edges() -> dict:
    out = {key: v[::-1] for key, v in EDGES.items() if isinstance(v, list)}
    out["tau"] = [EDGES["tau"][0]] + EDGES["tau"][1:][::-1]
    out["loss_db"] = [EDGES["loss_db"][0]] + EDGES["loss_db"][1:][::-1]
    out["swing"] = [EDGES["swing"][0]] + EDGES["swing"][1:][::-1]
    out["tail_v"] = {"a": 0.21, "b": 0.19}
    return out


def test_pattern_post_known_answers_both_orders() -> None:
    """Per-edge figures and every worst-of pick on a synthetic run, then with the edges reversed."""
    for edge in (EDGES, reversed_edges()):
        with tempfile.TemporaryDirectory() as tmp:
            pattern_raw(Path(tmp) / "pattern.raw", edge)
            figs = quiet(pattern_post.post, Path(tmp))
        taus = edge["tau"][1:]
        ts = [(50e-9 + tau * math.log(8)) * 1e6 for tau in taus]
        for k in range(4):
            # the old tone's beat moves the band crossing by up to 0.3 tau at 31 dB
            assert abs(figs[f"edge{k + 1}_t_transition_us"] - ts[k]) < 0.3e6 * taus[k], (k, figs, ts)
            assert abs(figs[f"edge{k + 1}_cm_step_mv"] - edge["cm_mv"][k]) < 0.5, (k, figs)
            assert abs(figs[f"edge{k + 1}_boost_charge_nc"] - edge["charge_nc"][k]) < 0.01, (k, figs)
            assert abs(figs[f"edge{k + 1}_ready_to_boost_off_ns"] - edge["latency_ns"][k]) < 0.2
            assert abs(figs[f"edge{k + 1}_seed_mv"] - edge["seed_mv"][k]) < 0.3, (k, figs)
            assert abs(figs[f"edge{k + 1}_unwanted_db"] - edge["unwanted_db"][k]) < 3, (k, figs)
        per_edge = [figs[f"edge{k + 1}_t_transition_us"] for k in range(4)]
        assert figs["t_transition_max_us"] == max(per_edge) == per_edge[int(np.argmax(taus))]
        per_edge = [figs[f"edge{k + 1}_unwanted_db"] for k in range(4)]
        assert figs["unwanted_db_min"] == min(per_edge) == per_edge[int(np.argmin(edge["unwanted_db"]))]
        q = edge["charge_nc"]
        p_mw = 1e3 * VDD * (5e-4 + 1e-9 * (q[0] + q[1] + q[2]) / (EDGE_T0[3] - EDGE_T0[0]))
        assert abs(figs["p_avg_mw"] / p_mw - 1) < 1e-3, (figs["p_avg_mw"], p_mw)
        assert abs(figs["cm_step_max_mv"] - 40.0) < 0.5
        assert abs(figs["boost_charge_max_nc"] - 0.62) < 0.01
        assert abs(figs["enable_ready_to_boost_off_ns"] - COLD["latency_ns"]) < 0.2
        assert abs(figs["ready_to_boost_off_max_ns"] - COLD["latency_ns"]) < 0.2
        for k in range(4):
            assert abs(figs[f"edge{k + 1}_old_boost_gate_mv"] - edge["glitch_mv"][k]) < 0.5, (k, figs)
        assert abs(figs["old_boost_gate_max_mv"] - 80.0) < 0.5
        # supply peaks: 0.5 mA of hold plus each boost's charge over its 199 ns
        i_cold = 0.5 + COLD["charge_nc"] / 199e-9 * 1e-9 * 1e3
        i_edge = 0.5 + 0.62 / 199e-9 * 1e-9 * 1e3
        assert abs(figs["i_peak_cold_ma"] - i_cold) < 0.01, figs["i_peak_cold_ma"]
        assert abs(figs["i_peak_edge_max_ma"] - i_edge) < 0.01, figs["i_peak_edge_max_ma"]
        assert abs(figs["i_peak_edge_over_cold"] - i_edge / i_cold) < 0.01
        assert abs(figs["seed_min_mv"] - 9.0) < 0.3
        assert abs(figs["unwanted_db_min"] - 31.0) < 3
        assert abs(figs["tank_loss_max_db"] - 1.4) < 0.05
        assert abs(figs["drv_swing_min_pct"] - 91.0) < 0.2
        assert abs(figs["tail_vds_min_mv"] - 190.0) < 0.1
        assert figs["wrong_tone_segments"] == 0 and figs["limit_ends"] == 0
        assert abs(figs["f_b_sim_mhz"] / figs["f_a_sim_mhz"] - 915.8 / 914.2) < 5e-6


def test_pattern_post_wrong_tone_and_missing_node() -> None:
    """A segment on the other resonator is counted; a run without a node the post reads fails."""
    pulls = [-900e-6, -905e-6, -898e-6, -900e-6 - 1750e-6, -902e-6]
    assert pattern_post.wrong_tones(pulls, ["a", "b", "a", "b", "a"]) == 1
    assert pattern_post.wrong_tones(pulls[:3], ["a", "b", "a"]) == 0
    swapped = [-900e-6 + 1750e-6, -900e-6 - 1750e-6, -900e-6 + 1750e-6]
    assert pattern_post.wrong_tones(swapped, ["a", "b", "a"]) >= 1
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "pattern.raw"
        write_raw(path, {"time": np.linspace(0, 1e-6, 100), "v(en)": np.zeros(100)})
        try:
            quiet(pattern_post.post, Path(tmp))
        except KeyError:
            pass
        else:
            raise AssertionError("a run without DATA gave figures")


def amplitude_figs(t: np.ndarray, amp: np.ndarray) -> dict:
    """amplitude_post's figures for tone A (F_A) before 3.5 us and tone B (F_B) after it, each
    with the envelope amp, on OUTP/OUTN about 0.8 V."""
    f = np.where(t < 3.5e-6, F_A, F_B)
    vo = amp * np.sin(2 * np.pi * f * t)
    with tempfile.TemporaryDirectory() as tmp:
        write_raw(Path(tmp) / "amplitude.raw", {"time": t, "v(outp)": 0.8 + vo / 2,
                                                 "v(outn)": 0.8 - vo / 2, "v(ready)": 0 * t})
        (Path(tmp) / "amplitude_params.txt").write_text("t_a = 1e-07\nt_b = 3.5e-06\ntck = 3.125e-08\n")
        return quiet(amplitude_post.post, Path(tmp))


def test_amplitude_params_missing_fails() -> None:
    """Without the deck's printed times the bench has no windows: an error, not figures."""
    t = np.arange(0, 7e-6, 50e-12)
    vo = 0.25 * np.sin(2 * np.pi * F_A * t)
    with tempfile.TemporaryDirectory() as tmp:
        write_raw(Path(tmp) / "amplitude.raw", {"time": t, "v(outp)": 0.8 + vo / 2,
                                                 "v(outn)": 0.8 - vo / 2, "v(ready)": 0 * t})
        (Path(tmp) / "amplitude_params.txt").write_text("t_a = 1e-07\ntck = 3.125e-08\n")
        raises(ValueError, quiet, amplitude_post.post, Path(tmp))
        (Path(tmp) / "amplitude_params.txt").unlink()
        raises(FileNotFoundError, quiet, amplitude_post.post, Path(tmp))


def test_amplitude_and_boost_picks() -> None:
    """v_hold_min is the smaller tone in either order; the enable and transition times from each
    select edge; t_ratio is boost over hold, not inverted."""
    t = np.cumsum(np.r_[0.0, np.random.default_rng(22).uniform(45e-12, 55e-12, 150000)])
    t = t[t <= 7.0e-6]
    for amp_a, amp_b in ((0.24, 0.31), (0.31, 0.24)):
        amp = np.where(t < 3.5e-6, amp_a, amp_b)
        figs = amplitude_figs(t, amp)
        assert abs(figs["v_hold_min_mv"] - 240.0) < 0.5, figs
        assert abs(figs["v_hold_a_mv"] - 1e3 * amp_a) < 0.5, figs
    # enable and transition: each tone grows from its select edge (0.1 and 3.5 us) as
    # 1 - exp(-t/tau), so it enters the 10% band tau * ln 10 after it; the figures count three
    # clocks more (the controller's latency). Both orders of the two taus; a tone A still growing
    # as exp(t/0.4 us) in its window (tau_a = 0 below) gets the window's end.
    lat = 3 * 31.25e-9
    for tau_a, tau_b in ((0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6), (0.0, 0.1e-6)):
        if tau_a > 0:
            amp_a = 0.25 * (1 - np.exp(-np.clip(t - 0.1e-6, 0, None) / tau_a))
        else:
            amp_a = np.where(t > 0.1e-6, 0.25 * np.exp((t - 3.49e-6) / 0.4e-6), 0.0)
        amp = np.where(t < 3.5e-6, amp_a,
                       0.30 * (1 - np.exp(-np.clip(t - 3.5e-6, 0, None) / tau_b)))
        figs = amplitude_figs(t, amp)
        want_a = (3.5e-6 - 10e-9 - 0.1e-6 + lat) if tau_a == 0 else tau_a * np.log(10) + lat
        assert abs(figs["t_enable_us"] - 1e6 * want_a) < 0.02, (tau_a, figs)
        assert abs(figs["t_transition_us"] - 1e6 * (tau_b * np.log(10) + lat)) < 0.02, figs
    with tempfile.TemporaryDirectory() as tmp:
        for name, tau, t_end in (("boost_on", 0.1e-6, 4e-6), ("boost_off", 0.5e-6, 12e-6)):
            tt = np.arange(0, t_end, 50e-12)
            amp = np.where(tt < 2e-6, 0.25, 0.25 * (1 - 0.8 * np.exp(-(tt - 2e-6) / tau)))
            vo = amp * np.sin(2 * np.pi * F_B * tt)
            write_raw(Path(tmp) / f"{name}.raw", {"time": tt, "v(outp)": 0.8 + vo / 2,
                                                  "v(outn)": 0.8 - vo / 2})
        figs = quiet(boost_post.post, Path(tmp))
    assert abs(figs["t_ratio"] - 0.2) < 0.01, figs


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
