import importlib.util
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
sys.path.insert(0, str(ROOT))
import wave as wv  # noqa: E402
from model import boost_sweep as bs  # noqa: E402
from model import envelope as env  # noqa: E402
from model import noise as pn  # noqa: E402
from model.resonator import read_resonators  # noqa: E402
from rawfile import run_tests  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TANK = read_resonators()["b"]
TWO_Q_OVER_W = 2 * TANK.l_m_h / TANK.r_m_ohm      # the tank's own envelope time constant


def flat(m: float) -> env.NegativeResistance:
    """|R_neg| = M R_m at every amplitude."""
    return env.NegativeResistance(np.array([0.0, 2.0]), np.array([m, m]) * TANK.r_m_ohm)


def limiting(m0: float, a_settled: float) -> env.NegativeResistance:
    """|R_neg| falling linearly from M0 R_m to R_m at a_settled, on to 0 at 2 a_settled/(1 - 1/M0)."""
    a = np.linspace(0, 2.0, 401)
    r = TANK.r_m_ohm * np.maximum(m0 - (m0 - 1) * a / a_settled, 0.0)
    return env.NegativeResistance(a, r)


def edge(**change) -> env.Edge:
    values = dict(l_m_h=TANK.l_m_h, r_m_ohm=TANK.r_m_ohm, hold=limiting(1.6, 0.27),
                  boost=flat(5.0), seed_v=0.03, threshold_v=0.21, comparator_delay_s=10e-9,
                  armed_delay_s=3e-9)
    values.update(change)
    return env.Edge(**values)


def raises(fn, *args, **kwargs) -> str:
    try:
        fn(*args, **kwargs)
    except ValueError as err:
        return str(err)
    raise AssertionError(f"{fn.__name__} did not raise")


# RESONATOR

def test_resonator_values_from_the_deck() -> None:
    tones = read_resonators()
    assert abs(tones["a"].l_m_h - 79.56e-9) < 0.01e-9, tones["a"]
    assert abs(tones["b"].l_m_h - 79.28e-9) < 0.01e-9, tones["b"]
    assert abs(tones["b"].r_m_ohm - 0.464) < 0.001
    assert abs(TWO_Q_OVER_W - 342e-9) < 1e-9, TWO_Q_OVER_W


def test_resonator_deck_without_fp_fails() -> None:
    text = (ROOT / "benches" / "resonator.spice").read_text()
    with tempfile.TemporaryDirectory() as tmp:
        deck = Path(tmp) / "resonator.spice"
        deck.write_text(text.replace("fp=915.8e6", ""))
        assert "resonator_b" in raises(read_resonators, deck)
        deck.write_text(text.replace("q=983", ""))
        assert "lacks" in raises(read_resonators, deck)


# ENVELOPE

def test_tau_for_a_given_m() -> None:
    # tau = (2Q/w)/(M - 1): 85.5 ns at M = 5
    tau = env.growth_time_constant(5 * TANK.r_m_ohm, TANK.r_m_ohm, TANK.l_m_h)
    assert abs(tau - 85.5e-9) < 0.3e-9, tau
    run = env.transition(edge(boost=flat(5.0), threshold_v=1.9, seed_v=1e-3), 0.0, 0.5e-6)
    grown = run.time_s - run.boost_start_s
    pick = (grown > 100e-9) & (grown < 300e-9)
    ratio = run.amplitude_v[pick] / (1e-3 * np.exp(grown[pick] / tau))
    assert np.all(np.abs(ratio - 1) < 1e-3), ratio.min()


def test_growth_factor_of_two_caught() -> None:
    # M = 3 doubles tau against M = 5; a slope without the 2 of 2 L_m would halve it
    t3 = env.growth_time_constant(3 * TANK.r_m_ohm, TANK.r_m_ohm, TANK.l_m_h)
    t5 = env.growth_time_constant(5 * TANK.r_m_ohm, TANK.r_m_ohm, TANK.l_m_h)
    assert abs(t3 / t5 - 2) < 1e-9
    slope = env.envelope_slope(0.1, 5 * TANK.r_m_ohm, TANK.r_m_ohm, TANK.l_m_h)
    assert abs(slope - 0.1 / 85.5e-9) < 0.005 * slope, slope


def test_decay_sign_at_the_tank_rate() -> None:
    # with no negative resistance the envelope falls at the tank's own 2Q/w, never grows
    slope = env.envelope_slope(0.3, 0.0, TANK.r_m_ohm, TANK.l_m_h)
    assert slope < 0
    assert abs(-0.3 / slope - TWO_Q_OVER_W) < 1e-12


def test_settled_amplitude() -> None:
    assert abs(limiting(1.6, 0.27).settled_amplitude(TANK.r_m_ohm) - 0.27) < 1e-3
    assert math.isnan(flat(5.0).settled_amplitude(TANK.r_m_ohm))


def test_boost_ends_at_the_later_of_threshold_and_blanking() -> None:
    phase = 0.5
    _, t_arm, t_ready_enable, t_limit = env.controller_times(phase)
    assert abs(t_arm - 3.5 * env.CLOCK_S) < 1e-15 and abs(t_ready_enable - t_arm - 3 * env.CLOCK_S) < 1e-15
    tau = env.growth_time_constant(5 * TANK.r_m_ohm, TANK.r_m_ohm, TANK.l_m_h)
    delay = 10e-9
    # a small seed crosses the threshold after the blanking: boost ends at the crossing + delay
    late = env.transition(edge(seed_v=0.003), phase, 2e-6)
    t_cross = t_arm + tau * math.log(0.21 / 0.003)
    assert t_cross > t_ready_enable
    assert abs(late.boost_end_s - (t_cross + delay)) < 1e-9, late.boost_end_s
    # a large seed crosses inside the blanking: boost ends at the blanking's end + the armed delay
    early = env.transition(edge(seed_v=0.15), phase, 2e-6)
    assert early.threshold_s < t_ready_enable
    assert abs(early.boost_end_s - (t_ready_enable + 3e-9)) < 1e-9, early.boost_end_s
    # and it overshoots, then decays to the hold amplitude
    peak = float(np.max(early.amplitude_v))
    assert peak > 0.27 * 1.1 and abs(early.amplitude_v[-1] - 0.27) < 0.01, (peak, early.amplitude_v[-1])
    # a threshold never reached: the limit ends the boost
    stuck = env.transition(edge(boost=flat(1.02), threshold_v=1.5), phase, 3e-6)
    assert stuck.limit_ended and abs(stuck.boost_end_s - t_limit) < 1e-9


def test_recovery_after_the_boost() -> None:
    # at hold |R_neg| = R_m; none for 50 ns after the boost: the tank falls at its own rate meanwhile
    since = np.array([0.0, 50e-9, 50.1e-9, 300e-9])
    drop = env.Recovery(since, np.array([-1.0, -1.0, 0.0, 0.0]) * TANK.r_m_ohm, np.array([0.9, 0.9, 1.0, 1.0]))
    plain = env.transition(edge(seed_v=0.003, hold=flat(1.0)), 0.5, 2e-6)
    slowed = env.transition(edge(seed_v=0.003, hold=flat(1.0), recovery=drop), 0.5, 2e-6)
    at = plain.boost_end_s + 50e-9
    a0 = float(np.interp(plain.boost_end_s, plain.time_s, plain.amplitude_v))
    expected = a0 * math.exp(-50e-9 / TWO_Q_OVER_W)
    assert abs(float(np.interp(at, slowed.time_s, slowed.amplitude_v)) - expected) < 2e-3 * a0
    # and OUTP - OUTN shows 0.9 of the tank meanwhile, all of it later (no output table here)
    k = np.searchsorted(slowed.time_s, plain.boost_end_s + 20e-9)
    assert abs(slowed.output_v[k] / slowed.amplitude_v[k] - 0.9) < 1e-9
    assert abs(slowed.output_v[-1] / slowed.amplitude_v[-1] - 1.0) < 1e-9
    raises(env.Recovery, np.array([0.0]), np.array([0.0]), np.array([1.0]))


def test_transition_time_by_the_project_definition() -> None:
    run = env.transition(edge(seed_v=0.003), 0.5, 2.1e-6, settle=wv.settle_time)
    # the last moment outside 10% of the final amplitude, from the data edge
    final = run.final_v
    outside = np.nonzero(np.abs(run.amplitude_v - final) > 0.1 * final)[0][-1]
    assert abs(run.settle_s - run.time_s[outside]) < 1e-9, (run.settle_s, run.time_s[outside])
    assert run.settle_s > run.boost_start_s


def test_missing_or_bad_inputs_fail() -> None:
    raises(env.NegativeResistance, np.array([0.1]), np.array([1.0]))
    raises(env.NegativeResistance, np.array([0.1, 0.2]), np.array([1.0, np.nan]))
    raises(env.NegativeResistance, np.array([0.2, 0.1]), np.array([1.0, 1.0]))
    raises(env.transition, edge(seed_v=0.0), 0.5, 1e-6)
    raises(env.transition, edge(threshold_v=-0.1), 0.5, 1e-6)
    raises(env.transition, edge(armed_delay_s=-1e-9), 0.5, 1e-6)
    try:
        env.Edge(l_m_h=TANK.l_m_h, r_m_ohm=TANK.r_m_ohm, hold=flat(1.6), boost=flat(5.0), seed_v=0.03,
                 threshold_v=0.21, comparator_delay_s=1e-8)
    except TypeError:
        pass
    else:
        raise AssertionError("an edge without the armed delay was accepted")
    raises(env.controller_times, 1.0)
    raises(pn.phase_noise_dbc, 1e-12, 0.0, TANK, 0.5e-12)


# PHASE NOISE

def test_phase_noise_of_the_tank_alone() -> None:
    # the tank's own loss: 2kT/P_sig (w0/(2 Q dw))^2 with P_sig = A^2/(2 R_p)
    temp = 300.0
    r_p = 1 / ((2 * math.pi * TANK.f_p_hz * TANK.c_0_f) ** 2 * TANK.r_m_ohm)
    i_n = math.sqrt(4 * pn.BOLTZMANN * temp / r_p)
    a = 0.25
    expected = 10 * math.log10(2 * pn.BOLTZMANN * temp / (a * a / (2 * r_p))
                               * (TANK.f_p_hz / (2 * TANK.q * 1e6)) ** 2)
    got = pn.phase_noise_dbc(i_n, a, TANK, 0.0)
    assert abs(got - expected) < 0.5, (got, expected)
    # twice the amplitude is 6 dB less, twice the current density 6 dB more
    assert abs(pn.phase_noise_dbc(i_n, 2 * a, TANK, 0.0) - (got - 6.02)) < 0.01
    assert abs(pn.phase_noise_dbc(2 * i_n, a, TANK, 0.0) - (got + 6.02)) < 0.01


def test_thermal_noise_ratio() -> None:
    r = 5e3
    v = math.sqrt(4 * pn.BOLTZMANN * 300.15 * r)
    assert abs(pn.thermal_noise_ratio(v, r, 27.0) - 1) < 1e-6
    assert pn.thermal_noise_ratio(0.0, r, 27.0) == 0.0


# BLOCK RUN READING

def synthetic_drive(g_s: float, c_f: float):
    f = TANK.f_p_hz
    t = np.linspace(0, 400e-9, 400 * 60 + 1)
    a = 0.5 * t / t[-1]
    v = a * np.sin(2 * np.pi * f * t)
    dv = np.gradient(v, t)
    return t, v, g_s * v + c_f * dv, f


def test_admittance_windows_known_answer() -> None:
    for g in (-2e-3, 2e-3):
        t, v, i, f = synthetic_drive(g, 0.5e-12)
        amps, ys = bench.admittance_windows(t, v, i, f, 0.0, t[-1])
        assert np.all(np.abs(ys.real - g) < 0.02 * abs(g)), ys.real[:3]
        assert np.all(np.abs(ys.imag / (2 * np.pi * f) - 0.5e-12) < 0.01e-12)
        table = bench.r_neg_table(amps, ys, TANK.c_0_f, f)
        w = 2 * np.pi * f
        expected = -g / (g * g + (w * (TANK.c_0_f + 0.5e-12)) ** 2)
        # |R_neg| is positive only where the core's conductance is negative
        assert np.all(np.abs(table.r_neg_ohm - expected) < 0.02 * abs(expected)), table.r_neg_ohm[:3]
        assert (table.small_signal_ohm > 0) == (g < 0)


def test_simulated_frequency() -> None:
    # trapezoidal steps of h ring w as (2/h) tan(w h/2): 915.8 MHz at 55 ps rings 0.8% low
    f = bench.simulated_frequency(915.8e6)
    assert 906e6 < f < 909e6, f
    assert abs(math.tan(math.pi * f * bench.STEP_S) / (math.pi * bench.STEP_S) - 915.8e6) < 1.0


def test_deck_marks_must_be_there() -> None:
    deck = "* title\n@PARAMS@\ntran 55p @TSTOP@\n"
    assert "tran 55p 1u" in bench.fill(deck, ".param x=1", TSTOP="1u")
    try:
        bench.fill(deck, ".param x=1", TSTOP="1u", RAW="x.raw")
    except SystemExit as stop:
        assert "@RAW@" in str(stop.code)
    else:
        raise AssertionError("a deck without its mark was filled")


def test_crossing_both_ways() -> None:
    t = np.linspace(0, 10, 101)
    x = np.sin(t)
    assert abs(bench.crossing(t, x, 1.0, rising=False) - np.pi) < 0.01
    assert abs(bench.crossing(t, x, 1.0, rising=True) - 2 * np.pi) < 0.01
    assert math.isnan(bench.crossing(t, x + 2.0, 0.0))


# SWEEP

def test_sweep_interpolates_in_current_and_picks_the_optimum() -> None:
    boosts = {0.5: (1.3e-3, flat(3.0)), 1.0: (2.6e-3, flat(5.0)), 2.0: (5.2e-3, flat(9.0))}
    tables = dict(boosts)
    tables[0.0] = (0.0, flat(1.6))
    mid = bs.table_at_current(tables, 3.9e-3)
    assert abs(mid(0.1) / TANK.r_m_ohm - 7.0) < 1e-6
    raises(bs.table_at_current, tables, 6e-3)
    points = bs.sweep(edge(seed_v=0.01), boosts, 0.5, 2.1e-6, wv.settle_time)
    assert all(0.5 <= p.density_scale <= 2.0 for p in points)
    best = bs.optimum(points)
    assert best.charge_c * 1e9 <= bs.CHARGE_LIMIT_NC
    fine = [p for p in points if p.charge_c * 1e9 <= bs.CHARGE_LIMIT_NC]
    assert best.transition_s <= min(p.transition_s for p in fine) + 0.05e-9


def test_optimum_both_orders() -> None:
    fast = bs.Point(1.0, 1.0, 2e-3, 1.0, 0.30e-6, 0.5e-9)
    slow = bs.Point(0.5, 1.0, 1e-3, 0.5, 0.40e-6, 0.3e-9)
    costly = bs.Point(2.0, 1.0, 4e-3, 2.0, 0.25e-6, 0.8e-9)
    for order in ([fast, slow, costly], [costly, slow, fast]):
        assert bs.optimum(order) is fast
    raises(bs.optimum, [costly])


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
