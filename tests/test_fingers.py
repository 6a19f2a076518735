import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "layout"))
import parallel_fingers as pf  # noqa: E402
from rawfile import run_tests  # noqa: E402


def gathered(text=None):
    lines = (CASES / "fingers.spice").read_text().splitlines(True) if text is None else text
    head, gathered_lines, tail, fingers, units = pf.gather(lines)
    devices = {line.split()[0]: line.split() for line in gathered_lines}
    return head, devices, tail, (fingers, units)


def params(tokens):
    return {k: pf.number(v) for k, _, v in (t.partition("=") for t in tokens[6:]) if k in
            ("m", "ad", "as", "pd", "ps")}


# KNOWN ANSWERS

def test_three_fingers_are_one_device():
    _, devices, _, counts = gathered()
    assert counts == (4, 3) and len(devices) == 4, devices
    d = devices["XD__G__n1"]
    assert d[1:6] == ["D", "G", "n1", "VSS", "sg13_lv_nmos"], d
    p = params(d)
    assert p["m"] == 3, p


def test_flipped_finger_keeps_its_junctions_on_their_nets():
    # D carries 1 + 1 + 0 pm2 of drain over three fingers and n1 carries 0.5 each: a swap of a
    # flipped finger's areas would put 1.5 on D (or 2 on n1)
    p = params(gathered()[1]["XD__G__n1"])
    for key, total in (("ad", 2e-12), ("as", 1.5e-12), ("pd", 8e-6), ("ps", 6e-6)):
        assert abs(p["m"] * p[key] / total - 1) < 1e-5, (key, p)


def test_source_on_vss_and_lone_device_kept():
    d = gathered()[1]["Xn1__S__VSS"]
    assert d[3] == "VSS" and params(d)["m"] == 1, d


def test_parallel_mim_units_are_one_with_their_top_plate_first():
    devices = gathered()[1]
    both, flipped = devices["XCD__n1"], devices["XCn1__D"]
    assert both[1:4] == ["D", "n1", "cap_cmim"] and both[-1] == "m=2", both
    assert flipped[1:3] == ["n1", "D"] and flipped[-1] == "m=1", flipped
    assert both[4:6] == ["w=12.2u", "l=12.2u"], both


def test_other_elements_pass_unchanged():
    head, _, tail, _ = gathered()
    text = "".join(head)
    assert "Cw0 D G 1.5e-16" in text and "cap_cmim" not in text, text
    assert tail and tail[0].startswith(".ends"), tail


def test_file_written_with_its_generator_named():
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "out.spice"
        pf.main(str(CASES / "fingers.spice"), str(out))
        first = out.read_text().splitlines()[0]
    assert "layout/parallel_fingers.py" in first and "4 MOS fingers and 3 MIM units" in first, first


# BROKEN INPUT FAILS

def test_missing_area_fails():
    lines = [".subckt c D G S VSS\n",
             "X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p w=2u l=0.13u\n", ".ends c\n"]
    try:
        pf.gather(lines)
    except ValueError as err:
        assert "ps" in str(err), err
    else:
        raise AssertionError("a finger without ps was gathered")


def test_no_transistor_fails():
    try:
        pf.gather([".subckt c A B\n", "C0 A B 1f\n", ".ends c\n"])
    except ValueError:
        return
    raise AssertionError("a netlist with no MOS was accepted")


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
