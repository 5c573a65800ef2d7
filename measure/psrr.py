import numpy as np

from . import MeasureError
from .wrdata import read_wrdata, require_increasing

FREQUENCY = 10e3


def measure(folder):
    path = folder / "psrr.dat"
    frequency, (vref, vdd) = read_wrdata(path, 2, complex_values=True)
    if frequency[0] <= 0:
        raise MeasureError(f"{path.name}: frequencies must be positive")
    require_increasing(frequency, path)
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise MeasureError(
            f"{path.name}: 10 kHz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")

    rejection_db = 20 * np.log10(np.abs(vdd) / np.abs(vref))
    if not np.isfinite(rejection_db).all():
        raise MeasureError(f"{path.name}: the rejection is not finite at every frequency")
    return {"psrr_db": np.interp(np.log10(FREQUENCY), np.log10(frequency), rejection_db)}
