import numpy as np


def phasor(time, values, begin, end, frequency):
    # offset, slope, the tone and its second and third harmonics fitted together, so a
    # slow settling tail does not bias the tone as a separate line removal would
    inside = (time >= begin) & (time <= end)
    t = time[inside] - begin
    angle = 2 * np.pi * frequency * t
    columns = [np.ones_like(t), t]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values[inside], rcond=None)
    return fit[2] - 1j * fit[3]
