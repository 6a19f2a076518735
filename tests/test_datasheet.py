#!/usr/bin/env python3
"""Tests of doc/datasheet.py: worst values, sources, statuses, and inputs it must refuse."""

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc/datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"

# amplitude: 8 samples at each corner, the least at slow_hot (224.5 mV), written as signoff writes them
AMPLITUDE = {"typical": 263.3, "slow_hot": 224.5, "slow_cold": 231.0, "fast_cold": 270.2}
GOOD = HEADER + "".join(
    f'amplitude,{corner} sample {k},{low + 1.5 * k},mV,schematic\n'
    for corner, low in AMPLITUDE.items() for k in range(8)) + (
    "transition,typical,0.329,us,schematic\n"
    "transition,fast_cold,0.829,us,schematic\n"
    "transition,slow_hot,0.61,us,schematic\n"
    'threshold_error,"typical, 3sigma of 8 samples",-9.3855,%,schematic\n'
    'threshold_error,"typical, 3sigma of 8 samples",10.299,%,schematic\n'
    'threshold_offset,"typical, sigma of 8 samples",3.2807,%,schematic\n'
    "driver_alone,typical,99.29,%,schematic\n"
    "driver_alone,slow_hot,96.0,%,schematic\n")

passed = 0
failed = 0


def check(name, condition):
    global passed, failed
    if condition:
        passed += 1
        print(f"pass: {name}")
    else:
        failed += 1
        print(f"FAIL: {name}")


def run(folder, values, *extra):
    path = Path(folder) / "values.csv"
    path.write_text(values)
    out = Path(folder) / "datasheet.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", "test", "--values", str(path),
                             "--out", str(out), *extra], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, out


# ---- WORST VALUE, BOTH ORDERS ----
low_row = {"name": "a", "min": 200}
high_row = {"name": "t", "max": 1.5}
both_row = {"name": "e", "min": -15, "max": 15}
entries = [("typical", "typical", 263.3, ""), ("slow_hot", "slow_hot", 224.5, "")]
check("min row: least value", datasheet.worst(low_row, entries)[0] == "slow_hot")
check("min row, order swapped", datasheet.worst(low_row, entries[::-1])[0] == "slow_hot")
entries = [("typical", "typical", 0.329, ""), ("fast_cold", "fast_cold", 0.829, "")]
check("max row: greatest value", datasheet.worst(high_row, entries)[0] == "fast_cold")
check("max row, order swapped", datasheet.worst(high_row, entries[::-1])[0] == "fast_cold")
entries = [("typical", "a", -9.4, ""), ("slow_hot", "b", 10.3, "")]
check("two limits: nearest to a limit", datasheet.worst(both_row, entries)[2] == 10.3)
check("two limits, order swapped", datasheet.worst(both_row, entries[::-1])[2] == 10.3)
entries = [("typical", "a", -12.0, ""), ("slow_hot", "b", 10.3, "")]
check("two limits: the low side when nearer", datasheet.worst(both_row, entries)[2] == -12.0)
check("past a limit: negative margin", datasheet.margin(low_row, 190.0) == -10.0)

# ---- SOURCES AND STATUS ----
config = datasheet.load_config("signoff/avelyn.toml")
rows = {row["name"]: row for row in config["spec"]}
benches = {bench["name"]: bench for bench in config["bench"]}
check("amplitude from the extraction", datasheet.source(rows["amplitude"], benches, []) == "extraction")
check("driver from the schematic", datasheet.source(rows["driver_alone"], benches, []) == "schematic")
check("phase noise from the model", datasheet.source(rows["phase_noise"], benches, []) == "model")
check("controller bench as logic", datasheet.source(rows["rtl_bench"], benches, []) == "logic simulation")
pending = {"avelyn:spec:threshold_offset"}
check("below a minimum: missed",
      datasheet.status(rows["amplitude"], [("typical", "", 199.0, "")], set()) == "missed")
check("missed and pending",
      datasheet.status(rows["threshold_offset"], [("typical", "", 3.3, "")], pending) == "missed, pending")
check("met row stays met when pending",
      datasheet.status(rows["threshold_offset"], [("typical", "", 0.5, "")], pending) == "met")
check("stretch row with no limit",
      datasheet.status(rows["core_area"], [("typical", "", 1.4e5, "")], set()) == "reported (stretch)")

# ---- A ROW JUDGED ON TWO ROWS' FIGURES, WHAT A ROW COUNTS, THE TRIMS ----
values = {"transition_1us": [("typical", "typical", 0.2556, ""), ("slow_cold", "slow_cold", 0.3541, "")],
          "ook_one": [("typical", "typical", 0.8549, ""), ("fast_cold", "fast_cold", 1.135, "")],
          "logic_power": [("typical", "typical", 67.4, "")]}
line = datasheet.figure_line(rows["transition_1us"], rows, values, benches, set(), "test", "32 MHz")
check("stretch transition missed by an OOK '1' though met for FSK edges",
      line.endswith("| missed (stretch), met for FSK edges (0.3541 µs, slow_cold), "
                    "missed by an OOK '1' (1.135 µs, fast_cold) |"))
check("stretch transition's worst is the OOK '1'", "| 0.8549 | 1.135 (fast_cold) | µs |" in line)
values["ook_one"] = [("typical", "typical", 0.8549, ""), ("fast_cold", "fast_cold", 0.98, "")]
line = datasheet.figure_line(rows["transition_1us"], rows, values, benches, set(), "test", "32 MHz")
check("stretch transition met by both", "| met (stretch), met for FSK edges (0.3541 µs, slow_cold), "
      "met for an OOK '1' (0.98 µs, fast_cold) |" in line)
del values["ook_one"]
line = datasheet.figure_line(rows["transition_1us"], rows, values, benches, set(), "test", "32 MHz")
check("stretch transition without the OOK bench says so", "an OOK '1' not in this run |" in line)
line = datasheet.figure_line(rows["power"], rows, values, benches, set(), "test", "32 MHz")
check("power says that the controller's logic is not counted",
      "the controller's logic (67.4 µW at 32 MHz, its flow's estimate) is not included |" in line)
del values["logic_power"]
line = datasheet.figure_line(rows["power"], rows, values, benches, set(), "test", "32 MHz")
check("power without the flow's figure says so",
      "the controller's logic (its power not in this run, its flow's estimate)" in line)
check("trims from the controller's benches", datasheet.read_trims() == (48, 2))
with tempfile.TemporaryDirectory() as folder:
    (Path(folder) / "benches").mkdir()
    for bench in datasheet.CONTROLLER_BENCHES:
        deck = (ROOT / "benches" / f"{bench}.spice").read_text()
        if bench == "ook":  # limit = 8 = 001000
            deck = deck.replace("ready_c hi hi lo lo lo lo lo hi lo", "ready_c lo lo hi lo lo lo lo hi lo")
        (Path(folder) / "benches" / f"{bench}.spice").write_text(deck)
    datasheet.ROOT = Path(folder)
    try:
        datasheet.read_trims()
        check("benches with different trims fail", False)
    except datasheet.DatasheetError:
        check("benches with different trims fail", True)
    (Path(folder) / "benches/ook.spice").write_text("* ook\n")
    try:
        datasheet.read_trims()
        check("a bench without the bridge fails", False)
    except datasheet.DatasheetError:
        check("a bench without the bridge fails", True)
    datasheet.ROOT = ROOT

# ---- WHOLE DOCUMENT ----
with tempfile.TemporaryDirectory() as folder:
    code, out = run(folder, GOOD)
    text = out.read_text() if out.exists() else ""
    png = Path(folder) / "datasheet_amplitude.png"
    check("good values: exit 0", code == 0)
    check("says what generated it", text.startswith("<!-- Generated by doc/datasheet.py"))
    check("amplitude worst at slow_hot", "| 224.5 (slow_hot) | mV | extraction, test | met |" in text)
    check("amplitude typical is the least sample", "| ≥ 200 | 263.3 |" in text)
    check("transition worst at fast_cold", "| 0.829 (fast_cold) | µs |" in text)
    check("two-limit row shows its range", "| −9.386 to 10.3 |" in text)
    check("rows absent from the run are marked", "not in this run" in text)
    check("amplitude plot is a small PNG",
          png.exists() and png.read_bytes()[:4] == b"\x89PNG" and png.stat().st_size < 100_000)
    check("enable plot not drawn without values", not (Path(folder) / "datasheet_enable.png").exists())
    check("the trims of every figure", "- Every figure is taken with blank = 2 (RDY_EN 3 clocks after ARM) "
          "and, in the benches that run the controller, limit = 48 (1.5 µs)." in text)

    model = Path(folder) / "model.txt"
    model.write_text("note: test figures\nt_transition_us = 0.41\npn_1mhz_dbc = -131.2\n")
    code, out = run(folder, GOOD, "--model", str(model))
    check("model figures listed", code == 0 and "| pn_1mhz_dbc | −131.2 | model, test |" in out.read_text())
    model.write_text("t_transition_us = fast\n")
    check("garbled model line fails", run(folder, GOOD, "--model", str(model))[0] != 0)

    # ---- REFUSED INPUTS ----
    bad = {
        "header changed": GOOD.replace("row,where", "row,corner", 1),
        "value not a number": GOOD.replace("0.829", "n/a"),
        "value not finite": GOOD.replace("0.829", "nan"),
        "unknown row": GOOD + "made_up_row,typical,1.0,,schematic\n",
        "unknown corner": GOOD + "transition,nokit_corner,0.5,us,schematic\n",
        "unit mismatch": GOOD.replace("0.829,us", "0.829,ns"),
        "missing field": GOOD + "transition,typical,0.5\n",
        "header only": HEADER,
    }
    for name, values in bad.items():
        check(f"{name}: fails", run(folder, values)[0] != 0)
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", "test", "--values",
                             str(Path(folder) / "absent.csv"), "--out", str(Path(folder) / "x.md")],
                            cwd=ROOT, capture_output=True, text=True)
    check("missing values.csv fails", result.returncode != 0)

# ---- THE RUN FOLDER'S OWN FILES: TONES, M, BLOCK CURRENTS, CURVES, ENVELOPES ----
BLOCK_LOG = "tranbench: blockpower operating point 1 of 1: latch reset\n" + "".join(
    f"i_{block}_{state}_ua = {(1.5 if state == 'hold' else 0.25) + k}\n"
    for k, (block, _) in enumerate(datasheet.BLOCKS)
    for state in ("hold", "idle")) + "i_total_hold_ua = 99.5\n"
CURVES = "".join(
    f"# code {code}, branch {branch}, {bias} bias: largest -8.00 dB\n"
    "# frequency (Hz)   loop gain (dB)   phase (deg)\n"
    "        1000     -20.00       10.0\n   1e+08      -9.00      -80.0\n"
    for code in (0, 17, 31) for branch in "AB" for bias in ("hold", "boost"))
with tempfile.TemporaryDirectory() as folder:
    base = Path(folder)
    for sub, name, text in (
            ("model/typical", "command.log", "tranbench: model_seed operating point 1 of 1\n"
             "m_hold = 1.62\nm_boost = 5.38\n"),
            ("model/typical", "transistor_envelope.txt", "# header\n-10.0 60.0\n0.0 61.0\n500.0 270.0\n"),
            ("model/typical", "model_envelope.txt", "# header\n0.0 61.0 60.0\n500.0 271.0 268.0\n"),
            ("stability/typical", "curves.txt", CURVES),
            ("blockpower/typical", "command.log", BLOCK_LOG),
            ("pattern/typical", "command.log", "pull_a_ppm = -1655\npull_b_ppm = -1654\n")):
        (base / sub).mkdir(parents=True, exist_ok=True)
        (base / sub / name).write_text(text)
    tones = GOOD + "tone_a,typical,912.6881,MHz,extracted\ntone_b,typical,914.2903,MHz,extracted\n"
    code, out = run(folder, tones)
    text = out.read_text() if out.exists() else ""
    check("run folder files: exit 0", code == 0)
    check("tones with four decimals, the pattern's offsets beside them",
          "| typical | 912.6881 | 914.2903 | -1655 | -1654 |" in text)
    check("tones not among the stretch goals", "Space tone (data 0)" not in text)
    check("M from the model's printout, its other lines skipped", "| typical | 20 | 1.62 | 5.38 |" in text)
    check("block current at hold and disabled", "| comparator | 6.50 | 5.25 |" in text)
    for png in ("datasheet_loop_gain.png", "datasheet_edge.png"):
        path = base / png
        check(f"{png} drawn, small", path.exists() and path.read_bytes()[:4] == b"\x89PNG"
              and path.stat().st_size < 150_000)
    (base / "blockpower/typical/command.log").write_text(BLOCK_LOG.replace("i_comp5t_idle_ua", "i_comp5t_off"))
    check("a block figure missing fails", run(folder, tones)[0] != 0)
    (base / "blockpower/typical/command.log").write_text(BLOCK_LOG.replace("i_comp5t_idle_ua = 5.25", "i_comp5t_idle_ua = n/a"))
    check("a block figure not a number fails", run(folder, tones)[0] != 0)
    (base / "blockpower/typical/command.log").write_text(BLOCK_LOG)
    (base / "stability/typical/curves.txt").write_text(CURVES + "1e3 -20\n")
    check("a garbled curve line fails", run(folder, tones)[0] != 0)
    (base / "stability/typical/curves.txt").write_text(CURVES)
    (base / "model/typical/model_envelope.txt").write_text("# no points\n")
    check("an envelope with no points fails", run(folder, tones)[0] != 0)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
