#!/usr/bin/env python3
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

USAGE = "usage: python3 benches/tranbench.py BENCH   (under signoff, from the project's root)"
ROOT = Path.cwd()
CONFIG = "signoff/avelyn.toml"
UPPER = ["spice/avelyn_osc.spice", "spice/avelyn_wires.spice",
         "benches/resonator.spice"]
TS = 0.5e-9          # the seed's sample step
F_SEED = 914.2e6     # f_p of resonator A, where the density is matched

# ngspice 45's own words when Newton fails at the operating point
STEPPING_FAILED = re.compile(r"(dynamic gmin|true gmin|spice3 gmin|source) stepping failed"
                             r"|last gmin step failed", re.I)
TRANSIENT_OP = re.compile(r"transient op started", re.I)

# gate_drv at the start of every transient bench: ARM low holds READY low and resets the latch
LATCH_Q, LATCH_QB = "xdut.xl.xg.q", "xdut.xl.xg.qb"
GATE_PAIRS = [("xdut.xl.sa", "xdut.xl.sna"), ("xdut.xl.ba", "xdut.xl.bna"),
              ("xdut.xl.sb", "xdut.xl.snb"), ("xdut.xl.bb", "xdut.xl.bnb")]
BENCH_INPUTS = ["sel_a", "sel_b", "arm", "rdy_en"]
RAIL_SHARE = 0.1     # a logic node within 10% of VDD of a rail


def env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        sys.exit(f"tranbench: ${name} is not set (run under signoff)")
    return val


# FIGURES

class Figures(dict):
    """The figures a post script found, printed as `name = value` as they come."""

    def say(self, name: str, value, fmt: str = "{:.4g}") -> bool:
        if value is None or not math.isfinite(value):
            return False
        if fmt.endswith("d}"):
            value = int(value)
        print(f"{name} = {fmt.format(value)}")
        self[name] = float(value)
        return True


def row_figures(bench: str, corner: str | None = None, config: str | Path = CONFIG) -> set[str]:
    """Names of the figures of BENCH that a [[spec]] row judges at the corner (every corner if None)."""
    names: set[str] = set()
    todo, seen = [ROOT / config], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        with path.open("rb") as fh:
            data = tomllib.load(fh)
        include = data.get("include", [])
        todo += [ROOT / p for p in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            prefix, _, name = row.get("figure", "").partition(".")
            if prefix != bench or not name:
                continue
            if corner is None or corner in row.get("corners", [corner]):
                names.add(name)
    return names


def missing_figures(figures: dict, required: set[str]) -> list[str]:
    return sorted(n for n in required if not (n in figures and math.isfinite(figures[n])))


def check_figures(bench: str, figures: dict | None, extra: set[str] = frozenset()) -> None:
    """Exits non-zero unless every figure a row of the bench judges at this corner was found."""
    required = row_figures(bench, os.environ.get("SIGNOFF_CORNER")) | set(extra)
    missing = missing_figures(figures or {}, required)
    if not figures or missing:
        sys.exit(f"tranbench: {bench}_post did not find {', '.join(missing) or 'any figure'}")


# OPERATING POINT

def initial_solutions(log: str) -> list[dict[str, float]]:
    """Every 'Initial Transient Solution' table in an ngspice log, node to voltage."""
    tables = []
    lines = log.splitlines()
    for k, line in enumerate(lines):
        if line.strip() != "Initial Transient Solution":
            continue
        table: dict[str, float] = {}
        for row in lines[k + 1:]:
            words = row.split()
            if not words:
                if table:
                    break
                continue
            if len(words) != 2 or set(words[0]) <= set("-"):
                continue
            try:
                table[words[0].lower()] = float(words[1])
            except ValueError:
                continue
        tables.append(table)
    return tables


def state_errors(op: dict[str, float]) -> list[str]:
    """What is wrong with gate_drv's state at a bench's start: latch reset, READY low, gates at the rails."""
    needed = ["vdd", "ready", LATCH_Q, LATCH_QB] + BENCH_INPUTS + [n for p in GATE_PAIRS for n in p]
    absent = [n for n in needed if n not in op]
    if absent:
        return [f"not in the operating point: {', '.join(absent)}"]
    vdd = op["vdd"]

    def level(name):
        v = op[name]
        if abs(v) < RAIL_SHARE * vdd:
            return 0
        if abs(v - vdd) < RAIL_SHARE * vdd:
            return 1
        return None

    errors = [f"{n} is off the rails ({op[n]:.3f} V)" for n in needed[1:] if level(n) is None]
    if errors:
        return errors
    if level("ready"):
        errors.append("READY is high")
    if level("arm") == 0 and (level(LATCH_Q), level(LATCH_QB)) != (0, 1):
        errors.append(f"the latch is not reset (q {op[LATCH_Q]:.3f} V, qb {op[LATCH_QB]:.3f} V)")
    if level(LATCH_Q) == level(LATCH_QB):
        errors.append("the latch's q and qb are equal")
    for true, comp in GATE_PAIRS:
        if level(true) == level(comp):
            errors.append(f"{true} and {comp} are equal")
    for sel, gate in (("sel_a", "xdut.xl.sa"), ("sel_b", "xdut.xl.sb")):
        if level(sel) != level(gate):
            errors.append(f"{gate} does not follow {sel.upper()}")
    if level("arm") == 0 and (level("xdut.xl.ba") or level("xdut.xl.bb")):
        errors.append("a boost gate is high while ARM is low")
    return errors


def check_operating_point(log: str, name: str, transient: bool) -> tuple[int, int]:
    """Fails the bench on a fall-back whose state is not checked, or on a wrong state.

    ngspice falls back from Newton to gmin and source stepping and then to a
    transient operating point without an error, and a bistable latch may be
    left anywhere by them, so the state reached is read from the log's
    Initial Transient Solution tables and checked.
    """
    stepping = len(STEPPING_FAILED.findall(log))
    transient_ops = len(TRANSIENT_OP.findall(log))
    if not transient:
        if stepping or transient_ops:
            sys.exit(f"tranbench: {name}: the operating point fell back ({stepping} stepping "
                     f"failures, {transient_ops} transient ops) and no state is printed to check")
        return 0, 0
    tables = initial_solutions(log)
    if not tables:
        sys.exit(f"tranbench: {name}: no Initial Transient Solution in the log, so the start "
                 "state cannot be checked")
    for k, op in enumerate(tables):
        errors = state_errors(op)
        if errors:
            sys.exit(f"tranbench: {name}, operating point {k + 1}: " + "; ".join(errors))
        print(f"tranbench: {name} operating point {k + 1} of {len(tables)}: latch reset "
              f"(q {op[LATCH_Q]:.3f} V, qb {op[LATCH_QB]:.3f} V), READY {op['ready']:.3f} V, "
              f"gate_drv's outputs at the rails")
    if stepping or transient_ops:
        print(f"tranbench: {name}: reached after {stepping} failed stepping methods and "
              f"{transient_ops} transient operating points (ngspice fall-backs), state checked")
    return stepping, transient_ops


# SIMULATION

def compose(body: Path) -> str:
    lines = [f"* {body.name} under tranbench", f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / p}" for p in UPPER]
    text = body.read_text().replace("$ROOT", str(ROOT))
    # the deck's own title line is dropped: ours stands first
    lines.append(text.split("\n", 1)[1])
    return "\n".join(lines) + "\n"


def run(deck_text: str, name: str, rundir: Path) -> str:
    deck = rundir / f"{name}.cir"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (rundir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\b(error|fatal|aborted|too small)\b", l, re.I)
           and "no error" not in l.lower()]
    if proc.returncode != 0 or bad:
        sys.stderr.write(log[-4000:])
        sys.exit(f"tranbench: ngspice failed on {name} (see {rundir / (name + '.log')})")
    return log


def spice_time(text: str) -> float:
    """A SPICE time such as 20u or 3.5e-6, in seconds."""
    m = re.fullmatch(r"([0-9.eE+-]+?)(f|p|n|u|m)?s?", text.strip().lower())
    if not m:
        sys.exit(f"tranbench: cannot read the time {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}
    return float(m.group(1)) * scale[m.group(2)]


def write_seed(path: Path, head: str, sigma: float, t_end: float, seed: int) -> None:
    """A B-source line: Gaussian samples every TS, linearly interpolated, to t_end + 2 TS.

    The samples sit inside the B-source's pwl(), which sets no breakpoints: a
    PWL source or trrandom puts one at every sample, and ngspice restarts with
    a backward-Euler step at each, which damped the bench resonator's Q by 25%.
    """
    import numpy as np
    n = int(t_end / TS) + 3
    x = np.random.default_rng(seed).standard_normal(n)
    # B-source pwl() extrapolates its last slope past its end: end on a flat zero
    x[-2:] = 0.0
    pts = ",".join(f"{k * TS:.7g},{v:.4f}" for k, v in enumerate(x))
    path.write_text(f"{head} I = {sigma:.6g}*pwl(time,{pts})\n")


# DECKS WITH MARKS (the command benches' decks: @PARAMS@ and the other @MARK@ lines)

def params_line(**values) -> str:
    return ".param " + " ".join(f"{k}={v:.9g}" for k, v in values.items())


def fill(deck: str, params: str, **marks) -> str:
    for mark, text in {"PARAMS": params, **marks}.items():
        if len(re.findall(rf"@{mark}@", deck)) < 1:
            sys.exit(f"tranbench: the deck has no @{mark}@")
        deck = deck.replace(f"@{mark}@", text)
    return deck


def pwl(points) -> str:
    # B-source pwl() goes on past its last point with its last slope: the callers end on a flat part
    return "pwl(time, " + ", ".join(f"{t:.9g}, {v:.6g}" for t, v in points) + ")"


def write_spiceinit(rundir: Path) -> None:
    """One thread a run, and the kit's compiled models (as the tool's own start-up file)."""
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (rundir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(
            f"osdi {osdi / n}.osdi\n" for n in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))


def load_post(bench: str):
    spec = importlib.util.spec_from_file_location(
        f"{bench}_post", ROOT / "benches" / f"{bench}_post.py")
    mod = importlib.util.module_from_spec(spec)
    sys.dont_write_bytecode = True
    spec.loader.exec_module(mod)
    return mod


def seed_noise(rundir: Path) -> tuple[float, float]:
    """The .noise run of the resonators and the core at idle: the current density at f_p and the
    sigma of the seed's samples that gives it."""
    log = run(compose(ROOT / "benches/seednoise.spice"), "seednoise", rundir)
    check_operating_point(log, "seednoise", transient=False)
    m = re.search(r"^inoise_spectrum\s*=\s*([0-9.eE+-]+)", log, re.M)
    if not m:
        sys.exit("tranbench: the noise run printed no inoise_spectrum")
    i_n = float(m.group(1))
    # the linear interpolation's density is 2 sigma^2 TS sinc^4(f TS), matched at f_p
    sinc = math.sin(math.pi * F_SEED * TS) / (math.pi * F_SEED * TS)
    return i_n, i_n / math.sqrt(2 * TS * sinc ** 4)


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit(USAGE)
    bench = sys.argv[1]
    rundir = Path(env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)

    # seed density from .noise of the resonators and the core at idle
    i_n, sigma = seed_noise(rundir)
    print(f"seed_in_pa_rthz = {i_n * 1e12:.4g}")

    # the transient
    body = ROOT / f"benches/{bench}.spice"
    t_end = max(spice_time(x) for x in re.findall(
        r"^\s*\.?tran\s+\S+\s+(\S+)", body.read_text(), re.M | re.I))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    write_seed(rundir / "noise_a.inc", "BSEEDA ra_p ra_n", sigma, t_end, seed * 2 + 0)
    write_seed(rundir / "noise_b.inc", "BSEEDB rb_p rb_n", sigma, t_end, seed * 2 + 1)
    log = run(compose(body), bench, rundir)
    stepping, transient_ops = check_operating_point(log, bench, transient=True)
    print(f"op_stepping_failures = {stepping}")
    print(f"op_transient_ops = {transient_ops}")

    mod = load_post(bench)
    check_figures(bench, mod.post(rundir), set(getattr(mod, "REQUIRED", ())))


if __name__ == "__main__":
    main()
