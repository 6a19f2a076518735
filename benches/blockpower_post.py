"""Figures of the block-current bench, from the binary raw file that benches/blockpower.spice writes.

Each block's mean supply current at hold (the last 0.5 us, branch A settled) and idle (before the
enable), the bench references' current, and the charge branch A's supply drew during the cold
start's boost above its hold current. A figure that cannot be read is left out, and tranbench
fails the bench on it.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wave as wv  # noqa: E402  (benches/wave.py, ahead of the standard library's wave)
from tranbench import Figures  # noqa: E402

BLOCKS = {"vdda": "branch_a", "vddb": "branch_b", "vddr": "bias_ref", "vddg": "gate_drv",
          "vddd": "amp_det", "vddk": "comp5t", "vddi": "drv_inv", "vdd": "references"}
# the datasheet's block table needs every one of these
REQUIRED = {f"i_{block}_{state}_ua" for block in BLOCKS.values() for state in ("hold", "idle")} | {"i_total_hold_ua"}
IDLE = (0.02e-6, 0.09e-6)
HOLD_WINDOW = 0.5e-6


def post(rundir: Path, raw: str = "blockpower.raw") -> Figures:
    d = wv.read_raw(Path(rundir) / raw)
    figs = Figures()
    t = d["time"]
    hold = t >= t[-1] - HOLD_WINDOW
    idle = (t >= IDLE[0]) & (t <= IDLE[1])
    if not hold.any() or not idle.any():
        return figs
    total = 0.0
    for source, block in BLOCKS.items():
        i = -d[f"i({source})"]
        i_hold = float(np.mean(i[hold]))
        total += i_hold
        figs.say(f"i_{block}_hold_ua", 1e6 * i_hold, "{:.2f}")
        figs.say(f"i_{block}_idle_ua", 1e6 * float(np.mean(i[idle])), "{:.2f}")
    figs.say("i_total_hold_ua", 1e6 * total, "{:.2f}")

    # the boost: branch A's supply above its settled hold current, ARM high to 50 ns after the
    # boost gate falls
    half = float(np.max(d["arm"])) / 2
    arm_up = t[np.argmax(d["arm"] > half)]
    boost = d["xdut.xl.ba"] > half
    falls = np.where(boost[:-1] & ~boost[1:])[0]
    if not falls.size:
        return figs
    m = (t >= arm_up) & (t <= t[falls[0]] + 50e-9)
    i_a = -d["i(vdda)"]
    q = np.trapezoid(i_a[m] - np.mean(i_a[hold]), t[m])
    figs.say("boost_charge_cold_nc", 1e9 * q)
    vo = d["outp"] - d["outn"]
    f = wv.tone_freq(t, vo, t[-1] - HOLD_WINDOW, t[-1])
    _, a = wv.envelope(t, vo, f)
    figs.say("a_hold_mv", 1e3 * float(np.mean(a[-len(a) // 5:])), "{:.1f}")
    return figs
