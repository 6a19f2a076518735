"""Figures of `make typical` (benches/prbs.spice): the pattern bench's figures on the 12-bit
pseudo-random pattern: each edge's transition time, the amplitudes and the supply current."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_post  # noqa: E402


def post(rundir: Path) -> bool:
    return pattern_post.post(rundir, "prbs.raw")
