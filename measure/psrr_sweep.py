import numpy as np

from . import MeasureError
from .psrr import rejection_db
from .wrdata import read_rows, read_wrdata, require_increasing

# one transient a group, each with the time step its tones need
GROUPS = ("low", "high")
BAND = 30e3


def read_tones(path):
    rows = read_rows(path, 3, "frequency, window start, periods")
    for number, (frequency, start, periods) in enumerate(rows, 1):
        if frequency <= 0 or periods != round(periods):
            raise MeasureError(f"{path.name} line {number}: the frequency must be positive and the periods whole")
    return [tuple(row) for row in rows]


def rejections(folder):
    found = {}
    for group in GROUPS:
        path = folder / f"psrr_{group}.dat"
        time, (vdd, vref) = read_wrdata(path, 2)
        require_increasing(time, path)
        for frequency, start, periods in read_tones(folder / f"psrr_{group}.tones"):
            if frequency in found:
                raise MeasureError(f"{frequency:g} Hz appears twice")
            end = start + periods / frequency
            found[frequency] = rejection_db(time, vdd, vref, start, end, frequency)
    return sorted(found.items())


def label(frequency):
    for scale, suffix in ((1e6, "meg"), (1e3, "k"), (1, "")):
        if frequency >= scale:
            return f"{frequency / scale:g}{suffix}".replace(".", "p")
    return f"{frequency:g}".replace(".", "p")


def measure(folder):
    tones = rejections(folder)
    figures = {f"psrr_{label(frequency)}_db": value for frequency, value in tones}
    if len(figures) < len(tones):
        raise MeasureError("two tones share a figure name")
    band = [value for frequency, value in tones if frequency <= BAND]
    if not band:
        raise MeasureError(f"no tone at or below {BAND:g} Hz")
    figures[f"worst_{label(BAND)}_db"] = min(band)
    return figures
