import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path("benches/logic/run.sh")
PARTS = ["benches/logic", "rtl", "model", "tests/cases/model_params.txt", "tests/faults"]
FIGURE = re.compile(r"^(failures|unknowns) = (\d+)$", re.M)


def copy_project(tmp_path):
    project = tmp_path / "project"
    for part in PARTS:
        source, target = ROOT / part, project / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    return project


def plant(project, patch):
    subprocess.run(["patch", "-p1", "--batch", "-i", f"tests/faults/{patch}"], cwd=project, check=True, capture_output=True)


def run(project, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run(["bash", str(project / SCRIPT)], cwd=work, capture_output=True, text=True, env=environment)
    return done, dict((name, int(value)) for name, value in FIGURE.findall(done.stdout))


def refused(done, figures):
    return done.returncode != 0 and not figures


def test_clean_rtl(tmp_path):
    done, figures = run(copy_project(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": 0, "unknowns": 0}
    assert (tmp_path / "work/sbgr_trim_tb.log").exists()


def test_reset_to_minus8_fails(tmp_path):
    project = copy_project(tmp_path)
    plant(project, "trim_reset_minus8.patch")
    done, figures = run(project, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] >= 4
    assert figures["unknowns"] == 0
    assert "reset: pins 0000, expected 1000" in done.stdout


@pytest.mark.parametrize("patch", ["trim_falling_edge.patch", "trim_double_step.patch", "trim_inverted_sign.patch"])
def test_wrong_edge_step_or_sign_fails(tmp_path, patch):
    project = copy_project(tmp_path)
    plant(project, patch)
    done, figures = run(project, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0
    assert figures["unknowns"] == 0


def test_register_without_reset_leaves_unknowns(tmp_path):
    project = copy_project(tmp_path)
    plant(project, "trim_no_reset.patch")
    done, figures = run(project, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["unknowns"] == 4
    assert figures["failures"] > 0


def test_missing_parameter_file(tmp_path):
    project = copy_project(tmp_path)
    (project / "tests/cases/model_params.txt").unlink()
    done, figures = run(project, tmp_path)
    assert refused(done, figures)
    assert "no parameter file" in done.stderr


def test_garbled_parameter_file(tmp_path):
    project = copy_project(tmp_path)
    params = project / "tests/cases/model_params.txt"
    params.write_text(params.read_text().replace("n_r2 125", "n_r2 one hundred"))
    done, figures = run(project, tmp_path)
    assert refused(done, figures)


def test_compile_error(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl/sbgr_trim.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    done, figures = run(project, tmp_path)
    assert refused(done, figures)


@pytest.mark.parametrize("cut", ["$finish;", "$display(\"failures = %0d\", failures);"])
def test_bench_that_does_not_finish(tmp_path, cut):
    project = copy_project(tmp_path)
    bench = project / "benches/logic/sbgr_trim_tb.sv"
    text = bench.read_text()
    assert cut in text
    bench.write_text(text.replace(cut, "", 1))
    done, figures = run(project, tmp_path)
    assert refused(done, figures)


def test_bench_that_skips_a_check(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "benches/logic/sbgr_trim_tb.sv"
    text = bench.read_text()
    line = '    check(pins === 4\'b1000, $sformatf("after reset: pins %b, expected 1000", pins));\n'
    assert line in text
    bench.write_text(text.replace(line, ""))
    done, figures = run(project, tmp_path)
    assert refused(done, figures)
    assert "101 checks, not 102" in done.stderr
