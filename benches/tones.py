#!/usr/bin/env python3
"""The tones as the circuit rings them at hold bias, extrapolated to zero time step (a command bench).

One deck (benches/tones.spice, timed as the amplitude bench) runs at two maximum steps: tone A
from the circuit's own noise, then the switch to B, each read from the zero crossings in a window
after it has settled. Trapezoidal integration is the bilinear transform, which rings an analog
tone f at atan(pi f h) / (pi h); each run's tone is mapped back at the window's own steps
(wave.py's step_corrected_freq: at fast_cold the error control cuts some of the 55 ps steps to
42 ps, and mapped back at 55 ps two runs differed by 170 ppm), and what the map leaves (the
devices' own charge, the waveform's harmonics) is taken out by extrapolating the two runs to zero
step in h^2. Both runs take the same noise seed.
Prints f_a_mhz and f_b_mhz, the amplitude each was read at, and each tone's two mapped values'
spread (ppm).
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tranbench as tb  # noqa: E402  (compose, run, seed, deck marks, operating-point check)
import wave as wv  # noqa: E402
from model.envelope import CLOCK_S  # noqa: E402  (the controller's clock)
from model.resonator import read_resonators  # noqa: E402

STEPS_S = (55e-12, 27.5e-12)  # the benches' step, and half of it
T_A_S, T_B_S = 0.1e-6, 1.7e-6   # A's select (its cold start), B's select
T_END_S = 2.4e-6
# each tone's window, settled: A's cold start is within 10% by 1.4 us after its select at every
# corner (amplitude bench), B's switch within 0.6 us
WINDOWS_S = {"a": (1.2e-6, T_B_S), "b": (2.1e-6, T_END_S)}


def tone_run(rundir: Path, step_s: float, sigma: float, seed: int) -> dict[str, tuple[float, float]]:
    name = f"tones_{step_s * 1e12:g}ps".replace(".", "p")
    tb.write_seed(rundir / "noise_a.inc", "BSEEDA ra_p ra_n", sigma, T_END_S, seed * 2 + 0)
    tb.write_seed(rundir / "noise_b.inc", "BSEEDB rb_p rb_n", sigma, T_END_S, seed * 2 + 1)
    params = tb.params_line(t_a=T_A_S, t_b=T_B_S, tck=CLOCK_S, tr=0.1e-9)
    deck = tb.fill(tb.compose(tb.ROOT / "benches/tones.spice"), params, STEP=f"{step_s * 1e12:g}p",
                   TSTOP=f"{T_END_S * 1e9:g}n", RAW=f"{name}.raw")
    log = tb.run(deck, name, rundir)
    tb.check_operating_point(log, name, transient=True)
    d = wv.read_raw(rundir / f"{name}.raw")
    t, v = d["time"], d["outp"] - d["outn"]
    out = {}
    for tone, (t0, t1) in WINDOWS_S.items():
        f_sim = wv.tone_freq(t, v, t0, t1)
        te, ae = wv.envelope(t, v, f_sim)
        window = (te >= t0) & (te <= t1)
        if window.sum() < 100:
            sys.exit(f"tones: no tone {tone} in {name}'s window")
        out[tone] = (wv.step_corrected_freq(f_sim, t, t0, t1), float(ae[window].mean()))
    return out


def main() -> None:
    rundir = Path(tb.env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    tb.write_spiceinit(rundir)
    resonators = read_resonators()
    figs = tb.Figures()
    _, sigma = tb.seed_noise(rundir)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    runs = [tone_run(rundir, h, sigma, seed) for h in STEPS_S]
    for tone in "ab":
        (f1, a1), (f2, _) = runs[0][tone], runs[1][tone]
        f0 = wv.extrapolate_zero_step(STEPS_S[0], f1, STEPS_S[1], f2)
        f_p = resonators[tone].f_p_hz
        figs.say(f"f_{tone}_mhz", f0 / 1e6, "{:.4f}")
        figs.say(f"f_{tone}_below_fp_ppm", 1e6 * (f_p - f0) / f_p, "{:.0f}")
        figs.say(f"f_{tone}_spread_ppm", 1e6 * abs(f1 - f2) / f0, "{:.2f}")
        figs.say(f"v_hold_{tone}_mv", a1 * 1e3, "{:.1f}")
    tb.check_figures("tones", figs)


if __name__ == "__main__":
    main()
