import json
import os
import sys

import klayout.db as db

# The kit's deck writes these rules as a separation between a metal and its own wide part, which
# overlap, and reports nothing for them. This judges them on one layer, with the kit's values.
RULES_JSON = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
METALS = [("M1", (8, 0), "M1"), ("M2", (10, 0), "Mn"), ("M3", (30, 0), "Mn"),
          ("M4", (50, 0), "Mn"), ("M5", (67, 0), "Mn")]


class CannotJudge(Exception):
    pass


def kit_rules(pdk_root):
    path = os.path.join(pdk_root, RULES_JSON)
    try:
        with open(path) as f:
            rules = json.load(f)["drc_rules"]
        out = []
        for name, layer, key in METALS:
            for suffix in ("e", "f"):
                out.append((f"{name}.{suffix}", layer, rules[f"{key}_{suffix}"],
                            rules[f"{key}_{suffix}_w"], rules[f"{key}_{suffix}_cr"]))
        return out
    except (OSError, KeyError, ValueError) as err:
        raise CannotJudge(f"cannot read the kit's rules from {path}: {err!r}") from None


def longest_run(edge, wide_edges):
    """The longest piece of `edge` that lies on the outline of the wide part, in dbu."""
    return max((piece.length() for piece in (db.Edges([edge]) & wide_edges).merged().each()), default=0)


def violations(region, dbu, space, width, run):
    """Edge pairs of `region` (merged) closer than `space` over more than `run`, with a side
    on a part wider than `width`; all three in um."""
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    min_run = round(run / dbu) + 1
    pairs = region.space_check(round(space / dbu), False, db.Metrics.Projection, None, min_run, None)
    found = []
    for pair in pairs.each():
        if max(longest_run(pair.first, wide_edges), longest_run(pair.second, wide_edges)) >= min_run:
            found.append(pair)
    return found


def check(path, top_name=None, pdk_root=None):
    """[(rule, space, width, run, [edge pairs])] for every rule, and the layout's dbu."""
    if not os.path.isfile(path):
        raise CannotJudge(f"no file {path}")
    layout = db.Layout()
    layout.read(path)
    if top_name:
        if not layout.has_cell(top_name):
            raise CannotJudge(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        top = layout.top_cell()
    results = []
    for rule, (lay, dt), space, width, run in kit_rules(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")):
        region = db.Region(top.begin_shapes_rec(layout.layer(lay, dt))).merged()
        for edge in region.edges().each():
            if edge.dx() != 0 and edge.dy() != 0:
                raise CannotJudge(f"{rule}: an edge that is not Manhattan at "
                                 f"{edge.p1.x * layout.dbu:.3f}, {edge.p1.y * layout.dbu:.3f}; "
                                 "this script judges Manhattan metal only")
        results.append((rule, space, width, run, violations(region, layout.dbu, space, width, run)))
    return results, layout.dbu


def main(argv):
    """0: no violation; 1: a violation; 2: cannot judge."""
    if len(argv) not in (2, 3):
        print("usage: wide_space.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        results, dbu = check(argv[1], argv[2] if len(argv) == 3 else None)
    except CannotJudge as err:
        print(f"wide_space: {err}", file=sys.stderr)
        return 2
    broken = 0
    for rule, space, width, run, found in results:
        centres = sorted((p.bbox().center().y, p.bbox().center().x) for p in found)
        places = ", ".join(f"({x * dbu:g}, {y * dbu:g})" for y, x in centres[:3])
        more = f" and {len(found) - 3} more" if len(found) > 3 else ""
        print(f"wide_space: {rule}: {len(found)} of 'space under {space} um beside a line wider than "
              f"{width} um, over a run of more than {run} um'" + (f" at {places}{more}" if found else ""))
        broken += len(found)
    print(f"wide_space: {argv[1]}: {broken} violation(s) of {len(results)} rules")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
