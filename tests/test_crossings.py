import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)

WINDOW = {"name": "start_release", "figure": "start_window.release_v", "min": 0.37, "max": 0.545, "unit": "V"}
CEILING = {"name": "startup_time", "figure": "startup.time_us", "max": 50, "unit": "us"}
FLOOR = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg"}


def run_of(*rows, bench="start_window"):
    return crossings.Run("sf_cold_high", bench, {}, list(rows))


def write_values(path, *lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


# judging

@pytest.mark.parametrize("value, result", [
    (0.46, "met"), (0.37, "met"), (0.545, "met"),
    (0.554, "missed"), (0.354, "missed"), (-0.46, "missed"),
])
def test_window(value, result):
    assert crossings.judge(value, WINDOW) == result


def test_one_sided_limits():
    assert crossings.judge(49.9, CEILING) == "met"
    assert crossings.judge(50.1, CEILING) == "missed"
    assert crossings.judge(0.0, CEILING) == "met"
    assert crossings.judge(55.0, FLOOR) == "met"
    assert crossings.judge(54.9, FLOOR) == "missed"
    assert crossings.judge(1e9, FLOOR) == "met"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value_is_refused(value):
    with pytest.raises(crossings.CrossingError):
        crossings.judge(value, WINDOW)


def test_negative_value_under_lone_max_is_refused():
    with pytest.raises(crossings.CrossingError):
        crossings.judge(-2.0, CEILING)


# values written by signoff sim

def test_values_read(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        "en_start_time,sf_cold_high code=15.0,8.52519,us,schematic",
                        "en_start_final,sf_cold_high code=15.0,0.633307,V,schematic")
    assert crossings.read_values(path, "sf_cold_high") == {"en_start_time": 8.52519, "en_start_final": 0.633307}


def test_missing_values_file(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path / "values.csv", "sf_cold_high")


@pytest.mark.parametrize("lines", [
    ["start_release,sf_cold_high,0.55x,V,schematic"],
    ["start_release,sf_cold_high,,V,schematic"],
    ["start_release,sf_cold_high"],
    ["start_release,fs_hot_low,0.354,V,schematic"],
    ["start_release,sf_cold_high,0.554,V,schematic", "start_release,sf_cold_high,0.46,V,schematic"],
])
def test_garbled_values_are_refused(tmp_path, lines):
    path = write_values(tmp_path / "values.csv", *lines)
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path, "sf_cold_high")


def test_wrong_header_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nstart_release,0.46\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path, "sf_cold_high")


# outcome of one run

def test_outcome_met_and_missed(tmp_path):
    path = write_values(tmp_path / "values.csv", "start_release,sf_cold_high,0.46,V,schematic")
    [(_, value, result, note)] = crossings.outcomes(run_of(WINDOW), 0, "", path)
    assert (value, result, note) == (0.46, "met", "")

    path = write_values(tmp_path / "values.csv", "start_release,sf_cold_high,0.554,V,schematic")
    [(_, value, result, _)] = crossings.outcomes(run_of(WINDOW), 1, "", path)
    assert (value, result) == (0.554, "missed")


def test_outcome_without_value_failed_to_run(tmp_path):
    log = "row start_release, not measured: 1 of 1 runs gave no value: ngspice: exit code 1\n"
    path = write_values(tmp_path / "values.csv")
    [(_, value, result, note)] = crossings.outcomes(run_of(WINDOW), 1, log, path)
    assert value is None and result == "failed to run"
    assert "exit code 1" in note

    [(_, _, result, _)] = crossings.outcomes(run_of(WINDOW), 1, log, tmp_path / "absent.csv")
    assert result == "failed to run"


def test_outcome_one_row_of_two_missing(tmp_path):
    path = write_values(tmp_path / "values.csv", "startup_final,sf_cold_high,0.0003,V,schematic")
    final = {"name": "startup_final", "figure": "startup.vref_v", "min": 0.582, "max": 0.618}
    results = crossings.outcomes(run_of(CEILING, final, bench="startup"), 1, "", path)
    assert [result for _, _, result, _ in results] == ["failed to run", "missed"]


@pytest.mark.parametrize("value, code", [(0.46, 1), (0.554, 0), (0.46, 2)])
def test_outcome_disagreeing_with_exit_code_failed_to_run(tmp_path, value, code):
    path = write_values(tmp_path / "values.csv", f"start_release,sf_cold_high,{value},V,schematic")
    [(_, _, result, note)] = crossings.outcomes(run_of(WINDOW), code, "", path)
    assert result == "failed to run"
    assert f"exited {code}" in note


# scratch configuration

def write_configuration(folder):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "chip.limits.toml").write_text(
        'kind = "models"\nkit = "ihp-sg13g2"\n[models]\nno_liberty = "analog"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
        '[[spec]]\nname = "pm"\nfigure = "loop.pm_deg"\nmin = 55\n'
        '[[spec]]\nname = "vref_tt"\nfigure = "op.vref_v"\nmin = 0.594\nmax = 0.606\ncorners = ["tt"]\nreason = "typical"\n'
        '[[spec]]\nname = "sigma"\nfigure = "op.vref_v"\nsamples = 30\nstatistic = "sigma/mean"\nmax = 0.02\n'
        '[[spec]]\nname = "tc"\nfigure = "drift.tc_ppm"\nmax = 75\n')
    source = folder / "signoff" / "chip.toml"
    source.write_text(
        'include = "signoff/chip.limits.toml"\n'
        '[library]\ncells = ["a"]\nschematic = "circuits/{cell}.spice"\n'
        '[spice]\noptions = "reltol=1e-4"\n'
        '[[bench]]\nname = "loop"\ndeck = "benches/loop.sp"\npost = "python3 -m measure loop"\n'
        '[[bench]]\nname = "en_start"\ndeck = "benches/en_start.sp"\n'
        '[[bench]]\nname = "drift"\ndeck = "benches/drift.sp"\n'
        '[[spec]]\nname = "en_time"\nfigure = "en_start.time_us"\nmax = 50\nat = {temp = [-40, 85], code = [0, 15]}\n'
        '[[spec]]\nname = "en_final"\nfigure = "en_start.vref_v"\nmin = 0.52\nat = {temp = [-40, 85], code = [0, 15]}\n'
        '[[spec]]\nname = "stretchy"\nfigure = "loop.gm"\nmax = 1\nstretch = true\n')
    return source


def test_scratch_configuration(tmp_path):
    source = write_configuration(tmp_path)
    table = [("x_cold", "ss", "wcs", -40, 1.32), ("y_hot", "sf", "typ", 85, 1.08)]
    text, rows = crossings.scratch_config(source, table, ["loop", "en_start"])
    written = tomllib.loads(text)

    assert "include" not in written
    assert written["kind"] == "models" and written["models"] == {"no_liberty": "analog"}
    assert written["spice"] == {"options": "reltol=1e-4"}
    assert [bench["name"] for bench in written["bench"]] == ["loop", "en_start"]
    assert written["corner"] == [
        {"name": "x_cold", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
        {"name": "y_hot", "process": "sf", "vdd": 1.08, "temp": 85},
    ]
    assert [row["name"] for row in written["spec"]] == ["pm", "en_time", "en_final"]
    assert written["spec"][1]["at"] == {"code": [0, 15]}
    assert "at" not in written["spec"][0]
    assert written["spec"] == rows


def test_missing_bench_is_refused(tmp_path):
    source = write_configuration(tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.scratch_config(source, [("x", "ss", "wcs", -40, 1.32)], ["loop", "psrr"])


def test_runs_cover_every_code():
    rows = [{"name": "en_time", "figure": "en_start.time_us", "max": 50, "at": {"code": [0, 15]}},
            {"name": "pm", "figure": "loop.pm_deg", "min": 55}]
    runs = crossings.runs_of(rows, [("a", "ss", "wcs", -40, 1.32)], ["en_start", "loop"])
    assert [(run.bench, run.at) for run in runs] == [("en_start", {"code": 0}), ("en_start", {"code": 15}), ("loop", {})]
    assert runs[1].command()[-2:] == ["--at", "code=15"]
    assert runs[1].folder.endswith("a/en_start_code15")


def test_runs_refuse_unjudged_bench_and_uneven_sweeps():
    rows = [{"name": "en_time", "figure": "en_start.time_us", "max": 50, "at": {"code": [0, 15]}},
            {"name": "en_final", "figure": "en_start.vref_v", "min": 0.52, "at": {"code": [0]}}]
    with pytest.raises(crossings.CrossingError):
        crossings.runs_of(rows, [("a", "ss", "wcs", -40, 1.32)], ["en_start"])
    with pytest.raises(crossings.CrossingError):
        crossings.runs_of(rows[:1], [("a", "ss", "wcs", -40, 1.32)], ["en_start", "psrr"])


def test_project_configuration_gives_every_row():
    text, rows = crossings.scratch_config(ROOT / crossings.SOURCE, crossings.CROSSINGS, crossings.BENCHES)
    written = tomllib.loads(text)
    assert sorted(row["name"] for row in rows) == sorted([
        "vref_corners", "psrr", "phase_margin", "startup_time", "startup_final",
        "en_start_time", "en_start_final", "trim_switch_resistance", "start_release"])
    assert len(written["corner"]) == 16
    assert len(crossings.runs_of(rows, crossings.CROSSINGS, crossings.BENCHES)) == 16 * 8


# document

def test_report_first_line_counts_and_unmet_rows(tmp_path):
    table = [
        ("sf_cold_high", "start_window", "release_v", "0.554 V", "missed", "0.37 to 0.545 V", "signoff sim a", ""),
        ("sf_cold_high", "op", "vref_v", "0.6 V", "met", "0.582 to 0.618 V", "signoff sim b", ""),
        ("sf_cold_high", "loop", "pm_deg", "no value", "failed to run", "at least 55 deg", "signoff sim c", "timestep"),
    ]
    text = crossings.report([("sf_cold_high", "sf", "typ", -40, 1.32)], table, ["schematic"], ("commit a", "commit a"))
    lines = text.splitlines()
    assert lines[0].startswith("<!-- generated by make crossings")
    assert "Of 3 rows, 1 were met, 1 missed and 1 failed to run." in text
    assert "| sf_cold_high | start_window | release_v | 0.554 V | 0.37 to 0.545 V | missed |" in lines
    assert "| sf_cold_high | loop | pm_deg | no value | at least 55 deg | failed to run |" in lines
    assert "| sf_cold_high | sf | typical | -40 | 1.32 |" in lines
    assert "on commit a, netlist: schematic" in text

    moved = crossings.report([], table, ["schematic"], ("commit a", "commit b"))
    assert "starting on commit a and ending on commit b" in moved


def test_netlists_used(tmp_path):
    for crossing, netlist in (("a", "schematic"), ("b", "schematic"), ("c", "")):
        folder = tmp_path / crossing / "op" / "spec"
        folder.mkdir(parents=True)
        write_values(folder / "values.csv", f"vref_corners,{crossing},0.6,V,{netlist}")
    assert crossings.netlists_used(tmp_path) == ["an unnamed netlist", "schematic"]
    assert crossings.netlists_used(tmp_path / "none") == []


def test_same_inputs_needs_two_clean_commits():
    assert crossings.same_inputs("commit HEAD", "commit HEAD")
    assert not crossings.same_inputs("commit HEAD", "commit HEAD with uncommitted changes to circuits/sbgr.spice")
    assert not crossings.same_inputs("an unknown revision", "commit HEAD")
