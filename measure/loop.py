import numpy as np

from . import MeasureError
from .tone import phasor
from .wrdata import read_wrdata, require_increasing

# one transient a group, each with the time step its tones need
GROUPS = ("phase",)
PERIODS = 2


def window_phasor(time, values, start, frequency):
    # the first period of each tone settles, the rest is fitted
    begin, end = start + 1 / frequency, start + PERIODS / frequency
    samples = np.count_nonzero((time >= begin) & (time <= end))
    if samples < 40 * (PERIODS - 1):
        raise MeasureError(f"{samples} samples in the {frequency:g} Hz window")
    return phasor(time, values, begin, end, frequency)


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
        raise MeasureError(f"|T| = {gain[0]:.3g} at the lowest tone, below 1")
    if not -180 < phase[0] < 0:
        raise MeasureError(
            f"phase of T is {phase[0]:.1f} deg at the lowest tone, "
            "so the loop is not negative feedback with a dominant pole below it")

    falls = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
    if falls.size == 0:
        raise MeasureError("|T| never falls through 1 among the tones")
    k = falls[0]

    log_frequency = np.log10(frequency[k:k + 2])
    log_gain = np.log10(gain[k:k + 2])
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    ugf = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return ugf, phase_ugf


def read_tones(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: expected frequency, voltage start, current start")
    tones = np.array(rows)
    if not len(tones):
        raise MeasureError(f"{path.name}: no tones")
    if not np.isfinite(tones).all() or (tones[:, 0] <= 0).any():
        raise MeasureError(f"{path.name}: frequencies must be positive and finite")
    require_increasing(tones[:, 0], path)
    return tones


def group_gains(folder, group):
    path = folder / f"loop_{group}.dat"
    time, (v_xo, v_xi, i_probe, i_inject) = read_wrdata(path, 4)
    require_increasing(time, path)
    tones = read_tones(folder / f"loop_{group}.tones")
    for frequency, v_start, i_start in tones:
        for start in (v_start, i_start):
            if start < time[0] or start + PERIODS / frequency > time[-1]:
                raise MeasureError(f"the {frequency:g} Hz tone lies outside {time[0]:g} to {time[-1]:g} s")

    xo, xi, probe = [], [], []
    for frequency, v_start, i_start in tones:
        injected = window_phasor(time, v_xi - v_xo, v_start, frequency)
        current = window_phasor(time, i_inject, i_start, frequency)
        if abs(injected) == 0 or abs(current) == 0:
            raise MeasureError(f"no tone injected at {frequency:g} Hz")
        xo.append(window_phasor(time, v_xo, v_start, frequency) / injected)
        xi.append(window_phasor(time, v_xi, v_start, frequency) / injected)
        probe.append(window_phasor(time, i_probe, i_start, frequency) / current)
    return tones[:, 0], loop_gain(np.array(xo), np.array(xi), np.array(probe))


def tone_gains(folder):
    frequencies, gains = [], []
    for group in GROUPS:
        frequency, t = group_gains(folder, group)
        frequencies.append(frequency)
        gains.append(t)
    frequency = np.concatenate(frequencies)
    t = np.concatenate(gains)

    order = np.argsort(frequency, kind="stable")
    frequency, t = frequency[order], t[order]
    if len(frequency) < 2:
        raise MeasureError(f"{len(frequency)} tones, at least 2 needed")
    if not (np.diff(frequency) > 0).all():
        raise MeasureError("two groups share a tone frequency")
    if not np.isfinite(t).all():
        raise MeasureError("T is not finite at every tone")
    return frequency, t


def measure(folder):
    frequency, t = tone_gains(folder)
    ugf, phase_ugf = unity_crossing(frequency, t)
    return {"pm_deg": 180 + phase_ugf, "ugf_khz": ugf / 1e3}
