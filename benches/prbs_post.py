import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_post  # noqa: E402

# what `make typical` promises, though no sign-off row reads this bench
REQUIRED = {"t_transition_max_us", "a_hold_a_mv", "i_avg_ma"}


def post(rundir: Path):
    return pattern_post.post(rundir, "prbs.raw")
