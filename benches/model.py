#!/usr/bin/env python3
import dataclasses
import math
import os
import re
import sys
import types
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tranbench as tb  # noqa: E402  (compose, run, seed and operating-point check)
from tranbench import fill, params_line, pwl  # noqa: E402  (the decks' @MARK@ fillers)
import wave as wv  # noqa: E402
from model import envelope as env  # noqa: E402
from model import noise as pn  # noqa: E402
from model import boost_sweep as bs  # noqa: E402
from model.resonator import read_resonators, spice_number  # noqa: E402

# SWEEP WINDOWS
RAMP_S = 400e-9           # each amplitude ramp, 0 to its top
A_TOP_V = 0.5             # top of the drive's ramp, differential peak
WINDOW_CYCLES = 8         # describing-function window
POINTS_A_CYCLE = 64       # uniform resampling of the drive and current
BOOST_SCALES = (0.5, 2.0)  # boost reference beside the design's, for the sweep
A_RECOVERY_V = 0.3        # amplitude held while READY ends the boost
RECOVERY_BEFORE_S = 60e-9  # at boost bias before RDY_EN rises
RECOVERY_S = 320e-9       # read after the boost ends
RECOVERY_CYCLES = 4

STEP_S = 55e-12           # the decks' largest time step (tran 55p ... 55p), which sets every step here

# EDGE
T_SELECT_S = 2e-6         # SEL_B rises in the transistor run
DATA_PHASE = 0.5          # the data edge half a clock after a clock edge
SETTLE_AFTER_S = 1.3e-6   # the run ends this long after SEL_B (the amplitude bench's B, note 52)
SEED_WINDOW_S = (3e-9, 20e-9)   # after SEL_A falls
PUMP_START_S = 20e-9      # the seed run pumps tank A up to its hold amplitude from here
PUMP_S = 150e-9           # for this long (under half the tank's 2Q/w of 0.34 us)
PUMP_REST_S = 40e-9       # then rings at hold this long before B is selected
SEED_TANK_TOLERANCE = 0.03  # tank A within 3% of the hold amplitude, else one rerun
ENABLE_END_S = 8e-6       # the model's cold start runs this long after EN (a slow one settles too)
FINAL_WINDOW_S = 0.5e-6   # final-amplitude window of the settling (benches/wave.py's settle_time)


def simulated_frequency(f_hz: float) -> float:
    """The frequency at which the benches' trapezoidal steps ring a tone of f_hz.

    Trapezoidal integration at a fixed step h is the bilinear transform, w_a = (2/h) tan(w h/2):
    at 55 ps a 915 MHz tone rings 0.8% low (the benches' tones at 906-907 MHz). The block runs
    drive at that frequency, so the core and C_0 are seen at the tank's own frequency.
    """
    return math.atan(math.pi * f_hz * STEP_S) / (math.pi * STEP_S)


def crossing(t, x, t_from=0.0, rising=True) -> float:
    """First time after t_from that x rises (or falls) through zero, interpolated."""
    s = x > 0
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    idx = idx[t[idx] >= t_from]
    if idx.size == 0:
        return float("nan")
    i = int(idx[0])
    return float(t[i] + (t[i + 1] - t[i]) * x[i] / (x[i] - x[i + 1]))


def mean_between(t, x, t0, t1) -> float:
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        sys.exit(f"model: no points between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


# BLOCK RUNS

def phasor(t, x, f_hz, tu):
    """The complex amplitude of x at f_hz over the sample times tu (whole cycles)."""
    return 2 * np.mean(np.interp(tu, t, x) * np.exp(-2j * math.pi * f_hz * tu))


def admittance_windows(t, v, i_in, f_hz, t0, t1, out=None):
    """Amplitude and admittance I/V over consecutive windows of whole drive cycles in [t0, t1].

    With out (OUTP - OUTN), its amplitude over v's comes third.
    """
    period = 1 / f_hz
    span = WINDOW_CYCLES * period
    step = period / POINTS_A_CYCLE
    amps, ys, ratios = [], [], []
    start = t0
    while start + span <= t1:
        tu = start + step * np.arange(WINDOW_CYCLES * POINTS_A_CYCLE)
        vp = phasor(t, v, f_hz, tu)
        ip = phasor(t, i_in, f_hz, tu)
        if abs(vp) > 2e-3:
            amps.append(abs(vp))
            ys.append(ip / vp)
            if out is not None:
                ratios.append(abs(phasor(t, out, f_hz, tu)) / abs(vp))
        start += span
    if out is not None:
        return np.array(amps), np.array(ys), np.array(ratios)
    return np.array(amps), np.array(ys)


def output_table(amps, ratios) -> env.OutputRatio:
    order = np.argsort(amps)
    a, r = amps[order], ratios[order]
    keep = np.r_[True, np.diff(a) > 0]
    return env.OutputRatio(a[keep], r[keep])


def r_neg_table(amps, ys, c_0_f, f_hz, sort=True):
    """|R_neg(A)| = -Re(1 / (Y_core + j w C_0)): the core and C_0 as seen from the motional branch."""
    r = -np.real(1 / (ys + 2j * math.pi * f_hz * c_0_f))
    if not sort:
        return types.SimpleNamespace(amplitude_v=amps, r_neg_ohm=r)
    order = np.argsort(amps)
    a, r = amps[order], r[order]
    keep = np.r_[True, np.diff(a) > 0]
    return env.NegativeResistance(a[keep], r[keep])


def sweep_run(rundir, name, f_tank, c_0_f, irefb_extra, with_hold):
    f_drive = simulated_frequency(f_tank)
    if with_hold:
        times = dict(t_ren=30e-9, t_h0=60e-9, t_h1=60e-9 + RAMP_S)
        times.update(t_arm=times["t_h1"] + 60e-9)
        times.update(t_b0=times["t_arm"] + 60e-9)
    else:
        times = dict(t_ren=30e-9, t_h0=40e-9, t_h1=50e-9, t_arm=60e-9, t_b0=120e-9)
    times["t_b1"] = times["t_b0"] + RAMP_S
    # the boost's end at a fixed amplitude (design run only; the others stop at the ramp's top)
    times["t_off"] = times["t_b1"] + 20e-9 + RECOVERY_BEFORE_S
    t_stop = times["t_off"] + RECOVERY_S if with_hold else times["t_b1"]
    params = params_line(f_drive=f_drive, a_max=A_TOP_V, a_hold_max=A_TOP_V if with_hold else 0,
                         ren_on=int(with_hold), irefb_extra=irefb_extra, **times)
    corners = [(0, 0), (times["t_h0"], 0), (times["t_h1"], A_TOP_V if with_hold else 0),
               (times["t_h1"] + 2e-9, 0), (times["t_b0"], 0), (times["t_b1"], A_TOP_V),
               (times["t_b1"] + 20e-9, A_RECOVERY_V), (t_stop + 1e-6, A_RECOVERY_V)]
    deck = fill(tb.compose(tb.ROOT / "benches/model_sweep.spice"), params,
                TSTOP=f"{t_stop * 1e9:.3f}n", AMPLITUDE=pwl(corners), RAW=f"{name}.raw")
    log = tb.run(deck, name, rundir)
    tb.check_operating_point(log, name, transient=True)
    d = wv.read_raw(rundir / f"{name}.raw")
    t = d["time"]
    v = d["rb_p"] - d["rb_n"]
    i_in = -d["i(vdrvi)"]
    supply = -d["i(vdd)"]
    out = {}
    i_hold = mean_between(t, supply, times["t_arm"] - 25e-9, times["t_arm"] - 2e-9)
    i_boost = mean_between(t, supply, times["t_b0"] - 25e-9, times["t_b0"] - 2e-9)
    out["i_supply_hold_a"] = i_hold
    out["i_boost_a"] = i_boost - i_hold
    vo = d["outp"] - d["outn"]
    a, y, k = admittance_windows(t, v, i_in, f_drive, times["t_b0"], times["t_b1"], vo)
    out["boost"] = r_neg_table(a, y, c_0_f, f_tank)
    out["boost_output"] = output_table(a, k)
    out["c_core_boost_f"] = float(y[0].imag / (2 * math.pi * f_tank))
    if with_hold:
        a, y, k = admittance_windows(t, v, i_in, f_drive, times["t_h0"], times["t_h1"], vo)
        out["hold"] = r_neg_table(a, y, c_0_f, f_tank)
        out["hold_output"] = output_table(a, k)
        out["c_core_hold_f"] = float(y[0].imag / (2 * math.pi * f_tank))
        out["g_core_hold_s"] = float(y[0].real)
        # threshold: the detector's output crossing its reference on the hold ramp, then READY
        vdd = float(tb.env("SIGNOFF_VDD"))
        # the detector's ripple at the carrier is averaged out before its crossing is taken
        diff = wv.local_mean(t, d["xdut.xl.det"] - d["xdut.xl.dref"], 1 / f_drive)
        t_ready = crossing(t, d["ready"] - vdd / 2, times["t_ren"] + 5e-9)
        rising = diff[np.searchsorted(t, times["t_h1"])] > 0
        t_det = crossing(t, diff if rising else -diff, times["t_h0"] + 5e-9)
        if not (math.isfinite(t_ready) and math.isfinite(t_det)) or not (
                times["t_h0"] < t_det < t_ready < times["t_h1"]):
            sys.exit(f"model: no threshold on the hold ramp (detector crossing {t_det}, READY {t_ready})")
        out["threshold_v"] = A_TOP_V * (t_det - times["t_h0"]) / RAMP_S

        # the boost's end: RDY_EN rises on an amplitude above the threshold, READY ends it
        t_ready_end = crossing(t, d["ready"] - vdd / 2, times["t_off"])
        t_boost_off = crossing(t, d["xdut.xl.bb"] - vdd / 2, times["t_off"], rising=False)
        if not times["t_off"] < t_ready_end < t_boost_off < t_stop:
            sys.exit(f"model: READY did not end the boost after RDY_EN (READY {t_ready_end}, "
                     f"boost gate {t_boost_off})")
        out["comparator_delay_s"] = t_ready - t_det + (t_boost_off - t_ready_end)
        out["armed_delay_s"] = t_boost_off - times["t_off"]

        # recovery after the boost: |R_neg| and OUTP - OUTN against their settled hold values
        a, y, k, since = recovery_windows(t, v, i_in, vo, f_drive, t_boost_off, t_stop)
        r = r_neg_table(a, y, c_0_f, f_tank, sort=False).r_neg_ohm
        out["recovery"] = env.Recovery(since, r - out["hold"](a), k / out["hold_output"](a))
    return out


def recovery_windows(t, v, i_in, out, f_hz, t_off, t_stop):
    """Short windows after t_off: amplitude, admittance, output ratio and time since t_off."""
    period = 1 / f_hz
    span = RECOVERY_CYCLES * period
    step = period / POINTS_A_CYCLE
    rows = []
    start = t_off
    while start + span <= t_stop:
        tu = start + step * np.arange(RECOVERY_CYCLES * POINTS_A_CYCLE)
        vp = phasor(t, v, f_hz, tu)
        ip = phasor(t, i_in, f_hz, tu)
        op = phasor(t, out, f_hz, tu)
        rows.append((abs(vp), ip / vp, abs(op) / abs(vp), start + 0.5 * span - t_off))
        start += span
    if len(rows) < 2:
        sys.exit("model: the recovery after the boost has fewer than two windows")
    a, y, k, since = (np.array(c) for c in zip(*rows))
    return a, y, k, since


def pump(resonator, a_v, c_core_f, t_end):
    """A sine current that rings a tank up to a_v over PUMP_S: its tone and pwl() amplitude.

    V grows as I t / (2 C), C half the pads' susceptance slope (Resonator.pump_capacitance)."""
    f = pn.oscillation_frequency(resonator, c_core_f)
    i_pump = 2 * a_v * resonator.pump_capacitance(f, c_core_f) / PUMP_S
    t0, t1 = PUMP_START_S, PUMP_START_S + PUMP_S
    return f, pwl([(0, 0), (t0, 0), (t0 + 2e-9, i_pump), (t1, i_pump), (t1 + 2e-9, 0), (t_end + 1e-6, 0)])


def seed_run(rundir, resonator_a, a_hold, c_core_f):
    """Resonator B's amplitude after the overlap, from resonator A rung up to its hold amplitude."""
    t_sel = PUMP_START_S + PUMP_S + PUMP_REST_S
    t_release = t_sel + env.CLOCK_S
    t_stop = t_release + SEED_WINDOW_S[1] + 5e-9
    seed = tank_a = float("nan")
    a_pump = a_hold
    for _ in range(2):
        f_a, amplitude = pump(resonator_a, a_pump, c_core_f, t_stop)
        params = params_line(f_drive=simulated_frequency(f_a), t_sel=t_sel, tck=env.CLOCK_S)
        deck = fill(tb.compose(tb.ROOT / "benches/model_seed.spice"), params,
                    TSTOP=f"{t_stop * 1e9:.3f}n", AMPLITUDE=amplitude)
        log = tb.run(deck, "model_seed", rundir)
        tb.check_operating_point(log, "model_seed", transient=True)
        d = wv.read_raw(rundir / "model_seed.raw")
        f = simulated_frequency(f_a)
        tank_a = envelope_mean(d["time"], d["ra_p"] - d["ra_n"], f, t_sel - 20e-9, t_sel - 5e-9)
        seed = envelope_mean(d["time"], d["rb_p"] - d["rb_n"], f, t_release + SEED_WINDOW_S[0],
                             t_release + SEED_WINDOW_S[1])
        if abs(tank_a / a_hold - 1) < SEED_TANK_TOLERANCE:
            break
        a_pump *= a_hold / tank_a  # the pads' amplitude is linear in the pump's current
    if not abs(tank_a / a_hold - 1) < 2 * SEED_TANK_TOLERANCE:
        sys.exit(f"model: the seed run's tank A reached {tank_a * 1e3:.1f} mV against {a_hold * 1e3:.1f} mV")
    # the overlap couples B to A through two on switches: the seed is linear in A's amplitude
    return seed * a_hold / tank_a, tank_a


def envelope_mean(t, v, f_hz, t0, t1) -> float:
    te, ae = wv.envelope(t, v, f_hz)
    m = (te >= t0) & (te <= t1)
    if not np.any(m):
        sys.exit("model: no envelope point in the seed's window")
    return float(np.mean(ae[m]))


def noise_run(rundir, f_tone):
    deck = fill(tb.compose(tb.ROOT / "benches/model_noise.spice"), "", FTONE=f"{f_tone:.6g}")
    log = tb.run(deck, "model_noise", rundir)
    tb.check_operating_point(log, "model_noise", transient=False)
    found = {}
    for key in ("R_RPPD", "IN_TANK", "VN_RPPD"):
        m = re.search(rf"^{key}\s+([0-9.eE+-]+)\s*$", log, re.M)
        if not m:
            sys.exit(f"model: the noise run printed no {key}")
        found[key] = float(m.group(1))
    return found


def edge_run(rundir, t_data, sigma, f_a):
    t_end = T_SELECT_S + SETTLE_AFTER_S
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    tb.write_seed(rundir / "noise_a.inc", "BSEEDA ra_p ra_n", sigma, t_end, seed * 2 + 0)
    tb.write_seed(rundir / "noise_b.inc", "BSEEDB rb_p rb_n", sigma, t_end, seed * 2 + 1)
    params = params_line(te=T_SELECT_S, tck=env.CLOCK_S, tr=0.1e-9, blank=env.BLANK)
    deck = fill(tb.compose(tb.ROOT / "benches/model_edge.spice"), params,
                TSTOP=f"{t_end * 1e6:.4f}u")
    log = tb.run(deck, "model_edge", rundir)
    tb.check_operating_point(log, "model_edge", transient=True)
    d = wv.read_raw(rundir / "model_edge.raw")
    t = d["time"]
    vo = d["outp"] - d["outn"]
    f = wv.tone_freq(t, vo, t[-1] - 0.5e-6, t[-1])
    te, ae = wv.envelope(t, vo, f)
    settle, final = wv.settle_time(te, ae, t_data, t[-1])
    before = envelope_mean(t, vo, simulated_frequency(f_a), T_SELECT_S - 100e-9, T_SELECT_S - 60e-9)
    after = te >= t_data - 0.2e-6
    np.savetxt(rundir / "transistor_envelope.txt", np.column_stack([(te[after] - t_data) * 1e9, ae[after] * 1e3]),
               fmt="%.4f", header="the transistors' edge (model_edge), written by benches/model.py: time from the "
               "data edge (ns), OUTP - OUTN amplitude (mV)")
    vdd = float(tb.env("SIGNOFF_VDD"))
    t_boost_off = crossing(t, d["xdut.xl.bb"] - vdd / 2, T_SELECT_S + env.CLOCK_S + 2e-9, rising=False)
    t_boost_on = crossing(t, d["xdut.xl.bb"] - vdd / 2, T_SELECT_S, rising=True)
    tr_env, ar_env = wv.envelope(t, d["rb_p"] - d["rb_n"], f)
    seed_tr = float(np.interp(t_boost_on, tr_env, ar_env)) if math.isfinite(t_boost_on) else float("nan")
    return dict(settle_s=settle, final_v=final, f_hz=f, out_a_v=before, boost_on_s=t_boost_on - t_data,
                boost_off_s=t_boost_off - t_data, seed_v=seed_tr)


# FIGURES

def main() -> None:
    rundir = Path(tb.env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    tb.write_spiceinit(rundir)
    temp_c = float(tb.env("SIGNOFF_TEMP"))
    tones = read_resonators()
    res_b = tones["b"]
    figs = tb.Figures()

    # noise at hold bias, and rppd's own
    noise = noise_run(rundir, res_b.f_p_hz)
    rppd_ratio = pn.thermal_noise_ratio(noise["VN_RPPD"], noise["R_RPPD"], temp_c)
    figs.say("rppd_noise_ratio", rppd_ratio, "{:.3f}")
    if not 0.5 < rppd_ratio < 2:
        sys.exit(f"model: rppd's noise is {rppd_ratio:.3g} of 4kTR: its thermal noise is not simulated")
    figs.say("in_tank_pa_rthz", noise["IN_TANK"] * 1e12, "{:.4g}")
    i_idle, sigma = tb.seed_noise(rundir)
    figs.say("in_idle_pa_rthz", i_idle * 1e12, "{:.4g}")

    # the core against drive amplitude: hold and the design's boost, then the boost's sweep
    iref_b = boost_reference()
    design = sweep_run(rundir, "model_sweep", res_b.f_p_hz, res_b.c_0_f, 0.0, True)
    boosts = {1.0: (design["i_boost_a"], design["boost"])}
    for scale in BOOST_SCALES:
        run = sweep_run(rundir, f"model_sweep_x{scale:g}", res_b.f_p_hz, res_b.c_0_f,
                        (scale - 1) * iref_b, False)
        boosts[scale] = (run["i_boost_a"], run["boost"])
    hold = design["hold"]
    a_hold = hold.settled_amplitude(res_b.r_m_ohm)
    if not math.isfinite(a_hold):
        sys.exit("model: |R_neg| at hold bias never falls to R_m in the sweep")
    figs.say("i_supply_hold_ua", design["i_supply_hold_a"] * 1e6, "{:.1f}")
    figs.say("i_boost_ua", design["i_boost_a"] * 1e6, "{:.1f}")
    figs.say("m_hold", hold.small_signal_ohm / res_b.r_m_ohm, "{:.2f}")
    figs.say("m_boost", design["boost"].small_signal_ohm / res_b.r_m_ohm, "{:.2f}")
    for scale in BOOST_SCALES:
        figs.say(f"m_boost_x{scale:g}", boosts[scale][1].small_signal_ohm / res_b.r_m_ohm, "{:.2f}")
        figs.say(f"i_boost_x{scale:g}_ua", boosts[scale][0] * 1e6, "{:.1f}")
    tau_boost = env.growth_time_constant(design["boost"].small_signal_ohm, res_b.r_m_ohm, res_b.l_m_h)
    figs.say("tau_boost_ns", tau_boost * 1e9, "{:.1f}")
    figs.say("a_hold_mv", a_hold * 1e3, "{:.1f}")
    figs.say("threshold_mv", design["threshold_v"] * 1e3, "{:.1f}")
    figs.say("comp_delay_ns", design["comparator_delay_s"] * 1e9, "{:.2f}")
    figs.say("armed_delay_ns", design["armed_delay_s"] * 1e9, "{:.2f}")
    figs.say("c_core_hold_pf", design["c_core_hold_f"] * 1e12, "{:.3f}")

    # phase noise: the estimate from .noise at hold bias
    figs.say("pn_1mhz_dbc", pn.phase_noise_dbc(noise["IN_TANK"], a_hold, res_b, design["c_core_hold_f"]),
             "{:.1f}")

    # the seed the overlap leaves, from tone A at its hold amplitude
    seed, tank_a = seed_run(rundir, tones["a"], a_hold, design["c_core_hold_f"])
    figs.say("seed_mv", seed * 1e3, "{:.2f}")
    figs.say("seed_tank_a_mv", tank_a * 1e3, "{:.1f}")

    # the model's edge
    edge = env.Edge(l_m_h=res_b.l_m_h, r_m_ohm=res_b.r_m_ohm, hold=hold, boost=design["boost"],
                    seed_v=seed, threshold_v=design["threshold_v"],
                    comparator_delay_s=design["comparator_delay_s"], armed_delay_s=design["armed_delay_s"],
                    hold_output=design["hold_output"], boost_output=design["boost_output"],
                    recovery=design["recovery"])
    t_data = T_SELECT_S - (env.SYNC_CLOCKS - DATA_PHASE) * env.CLOCK_S
    t_end = T_SELECT_S + SETTLE_AFTER_S - t_data
    model = env.transition(edge, DATA_PHASE, t_end, settle=wv.settle_time)
    np.savetxt(rundir / "model_envelope.txt",
               np.column_stack([model.time_s * 1e9, model.amplitude_v * 1e3, model.output_v * 1e3]),
               fmt="%.4f", header="the model's edge, written by benches/model.py: time from the data edge (ns), "
               "tank amplitude (mV), OUTP - OUTN amplitude (mV)")
    figs.say("t_model_us", model.settle_s * 1e6, "{:.4f}")
    figs.say("boost_model_ns", model.boost_s * 1e9, "{:.1f}")
    figs.say("q_boost_model_nc", model.boost_s * design["i_boost_a"] * 1e9, "{:.4f}")
    figs.say("a_end_over_hold_model", float(np.interp(model.boost_end_s, model.time_s, model.amplitude_v))
             / a_hold, "{:.3f}")
    figs.say("out_over_tank_hold", float(design["hold_output"](a_hold)), "{:.3f}")
    figs.say("limit_ends_model", int(model.limit_ended), "{:d}")
    cold = env.transition(dataclasses.replace(edge, seed_v=pn.noise_amplitude(i_idle, res_b)), DATA_PHASE,
                          ENABLE_END_S, settle=wv.settle_time, overlap_clocks=0)
    t_enable = cold.settle_s
    if not math.isfinite(t_enable):
        # still outside its band in the final window: the window's start is a lower bound, as the
        # amplitude bench reads a tone that has not settled
        print("model: the model's cold start has not settled in its window; t_enable_model_us is "
              "the window's start, a lower bound")
        t_enable = ENABLE_END_S - FINAL_WINDOW_S
    figs.say("t_enable_model_us", t_enable * 1e6, "{:.4f}")
    figs.say("limit_ends_enable_model", int(cold.limit_ended), "{:d}")
    worst = max((env.transition(edge, p, t_end, settle=wv.settle_time).settle_s, p)
                for p in np.arange(0, 1, 0.125))
    figs.say("t_model_worst_phase_us", worst[0] * 1e6, "{:.4f}")

    # the boost's sweep: current and width
    sweep = bs.sweep(edge, boosts, DATA_PHASE, t_end, wv.settle_time)
    for name, value, fmt in bs.figures(sweep, iref_b):
        figs.say(name, value, fmt)

    # one transistor transition: the extracted core
    tr = edge_run(rundir, t_data, sigma, pn.oscillation_frequency(tones["a"], design["c_core_hold_f"]))
    figs.say("t_transistor_us", tr["settle_s"] * 1e6, "{:.4f}")
    figs.say("boost_transistor_ns", (tr["boost_off_s"] - tr["boost_on_s"]) * 1e9, "{:.1f}")
    figs.say("seed_transistor_mv", tr["seed_v"] * 1e3, "{:.2f}")
    figs.say("a_final_transistor_mv", tr["final_v"] * 1e3, "{:.1f}")
    figs.say("out_a_before_edge_transistor_mv", tr["out_a_v"] * 1e3, "{:.1f}")
    figs.say("f_tone_b_mhz", tr["f_hz"] / 1e6, "{:.2f}")
    if math.isfinite(tr["settle_s"]) and math.isfinite(model.settle_s):
        figs.say("t_error_pct", 100 * abs(model.settle_s - tr["settle_s"]) / tr["settle_s"], "{:.1f}")
    tb.check_figures("model", figs)


def boost_reference() -> float:
    m = re.search(r"^IREFB\s+\S+\s+\S+\s+(\S+)\s*$", (tb.ROOT / "benches/supply.spice").read_text(),
                  re.M | re.I)
    if not m:
        sys.exit("model: benches/supply.spice has no IREFB line")
    return spice_number(m.group(1))


if __name__ == "__main__":
    main()
