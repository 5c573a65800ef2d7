import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import simulate


def included(text):
    return [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]


def test_leaves_missing_from_the_netlist_come_from_their_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sbgr_core vdd vss gate\n.ends\n")
    assert included(simulate.surroundings(netlist))[:4] == [
        "sbgr_amp.spice", "sbgr_start.spice", "sbgr_out.spice", "sbgr.spice"]


def test_a_netlist_with_every_leaf_adds_none(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".SUBCKT {leaf} vdd vss\n.ENDS\n" for leaf in simulate.LEAVES))
    assert included(simulate.surroundings(netlist))[0] == "sbgr.spice"


def test_a_condition_rereads_the_deck_only_when_supply_or_pins_move():
    conditions = [(-40, -40, 1.2, 8), (85, 85, 1.2, 8), (1.08, 85, 1.08, 8), (7, 27, 1.08, 15)]
    assert simulate.condition_lines(conditions, 0) == ["option temp = -40"]
    assert simulate.condition_lines(conditions, 1) == ["option temp = 85"]
    assert simulate.condition_lines(conditions, 2)[:3] == [
        "alterparam level = 1.08", "alterparam code = 8", "reset"]
    assert simulate.condition_lines(conditions, 3)[1] == "alterparam code = 15"
    assert simulate.condition_lines([(7, 27, 1.2, 15)], 0)[1] == "alterparam code = 15"
