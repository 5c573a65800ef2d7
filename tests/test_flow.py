import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def reports(**changes):
    files = {
        "sta-slow": CASES / "sta_slow.log",
        "sta-fast": CASES / "sta_fast.log",
        "route-log": CASES / "route_clean.log",
        "route-drc": CASES / "route_clean.rpt",
        "antenna": CASES / "antenna_clean.log",
        "klayout-drc": CASES / "drc_clean.lyrdb",
    }
    files.update({name.replace("_", "-"): path for name, path in changes.items()})
    arguments = []
    for name, path in files.items():
        arguments += [f"--{name}", str(path)]
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"), *arguments],
        capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""


def session(*lines):
    return "\n".join(["OpenROAD 26Q2", *lines]) + "\n"


# known answers

def test_clean_run():
    assert printed(reports()) == {
        "slack_slow_ns": 0.4252, "slack_fast_ns": 0.1479, "violations": 0}


def test_violations_add_up():
    values = printed(reports(
        route_log=CASES / "route_dirty.log", route_drc=CASES / "route_dirty.rpt",
        antenna=CASES / "antenna_dirty.log", klayout_drc=CASES / "drc_dirty.lyrdb"))
    assert values["violations"] == 2 + 1 + 1


def test_density_rules_left_out():
    clean = (CASES / "drc_clean.lyrdb").read_text()
    dirty = (CASES / "drc_dirty.lyrdb").read_text()
    assert figures.layout_violations(clean) == 0
    assert figures.layout_violations(dirty) == 1


def test_last_router_count():
    log = (CASES / "route_dirty.log").read_text()
    report = (CASES / "route_dirty.rpt").read_text()
    assert figures.route_violations(log, report) == 2


# worst of setup and hold

@pytest.mark.parametrize("order", [1, -1])
def test_setup_worse(order):
    lines = ["worst slack max -0.3100", "worst slack min 0.2000"][::order]
    assert figures.worst_slack(session(*lines)) == -0.31


@pytest.mark.parametrize("order", [1, -1])
def test_hold_worse(order):
    lines = ["worst slack max 11.3615", "worst slack min -0.0420"][::order]
    assert figures.worst_slack(session(*lines)) == -0.042


# missing or garbled reports

def test_missing_report(tmp_path):
    assert_refused(reports(sta_fast=tmp_path / "sta_fast.log"))
    assert_refused(reports(route_drc=tmp_path / "5_route_drc.rpt"))


@pytest.mark.parametrize("lines", [
    ["worst slack max 11.3615"],
    ["worst slack min 0.4252"],
    ["worst slack max 11.3615", "worst slack min INF"],
    ["worst slack max 11.3615", "worst slack min 0.42.52"],
    ["worst slack max 11.3615", "worst slack min"],
    ["worst slack max 11.3615", "worst slack min 0.4252", "worst slack min 0.1000"],
    ["[WARNING STA-0366] port 'trim' not found.", "worst slack max 11.3615",
     "worst slack min 0.4252"],
])
def test_garbled_timing(lines):
    with pytest.raises(figures.FigureError):
        figures.worst_slack(session(*lines))


def test_garbled_timing_refused(tmp_path):
    path = tmp_path / "sta_slow.log"
    path.write_text(session("worst slack max 11.3615", "worst slack min nan"))
    assert_refused(reports(sta_slow=path))


def test_router_report_disagrees():
    log = (CASES / "route_clean.log").read_text()
    report = (CASES / "route_dirty.rpt").read_text()
    with pytest.raises(figures.FigureError):
        figures.route_violations(log, report)


def test_router_without_count():
    with pytest.raises(figures.FigureError):
        figures.route_violations("[INFO DRT-0194] Start detail routing.\n", "")
    with pytest.raises(figures.FigureError):
        figures.route_violations(
            (CASES / "route_clean.log").read_text(), "Short at Metal2\n")


@pytest.mark.parametrize("log", [
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n",
    "",
])
def test_garbled_antenna(log):
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(log)


def test_garbled_layout_report(tmp_path):
    text = (CASES / "drc_dirty.lyrdb").read_text()
    with pytest.raises(figures.FigureError):
        figures.layout_violations(text[: len(text) // 2])
    with pytest.raises(figures.FigureError):
        figures.layout_violations("<report-database></report-database>")
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text.replace("<multiplicity>1</multiplicity>", "<multiplicity>x</multiplicity>"))
    assert_refused(reports(klayout_drc=path))
