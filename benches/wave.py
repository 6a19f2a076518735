from __future__ import annotations

from pathlib import Path
from typing import Sequence

import numpy as np

__all__ = [
    "read_wrdata",
    "read_raw",
    "read_params",
    "local_mean",
    "envelope",
    "tone_freq",
    "tone_levels",
    "tone_pair",
    "step_corrected_freq",
    "settle_time",
    "settle_tau",
    "extrapolate_zero_step",
    "worst",
]


def read_wrdata(path: str | Path, names: Sequence[str] | None = None) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` ASCII file into a dict of arrays.

    ``wrdata file v1 v2 ...`` writes one row a time point. By default every
    vector gets its own scale column (``t v1 t v2 ...``); with
    ``set wr_singlescale`` the scale is written once (``t v1 v2 ...``); with
    ``set wr_vecnames`` the first line holds the column names. Both layouts,
    with or without the name line, are recognised from the column count
    (and, for pairs, from the repeated scale columns).

    Args:
        path: the file written by ``wrdata``.
        names: the vector names in the order they were written (keys of the
            result). If None, the names are taken from the ``wr_vecnames``
            header line.

    Returns:
        ``{"time": t, name: values, ...}``; the scale is the first column.

    Raises:
        ValueError: if the column count fits neither layout, a line is cut
            short or garbled, a value is not finite, or the scale does not
            increase.
    """
    path = Path(path)
    with path.open() as fh:
        first = fh.readline().split()
    header: list[str] | None = None
    try:
        float(first[0])
    except (ValueError, IndexError):
        header = first
    data = np.loadtxt(path, skiprows=1 if header is not None else 0, ndmin=2)
    ncol = data.shape[1]
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: fewer than two rows, or a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: the scale column does not increase")

    if names is None:
        if header is None:
            raise ValueError(f"{path}: no names given and no wr_vecnames header")
        # The header repeats the scale name before every vector in pair layout.
        scale = header[0]
        names = [h for h in header[1:] if h != scale]
    names = list(names)
    n = len(names)

    out: dict[str, np.ndarray] = {"time": data[:, 0].copy()}
    pairs = ncol == 2 * n and all(np.array_equal(data[:, 2 * i], data[:, 0]) for i in range(n))
    if pairs:  # t v1 t v2 ...
        for i, name in enumerate(names):
            out[name] = data[:, 2 * i + 1].copy()
    elif ncol == n + 1:  # t v1 v2 ... (wr_singlescale)
        for i, name in enumerate(names):
            out[name] = data[:, i + 1].copy()
    else:
        raise ValueError(f"{path}: {ncol} columns do not fit {n} vectors")
    return out


def local_mean(t: np.ndarray, v: np.ndarray, period: float) -> np.ndarray:
    """Running mean of v over one period centred on each sample.

    Computed from the trapezoidal running integral, so a non-uniform grid is
    handled exactly; near the ends the window is cut to the data and the mean
    is over what remains. A sinusoid of that period averages to zero, a slowly
    drifting offset passes through.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    lo = np.clip(t - 0.5 * period, t[0], t[-1])
    hi = np.clip(t + 0.5 * period, t[0], t[-1])
    span = hi - lo
    return (np.interp(hi, t, integral) - np.interp(lo, t, integral)) / np.where(span > 0, span, 1.0)


def _crossings(t: np.ndarray, x: np.ndarray, rising_only: bool = False) -> np.ndarray:
    """Times where x changes sign, linearly interpolated between samples."""
    s = np.signbit(x)
    if rising_only:
        idx = np.nonzero(s[:-1] & ~s[1:])[0]
    else:
        idx = np.nonzero(s[:-1] != s[1:])[0]
    x0, x1 = x[idx], x[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * x0 / (x0 - x1)


def _debounce(tc: np.ndarray, min_gap: float) -> np.ndarray:
    """Keep the first of every cluster of crossings closer than min_gap."""
    if tc.size == 0:
        return tc
    keep = [tc[0]]
    for tk in tc[1:]:
        if tk - keep[-1] >= min_gap:
            keep.append(tk)
    return np.asarray(keep)


def envelope(t: np.ndarray, v: np.ndarray, f0: float) -> tuple[np.ndarray, np.ndarray]:
    """Amplitude envelope of a near-sinusoidal signal on a non-uniform grid.

    Method: remove the running mean over one period of ``f0`` (so a
    slowly drifting DC offset drops out), cut the rest into half cycles at
    its zero crossings (crossings closer than a third of a half period are
    taken as one, which keeps noise near a crossing from splitting a half
    cycle), take the sample of largest magnitude in each half cycle and fit a
    parabola through it and its two neighbours (exact on a non-uniform grid).
    The parabola's vertex gives the peak's time and amplitude: at 20 points
    a cycle the error is below 1e-3 of the amplitude, where the bare sample
    would be up to 1.2 % low.

    Pass the tone as simulated, not its nominal value: a running mean over a
    window a fraction e shorter or longer than the period keeps e of the
    carrier, so the envelope reads e low (1 % for 906 MHz read at 915 MHz).

    The first and last half period lack a full averaging window and are left
    out. An abrupt offset step disturbs the envelope for about one period.

    Args:
        t: time points, increasing (s).
        v: signal at those points.
        f0: the carrier frequency (Hz), best as measured (tone_freq).

    Returns:
        (t_env, a_env): one point a half cycle, the time and height of the
        interpolated peak of |v - local mean|.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / f0
    x = v - local_mean(t, v, period)
    ax = np.abs(x)

    tc = _debounce(_crossings(t, x), period / 6.0)
    if tc.size < 2:
        return np.empty(0), np.empty(0)

    # Interior local maxima of |x|; the largest one in each half cycle is its peak.
    i = np.arange(1, t.size - 1)
    i = i[(ax[i] >= ax[i - 1]) & (ax[i] >= ax[i + 1]) & (ax[i] > 0)]
    seg = np.searchsorted(tc, t[i])  # half cycle k lies between tc[k-1] and tc[k]
    inside = (seg > 0) & (seg < tc.size)
    i, seg = i[inside], seg[inside]
    if i.size == 0:
        return np.empty(0), np.empty(0)
    order = np.lexsort((ax[i], seg))
    i, seg = i[order], seg[order]
    last = np.r_[seg[1:] != seg[:-1], True]
    i = i[last]

    # Parabola through (i-1, i, i+1) in s = t - t[i]: y = y1 + B s + A s^2.
    d0 = t[i - 1] - t[i]
    d2 = t[i + 1] - t[i]
    y0, y1, y2 = x[i - 1], x[i], x[i + 1]
    g2 = (y2 - y1) / d2
    g0 = (y0 - y1) / d0
    a = (g2 - g0) / (d2 - d0)
    b = g2 - a * d2
    peaked = a * np.sign(y1) < 0  # curvature towards zero: a true extreme
    a_safe = np.where(peaked, a, 1.0)
    s = np.where(peaked, np.clip(-b / (2.0 * a_safe), d0, d2), 0.0)
    y = y1 + b * s + a * s * s
    y = np.where(peaked, y, y1)

    t_env = t[i] + s
    a_env = np.abs(y)
    ok = (t_env >= t[0] + 0.5 * period) & (t_env <= t[-1] - 0.5 * period)
    return t_env[ok], a_env[ok]


def tone_freq(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    """Frequency from the interpolated zero crossings of v in [t0, t1].

    The window's mean is removed to find the period roughly; then the
    running mean over that period is removed and the rising crossings are
    found by linear interpolation (those within half a period of the
    window's ends, where the running mean is cut short, are dropped). Their
    times are fitted by least squares to t_k = t_a + k T, k counted from the
    crossing spacing so that a missed or doubled crossing does not shift the
    count. Rising crossings only, so an offset left over moves every crossing
    alike and leaves T alone. At 20 points a cycle the interpolation error is
    about 1e-4 of a period per crossing and averages out over many cycles:
    a decaying ring-down at the bench step reads trapezoidal integration's
    exact frequency, atan(pi f h)/(pi h), to 0.01 ppm.

    Returns:
        1/T in Hz; NaN if fewer than three rising crossings are in the window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = (t >= t0) & (t <= t1)
    tw, vw = t[m], v[m]
    if tw.size < 4:
        return float("nan")
    tc = _crossings(tw, vw - np.mean(vw), rising_only=True)
    if tc.size < 3:
        return float("nan")
    period0 = float(np.median(np.diff(tc)))
    # Second pass about the running one-period mean: what is left of the mean
    # then scales with the amplitude, so a growing or decaying tone has its
    # crossings moved by a constant time and its period is not biased (about
    # the window's mean, a decaying tone's crossings drift as 1/amplitude).
    tc = _crossings(tw, vw - local_mean(tw, vw, period0), rising_only=True)
    tc = tc[(tc >= tw[0] + 0.5 * period0) & (tc <= tw[-1] - 0.5 * period0)]
    if tc.size < 3:
        return float("nan")
    tc = _debounce(tc, 0.5 * period0)
    k = np.rint((tc - tc[0]) / period0)
    k, first = np.unique(k, return_index=True)
    tc = tc[first]
    if tc.size < 3:
        return float("nan")
    slope = np.polyfit(k, tc, 1)[0]
    return float(1.0 / slope)


def _window(n: int, kind: str) -> np.ndarray:
    """Symmetric window of n points: 'blackmanharris' (4-term) or 'hann'."""
    x = 2.0 * np.pi * np.arange(n) / (n - 1)
    if kind == "blackmanharris":
        return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)
    if kind == "hann":
        return 0.5 - 0.5 * np.cos(x)
    raise ValueError(f"unknown window {kind!r}")


def tone_levels(
    t: np.ndarray,
    v: np.ndarray,
    t0: float,
    t1: float,
    f_list: Sequence[float],
    window: str = "blackmanharris",
) -> np.ndarray:
    """Amplitude of each frequency in f_list over the window [t0, t1].

    v is resampled (linear interpolation) to a uniform grid at the median
    step of the window, its mean removed, weighted by the window and
    correlated with exp(-j 2 pi f t) at each frequency exactly (a single-bin
    DFT, no bin rounding): A = 2 |sum(x w e^-jwt)| / sum(w). A steady tone
    at f reads its amplitude; linear resampling at 20 points a cycle reads
    it about 0.7 % (0.06 dB) low, the same for tones 1.6 MHz apart, so
    ratios are unaffected. A tone that changes inside the window reads its
    window-weighted mean amplitude.

    Resolving the two tones, 1.6 MHz apart: a tone leaks into the other's
    reading at the window's response at 1.6 MHz x L (L the window length).
    4-term Blackman-Harris (default): leakage <= -30 dB for L >= 1.75 us,
    <= -50 dB for L >= 2.12 us, <= -80 dB for L >= 2.41 us. So reading an
    unwanted tone 30 dB below the wanted one to within 1 dB needs
    L >= 2.1 us; use 2.5 us where the bit allows. Hann: <= -30 dB for
    L >= 1.16 us, <= -40 dB for L >= 1.75 us, <= -50 dB only from 2.9 us;
    better for windows shorter than 1.75 us.

    Returns:
        Amplitudes in the units of v, one per entry of f_list.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = (t >= t0) & (t <= t1)
    step = float(np.median(np.diff(t[m])))
    n = int(round((t1 - t0) / step)) + 1
    tu = np.linspace(t0, t1, n)
    w = _window(n, window)
    xu = np.interp(tu, t, v)
    xu = xu - np.sum(xu * w) / np.sum(w)
    xw = xu * w
    ph = tu - t0
    levels = [2.0 * np.abs(np.sum(xw * np.exp(-2j * np.pi * f * ph))) / np.sum(w) for f in f_list]
    return np.asarray(levels)


# Decay constants tried for each tone's envelope in tone_pair (s)
PAIR_TAUS = np.geomspace(40e-9, 3e-6, 17)


def tone_pair(
    t: np.ndarray,
    v: np.ndarray,
    t0: float,
    t1: float,
    f_want: float,
    f_other: float,
) -> tuple[float, float]:
    """Amplitudes of two close tones at t0, from a fit over a short window [t0, t1].

    A window much shorter than 1/|f_want - f_other| cannot separate the tones
    by a DFT, so v is fitted instead, by least squares, to

        c + (W0 + W1 e^(-s/tau_w)) e^(j 2 pi f_want t) + U e^(-s/tau_u) e^(j 2 pi f_other t)

    (s = t - t0, complex W0, W1, U, real parts taken): a wanted tone settling
    exponentially onto its final amplitude, phase drift included, and an
    unwanted tone that rings down. tau_w and tau_u are chosen from PAIR_TAUS
    (tau_u also infinite) by the least residual. v is resampled linearly at
    40 points a cycle first. Over 0.4 us, with the tones 1.6 MHz apart, the
    unwanted tone 30 to 40 dB down reads within about 3 dB; a wanted tone
    whose envelope bends faster than the grid follows leaks into the other.

    Returns:
        (|W0 + W1|, |U|): the wanted and the unwanted tone's amplitude at t0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s lies outside the data")
    n = int(round((t1 - t0) * 40.0 * max(f_want, f_other))) + 1
    tu = np.linspace(t0, t1, n)
    vu = np.interp(tu, t, v)
    s = tu - t0
    cw, sw = np.cos(2 * np.pi * f_want * tu), np.sin(2 * np.pi * f_want * tu)
    co, so = np.cos(2 * np.pi * f_other * tu), np.sin(2 * np.pi * f_other * tu)
    best = (np.inf, None)
    for tau_w in PAIR_TAUS:
        ew = np.exp(-s / tau_w)
        for tau_u in np.append(PAIR_TAUS, np.inf):
            eu = np.exp(-s / tau_u)
            a = np.column_stack([np.ones(n), cw, sw, ew * cw, ew * sw, eu * co, eu * so])
            coef = np.linalg.lstsq(a, vu, rcond=None)[0]
            residual = float(np.sum((a @ coef - vu) ** 2))
            if residual < best[0]:
                best = (residual, coef)
    c = best[1]
    return float(np.hypot(c[1] + c[3], c[2] + c[4])), float(np.hypot(c[5], c[6]))


def step_corrected_freq(f_sim: float, t: np.ndarray, t0: float, t1: float) -> float:
    """A tone measured on the trapezoidal grid t, corrected to zero step.

    Trapezoidal integration turns an oscillation at f into
    atan(pi f h)/(pi h) at step h, a phase lag of (2 pi f h)^3/12 a step; on
    a varying step the lags add up as if every step were
    h_eff = sqrt(sum(h^3)/sum(h)) over t in [t0, t1], and the inverse is
    applied at h_eff. Near 20 points a cycle the correction is about
    +8000 ppm; what the step's variation leaves is common to two tones read
    on the same grid.
    """
    t = np.asarray(t, dtype=float)
    h = np.diff(t[(t >= t0) & (t <= t1)])
    if h.size == 0:
        return float("nan")
    h_eff = float(np.sqrt(np.sum(h ** 3) / np.sum(h)))
    return float(np.tan(np.pi * f_sim * h_eff) / (np.pi * h_eff))


def worst(values: Sequence[float], pick: str) -> float:
    """The largest ('max'), the least ('min') or the largest magnitude ('maxabs') of values.

    NaN when values is empty or any of them is missing (NaN or None), so a
    worst-of figure is never taken over part of its edges.
    """
    x = np.array([np.nan if value is None else value for value in values], dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        return float("nan")
    if pick == "max":
        return float(np.max(x))
    if pick == "min":
        return float(np.min(x))
    if pick == "maxabs":
        return float(np.max(np.abs(x)))
    raise ValueError(f"unknown pick {pick!r}")


def settle_time(
    t_env: np.ndarray,
    a_env: np.ndarray,
    t_edge: float,
    t_end: float,
    band: float = 0.10,
    final_window: float = 0.5e-6,
) -> tuple[float, float]:
    """Transition time after a data edge, per the specification.

    The final amplitude is the mean envelope over the last ``final_window``
    before ``t_end``. The transition runs from ``t_edge`` to the last moment
    the envelope is outside +-band of that final amplitude; that moment is
    interpolated linearly between the last envelope point outside the band
    and the next one inside. An envelope that never leaves the band after
    the edge settles at once (0.0).

    Returns:
        (t_settle_from_edge, a_final); t_settle is NaN when the envelope has
        not settled: it is still outside the band inside the final window,
        or the final window holds no envelope point.
    """
    t_env = np.asarray(t_env, dtype=float)
    a_env = np.asarray(a_env, dtype=float)
    fin = (t_env >= t_end - final_window) & (t_env <= t_end)
    if not np.any(fin):
        return float("nan"), float("nan")
    a_final = float(np.mean(a_env[fin]))
    m = (t_env > t_edge) & (t_env <= t_end)
    te, ae = t_env[m], a_env[m]
    if a_final <= 0 or te.size == 0:
        return float("nan"), a_final
    out = np.abs(ae - a_final) > band * a_final
    if not np.any(out):
        return 0.0, a_final
    k = int(np.nonzero(out)[0][-1])
    if k == te.size - 1 or te[k] >= t_end - final_window:
        return float("nan"), a_final
    level = a_final * (1.0 + band if ae[k] > a_final else 1.0 - band)
    frac = (level - ae[k]) / (ae[k + 1] - ae[k])
    t_cross = te[k] + frac * (te[k + 1] - te[k])
    return float(t_cross - t_edge), a_final


def settle_tau(
    t_env: np.ndarray,
    a_env: np.ndarray,
    t0: float,
    t1: float,
    a_final: float,
    floor: float = 0.02,
) -> float:
    """Time constant of the envelope's approach to a_final between t0 and t1.

    A straight line is fitted to ln|a - a_final| over the points whose
    distance from a_final is above ``floor`` of it, up to the first point
    inside that floor, so that an overshoot decaying and an amplitude still
    growing read alike. NaN when fewer than 20 points qualify or the distance
    does not shrink.
    """
    t_env = np.asarray(t_env, dtype=float)
    a_env = np.asarray(a_env, dtype=float)
    m = (t_env >= t0) & (t_env <= t1)
    te, dev = t_env[m], np.abs(a_env[m] - a_final) / a_final
    inside = np.nonzero(dev <= floor)[0]
    if inside.size:
        te, dev = te[:inside[0]], dev[:inside[0]]
    if te.size < 20:
        return float("nan")
    slope = np.polyfit(te, np.log(dev), 1)[0]
    return float(-1.0 / slope) if slope < 0 else float("nan")


def extrapolate_zero_step(h1: float, f1: float, h2: float, f2: float) -> float:
    """Value at zero time step from two runs, linear in step squared.

    Trapezoidal integration of an oscillation with N points a cycle gives
    f_sim = f atan(pi/N)/(pi/N) = f (1 - (pi/N)^2/3 + ...), an error in h^2:
    f0 = (f1 h2^2 - f2 h1^2) / (h2^2 - h1^2). The h^4 term remains as
    -f (pi f)^4 h1^2 h2^2 / 5: 0.4 ppm for 18 ps and 9 ps at 915 MHz.
    """
    return (f1 * h2 * h2 - f2 * h1 * h1) / (h2 * h2 - h1 * h1)


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """Read an ngspice binary raw file (one real plot) into a dict of arrays.

    The names are as ngspice writes them, lower case (``time``, ``v(outp)``,
    ``i(vdd)``); a node saved as ``v(x)`` is also stored under ``x``.

    Raises:
        ValueError: the header cannot be read, the body does not hold exactly
            the points the header counts (a file cut short, or more than one
            plot), a value is not finite, or the scale does not increase.
        OSError: the file cannot be read.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    flags = None
    in_vars = False
    try:
        for line in header:
            if line.startswith("Flags:"):
                flags = line.split(":", 1)[1].split()
            elif line.startswith("No. Variables:"):
                nvar = int(line.split(":", 1)[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":", 1)[1])
            elif line.startswith("Variables:"):
                in_vars = True
            elif in_vars and line.strip():
                index, name = line.split()[:2]
                if int(index) != len(names):
                    raise ValueError(f"variable {index} out of order")
                names.append(name.lower())
    except (ValueError, IndexError) as err:
        raise ValueError(f"{path}: unreadable header ({err})") from None
    if flags is None or "real" not in flags:
        raise ValueError(f"{path}: only real plots are read here (flags {flags})")
    if nvar is None or npts is None or npts < 2 or len(names) != nvar:
        raise ValueError(f"{path}: unreadable header ({nvar} variables, {npts} points, "
                         f"{len(names)} names)")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise ValueError(f"{path}: the body holds {len(body)} bytes, the header "
                         f"counts {npts} points of {nvar} variables ({8 * nvar * npts} bytes)")
    values = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    if not np.all(np.diff(values[:, 0]) > 0):
        raise ValueError(f"{path}: the scale ({names[0]}) does not increase")
    out: dict[str, np.ndarray] = {}
    for k, name in enumerate(names):
        out[name] = values[:, k].copy()
        if name.startswith("v(") and name.endswith(")"):
            out[name[2:-1]] = out[name]
    return out


def read_params(path: str | Path, required: Sequence[str] = ()) -> dict[str, float]:
    """The `name = value` lines a deck printed into a file; a required name missing is an error."""
    path = Path(path)
    out: dict[str, float] = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition("=")
        if sep:
            out[name.strip()] = float(value)
    missing = [p for p in required if p not in out]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return out
