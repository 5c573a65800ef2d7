import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_groups as groups  # noqa: E402


def write_samples(folder, values):
    for sample, (vref, slope) in values.items():
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"noise\nvref_v = {vref}\nslope_uv_k = {slope}\nmore\n")


def test_summary_known_spread_and_worst():
    values = {1: (0.594, 10.0), 2: (0.606, -30.0), 3: (0.600, 20.0)}
    spread, slope_spread, worst_slope, worst = groups.summary(values)
    assert spread == pytest.approx(np.std([0.594, 0.606, 0.6]) / 0.6 * 100, rel=1e-9)
    assert slope_spread == pytest.approx(np.std([10.0, -30.0, 20.0]), rel=1e-9)
    assert (worst_slope, worst) == (-30.0, 2)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_slope_found_in_either_order(order):
    values = {order[0]: (0.6, 5.0), order[1]: (0.6, -40.0)}
    assert groups.summary(values)[2:] == (-40.0, order[1])


def test_read_samples(tmp_path):
    write_samples(tmp_path, {1: (0.6, 3.0), 2: (0.61, -4.0)})
    assert groups.read_samples(tmp_path, count=2) == {1: (0.6, 3.0), 2: (0.61, -4.0)}


def test_read_samples_refuses_a_missing_figure(tmp_path):
    write_samples(tmp_path, {1: (0.6, 3.0), 2: (0.61, -4.0)})
    (tmp_path / "tt_sample_2" / "run.log").write_text("vref_v = 0.61\n")
    with pytest.raises(SystemExit):
        groups.read_samples(tmp_path, count=2)


def test_read_samples_refuses_a_missing_sample(tmp_path):
    write_samples(tmp_path, {1: (0.6, 3.0)})
    with pytest.raises(SystemExit):
        groups.read_samples(tmp_path, count=2)


def test_scratch_netlists_keep_only_the_group(tmp_path):
    groups.scratch_netlists("amp_pair", tmp_path)
    for line in (tmp_path / "sbgr_amp.spice").read_text().splitlines():
        if line.startswith("xmi"):
            assert "mm_ok=0" not in line
        elif line.startswith("x"):
            assert line.endswith("mm_ok=0")
    core = (tmp_path / "sbgr_core.spice").read_text().splitlines()
    assert all(line.endswith("mm_ok=0") for line in core if line.startswith("x"))
