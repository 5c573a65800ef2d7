import numpy as np

from . import MeasureError
from .wrdata import check_window, read_numbers, read_wrdata, require_increasing


def window_mean(time, current, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate((
        [np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    area = np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))
    return area / (end - start)


def measure(folder):
    path = folder / "iq.dat"
    time, (current,) = read_wrdata(path, 1)
    start, end = read_numbers(folder / "iq.window", 2)
    require_increasing(time, path)

    samples = check_window(time, start, end)
    if samples < 3:
        raise MeasureError(f"window holds {samples} samples, at least 3 needed")

    return {"iq_ua": -window_mean(time, current, start, end) * 1e6}
