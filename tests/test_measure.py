import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(name, folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run(
        [sys.executable, "-m", "measure", name], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=60)


def figures(name, folder):
    result = run(name, folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        figure, value = line.split(" = ")
        values[figure] = float(value)
    return values


def assert_refused(name, folder):
    result = run(name, folder)
    assert result.returncode != 0
    assert result.stdout == ""


def write_wrdata(path, scale, *vectors):
    # the layout of ngspice 45: a scale column per vector, complex as real and imaginary
    lines = []
    for k, x in enumerate(scale):
        fields = []
        for vector in vectors:
            if np.iscomplexobj(vector):
                fields += [x, vector[k].real, vector[k].imag]
            else:
                fields += [x, vector[k]]
        lines.append("".join(f"{field: .8e} " for field in fields))
    path.write_text("\n".join(lines) + "\n")


def ngspice(deck, folder):
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)], cwd=folder,
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


# startup

def exponential_settling(folder, start, tau, t0):
    time = np.linspace(0, t0 + 25 * tau, 4001)
    step = np.exp(-np.clip(time - t0, 0, None) / tau)
    vref = 0.6 + (start - 0.6) * step
    write_wrdata(folder / "startup.dat", time, vref, 1e-6 * vref / 0.6)
    (folder / "startup.t0").write_text(f"{t0:G}\n")


def bumps(time, first, second):
    # triangles 2 us wide at half height, centred on samples at 15 and 30 us
    return sum(height * np.clip(1 - np.abs(time - centre) / 2e-6, 0, None)
               for height, centre in ((first, 15e-6), (second, 30e-6)))


def write_bumps(folder, vref_heights, ibias_heights):
    time = np.linspace(0, 60e-6, 6001)
    rise = 1 - np.exp(-time / 1e-6)
    write_wrdata(folder / "startup.dat", time, 0.55 * rise + bumps(time, *vref_heights),
                 1.2e-6 * rise + bumps(time, *ibias_heights))
    (folder / "startup.t0").write_text("0\n")


def test_startup_exponential_from_below(tmp_path):
    exponential_settling(tmp_path, 0.0, 3e-6, 2e-6)
    result = figures("startup", tmp_path)
    assert result["time_us"] == pytest.approx(3 * np.log(100), rel=1e-3)
    assert result["vref_v"] == pytest.approx(0.6, rel=1e-6)
    assert result["vref_peak_pct"] == 0
    assert result["ibias_peak_ua"] == pytest.approx(1.0, rel=1e-6)


def test_startup_exponential_from_above(tmp_path):
    exponential_settling(tmp_path, 1.8, 3e-6, 2e-6)
    result = figures("startup", tmp_path)
    assert result["time_us"] == pytest.approx(3 * np.log(200), rel=1e-3)
    assert result["vref_peak_pct"] == pytest.approx(200, rel=1e-6)
    assert result["ibias_peak_ua"] == pytest.approx(3.0, rel=1e-6)


def test_startup_last_entry_after_overshoot():
    # 0.57 V at 6 us, 0.60 V at 7 us: the lower edge 0.594 V is crossed at 6.8 us
    result = figures("startup", CASES / "startup_overshoot")
    assert result["time_us"] == pytest.approx(5.8, abs=1e-6)
    assert result["vref_v"] == pytest.approx(0.6, abs=1e-9)
    assert result["vref_peak_pct"] == pytest.approx(20, abs=1e-6)
    assert result["ibias_peak_ua"] == pytest.approx(1.8, abs=1e-6)


def test_startup_last_entry_after_undershoot():
    # 0.66 V at 6 us, 0.60 V at 7 us: the upper edge 0.606 V is crossed at 6.9 us
    result = figures("startup", CASES / "startup_undershoot")
    assert result["time_us"] == pytest.approx(5.9, abs=1e-6)
    assert result["vref_peak_pct"] == pytest.approx(50, abs=1e-6)
    assert result["ibias_peak_ua"] == pytest.approx(2.6, abs=1e-6)


@pytest.mark.parametrize("heights", [(0.11, 0.055), (0.055, 0.11)])
def test_startup_vref_peak_takes_the_larger_bump(tmp_path, heights):
    # 0.11 V over a final 0.55 V is 20 %; against the peak it would read 16.7 %, against 0.6 V 18.3 %
    write_bumps(tmp_path, heights, (0.3e-6, 0.3e-6))
    result = figures("startup", tmp_path)
    assert result["vref_v"] == pytest.approx(0.55, rel=1e-6)
    assert result["vref_peak_pct"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("heights", [(1.5e-6, 0.6e-6), (0.6e-6, 1.5e-6)])
def test_startup_ibias_peak_takes_the_larger_bump(tmp_path, heights):
    write_bumps(tmp_path, (0.02, 0.02), heights)
    result = figures("startup", tmp_path)
    assert result["ibias_peak_ua"] == pytest.approx(2.7, abs=1e-4)


def test_startup_flat_start_has_no_peak(tmp_path):
    # a straight rise to exactly the final value, held there
    time = np.linspace(0, 50e-6, 501)
    vref = np.minimum(time / 10e-6, 1) * 0.6
    write_wrdata(tmp_path / "startup.dat", time, vref, vref * 1e-6 / 0.6)
    (tmp_path / "startup.t0").write_text("0\n")
    result = figures("startup", tmp_path)
    assert result["vref_peak_pct"] == 0
    assert result["ibias_peak_ua"] == pytest.approx(1.0, rel=1e-9)


def test_startup_settled_before_t0_is_negative(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    vref = 0.6 * (1 - np.exp(-time / 1e-6))
    write_wrdata(tmp_path / "startup.dat", time, vref, vref * 1e-6 / 0.6)
    (tmp_path / "startup.t0").write_text("2E-05\n")
    result = figures("startup", tmp_path)
    assert result["time_us"] == pytest.approx(np.log(100) - 20, abs=1e-3)


def test_startup_rc_step_through_ngspice(tmp_path):
    ngspice("startup_rc.sp", tmp_path)
    result = figures("startup", tmp_path)
    assert result["time_us"] == pytest.approx(10 * np.log(100), rel=1e-3)
    assert result["vref_v"] == pytest.approx(0.6, rel=1e-4)
    assert result["vref_peak_pct"] == pytest.approx(0, abs=1e-6)
    assert result["ibias_peak_ua"] == pytest.approx(1.0, rel=1e-4)


def test_startup_keeps_the_later_of_repeated_time_points(tmp_path):
    exponential_settling(tmp_path, 0.0, 3e-6, 2e-6)
    plain = figures("startup", tmp_path)
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    lines.insert(200, lines[199])
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    assert figures("startup", tmp_path) == plain


def startup_time_falls(folder):
    lines = (folder / "startup.dat").read_text().splitlines()
    lines[200], lines[201] = lines[201], lines[200]
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


def test_startup_resting_at_zero_gives_no_time(tmp_path):
    exponential_settling(tmp_path, 0.0, 3e-6, 2e-6)
    time = np.linspace(0, 50e-6, 100)
    vref = 0.9e-3 * (1 - np.exp(-time / 3e-6))
    write_wrdata(tmp_path / "startup.dat", time, vref, vref * 2e-6 / 0.9e-3)
    result = figures("startup", tmp_path)
    assert set(result) == {"vref_v", "ibias_peak_ua"}
    assert result["vref_v"] == pytest.approx(0.9e-3, rel=1e-3)
    assert result["ibias_peak_ua"] == pytest.approx(2.0, rel=1e-3)


def startup_missing_data(folder):
    (folder / "startup.dat").unlink()


def startup_empty_data(folder):
    (folder / "startup.dat").write_text("")


def startup_garbled_data(folder):
    lines = (folder / "startup.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x")
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


def startup_not_finite(folder):
    lines = (folder / "startup.dat").read_text().splitlines()
    lines[100] = " 1.00000000e-06 nan  1.00000000e-06 1.00000000e-06 "
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


def startup_missing_ibias(folder):
    time = np.linspace(0, 50e-6, 100)
    write_wrdata(folder / "startup.dat", time, 0.6 * (1 - np.exp(-time / 3e-6)))


def startup_garbled_ibias(folder):
    lines = (folder / "startup.dat").read_text().splitlines()
    fields = lines[100].split()
    lines[100] = " ".join(fields[:3] + [fields[3] + "A"])
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


def startup_ibias_not_finite(folder):
    lines = (folder / "startup.dat").read_text().splitlines()
    fields = lines[100].split()
    lines[100] = " ".join(fields[:3] + ["nan"])
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


def startup_ibias_negative(folder):
    data = np.loadtxt(folder / "startup.dat")
    write_wrdata(folder / "startup.dat", data[:, 0], data[:, 1], -data[:, 3])


def startup_ibias_zero(folder):
    data = np.loadtxt(folder / "startup.dat")
    write_wrdata(folder / "startup.dat", data[:, 0], data[:, 1], np.zeros(len(data)))


def startup_three_vectors(folder):
    time = np.linspace(0, 50e-6, 100)
    vref = 0.6 * (1 - np.exp(-time / 3e-6))
    write_wrdata(folder / "startup.dat", time, vref, vref * 1e-6 / 0.6, time)


def startup_missing_t0(folder):
    (folder / "startup.t0").unlink()


def startup_t0_two_numbers(folder):
    (folder / "startup.t0").write_text("2E-06 3E-06\n")


def startup_t0_outside(folder):
    (folder / "startup.t0").write_text("1E-03\n")


def startup_nine_samples(folder):
    time = np.linspace(0, 50e-6, 9)
    vref = 0.6 * (1 - np.exp(-time / 3e-6))
    write_wrdata(folder / "startup.dat", time, vref, vref * 1e-6 / 0.6)


def startup_never_outside(folder):
    time = np.linspace(0, 50e-6, 100)
    write_wrdata(folder / "startup.dat", time, np.full(100, 0.6), np.full(100, 1e-6))


@pytest.mark.parametrize("damage", [
    startup_missing_data, startup_empty_data, startup_garbled_data, startup_not_finite,
    startup_missing_ibias, startup_garbled_ibias, startup_ibias_not_finite, startup_ibias_negative,
    startup_ibias_zero, startup_three_vectors, startup_missing_t0, startup_t0_two_numbers,
    startup_t0_outside, startup_nine_samples, startup_never_outside, startup_time_falls,
])
def test_startup_refuses(tmp_path, damage):
    exponential_settling(tmp_path, 0.0, 3e-6, 2e-6)
    damage(tmp_path)
    assert_refused("startup", tmp_path)


# loop

TONES = [25e3, 40e3, 65e3, 100e3, 150e3, 230e3, 350e3]


def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole_1)) * (1 + s / (2 * np.pi * pole_2)))


def two_pole_margin(dc_gain, pole_1, pole_2):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - dc_gain ** 2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(ugf / pole_1) + np.arctan(ugf / pole_2))
    return margin, ugf


def write_loop(folder, tones, t, scale=1.0, step=20e-9, group="phase", periods=2):
    # the tones of the testbench as they would come out of a probe between a
    # transconductance g = T (yo + yi) loaded by yo and a far side yi
    tones = np.array(tones)
    s = 2j * np.pi * tones
    y_out = 1 / 20e3 + s * 10e-12
    y_in = 1 / 50e3 + s * 6e-12
    g = t * (y_out + y_in)
    v_xi = y_out / (y_out + g + y_in)
    i_probe = -y_in / (g + y_out + y_in)

    v_starts = 60e-6 + np.concatenate(([0], np.cumsum(periods / tones[:-1])))
    i_starts = v_starts[-1] + periods / tones[-1] + v_starts - v_starts[0]
    end = i_starts[-1] + periods / tones[-1] + 1e-6
    # the responses below step at each burst's edges, which a circuit's never do, so no
    # sample may fall on an edge
    time = np.arange(0, end, step) + step / 3
    v_xo_wave = np.full(len(time), 0.7)
    v_xi_wave = np.full(len(time), 0.7)
    i_probe_wave = np.full(len(time), 1e-7)
    i_inject_wave = np.zeros(len(time))
    for k, frequency in enumerate(tones):
        for start, amplitude in ((v_starts[k], 1e-3), (i_starts[k], 1e-9)):
            inside = (time >= start) & (time < start + periods / frequency)
            wave = np.exp(2j * np.pi * frequency * (time[inside] - start))
            if amplitude == 1e-3:
                # sin(x) is the real part of -j e^(jx)
                v_xo_wave[inside] += amplitude * scale * np.real(-1j * (v_xi[k] - 1) * wave)
                v_xi_wave[inside] += amplitude * scale * np.real(-1j * v_xi[k] * wave)
            else:
                i_probe_wave[inside] += amplitude * scale * np.real(-1j * i_probe[k] * wave)
                i_inject_wave[inside] += amplitude * np.real(-1j * wave)
    write_wrdata(folder / f"loop_{group}.dat", time, v_xo_wave, v_xi_wave, i_probe_wave, i_inject_wave)
    (folder / f"loop_{group}.tones").write_text("".join(
        f"{f:g} {v:.9g} {i:.9g}\n" for f, v, i in zip(tones, v_starts, i_starts)))


@pytest.mark.parametrize("pole_2", [250e3, 600e3])
def test_loop_two_pole_margin(tmp_path, pole_2):
    write_loop(tmp_path, TONES, two_pole(np.array(TONES), 1000, 150, pole_2))
    margin, ugf = two_pole_margin(1000, 150, pole_2)
    result = figures("loop", tmp_path)
    # phase and log gain are interpolated between tones about 1.5 times apart
    assert result["pm_deg"] == pytest.approx(margin, abs=0.7)
    assert result["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.02)


def test_loop_takes_first_crossing(tmp_path):
    # a zero pair lifts |T| above 1 again at the top tone after a first crossing near 60 kHz
    tones = np.array(TONES)
    s = 2j * np.pi * tones
    t = 450 / (1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 120e3)) ** 2 / (1 + s / (2 * np.pi * 5e6)) ** 2
    write_loop(tmp_path, TONES, t)
    gain = np.abs(t)
    k = np.flatnonzero(gain < 1)[0]
    assert k < len(TONES) - 1 and (gain[k + 1:] > 1).any()
    result = figures("loop", tmp_path)
    assert TONES[k - 1] / 1e3 < result["ugf_khz"] < TONES[k] / 1e3


def test_loop_current_taken_against_the_injected_current(tmp_path):
    # the probe current doubled against the same injected current must move the result
    write_loop(tmp_path, TONES, two_pole(np.array(TONES), 1000, 150, 250e3))
    reference = figures("loop", tmp_path)
    write_loop(tmp_path, TONES, two_pole(np.array(TONES), 1000, 150, 250e3), scale=2.0)
    doubled = figures("loop", tmp_path)
    assert abs(doubled["pm_deg"] - reference["pm_deg"]) > 1 or abs(doubled["ugf_khz"] - reference["ugf_khz"]) > 5


def test_loop_two_stage_through_ngspice(tmp_path):
    deck = (CASES / "loop_two_stage.sp").read_text().replace("TONES", str(ROOT / "benches" / "tones.inc"))
    (tmp_path / "loop_two_stage.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop_two_stage.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # element values of the deck
    r_load = 20e3 * 50e3 / (20e3 + 50e3)
    dc_gain = 100e-6 * 1e6 * 1e-3 * r_load
    pole_1 = 1 / (2 * np.pi * 1e6 * 1.6e-9)
    pole_2 = 1 / (2 * np.pi * r_load * (40e-12 + 6e-12))
    margin, ugf = two_pole_margin(dc_gain, pole_1, pole_2)

    result = figures("loop", tmp_path)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.7)
    assert result["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.02)


@pytest.mark.parametrize("split", [3, 5])
def test_loop_groups_give_the_tones_of_one_transient(tmp_path, monkeypatch, split):
    # the lower tones in one transient and the upper ones in another, each at its own step,
    # listed in both orders of the groups
    t = two_pole(np.array(TONES), 1000, 150, 250e3)
    write_loop(tmp_path, TONES, t, step=40e-9)
    alone = loop.measure(tmp_path)

    write_loop(tmp_path, TONES[:split], t[:split], step=100e-9, group="low")
    write_loop(tmp_path, TONES[split:], t[split:], step=20e-9, group="high")
    for groups in (("low", "high"), ("high", "low")):
        monkeypatch.setattr(loop, "GROUPS", groups)
        frequency, gains = loop.tone_gains(tmp_path)
        assert list(frequency) == TONES
        assert np.abs(gains / t - 1).max() < 1e-3
        assert loop.measure(tmp_path) == pytest.approx(alone, abs=1e-3)


def loop_shared_tone(folder):
    t = two_pole(np.array(TONES), 1000, 150, 250e3)
    write_loop(folder, TONES[:4], t[:4], group="low")
    write_loop(folder, TONES[3:], t[3:], group="high")


def loop_missing_group(folder):
    t = two_pole(np.array(TONES), 1000, 150, 250e3)
    write_loop(folder, TONES[:4], t[:4], group="low")


@pytest.mark.parametrize("damage", [loop_shared_tone, loop_missing_group])
def test_loop_groups_refused(tmp_path, monkeypatch, damage):
    monkeypatch.setattr(loop, "GROUPS", ("low", "high"))
    damage(tmp_path)
    with pytest.raises((MeasureError, OSError)):
        loop.measure(tmp_path)


def loop_never_crosses(folder):
    write_loop(folder, TONES, two_pole(np.array(TONES), 1e5, 150, 10e6))


def loop_below_one(folder):
    write_loop(folder, TONES, two_pole(np.array(TONES), 0.5, 150, 10e6))


def loop_positive_feedback(folder):
    write_loop(folder, TONES, -two_pole(np.array(TONES), 1000, 150, 250e3))


def loop_tone_outside(folder):
    lines = (folder / "loop_phase.tones").read_text().splitlines()
    f, v, i = lines[-1].split()
    lines[-1] = f"{f} {v} {float(i) + 1e-4:.9g}"
    (folder / "loop_phase.tones").write_text("\n".join(lines) + "\n")


def loop_tones_unsorted(folder):
    lines = (folder / "loop_phase.tones").read_text().splitlines()
    lines[0], lines[1] = lines[1], lines[0]
    (folder / "loop_phase.tones").write_text("\n".join(lines) + "\n")


def loop_missing_tones(folder):
    (folder / "loop_phase.tones").unlink()


def loop_garbled_tones(folder):
    (folder / "loop_phase.tones").write_text("25000 1e-4\n40000 2e-4 3e-4\n")


def loop_missing_data(folder):
    (folder / "loop_phase.dat").unlink()


def loop_garbled_data(folder):
    text = (folder / "loop_phase.dat").read_text()
    (folder / "loop_phase.dat").write_text(text[: len(text) // 2])


def loop_one_tone(folder):
    write_loop(folder, TONES[3:4], two_pole(np.array(TONES[3:4]), 1000, 150, 250e3))


def loop_no_tones(folder):
    (folder / "loop_phase.tones").write_text("")


def loop_coarse(folder):
    # 80 ns leaves 36 samples in a period of the 350 kHz tone
    write_loop(folder, TONES, two_pole(np.array(TONES), 1000, 150, 250e3), step=80e-9)


def loop_no_current(folder):
    data = np.loadtxt(folder / "loop_phase.dat")
    write_wrdata(folder / "loop_phase.dat", data[:, 0], data[:, 1], data[:, 3], data[:, 5], np.zeros(len(data)))


@pytest.mark.parametrize("damage", [
    loop_never_crosses, loop_below_one, loop_positive_feedback, loop_tone_outside,
    loop_tones_unsorted, loop_missing_tones, loop_garbled_tones, loop_missing_data,
    loop_garbled_data, loop_one_tone, loop_no_tones, loop_coarse, loop_no_current,
])
def test_loop_refuses(tmp_path, damage):
    write_loop(tmp_path, TONES, two_pole(np.array(TONES), 1000, 150, 250e3))
    damage(tmp_path)
    assert_refused("loop", tmp_path)


# drift

TEMPERATURES = np.arange(-40.0, 86.0, 5.0)


@pytest.mark.parametrize("slope", [30e-6, -30e-6])
@pytest.mark.parametrize("order", [1, -1])
def test_drift_linear(tmp_path, slope, order):
    temperature = TEMPERATURES[::order]
    vref = 0.6 + slope * (temperature - 27)
    current = -(1e-6 - 0.5e-9 * (temperature - 27))
    write_wrdata(tmp_path / "drift.dat", temperature, vref, current)

    # the sweep's mean temperature is 22.5 C
    result = figures("drift", tmp_path)
    assert result["tc_ppm"] == pytest.approx(30e-6 / (0.6 + slope * -4.5) * 1e6, rel=1e-5)
    assert result["ibias_tc_ppm"] == pytest.approx(0.5e-9 / (1e-6 + 0.5e-9 * 4.5) * 1e6, rel=1e-5)


def test_drift_curved_takes_the_box(tmp_path):
    # highest at 25 C, lowest at -40 C, while the two ends differ by far less
    vref = 0.6 - 2e-8 * (TEMPERATURES - 27) ** 2
    write_wrdata(tmp_path / "drift.dat", TEMPERATURES, vref, np.full(len(TEMPERATURES), -1e-6))
    expected = 2e-8 * (4489 - 4) / vref.mean() / 125 * 1e6
    result = figures("drift", tmp_path)
    assert result["tc_ppm"] == pytest.approx(expected, rel=1e-5)
    assert result["ibias_tc_ppm"] == pytest.approx(0, abs=1e-9)


def drift_two_temperatures(folder):
    write_wrdata(folder / "drift.dat", np.array([-40.0, 85.0]), np.full(2, 0.6), np.full(2, -1e-6))


def drift_zero_span(folder):
    write_wrdata(folder / "drift.dat", np.full(5, 27.0), np.linspace(0.59, 0.61, 5), np.full(5, -1e-6))


def drift_missing(folder):
    (folder / "drift.dat").unlink()


def drift_empty(folder):
    (folder / "drift.dat").write_text("")


def drift_garbled(folder):
    (folder / "drift.dat").write_text("temp-sweep v(vref) temp-sweep i(vbias)\n"
                                      + (folder / "drift.dat").read_text())


def drift_scales_differ(folder):
    lines = (folder / "drift.dat").read_text().splitlines()
    fields = lines[3].split()
    fields[2] = "-2.40000000e+01"
    lines[3] = " ".join(fields)
    (folder / "drift.dat").write_text("\n".join(lines) + "\n")


def drift_one_vector(folder):
    write_wrdata(folder / "drift.dat", TEMPERATURES, np.full(len(TEMPERATURES), 0.6))


@pytest.mark.parametrize("damage", [
    drift_two_temperatures, drift_zero_span, drift_missing, drift_empty, drift_garbled,
    drift_scales_differ, drift_one_vector,
])
def test_drift_refuses(tmp_path, damage):
    vref = 0.6 + 30e-6 * (TEMPERATURES - 27)
    write_wrdata(tmp_path / "drift.dat", TEMPERATURES, vref, np.full(len(TEMPERATURES), -1e-6))
    damage(tmp_path)
    assert_refused("drift", tmp_path)


# line

SUPPLIES = np.linspace(1.08, 1.32, 25)


@pytest.mark.parametrize("slope", [5e-3, -5e-3])
def test_line_linear(tmp_path, slope):
    write_wrdata(tmp_path / "line.dat", SUPPLIES, 0.6 + slope * (SUPPLIES - 1.2))
    assert figures("line", tmp_path)["dv_mv"] == pytest.approx(1.2, rel=1e-5)


def test_line_hump_in_the_middle(tmp_path):
    vref = 0.6 + 1e-3 * (1 - ((SUPPLIES - 1.2) / 0.12) ** 2)
    write_wrdata(tmp_path / "line.dat", SUPPLIES, vref)
    assert figures("line", tmp_path)["dv_mv"] == pytest.approx(1.0, rel=1e-5)


def line_two_points(folder):
    write_wrdata(folder / "line.dat", np.array([1.08, 1.32]), np.array([0.6, 0.601]))


def line_missing(folder):
    (folder / "line.dat").unlink()


def line_empty(folder):
    (folder / "line.dat").write_text("\n")


def line_garbled(folder):
    (folder / "line.dat").write_text((folder / "line.dat").read_text().replace("e-01", "e-0l", 1))


@pytest.mark.parametrize("damage", [line_two_points, line_missing, line_empty, line_garbled])
def test_line_refuses(tmp_path, damage):
    write_wrdata(tmp_path / "line.dat", SUPPLIES, 0.6 + 5e-3 * (SUPPLIES - 1.2))
    damage(tmp_path)
    assert_refused("line", tmp_path)


# psrr

def write_psrr(folder, time, vdd, vref, start=200e-6, end=400e-6):
    write_wrdata(folder / "psrr.dat", time, vdd, vref)
    (folder / "psrr.window").write_text(f"{start:G} {end:G}\n")


def tone_run(ratio_db, phase=0.7, drift=0.0, amplitude=0.01):
    time = np.arange(0, 400.001e-6, 50e-9)
    angle = 2 * np.pi * 10e3 * time
    vdd = 1.2 + amplitude * np.sin(angle)
    vref = 0.6 + drift * time + amplitude * 10 ** (-ratio_db / 20) * np.sin(angle + phase)
    return time, vdd, vref


def test_psrr_known_ratio(tmp_path):
    write_psrr(tmp_path, *tone_run(45.0))
    assert figures("psrr", tmp_path)["psrr_db"] == pytest.approx(45.0, abs=0.01)


def test_psrr_tone_on_a_settling_tail(tmp_path):
    # 2 mV of straight drift across the window, 40 times the tone on vref
    write_psrr(tmp_path, *tone_run(45.0, drift=10.0))
    assert figures("psrr", tmp_path)["psrr_db"] == pytest.approx(45.0, abs=0.01)


def test_psrr_harmonics_rejected(tmp_path):
    time, vdd, vref = tone_run(40.0, drift=10.0)
    vref = vref + 1e-3 * np.sin(2 * np.pi * 20e3 * time) + 1e-3 * np.cos(2 * np.pi * 30e3 * time)
    write_psrr(tmp_path, time, vdd, vref)
    assert figures("psrr", tmp_path)["psrr_db"] == pytest.approx(40.0, abs=0.01)


def test_psrr_swapped_columns_read_negative(tmp_path):
    time, vdd, vref = tone_run(20.0, amplitude=0.03)
    write_psrr(tmp_path, time, vref, vdd)
    assert figures("psrr", tmp_path)["psrr_db"] == pytest.approx(-20.0, abs=0.01)


def test_psrr_factor_of_two(tmp_path):
    time, vdd, vref = tone_run(40.0)
    write_psrr(tmp_path, time, vdd, 0.6 + 2 * (vref - 0.6))
    assert figures("psrr", tmp_path)["psrr_db"] == pytest.approx(40.0 - 20 * np.log10(2), abs=0.01)


def psrr_missing(folder):
    (folder / "psrr.dat").unlink()


def psrr_missing_window(folder):
    (folder / "psrr.window").unlink()


def psrr_garbled(folder):
    text = (folder / "psrr.dat").read_text()
    (folder / "psrr.dat").write_text(text.replace("\n", "\n\n", 1))


def psrr_part_period(folder):
    (folder / "psrr.window").write_text("2E-04 3.5E-04\n")


def psrr_one_period(folder):
    (folder / "psrr.window").write_text("2E-04 3E-04\n")


def psrr_window_outside(folder):
    (folder / "psrr.window").write_text("3E-04 5E-04\n")


def psrr_no_tone(folder):
    time = np.arange(0, 400.001e-6, 50e-9)
    write_psrr(folder, time, np.full(len(time), 1.2), np.full(len(time), 0.6))


def psrr_coarse(folder):
    time = np.arange(0, 400.001e-6, 5e-6)
    angle = 2 * np.pi * 10e3 * time
    write_psrr(folder, time, 1.2 + 0.01 * np.sin(angle), 0.6 + 1e-4 * np.sin(angle))


@pytest.mark.parametrize("damage", [
    psrr_missing, psrr_missing_window, psrr_garbled, psrr_part_period, psrr_one_period,
    psrr_window_outside, psrr_no_tone, psrr_coarse,
])
def test_psrr_refuses(tmp_path, damage):
    write_psrr(tmp_path, *tone_run(45.0))
    damage(tmp_path)
    assert_refused("psrr", tmp_path)


# psrr sweep

LOW_TONES = [(3e3, 1, 2), (10e3, 1, 2), (30e3, 2, 2)]
HIGH_TONES = [(100e3, 3, 2), (300e3, 6, 3), (1e6, 20, 3)]
SWEEP = {3e3: 54.9, 10e3: 45.7, 30e3: 36.4, 100e3: 28.7, 300e3: 27.0, 1e6: 28.6}


def write_sweep_group(folder, group, tones, first, step, ratios_db, amplitude=0.01, swap=False):
    # bursts laid out as in the testbench: half periods of settling, then the fitted periods
    bursts, start = [], first
    for frequency, settle, periods in tones:
        window = start + settle / (2 * frequency)
        end = window + periods / frequency
        bursts.append((frequency, start, window, end))
        start = end
    # the tone on vref steps at each burst's edges, so no sample may fall on one
    time = np.arange(0, start + 1e-6, step) + step / 3
    vdd = np.full(len(time), 1.2)
    vref = 0.6 + 20.0 * time
    for frequency, begin, window, end in bursts:
        inside = (time >= begin) & (time < end)
        angle = 2 * np.pi * frequency * (time[inside] - begin)
        vdd[inside] += amplitude * np.sin(angle)
        vref[inside] += amplitude * 10 ** (-ratios_db[frequency] / 20) * np.sin(angle + 0.9)
    if swap:
        vdd, vref = vref, vdd
    write_wrdata(folder / f"psrr_{group}.dat", time, vdd, vref)
    (folder / f"psrr_{group}.tones").write_text("".join(
        f"{frequency:g} {window:.6g} {periods}\n"
        for (frequency, _, window, _), (_, _, periods) in zip(bursts, tones)))


def write_sweep(folder, ratios_db=SWEEP, **options):
    write_sweep_group(folder, "low", LOW_TONES, 100e-6, 0.5e-6, ratios_db, **options)
    write_sweep_group(folder, "high", HIGH_TONES, 40e-6, 20e-9, ratios_db, **options)


def test_psrr_sweep_known_ratios(tmp_path):
    write_sweep(tmp_path)
    result = figures("psrr_sweep", tmp_path)
    names = ["psrr_3k_db", "psrr_10k_db", "psrr_30k_db", "psrr_100k_db", "psrr_300k_db", "psrr_1meg_db"]
    assert set(result) == set(names) | {"worst_30k_db"}
    for name, expected in zip(names, SWEEP.values()):
        assert result[name] == pytest.approx(expected, abs=0.01), name
    assert result["worst_30k_db"] == pytest.approx(36.4, abs=0.01)


@pytest.mark.parametrize("low, high, worst", [(35.0, 50.0, 35.0), (50.0, 37.0, 37.0)])
def test_psrr_sweep_worst_stays_in_the_band(tmp_path, low, high, worst):
    # 100 kHz and above lie lower still and must not count
    ratios = {**SWEEP, 3e3: low, 10e3: 45.0, 30e3: high, 100e3: 20.0}
    write_sweep(tmp_path, ratios)
    assert figures("psrr_sweep", tmp_path)["worst_30k_db"] == pytest.approx(worst, abs=0.01)


def test_psrr_sweep_swapped_columns_read_negative(tmp_path):
    write_sweep(tmp_path, dict.fromkeys(SWEEP, 20.0), amplitude=0.03, swap=True)
    result = figures("psrr_sweep", tmp_path)
    assert result["psrr_3k_db"] == pytest.approx(-20.0, abs=0.01)
    assert result["psrr_1meg_db"] == pytest.approx(-20.0, abs=0.01)


def test_psrr_sweep_divider_through_ngspice(tmp_path):
    # the testbench itself, with sbgr replaced by a divider of known transfer
    deck = (ROOT / "benches" / "psrr_sweep.sp").read_text()
    deck = deck.replace(".include $ROOT/circuits/sbgr.spice\n", "")
    deck = deck.replace(".include $ROOT/benches/fixture.inc", f".include {CASES / 'psrr_divider.inc'}")
    (tmp_path / "psrr_sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "psrr_sweep.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # element values of the divider
    r_top, c_top, r_bottom = 99e3, 16e-12, 1e3
    result = figures("psrr_sweep", tmp_path)
    for frequency in SWEEP:
        z_top = r_top / (1 + 2j * np.pi * frequency * r_top * c_top)
        expected = 20 * np.log10(abs((z_top + r_bottom) / r_bottom))
        name = f"psrr_{frequency / 1e6:g}meg_db" if frequency >= 1e6 else f"psrr_{frequency / 1e3:g}k_db"
        assert result[name] == pytest.approx(expected, abs=0.02), name


def psrr_sweep_missing_high(folder):
    (folder / "psrr_high.dat").unlink()


def psrr_sweep_missing_low_tones(folder):
    (folder / "psrr_low.tones").unlink()


def psrr_sweep_garbled_tones(folder):
    (folder / "psrr_low.tones").write_text("3000 0.000266667\n10000 0.000983333 2\n")


def replace_periods(path, line, periods):
    lines = path.read_text().splitlines()
    frequency, window, _ = lines[line].split()
    lines[line] = f"{frequency} {window} {periods}"
    path.write_text("\n".join(lines) + "\n")


def psrr_sweep_part_period(folder):
    replace_periods(folder / "psrr_low.tones", -1, 1.5)


def psrr_sweep_one_period(folder):
    replace_periods(folder / "psrr_high.tones", 0, 1)


def psrr_sweep_window_outside(folder):
    lines = (folder / "psrr_high.tones").read_text().splitlines()
    lines[-1] = "1E+06 0.0003 20"
    (folder / "psrr_high.tones").write_text("\n".join(lines) + "\n")


def psrr_sweep_twice(folder):
    lines = (folder / "psrr_high.tones").read_text().splitlines()
    lines[0] = lines[0].replace("100000", "30000", 1)
    (folder / "psrr_high.tones").write_text("\n".join(lines) + "\n")


def psrr_sweep_no_tone(folder):
    data = np.loadtxt(folder / "psrr_high.dat")
    write_wrdata(folder / "psrr_high.dat", data[:, 0], np.full(len(data), 1.2), data[:, 3])


def psrr_sweep_coarse(folder):
    data = np.loadtxt(folder / "psrr_high.dat")[::40]
    write_wrdata(folder / "psrr_high.dat", data[:, 0], data[:, 1], data[:, 3])


def psrr_sweep_nothing_in_band(folder):
    write_sweep_group(folder, "low", [(40e3, 2, 2)], 100e-6, 0.5e-6, {40e3: 40.0})


def psrr_sweep_garbled_data(folder):
    text = (folder / "psrr_low.dat").read_text()
    (folder / "psrr_low.dat").write_text("time v(vdd) time v(vref)\n" + text)


@pytest.mark.parametrize("damage", [
    psrr_sweep_missing_high, psrr_sweep_missing_low_tones, psrr_sweep_garbled_tones,
    psrr_sweep_part_period, psrr_sweep_one_period, psrr_sweep_window_outside, psrr_sweep_twice,
    psrr_sweep_no_tone, psrr_sweep_coarse, psrr_sweep_nothing_in_band, psrr_sweep_garbled_data,
])
def test_psrr_sweep_refuses(tmp_path, damage):
    write_sweep(tmp_path)
    damage(tmp_path)
    assert_refused("psrr_sweep", tmp_path)


# trim

CODES = np.arange(-8, 8)


def write_trim(folder, vref, earlier=None, order=None):
    earlier = vref if earlier is None else earlier
    rows = [f"{code} {value:.6g} {before:.6g}" for code, value, before in zip(CODES, vref, earlier)]
    if order is not None:
        rows = [rows[k] for k in order]
    (folder / "trim.dat").write_text("\n".join(rows) + "\n")


def test_trim_ideal_steps(tmp_path):
    write_trim(tmp_path, 0.6 * (125 + CODES) / 125)
    result = figures("trim", tmp_path)
    assert result["vref_code0_v"] == pytest.approx(0.6, abs=1e-9)
    assert result["step_min_pct"] == pytest.approx(0.8, abs=1e-4)
    assert result["step_max_pct"] == pytest.approx(0.8, abs=1e-4)
    assert result["reach_low_pct"] == pytest.approx(-6.4, abs=1e-4)
    assert result["reach_high_pct"] == pytest.approx(5.6, abs=1e-4)
    assert result["error_max_pct"] == pytest.approx(0, abs=1e-4)
    assert result["settling_uv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("low, high, error", [(-1.2e-3, 0.6e-3, -0.2), (-0.6e-3, 1.2e-3, 0.2)])
def test_trim_unequal_steps(tmp_path, low, high, error):
    # code -7 moved down and code 6 moved up, so the smallest step is at one end and the largest at the other
    vref = 0.6 + 4.8e-3 * CODES
    vref[CODES == -7] += low
    vref[CODES == 6] += high
    write_trim(tmp_path, vref)
    result = figures("trim", tmp_path)
    assert result["step_min_pct"] == pytest.approx(0.6, abs=1e-4)
    assert result["step_max_pct"] == pytest.approx(1.0, abs=1e-4)
    assert result["error_max_pct"] == pytest.approx(error, abs=1e-4)


def test_trim_rows_in_any_order(tmp_path):
    vref = 0.6 + 4.8e-3 * CODES + 1e-4 * np.sin(CODES)
    write_trim(tmp_path, vref)
    plain = figures("trim", tmp_path)
    write_trim(tmp_path, vref, order=np.random.default_rng(7).permutation(16))
    assert figures("trim", tmp_path) == plain


def test_trim_falling_transfer_reads_negative(tmp_path):
    write_trim(tmp_path, 0.6 * (125 - CODES) / 125)
    result = figures("trim", tmp_path)
    assert result["step_min_pct"] == pytest.approx(-0.8, abs=1e-4)
    assert result["step_max_pct"] == pytest.approx(-0.8, abs=1e-4)
    assert result["reach_low_pct"] == pytest.approx(6.4, abs=1e-4)


@pytest.mark.parametrize("low_code, high_code", [(30e-6, -50e-6), (-50e-6, 30e-6)])
def test_trim_settling_takes_the_largest_change(tmp_path, low_code, high_code):
    vref = 0.6 + 4.8e-3 * CODES
    earlier = vref.copy()
    earlier[3] += low_code
    earlier[12] += high_code
    write_trim(tmp_path, vref, earlier)
    assert figures("trim", tmp_path)["settling_uv"] == pytest.approx(50, abs=1)


def trim_missing(folder):
    (folder / "trim.dat").unlink()


def trim_empty(folder):
    (folder / "trim.dat").write_text("")


def trim_garbled(folder):
    (folder / "trim.dat").write_text((folder / "trim.dat").read_text().replace("0.6 ", "0.6v ", 1))


def trim_two_columns(folder):
    lines = (folder / "trim.dat").read_text().splitlines()
    (folder / "trim.dat").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")


def trim_fifteen_codes(folder):
    lines = (folder / "trim.dat").read_text().splitlines()
    (folder / "trim.dat").write_text("\n".join(lines[:-1]) + "\n")


def trim_code_twice(folder):
    lines = (folder / "trim.dat").read_text().splitlines()
    lines[-1] = lines[-1].replace("7 ", "-8 ", 1)
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")


def trim_pins_for_codes(folder):
    vref = 0.6 + 4.8e-3 * CODES
    (folder / "trim.dat").write_text("".join(f"{code + 8} {v:.6g} {v:.6g}\n" for code, v in zip(CODES, vref)))


def trim_not_finite(folder):
    lines = (folder / "trim.dat").read_text().splitlines()
    lines[4] = "-4 nan 0.58"
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")


def trim_zero_at_code0(folder):
    vref = 4.8e-3 * CODES
    write_trim(folder, vref)


@pytest.mark.parametrize("damage", [
    trim_missing, trim_empty, trim_garbled, trim_two_columns, trim_fifteen_codes, trim_code_twice,
    trim_pins_for_codes, trim_not_finite, trim_zero_at_code0,
])
def test_trim_refuses(tmp_path, damage):
    write_trim(tmp_path, 0.6 * (125 + CODES) / 125)
    damage(tmp_path)
    assert_refused("trim", tmp_path)


# supply

def write_supply(folder, time, current, start, end):
    write_wrdata(folder / "iq.dat", time, current)
    (folder / "iq.window").write_text(f"{start:G} {end:G}\n")


def test_supply_constant_with_spike_outside(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    current = np.where(np.abs(time - 1e-6) < 0.05e-6, -1e-3, -6e-6)
    write_supply(tmp_path, time, current, 2e-6, 8e-6)
    assert figures("supply", tmp_path)["iq_ua"] == pytest.approx(6.0, rel=1e-6)


def test_supply_ramp_with_edges_between_samples(tmp_path):
    time = np.arange(0, 10.01e-6, 0.4e-6)
    write_supply(tmp_path, time, -2e-6 - 0.8 * time, 2.5e-6, 7.5e-6)
    assert figures("supply", tmp_path)["iq_ua"] == pytest.approx(6.0, rel=1e-6)


def test_supply_uneven_steps_weigh_by_time(tmp_path):
    # a plain sample mean would give 4.42 uA
    time = np.concatenate((np.linspace(0, 5e-6, 51), [5.1e-6, 6.1e-6, 7.1e-6, 8.1e-6, 9.1e-6, 10e-6]))
    current = np.where(time <= 5e-6, -4e-6, -8e-6)
    write_supply(tmp_path, time, current, 0, 10e-6)
    assert figures("supply", tmp_path)["iq_ua"] == pytest.approx(5.98, rel=1e-6)


def supply_window_after_data(folder):
    (folder / "iq.window").write_text("8E-06 1.2E-05\n")


def supply_window_before_data(folder):
    (folder / "iq.window").write_text("-1E-06 5E-06\n")


def supply_window_reversed(folder):
    (folder / "iq.window").write_text("8E-06 2E-06\n")


def supply_two_samples(folder):
    (folder / "iq.window").write_text("2.05E-06 2.15E-06\n")


def supply_window_one_number(folder):
    (folder / "iq.window").write_text("2E-06\n")


def supply_missing_window(folder):
    (folder / "iq.window").unlink()


def supply_missing_data(folder):
    (folder / "iq.dat").unlink()


def supply_garbled_data(folder):
    (folder / "iq.dat").write_text("Index   time   i(vdd)\n" + (folder / "iq.dat").read_text())


@pytest.mark.parametrize("damage", [
    supply_window_after_data, supply_window_before_data, supply_window_reversed,
    supply_two_samples, supply_window_one_number, supply_missing_window, supply_missing_data,
    supply_garbled_data,
])
def test_supply_refuses(tmp_path, damage):
    time = np.linspace(0, 10e-6, 101)
    write_supply(tmp_path, time, np.full(101, -6e-6), 2e-6, 8e-6)
    damage(tmp_path)
    assert_refused("supply", tmp_path)


# dispatch

def test_unknown_name_refused(tmp_path):
    assert_refused("noise", tmp_path)


def test_missing_run_folder_refused(tmp_path):
    assert_refused("line", tmp_path / "absent")
