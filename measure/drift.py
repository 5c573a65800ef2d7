import numpy as np

from . import MeasureError
from .wrdata import read_wrdata


def box_ppm(temperature, values):
    span = temperature.max() - temperature.min()
    return (values.max() - values.min()) / values.mean() / span * 1e6


def measure(folder):
    path = folder / "drift.dat"
    temperature, (vref, second) = read_wrdata(path, 2)
    if len(temperature) < 3:
        raise MeasureError(f"{path.name}: {len(temperature)} temperatures, at least 3 needed")
    if temperature.max() == temperature.min():
        raise MeasureError(f"{path.name}: the temperature span is zero")

    return {
        "tc_ppm": box_ppm(temperature, vref),
        "ibias_tc_ppm": box_ppm(temperature, np.abs(second)),
    }
