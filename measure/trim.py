import numpy as np

from . import MeasureError
from .wrdata import parse

CODES = np.arange(-8, 8)
UNITS = 125


def read_codes(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name} line {number}"
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{where}: expected code, VREF at the end, VREF 10 us earlier")
        rows.append([parse(field, where) for field in fields])
    if not rows:
        raise MeasureError(f"{path.name}: no data")

    table = np.array(rows)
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
