import math
from dataclasses import dataclass

import numpy as np

# CONTROLLER TIMING (rtl/boost_ctrl.sv)
CLOCK_S = 31.25e-9        # 32 MHz
SYNC_CLOCKS = 3           # a data change acts at the third clock edge after it (two flops, then state)
BLANK = 2                 # ready_en rises blank + 1 clocks after arm
LIMIT_CLOCKS = 48         # arm clocks before a limit ending


@dataclass(frozen=True)
class AmplitudeTable:
    """A quantity of the core against the tank's amplitude, from a block run; linear between points."""
    amplitude_v: np.ndarray    # differential peak at the drains, increasing
    value: np.ndarray

    def __post_init__(self):
        a = np.asarray(self.amplitude_v, dtype=float)
        r = np.asarray(self.value, dtype=float)
        if a.ndim != 1 or a.size < 2 or a.shape != r.shape:
            raise ValueError(f"{type(self).__name__} needs two or more amplitudes, one value each")
        if not (np.all(np.isfinite(a)) and np.all(np.isfinite(r))) or np.any(np.diff(a) <= 0):
            raise ValueError(f"{type(self).__name__}: amplitudes must be finite and increasing, values finite")

    def __call__(self, amplitude_v):
        return np.interp(amplitude_v, self.amplitude_v, self.value)


class OutputRatio(AmplitudeTable):
    """OUTP - OUTN over the tank's amplitude: the select switch's loss, which grows with amplitude."""


class NegativeResistance(AmplitudeTable):
    """|R_neg(A)| of the core at one tail current: the series resistance the motional branch sees.

    value is |R_neg| in ohms, positive where the core supplies power.
    """

    @property
    def r_neg_ohm(self) -> np.ndarray:
        return self.value

    @property
    def small_signal_ohm(self) -> float:
        return float(self.r_neg_ohm[0])

    def settled_amplitude(self, r_m_ohm: float) -> float:
        """The amplitude where |R_neg(A)| falls through R_m (NaN if it never does)."""
        margin = self.r_neg_ohm - r_m_ohm
        k = np.nonzero((margin[:-1] > 0) & (margin[1:] <= 0))[0]
        if k.size == 0:
            return float("nan")
        i = int(k[0])
        frac = margin[i] / (margin[i] - margin[i + 1])
        return float(self.amplitude_v[i] + frac * (self.amplitude_v[i + 1] - self.amplitude_v[i]))


def growth_time_constant(r_neg_ohm: float, r_m_ohm: float, l_m_h: float) -> float:
    """tau = 2 L_m / (|R_neg| - R_m), the small-signal growth of the envelope."""
    return 2 * l_m_h / (r_neg_ohm - r_m_ohm)


def envelope_slope(amplitude_v: float, r_neg_ohm: float, r_m_ohm: float, l_m_h: float) -> float:
    """dA/dt = A (|R_neg| - R_m) / (2 L_m)."""
    return amplitude_v * (r_neg_ohm - r_m_ohm) / (2 * l_m_h)


@dataclass(frozen=True)
class Recovery:
    """The core just after a boost ends, against its settled hold values at the same amplitude.

    The tail's and the load's common mode take a few hundred ns to settle after the boost
    current stops, and meanwhile the core gives less negative resistance and the select switch
    passes less of the tank to OUTP/OUTN; both are read from a block run after ARM falls.
    """
    since_s: np.ndarray            # time since the boost ended, increasing
    r_neg_excess_ohm: np.ndarray   # |R_neg| minus its settled hold value
    output_share: np.ndarray       # OUTP - OUTN over its settled hold value

    def __post_init__(self):
        for values in (self.since_s, self.r_neg_excess_ohm, self.output_share):
            if np.asarray(values).shape != np.asarray(self.since_s).shape or not np.all(np.isfinite(values)):
                raise ValueError("Recovery needs finite values, one a time")
        if np.asarray(self.since_s).size < 2 or np.any(np.diff(self.since_s) <= 0):
            raise ValueError("Recovery needs two or more times, increasing")

    def r_neg_excess(self, since_s):
        return np.interp(since_s, self.since_s, self.r_neg_excess_ohm, left=0.0, right=0.0)

    def share(self, since_s):
        return np.interp(since_s, self.since_s, self.output_share, left=1.0, right=1.0)


@dataclass(frozen=True)
class Edge:
    """What one data edge needs: the tank, the core at hold and boost, seed, threshold, delay."""
    l_m_h: float
    r_m_ohm: float
    hold: NegativeResistance
    boost: NegativeResistance
    seed_v: float                  # new tank's amplitude when the overlap clock ends
    threshold_v: float             # amplitude at which the detector's output crosses its reference
    comparator_delay_s: float      # from that crossing to the boost's end, the comparator armed
    armed_delay_s: float           # from RDY_EN to the boost's end, the amplitude already above
    hold_output: OutputRatio | None = None    # OUTP - OUTN against the tank, hold and boost
    boost_output: OutputRatio | None = None   # (the tank itself where None)
    recovery: Recovery | None = None          # after the boost (settled hold at once where None)


@dataclass
class Transition:
    time_s: np.ndarray             # from the data edge
    amplitude_v: np.ndarray        # the tank
    output_v: np.ndarray           # OUTP - OUTN, which the transition time is judged on
    boost_start_s: float
    blank_end_s: float
    threshold_s: float             # NaN if the threshold was not crossed during the boost
    boost_end_s: float
    limit_ended: bool
    settle_s: float                # transition time (NaN if not settled)
    final_v: float

    @property
    def boost_s(self) -> float:
        return self.boost_end_s - self.boost_start_s


def controller_times(phase: float, overlap_clocks: int = 1) -> tuple[float, float, float, float]:
    """Select, arm, ready_en and limit times after an edge that falls `phase` of a clock after a clock edge.

    A data edge has one overlap clock before arm; an enable (cold start) selects and arms at once.
    """
    if not 0 <= phase < 1:
        raise ValueError(f"the clock phase is a fraction of a clock, got {phase}")
    select = (SYNC_CLOCKS - phase) * CLOCK_S
    arm = select + overlap_clocks * CLOCK_S
    ready_enable = arm + (BLANK + 1) * CLOCK_S
    limit = arm + LIMIT_CLOCKS * CLOCK_S
    return select, arm, ready_enable, limit


def transition(edge: Edge, phase: float, t_end_s: float, dt_s: float = 0.25e-9,
               settle=None, overlap_clocks: int = 1) -> Transition:
    """Integrates the envelope from the seed, boosted then at hold, and finds the transition time.

    settle(t_env, a_env, t_edge, t_end) gives (transition time, final amplitude) by the project's
    definition (benches/wave.py's settle_time); it is passed in to keep this module free of the benches.
    """
    if edge.seed_v <= 0 or edge.threshold_v <= 0 or edge.comparator_delay_s < 0 or edge.armed_delay_s < 0:
        raise ValueError("seed and threshold must be positive, the comparator's delays not negative")
    _, t_arm, t_ready_enable, t_limit = controller_times(phase, overlap_clocks)
    n = int(math.ceil((t_end_s - t_arm) / dt_s)) + 1
    time = t_arm + dt_s * np.arange(n)
    amp = np.empty(n)
    amp[0] = edge.seed_v

    t_threshold = float("nan")
    t_boost_end = float("nan")
    boosted = True

    def slope(a, table, t):
        r_neg = table(a)
        if table is edge.hold and edge.recovery is not None and not math.isnan(t_boost_end):
            r_neg += float(edge.recovery.r_neg_excess(t - t_boost_end))
        return envelope_slope(a, r_neg, edge.r_m_ohm, edge.l_m_h)

    for k in range(n - 1):
        t, a = time[k], amp[k]
        if boosted:
            if math.isnan(t_threshold) and a >= edge.threshold_v:
                t_threshold = t
            # READY: the comparator, held reset in the blanking, decides when armed
            if math.isnan(t_threshold):
                ready = float("inf")
            elif t_threshold <= t_ready_enable:
                ready = t_ready_enable + edge.armed_delay_s
            else:
                ready = max(t_threshold + edge.comparator_delay_s, t_ready_enable + edge.armed_delay_s)
            if t >= ready or t >= t_limit:
                boosted = False
                t_boost_end = t
        table = edge.boost if boosted else edge.hold
        # RK4 on one step
        k1 = slope(a, table, t)
        k2 = slope(a + 0.5 * dt_s * k1, table, t + 0.5 * dt_s)
        k3 = slope(a + 0.5 * dt_s * k2, table, t + 0.5 * dt_s)
        k4 = slope(a + dt_s * k3, table, t + dt_s)
        amp[k + 1] = a + dt_s * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    if boosted:
        t_boost_end = time[-1]
    output = amp.copy()
    during = time < t_boost_end
    if edge.boost_output is not None:
        output[during] = amp[during] * edge.boost_output(amp[during])
    if edge.hold_output is not None:
        output[~during] = amp[~during] * edge.hold_output(amp[~during])
    if edge.recovery is not None:
        output[~during] *= edge.recovery.share(time[~during] - t_boost_end)
    limit_ended = bool(t_boost_end >= t_limit - 0.5 * dt_s)

    settle_s, final_v = (float("nan"), float("nan"))
    if settle is not None:
        settle_s, final_v = settle(time, output, 0.0, t_end_s)
    return Transition(time, amp, output, t_arm, t_ready_enable, t_threshold, t_boost_end, limit_ended,
                      settle_s, final_v)
