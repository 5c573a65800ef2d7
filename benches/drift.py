#!/usr/bin/env python3
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import drift
from simulate import command, environment, settle

TEMPS = [-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 85]
PINS = 8


def main():
    folder, header, netlist, _, vdd = environment()
    values, again = settle(folder, "points", header, netlist, [(t, t, vdd, PINS) for t in TEMPS])

    with open(folder / "drift.dat", "w") as table:
        for t in TEMPS:
            vref, ibias, _ = values[t]
            table.write(f"{t:g} {vref:.9e} {t:g} {ibias:.9e}\n")
    figures = drift.measure(folder)

    print(f"drift: {len(TEMPS) - len(again)} temperatures settled from newton's point, "
          f"{len(again)} powered up ({' '.join(f'{t:g}' for t in again) or 'none'})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"powered_up = {len(again)}")


if __name__ == "__main__":
    command(main, "drift")
