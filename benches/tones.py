#!/usr/bin/env python3
"""The tones as the circuit rings them at hold bias, extrapolated to zero time step (a command bench).

Each tone runs in a short deck (benches/tones.spice) at two maximum steps: a sine current rings its
tank up near the hold amplitude, and the tone is read from the zero crossings once the tank rings
on its own. Trapezoidal integration is the bilinear transform, which rings an analog tone f at
atan(pi f h) / (pi h); each run's tone is mapped back at the window's own steps (wave.py's
step_corrected_freq: at fast_cold the error control cuts some of the 55 ps steps to 42 ps, and
mapped back at 55 ps the two runs differed by 170 ppm), and what the map leaves (the devices'
own charge, the waveform's harmonics) is taken out by extrapolating the two runs to zero step
in h^2.
Prints f_a_mhz and f_b_mhz, the amplitude each was read at, and each tone's two mapped values'
spread (ppm).
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tranbench as tb  # noqa: E402  (compose, run, deck marks, operating-point check)
import wave as wv  # noqa: E402
from model.noise import oscillation_frequency  # noqa: E402
from model.resonator import read_resonators  # noqa: E402

STEPS_S = (55e-12, 27.5e-12)  # the benches' step, and half of it
C_CORE_F = 0.55e-12           # the core's capacitance beside C_0 (the model bench measures 0.57 pF
                              # at fast_cold): sets the pump only
A_PUMP_V = 0.26               # the pump's target, near the hold amplitude at every corner
PUMP_S = (20e-9, 120e-9)      # the sine current's start and end
READ_S = (150e-9, 200e-9)     # the tone's window (46 cycles), 28 ns after the pump; the run's end
PADS = {"a": "ra_p ra_n", "b": "rb_p rb_n"}


def warped(f_hz: float, step_s: float) -> float:
    """The tone that trapezoidal steps of step_s ring for an analog tone of f_hz."""
    return math.atan(math.pi * f_hz * step_s) / (math.pi * step_s)


def tone_run(rundir: Path, tone: str, resonator, step_s: float) -> tuple[float, float]:
    f_tank = oscillation_frequency(resonator, C_CORE_F)
    i_pump = 2 * A_PUMP_V * resonator.pump_capacitance(f_tank, C_CORE_F) / (PUMP_S[1] - PUMP_S[0])
    name = f"tone_{tone}_{step_s * 1e12:g}ps".replace(".", "p")
    params = tb.params_line(f_drive=warped(f_tank, step_s), sela=int(tone == "a"), selb=int(tone == "b"))
    deck = tb.fill(tb.compose(tb.ROOT / "benches/tones.spice"), params, PADS=PADS[tone],
                   AMPLITUDE=tb.pwl([(0, 0), (PUMP_S[0], 0), (PUMP_S[0] + 2e-9, i_pump), (PUMP_S[1], i_pump),
                                     (PUMP_S[1] + 2e-9, 0), (READ_S[1] + 1e-6, 0)]),
                   STEP=f"{step_s * 1e12:g}p", TSTOP=f"{READ_S[1] * 1e9:g}n", RAW=f"{name}.raw")
    log = tb.run(deck, name, rundir)
    tb.check_operating_point(log, name, transient=True)
    d = wv.read_raw(rundir / f"{name}.raw")
    t, v = d["time"], d["outp"] - d["outn"]
    f_sim = wv.tone_freq(t, v, *READ_S)
    te, ae = wv.envelope(t, v, f_sim)
    window = (te >= READ_S[0]) & (te <= READ_S[1])
    if not math.isfinite(f_sim) or window.sum() < 50:
        sys.exit(f"tones: no tone in {name}'s window")
    return wv.step_corrected_freq(f_sim, t, *READ_S), float(ae[window].mean())


def main() -> None:
    rundir = Path(tb.env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    tb.write_spiceinit(rundir)
    resonators = read_resonators()
    figs = tb.Figures()
    for tone in "ab":
        (f1, a1), (f2, _) = (tone_run(rundir, tone, resonators[tone], h) for h in STEPS_S)
        f0 = wv.extrapolate_zero_step(STEPS_S[0], f1, STEPS_S[1], f2)
        figs.say(f"f_{tone}_mhz", f0 / 1e6, "{:.4f}")
        figs.say(f"f_{tone}_below_fp_ppm", 1e6 * (resonators[tone].f_p_hz - f0) / resonators[tone].f_p_hz,
                 "{:.0f}")
        figs.say(f"f_{tone}_spread_ppm", 1e6 * abs(f1 - f2) / f0, "{:.2f}")
        figs.say(f"v_ring_{tone}_mv", a1 * 1e3, "{:.1f}")
    tb.check_figures("tones", figs)


if __name__ == "__main__":
    main()
