import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import run_times


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (seconds, seconds))


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "sbgr"
    touch(folder / "spec/op/tt/run.sp", 1000)
    touch(folder / "spec/op/tt/run.log", 1050)
    touch(folder / "spec/op/tt/post.log", 1060)
    touch(folder / "spec/op/slow_cold/run.sp", 1000)
    touch(folder / "spec/op/slow_cold/run.log", 1030)
    touch(folder / "spec/model/tt/command.log.cmd", 2000)
    touch(folder / "spec/model/tt/sweep.log", 2200)
    touch(folder / "spec/model/tt/command.log", 2300)
    return folder


def test_runs_last_from_the_deck_to_the_newest_file(run):
    times = run_times.bench_times(run)
    assert times == {"model": [300.0], "op": [30.0, 60.0]}


def test_table_puts_the_costliest_bench_first(run):
    lines = run_times.table([run]).splitlines()
    assert lines[2] == "| sbgr | model | 1 | 300 | 300 |"
    assert lines[3] == "| sbgr | op | 2 | 90 | 60 |"
    assert lines[-1] == "| all | | 3 | 390 | |"


def test_a_folder_without_a_deck_is_not_a_run(run):
    touch(run / "spec/op/fast_hot/run.log", 5000)
    assert run_times.bench_times(run)["op"] == [30.0, 60.0]


@pytest.mark.parametrize("damage", ["no_spec", "no_runs"])
def test_refuses_a_folder_with_no_runs(tmp_path, damage):
    folder = tmp_path / "sbgr"
    if damage == "no_runs":
        (folder / "spec" / "op").mkdir(parents=True)
    else:
        folder.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "run_times.py"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
