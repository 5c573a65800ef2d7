import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(folder, boxes, name="sbgr_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def run(path, top="sbgr_core", *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), top, *options], cwd=ROOT,
        capture_output=True, text=True, timeout=300)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        figure, value = line.split(" = ")
        values[figure] = float(value)
    assert set(values) == {"lub_worst_um", "wide_metal_violations"}
    return values


def assert_refused(path, top="sbgr_core", *options):
    result = run(path, top, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


# substrate tie and N+ areas

def tie(x0, y0, x1, y1, contact=True):
    boxes = [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]
    if contact:
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        boxes.append((CONT, (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)))
    return boxes


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def lub(folder, boxes):
    return figures(write_gds(folder, boxes))["lub_worst_um"]


def area_beyond(side, start, end):
    # an N+ area from start to end um beyond the tie edge on the given side
    x0, x1 = sorted((side * (1 + start), side * (1 + end)))
    return nplus(x0, 0.5, x1, 1.5)


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("side", [1, -1])
def test_lub_takes_the_farther_area(tmp_path, far_first, side):
    near = area_beyond(side, 10, 12)
    far = area_beyond(side, 22, 24)
    boxes = tie(-1, 0, 1, 2) + (far + near if far_first else near + far)
    assert lub(tmp_path, boxes) == pytest.approx(24.0, abs=0.05)


def test_lub_reads_through_the_hierarchy(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("sbgr_core")
    device = layout.create_cell("device")
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0.5, 2, 1.5))
    for layer, box in tie(-1, 0, 1, 2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x in (11, 23):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, 0))))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    assert figures(path)["lub_worst_um"] == pytest.approx(24.0, abs=0.05)


@pytest.mark.parametrize("reach, below", [(19.9, True), (20.1, False)])
def test_lub_either_side_of_the_limit(tmp_path, reach, below):
    boxes = tie(-2, 0, 0, 2) + nplus(18, 0.5, reach, 1.5)
    worst = lub(tmp_path, boxes)
    assert worst == pytest.approx(reach, abs=0.01)
    assert (worst < 20.0) == below


def test_lub_worst_point_inside_an_edge(tmp_path):
    boxes = tie(-2, 0, 0, 2) + tie(36, 0, 38, 2) + nplus(1, 0.5, 35, 1.5)
    assert lub(tmp_path, boxes) == pytest.approx(18.0, abs=0.01)


def test_lub_worst_point_inside_an_area(tmp_path):
    boxes = nplus(0, 0, 30, 30)
    for x in (-3, 31):
        for y in (-3, 31):
            boxes += tie(x, y, x + 2, y + 2)
    assert lub(tmp_path, boxes) == pytest.approx(16 * math.sqrt(2), abs=0.01)


def test_lub_inside_a_guard_ring(tmp_path):
    # four bars that merge into one tie with a hole around the N+ area
    boxes = []
    for bar in ((-2, -2, 42, 0), (-2, 40, 42, 42), (-2, 0, 0, 40), (40, 0, 42, 40)):
        boxes += tie(*bar)
    boxes += nplus(5, 5, 35, 35) + nplus(45, 19, 46, 21)
    assert lub(tmp_path, boxes) == pytest.approx(20.0, abs=0.01)


def test_lub_diagonal_distance(tmp_path):
    boxes = tie(-2, -2, 0, 0) + nplus(3, 4, 6, 8)
    assert lub(tmp_path, boxes) == pytest.approx(10.0, abs=0.01)


def test_lub_ignores_nwell_and_uncontacted_p_plus(tmp_path):
    boxes = tie(-2, 0, 0, 2) + nplus(10, 0.5, 15, 1.5)
    boxes += tie(16, 0, 18, 2, contact=False)
    boxes += nplus(40, 0, 50, 2) + [(NWELL, (39, -1, 51, 3))]
    assert lub(tmp_path, boxes) == pytest.approx(15.0, abs=0.01)


def test_lub_without_n_plus_reads_zero(tmp_path):
    boxes = tie(-2, 0, 0, 2) + [(METAL1, (0, 0, 1, 1))]
    assert lub(tmp_path, boxes) == 0.0


def test_lub_without_a_tie_fails(tmp_path):
    boxes = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2, contact=False)
    assert_refused(write_gds(tmp_path, boxes))


# wide-metal spacing

RULES = {
    "M1.e": ([METAL1], 0.22, 0.3, 1.0, 0.2),
    "M1.f": ([METAL1], 0.6, 10.0, 10.0, 0.2),
    "Mn.e": ([METAL2, METAL3, METAL4, METAL5], 0.24, 0.39, 1.0, 0.2),
    "Mn.f": ([METAL2, METAL3, METAL4, METAL5], 0.6, 10.0, 10.0, 0.2),
    "TM2.bR": ([TOPMETAL2], 5.0, 5.0, 50.0, 2.0),
}


def line_pair(layer, y, width, run, gap, narrow):
    # a long line of the given width and a narrow neighbour above it
    wide = (layer, (0, y, run + 4 * width + 10, y + width))
    start = 2 * width + 5
    neighbour = (layer, (start, y + width + gap, start + run, y + width + gap + narrow))
    return [wide, neighbour]


def wide_count(folder, boxes):
    return figures(write_gds(folder, boxes))["wide_metal_violations"]


@pytest.mark.parametrize("rule", sorted(RULES))
def test_wide_metal_thresholds(tmp_path, rule):
    # each combination is drawn a different number of times, so the total
    # tells which one was flagged
    layers, space, width, run, narrow = RULES[rule]
    step = 0.005
    combinations = [
        (line_width, line_run, gap)
        for line_width in (width - step, width + step)
        for line_run in (run - step, run + step)
        for gap in (space - step, space + step)]
    boxes = []
    y = 0.0
    for layer in layers:
        for copies, combination in enumerate(combinations, start=1):
            for _ in range(copies):
                boxes += line_pair(layer, y, *combination, narrow)
                y += 3 * (width + space + narrow) + 10
    flagged = combinations.index((width + step, run + step, space - step)) + 1
    assert wide_count(tmp_path, boxes) == flagged * len(layers)


@pytest.mark.parametrize("layer, expected", [(METAL1, 1), (METAL2, 0), (METAL5, 0)])
def test_metal1_width_is_not_metal2_width(tmp_path, layer, expected):
    boxes = line_pair(layer, 0, 0.35, 2.0, 0.215, 0.2)
    assert wide_count(tmp_path, boxes) == expected


def test_two_wide_lines_are_one_violation(tmp_path):
    boxes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.73, 5, 1.23))]
    assert wide_count(tmp_path, boxes) == 1


def test_wide_line_between_two_neighbours(tmp_path):
    boxes = [(METAL3, (0, 0, 5, 0.5)), (METAL3, (1, 0.72, 3, 0.92)), (METAL3, (1, -0.42, 3, -0.22))]
    assert wide_count(tmp_path, boxes) == 2


def test_line_between_plates_shields_them(tmp_path):
    # the line between the plates breaks M1.e and M1.f on both sides, and it
    # shields the plates, 0.52 apart, from each other
    boxes = [(METAL1, (0, 0, 12, 12)), (METAL1, (0, 12.18, 12, 12.34)), (METAL1, (0, 12.52, 12, 24))]
    assert wide_count(tmp_path, boxes) == 4


@pytest.mark.parametrize("inductor, expected", [(False, 1), (True, 0)])
def test_topmetal2_under_an_inductor_is_not_wide(tmp_path, inductor, expected):
    boxes = line_pair(TOPMETAL2, 0, 6.0, 60.0, 4.9, 2.0)
    if inductor:
        boxes.append((IND, (-1, -1, 100, 7)))
    assert wide_count(tmp_path, boxes) == expected


def test_wide_part_of_a_line_sets_the_run(tmp_path):
    # a 0.2 line widened to 0.5 on its far side faces the neighbour with one
    # straight edge, but only the widened stretch counts as run
    boxes = [(METAL2, (0, 0.3, 5, 0.5)), (METAL2, (2, 0, 2.9, 0.3)), (METAL2, (0, 0.73, 5, 0.93))]
    assert wide_count(tmp_path, boxes) == 0
    boxes[1] = (METAL2, (2, 0, 3.1, 0.3))
    assert wide_count(tmp_path, boxes) == 1


# unreadable input

def test_missing_gds_fails(tmp_path):
    assert_refused(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_refused(path)


def test_text_file_as_gds_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("sbgr_core layout\n")
    assert_refused(path)


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, tie(-2, 0, 0, 2) + nplus(5, 0, 7, 2), name="other")
    assert_refused(path)


# netlist of the same cell

def test_netlist_that_defines_the_cell(tmp_path):
    path = write_gds(tmp_path, tie(-2, 0, 0, 2) + nplus(5, 0.5, 7, 1.5))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt sbgr_core vdd vss\n.ends\n")
    result = run(path, "sbgr_core", "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    assert "lub_worst_um = 7.000" in result.stdout.splitlines()


def test_netlist_of_another_cell_fails(tmp_path):
    path = write_gds(tmp_path, tie(-2, 0, 0, 2) + nplus(5, 0.5, 7, 1.5))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt sbgr_amp vdd vss\n.ends\n")
    assert_refused(path, "sbgr_core", "--netlist", str(netlist))
    assert_refused(path, "sbgr_core", "--netlist", str(tmp_path / "absent.spice"))
