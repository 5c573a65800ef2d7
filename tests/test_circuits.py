import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
OWN = {"sbgr", "sbgr_core", "sbgr_amp", "sbgr_start", "sbgr_out"}


def instances(path):
    for line in path.read_text().splitlines():
        line = re.split(r"\s[;$]\s", line)[0].strip()
        if line.lower().startswith("x"):
            yield line.split()


def ports():
    found = {}
    for path in CIRCUITS.glob("*.spice"):
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                found[fields[1]] = fields[2:]
    return found


def test_own_subcircuits_are_all_found():
    assert set(ports()) == OWN


def test_starter_ports():
    assert ports()["sbgr_start"] == ["vdd", "vss", "en", "gate", "holdb"]


DECKS = sorted([*CIRCUITS.glob("*.spice"), *BENCHES.glob("*.sp"), *BENCHES.glob("*.inc")])


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_instances_of_own_subcircuits_match_their_ports(path):
    counts = {name: len(names) for name, names in ports().items()}
    for fields in instances(path):
        nodes = [field for field in fields[1:] if "=" not in field]
        if nodes and nodes[-1] in counts:
            assert len(nodes) - 1 == counts[nodes[-1]], fields


def test_every_starter_instance_is_checked():
    users = sorted(path.name for path in DECKS
                   if any(fields[-1] == "sbgr_start" for fields in instances(path)))
    assert users == ["loop.sp", "sbgr.spice", "start_offset.sp", "start_window.sp"]


def test_core_netlist_is_the_generator_output(tmp_path):
    committed = (CIRCUITS / "sbgr_core.spice").read_text()
    copy = tmp_path / "gen_core.py"
    copy.write_text((CIRCUITS / "gen_core.py").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "sbgr_core.spice").read_text() == committed


@pytest.mark.parametrize("name", sorted(OWN))
def test_no_multiplier_on_own_subcircuits(name):
    for fields in instances(CIRCUITS / f"{name}.spice"):
        if fields[-1] in OWN or any(f in OWN for f in fields):
            assert not any(f.lower().startswith("m=") for f in fields), fields


def test_matched_core_devices_are_single_instances():
    for fields in instances(CIRCUITS / "sbgr_core.spice"):
        settings = [f.lower() for f in fields if "=" in f]
        assert not any(s.startswith(("m=", "nx=")) for s in settings), fields
        assert "ng=" not in " ".join(settings) or "ng=1" in settings, fields


def test_core_unit_counts():
    text = (CIRCUITS / "sbgr_core.spice").read_text()
    assert len(re.findall(r"^xq1_\d+ va va vss vss npn13G2$", text, re.M)) == 16
    assert len(re.findall(r"^xq2_\d+ vq2 vq2 vss vss npn13G2$", text, re.M)) == 128
    units = re.findall(r"^xr2\S* \S+ \S+ vss rppd w=1u l=18u$", text, re.M)
    assert len(units) == 117 + 8 + 4 + 2 + 1
