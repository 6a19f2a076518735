#!/usr/bin/env python3
"""Runs the stability bench (benches/stability.spice) under the sign-off tool (a command bench).

Every degeneration code 0..31, both branches, hold and boost bias: 128 loop-gain sweeps by
Middlebrook's double injection (see the deck's header), 1 kHz to 100 MHz, 10 points a decade.
Prints loop_gain_max_db (the largest over all of them), the worst case's code, branch and bias,
the largest at each bias, and plateau_c31_db (branch A, hold, code 31, at 30 MHz); writes the
curves of codes 0, 17 and 31 to curves.txt.

The boost bias is reached as in the product (see the deck's header): for each branch a first
run of the deck is a 400 ns transient from the hold bias with ARM rising (the load's common-mode
loop settles in it); every node's final voltage becomes a .nodeset for that branch's
boost-bias sweeps, which run in a deck of their own; the hold-bias sweeps, whose operating point
is unique, start from the transient's first point (that operating point), which only speeds it.
With CODE=N in the environment only that code runs, and each curve is printed as a table
(make stability CODE=17).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tranbench as tb  # noqa: E402  (compose and run the decks as the transient benches do)
import wave as wv  # noqa: E402  (benches/wave.py: the raw-file reader)

# the boost bias as the product reaches it: from the hold bias (ARM low, latch reset), ARM rises
TRAN = """alterparam code={code}
alterparam sela={sela}
alterparam selb={selb}
reset
tran 0.5n 400n
set filetype=binary
write bias_{bl}.raw
"""
VARM_RAMP = "VARM arm_c 0 pwl(0 0 10n {vdd} 400n {vdd})"

RUN = """alterparam code={code}
alterparam sela={sela}
alterparam selb={selb}
alterparam armv={armv}
reset
op
let bst = v(xdut.b{bl})
echo "BIAS {code} {bl} {bias} $&bst"
let pm1 = @n.xdut.xc.{pair1}.nsg13_lv_nmos[vds]-@n.xdut.xc.{pair1}.nsg13_lv_nmos[vdss]
let pm2 = @n.xdut.xc.{pair2}.nsg13_lv_nmos[vds]-@n.xdut.xc.{pair2}.nsg13_lv_nmos[vdss]
echo "PAIR {code} {bl} {bias} $&pm1 $&pm2"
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

# the load's common-mode loop, opened at the probe VPRB between its sense and its amplifier
# (voltage injection into a MOS gate: the loaded side's impedance is far above the sense's, so
# T = -v(sense)/v(amplifier input) is the return ratio); both branches at one operating point
CMRUN = """alterparam code={code}
alterparam sela={sela}
alterparam selb={selb}
alterparam armv={armv}
reset
op
"""
CMBRANCH = """alter @v.xdut.xl{br}.vprb[acmag]=1
ac dec 20 1k 1g
let tcm = -v(xdut.xl{br}.cm)/v(xdut.xl{br}.cma)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
let ugf = -1
let phu = 999
let gdc = 999
meas ac ugf when tcmdb=0 fall=1
meas ac phu find tcmph when tcmdb=0 fall=1
meas ac gdc find tcmdb at=1k
echo "CMLOOP {bl} {bias} {br} $&ugf $&phu $&gdc"
alter @v.xdut.xl{br}.vprb[acmag]=0
"""

# the pair's transistors in the extracted core, named after their drain, gate and source nets
# (layout/parallel_fingers.py): XM1 of xcp_pair is R?_P, GP?, ?_SP
PAIR = "xr{bl}_{side}__g{side}{bl}__{bl}_s{side}"

CURVE_CODES = (0, 17, 31)  # the datasheet's loop gain against frequency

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
    deck0 = tb.compose(tb.ROOT / "benches/stability.spice")
    if len(re.findall(r"^@RUNS@$", deck0, re.M)) != 1 or \
            len(re.findall(r"^@NODESET@$", deck0, re.M)) != 1 or \
            len(re.findall(r"^VARM arm_c 0 .*$", deck0, re.M)) != 1:
        sys.exit("stability: the deck needs one line each of @RUNS@, @NODESET@ and VARM")
    log, n = "", 0
    for bl in "ab":
        sel = dict(sela=int(bl == "a"), selb=int(bl == "b"))
        # 1. the boost bias by a transient from the hold bias
        tran = re.sub(r"^VARM arm_c 0 .*$", lambda _: VARM_RAMP, deck0, flags=re.M)
        tran = re.sub(r"^@NODESET@$", "", tran, flags=re.M)
        tran = re.sub(r"^@RUNS@$", lambda _: TRAN.format(code=codes[-1], bl=bl, **sel),
                      tran, flags=re.M)
        tb.run(tran, f"bias_{bl}", rundir)
        d = wv.read_raw(rundir / f"bias_{bl}.raw")
        nodes = [k for k in d if k != "time" and not k.startswith("i(") and "#" not in k]
        if f"xdut.b{bl}" not in nodes:
            sys.exit(f"stability: the bias transient of branch {bl} saved no boost gate")
        def nodeset(k):
            sets = [f"v({n})={float(np.asarray(d[n])[k]):.9g}" for n in nodes]
            return "\n".join(".nodeset " + " ".join(sets[i:i + 6]) for i in range(0, len(sets), 6))
        # 2. that branch's sweeps: at hold bias (ARM low: its one operating point, started from
        # the transient's first point, which is that operating point) and at boost bias from the
        # state the transient left
        for bias, armv, sets_here in (("hold", 0, nodeset(0)), ("boost", 1, nodeset(-1))):
            runs = [CMRUN.format(code=20, armv=armv, **sel)] + \
                [CMBRANCH.format(bl=bl, bias=bias, br=br) for br in "ab"]
            for k, code in enumerate(codes):
                n += 1
                runs.append(RUN.format(
                    code=code, b=bl.upper(), bl=bl, bias=bias, armv=armv,
                    pair1=PAIR.format(bl=bl, side="p"), pair2=PAIR.format(bl=bl, side="n"),
                    prev=f"ac{2 * k + 3}", **sel,
                    table=TABLE.format(code=code, bl=bl, bias=bias)
                    if only is not None or code in CURVE_CODES else ""))
            deck = re.sub(r"^@NODESET@$", lambda _: sets_here, deck0, flags=re.M)
            deck = re.sub(r"^@RUNS@$", lambda _: "".join(runs), deck, flags=re.M)
            log += tb.run(deck, f"stability_{bl}_{bias}", rundir)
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
    # the pair's own margin, V_DS - V_DSsat of both devices of the branch under test
    pair = [(b, bias, min(float(m1), float(m2))) for _, b, bias, m1, m2 in
            re.findall(r"^PAIR (\d+) ([ab]) (hold|boost) ([-0-9.eE+]+) ([-0-9.eE+]+)", log, re.M)]
    if len(pair) != n:
        sys.exit(f"stability: {len(pair)} of {n} sweeps printed the pair's margin")
    # the common-mode loops: both branches at each deck's operating point (selected and idle)
    cml = [(b, bias, br, float(f), float(ph), float(g)) for b, bias, br, f, ph, g in
           re.findall(r"^CMLOOP ([ab]) (hold|boost) ([ab]) ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+)",
                      log, re.M)]
    # a failed meas keeps the -1 / 999 set before it
    if len(cml) != 8 or any(c[3] <= 0 or c[4] > 900 or c[5] > 900 for c in cml):
        sys.exit(f"stability: {len(cml)} of 8 common-mode loop sweeps, some without a crossing: {cml}")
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
        print(f"pair_margin_{bias}_min_mv = {1e3 * min(p[2] for p in pair if p[1] == bias):.1f}")
    print(f"pair_margin_min_mv = {1e3 * min(p[2] for p in pair):.1f}")
    # phase margin: 180 degrees plus the phase where |T| falls through 1; the idle branch is
    # the one not selected in that deck
    for state, pick in (("active", lambda c: c[0] == c[2]), ("idle", lambda c: c[0] != c[2])):
        sel = [c for c in cml if pick(c)]
        print(f"cm_pm_{state}_min_deg = {min(180 + c[4] for c in sel):.1f}")
        print(f"cm_ugf_{state}_min_mhz = {min(c[3] for c in sel) / 1e6:.3g}")
        print(f"cm_gain_dc_{state}_min_db = {min(c[5] for c in sel):.1f}")
    print(f"cm_pm_min_deg = {min(180 + c[4] for c in cml):.1f}")
    # the curves of CURVE_CODES (the datasheet's plot), or of CODE=N for make stability; the
    # tool keeps only figures on its output
    text = []
    for code, bl, bias, val in res:
        if only is not None or code in CURVE_CODES:
            text.append(f"# code {code}, branch {bl.upper()}, {bias} bias: largest {val:.2f} dB")
            text.append("# frequency (Hz)   loop gain (dB)   phase (deg)")
            for line in (rundir / f"curve_{code}_{bl}_{bias}.txt").read_text().splitlines():
                f = line.split()
                if len(f) == 4 and f[0].isdigit():
                    text.append(f"{float(f[1]):12.4g} {float(f[2]):10.2f} {float(f[3]):10.1f}")
    (rundir / "curves.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
