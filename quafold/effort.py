"""The effort of a plain deck's run, read from its ngspice log."""

import os
import re
import sys
from pathlib import Path

from quafold.deck import operating_points

# ngspice's `rusage time` gives the analysis time summed over the run's analyses, not the process's CPU
# time, so parsing and the control block's arithmetic are left out. Each deck ends its control block with it.
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def effort(log):
    """(cpu_s, analyses, operating points by one pass of gmin stepping, steps past that pass) of one ngspice log."""
    times = ANALYSIS_TIME.findall(log)
    if not times:
        raise SystemExit("the log holds no 'Total analysis time' line; end the deck's control block with 'rusage time'")
    try:
        seconds = float(times[-1])
    except ValueError:
        raise SystemExit(f"the log's analysis time is not a number ({times[-1]!r})")
    return (seconds, *operating_points(log))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    path = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.is_file():
        raise SystemExit(f"{path}: no ngspice log")
    seconds, analyses, gmin, beyond = effort(path.read_text(errors="replace"))
    print("cpu_s = %.2f" % seconds)
    print("analyses = %d" % analyses)
    print("operating_points_gmin = %d" % gmin)
    print("operating_points_beyond_gmin = %d" % beyond)


if __name__ == "__main__":
    main()
