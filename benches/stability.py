#!/usr/bin/env python3
"""Runs the stability bench (benches/stability.spice) under the sign-off tool (a command bench).

Every degeneration code 0..31, both branches, hold and boost bias: 128 loop-gain sweeps by
Middlebrook's double injection (see the deck's header), 1 kHz to 100 MHz, 10 points a decade.
Prints loop_gain_max_db (the largest over all of them), the worst case's code, branch and bias,
the largest at each bias, and plateau_c31_db (branch A, hold, code 31, at 30 MHz).
With CODE=N in the environment only that code runs, and each curve is printed as a table
(make stability CODE=17).
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tranbench as tb  # noqa: E402  (compose and run the decks as the transient benches do)

RUN = """alterparam code={code}
alterparam sela={sela}
alterparam selb={selb}
alterparam armv={armv}
reset
op
let bst = v(xdut.b{bl})
echo "BIAS {code} {bl} {bias} $&bst"
alter @VZP{b}[acmag]=0.5
alter @VZN{b}[acmag]=0.5
alter @VZN{b}[acphase]=180
ac dec 10 1k 100meg
let vx = v(gp{bl})-v(gn{bl})
let vy = v(cp{bl})-v(cn{bl})
let tv = -vy/vx
alter @VZP{b}[acmag]=0
alter @VZN{b}[acmag]=0
alter @IZP{b}[acmag]=0.5
alter @IZN{b}[acmag]=0.5
alter @IZN{b}[acphase]=180
ac dec 10 1k 100meg
let iy = -(i(vzp{bl})-i(vzn{bl}))
let ix = 0.5-(-0.5) + iy
let ti = -iy/ix
let tvv = {prev}.tv
let t = (tvv*ti-1)/(tvv+ti+2)
let tdb = db(t)
let tmax = vecmax(tdb)
echo "RESULT {code} {bl} {bias} $&tmax"
meas ac plat find tdb at=30meg
echo "PLATEAU {code} {bl} {bias} $&plat"
{table}
alter @IZP{b}[acmag]=0
alter @IZN{b}[acmag]=0
"""

TABLE = """let tph = 180/pi*cph(t)
print frequency tdb tph > curve_{code}_{bl}_{bias}.txt
echo "CURVE {code} {bl} {bias}"
"""


def main() -> None:
    only = os.environ.get("CODE")
    if only is not None and (not only.isdigit() or int(only) > 31):
        sys.exit(f"stability: CODE must be 0..31, got {only!r}")
    codes = [int(only)] if only is not None else list(range(32))
    rundir = Path(tb.env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    tb.write_spiceinit(rundir)
    runs, n = [], 0
    for code in codes:
        for bl in "ab":
            for bias, armv in (("hold", 0), ("boost", 1)):
                n += 1
                runs.append(RUN.format(
                    code=code, b=bl.upper(), bl=bl, bias=bias, armv=armv,
                    sela=int(bl == "a"), selb=int(bl == "b"), prev=f"ac{2 * n - 1}",
                    table=TABLE.format(code=code, bl=bl, bias=bias) if only is not None else ""))
    deck = tb.compose(tb.ROOT / "benches/stability.spice", "")
    deck, k = re.subn(r"^@RUNS@$", lambda _: "".join(runs), deck, flags=re.M)
    if k != 1:
        sys.exit("stability: the deck has no line @RUNS@ to fill")
    log = tb.run(deck, "stability", rundir)
    res = [(int(c), b, bias, float(v)) for c, b, bias, v in
           re.findall(r"^RESULT (\d+) ([ab]) (hold|boost) ([-0-9.eE+]+)", log, re.M)]
    if len(res) != n:
        sys.exit(f"stability: {len(res)} of {n} sweeps gave a result")
    # each sweep's operating point must be the bias it claims: the boost gate (gate_drv's
    # output) high at boost bias and low at hold bias
    vdd = float(tb.env("SIGNOFF_VDD"))
    bias_ok = [(b == "boost") == (float(v) > vdd / 2) for _, _, b, v in
               re.findall(r"^BIAS (\d+) ([ab]) (hold|boost) ([-0-9.eE+]+)", log, re.M)]
    if len(bias_ok) != n or not all(bias_ok):
        sys.exit(f"stability: {bias_ok.count(False)} of {n} sweeps were not at the bias they claim")
    worst = max(res, key=lambda r: r[3])
    print(f"loop_gain_max_db = {worst[3]:.3f}")
    print(f"worst_code = {worst[0]}")
    print(f"worst_branch_b = {int(worst[1] == 'b')}")
    print(f"worst_boost = {int(worst[2] == 'boost')}")
    plat = re.search(r"^PLATEAU 31 a hold ([-0-9.eE+]+)", log, re.M)
    if plat:
        print(f"plateau_c31_db = {float(plat.group(1)):.3f}")
    for bias in ("hold", "boost"):
        print(f"loop_gain_max_{bias}_db = {max(r[3] for r in res if r[2] == bias):.3f}")
    if only is not None:
        # the curves, for make stability CODE=N (the tool keeps only figures on its output)
        text = []
        for code, bl, bias, val in res:
            text.append(f"# code {code}, branch {bl.upper()}, {bias} bias: largest {val:.2f} dB")
            text.append("# frequency (Hz)   loop gain (dB)   phase (deg)")
            for line in (rundir / f"curve_{code}_{bl}_{bias}.txt").read_text().splitlines():
                f = line.split()
                if len(f) == 4 and f[0].isdigit():
                    text.append(f"{float(f[1]):12.4g} {float(f[2]):10.2f} {float(f[3]):10.1f}")
        (rundir / "curves.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
