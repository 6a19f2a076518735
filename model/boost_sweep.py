import dataclasses
import math

import numpy as np

from model import envelope as env

REFERENCE_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)   # boost reference current, of the design's
WIDTH_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)       # boost device width, of the drawn one
CHARGE_LIMIT_NC = 0.6                            # boost charge an edge, the project's budget


def table_at_current(tables: dict[float, tuple[float, env.NegativeResistance]],
                     current_a: float) -> env.NegativeResistance:
    """|R_neg(A)| at a boost current, linear in current between the simulated ones (hold is 0 A)."""
    ordered = sorted(tables.values(), key=lambda item: item[0])
    currents = np.array([c for c, _ in ordered])
    if not currents[0] <= current_a <= currents[-1]:
        raise ValueError(f"{current_a * 1e6:.1f} uA is outside the simulated "
                         f"{currents[0] * 1e6:.1f}-{currents[-1] * 1e6:.1f} uA")
    top = min(t.amplitude_v[-1] for _, t in ordered)
    grid = np.linspace(max(t.amplitude_v[0] for _, t in ordered), top, 200)
    values = np.array([[t(a) for a in grid] for _, t in ordered])
    r = np.array([np.interp(current_a, currents, values[:, k]) for k in range(grid.size)])
    return env.NegativeResistance(grid, r)


@dataclasses.dataclass
class Point:
    reference_scale: float
    width_scale: float
    current_a: float
    density_scale: float       # current per width, of the design's
    transition_s: float
    charge_c: float


def sweep(edge: env.Edge, boosts: dict[float, tuple[float, env.NegativeResistance]],
          phase: float, t_end_s: float, settle) -> list[Point]:
    """Every reference and width: the mirror copies the reference at the width's ratio.

    boosts maps the reference's scale to (boost current, |R_neg(A)| at it), simulated at the
    drawn width. A point is kept only where its current density lies within the simulated
    scales, since the block runs show the boost devices' behaviour only there.
    """
    design_current = boosts[1.0][0]
    tables = dict(boosts)
    tables[0.0] = (0.0, edge.hold)
    lowest, highest = min(boosts), max(boosts)
    points = []
    for ref in REFERENCE_SCALES:
        for width in WIDTH_SCALES:
            density = ref
            current = width * float(np.interp(ref, sorted(boosts), [boosts[s][0] for s in sorted(boosts)]))
            if not lowest <= density <= highest:
                continue
            try:
                boost = table_at_current(tables, current)
            except ValueError:
                continue
            run = env.transition(dataclasses.replace(edge, boost=boost), phase, t_end_s, settle=settle)
            points.append(Point(ref, width, current, density, run.settle_s, current * run.boost_s))
    if not any(p.reference_scale == 1.0 and p.width_scale == 1.0 for p in points):
        raise ValueError("the design's own point is not in the sweep")
    return points


def optimum(points: list[Point]) -> Point:
    """The fastest settled point within the charge budget; the least charge breaks a tie."""
    fine = [p for p in points if math.isfinite(p.transition_s) and p.charge_c * 1e9 <= CHARGE_LIMIT_NC]
    if not fine:
        raise ValueError("no point of the sweep settles within the charge budget")
    return min(fine, key=lambda p: (round(p.transition_s * 1e9, 1), p.charge_c, p.width_scale))


def figures(points: list[Point], reference_a: float):
    design = next(p for p in points if p.reference_scale == 1.0 and p.width_scale == 1.0)
    best = optimum(points)
    return [
        ("sweep_points", len(points), "{:d}"),
        ("design_boost_ua", design.current_a * 1e6, "{:.1f}"),
        ("design_t_us", design.transition_s * 1e6, "{:.4f}"),
        ("design_q_nc", design.charge_c * 1e9, "{:.4f}"),
        ("opt_boost_ua", best.current_a * 1e6, "{:.1f}"),
        ("opt_iref_b_ua", best.reference_scale * reference_a * 1e6, "{:.2f}"),
        ("opt_width_scale", best.width_scale, "{:.2f}"),
        ("opt_t_us", best.transition_s * 1e6, "{:.4f}"),
        ("opt_q_nc", best.charge_c * 1e9, "{:.4f}"),
    ]
