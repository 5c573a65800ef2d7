#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import MeasureError, startup
from measure import model as sbgr
from simulate import (bias_load, command, deck, environment, finish, run, settle_finish, settle_start,
                      start, surroundings)

TEMPS = [-40, -20, 0, 27, 45, 65, 85]
SWEEP_VDD = 1.2
TRIM_CODES = [-8, 7]
LINE_VDD = [1.08, 1.32]
ITERATIONS = 8
OFFSET_SPAN = 3e-3
OFFSET_STEP = 1e-6


# block simulations

def resistor_run(folder, header, netlist, core):
    body = [f"vr a 0 10m", f"xr a 0 0 rppd {core.resistor_unit}", ".control", "set num_threads=1", "set numdgt=10"]
    for t in TEMPS:
        body += [f"option temp = {t}", "op", "let r = -0.01/i(vr)", f"echo rt {t}", "print r"]
    body += [".endc"]
    text = run(folder, "resistor", deck("rppd unit against temperature", header, netlist, "\n".join(body)))
    return sbgr.by_temperature(sbgr.printed(text, "rt", ["r"]), TEMPS, "resistor")[:, 0]


def bipolar_run(folder, header, netlist, q1, q2, currents1, currents2, step):
    body = ["iq1 0 c1 10n", f"xq1 c1 c1 0 0 {q1}", "iq2 0 c2 1n", f"xq2 c2 c2 0 0 {q2}",
            ".control", "set num_threads=1", "set numdgt=10"]
    for t, i1, i2 in zip(TEMPS, currents1, currents2):
        body += [f"alter iq1 dc = {i1:.9e}", f"alter iq2 dc = {i2:.9e}", f"option temp = {t}", "op",
                 f"echo vbe {t}", "print v(c1) v(c2)"]
    body += [".endc"]
    text = run(folder, f"bipolars{step}", deck("q1 and q2 units at their own currents", header,
                                               netlist, "\n".join(body)))
    table = sbgr.by_temperature(sbgr.printed(text, "vbe", ["v(c1)", "v(c2)"]), TEMPS, "bipolars")
    return table[:, 0], table[:, 1]


def source_run(folder, header, netlist, pmos, drains_a, drains_ref):
    """One core pmos half at va, one at vref, and the mp4 pair into the bias load, gates swept."""
    body = [f"vsup vdd 0 {SWEEP_VDD}", "vg g 0 0.6", "vda da 0 0.6", "vdr dr 0 0.6",
            f"xa da g vdd vdd {pmos}", f"xr dr g vdd vdd {pmos}",
            f"xb1 pin g vdd vdd {pmos}", f"xb2 pin g vdd vdd {pmos}",
            "vm pin load 0", f"xload load load 0 0 {bias_load()}",
            ".control", "set num_threads=1", "set numdgt=10"]
    for t, va, vr in zip(TEMPS, drains_a, drains_ref):
        body += [f"alter vda dc = {va:.6f}", f"alter vdr dc = {vr:.6f}", f"option temp = {t}",
                 f"dc vg {SWEEP_VDD - 0.95:.3f} {SWEEP_VDD - 0.2:.3f} 0.5m",
                 "let ia = i(vda)", "let ir = i(vdr)", "let im = i(vm)",
                 f"wrdata sources_{t}.dat ia ir im v(pin)", "destroy all"]
    body += [".endc"]
    run(folder, "sources", deck("core pmos at both drain voltages", header, netlist, "\n".join(body)))
    return [sbgr.read_sweep(folder / f"sources_{t}.dat", 4) for t in TEMPS]


def amplifier_run(folder, header, netlist, taps, gates):
    """Input offset of sbgr_amp with its bias and output at the core's gate voltage."""
    body = [f"vsup vdd 0 {SWEEP_VDD}", f"ven en 0 {SWEEP_VDD}", f"vhold holdb 0 {SWEEP_VDD}",
            "vtb tb 0 0.3", "vdiff ta tb 0", "vbias pbias 0 0.6",
            "xamp vdd 0 en holdb ta tb pbias gate sbgr_amp",
            ".control", "set num_threads=1", "set numdgt=10"]
    for t, tap, gate in zip(TEMPS, taps, gates):
        body += [f"alter vtb dc = {tap:.6f}", f"alter vbias dc = {gate:.6f}", f"option temp = {t}",
                 f"dc vdiff {-OFFSET_SPAN:g} {OFFSET_SPAN:g} {OFFSET_STEP:g}",
                 f"wrdata amplifier_{t}.dat v(gate)", "destroy all"]
    body += [".endc"]
    run(folder, "amplifier", deck("amplifier offset at the operating point", header, netlist,
                                  "\n".join(body)))
    offsets = []
    for t, gate in zip(TEMPS, gates):
        swept, (output,) = sbgr.read_sweep(folder / f"amplifier_{t}.dat", 1)
        offsets.append(sbgr.crossing(swept, output, gate))
    return np.array(offsets)


# whole circuit

def startup_deck(header, netlist, vdd):
    body = (surroundings() + f"vsup vs 0 pwl(0 0 2u 0 12u {vdd})\neen enp 0 vdd 0 1\n"
            ".control\nset num_threads=1\nsave v(vref) i(vmirror)\ntran 20n 150u 0 100n\n"
            "wrdata startup.dat v(vref) i(vmirror)\n.endc")
    return deck("sbgr start-up from a 10 us supply ramp", header, netlist, body)


# the model in icarus

def model_run(folder, points):
    lines = [f"{t:g} {v:g} {c:d}" for t, v, c in points]
    (folder / "points.txt").write_text("\n".join(lines) + "\n")
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-o", "model_points.vvp", str(ROOT / "model" / "sbgr_model.sv"),
         str(ROOT / "benches" / "model_points.sv")], cwd=folder, capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise MeasureError(f"iverilog: {compile_log.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", "model_points.vvp", "+sbgr_params=params.txt",
                             "+points=points.txt"], cwd=folder, capture_output=True, text=True)
    (folder / "model_points.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"vvp: {(result.stdout + result.stderr).strip()}")
    rows = sbgr.tagged(result.stdout, "point", 5)
    if len(rows) != len(points):
        raise MeasureError(f"the model answered {len(rows)} of {len(points)} points")
    return rows


def main():
    folder, header, netlist, corner_temp, corner_vdd = environment()
    core = sbgr.Core(netlist.read_text())

    # counts as extracted
    q2_node = core.q2_node()
    n_q1, q1 = core.diodes("va")
    n_q2, q2 = core.diodes(q2_node)
    n_r1 = core.units("va", "vss")
    n_r1_b = core.units("vb", "vss")
    n_r0 = core.units("vb", q2_node)
    n_r2 = core.units("vref", "vss", grounded=("s2", "s1", "s0"))
    taps = core.tap("va", "ta"), core.tap("vb", "tb")
    if abs(n_r1 - n_r1_b) > 1e-6 * n_r1 or abs(taps[0] - taps[1]) > 1e-9:
        raise MeasureError(f"the dividers differ: {n_r1:g} and {n_r1_b:g} units, taps {taps}")
    _, pmos = core.source("va")
    if core.source("vref")[1] != pmos or core.source("ibias")[1] != pmos:
        raise MeasureError("mp1, mp3 and mp4 differ in size")

    # whole circuit, started first because it runs longest
    code_runs = [0] + TRIM_CODES
    sweep = settle_start(folder, "sweep", header, netlist, [(t, t, SWEEP_VDD, 8) for t in TEMPS])
    line = settle_start(folder, "line", header, netlist,
                        [(level, corner_temp, level, 8) for level in LINE_VDD])
    trim = settle_start(folder, "trim", header, netlist, [(c, 27, SWEEP_VDD, c + 8) for c in code_runs])
    ramp = start(folder, "startup", startup_deck(header, netlist, corner_vdd))

    # unit resistor, then the bipolars at the currents that the core equations give them
    resistance = resistor_run(folder, header, netlist, core)
    bipolar = np.full(len(TEMPS), 0.46e-6)
    for step in range(ITERATIONS):
        vbe1, vbe2 = bipolar_run(folder, header, netlist, q1, q2, bipolar / n_q1, bipolar / n_q2, step)
        updated, current = sbgr.branch_currents(vbe1, vbe2, resistance, n_r1, n_r0)
        change = np.abs(updated / bipolar - 1).max()
        bipolar = updated
        if change < 1e-5:
            break
    else:
        raise MeasureError(f"the bipolar currents still moved by {change:.2g} after {ITERATIONS} runs")
    vbe1, vbe2 = bipolar_run(folder, header, netlist, q1, q2, bipolar / n_q1, bipolar / n_q2, "s")
    bipolar, current = sbgr.branch_currents(vbe1, vbe2, resistance, n_r1, n_r0)

    # pmos output conductance at the drains of mp1, mp3 and mp4
    vref_first = current * n_r2 * resistance
    sweeps = source_run(folder, header, netlist, pmos, vbe1, vref_first)
    spans, ratios, fit_temps, pins, gates = [], [], [], [], []
    for t, va, (gate, (i_a, i_r, i_m, v_pin)) in zip(TEMPS, vbe1, sweeps):
        k = TEMPS.index(t)
        at = sbgr.crossing(gate, np.log(i_a), np.log(current[k] / 2))
        gates.append(at)
        i_a_at = current[k] / 2
        pin = np.interp(at, gate, v_pin)
        spans += [vref_first[k] - va, pin - va]
        ratios += [np.interp(at, gate, i_r) / i_a_at, np.interp(at, gate, i_m) / (2 * i_a_at)]
        fit_temps += [t, t]
        pins.append(pin)

    # amplifier offset with its inputs at the taps and its output at the gate voltage found above
    tap = taps[0]
    offsets = amplifier_run(folder, header, netlist, tap * vbe1, gates)

    # parameters
    params = {"t_ref": sbgr.T_REF}
    residuals = {}
    fitted, residuals["vbe_mv"] = sbgr.fit_vbe(TEMPS, vbe1)
    params.update(fitted)
    params["area_ratio"] = n_q2 / n_q1
    fitted, residuals["dvbe_mv"] = sbgr.fit_dvbe(TEMPS, vbe1 - vbe2, n_q2 / n_q1)
    params.update(fitted)
    fitted, residuals["r_pct"] = sbgr.fit_resistor(TEMPS, resistance)
    params.update(fitted)
    params.update({"n_r1": n_r1, "n_r0": n_r0, "n_r2": n_r2, "tap": tap})
    fitted, residuals["ratio_pct"] = sbgr.fit_lambda(fit_temps, spans, ratios)
    params.update(fitted)
    fitted, residuals["pin_mv"] = sbgr.fit_line(TEMPS, pins, "v_bias_pin")
    params.update(fitted)
    fitted, residuals["offset_mv"] = sbgr.fit_line(TEMPS, offsets, "offset")
    params.update(fitted)
    residuals = {"vbe_mv": residuals["vbe_mv"] * 1e3, "dvbe_mv": residuals["dvbe_mv"] * 1e3,
                 "r_pct": residuals["r_pct"] * 100, "ratio_pct": residuals["ratio_pct"] * 100,
                 "pin_mv": residuals["pin_mv"] * 1e3, "offset_mv": residuals["offset_mv"] * 1e3}

    # line and start-up from the whole circuit
    line_points, _ = settle_finish(*line)
    low, high = LINE_VDD[0], LINE_VDD[-1]
    params["vdd_ref"] = SWEEP_VDD
    params["line"] = (line_points[high][0] - line_points[low][0]) / (high - low)
    finish(folder, "startup", ramp)
    (folder / "startup.t0").write_text(f"{2e-6 + 10e-6 * min(1, 1.08 / corner_vdd):.9e}\n")
    settled = startup.measure(folder)
    if "time_us" not in settled:
        raise MeasureError("the whole circuit did not start, so the model has no start-up delay")
    params["vdd_on"] = 1.08
    params["t_start"] = settled["time_us"]

    order = ["t_ref", "vg0", "vbe0", "eta", "nf", "area_ratio", "dvbe_1", "dvbe_2", "r_unit",
             "r_tc1", "r_tc2", "n_r1", "n_r0", "n_r2", "tap", "offset", "offset_tc", "lambda_0",
             "lambda_1", "v_bias_pin", "v_bias_pin_tc", "vdd_ref", "line", "vdd_on", "t_start"]
    if sorted(order) != sorted(params):
        raise MeasureError(f"parameters {sorted(params)} against {sorted(order)}")
    (folder / "params.txt").write_text("".join(f"{k} {params[k]:.12g}\n" for k in order))

    # model against transistors
    points = [(t, SWEEP_VDD, 0) for t in TEMPS] + [(27, SWEEP_VDD, c) for c in TRIM_CODES]
    answers = model_run(folder, points)
    sweep_points, _ = settle_finish(*sweep)
    trim_points, _ = settle_finish(*trim)

    model_vref = {t: answers[k, 3] for k, t in enumerate(TEMPS)}
    model_ibias = {t: answers[k, 4] for k, t in enumerate(TEMPS)}
    vref = {t: sweep_points[t][0] for t in TEMPS}
    ibias = {t: sweep_points[t][1] for t in TEMPS}
    error, error_at = sbgr.worst_difference(TEMPS, model_vref, vref)
    ibias_error = {t: (model_ibias[t] - ibias[t]) / ibias[t] for t in TEMPS}
    worst_ibias, ibias_at = sbgr.worst_difference(TEMPS, ibias_error, {t: 0.0 for t in TEMPS})
    trim_error = max(abs(answers[len(TEMPS) + k, 3] - trim_points[code][0])
                     for k, code in enumerate(TRIM_CODES))

    with open(folder / "model_sweep.dat", "w") as table:
        for t in TEMPS:
            table.write(f"{t:g} {model_vref[t]:.9e} {vref[t]:.9e} {model_ibias[t]:.9e} {ibias[t]:.9e}\n")

    print(f"model against transistors at 1.2 V, code 0, worst VREF at {error_at:g} C, "
          f"worst IBIAS at {ibias_at:g} C; parameters in params.txt")
    for name in order:
        print(f"param_{name} = {params[name]:.9g}")
    for name, value in residuals.items():
        print(f"fit_{name} = {value:.4g}")
    print(f"trim_error_mv = {trim_error * 1e3:.4f}")
    print(f"vref_v = {model_vref[27]:.6f}")
    print(f"ibias_error_pct = {worst_ibias * 100:.4f}")
    print(f"error_mv = {error * 1e3:.4f}")


if __name__ == "__main__":
    command(main, "model")
