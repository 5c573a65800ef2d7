import sys

import numpy as np

from . import MeasureError
from .wrdata import drop_repeated_times, read_numbers, read_wrdata

BAND = 0.01


def settling_instant(time, value, final):
    tolerance = BAND * abs(final)
    outside = np.flatnonzero(np.abs(value - final) > tolerance)
    if outside.size == 0:
        raise MeasureError("the waveform is never outside the band, so it has no entry")

    # the final sample is inside, so a later sample always exists
    last = outside[-1]
    edge = final + tolerance if value[last] > final else final - tolerance
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def read(folder):
    """Time, VREF and IBIAS of the run with repeated time points dropped, and its t0."""
    path = folder / "startup.dat"
    time, (vref, ibias) = read_wrdata(path, 2)
    (t0,) = read_numbers(folder / "startup.t0", 1)

    if len(time) < 10:
        raise MeasureError(f"{path.name}: {len(time)} samples, at least 10 needed")
    time, values = drop_repeated_times(time, np.column_stack((vref, ibias)), path)
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(f"t0 = {t0:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    return time, values[:, 0], values[:, 1], t0


def measure(folder):
    time, vref, ibias, t0 = read(folder)
    final = vref[-1]
    figures = {"ibias_peak_ua": ibias.max() * 1e6}

    # a reference resting at zero has no band to settle into, so only its final value is given
    if abs(final) < 1e-3:
        print(f"startup: final value {final:g} V is below 1 mV, no settling time", file=sys.stderr)
        return {"vref_v": final, **figures}

    # a running reference sources its bias current into the mirror, so a final IBIAS of zero
    # or below is a probe on the wrong source or of the wrong sign, not a small peak
    if ibias[-1] <= 0:
        raise MeasureError(f"final IBIAS is {ibias[-1]:g} A while VREF runs at {final:g} V")

    settled = settling_instant(time, vref, final)
    return {"time_us": (settled - t0) * 1e6, "vref_v": final,
            "vref_peak_pct": (vref.max() - final) / final * 100, **figures}
