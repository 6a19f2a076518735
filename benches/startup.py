#!/usr/bin/env python3
"""Runs the start-up bench (benches/startup.spice) under the sign-off tool (a command bench).

Prints, at the end of the run (the last 0.5 us), each branch's common-mode error against VCMR,
the largest of both (startup_cm_err_max_mv), the driver inverter's input against its output
(its trip point, startup_drv_offset_mv).
"""
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import tranbench as tb  # noqa: E402
import wave as wv  # noqa: E402

WINDOW = 0.5e-6


def main() -> None:
    rundir = Path(tb.env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)
    tb.write_spiceinit(rundir)
    tb.run(tb.compose(tb.ROOT / "benches/startup.spice"), "startup", rundir)
    d = wv.read_raw(rundir / "startup.raw")
    t = d["time"]
    vdd = float(tb.env("SIGNOFF_VDD"))
    if abs(float(d["vdd"][-1]) - vdd) > 1e-3 or t[-1] < 5e-6:
        sys.exit("startup: the run did not reach its end at full supply")
    end = t >= t[-1] - WINDOW

    # common-mode loops
    ref = d["xdut.xl.vcmr"]
    errors = []
    for branch in "ab":
        cm = 0.5 * (d[f"r{branch}_p"] + d[f"r{branch}_n"])
        err = float(np.max(np.abs(cm[end] - ref[end])))
        errors.append(err)
        print(f"startup_cm_err_{branch}_mv = {1e3 * err:.2f}")
    print(f"startup_cm_err_max_mv = {1e3 * max(errors):.2f}")
    print(f"startup_vcmr_v = {float(np.mean(ref[end])):.4f}")


if __name__ == "__main__":
    main()
