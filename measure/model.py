import numpy as np

from . import MeasureError
from .wrdata import parse, read_wrdata

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_C = 273.15
T_REF = 300.15

# the core's ports, as the layout labels them
CORE_PORTS = ["vdd", "vss", "gate", "va", "vb", "ta", "tb", "vref", "ibias", "s3", "s2", "s1", "s0"]

# shorted segments of r2 for each trim pin at 0, from vref down to vss
SEGMENT_NODES = ["s3", "s2", "s1", "s0", "vss"]


def subcircuit(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside:
                if not lines:
                    raise MeasureError(f"continuation before the first element of {name}")
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) > 1 and words[1] == name:
                if inside or lines:
                    raise MeasureError(f"{name} is defined twice")
                inside = True
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return ports, lines


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise MeasureError(f"'{word}' is no parameter")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def plain_number(word):
    try:
        parse(word, "")
    except MeasureError:
        return False
    return True


class Core:
    """Devices of sbgr_core as a netlist holds them, extracted or typed out."""

    def __init__(self, text):
        ports, lines = subcircuit(text, "sbgr_core")
        if ports != CORE_PORTS:
            raise MeasureError(f"sbgr_core has ports {' '.join(ports)}")
        self.resistors = []
        self.bipolars = []
        self.pmos = []
        unit = None
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "c":
                continue
            if kind == "r":
                # the extractor's own leak to ground on floating nets
                if len(words) != 4 or not plain_number(words[3]) or float(words[3]) < 1e12:
                    raise MeasureError(f"unexpected resistor: {line}")
                continue
            if kind != "x":
                raise MeasureError(f"unexpected element: {line}")
            model = next((w for w in words[1:] if "=" not in w and w.lower() in
                          ("rppd", "npn13g2", "sg13_lv_pmos")), None)
            if model is None:
                raise MeasureError(f"unknown device: {line}")
            at = words.index(model)
            nodes = words[1:at]
            rest = words[at + 1:]
            if model.lower() == "rppd":
                if len(nodes) != 3:
                    raise MeasureError(f"rppd needs three nodes: {line}")
                if unit is None:
                    unit = rest
                elif sorted(rest) != sorted(unit):
                    raise MeasureError(f"rppd units differ: {' '.join(rest)} against {' '.join(unit)}")
                self.resistors.append((nodes[0], nodes[1]))
            elif model.lower() == "npn13g2":
                if len(nodes) != 4:
                    raise MeasureError(f"npn13G2 needs four nodes: {line}")
                self.bipolars.append((nodes, rest, model))
            else:
                if len(nodes) != 4:
                    raise MeasureError(f"pmos needs four nodes: {line}")
                self.pmos.append((nodes, rest, model))
        if unit is None:
            raise MeasureError("no rppd unit in sbgr_core")
        self.resistor_unit = " ".join(unit)

    def diodes(self, node):
        """Diode-connected bipolars on node, with the instance line of the first."""
        found = [b for b in self.bipolars if b[0][0] == node and b[0][1] == node and b[0][2] == "vss"]
        if not found:
            raise MeasureError(f"no diode-connected npn13G2 on {node}")
        nodes, rest, model = found[0]
        if any(b[1] != rest for b in found):
            raise MeasureError(f"the npn13G2 units on {node} differ in size")
        return len(found), f"{model} {' '.join(rest)}".strip()

    def q2_node(self):
        nodes = {b[0][0] for b in self.bipolars
                 if b[0][0] == b[0][1] and b[0][0] not in ("va", "vss")}
        if len(nodes) != 1:
            raise MeasureError(f"expected one node of diode-connected q2 units, found {sorted(nodes)}")
        return nodes.pop()

    def source(self, drain):
        found = [p for p in self.pmos if p[0][0] == drain and p[0][1] == "gate"]
        if not found:
            raise MeasureError(f"no core pmos drives {drain}")
        nodes, rest, model = found[0]
        return len(found), f"{model} {' '.join(rest)}".strip()

    def units(self, top, bottom, grounded=()):
        """Resistance from top to bottom in rppd units, the grounded nodes tied to bottom."""
        merged = {n: bottom for n in grounded}
        merged[bottom] = bottom
        names = {}
        edges = []
        for a, b in self.resistors:
            a, b = merged.get(a, a), merged.get(b, b)
            if a == b:
                continue
            edges.append((names.setdefault(a, len(names)), names.setdefault(b, len(names))))
        if top not in names or bottom not in names:
            raise MeasureError(f"no resistor path from {top} to {bottom}")
        return effective_resistance(len(names), edges, names[top], names[bottom])

    def tap(self, top, tap, bottom="vss"):
        """Voltage of tap as a share of top, with bottom at zero."""
        names = {}
        edges = []
        for a, b in self.resistors:
            if a == b:
                continue
            edges.append((names.setdefault(a, len(names)), names.setdefault(b, len(names))))
        for node in (top, tap, bottom):
            if node not in names:
                raise MeasureError(f"{node} has no resistor")
        voltages = node_voltages(len(names), edges, {names[top]: 1.0, names[bottom]: 0.0})
        return voltages[names[tap]]


def laplacian(count, edges):
    matrix = np.zeros((count, count))
    for a, b in edges:
        matrix[a, a] += 1
        matrix[b, b] += 1
        matrix[a, b] -= 1
        matrix[b, a] -= 1
    return matrix


def node_voltages(count, edges, fixed):
    """Voltages of a unit-resistor network with some nodes held."""
    matrix = laplacian(count, edges)
    free = [n for n in range(count) if n not in fixed]
    voltages = np.zeros(count)
    for node, value in fixed.items():
        voltages[node] = value

    # islands with no held node are singular, and least squares leaves them at zero
    if free:
        held = np.array([fixed[n] for n in fixed])
        rhs = -matrix[np.ix_(free, list(fixed))] @ held
        voltages[free] = np.linalg.lstsq(matrix[np.ix_(free, free)], rhs, rcond=None)[0]
    return voltages


def effective_resistance(count, edges, top, bottom):
    voltages = node_voltages(count, edges, {top: 1.0, bottom: 0.0})
    current = sum(voltages[top] - voltages[b] if a == top else voltages[top] - voltages[a]
                  for a, b in edges if top in (a, b))
    if not np.isfinite(current) or current <= 0:
        raise MeasureError("no current flows between the two nodes")
    return 1.0 / current


def tagged(text, tag, columns):
    """Rows of numbers that a deck echoed behind tag, in order."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise MeasureError(f"'{line.strip()}' has {len(words) - 1} numbers, expected {columns}")
        rows.append([parse(word, tag) for word in words[1:]])
    return np.array(rows).reshape(len(rows), columns)


def by_temperature(rows, temperatures, what):
    """Rows keyed by their first column, in the order of temperatures, each exactly once."""
    found = {}
    for row in rows:
        if row[0] in found:
            raise MeasureError(f"{what}: {row[0]:g} C twice")
        found[row[0]] = row[1:]
    missing = [t for t in temperatures if t not in found]
    extra = [t for t in found if t not in temperatures]
    if missing or extra:
        raise MeasureError(f"{what}: missing {missing}, unexpected {extra}")
    return np.array([found[t] for t in temperatures])


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_C


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * kelvin(temp_c)


def reference_index(temps):
    matches = [k for k, t in enumerate(temps) if abs(kelvin(t) - T_REF) < 1e-9]
    if len(matches) != 1:
        raise MeasureError(f"the temperatures must hold {T_REF - ZERO_C:g} C once")
    return matches[0]


def fit_vbe(temps, vbe):
    """vg0, vbe0 and eta of vbe = vg0 (1 - T/T0) + vbe0 T/T0 - eta VT ln(T/T0)."""
    temps = np.asarray(temps, float)
    vbe = np.asarray(vbe, float)
    vbe0 = vbe[reference_index(temps)]
    ratio = kelvin(temps) / T_REF
    basis = np.column_stack([1 - ratio, -thermal_voltage(temps) * np.log(ratio)])
    (vg0, eta), *_ = np.linalg.lstsq(basis, vbe - vbe0 * ratio, rcond=None)
    residual = vbe - vbe_curve(temps, vg0, vbe0, eta)
    return {"vg0": vg0, "vbe0": vbe0, "eta": eta}, np.abs(residual).max()


def vbe_curve(temps, vg0, vbe0, eta):
    ratio = kelvin(temps) / T_REF
    return vg0 * (1 - ratio) + vbe0 * ratio - eta * thermal_voltage(temps) * np.log(ratio)


def fit_dvbe(temps, dvbe, area_ratio):
    """nf at T0, then the departure d1 x + d2 x^2 from nf VT ln(ratio), x = T - T0."""
    temps = np.asarray(temps, float)
    dvbe = np.asarray(dvbe, float)
    k = reference_index(temps)
    ideal = thermal_voltage(temps) * np.log(area_ratio)
    nf = dvbe[k] / ideal[k]
    x = kelvin(temps) - T_REF
    (d1, d2), *_ = np.linalg.lstsq(np.column_stack([x, x ** 2]), dvbe - nf * ideal, rcond=None)
    residual = dvbe - dvbe_curve(temps, nf, area_ratio, d1, d2)
    return {"nf": nf, "dvbe_1": d1, "dvbe_2": d2}, np.abs(residual).max()


def dvbe_curve(temps, nf, area_ratio, d1, d2):
    x = kelvin(temps) - T_REF
    return nf * thermal_voltage(temps) * np.log(area_ratio) + d1 * x + d2 * x ** 2


def fit_resistor(temps, resistance):
    """r_unit at T0 and r_tc1, r_tc2 of r = r_unit (1 + tc1 x + tc2 x^2)."""
    temps = np.asarray(temps, float)
    resistance = np.asarray(resistance, float)
    r0 = resistance[reference_index(temps)]
    x = kelvin(temps) - T_REF
    (tc1, tc2), *_ = np.linalg.lstsq(np.column_stack([x, x ** 2]), resistance / r0 - 1, rcond=None)
    residual = resistance / (r0 * (1 + tc1 * x + tc2 * x ** 2)) - 1
    return {"r_unit": r0, "r_tc1": tc1, "r_tc2": tc2}, np.abs(residual).max()


def fit_lambda(temps, spans, ratios):
    """lambda_0 and lambda_1 of ratio = 1 + (lambda_0 + lambda_1 x) span, over every pair given."""
    temps = np.asarray(temps, float)
    spans = np.asarray(spans, float)
    ratios = np.asarray(ratios, float)
    x = kelvin(temps) - T_REF
    basis = np.column_stack([spans, spans * x])
    (l0, l1), *_ = np.linalg.lstsq(basis, ratios - 1, rcond=None)
    residual = ratios - (1 + (l0 + l1 * x) * spans)
    return {"lambda_0": l0, "lambda_1": l1}, np.abs(residual).max()


def fit_line(temps, values, name):
    """name at T0 and its slope against temperature, by a straight fit."""
    temps = np.asarray(temps, float)
    x = kelvin(temps) - T_REF
    slope, offset = np.polyfit(x, np.asarray(values, float), 1)
    residual = np.asarray(values) - (offset + slope * x)
    return {name: offset, name + "_tc": slope}, np.abs(residual).max()


def branch_currents(vbe1, vbe2, r_unit, n_r1, n_r0):
    """Bipolar branch and whole branch currents of the core, for va = vb."""
    bipolar = (np.asarray(vbe1) - np.asarray(vbe2)) / (n_r0 * np.asarray(r_unit))
    return bipolar, bipolar + np.asarray(vbe1) / (n_r1 * np.asarray(r_unit))


def crossing(x, y, target):
    """x where sampled y passes target, interpolated; y must pass it exactly once."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - target
    if len(x) < 2 or not (np.diff(x) > 0).all():
        raise MeasureError("the sweep does not rise")
    if not np.isfinite(y).all():
        raise MeasureError("the swept value is not finite everywhere")
    above = y > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise MeasureError(f"the swept value passes {target:g} {len(changes)} times, not once")
    k = changes[0]
    return x[k] + (x[k + 1] - x[k]) * (0 - y[k]) / (y[k + 1] - y[k])


def worst_difference(temps, model, transistors):
    """Largest absolute difference and where, the two sides keyed by temperature."""
    model = dict(model)
    transistors = dict(transistors)
    if sorted(model) != sorted(transistors) or sorted(model) != sorted(temps):
        raise MeasureError(f"model at {sorted(model)} C against transistors at {sorted(transistors)} C")
    differences = {t: model[t] - transistors[t] for t in temps}
    worst = max(differences, key=lambda t: abs(differences[t]))
    return abs(differences[worst]), worst


def read_sweep(path, vectors):
    """A dc sweep that wrdata wrote: the swept value and each vector."""
    scale, values = read_wrdata(path, vectors)
    if len(scale) < 10 or not (np.diff(scale) > 0).all():
        raise MeasureError(f"{path.name}: the sweep has {len(scale)} points or does not rise")
    return scale, values


def printed(text, tag, names):
    """Rows of a label echoed as 'tag label', each followed by ngspice's 'name = value' prints."""
    rows = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == tag:
            if current is not None:
                raise MeasureError(f"{tag} {current[0]:g}: {len(current) - 1} of {len(names)} values")
            current = [parse(words[1], tag)]
        elif current is not None and len(words) == 3 and words[1] == "=":
            expected = names[len(current) - 1]
            if words[0] != expected:
                raise MeasureError(f"{tag} {current[0]:g}: '{words[0]}' where {expected} was due")
            current.append(parse(words[2], f"{tag} {expected}"))
            if len(current) == len(names) + 1:
                rows.append(current)
                current = None
    if current is not None:
        raise MeasureError(f"{tag} {current[0]:g}: {len(current) - 1} of {len(names)} values")
    return np.array(rows).reshape(len(rows), len(names) + 1)
