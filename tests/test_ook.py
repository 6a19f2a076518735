import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))  # ahead of the standard library's wave
import ook_post  # noqa: E402
import tranbench  # noqa: E402
from rawfile import quiet, run_tests, write_raw  # noqa: E402

tranbench.ROOT = ROOT
VDD = 1.2
F_B = 906.0e6 * 915.8 / 914.2
LATENCY = 3 * 31.25e-9        # data edge to the select
BOOST = 0.3e-6                # boost gate high after ARM
A_HOLD = [0.25, 0.22]         # hold amplitude of each '1'
R0 = 0.01                     # a '1' starts at this share of its hold amplitude


# SYNTHETIC OOK RUN
# Two '1' and two '0' bits on branch B. A '1' grows from R0 of its hold amplitude with time
# constant tau_one from its select edge (a negative tau_one: exponential growth from R0 up to
# the hold amplitude); a '0' decays with tau_zero from its select edge. The
# output's common mode sits at cm_before until a '1' closes its select, then at 0.85 V.

EDGES = [0.3e-6, 2.5e-6, 3.8e-6, 6.0e-6]
T_END = 7.3e-6


def ook_columns(bits: dict, branch: str = "b", held: bool = False) -> dict:
    """The saved nodes of a synthetic run; held keeps the select closed through the '0' bits."""
    rng = np.random.default_rng(31)
    t = np.cumsum(np.r_[0.0, rng.uniform(45e-12, 55e-12, 160000)])
    t = t[t <= T_END]
    z = np.zeros_like(t)
    step = lambda t0, t1=np.inf: ((t >= t0) & (t < t1)).astype(float)  # noqa: E731
    data = VDD * (step(EDGES[0], EDGES[1]) + step(EDGES[2], EDGES[3]))
    amp = z.copy()
    cm = z + bits["cm_before"][0]
    sel, arm, bst, ready, drv = z.copy(), z.copy(), z.copy(), z.copy(), VDD / 2 + z
    ends = EDGES[1:] + [T_END + 1e-9]
    for k in range(2):
        t1, t0 = EDGES[2 * k], EDGES[2 * k + 1]
        on, off = t1 + LATENCY, t0 + LATENCY
        a = A_HOLD[k]
        tau = bits["tau_one"][k]
        if tau > 0:
            grow = a * (1 - (1 - R0) * np.exp(-np.clip(t - on, 0, None) / tau))
        else:
            grow = a * np.minimum(1.0, R0 * np.exp(np.clip(t - on, 0, None) / -tau))
        decay = a * np.exp(-np.clip(t - off, 0, None) / bits["tau_zero"][k])
        amp = np.where((t >= on) & (t < off), grow, amp)
        amp = np.where((t >= off) & (t < ends[2 * k + 1] + LATENCY), decay, amp)
        sel += VDD * step(on, ends[2 * k + 1] if held else off)
        arm += VDD * step(on, on + BOOST + 20e-9)
        bst += VDD * step(on + 1e-9, on + BOOST)
        ready += VDD * step(on + BOOST - bits["ready_lead"][k], on + BOOST + 20e-9)
        cm = np.where(t >= on, 0.85, cm)
        if k == 0:
            cm = np.where(t >= off, bits["cm_before"][1], cm)
        swing = bits["swing"][k]
        drv += step(on, off) * swing * VDD / 2 * np.sin(2 * np.pi * F_B * t)
    vo = amp * np.sin(2 * np.pi * F_B * t)
    col = {"time": t, "v(en)": VDD * step(0.1e-6), "v(data)": data,
           "v(outp)": cm + vo / 2, "v(outn)": cm - vo / 2, "v(arm)": arm, "v(ready)": ready,
           "v(rdy_en)": arm, "v(drv)": drv}
    other = "a" if branch == "b" else "b"
    col[f"v(sel_{branch})"], col[f"v(sel_{other})"] = sel, z
    col[f"v(xdut.xl.b{branch})"] = bst
    return col


def ook_raw(path: Path, bits: dict, branch: str = "b", held: bool = False) -> None:
    write_raw(path, ook_columns(bits, branch, held))


BITS = {
    "tau_one": [0.3e-6, 0.15e-6],
    "tau_zero": [0.08e-6, 0.2e-6],
    "ready_lead": [4e-9, 9e-9],
    "cm_before": [1.05, 0.95],
    "swing": [0.97, 0.92],
}


def swapped(bits: dict) -> dict:
    return {key: v[::-1] for key, v in bits.items()}


def figures(bits: dict, branch: str = "b", held: bool = False) -> dict:
    with tempfile.TemporaryDirectory() as tmp:
        ook_raw(Path(tmp) / "ook.raw", bits, branch, held)
        return quiet(ook_post.post, Path(tmp))


def test_known_answers_both_orders() -> None:
    """Each bit's settling, boost end, READY and common mode, and every worst-of pick, in both
    orders of the two '1' and the two '0' bits."""
    for bits in (BITS, swapped(BITS)):
        figs = figures(bits)
        one_t, zero_t, ratio, ready = [], [], [], []
        for k in range(2):
            tau = bits["tau_one"][k]
            # the envelope enters the 10% band once (1 - R0) exp(-s / tau) = 0.1
            one_t.append(1e6 * (LATENCY + tau * math.log(10 * (1 - R0))))
            ratio.append(1 - (1 - R0) * math.exp(-(BOOST - 1e-9) / tau))
            ready.append(1e6 * (LATENCY + BOOST - bits["ready_lead"][k]))
            zero_t.append(1e6 * (LATENCY + bits["tau_zero"][k] * math.log(10)))
            name = f"one{k + 1}"
            assert abs(figs[f"{name}_t_settle_us"] - one_t[k]) < 0.01, (k, figs)
            assert abs(figs[f"{name}_a_hold_mv"] - 1e3 * A_HOLD[k]) < 1.0, (k, figs)
            assert abs(figs[f"{name}_a_end_over_hold"] - ratio[k]) < 0.01, (k, figs)
            assert abs(figs[f"{name}_ready_us"] - ready[k]) < 1e-3, (k, figs)
            assert abs(figs[f"{name}_cm_before_mv"] - 1e3 * bits["cm_before"][k]) < 0.5, (k, figs)
            step = 850 - 1e3 * bits["cm_before"][k]
            assert abs(figs[f"{name}_cm_step_mv"] - step) < 0.5, (k, figs)
            assert abs(figs[f"{name}_drv_swing_pct"] - 100 * bits["swing"][k]) < 0.3, (k, figs)
            assert abs(figs[f"zero{k + 1}_t_settle_us"] - zero_t[k]) < 0.01, (k, figs)
        assert figs["t_one_max_us"] == max(figs["one1_t_settle_us"], figs["one2_t_settle_us"])
        assert abs(figs["t_one_max_us"] - max(one_t)) < 0.01
        assert abs(figs["t_zero_max_us"] - max(zero_t)) < 0.01
        assert abs(figs["a_end_over_hold_min"] - min(ratio)) < 0.01
        assert abs(figs["a_end_over_hold_max"] - max(ratio)) < 0.01
        assert abs(figs["ready_max_us"] - max(ready)) < 1e-3
        assert abs(figs["cm_step_max_mv"] - 200) < 0.5, figs
        assert abs(figs["drv_swing_min_pct"] - 92) < 0.3
        assert figs["limit_ends"] == 0 and figs["select_errors"] == 0
        assert abs(figs["f_tone_mhz"] - F_B / 1e6) < 0.01


def test_unsettled_bits_and_select_errors() -> None:
    """A '1' still growing at the end and a '0' whose envelope stays up give no settling time,
    and the bench then fails; a select left closed through a '0' is a select error; READY after
    the boost's end counts as a limit ending; branch A is read as well as B."""
    # the second '1' reaches its hold amplitude 1.84 us after its select, inside the final window
    slow = dict(BITS, tau_one=[0.3e-6, -0.4e-6], tau_zero=[0.08e-6, 5e-6])
    figs = figures(slow)
    assert "one2_t_settle_us" not in figs and "t_one_max_us" not in figs, figs
    assert "zero2_t_settle_us" not in figs and "t_zero_max_us" not in figs, figs
    assert "one1_t_settle_us" in figs and "zero1_t_settle_us" in figs
    must_fail(figs)
    assert figures(BITS, held=True)["select_errors"] == 2
    late = dict(BITS, ready_lead=[4e-9, -30e-9])
    assert figures(late)["limit_ends"] == 1
    figs = figures(BITS, branch="a")
    ratio = 1 - (1 - R0) * math.exp(-(BOOST - 1e-9) / min(BITS["tau_one"]))
    assert figs["select_errors"] == 0 and abs(figs["a_end_over_hold_max"] - ratio) < 0.01, figs


def must_fail(figs: dict) -> None:
    os.environ.pop("SIGNOFF_CORNER", None)
    try:
        quiet(tranbench.check_figures, "ook", figs, set(ook_post.REQUIRED))
    except SystemExit as stop:
        assert stop.code not in (None, 0)
    else:
        raise AssertionError(f"check_figures passed a run with {sorted(figs)}")


def test_missing_or_garbled_input_fails() -> None:
    """No raw file, a raw file cut short or without the boost gate raises; a run without data
    edges gives no figures, and the bench then fails."""
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "ook.raw"
        for case in ("absent", "cut", "no_gate"):
            if case == "cut":
                ook_raw(path, BITS)
                path.write_bytes(path.read_bytes()[:-100])
            if case == "no_gate":
                col = ook_columns(BITS)
                del col["v(xdut.xl.bb)"]
                write_raw(path, col)
            try:
                quiet(ook_post.post, Path(tmp))
            except (OSError, ValueError, KeyError):
                pass
            else:
                raise AssertionError(f"ook_post read a bad input ({case})")
        col = ook_columns(BITS)
        col["v(data)"] = 0 * col["v(data)"]
        write_raw(path, col)
        must_fail(quiet(ook_post.post, Path(tmp)))


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
