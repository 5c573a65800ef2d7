import numpy as np

from . import MeasureError
from .wrdata import read_rows

CODES = np.arange(-8, 8)
UNITS = 125


def read_codes(path):
    table = np.array(read_rows(path, 3, "code, VREF at the end of its hold, VREF earlier in the hold"))
    codes = table[:, 0]
    if sorted(codes) != list(CODES):
        raise MeasureError(f"{path.name}: the codes are not -8 to 7, each once")
    order = np.argsort(codes)
    return table[order, 1], table[order, 2]


def worst_by_magnitude(values):
    return values[np.argmax(np.abs(values))]


def measure(folder):
    vref, earlier = read_codes(folder / "trim.dat")
    vref0 = vref[CODES == 0][0]
    if vref0 <= 0:
        raise MeasureError(f"VREF at code 0 is {vref0:g} V")

    steps = np.diff(vref) / vref0 * 100
    ideal = vref0 * (UNITS + CODES) / UNITS
    return {
        "vref_code0_v": vref0,
        "step_min_pct": steps.min(),
        "step_max_pct": steps.max(),
        "reach_low_pct": (vref[0] / vref0 - 1) * 100,
        "reach_high_pct": (vref[-1] / vref0 - 1) * 100,
        "error_max_pct": worst_by_magnitude((vref - ideal) / vref0 * 100),
        "settling_uv": np.abs(vref - earlier).max() * 1e6,
    }
