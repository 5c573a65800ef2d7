import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "skew"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "project" / "build" / "signoff" / "sbgr_skew"
    shutil.copytree(CASE / "run", folder)
    (tmp_path / "project" / "signoff").mkdir()
    shutil.copy(CASE / "sbgr_skew.toml", tmp_path / "project" / "signoff")
    return folder


def generate(run, output):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "crossings.py"), str(run), "--output", str(output)],
                          capture_output=True, text=True, timeout=60)


def test_the_run_gives_the_document(run, tmp_path):
    result = generate(run, tmp_path / "crossings.md")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "crossings.md").read_text() == (CASE / "crossings.md").read_text()


def missing_table(run):
    (run / "spec" / "table.md").unlink()


def empty_table(run):
    (run / "spec" / "table.md").write_text("\n")


def missing_report(run):
    (run / "report.json").unlink()


def missing_config(run):
    (run.parents[2] / "signoff" / "sbgr_skew.toml").unlink()


def missing_netlists(run):
    shutil.rmtree(run / "netlists")


@pytest.mark.parametrize("damage", [missing_table, empty_table, missing_report, missing_config, missing_netlists])
def test_an_incomplete_run_fails(run, tmp_path, damage):
    damage(run)
    result = generate(run, tmp_path / "crossings.md")
    assert result.returncode != 0
    assert result.stderr.startswith("crossings: ")
    assert not (tmp_path / "crossings.md").exists()
