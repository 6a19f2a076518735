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

Every transient bench integrates with the trapezoidal rule at a maximum step of 55 ps
(`tstep_bench`, about 20 points a cycle). `benches/ringdown.spice` lets the open space-tone
resonator ring from an initial condition without a DC part (its loop L_m–C_m–C_0 rings at f_p
with Q = q), at 55 ps for 2 µs and at the half and quarter step for 1 µs each.
`benches/ringdown_post.py` fits the envelope's decay and the zero crossings, and extrapolates
the frequency to zero step, linear in step². Figures of `signoff sim signoff/avelyn.toml ringdown
--corner typical` (2026-12-20):

| figure | value |
|---|---|
| q_num (55 ps) | 999.27 |
| q_err_pct | 1.655 % |
| q_extrap | 983.00 |
| f_sim_mhz (55 ps) | 906.707993 |
| f_err_ppm_bench | −8195.1 ppm |
| f_extrap_mhz | 914.198113 |
| f_err_ppm_extrap | −2.064 ppm |

These are the trapezoidal rule's own errors. With N points a cycle the Q rises by
(2π/N)²/6, 1.66 % at N = 19.9, as measured, and the frequency becomes f·atan(π/N)/(π/N),
−8195.0 ppm at 55 ps, within 0.1 ppm of the measured figure. Because the
error grows as f², the transient benches read every tone 0.82 % low and the two tones'
1.6 MHz spacing about 2.5 % (39 kHz) narrow, and the resonators' Q 1.7 % high, which moves
their ring-up and ring-down times by as much. The post scripts therefore measure each tone as
simulated and identify it against the pair, never against 914.2 or 915.8 MHz.

Run it alone with `signoff sim signoff/avelyn.toml ringdown --corner typical --out build/NAME`.

## Waveform library

`benches/wave.py` (numpy only) is shared by the post scripts:

| function | what it gives |
|---|---|
| `read_raw`, `read_wrdata` | ngspice's binary raw and `wrdata` files; a file cut short, garbled or holding a value that is not finite raises |
| `envelope` | parabolic half-cycle peaks about a one-period running mean, within 1e-3 at 20 points a cycle when given the tone as simulated |
| `tone_freq` | frequency from a least-squares fit of interpolated rising zero crossings |
| `step_corrected_freq` | a tone taken back to zero step through the trapezoidal rule's warping at the grid's effective step |
| `tone_levels` | windowed single-bin DFT; Blackman–Harris needs ≥ 2.1 µs to read a tone 30 dB below one 1.6 MHz away within 1 dB |
| `tone_pair` | both tones at the start of a short window, by a fit with a settling wanted tone and a decaying unwanted one; within about 3 dB at 30–40 dB down over 0.4 µs |
| `settle_time` | the transition time: ±10 % of the mean envelope over the last 0.5 µs |
| `extrapolate_zero_step` | a figure at zero step from two steps, linear in step² |
| `worst` | the largest or least of per-edge figures, missing when any edge's is |

Import it by path or with `benches/` first on `sys.path`, as the standard library also has a
module named `wave`. `make test-wave` runs its tests and those of the post scripts.
