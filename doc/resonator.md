# Bench resonator

`benches/resonator.spice` models the two MEMS resonators that set Avelyn's
tones. It is a bench part, not drawn: the oscillator's benches connect it to
the drawn core.

## Model

Butterworth–Van Dyke: a motional branch R_m, L_m, C_m in series, in parallel
with the static C_0, between `P` and `N`. The values follow Tang et al., "A
107 pJ/b TX 260 pJ/b RX Ultra-Low-Power MEMS-based Transceiver with Wake-up in
ISM-bands for IoT Applications", section III.A, equations 1 and 2 with
C_L = 0:

| quantity | expression |
|---|---|
| C_m | kc · C_0 |
| f_s | f_p / √(1 + kc) |
| L_m | 1 / ((2π f_s)² C_m) |
| R_m | 2π f_p L_m / q |

`bvd_resonator P N fp= c0=8p kc=0.05 q=983` computes them by expression;
nothing is fitted.

| subcircuit | tone | f_p | f_s | C_m | L_m | R_m |
|---|---|---|---|---|---|---|
| `resonator_a` | space, data 0 | 914.2 MHz | 892.17 MHz | 0.40 pF | 79.56 nH | 0.465 Ω |
| `resonator_b` | mark, data 1 | 915.8 MHz | 893.73 MHz | 0.40 pF | 79.28 nH | 0.464 Ω |

Parallel resistance at f_p, 1/((2π f_p C_0)² R_m): 1.02 kΩ. An AC sweep of
the subcircuits reads 1.019 kΩ (a) and 1.017 kΩ (b), the peak 10 ppm above
f_p, and the series minimum at 892.16 MHz.

C_0 = 8 pF comes from the specification: the degeneration bank reaches
4.5 pF and the capacitively degenerated pair's loop gain plateau is about
(C_hp/C_drain)², so the drain must see several picofarads.

## Ring-down at the benches' time step

All transient benches integrate with the trapezoidal rule at a maximum step
of 36 ps (`tstep_bench`, 30 points a cycle). `benches/ringdown.spice` lets the
open space-tone resonator ring from an initial condition without a DC part
(its loop L_m–C_m–C_0 rings at f_p with Q = q), at 36 ps, 18 ps and 9 ps;
`benches/ringdown_post.py` fits the envelope's decay and the zero crossings
and extrapolates the frequency to zero step, linear in step²:

| figure | value |
|---|---|
| q_num (36 ps) | 989.99 |
| q_err_pct | 0.71 % (held within 5 %) |
| q_extrap | 983.00 |
| f_sim_mhz (36 ps) | 910.962952 |
| f_err_ppm_bench | −3540.9 ppm |
| f_extrap_mhz | 914.199556 |
| f_err_ppm_extrap | −0.49 ppm |

These are the trapezoidal rule's own errors: with N points a cycle the
frequency becomes f·atan(π/N)/(π/N), −3541 ppm at N = 30.4, and the Q rises
by (2π/N)²/6. The extrapolated frequency keeps −0.36 ppm of h⁴ term and the
damping's −1/(8q²) = −0.13 ppm. So the transient benches read every tone
3.5 ‰ low and the two tones' 1.6 MHz spacing 1.06 % (17 kHz) narrow, and
the resonators' Q 0.7 % high, which moves their ring-up and ring-down times
by as much.

Run it by hand (the deck in a run folder holding a `.spiceinit` with
`set num_threads=1`, the post script from the project root):

    mkdir -p /tmp/ringdown && cd /tmp/ringdown && echo 'set num_threads=1' > .spiceinit
    ngspice -b "$OLDPWD/benches/ringdown.spice"
    cd - && SIGNOFF_DIR=/tmp/ringdown python3 benches/ringdown_post.py

## Waveform library

`benches/wave.py` (numpy only) is shared by the transient post scripts:
`read_wrdata`, `envelope` (parabolic half-cycle peaks about a one-period
running mean, < 1e-4 error at 30 points a cycle), `tone_freq`, `tone_levels`
(windowed single-bin DFT; Blackman–Harris needs ≥ 2.1 µs to read a tone 30 dB
below one 1.6 MHz away within 1 dB), `settle_time` (the specification's ±10 %
of the mean over the last 0.5 µs) and `extrapolate_zero_step`. Import it by
path or with `benches/` first on `sys.path`: the standard library also has a
module named `wave`. Checks: `python3 tests/test_wave.py`.
