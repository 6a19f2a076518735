#!/usr/bin/env python3
"""Runs one transient bench of Avelyn under the sign-off tool (a command bench).

Usage: python3 benches/tranbench.py BENCH

Each transient bench starts from the circuit's own noise (the specification's
start-up seed). Two plain ngspice decks are run in the run folder $SIGNOFF_DIR:

1. benches/seednoise.spice: a .noise run of the resonators and the core at idle
   (both branches at keep-alive), which gives the input-referred noise current
   density i_n across resonator A at f_p. The whole oscillator is not used
   here: its operating point with the detector, comparator and latch did not
   converge in .noise.
2. benches/BENCH.spice, which writes a binary raw file; then
   benches/BENCH_post.py reads it and prints the figures.

The start-up seed is a seeded PWL current across each resonator: Gaussian
samples every TS = 0.5 ns (numpy, a fixed seed from $SIGNOFF_SEED and the
resonator), linearly interpolated, in a B-source's pwl() (noise_a.inc and
noise_b.inc in the run folder, included by the bench). Its one-sided density
is 2 sigma^2 TS sinc^4(f TS), so sigma = i_n / sqrt(2 TS sinc^4(f_p TS)) gives
the .noise density at f_p. Not trrandom and not a PWL voltage source: those
put a breakpoint at every sample, and ngspice restarts integration with a
backward-Euler step at each breakpoint, which damped the bench resonator to a
numerical Q of 739 (25% low) at TS = 0.5 ns (doc/design-notes.md).

Both decks get the tool's header ($SIGNOFF_HEADER: models, corner, seed) and
the leaf cells ($SIGNOFF_NETLIST), then the levels above them from spice/ and
the bench resonator. A failed simulation or a missing figure exits non-zero.
"""
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
UPPER = ["spice/avelyn_branch.spice", "spice/avelyn_core.spice",
         "spice/avelyn_osc.spice", "benches/resonator.spice"]
TS = 0.5e-9          # the seed's sample step
F_SEED = 914.2e6     # f_p of resonator A, where the density is matched


def env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        sys.exit(f"tranbench: ${name} is not set (run under signoff)")
    return val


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
    """A B-source line: Gaussian samples every TS, linearly interpolated, to t_end + 2 TS."""
    import numpy as np
    n = int(t_end / TS) + 3
    x = np.random.default_rng(seed).standard_normal(n)
    # B-source pwl() extrapolates its last slope past its end: end on a flat zero
    x[-2:] = 0.0
    pts = ",".join(f"{k * TS:.7g},{v:.4f}" for k, v in enumerate(x))
    path.write_text(f"{head} I = {sigma:.6g}*pwl(time,{pts})\n")


def write_spiceinit(rundir: Path) -> None:
    """One thread a run, and the kit's compiled models (as the tool's own start-up file)."""
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (rundir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(
            f"osdi {osdi / n}.osdi\n" for n in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    bench = sys.argv[1]
    rundir = Path(env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)

    log = run(compose(ROOT / "benches/seednoise.spice"), "seednoise", rundir)
    m = re.search(r"^inoise_spectrum\s*=\s*([0-9.eE+-]+)", log, re.M)
    if not m:
        sys.exit("tranbench: the noise run printed no inoise_spectrum")
    i_n = float(m.group(1))
    sinc = math.sin(math.pi * F_SEED * TS) / (math.pi * F_SEED * TS)
    sigma = i_n / math.sqrt(2 * TS * sinc ** 4)
    print(f"seed_in_pa_rthz = {i_n * 1e12:.4g}")

    body = ROOT / f"benches/{bench}.spice"
    t_end = max(spice_time(x) for x in re.findall(
        r"^\s*\.?tran\s+\S+\s+(\S+)", body.read_text(), re.M | re.I))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    write_seed(rundir / "noise_a.inc", "BSEEDA ra_p ra_n", sigma, t_end, seed * 2 + 0)
    write_seed(rundir / "noise_b.inc", "BSEEDB rb_p rb_n", sigma, t_end, seed * 2 + 1)
    run(compose(body), bench, rundir)

    spec = importlib.util.spec_from_file_location(
        f"{bench}_post", ROOT / "benches" / f"{bench}_post.py")
    mod = importlib.util.module_from_spec(spec)
    sys.dont_write_bytecode = True
    spec.loader.exec_module(mod)
    if not mod.post(rundir):
        sys.exit(f"tranbench: {bench}_post found no figures")


if __name__ == "__main__":
    main()
