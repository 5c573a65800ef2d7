import numpy as np

from . import MeasureError
from .wrdata import read_wrdata, require_increasing


def loop_gain(v_xo, v_xi, i_probe):
    tv = -v_xo / v_xi

    # i(vprobe) flows from xi to xo inside the probe
    i_forward = -i_probe
    i_return = i_forward - 1
    ti = -i_return / i_forward

    return (tv * ti - 1) / (tv + ti + 2)


def unity_crossing(frequency, t):
    gain = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if gain[0] < 1:
        raise MeasureError(f"|T| = {gain[0]:.3g} at the lowest frequency, below 1")
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"phase of T is {phase[0]:.1f} deg at the lowest frequency, "
            "so the loop is not negative feedback there")

    falls = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
    if falls.size == 0:
        raise MeasureError("|T| never falls through 1")
    k = falls[0]

    log_frequency = np.log10(frequency[k:k + 2])
    log_gain = np.log10(gain[k:k + 2])
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    ugf = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return ugf, phase_ugf


def measure(folder):
    path_v = folder / "loop_v.dat"
    path_i = folder / "loop_i.dat"
    frequency, (v_xo, v_xi) = read_wrdata(path_v, 2, complex_values=True)
    frequency_i, (i_probe,) = read_wrdata(path_i, 1, complex_values=True)

    if frequency.shape != frequency_i.shape or not np.allclose(
            frequency, frequency_i, rtol=1e-9, atol=0):
        raise MeasureError(f"{path_v.name} and {path_i.name} have different frequencies")
    if len(frequency) < 2 or frequency[0] <= 0:
        raise MeasureError(f"{path_v.name}: needs two or more positive frequencies")
    require_increasing(frequency, path_v)

    t = loop_gain(v_xo, v_xi, i_probe)
    if not np.isfinite(t).all():
        raise MeasureError("T is not finite at every frequency")

    ugf, phase_ugf = unity_crossing(frequency, t)
    return {
        "pm_deg": 180 + phase_ugf,
        "ugf_khz": ugf / 1e3,
        "dc_gain_db": 20 * np.log10(abs(t[0])),
    }
