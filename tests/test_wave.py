from __future__ import annotations

import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# Load benches/wave.py by path: the standard library also has a `wave`.
_WAVE_PATH = Path(__file__).resolve().parent.parent / "benches" / "wave.py"
sys.dont_write_bytecode = True  # leave no __pycache__ in the source tree
_spec = importlib.util.spec_from_file_location("avelyn_wave", _WAVE_PATH)
wave = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wave)
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import raises, run_tests, write_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

F_A = 914.2e6  # space tone
F_B = 915.8e6  # mark tone


def nonuniform_grid(t_end: float, h_min: float, h_max: float, seed: int) -> np.ndarray:
    """Time points from 0 to t_end with steps drawn uniformly in [h_min, h_max]."""
    rng = np.random.default_rng(seed)
    n = int(t_end / h_min) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(h_min, h_max, n))))
    return t[t <= t_end]


def rising_tone(t: np.ndarray, t_edge: float, a0: float, a1: float, tau: float) -> np.ndarray:
    """Amplitude a0 before t_edge, then exponentially to a1 with time constant tau."""
    return np.where(t < t_edge, a0, a1 - (a1 - a0) * np.exp(-(t - t_edge) / tau))


def test_envelope_uniform_20_points() -> None:
    """Constant sine, 20 points a cycle (the benches' step): interpolated peaks within 1e-3."""
    h = 1 / (20 * F_A)
    t = np.arange(0, 0.5e-6, h)
    v = 0.3 * np.sin(2 * np.pi * F_A * t + 0.4)
    te, ae = wave.envelope(t, v, F_A)
    assert te.size > 0.95 * 2 * F_A * 0.5e-6 - 4, te.size
    assert np.max(np.abs(ae / 0.3 - 1)) < 1e-3, np.max(np.abs(ae / 0.3 - 1))
    # The bare samples would read up to 1 - cos(pi/20) = 1.2 % low.
    assert np.max(np.abs(ae / 0.3 - 1)) < 0.1 * (1 - math.cos(math.pi / 20))


def test_envelope_at_the_simulated_tone() -> None:
    """A 906 MHz tone reads its amplitude at 906 MHz, and about 1 % low at 915 MHz."""
    f = 906.0e6
    t = nonuniform_grid(1.5e-6, 45e-12, 55e-12, seed=11)
    v = 0.6 + 0.25 * np.sin(2 * np.pi * f * t + 0.2)
    _, ae = wave.envelope(t, v, f)
    assert np.max(np.abs(ae / 0.25 - 1)) < 1e-3, np.max(np.abs(ae / 0.25 - 1))
    _, ae = wave.envelope(t, v, 915e6)
    low = 1 - np.mean(ae) / 0.25
    assert 0.007 < low < 0.013, low


def test_envelope_growth_nonuniform_drifting_offset() -> None:
    """Growing sine on a non-uniform grid over a drifting offset: < 1 % error."""
    t = nonuniform_grid(3e-6, 18e-12, 36e-12, seed=1)
    t_edge, tau = 0.5e-6, 0.2e-6
    a = rising_tone(t, t_edge, 0.05, 0.4, tau)
    offset = 0.6 + 0.05 * np.sin(2 * np.pi * 0.3e6 * t) + 0.02 * t / 3e-6
    v = offset + a * np.sin(2 * np.pi * F_B * t)
    te, ae = wave.envelope(t, v, F_A)  # hint 1.6 MHz off
    a_true = rising_tone(te, t_edge, 0.05, 0.4, tau)
    err = np.abs(ae / a_true - 1)
    # Away from the corner at the edge (the running mean spans a period).
    far = np.abs(te - t_edge) > 2 / F_B
    assert np.max(err[far]) < 0.01, np.max(err[far])


def test_settle_time_known() -> None:
    """Exponential rise from 0.3 to 1 of the final amplitude: settles at tau ln 7."""
    t = nonuniform_grid(3e-6, 20e-12, 36e-12, seed=2)
    t_edge, tau = 0.5e-6, 0.2e-6
    a = rising_tone(t, t_edge, 0.12, 0.4, tau)
    v = 0.1 + a * np.sin(2 * np.pi * F_A * t + 1.0)
    te, ae = wave.envelope(t, v, F_A)
    ts, a_final = wave.settle_time(te, ae, t_edge, 3e-6 - 1e-9)
    expected = tau * math.log(0.7 / 0.1)
    assert abs(a_final / 0.4 - 1) < 2e-3, a_final
    assert abs(ts - expected) < 2e-9, (ts, expected)


def test_settle_time_decay_and_never() -> None:
    """A decay from above settles too; a tone still growing at the end does not."""
    t_env = np.linspace(0, 3e-6, 5000)
    a = 1.0 + 1.5 * np.exp(-(t_env - 1e-6) / 0.1e-6)
    a = np.where(t_env < 1e-6, 1.0, a)
    ts, a_final = wave.settle_time(t_env, a, 1e-6, 3e-6)
    expected = 0.1e-6 * math.log(1.5 / 0.1)
    assert abs(ts - expected) < 1e-9 and abs(a_final - 1) < 1e-6, (ts, a_final)

    a = np.where(t_env < 1e-6, 1.0, np.exp((t_env - 1e-6) / 0.2e-6))
    ts, _ = wave.settle_time(t_env, a, 1e-6, 3e-6)
    assert math.isnan(ts), ts

    ts, _ = wave.settle_time(t_env, np.ones_like(t_env), 1e-6, 3e-6)
    assert ts == 0.0, ts


def test_tone_freq_nonuniform() -> None:
    """Frequency of a decaying tone on a non-uniform grid, within 0.05 ppm."""
    t = nonuniform_grid(2e-6, 20e-12, 36e-12, seed=3)
    f = 915.0123e6
    v = 0.2 + np.exp(-t / 0.34e-6) * np.sin(2 * np.pi * f * t + 0.7)
    fm = wave.tone_freq(t, v, 0.05e-6, 1.95e-6)
    assert abs(fm / f - 1) < 5e-8, (fm / f - 1) * 1e6


def test_tone_levels_two_tones_35db() -> None:
    """Tones 1.6 MHz apart, the unwanted one 35 dB down: read within 1 dB in 2.5 us."""
    t = nonuniform_grid(4e-6, 20e-12, 36e-12, seed=4)
    a_b = 0.4 * 10 ** (-35 / 20)
    v = 0.05 + 0.4 * np.sin(2 * np.pi * F_A * t + 0.3) + a_b * np.sin(2 * np.pi * F_B * t + 2.0)
    lv = wave.tone_levels(t, v, 1.2e-6, 3.7e-6, [F_A, F_B])
    ratio_db = 20 * math.log10(lv[0] / lv[1])
    assert abs(lv[0] / 0.4 - 1) < 0.01, lv[0]
    assert abs(ratio_db - 35) < 1.0, ratio_db
    # Hann over the same window is worse (-50 dB leakage only from 2.9 us) but
    # still within 1.5 dB at 2.5 us.
    lv = wave.tone_levels(t, v, 1.2e-6, 3.7e-6, [F_A, F_B], window="hann")
    assert abs(20 * math.log10(lv[0] / lv[1]) - 35) < 1.5


def test_tone_levels_single_tone_leakage() -> None:
    """One tone alone: the other frequency reads at least 50 dB down from 2.2 us."""
    t = nonuniform_grid(3e-6, 20e-12, 36e-12, seed=5)
    v = np.sin(2 * np.pi * F_B * t)
    for length in (2.2e-6, 2.5e-6, 2.9e-6):
        lv = wave.tone_levels(t, v, 0.05e-6, 0.05e-6 + length, [F_B, F_A])
        assert 20 * math.log10(lv[0] / lv[1]) > 50, (length, lv)


def test_extrapolate_zero_step() -> None:
    """Trapezoidal frequency error at 18 ps and 9 ps extrapolates to < 0.5 ppm."""
    f = 915e6
    fsim = [math.atan(math.pi * f * h) / (math.pi * h) for h in (18e-12, 9e-12)]
    f0 = wave.extrapolate_zero_step(18e-12, fsim[0], 9e-12, fsim[1])
    assert abs(f0 / f - 1) < 0.5e-6, (f0 / f - 1) * 1e6
    assert math.isclose(wave.extrapolate_zero_step(2.0, 5.0 - 0.1 * 4, 1.0, 5.0 - 0.1), 5.0)


def test_read_wrdata_layouts() -> None:
    """Pair layout, single-scale layout and the wr_vecnames header."""
    t = np.linspace(0, 1e-9, 5)
    a, b = np.sin(t * 1e9), np.cos(t * 1e9)
    with tempfile.TemporaryDirectory() as tmp:
        pair = Path(tmp) / "pair.txt"
        np.savetxt(pair, np.column_stack([t, a, t, b]), fmt="% .12e")
        single = Path(tmp) / "single.txt"
        with single.open("w") as fh:
            fh.write(" time v(x) i(vdd)\n")
            np.savetxt(fh, np.column_stack([t, a, b]), fmt="% .12e")
        named = Path(tmp) / "named.txt"
        with named.open("w") as fh:
            fh.write(" time v(x) time i(vdd)\n")
            np.savetxt(fh, np.column_stack([t, a, t, b]), fmt="% .12e")

        for path, names in ((pair, ["v(x)", "i(vdd)"]), (single, ["v(x)", "i(vdd)"]), (named, None)):
            d = wave.read_wrdata(path, names)
            assert set(d) == {"time", "v(x)", "i(vdd)"}, d.keys()
            assert np.allclose(d["time"], t) and np.allclose(d["v(x)"], a) and np.allclose(d["i(vdd)"], b)

        try:
            wave.read_wrdata(pair, ["v(x)", "i(vdd)", "v(y)", "v(z)"])
        except ValueError:
            pass
        else:
            raise AssertionError("a wrong vector count was accepted")


def test_envelope_noise_start() -> None:
    """Start-up from noise: small noise near the crossings does not split half cycles."""
    t = nonuniform_grid(2e-6, 20e-12, 36e-12, seed=6)
    rng = np.random.default_rng(7)
    a = 1e-3 * np.exp(t / 0.2e-6)
    a = np.minimum(a, 0.3)
    v = a * np.sin(2 * np.pi * F_A * t) + 2e-4 * rng.standard_normal(t.size)
    te, ae = wave.envelope(t, v, F_A)
    # Half cycles are half a period apart even where the noise is 20 % of the tone.
    assert np.all(np.diff(te) > 0.25 / F_A), np.min(np.diff(te)) * F_A
    # Once the tone is 100 times the noise, the envelope is within 1 %.
    late = te > 0.8e-6
    assert np.max(np.abs(ae[late] / np.minimum(1e-3 * np.exp(te[late] / 0.2e-6), 0.3) - 1)) < 0.01


def small_raw(tmp: Path) -> tuple[Path, dict[str, np.ndarray]]:
    t = np.linspace(0, 1e-6, 229)
    cols = {"time": t, "v(outp)": 0.8 + 0.1 * np.sin(2e7 * t), "i(vdd)": -5e-4 - 1e-4 * t / 1e-6}
    path = tmp / "small.raw"
    write_raw(path, cols)
    return path, cols


def test_read_raw_round_trip() -> None:
    """Every column back exactly, under its ngspice name and the bare node name."""
    with tempfile.TemporaryDirectory() as tmp:
        path, cols = small_raw(Path(tmp))
        d = wave.read_raw(path)
    assert np.array_equal(d["time"], cols["time"])
    assert np.array_equal(d["v(outp)"], cols["v(outp)"]) and np.array_equal(d["outp"], cols["v(outp)"])
    assert np.array_equal(d["i(vdd)"], cols["i(vdd)"])


def test_read_raw_cut_short_or_too_long() -> None:
    """A raw file cut to a third, by one byte, or with a second plot after it fails."""
    with tempfile.TemporaryDirectory() as tmp:
        path, _ = small_raw(Path(tmp))
        whole = path.read_bytes()
        body = whole.find(b"Binary:\n") + len(b"Binary:\n")
        for cut in (whole[: body + (len(whole) - body) // 3], whole[:-1], whole + whole):
            path.write_bytes(cut)
            assert "bytes" in raises(ValueError, wave.read_raw, path)


def test_read_raw_garbled_or_missing() -> None:
    """A garbled header, a NaN, a scale going back, a complex plot or no file at all fails."""
    with tempfile.TemporaryDirectory() as tmp:
        path, cols = small_raw(Path(tmp))
        whole = path.read_bytes()
        for old, new in ((b"No. Points: 229", b"No. Points: 2x9"),
                         (b"No. Variables: 3", b"No. Variables: 4"),
                         (b"\t1\tv(outp)", b"\t5\tv(outp)"),
                         (b"Flags: real", b"Flags: complex"),
                         (b"Binary:", b"Binery:")):
            path.write_bytes(whole.replace(old, new))
            raises(ValueError, wave.read_raw, path)
        bad = dict(cols)
        bad["v(outp)"] = cols["v(outp)"].copy()
        bad["v(outp)"][100] = np.nan
        write_raw(path, bad)
        assert "finite" in raises(ValueError, wave.read_raw, path)
        bad = dict(cols)
        bad["time"] = cols["time"].copy()
        bad["time"][[50, 51]] = bad["time"][[51, 50]]
        write_raw(path, bad)
        assert "increase" in raises(ValueError, wave.read_raw, path)
        raises(OSError, wave.read_raw, Path(tmp) / "absent.raw")


def test_read_raw_of_ngspice() -> None:
    """ngspice's own raw file of an RC step (tests/cases/rc_step.spice) reads 1 - exp(-t/tau)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    with tempfile.TemporaryDirectory() as tmp:
        shutil.copy(CASES / "rc_step.spice", tmp)
        (Path(tmp) / ".spiceinit").write_text("set num_threads=1\n")
        proc = subprocess.run([ngspice, "-b", "rc_step.spice"], cwd=tmp, capture_output=True,
                              text=True, env=dict(os.environ, HOME=tmp))
        assert proc.returncode == 0, proc.stdout + proc.stderr
        d = wave.read_raw(Path(tmp) / "rc_step.raw")
    t, v = d["time"], d["out"]
    assert abs(t[-1] - 5e-6) < 1e-12 and set(d) >= {"v(out)", "v(in)", "in"}, (t[-1], d.keys())
    for tk in (1e-6, 2e-6, 3e-6):
        expected = 1 - math.exp(-(tk - 0.5e-9) / 1e-6)
        assert abs(np.interp(tk, t, v) - expected) < 2e-3, (tk, np.interp(tk, t, v), expected)


def test_read_wrdata_cut_or_garbled() -> None:
    """A last line cut short, a garbled number or a scale going back fails."""
    t = np.linspace(0, 1e-9, 6)
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "w.txt"
        np.savetxt(path, np.column_stack([t, np.sin(t * 1e9)]), fmt="% .12e")
        text = path.read_text()
        for bad in (text[: text.rstrip().rfind(" ")], text.replace("e-10", "x-10", 1),
                    text.replace(text.splitlines()[2], text.splitlines()[4], 1)):
            path.write_text(bad)
            raises(ValueError, wave.read_wrdata, path, ["v(p)"])
        raises(OSError, wave.read_wrdata, Path(tmp) / "absent.txt", ["v(p)"])


def settling_pair(db: float, swap: bool = False):
    """New tone settling from 1.3 onto 1.0 (tau 0.25 us), the old one `db` below it at the
    moment it enters the 10 % band, ringing down with tau 0.34 us."""
    f_new, f_old = 907.56e6, 906.0e6
    if swap:
        f_new, f_old = f_old, f_new
    t = nonuniform_grid(3e-6, 45e-12, 55e-12, seed=12)
    t_boost_end, tau = 0.5e-6, 0.25e-6
    t_settle = t_boost_end + tau * math.log(3.0)
    a_new = 1 + 0.3 * np.exp(-(t - t_boost_end) / tau)
    a_old = 1.1 * 10 ** (-db / 20) * np.exp(-(t - t_settle) / 0.34e-6)
    v = 0.7 + a_new * np.sin(2 * np.pi * f_new * t + 0.3) + a_old * np.sin(2 * np.pi * f_old * t + 1.1)
    return t, v, t_settle, f_new, f_old


def test_tone_pair_at_settling() -> None:
    """The old tone 30 and 40 dB down at the moment of settling reads within 2.5 dB."""
    for db in (30.0, 40.0):
        t, v, ts, f_new, f_old = settling_pair(db)
        a_new, a_old = wave.tone_pair(t, v, ts, ts + 0.4e-6, f_new, f_old)
        assert abs(a_new / 1.1 - 1) < 0.03, a_new
        assert abs(20 * math.log10(a_new / a_old) - db) < 2.5, (db, 20 * math.log10(a_new / a_old))


def test_tone_pair_swapped_tones() -> None:
    """With the tones' roles swapped the reading turns over (the old tone reads far above), so a swap shows."""
    t, v, ts, f_new, f_old = settling_pair(30.0)
    a_first, a_second = wave.tone_pair(t, v, ts, ts + 0.4e-6, f_old, f_new)
    assert 20 * math.log10(a_first / a_second) < -15, 20 * math.log10(a_first / a_second)
    t, v, ts, f_new, f_old = settling_pair(30.0, swap=True)
    a_new, a_old = wave.tone_pair(t, v, ts, ts + 0.4e-6, f_new, f_old)
    assert abs(20 * math.log10(a_new / a_old) - 30) < 2.5


def trapezoidal_lc(f: float, t: np.ndarray) -> np.ndarray:
    """x'' = -(2 pi f)^2 x integrated by the trapezoidal rule on the grid t."""
    w = 2 * np.pi * f
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    x = np.array([1.0, 0.0])
    out = np.empty(t.size)
    out[0] = x[0]
    eye = np.eye(2)
    for k, h in enumerate(np.diff(t)):
        x = np.linalg.solve(eye - 0.5 * h * a, (eye + 0.5 * h * a) @ x)
        out[k + 1] = x[0]
    return out


def test_step_corrected_freq() -> None:
    """An LC integrated by the trapezoidal rule on a 40-60 ps grid reads about 8000 ppm low;
    the correction brings it within 100 ppm."""
    f = 912.0e6
    t = nonuniform_grid(0.3e-6, 40e-12, 60e-12, seed=13)
    v = trapezoidal_lc(f, t)
    f_sim = wave.tone_freq(t, v, 0.02e-6, t[-1])
    assert -9000e-6 < f_sim / f - 1 < -6000e-6, (f_sim / f - 1) * 1e6
    f_corr = wave.step_corrected_freq(f_sim, t, 0.02e-6, t[-1])
    assert abs(f_corr / f - 1) < 100e-6, (f_corr / f - 1) * 1e6


def test_settle_tau_overshoot_and_growth() -> None:
    """A 40% overshoot and a 30% shortfall, each closing with 320 ns, read 320 ns within 3%;
    a factor of 2 in the time constant or a distance that grows is caught."""
    t = np.linspace(0, 2e-6, 4001)
    for start in (1.4, 0.7):
        a = 0.25 * (1 + (start - 1) * np.exp(-t / 320e-9))
        tau = wave.settle_tau(t, a, 0.0, 2e-6, 0.25)
        assert abs(tau / 320e-9 - 1) < 0.03, tau
        slow = 0.25 * (1 + (start - 1) * np.exp(-t / 640e-9))
        assert abs(wave.settle_tau(t, slow, 0.0, 2e-6, 0.25) / 640e-9 - 1) < 0.03
    growing = 0.25 * (1 + 0.1 * np.exp(t / 1e-6))
    assert math.isnan(wave.settle_tau(t, growing, 0.0, 2e-6, 0.25))
    assert math.isnan(wave.settle_tau(t[:10], a[:10], 0.0, 2e-6, 0.25))


def test_worst_both_orders() -> None:
    """Each pick finds the same worst in either order; a missing value gives NaN."""
    values = [0.41, -0.75, 0.62, 0.5]
    for order in (values, values[::-1]):
        assert wave.worst(order, "max") == 0.62
        assert wave.worst(order, "min") == -0.75
        assert wave.worst(order, "maxabs") == 0.75
    for bad in ([], [0.2, None], [0.2, float("nan")]):
        assert math.isnan(wave.worst(bad, "max")), bad
    raises(ValueError, wave.worst, values, "largest")


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
