import os
import sys
import traceback
from pathlib import Path

import numpy as np


def write_raw(path: Path, columns: dict[str, np.ndarray], title: str = "test") -> None:
    """An ngspice binary raw file of one real transient plot; the first column is the scale."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[n], dtype="<f8") for n in names])
    kinds = ["time" if n == "time" else "current" if n.startswith("i(") else "voltage" for n in names]
    head = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def quiet(fn, *args):
    """fn(*args) with its printed figures kept out of the test log."""
    saved = sys.stdout
    sys.stdout = open(os.devnull, "w")
    try:
        return fn(*args)
    finally:
        sys.stdout.close()
        sys.stdout = saved


def raises(exc, fn, *args) -> str:
    """Calls fn; the message of the expected exception, or an AssertionError when none comes."""
    try:
        fn(*args)
    except exc as err:
        return str(err)
    raise AssertionError(f"{fn.__name__}{args} did not raise {exc.__name__}")


def run_tests(names: dict) -> int:
    """Runs every test_* function of a module's globals, reports each, returns the exit code."""
    tests = [(name, fn) for name, fn in sorted(names.items()) if name.startswith("test_") and callable(fn)]
    passed = failed = 0
    for name, fn in tests:
        try:
            fn()
        except Exception:  # report every failure, keep going
            failed += 1
            print(f"FAIL {name}")
            traceback.print_exc()
        else:
            passed += 1
            print(f"ok   {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
