import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model as sbgr

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TEMPS = [-40, -20, 0, 27, 45, 65, 85]


def small_core():
    return sbgr.Core((CASES / "core_small.spice").read_text())


# netlist reader

def test_counts_of_the_small_core():
    core = small_core()
    assert core.units("va", "vss") == pytest.approx(14 / 3, rel=1e-9)
    assert core.units("vb", "vss") == pytest.approx(5, rel=1e-9)
    assert core.q2_node() == "vq2"
    assert core.units("vb", "vq2") == pytest.approx(2, rel=1e-9)
    assert core.units("vref", "vss", grounded=("s2", "s1", "s0")) == pytest.approx(5, rel=1e-9)
    assert core.units("vref", "vss") == pytest.approx(8, rel=1e-9)
    assert core.tap("va", "ta") == pytest.approx(2 / (14 / 3), rel=1e-9)
    assert core.tap("vb", "tb") == pytest.approx(0.4, rel=1e-9)
    assert core.diodes("va")[0] == 2
    assert core.diodes("vq2")[0] == 4
    assert core.source("ibias") == (1, "sg13_lv_pmos w=3u l=12u")


def test_resistance_is_symmetric():
    core = small_core()
    assert core.units("vss", "va") == pytest.approx(core.units("va", "vss"), rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (("x5 na3 vss vss rppd w=1u l=18u", "x5 na3 vss vss rppd w=2u l=18u"), "units differ"),
    (("xq1 va va vss vss npn13g2 nx=1", "xq1 va va vss vss npn13g3 nx=1"), "unknown device"),
    (("Rfloat0 np 0 1e15", "R5 np 0 1k"), "unexpected resistor"),
    ((".subckt sbgr_core vdd vss gate", ".subckt sbgr_core vss vdd gate"), "ports"),
    (("x12 nr vq2 vss rppd", "x12 nr vq3 vss rppd"), "no resistor path"),
    (("xm4 ibias gate vdd vdd sg13_lv_pmos", "xm4 ibias gate vdd sg13_lv_pmos"), "four nodes"),
])
def test_garbled_netlists_fail(change, message):
    text = (CASES / "core_small.spice").read_text().replace(*change)
    with pytest.raises(MeasureError, match=message):
        core = sbgr.Core(text)
        core.units("vb", core.q2_node())
        core.source("ibias")


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        sbgr.Core(".subckt other a b\nr1 a b 1k\n.ends\n")


# fits with known answers

def test_vbe_fit_recovers_its_curve_in_any_order():
    truth = {"vg0": 1.12, "vbe0": 0.57, "eta": 2.9}
    vbe = sbgr.vbe_curve(TEMPS, **truth)
    order = [3, 6, 0, 5, 1, 4, 2]
    fitted, residual = sbgr.fit_vbe([TEMPS[k] for k in order], vbe[order])
    for key, value in truth.items():
        assert fitted[key] == pytest.approx(value, rel=1e-9)
    assert residual < 1e-12


def test_vbe_fit_needs_27_c():
    with pytest.raises(MeasureError, match="27"):
        sbgr.fit_vbe([-40, 0, 85], [0.7, 0.6, 0.5])


def test_dvbe_fit_recovers_nf_and_departure():
    dvbe = sbgr.dvbe_curve(TEMPS, 1.018, 8, 4e-6, -2e-8)
    fitted, residual = sbgr.fit_dvbe(TEMPS, dvbe, 8)
    assert fitted["nf"] == pytest.approx(1.018, rel=1e-9)
    assert fitted["dvbe_1"] == pytest.approx(4e-6, rel=1e-6)
    assert fitted["dvbe_2"] == pytest.approx(-2e-8, rel=1e-6)
    assert residual < 1e-12


def test_thermal_voltage_at_27_c():
    assert sbgr.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_resistor_fit():
    x = np.array(TEMPS) - 27.0
    fitted, residual = sbgr.fit_resistor(TEMPS, 4700 * (1 + 1.5e-4 * x + 4e-7 * x ** 2))
    assert fitted["r_unit"] == pytest.approx(4700)
    assert fitted["r_tc1"] == pytest.approx(1.5e-4, rel=1e-6)
    assert fitted["r_tc2"] == pytest.approx(4e-7, rel=1e-6)


def test_lambda_fit_keeps_its_sign():
    temps = TEMPS + TEMPS
    spans = [0.1] * len(TEMPS) + [-0.2] * len(TEMPS)
    x = np.array(temps) - 27.0
    ratios = 1 + (-0.011 + 3e-5 * x) * np.array(spans)
    fitted, residual = sbgr.fit_lambda(temps, spans, ratios)
    assert fitted["lambda_0"] == pytest.approx(-0.011, rel=1e-9)
    assert fitted["lambda_1"] == pytest.approx(3e-5, rel=1e-6)


def test_line_fit():
    fitted, _ = sbgr.fit_line(TEMPS, [1e-4 + 4e-7 * (t - 27) for t in TEMPS], "offset")
    assert fitted["offset"] == pytest.approx(1e-4)
    assert fitted["offset_tc"] == pytest.approx(4e-7)


def test_branch_currents():
    bipolar, whole = sbgr.branch_currents(0.6, 0.545, 5000, 200, 25)
    assert bipolar == pytest.approx(0.055 / 125000)
    assert whole == pytest.approx(0.055 / 125000 + 0.6 / 1e6)


# crossing and worst

def test_crossing_rising_and_falling():
    x = np.linspace(0, 1, 11)
    assert sbgr.crossing(x, 2 * x, 0.5) == pytest.approx(0.25)
    assert sbgr.crossing(x, 1 - 2 * x, 0.5) == pytest.approx(0.25)


def test_crossing_with_flat_rails():
    x = np.linspace(-1, 1, 201)
    y = np.clip(50 * (x - 0.1), -1, 1)
    assert sbgr.crossing(x, y, 0.0) == pytest.approx(0.1)


@pytest.mark.parametrize("y", [np.linspace(0, 1, 11), np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0.0])])
def test_crossing_not_once_fails(y):
    with pytest.raises(MeasureError):
        sbgr.crossing(np.linspace(0, 1, 11), y, 2.0 if y[-1] == 1 else 0.5)


def test_crossing_refuses_a_gap():
    y = np.log(np.array([-1e-9, 1e-9, 2e-9, 4e-9, 8e-9]))
    with pytest.raises(MeasureError):
        sbgr.crossing(np.linspace(0, 1, 5), y, np.log(3e-9))


def test_worst_in_both_orders():
    temps = [-40, 27, 85]
    model = {-40: 0.6010, 27: 0.6020, 85: 0.6004}
    transistors = {-40: 0.6011, 27: 0.6017, 85: 0.6010}
    assert sbgr.worst_difference(temps, model, transistors) == (pytest.approx(6e-4), 85)
    swapped = {-40: 0.6004, 27: 0.6020, 85: 0.6010}
    reference = {-40: 0.6010, 27: 0.6017, 85: 0.6011}
    assert sbgr.worst_difference(temps, swapped, reference) == (pytest.approx(6e-4), -40)


def test_worst_needs_the_same_temperatures():
    with pytest.raises(MeasureError):
        sbgr.worst_difference([-40, 85], {-40: 0.6, 85: 0.6}, {-40: 0.6, 27: 0.6})


# ngspice output

def test_printed_rows():
    text = "vbe -40\nv(c1) = 6.8e-01\nv(c2) = 6.4e-01\nnoise\nvbe 27\nv(c1) = 5.7e-01\nv(c2) = 5.2e-01\n"
    rows = sbgr.printed(text, "vbe", ["v(c1)", "v(c2)"])
    assert rows.tolist() == [[-40, 0.68, 0.64], [27, 0.57, 0.52]]


@pytest.mark.parametrize("text", [
    "vbe -40\nv(c1) = 6.8e-01\nvbe 27\nv(c1) = 5.7e-01\nv(c2) = 5.2e-01\n",
    "vbe -40\nv(c2) = 6.8e-01\nv(c1) = 6.4e-01\n",
    "vbe -40\nv(c1) = 6.8e-01\nv(c2) = nan\n",
    "vbe -40\nv(c1) = 6.8e-01\n",
])
def test_printed_garbled_fails(text):
    with pytest.raises(MeasureError):
        sbgr.printed(text, "vbe", ["v(c1)", "v(c2)"])


def test_by_temperature_reorders_and_checks():
    rows = np.array([[85, 3.0], [-40, 1.0], [27, 2.0]])
    assert sbgr.by_temperature(rows, [-40, 27, 85], "x")[:, 0].tolist() == [1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        sbgr.by_temperature(rows[:2], [-40, 27, 85], "x")
    with pytest.raises(MeasureError):
        sbgr.by_temperature(np.array([[27, 1.0], [27, 2.0]]), [27], "x")


def test_tagged_rows():
    assert sbgr.tagged("sweep -40 0.601 1.03e-06\nother\n", "sweep", 3).tolist() == [[-40, 0.601, 1.03e-6]]
    with pytest.raises(MeasureError):
        sbgr.tagged("sweep -40 0.601\n", "sweep", 3)


# the model in icarus against its own equations

PARAMS = {
    "t_ref": 300.15, "vg0": 1.15, "vbe0": 0.57, "eta": 3.0, "nf": 1.0, "area_ratio": 8,
    "dvbe_1": 0, "dvbe_2": 0, "r_unit": 4700, "r_tc1": 1.5e-4, "r_tc2": 0, "n_r1": 218,
    "n_r0": 25, "n_r2": 125, "tap": 0.5, "offset": 1e-4, "offset_tc": 0, "lambda_0": 0,
    "lambda_1": 0, "v_bias_pin": 0.4, "v_bias_pin_tc": 0, "vdd_ref": 1.2, "line": 0.002,
    "vdd_on": 1.08, "t_start": 10,
}


def expected(temp_c, vdd=1.2, code=0):
    t = temp_c + 273.15
    vt = 8.617333262e-5 * t
    p = PARAMS
    vbe1 = p["vg0"] - (p["vg0"] - p["vbe0"]) * t / p["t_ref"] - p["eta"] * vt * math.log(t / p["t_ref"])
    dvbe = p["nf"] * vt * math.log(8)
    r = p["r_unit"] * (1 + p["r_tc1"] * (t - p["t_ref"]))
    r0, r1 = p["n_r0"] * r, p["n_r1"] * r
    ptat = dvbe / r0
    delta = p["offset"] / p["tap"]
    current = vbe1 / r1 + ptat - delta * (1 / r0 + 1 / r1 + p["nf"] * vt / (r0 * r1 * ptat))
    vref = current * p["n_r2"] * r + p["line"] * (vdd - p["vdd_ref"])
    return vref * (125 + code) / 125, current


def run_model(folder, params, points):
    (folder / "params.txt").write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    (folder / "points.txt").write_text("".join(f"{t} {v} {c}\n" for t, v, c in points))
    subprocess.run(["iverilog", "-g2012", "-o", "points.vvp", str(ROOT / "model/sbgr_model.sv"),
                    str(ROOT / "benches/model_points.sv")], cwd=folder, check=True)
    return subprocess.run(["vvp", "-n", "points.vvp", "+sbgr_params=params.txt", "+points=points.txt"],
                          cwd=folder, capture_output=True, text=True)


def test_model_follows_its_equations(tmp_path):
    points = [(-40, 1.2, 0), (27, 1.2, 0), (85, 1.2, 0), (27, 1.32, 0), (27, 1.2, -8), (27, 1.2, 7)]
    result = run_model(tmp_path, PARAMS, points)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = sbgr.tagged(result.stdout, "point", 5)
    assert len(rows) == len(points)
    for (t, vdd, code), row in zip(points, rows):
        vref, current = expected(t, vdd, code)
        assert row[3] == pytest.approx(vref, abs=1e-7)
        assert row[4] == pytest.approx(current * (1 + 0), rel=1e-6)

    # the bias current falls with the resistor's tempco, and the offset lowers vref
    assert rows[0, 4] > rows[2, 4]
    no_offset = dict(PARAMS, offset=0)
    plain = sbgr.tagged(run_model(tmp_path, no_offset, [(27, 1.2, 0)]).stdout, "point", 5)
    assert plain[0, 3] - rows[1, 3] == pytest.approx(1e-4 / 0.5 * (125 / 25 + 125 / 218), rel=0.05)


def test_model_waits_for_its_start_up(tmp_path):
    bench = tmp_path / "start.sv"
    bench.write_text("""`timescale 1ns / 1ps
module start;
  real vdd = 1.2, temp_c = 27.0, vref, ibias;
  logic en = 1'b0;
  sbgr_model model (.vdd(vdd), .temp_c(temp_c), .en(en), .t3(1'b1), .t2(1'b0), .t1(1'b0),
                    .t0(1'b0), .vref(vref), .ibias(ibias));
  initial begin
    #100 en = 1'b1;
    #9800 $display("early %g", vref);
    #400 $display("late %g", vref);
    vdd = 1.0;
    #1 $display("low %g", vref);
    $finish;
  end
endmodule
""")
    (tmp_path / "params.txt").write_text("".join(f"{k} {v}\n" for k, v in PARAMS.items()))
    subprocess.run(["iverilog", "-g2012", "-o", "start.vvp", str(ROOT / "model/sbgr_model.sv"), str(bench)],
                   cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "start.vvp", "+sbgr_params=params.txt"], cwd=tmp_path,
                         capture_output=True, text=True).stdout
    values = dict(line.split() for line in out.splitlines() if line.split()[0] in ("early", "late", "low"))
    assert float(values["early"]) == 0.0
    assert float(values["late"]) == pytest.approx(expected(27)[0], abs=1e-7)
    assert float(values["low"]) == 0.0


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown"])
def test_model_refuses_a_bad_parameter_file(tmp_path, edit):
    params = dict(PARAMS)
    if edit == "drop":
        del params["line"]
    elif edit == "unknown":
        params["gain"] = 2
    result = run_model(tmp_path, params, [(27, 1.2, 0)])
    if edit == "garble":
        (tmp_path / "params.txt").write_text((tmp_path / "params.txt").read_text().replace("0.57", "0.5x7"))
        result = subprocess.run(["vvp", "-n", "points.vvp", "+sbgr_params=params.txt", "+points=points.txt"],
                                cwd=tmp_path, capture_output=True, text=True)
    assert "point" not in result.stdout.split()
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
