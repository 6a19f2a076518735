import math

from model.resonator import Resonator

BOLTZMANN = 1.380649e-23


def oscillation_frequency(resonator: Resonator, c_core_f: float) -> float:
    """The pads' parallel resonance with the core's capacitance beside C_0 (bisection on the susceptance)."""
    def susceptance(f):
        return (resonator.admittance(f) + 2j * math.pi * f * c_core_f).imag

    lo, hi = resonator.f_s_hz * 1.0001, resonator.f_p_hz * 1.01
    if susceptance(lo) * susceptance(hi) > 0:
        raise ValueError("no parallel resonance between f_s and 1.01 f_p")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if susceptance(lo) * susceptance(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def tank_impedance_at_offset(resonator: Resonator, c_core_f: float, offset_hz: float) -> float:
    """|Z| across the pads at f_osc + offset once the core's conductance cancels the tank's loss at f_osc."""
    f_osc = oscillation_frequency(resonator, c_core_f)
    g_core = -resonator.admittance(f_osc).real
    f = f_osc + offset_hz
    y = resonator.admittance(f) + g_core + 2j * math.pi * f * c_core_f
    return 1 / abs(y)


def phase_noise_dbc(noise_current_a_rthz: float, amplitude_v: float, resonator: Resonator,
                    c_core_f: float, offset_hz: float = 1e6) -> float:
    """L(offset) = (i_n^2 / df) |Z(offset)|^2 / A^2, in dBc/Hz.

    The linear time-invariant estimate of an LC oscillator's phase noise (B. Razavi, "RF
    Microelectronics", the chapter on oscillators, phase noise of an LC tank driven by its noise
    current; the same as Leeson's form with the tank's Q): the noise current across the
    lossless tank makes a noise voltage i_n |Z|, half of whose power is phase modulation, and
    the carrier's power is A^2 / 2, so L = (i_n |Z|)^2 / 2 / (A^2 / 2). With i_n^2 = 4kT/R_p alone
    this is 2kT/P_sig (w0 / (2 Q dw))^2 with P_sig = A^2 / (2 R_p).
    """
    if noise_current_a_rthz <= 0 or amplitude_v <= 0:
        raise ValueError("noise density and amplitude must be positive")
    z = tank_impedance_at_offset(resonator, c_core_f, offset_hz)
    return 10 * math.log10((noise_current_a_rthz * z) ** 2 / amplitude_v ** 2)


def thermal_noise_ratio(v_noise_v_rthz: float, r_ohm: float, temp_c: float) -> float:
    """A resistor's noise voltage density against sqrt(4 k T R): 1 for a resistor that makes thermal noise."""
    return v_noise_v_rthz ** 2 / (4 * BOLTZMANN * (temp_c + 273.15) * r_ohm)


def noise_amplitude(noise_current_a_rthz: float, resonator: Resonator) -> float:
    """Peak amplitude of the noise across the tank at rest, the seed of a cold start.

    The density i_n across the tank's parallel resistance R_p, over its noise bandwidth
    pi f_p / (2 Q); a sine of that power has sqrt(2) times its rms as its peak.
    """
    r_p = 1 / ((2 * math.pi * resonator.f_p_hz * resonator.c_0_f) ** 2 * resonator.r_m_ohm)
    rms = noise_current_a_rthz * r_p * math.sqrt(math.pi * resonator.f_p_hz / (2 * resonator.q))
    return math.sqrt(2) * rms
