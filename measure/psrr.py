import numpy as np

from . import MeasureError
from .wrdata import read_numbers, read_wrdata, require_increasing

FREQUENCY = 10e3


def tone(time, values, start, end):
    inside = (time >= start) & (time <= end)
    t, v = time[inside] - start, values[inside]

    # offset, slope, the tone and its second and third harmonics fitted together, so a
    # slow settling tail does not bias the amplitude as a separate line removal would
    angle = 2 * np.pi * FREQUENCY * t
    columns = [np.ones_like(t), t]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    return np.hypot(fit[2], fit[3])


def measure(folder):
    path = folder / "psrr.dat"
    time, (vdd, vref) = read_wrdata(path, 2)
    start, end = read_numbers(folder / "psrr.window", 2)
    require_increasing(time, path)

    if not start < end:
        raise MeasureError(f"window {start:g} to {end:g} s ends before it starts")
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"window {start:g} to {end:g} s is not inside {time[0]:g} to {time[-1]:g} s")
    periods = (end - start) * FREQUENCY
    if periods < 2 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window holds {periods:g} periods of 10 kHz, a whole number of 2 or more needed")
    samples = np.count_nonzero((time >= start) & (time <= end))
    if samples < 40 * periods:
        raise MeasureError(f"window holds {samples} samples, at least 40 a period needed")

    supply = tone(time, vdd, start, end)
    if supply < 1e-4:
        raise MeasureError(f"the supply carries {supply:.3g} V at 10 kHz, no tone")
    return {"psrr_db": 20 * np.log10(supply / tone(time, vref, start, end))}
