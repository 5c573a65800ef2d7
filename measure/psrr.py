import numpy as np

from . import MeasureError
from .tone import phasor
from .wrdata import check_window, read_numbers, read_wrdata, require_increasing

FREQUENCY = 10e3


def rejection_db(time, vdd, vref, start, end, frequency):
    samples = check_window(time, start, end)
    periods = (end - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 2:
        raise MeasureError(
            f"window holds {periods:g} periods of {frequency:g} Hz, a whole number of 2 or more needed")
    if samples < 40 * periods:
        raise MeasureError(f"window holds {samples} samples, at least 40 a period needed")

    supply = abs(phasor(time, vdd, start, end, frequency))
    if supply < 1e-4:
        raise MeasureError(f"the supply carries {supply:.3g} V at {frequency:g} Hz, no tone")
    return 20 * np.log10(supply / abs(phasor(time, vref, start, end, frequency)))


def measure(folder):
    path = folder / "psrr.dat"
    time, (vdd, vref) = read_wrdata(path, 2)
    start, end = read_numbers(folder / "psrr.window", 2)
    require_increasing(time, path)
    return {"psrr_db": rejection_db(time, vdd, vref, start, end, FREQUENCY)}
