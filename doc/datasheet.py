#!/usr/bin/env python3
"""Avelyn's datasheet (doc/datasheet.md and its plots) from a sign-off run's spec/values.csv and its bench folders."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/avelyn.toml"
VALUES = "build/signoff/avelyn/spec/values.csv"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]

# plots: file name, title, unit label, rows drawn (row, legend)
PLOTS = [
    ("datasheet_amplitude.png", "Settled hold amplitude, smaller tone", "mV",
     [("amplitude", "each mismatch sample"), ("amplitude_3sigma", "mean - 3 sigma")]),
    ("datasheet_transition.png", "Data edge to the settled new tone", "us",
     [("transition", "worst edge, pattern"), ("transition_mismatch", "each mismatch sample")]),
    ("datasheet_enable.png", "Enable to the settled amplitude", "us",
     [("enable", "pattern"), ("enable_mismatch", "each mismatch sample")]),
]

LOGIC_BENCHES = {"flow": "logic flow", "rtl": "logic simulation"}
# rows shown in tables of their own rather than among the stretch goals
OWN_TABLES = {"tone_a", "tone_b", "supply_hold"}
# the block-current bench's supplies (benches/blockpower_post.py), in the datasheet's words
BLOCKS = [("branch_a", "branch A, selected: tails, pair, switches and load"),
          ("branch_b", "branch B, not selected"), ("bias_ref", "bias reference"),
          ("gate_drv", "select and boost gate driver"), ("amp_det", "amplitude detector"),
          ("comp5t", "comparator"), ("drv_inv", "output driver"),
          ("references", "bench references IREF_H, IREF_B, IREF_D")]
# a row whose limit the specification also sets on another row's figure: the other row, and the
# words for what each row's figure covers
ALSO_JUDGED = {"transition_1us": ("ook_one", "FSK edges", "an OOK '1'")}
# what a row counts, beyond its words in the limits file; {logic} is the logic_power row's figure
COUNTED = {"power": "VDD times the supply current of the analog circuit, the bench reference branches "
                    "included; the controller's logic ({logic}, its flow's estimate) is not included"}
# the benches that run the controller, with its trims on their bridge's inputs
CONTROLLER_BENCHES = ("pattern", "ook", "prbs")
CURVE_CODES = (0, 17, 31)
UNITS = {"us": "µs", "um2": "µm²", "uW": "µW", "nW": "nW", "deg": "°"}


class DatasheetError(Exception):
    pass


# ---- INPUTS ----

def load_config(path, seen=None):
    """The configuration and its includes: corners, rows (with the file each came from), benches."""
    seen = seen or set()
    path = (ROOT / path).resolve()
    if path in seen:
        raise DatasheetError(f"{path} is included twice")
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        sub = load_config(name, seen)
        for key in merged:
            merged[key] += sub[key]
    for key in merged:
        for entry in data.get(key, []):
            merged[key].append(dict(entry, _file=path.name))
    return merged


def read_values(path, corners, rows):
    """values.csv as {row: [(corner, where, value, netlist)]}; anything unexpected is an error."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not table or table[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(CSV_HEADER)}")
    values = {}
    for line_number, line in enumerate(table[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(line)} fields, not {len(CSV_HEADER)}")
        row, where, text, unit, netlist = line
        # "typical", "typical sample 3" or "typical, 3sigma of 8 samples"
        corner = re.split(r"[ ,]", where.strip())[0]
        if row not in rows:
            raise DatasheetError(f"{path}:{line_number}: row '{row}' is not in the configuration")
        if row in rows and rows[row].get("figure", "").endswith(".area_um2"):
            corner = "typical"  # a drawn cell's area: one value, no corner
        if corner not in corners:
            raise DatasheetError(f"{path}:{line_number}: '{where}' names no corner of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value '{text}' is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value '{text}' is not finite")
        expected = rows[row].get("unit", "")
        if unit != expected:
            raise DatasheetError(f"{path}:{line_number}: unit '{unit}' of {row}, configured '{expected}'")
        values.setdefault(row, []).append((corner, where, value, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_model(path):
    """The model's printout: 'name = number' lines (notes and blank lines skipped)."""
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    for line_number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith(("note:", "#")):
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: not a 'name = number' line: {line}")
        figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def read_printout(path, names):
    """A bench's 'name = number' lines (its other lines skipped); each of names must be there."""
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    for line in lines:
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: not a number: {line.strip()}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_curves(path):
    """The stability bench's curves.txt: {(code, branch, bias): (frequency, gain_db)}."""
    curves, key = {}, None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    for line in lines:
        head = re.match(r"# code (\d+), branch ([AB]), (hold|boost) bias", line)
        if head:
            key = (int(head.group(1)), head.group(2), head.group(3))
            curves[key] = ([], [])
        elif line.startswith("#") or not line.strip():
            continue
        else:
            cells = line.split()
            if key is None or len(cells) != 3:
                raise DatasheetError(f"{path}: not a curve line: {line}")
            curves[key][0].append(float(cells[0]))
            curves[key][1].append(float(cells[1]))
    return curves


def read_envelope(path):
    """Columns of a model bench envelope file (time from the data edge in ns first)."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    for line in lines:
        if line.startswith("#") or not line.strip():
            continue
        try:
            rows.append([float(cell) for cell in line.split()])
        except ValueError:
            raise DatasheetError(f"{path}: not a number line: {line}")
    if not rows:
        raise DatasheetError(f"{path}: no points")
    return [list(column) for column in zip(*rows)]


def read_pending(path):
    try:
        lines = (ROOT / path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def read_pins():
    """The IP's pins from the README's pin table and the controller's port table."""
    def table(path, heading, columns):
        text = (ROOT / path).read_text()
        section = re.search(rf"^## {heading}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
        rows = []
        for line in (section.group(1) if section else "").splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == columns and cells[0].startswith("`"):
                rows.append(tuple(cells))
        return rows

    analog = table("README.md", "Pins", 2)
    logic = table("doc/boost_ctrl.md", "Ports", 3)
    if not analog or not logic:
        raise DatasheetError("no pins read from README.md (Pins) or doc/boost_ctrl.md (Ports)")
    return analog, logic


def read_conditions():
    """Bench references and code from benches/supply.spice, clock period from flow/constraint.sdc."""
    supply = (ROOT / "benches/supply.spice").read_text()
    references = re.findall(r"^(IREF\w)\s+\S+\s+(\S+)\s+([0-9.]+)u\s*$", supply, re.M)
    code = re.search(r"^\.param code=(\d+)", supply, re.M)
    sdc = (ROOT / "flow/constraint.sdc").read_text()
    period = re.search(r"^set clk_period ([0-9.]+)", sdc, re.M)
    if len(references) != 3 or not code or not period:
        raise DatasheetError("references, code or clock period not found in benches/supply.spice "
                             "or flow/constraint.sdc")
    return references, int(code.group(1)), float(period.group(1))


def read_trims():
    """limit and blank of the benches that run the controller, from the bits on their bridge."""
    trims = set()
    for bench in CONTROLLER_BENCHES:
        deck = (ROOT / "benches" / f"{bench}.spice").read_text()
        # d_in after ready: limit[5:0], blank[2:0], mode, ook_tone
        match = re.search(r"^AADC \[(?:\w+ ){5}((?:(?:hi|lo) ?){11})\]", deck, re.M)
        if not match:
            raise DatasheetError(f"benches/{bench}.spice: no controller bridge with its trims")
        bits = "".join("1" if pin == "hi" else "0" for pin in match.group(1).split())
        trims.add((int(bits[:6], 2) or 64, int(bits[6:9], 2)))
    if len(trims) != 1:
        raise DatasheetError(f"the benches {', '.join(CONTROLLER_BENCHES)} set different trims "
                             f"(limit, blank): {sorted(trims)}")
    return trims.pop()


# ---- FIGURES ----

def source(row, benches, entries):
    """model, schematic, extraction, or the logic's flow or simulation."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if bench not in benches:
        return "extraction"  # CELL.area_um2 of a drawn cell
    cells = benches[bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if "avelyn_core" in cells or any(entry[3] == "extracted" for entry in entries):
        return "extraction"
    return "schematic"


def margin(row, value):
    """Distance to the nearest limit, negative when missed; None without a limit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def worst(row, entries):
    """The entry nearest to (or furthest past) a limit; None for a row with no limit."""
    if not entries or ("min" not in row and "max" not in row):
        return None
    return min(entries, key=lambda entry: margin(row, entry[2]))


def number(value):
    return f"{value:.4g}".replace("-", "−")


def shown(row, entries):
    """Typical cell: the worst value, or the range of a row with two limits or none."""
    if not entries:
        return "—"
    low = min(entry[2] for entry in entries)
    high = max(entry[2] for entry in entries)
    if low == high:
        return number(low)
    if ("min" in row) != ("max" in row):
        return number(worst(row, entries)[2])
    return f"{number(low)} to {number(high)}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts) if parts else "reported"


def status(row, entries, pending):
    if not entries:
        return "not in this run"
    limited = "min" in row or "max" in row
    met = all(margin(row, entry[2]) >= 0 for entry in entries) if limited else None
    text = "reported" if met is None else "met" if met else "missed"
    if row.get("stretch"):
        text += " (stretch)"
    if met is False and f"avelyn:spec:{row['name']}" in pending:
        text += ", pending"
    return text


def judged_apart(row, parts):
    """Each part of a row judged on two rows' figures: 'met for X (0.35 µs, slow_cold)'."""
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    words = []
    for label, entries in parts:
        pick = worst(row, entries)
        if pick is None:
            words.append(f"{label} not in this run")
        elif margin(row, pick[2]) >= 0:
            words.append(f"met for {label} ({number(pick[2])} {unit}, {pick[0]})")
        else:
            words.append(f"missed by {label} ({number(pick[2])} {unit}, {pick[0]})")
    return ", ".join(words)


def about(row, rows, values, clock):
    """The row's words, and what its figure counts where COUNTED says."""
    text = row.get("about", row["name"])
    if row["name"] not in COUNTED:
        return text
    power = [entry[2] for entry in values.get("logic_power", []) if entry[0] == "typical"]
    unit = UNITS.get(rows["logic_power"].get("unit", ""), "")
    logic = f"{number(power[0])} {unit} at {clock}" if power else "its power not in this run"
    return f"{text}, {COUNTED[row['name']].format(logic=logic)}"


def figure_line(row, rows, values, benches, pending, run, clock):
    entries = values.get(row["name"], [])
    text = about(row, rows, values, clock)
    state = None
    if row["name"] in ALSO_JUDGED:
        other, label, other_label = ALSO_JUDGED[row["name"]]
        parts = [(label, entries), (other_label, values.get(other, []))]
        text += f" (for {label} and {other_label})"
        entries = entries + values.get(other, [])
        state = f"{status(row, entries, pending)}, {judged_apart(row, parts)}"
    typical = [entry for entry in entries if entry[0] == "typical"]
    pick = worst(row, entries)
    worst_cell = "—"
    if pick is not None and len({entry[0] for entry in entries}) > 1:
        worst_cell = f"{number(pick[2])} ({pick[0]})"
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    origin = f"{source(row, benches, entries)}, {run}" if entries else source(row, benches, entries)
    return (f"| {text} | {limit_text(row)} | {shown(row, typical)} | "
            f"{worst_cell} | {unit} | {origin} | {state or status(row, entries, pending)} |")


# ---- PLOTS ----

def plot(path, title, unit, series, corner_names, values, rows):
    """Values of each row over the corners (samples side by side); False when none are in the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawn = [(name, label) for name, label in series if values.get(name)]
    if path.exists():
        path.unlink()
    if not drawn:
        return False
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    markers = ["o", "s", "^", "D"]
    for index, (name, label) in enumerate(drawn):
        offset = (index - (len(drawn) - 1) / 2) * 0.15
        for position, corner in enumerate(corner_names):
            points = [entry[2] for entry in values[name] if entry[0] == corner]
            spread = [offset + 0.03 * (k - (len(points) - 1) / 2) for k in range(len(points))]
            axes.plot([position + s for s in spread], points, markers[index % len(markers)],
                      color=f"C{index}", markersize=4, label=label if position == 0 else None)
    limits = {(key, rows[name][key]) for name, _ in drawn for key in ("min", "max") if key in rows[name]}
    for key, value in sorted(limits):
        axes.axhline(value, color="0.4", linestyle="--" if key == "min" else ":", linewidth=1,
                     label=f"limit ({'minimum' if key == 'min' else 'maximum'})")
    axes.set_xticks(range(len(corner_names)), corner_names)
    axes.set_ylabel(UNITS.get(unit, unit))
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, axis="y", linewidth=0.5, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def plot_loop_gain(path, curves, corner):
    """Loop gain against frequency at CURVE_CODES, each branch, hold and boost bias."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100, sharey=True)
    for axis, branch in zip(axes, "AB"):
        for index, code in enumerate(CURVE_CODES):
            for bias, style in (("hold", "-"), ("boost", "--")):
                if (code, branch, bias) in curves:
                    frequency, gain = curves[(code, branch, bias)]
                    axis.semilogx(frequency, gain, style, color=f"C{index}", linewidth=1,
                                  label=f"code {code}, {bias}")
        axis.axhline(-6, color="0.4", linestyle=":", linewidth=1, label="limit")
        axis.set_title(f"branch {branch}, {corner}", fontsize=10)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, linewidth=0.5, alpha=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_edges(path, edges):
    """An A-to-B edge's OUTP - OUTN envelope at each corner: transistors and model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 2
    rows = (len(edges) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(7.0, 2.4 * rows), dpi=100, squeeze=False)
    for axis, (corner, (transistors, model)) in zip(axes.flat, edges.items()):
        axis.plot(transistors[0], transistors[1], linewidth=1, label="transistors")
        axis.plot(model[0], model[2], "--", linewidth=1, label="model")
        axis.set_xlim(-100, 1500)
        axis.set_title(corner, fontsize=10)
        axis.grid(True, linewidth=0.5, alpha=0.5)
    for axis in axes.flat[len(edges):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("time from the data edge (ns)")
    for axis in axes[:, 0]:
        axis.set_ylabel("OUTP - OUTN (mV)")
    axes.flat[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---- DOCUMENT ----

def write(args):
    config = load_config(args.config)
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows = {row["name"]: row for row in config["spec"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    values = read_values(args.values, corners, rows)
    spec_dir = Path(args.values).parent
    # the model's printout: the file named, or the run's own at the typical corner
    model_log = spec_dir / "model" / "typical" / "command.log"
    model = read_model(args.model) if args.model else \
        read_printout(model_log, ()) if model_log.exists() else {}
    pending = read_pending("signoff/pending")
    analog_pins, logic_pins = read_pins()
    references, code, period = read_conditions()
    limit, blank = read_trims()

    out = Path(args.out)
    generator = Path(__file__).resolve().relative_to(ROOT)
    lines = [
        f"<!-- Generated by {generator} from {args.values} (run {args.run}) and {args.config}. "
        f"Do not edit: rerun make datasheet RUN={args.run}. -->",
        "",
        "# Avelyn datasheet",
        "",
        "Avelyn is a dual-resonator FSK/OOK carrier oscillator for a 915 MHz ISM sensor-node radio "
        "on IHP SG13G2 (1.2 V `sg13_lv` devices). Two bench MEMS resonators, A for the space tone "
        "(data 0) and B for the mark tone (data 1), each have their own cross-coupled NMOS pair, and "
        "a select switch brings the chosen branch to OUTP/OUTN, into the amplitude detector and the "
        "driver inverter. At every data edge or enable the new branch's tail current is boosted "
        "until the detector's READY ends the boost, and the branch then runs at its hold current. "
        "A small controller (`boost_ctrl`, 32 MHz) sequences the selects, the boost and the "
        "detector's blanking.",
        "",
        f"Every figure below comes from run {args.run}. The column \"from\" says what was "
        "simulated: extraction (the whole circuit with the drawn core's extraction and the "
        "schematics of the blocks around it), schematic (transistor schematics with estimated "
        "wire loads), model (the Python envelope model), or the controller's own flow and logic "
        "simulation.",
        "",
        "## Pins",
        "",
        "| pin | function |",
        "| --- | --- |",
    ]
    lines += [f"| {pins} | {text} |" for pins, text in analog_pins]
    lines += ["", "The controller (`boost_ctrl`):", "", "| port | dir | function |", "| --- | --- | --- |"]
    lines += [f"| {port} | {direction} | {text} |" for port, direction, text in logic_pins]

    supplies = sorted({corner["vdd"] for corner in corners.values()})
    temps = sorted({corner["temp"] for corner in corners.values()})
    lines += [
        "",
        "## Operating conditions",
        "",
        f"- Supply VDD {supplies[0]} to {supplies[-1]} V, temperature {temps[0]} to {temps[-1]} °C.",
        "- Bench references, ideal DC currents into the bias pins, the same at every corner: "
        + ", ".join(f"{name[:4]}_{name[4:]} {amps} µA" for name, _, amps in references) + ".",
        f"- Degeneration code D4..D0 = {code}, the same at every corner.",
        f"- Controller clock {1e3 / period:.0f} MHz ({period} ns).",
        f"- Every figure is taken with blank = {blank} (RDY_EN {blank + 1} clocks after ARM) and, in the "
        f"benches that run the controller, limit = {limit} ({limit * period / 1e3:.3g} µs). A limit shorter "
        "than the cold start's boost, such as 8, ends that boost before READY, and the enable then fails "
        "its 2 µs.",
        "",
        "| corner | process | VDD (V) | temperature (°C) |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {name} | {corner.get('process', '')} | {corner['vdd']} | {corner['temp']} |"
              for name, corner in corners.items()]

    header = ["| figure | limit | typical | worst (corner) | unit | from | status |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    groups = [
        ("Specification", lambda row: row["_file"].endswith("limits.toml") and not row.get("stretch")),
        ("Stretch goals", lambda row: row["_file"].endswith("limits.toml") and row.get("stretch")),
        ("Design figures", lambda row: not row["_file"].endswith("limits.toml")
         and row["figure"].split(".")[0] not in LOGIC_BENCHES),
        ("Controller", lambda row: row["figure"].split(".")[0] in LOGIC_BENCHES),
    ]
    for title, member in groups:
        chosen = [row for row in rows.values() if member(row) and row["name"] not in OWN_TABLES]
        if not chosen:
            continue
        lines += ["", f"## {title}", ""] + header
        lines += [figure_line(row, rows, values, benches, pending, args.run, f"{1e3 / period:.0f} MHz")
                  for row in chosen]

    if model:
        lines += ["", "## Model", "", "The model bench's printout at the typical corner: its block runs' figures, "
                  "the model's edge and enable, the boost sweep, and one transistor edge for its error.", "",
                  "| figure | value | from |", "| --- | --- | --- |"]
        lines += [f"| {name} | {number(value)} | model, {args.run} |" for name, value in model.items()]

    corner_names = list(corners)

    lines += ["", "## Tones", ""]
    tones = {name: {entry[0]: entry[2] for entry in values.get(name, [])} for name in ("tone_a", "tone_b")}
    pulls = {corner: read_printout(spec_dir / "pattern" / corner / "command.log", ("pull_a_ppm", "pull_b_ppm"))
             for corner in corner_names if (spec_dir / "pattern" / corner / "command.log").exists()}
    if any(tones.values()) or pulls:
        lines += ["The tones at hold bias: from two runs at two time steps extrapolated to zero step (tones "
                  "bench), and each corner's offset from its resonator's parallel resonance, read in the "
                  f"pattern bench's settled segments at the 55 ps step and mapped back to zero step ({args.run}). "
                  "The circuit's own capacitance pulls both tones low.", "",
                  "| corner | space tone A (MHz) | mark tone B (MHz) | A from its f_p (ppm) | B from its f_p (ppm) |",
                  "| --- | --- | --- | --- | --- |"]
        for corner in corner_names:
            if not (any(corner in tones[name] for name in tones) or corner in pulls):
                continue
            cells = [f"{tones[name][corner]:.4f}" if corner in tones[name] else "—" for name in ("tone_a", "tone_b")]
            cells += [f"{pulls[corner][key]:.0f}" if corner in pulls else "—" for key in ("pull_a_ppm", "pull_b_ppm")]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    else:
        lines.append("The tones: not in this run.")

    lines += ["", "## Loop margin at the fixed code", ""]
    margins = [(corner, read_printout(spec_dir / "model" / corner / "command.log", ("m_hold", "m_boost")))
               for corner in corner_names if (spec_dir / "model" / corner / "command.log").exists()]
    if margins:
        lines += [f"M is the pair's small-signal negative resistance over the resonator's R_m, from the "
                  f"model bench's block runs at code {code} ({args.run}).", "",
                  "| corner | code | M at hold | M at boost |", "| --- | --- | --- | --- |"]
        lines += [f"| {corner} | {code} | {figures['m_hold']:.2f} | {figures['m_boost']:.2f} |"
                  for corner, figures in margins]
    else:
        lines.append("M at each corner: not in this run.")

    lines += ["", "## Supply current by block", ""]
    power = sorted(path.parent.name for path in (spec_dir / "blockpower").glob("*/command.log"))
    if power:
        for corner in power:
            names = [f"i_{block}_{state}_ua" for block, _ in BLOCKS for state in ("hold", "idle")]
            figures = read_printout(spec_dir / "blockpower" / corner / "command.log", names + ["i_total_hold_ua"])
            lines += [f"At {corner}, each block on its own supply (blockpower bench, {args.run}): at hold "
                      "with branch A settled, and disabled (every select low, before the enable).", "",
                      "| block | at hold (µA) | disabled (µA) |", "| --- | --- | --- |"]
            lines += [f"| {text} | {figures[f'i_{block}_hold_ua']:.2f} | {figures[f'i_{block}_idle_ua']:.2f} |"
                      for block, text in BLOCKS]
            total_idle = sum(figures[f"i_{block}_idle_ua"] for block, _ in BLOCKS)
            lines += [f"| total | {figures['i_total_hold_ua']:.2f} | {total_idle:.2f} |", ""]
    else:
        lines.append("Current by block: not in this run.")

    lines += ["", "## Area", ""]
    for name, text in (("core_area", "drawn core (pairs, couplings, banks, tails, select switches)"),
                       ("logic_area", "controller's standard cells, routed")):
        entries = values.get(name, [])
        area = f"{number(entries[0][2])} µm²" if entries else "not in this run"
        lines.append(f"- {text[0].upper() + text[1:]}: {area}.")
    if (out.parent / "layout.png").exists():
        lines += ["", "![The drawn core, from its GDS (make core-png)](layout.png)"]

    lines += ["", "## Plots", ""]
    for file_name, title, unit, series in PLOTS:
        path = out.parent / file_name
        if plot(path, title, unit, series, corner_names, values, rows):
            lines += [f"![{title}]({file_name})", ""]
        else:
            lines += [f"{title}: not in this run.", ""]

    path = out.parent / "datasheet_loop_gain.png"
    curves_file = spec_dir / "stability" / "typical" / "curves.txt"
    if path.exists():
        path.unlink()
    if curves_file.exists():
        plot_loop_gain(path, read_curves(curves_file), "typical")
        lines += [f"![Loop gain against frequency at codes {', '.join(map(str, CURVE_CODES))}, typical]"
                  "(datasheet_loop_gain.png)", ""]
    else:
        lines += ["Loop gain against frequency: not in this run.", ""]

    path = out.parent / "datasheet_edge.png"
    if path.exists():
        path.unlink()
    edges = {}
    for corner in corner_names:
        folder = spec_dir / "model" / corner
        if (folder / "transistor_envelope.txt").exists():
            edges[corner] = (read_envelope(folder / "transistor_envelope.txt"),
                             read_envelope(folder / "model_envelope.txt"))
    if edges:
        plot_edges(path, edges)
        lines += ["![An A-to-B edge's envelope, transistors and model](datasheet_edge.png)", ""]
    else:
        lines += ["An edge's envelope, transistors and model: not in this run.", ""]

    lines += [f"Written by `{generator}` from run {args.run}."]
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run's name, printed beside every figure")
    parser.add_argument("--values", default=VALUES, help=f"the run's values.csv (default {VALUES})")
    parser.add_argument("--model", help="the model's printout, 'name = number' lines (default: the "
                        "run's own model/typical/command.log beside its values.csv)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[\w.-]+", args.run):
        print(f"datasheet: run name '{args.run}' must be one word", file=sys.stderr)
        return 2
    try:
        out = write(args)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
