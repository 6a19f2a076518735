import contextlib
import io
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402
import wide_space as ws  # noqa: E402
from rawfile import run_tests  # noqa: E402

M1, M2, M3, M5 = (8, 0), (10, 0), (30, 0), (67, 0)
FOLDER = tempfile.TemporaryDirectory(prefix="wide_space_")


def draw(shapes, child=None):
    """shapes: [(layer, x1, y1, x2, y2)] in um, or (layer, [(x, y), ...]) for a polygon; child:
    shapes of a cell placed at each of its offsets [(dx, dy)]. Returns the GDS's path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def put(cell, shape):
        layer = layout.layer(*shape[0])
        if isinstance(shape[1], list):
            cell.shapes(layer).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape[1]]))
        else:
            cell.shapes(layer).insert(db.DBox(*shape[1:]))

    for shape in shapes:
        put(top, shape)
    if child:
        cell = layout.create_cell("unit")
        for shape in child[0]:
            put(cell, shape)
        for dx, dy in child[1]:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    path = os.path.join(FOLDER.name, f"case{len(os.listdir(FOLDER.name))}.gds")
    layout.write(path)
    return path


def counts(path, top="top"):
    results, _ = ws.check(path, top)
    return {rule: len(found) for rule, _, _, _, found in results}


def only(path, rule):
    found = counts(path)
    others = {k: v for k, v in found.items() if k != rule and v}
    assert not others, others
    return found[rule]


# KNOWN ANSWERS: the shapes that the core's rows draw

def test_two_tracks_of_059_at_022_is_one_violation():
    # a row 2 um wide with two nets: 0.59 um tracks 0.22 apart, 6 um long
    path = draw([(M3, 0, 0.3, 6, 0.89), (M3, 0, 1.11, 6, 1.7)])
    assert only(path, "M3.e") == 1


def test_two_tracks_of_058_at_024_pass():
    path = draw([(M3, 0, 0.3, 6, 0.88), (M3, 0, 1.12, 6, 1.7)])
    assert only(path, "M3.e") == 0


def test_narrow_tracks_at_022_pass():
    # 0.39 um is not wider than 0.39 um
    path = draw([(M3, 0, 0, 6, 0.39), (M3, 0, 0.61, 6, 1.0)])
    assert only(path, "M3.e") == 0


def test_wide_beside_narrow_is_a_violation_in_both_orders():
    wide_below = draw([(M3, 0, 0, 6, 0.6), (M3, 0, 0.82, 6, 1.02)])
    wide_above = draw([(M3, 0, 0, 6, 0.2), (M3, 0, 0.42, 6, 1.02)])
    assert only(wide_below, "M3.e") == 1
    assert only(wide_above, "M3.e") == 1


def test_run_of_exactly_one_um_passes_and_a_longer_one_fails():
    at_one = draw([(M3, 0, 0, 3, 0.6), (M3, 2, 0.82, 5, 1.42)])
    longer = draw([(M3, 0, 0, 3, 0.6), (M3, 1.99, 0.82, 5, 1.42)])
    assert only(at_one, "M3.e") == 0
    assert only(longer, "M3.e") == 1


def test_a_short_wide_tab_on_a_narrow_line_counts_its_own_run_only():
    # a 0.2 um line with a 0.6 um tab; the tab faces the other line at 0.22 um
    def line_with_tab(tab):
        return draw([(M3, 0, 0, 8, 0.2), (M3, 3, 0, 3 + tab, 0.6), (M3, 0, 0.82, 8, 1.02)])
    assert only(line_with_tab(0.8), "M3.e") == 0
    assert only(line_with_tab(1.2), "M3.e") == 1


def test_a_notch_inside_one_polygon_is_a_violation():
    # two wide arms joined at their foot, 0.22 um apart over 3 um
    u_shape = [(0, 0), (1.42, 0), (1.42, 3.6), (0.82, 3.6), (0.82, 0.6), (0.6, 0.6), (0.6, 3.6), (0, 3.6)]
    path = draw([(M3, u_shape)])
    assert only(path, "M3.e") == 1


def test_metal1_rule_has_its_own_values():
    # M1.e: 0.22 um beside a line wider than 0.3 um
    assert only(draw([(M1, 0, 0, 6, 0.31), (M1, 0, 0.52, 6, 0.83)]), "M1.e") == 1
    assert only(draw([(M1, 0, 0, 6, 0.31), (M1, 0, 0.53, 6, 0.84)]), "M1.e") == 0


def test_a_plate_wider_than_10_um_needs_06():
    # a TopMetal-like plate on Metal5 beside a tab line: Mn.f over a run of more than 10 um
    near = draw([(M5, 0, 0, 12, 10.5), (M5, 0, 11.0, 12, 11.6)])
    far = draw([(M5, 0, 0, 12, 10.5), (M5, 0, 11.1, 12, 11.7)])
    assert only(near, "M5.f") == 1
    assert only(far, "M5.f") == 0


def test_shapes_in_placed_cells_are_judged_at_the_top():
    path = draw([], child=([(M3, 0, 0, 6, 0.6)], [(0, 0), (0, 0.82)]))
    assert only(path, "M3.e") == 1


def test_different_metals_do_not_face_each_other():
    path = draw([(M2, 0, 0, 6, 0.6), (M3, 0, 0.82, 6, 1.42)])
    assert sum(counts(path).values()) == 0


def test_the_kit_values_are_read():
    rules = {rule: (space, width, run) for rule, _, space, width, run in ws.kit_rules(os.environ.get("PDK_ROOT", "/opt/pdk"))}
    assert rules["M3.e"] == (0.24, 0.39, 1.0), rules["M3.e"]
    assert rules["M1.e"] == (0.22, 0.3, 1.0), rules["M1.e"]
    assert sorted(rules) == sorted(f"M{n}.{s}" for n in range(1, 6) for s in "ef"), sorted(rules)


# WHERE IT CANNOT JUDGE

def expect_refusal(call, text):
    try:
        call()
    except ws.CannotJudge as err:
        assert text in str(err), err
        return
    raise AssertionError(f"no refusal ({text})")


def test_a_45_degree_edge_is_refused():
    path = draw([(M3, [(0, 0), (2, 0), (3, 1), (0, 1)])])
    expect_refusal(lambda: ws.check(path, "top"), "not Manhattan")


def test_no_such_cell_is_refused():
    path = draw([(M3, 0, 0, 1, 1)])
    expect_refusal(lambda: ws.check(path, "avelyn_core"), "no cell avelyn_core")


def test_no_kit_rule_file_is_refused():
    path = draw([(M3, 0, 0, 1, 1)])
    expect_refusal(lambda: ws.check(path, "top", pdk_root="/nonexistent/nokit"), "cannot read the kit's rules")


def test_the_command_exits_1_on_a_violation_0_on_none_and_2_where_it_cannot_judge():
    bad = draw([(M3, 0, 0.3, 6, 0.89), (M3, 0, 1.11, 6, 1.7)])
    good = draw([(M3, 0, 0.3, 6, 0.88), (M3, 0, 1.12, 6, 1.7)])
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        assert ws.main(["wide_space.py", bad, "top"]) == 1
        assert ws.main(["wide_space.py", good, "top"]) == 0
        assert ws.main(["wide_space.py", bad + ".missing"]) == 2
        assert ws.main(["wide_space.py", good, "nocell"]) == 2
        assert ws.main(["wide_space.py"]) == 2
    assert "M3.e: 1 of" in out.getvalue() and "0 violation(s) of 10 rules" in out.getvalue(), out.getvalue()
    assert "no file" in err.getvalue() and "no cell nocell" in err.getvalue(), err.getvalue()


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
