#!/usr/bin/env python3
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from simulate import command, environment, settle

PINS = 8


def main():
    folder, header, netlist, temp, vdd = environment()
    values, again = settle(folder, "point", header, netlist, [(0, temp, vdd, PINS)])
    vref, ibias, supply = values[0]
    if ibias <= 0 or supply >= 0:
        raise MeasureError(f"IBIAS {ibias:g} A and supply {supply:g} A, so a probe is reversed")

    how = "powered up" if again else "settled from newton's point"
    print(f"op: {how} at {temp:g} C and {vdd:g} V")
    print(f"vref_v = {vref:.6g}")
    print(f"ibias_ua = {ibias * 1e6:.6g}")
    print(f"iq_ua = {-supply * 1e6:.6g}")
    print(f"powered_up = {len(again)}")


if __name__ == "__main__":
    command(main, "op")
