#!/usr/bin/env python3
import argparse
import hashlib
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, drift, line, loop, psrr, psrr_sweep, startup, trim  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 85)
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
STYLES = {-40: "--", 85: "-"}
MODEL_COLUMNS = ["temp_c", "vref_model", "vref_transistors", "ibias_model", "ibias_transistors"]


class DataError(Exception):
    pass


class ModelMissing(Exception):
    pass


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.rows = []
        self.captions = []
        self.label, self.header = describe(folder)
        self.netlists = netlist_sources(folder / "netlists")

    def bench(self, bench, name):
        path = self.folder / "spec" / bench / name
        if not path.is_dir():
            raise DataError(f"no run folder {path}")
        return path

    def record(self, plot, curve, path, numbers):
        self.rows.append((plot, curve, str(path.relative_to(self.folder)), numbers))

    def footer(self, figure):
        figure.text(0.01, 0.01, f"{self.label}, {self.netlists}", fontsize=6, color="0.4")


def describe(folder):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    try:
        inputs = report["inputs"]
        version = report["version"]
        verdict = report["verdict"]
    except KeyError as error:
        raise DataError(f"{path} holds no {error}")
    if not inputs:
        raise DataError(f"{path} lists no inputs")

    digest = hashlib.sha256("".join(f"{name} {inputs[name]}\n" for name in sorted(inputs)).encode())
    commit, differing, untracked = matching_commit(folder, inputs)
    if commit and not differing:
        label = f"signoff run of commit {commit}"
        source = f"whose inputs are those of commit {commit}"
    elif commit:
        label = f"signoff run of {folder.name}, inputs {digest.hexdigest()[:12]}"
        source = f"whose inputs differ from commit {commit} in {', '.join(differing)}"
    else:
        label = f"signoff run of {folder.name}, inputs {digest.hexdigest()[:12]}"
        source = "outside a git checkout"
    header = {
        "source": source,
        "version": version,
        "verdict": verdict,
        "digest": digest.hexdigest()[:12],
        "untracked": untracked,
    }
    return label, header


def matching_commit(folder, inputs):
    # a run folder is ROOT/build/signoff/NAME, and its inputs are checked against ROOT's HEAD
    root = folder.resolve().parents[2]
    try:
        commit = git(root, "rev-parse", "--short", "HEAD").decode().strip()
        tracked = set(git(root, "ls-tree", "-r", "--name-only", "HEAD").decode().splitlines())
    except (OSError, subprocess.CalledProcessError):
        return None, [], []

    differing, untracked = [], []
    for name, expected in sorted(inputs.items()):
        if name not in tracked:
            untracked.append(name)
        elif hashlib.sha256(git(root, "show", f"HEAD:{name}")).hexdigest() != expected:
            differing.append(name)
    return commit, differing, untracked


def git(root, *arguments):
    return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, check=True).stdout


def netlist_sources(folder):
    if not folder.is_dir():
        raise DataError(f"no netlist folder {folder}")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        name = path.name.split(".")[0]
        if path.name.endswith(".schematic.spice"):
            schematic.append(name)
        elif "extracted" in path.read_text().split("\n", 1)[0]:
            extracted.append(name)
        else:
            raise DataError(f"{path} is neither a schematic nor an extracted netlist")
    if not extracted and not schematic:
        raise DataError(f"{folder} holds no netlists")
    parts = []
    if extracted:
        parts.append(f"{words(extracted)} from {'its extracted layout' if len(extracted) == 1 else 'their extracted layouts'}")
    if schematic:
        parts.append(f"{words(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return " and ".join(parts)


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def hertz(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def frequency_ticks(axes, frequencies):
    axes.set_xticks(frequencies)
    axes.set_xticklabels([hertz(frequency).replace(" ", "\n") for frequency in frequencies], fontsize=8)
    axes.minorticks_off()


def legend_below(axes, columns=3):
    axes.legend(fontsize=7, ncol=columns, loc="upper center", bbox_to_anchor=(0.5, -0.2), frameon=False)


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(run, figure, path):
    run.footer(figure)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def drift_data(folder):
    temperature, (vref, ibias) = read_wrdata(folder / "drift.dat", 2)
    order = np.argsort(temperature)
    return temperature[order], vref[order], np.abs(ibias[order]), drift.measure(folder)


# temperature

def plot_temperature(run, output):
    vref_figure, (vref_axes,) = new_figure()
    ibias_figure, (ibias_axes,) = new_figure()
    for corner in CORNERS:
        folder = run.bench("drift", f"{corner}_vdd_1.2")
        temperature, vref, ibias, figures = drift_data(folder)
        vref_axes.plot(temperature, vref, "o-", ms=3, color=COLOURS[corner],
                       label=f"{corner}, {figures['tc_ppm']:.1f} ppm/C")
        ibias_axes.plot(temperature, ibias * 1e6, "o-", ms=3, color=COLOURS[corner],
                        label=f"{corner}, {figures['ibias_tc_ppm']:.0f} ppm/C")
        run.record("vref_temperature.png", corner, folder,
                   f"VREF {vref.min():.4f} to {vref.max():.4f} V, {figures['tc_ppm']:.1f} ppm/C")
        run.record("ibias_temperature.png", corner, folder,
                   f"IBIAS {ibias.min() * 1e6:.3f} to {ibias.max() * 1e6:.3f} uA, "
                   f"{figures['ibias_tc_ppm']:.0f} ppm/C")

    vref_axes.set(xlabel="temperature (C)", ylabel="VREF (V)", title="VREF against temperature, 1.2 V, code 0")
    ibias_axes.set(xlabel="temperature (C)", ylabel="IBIAS (uA)", title="IBIAS against temperature, 1.2 V")
    for axes in (vref_axes, ibias_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    save(run, vref_figure, output / "vref_temperature.png")
    save(run, ibias_figure, output / "ibias_temperature.png")
    run.captions.append(("vref_temperature.png", "VREF at code 0 against temperature at 1.2 V, three corners"))
    run.captions.append(("ibias_temperature.png", "IBIAS against temperature at 1.2 V, three corners"))


def sample_folders(run):
    parent = run.folder / "spec" / "drift"
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in parent.glob("tt_vdd_1.2_sample_*"))
    if not numbers:
        raise DataError(f"no mismatch samples in {parent}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise DataError(f"the mismatch samples in {parent} are not numbered 1 to {len(numbers)}")
    return [run.bench("drift", f"tt_vdd_1.2_sample_{number}") for number in numbers]


def plot_mismatch(run, output):
    figure, (axes,) = new_figure()
    folders = sample_folders(run)
    drifts, levels = [], []
    for folder in folders:
        temperature, vref, _, figures = drift_data(folder)
        axes.plot(temperature, vref, "-", lw=0.8, color="0.55")
        drifts.append(figures["tc_ppm"])
        levels.append(vref)
    temperature, vref, _, figures = drift_data(run.bench("drift", "tt_vdd_1.2"))
    axes.plot(temperature, vref, "-", lw=2, color=COLOURS["tt"], label=f"tt, {figures['tc_ppm']:.1f} ppm/C")
    axes.plot([], [], "-", lw=0.8, color="0.55",
              label=f"{len(folders)} samples, {min(drifts):.1f} to {max(drifts):.1f} ppm/C")
    axes.set(xlabel="temperature (C)", ylabel="VREF (V)",
             title="VREF against temperature, mismatch at tt, 1.2 V, code 0")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(run, figure, output / "vref_temperature_mismatch.png")

    levels = np.concatenate(levels)
    first, last = folders[0].relative_to(run.folder), folders[-1].name
    run.rows.append(("vref_temperature_mismatch.png", f"{len(folders)} samples", f"{first} to {last}",
                     f"VREF {levels.min():.4f} to {levels.max():.4f} V, "
                     f"{min(drifts):.1f} to {max(drifts):.1f} ppm/C"))
    run.captions.append(("vref_temperature_mismatch.png",
                         f"VREF at code 0 against temperature over {len(folders)} fixed-seed mismatch samples at tt"))


# supply

def plot_supply(run, output):
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = run.bench("line", f"{corner}_temp_{temperature}")
            supply, (vref,) = read_wrdata(folder / "line.dat", 1)
            change = line.measure(folder)["dv_mv"]
            order = np.argsort(supply, kind="stable")
            axes.plot(supply[order], vref[order], STYLES[temperature], marker="o", ms=3,
                      color=COLOURS[corner], label=f"{corner}, {temperature} C, {change:.2f} mV")
            run.record("vref_supply.png", f"{corner}, {temperature} C", folder,
                       f"VREF {vref.min():.4f} to {vref.max():.4f} V, change {change:.2f} mV")
    axes.set(xlabel="supply (V)", ylabel="VREF (V)", title="VREF against supply, code 0")
    axes.grid(alpha=0.3)
    legend_below(axes)
    save(run, figure, output / "vref_supply.png")
    run.captions.append(("vref_supply.png", "VREF at code 0 against supply from 1.08 to 1.32 V, three corners at -40 and 85 C"))


# start-up

def plot_startup(run, output):
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = run.bench("startup", f"{corner}_temp_{temperature}")
            figures = startup.measure(folder)
            if "time_us" not in figures:
                raise DataError(f"{folder}: VREF never started")
            time, vref, _, t0 = startup.read(folder)
            axes.plot(time * 1e6, vref, STYLES[temperature], lw=1, color=COLOURS[corner],
                      label=f"{corner}, {temperature} C, {figures['time_us']:.1f} us")
            run.record("startup.png", f"{corner}, {temperature} C", folder,
                       f"settled to 1 % {figures['time_us']:.1f} us after the supply passes 1.08 V "
                       f"at {t0 * 1e6:.1f} us, final VREF {figures['vref_v']:.4f} V, "
                       f"peak {vref.max():.3f} V")
    axes.set(xlim=(0, 50), xlabel="time (us)", ylabel="VREF (V)",
             title="start-up, supply ramped from 2 to 12 us")
    axes.grid(alpha=0.3)
    legend_below(axes)
    save(run, figure, output / "startup.png")
    run.captions.append(("startup.png", "VREF after a 10 us supply ramp, three corners at -40 and 85 C"))


# wake-up peaks at the two extreme corners, each at its own temperature

WAKEUPS = (("slow_cold", -40), ("fast_hot", 85))
WAKEUP_CODES = {0: ":", 15: "-"}


def plot_wakeup(run, output):
    figure, (top, bottom) = new_figure(rows=2)
    for corner, temperature in WAKEUPS:
        for code, style in WAKEUP_CODES.items():
            folder = run.bench("startup", f"{corner}_code_{code}_temp_{temperature}")
            figures = startup.measure(folder)
            if "time_us" not in figures:
                raise DataError(f"{folder}: VREF never started")
            time, vref, ibias, _ = startup.read(folder)
            label = f"{corner}, {temperature} C, pins {code:04b}"
            top.plot(time * 1e6, vref, style, lw=1, color=COLOURS[corner], label=label)
            bottom.plot(time * 1e6, ibias * 1e6, style, lw=1, color=COLOURS[corner], label=label)
            run.record("wakeup.png", label, folder,
                       f"VREF peak {figures['vref_peak_pct']:.1f} % above {figures['vref_v']:.4f} V, "
                       f"IBIAS peak {figures['ibias_peak_ua']:.2f} uA, settled in {figures['time_us']:.1f} us")
    top.set(xlim=(0, 60), ylabel="VREF (V)", title="wake-up, supply ramped from 2 to 12 us")
    bottom.set(xlabel="time (us)", ylabel="IBIAS (uA)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    legend_below(bottom, columns=2)
    save(run, figure, output / "wakeup.png")
    run.captions.append(("wakeup.png", "VREF and IBIAS after a 10 us supply ramp at slow_cold, -40 C and "
                         "fast_hot, 85 C, pins 0000 and 1111"))


# supply rejection

def plot_rejection(run, output):
    figure, (axes,) = new_figure()
    folder = run.bench("psrr_sweep", "tt")
    tones = psrr_sweep.rejections(folder)
    frequency = np.array([tone for tone, _ in tones])
    rejection = np.array([value for _, value in tones])
    axes.semilogx(frequency, rejection, "o-", color=COLOURS["tt"], label="tt, sweep")
    run.record("psrr_frequency.png", "tt, sweep", folder, ", ".join(
        f"{value:.1f} dB at {hertz(tone)}" for tone, value in tones))

    for corner, marker in zip(CORNERS, "s^v"):
        folder = run.bench("psrr", corner)
        value = psrr.measure(folder)["psrr_db"]
        axes.semilogx([psrr.FREQUENCY], [value], marker, ms=7, mfc="none", color=COLOURS[corner],
                      label=f"{corner}, 10 kHz testbench, {value:.1f} dB")
        run.record("psrr_frequency.png", f"{corner}, 10 kHz", folder, f"{value:.1f} dB")

    axes.axhline(34, color="0.3", ls=":", lw=1, label="34 dB")
    axes.set(xlabel="frequency", ylabel="rejection (dB)",
             title="supply rejection, 10 mV tones behind 10 Ohm, code 0")
    frequency_ticks(axes, frequency)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(run, figure, output / "psrr_frequency.png")
    run.captions.append(("psrr_frequency.png",
                         "supply rejection against frequency at tt, with the 10 kHz point at the three corners"))


# loop

def plot_loop(run, output):
    figure, (gain_axes, phase_axes) = new_figure(2)
    for corner in CORNERS:
        folder = run.bench("loop", corner)
        frequency, t = loop.tone_gains(folder)
        ugf, phase_ugf = loop.unity_crossing(frequency, t)
        margin = 180 + phase_ugf
        label = f"{corner}, {ugf / 1e3:.0f} kHz, {margin:.1f} deg"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(t)), "o-", ms=3, color=COLOURS[corner], label=label)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(t))), "o-", ms=3, color=COLOURS[corner])
        run.record("loop_gain.png", corner, folder,
                   f"unity gain at {ugf / 1e3:.1f} kHz, phase margin {margin:.1f} deg, "
                   f"{20 * np.log10(abs(t[0])):.1f} dB at {frequency[0] / 1e3:g} kHz")
    gain_axes.axhline(0, color="0.3", ls=":", lw=1)
    phase_axes.axhline(-180, color="0.3", ls=":", lw=1)
    gain_axes.set(ylabel="|T| (dB)", title="amplifier loop gain T by double injection")
    phase_axes.set(xlabel="frequency", ylabel="phase of T (deg)")
    for axes in (gain_axes, phase_axes):
        frequency_ticks(axes, frequency)
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=8)
    save(run, figure, output / "loop_gain.png")
    run.captions.append(("loop_gain.png", "amplifier loop gain and phase against frequency, three corners"))


# trim

def plot_trim(run, output):
    figure, (vref_axes, error_axes) = new_figure(2)
    folder = run.bench("trim", "tt")
    vref, _ = trim.read_codes(folder / "trim.dat")
    figures = trim.measure(folder)
    codes = trim.CODES
    ideal = figures["vref_code0_v"] * (trim.UNITS + codes) / trim.UNITS
    vref_axes.plot(codes, ideal, "--", color="0.4", lw=1, label="VREF0 (125 + c)/125")
    vref_axes.plot(codes, vref, "o", ms=4, color=COLOURS["tt"], label="tt")
    error_axes.plot(codes, (vref - ideal) * 1e3, "o-", ms=4, color=COLOURS["tt"])
    vref_axes.set(ylabel="VREF (V)", title="trim transfer, tt")
    error_axes.set(xlabel="trim code c (pins c + 8)", ylabel="from ideal (mV)")
    for axes in (vref_axes, error_axes):
        axes.grid(alpha=0.3)
    vref_axes.legend(fontsize=8)
    save(run, figure, output / "trim.png")
    run.record("trim.png", "tt", folder,
               f"VREF {vref[0]:.4f} V at -8, {figures['vref_code0_v']:.4f} V at 0, {vref[-1]:.4f} V at +7, "
               f"steps {figures['step_min_pct']:.3f} to {figures['step_max_pct']:.3f} %, "
               f"largest error from ideal {figures['error_max_pct']:+.3f} %")
    run.captions.append(("trim.png", "VREF against trim code at tt, with the ideal VREF0 (125 + c)/125 and the error from it"))


# model

def read_model(path):
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if number == 1 and fields == MODEL_COLUMNS:
            continue
        try:
            if len(fields) != len(MODEL_COLUMNS):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path} line {number}: expected {' '.join(MODEL_COLUMNS)}")
    table = np.array(rows)
    if len(table) < 3 or not np.isfinite(table).all():
        raise DataError(f"{path}: fewer than 3 temperatures, or numbers that are not finite")
    return table[np.argsort(table[:, 0])]


def plot_model(run, output):
    parent = run.folder / "spec" / "model"
    if not parent.is_dir():
        raise ModelMissing(f"{parent} does not exist")
    folders = sorted(path for path in parent.iterdir() if path.is_dir())
    if not folders:
        raise DataError(f"{parent} holds no run folders")

    figure, (vref_axes, ibias_axes) = new_figure(2)
    for folder in folders:
        temperature, vref_model, vref_transistors, ibias_model, ibias_transistors = \
            read_model(folder / "model_sweep.dat").T
        colour = COLOURS.get(folder.name.split("_vdd")[0])
        vref_axes.plot(temperature, vref_transistors, "o", ms=3, color=colour, label=f"{folder.name}, transistors")
        vref_axes.plot(temperature, vref_model, "-", color=colour, label=f"{folder.name}, model")
        ibias_axes.plot(temperature, ibias_transistors * 1e6, "o", ms=3, color=colour)
        ibias_axes.plot(temperature, ibias_model * 1e6, "-", color=colour)
        vref_error = np.abs(vref_model - vref_transistors).max() * 1e3
        ibias_error = (np.abs(ibias_model - ibias_transistors) / np.abs(ibias_transistors)).max() * 100
        run.record("model.png", folder.name, folder,
                   f"VREF within {vref_error:.2f} mV, IBIAS within {ibias_error:.2f} %")
    vref_axes.set(ylabel="VREF (V)", title="real-number model against the transistors")
    ibias_axes.set(xlabel="temperature (C)", ylabel="IBIAS (uA)")
    for axes in (vref_axes, ibias_axes):
        axes.grid(alpha=0.3)
    vref_axes.legend(fontsize=7)
    save(run, figure, output / "model.png")
    run.captions.append(("model.png", "VREF and IBIAS of the real-number model and of the transistors against temperature"))


def write_table(run, path, given, model_note):
    header = run.header
    lines = [
        f"Generated by doc/datasheet.py from the signoff run in {given}, {header['source']}. "
        "Edit the script, not this file.",
        "",
        "# Datasheet plots",
        "",
        f"The run is signoff {header['version']} with the verdict {header['verdict']}. "
        f"Every testbench simulates {run.netlists}. "
        f"The digest of the inputs that report.json lists is {header['digest']}.",
    ]
    if header["untracked"]:
        lines.append(f"Inputs that git does not hold: {', '.join(header['untracked'])}.")
    lines += ["", "| plot | shows |", "|---|---|"]
    lines += [f"| {plot} | {caption} |" for plot, caption in run.captions]
    lines += ["", "| plot | curve | run folder | key numbers |", "|---|---|---|---|"]
    order = [plot for plot, _ in run.captions]
    rows = sorted(run.rows, key=lambda row: order.index(row[0]))
    lines += [f"| {plot} | {curve} | {folder} | {numbers} |" for plot, curve, folder, numbers in rows]
    if model_note:
        lines += ["", model_note]
    path.write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet plots from one signoff run")
    parser.add_argument("run", nargs="?", default="build/signoff/sbgr", help="the run's folder")
    parser.add_argument("--output", default=str(PLOTS), help="folder for the plots and figures.md")
    parser.add_argument("--without-model", action="store_true",
                        help="draw the other plots when the run holds no model testbench")
    options = parser.parse_args(arguments)
    folder = Path(options.run)

    # every plot is drawn in a scratch folder first, so a failure leaves doc/plots as it was
    with tempfile.TemporaryDirectory() as scratch:
        output = Path(scratch)
        model_note = None
        try:
            run = Run(folder)
            for plot in (plot_temperature, plot_mismatch, plot_supply, plot_startup, plot_wakeup, plot_rejection,
                         plot_loop, plot_trim):
                plot(run, output)
            try:
                plot_model(run, output)
            except ModelMissing as missing:
                if not options.without_model:
                    print(f"datasheet: the model plot was not drawn, because {missing}; "
                          "give --without-model to draw the others", file=sys.stderr)
                    return 1
                print(f"datasheet: the model plot was not drawn, because {missing}", file=sys.stderr)
                model_note = "The model plot was not drawn, because the run holds no model testbench (--without-model)."
            write_table(run, output / "figures.md", folder, model_note)
        except (DataError, MeasureError, OSError, ValueError, json.JSONDecodeError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1

        plots = Path(options.output)
        plots.mkdir(parents=True, exist_ok=True)
        for stale in plots.glob("*.png"):
            stale.unlink()
        for path in sorted(output.iterdir()):
            shutil.copy(path, plots / path.name)
            print(f"wrote {plots / path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
