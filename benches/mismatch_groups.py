#!/usr/bin/env python3
"""Mismatch on one device group at a time, 30 fixed-seed samples each.

Every kit device outside the group gets mm_ok=0 in a scratch copy of the leaf
netlists under build/mismatch/GROUP, and benches/slope.sp runs through
`signoff sim` on that copy.  Usage:  python3 benches/mismatch_groups.py [GROUP ...]
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["sbgr_core", "sbgr_amp", "sbgr_start", "sbgr_out"]
KIT_DEVICES = re.compile(r"\s(sg13_[lh]v_[np]mos|npn13G2|rppd|rhigh|cap_cmim)\b")

# group: leaf and instance-name pattern; None keeps every device's mismatch
GROUPS = {
    "all": None,
    "bipolars": ("sbgr_core", r"xq"),
    "core_pmos": ("sbgr_core", r"xmp"),
    "resistors": ("sbgr_core", r"xr"),
    "amplifier": ("sbgr_amp", r"x"),
    "amp_pair": ("sbgr_amp", r"xmi[12]\s"),
    "amp_sinks": ("sbgr_amp", r"xmn[12]\s"),
    "amp_mirror": ("sbgr_amp", r"xml[12]\s"),
    "amp_cascodes": ("sbgr_amp", r"xmc[12]\s"),
    "amp_rest": ("sbgr_amp", r"x(mt|mb|mn[bc]|mnct|mo|mno|cc|rz|men|mhold)"),
    "starter_out": ("sbgr_start|sbgr_out", r"x"),
}


def scratch_netlists(group, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for leaf in LEAVES:
        lines = []
        for line in (ROOT / "circuits" / f"{leaf}.spice").read_text().splitlines():
            keep = GROUPS[group] is None or (
                re.fullmatch(GROUPS[group][0], leaf) and re.match(GROUPS[group][1], line))
            if not keep and line.lower().startswith("x") and KIT_DEVICES.search(line):
                line = re.split(r"\s[;$]\s", line)[0].rstrip() + " mm_ok=0"
            lines.append(line)
        (folder / f"{leaf}.spice").write_text("\n".join(lines) + "\n")


def scratch_config(group, folder):
    options = tomllib.loads((ROOT / "signoff/sbgr.toml").read_text())["spice"]["options"]
    relative = folder.relative_to(ROOT)
    text = f'''kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "mismatch decomposition only"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = {LEAVES!r}
schematic = "{relative}/{{cell}}.spice"

[spice]
options = "{options}"

[[bench]]
name = "slope"
deck = "benches/slope.sp"

[[spec]]
name = "slope"
figure = "slope.slope_uv_k"
samples = 30
max = 1e6
stretch = true
'''.replace("'", '"')
    config = folder / "mismatch.toml"
    config.write_text(text)
    return config


def read_samples(folder, count=30):
    values = {}
    for log in sorted(folder.glob("tt_sample_*/run.log")):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found = dict(re.findall(r"^(vref_v|slope_uv_k) = (\S+)$", log.read_text(), re.M))
        if len(found) != 2:
            raise SystemExit(f"sample {sample}: figures missing in {log}")
        values[sample] = (float(found["vref_v"]), float(found["slope_uv_k"]))
    if len(values) != count:
        raise SystemExit(f"{folder}: {len(values)} samples of {count}")
    return values


def summary(values):
    samples = sorted(values)
    vref = np.array([values[k][0] for k in samples])
    slope = np.array([values[k][1] for k in samples])
    worst = samples[int(np.argmax(np.abs(slope)))]
    return vref.std() / vref.mean() * 100, slope.std(), values[worst][1], worst


def run(group, cores):
    folder = ROOT / "build" / "mismatch" / group
    scratch_netlists(group, folder / "circuits")
    config = scratch_config(group, folder / "circuits")
    out = folder / "run"
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "slope", "--corner", "tt",
                    "--samples", "30", "-j", str(cores), "--out", str(out.relative_to(ROOT))],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return read_samples(out / "spec" / "slope")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("-j", type=int, default=3)
    arguments = parser.parse_args()
    print("| group | sigma(VREF)/VREF (%) | sigma(slope) (uV/K) | worst slope (uV/K) | sample |")
    print("|---|---|---|---|---|")
    for group in arguments.groups:
        values = run(group, arguments.j)
        spread, slope_spread, worst_slope, worst = summary(values)
        print(f"| {group} | {spread:.2f} | {slope_spread:.1f} | {worst_slope:.1f} | {worst} |", flush=True)
        (ROOT / "build" / "mismatch" / group / "samples.txt").write_text(
            "".join(f"{k} {values[k][0]:.6f} {values[k][1]:.3f}\n" for k in sorted(values)))


if __name__ == "__main__":
    sys.exit(main())
