#!/usr/bin/env python3
import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")


# A run lasts from the deck or command that signoff writes before the simulator starts to the
# newest file in its folder. Runs that share the cores take longer, so these are wall times.
def run_seconds(folder):
    starts = [(folder / name).stat().st_mtime for name in STARTS if (folder / name).exists()]
    if not starts:
        return None
    files = [path for path in folder.rglob("*") if path.is_file()]
    return max(path.stat().st_mtime for path in files) - min(starts)


def bench_times(run):
    """{bench: [seconds of each run]} of one configuration's run folder."""
    spec = run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{run}: no spec folder, so no testbench ran there")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        seconds = [value for value in seconds if value is not None]
        if seconds:
            times[bench.name] = seconds
    if not times:
        raise SystemExit(f"{run}: no testbench run found")
    return times


def table(runs):
    rows = []
    for run in runs:
        for bench, seconds in bench_times(run).items():
            rows.append((run.name, bench, len(seconds), sum(seconds), max(seconds)))
    rows.sort(key=lambda row: -row[3])
    lines = ["| configuration | bench | runs | seconds | longest run |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {bench} | {count} | {total:,.0f} | {longest:,.0f} |"
              for name, bench, count, total, longest in rows]
    lines.append(f"| all | | {sum(row[2] for row in rows)} | {sum(row[3] for row in rows):,.0f} | |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: run_times.py RUN_FOLDER [RUN_FOLDER ...]")
    print(table([Path(argument) for argument in sys.argv[1:]]))
