import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, drift, line, loop, psrr, psrr_sweep, startup, supply, trim

MEASUREMENTS = {
    "startup": startup,
    "loop": loop,
    "drift": drift,
    "line": line,
    "psrr": psrr,
    "supply": supply,
    "trim": trim,
    "psrr_sweep": psrr_sweep,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MEASUREMENTS:
        print(f"usage: python3 -m measure {{{'|'.join(MEASUREMENTS)}}}", file=sys.stderr)
        return 2
    name = arguments[0]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print(f"measure {name}: SIGNOFF_DIR does not name a folder", file=sys.stderr)
        return 1

    # figures are printed only once every one of them is known and finite
    try:
        with np.errstate(all="ignore"):
            figures = MEASUREMENTS[name].measure(Path(folder))
        for figure, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{figure} is not finite")
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
