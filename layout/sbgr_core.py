import argparse
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))
import gen_core as core

KP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KP, KP + "/pycell4klayout-api/source/python"]
import klayout.db as db
sys.modules["pya"] = db

# The PDK's PCell library writes its preprocessed modules under fixed names in the
# temp folder and deletes them, so two drawings at once race. Each run takes its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sbgr_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = ROOT / "build" / "layout" / "sbgr_core.gds"
GRID = 0.005

# wiring
WIRE = 0.3
PITCH = 0.6
COLUMN_PITCH = 0.7

# resistor array: strip ends hold the contact heads, 0.61 um beyond the body
STRIP_PITCH = core.unit_width + 0.4
SEGMENT = 4
HEAD = 0.61
ROW_BODY = core.unit_length + HEAD
CONTACT = core.unit_length + 0.28

# bipolar array
NPN_PITCH_X = 7.9
NPN_PITCH_Y = 7.0

# pmos row
PMOS_PITCH = 13.6

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sbgr_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "EXTBlock": (111, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(LAYER[layer]).insert(db.DBox(x0, y0, x1, y1))


def hwire(layer, x0, x1, y, width=WIRE):
    x0, x1 = sorted((x0, x1))
    rect(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    rect(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def via(level, x, y):
    rect(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        rect(f"Metal{metal}", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stack(x, y, top_metal=3):
    # the middle metals would be under their minimum area as bare pads
    for level in range(1, top_metal):
        via(level, x, y)
    for metal in range(2, top_metal):
        rect(f"Metal{metal}", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def label(metal, text, x, y):
    top.shapes(LAYER[f"Metal{metal}.text"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


PCELLS = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    return PCELLS[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def tie(kind, x0, y0, x1, y1):
    cell = device(kind, w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u")
    place(cell, x0, y0)
    # the cell's metal stops short of its ends, so strips that abut would not join
    rect("Metal1", x0, y0, x1, y1)


def ptap(x0, y0, x1, y1):
    tie("ptap1", x0, y0, x1, y1)


def ntap(x0, y0, x1, y1):
    tie("ntap1", x0, y0, x1, y1)


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


# resistor groups: name, first net, last net, units, chain runs up from the bottom row
GROUPS = [
    ("r1a_top", "va", "ta", core.r1_top, False),
    ("r1a_bottom", "ta", "vss", core.r1_bottom, True),
    ("r1b_top", "vb", "tb", core.r1_top, False),
    ("r1b_bottom", "tb", "vss", core.r1_bottom, True),
    ("r0", "vb", "vq2", core.r0_units, False),
    ("r2", "vref", "s3", core.r2_fixed, False),
] + [(f"r2_{first}", first, last, count, False) for first, last, count in core.segments]
DIVIDERS = ["r1a_top", "r1a_bottom", "r1b_top", "r1b_bottom"]
BUS = ["va", "vb", "vref", "vq2"]


def split(units):
    """Segment lengths of one half of the array, and whether one unit is left for the centre."""
    lengths = [SEGMENT] * (units // (2 * SEGMENT))
    rest = units % (2 * SEGMENT)
    if rest // 2:
        lengths.append(rest // 2)
    return lengths, rest % 2


def half_sequence():
    entries = []
    for index, (name, _, _, units, _) in enumerate(GROUPS):
        lengths, _ = split(units)
        for k, length in enumerate(lengths):
            # equal positions come as ABCD on even rounds and DCBA on odd ones
            order = -index if k % 2 else index
            entries.append(((k + 0.5) / len(lengths), order, name, length))
    entries.sort()
    return [(name, length) for _, _, name, length in entries]


def fill_rows(rows):
    """Rows of (group, first slot, length), point-symmetric about the array centre."""
    sequence = half_sequence()
    singles = [name for name, _, _, units, _ in GROUPS if split(units)[1]]
    middle = rows // 2
    width = max(length for _, length in sequence)
    while True:
        width += 1
        if (width - len(singles)) % 2:
            continue
        capacity = [width] * middle + [(width - len(singles)) // 2]
        placed, row, used = [[] for _ in capacity], 0, 0
        for name, length in sequence:
            while row < len(capacity) and used + length > capacity[row]:
                row, used = row + 1, 0
            if row == len(capacity):
                break
            placed[row].append((name, length))
            used += length
        else:
            break
    layout_rows = [None] * rows
    for row in range(middle):
        pad = width - sum(length for _, length in placed[row])
        left = pad // 2
        segments, slot = [], left
        for name, length in placed[row]:
            segments.append((name, slot, length))
            slot += length
        layout_rows[row] = segments
        layout_rows[rows - 1 - row] = [(name, width - start - length, length) for name, start, length in segments]
    half = capacity[-1]
    slot = half - sum(length for _, length in placed[-1])
    segments = []
    for name, length in placed[-1]:
        segments.append((name, slot, length))
        slot += length
    mirrored = [(name, width - start - length, length) for name, start, length in segments]
    centre = [(name, half + k, 1) for k, name in enumerate(singles)]
    layout_rows[middle] = segments + centre + mirrored
    return layout_rows, width


def resistor_array(left, y0):
    """Draws the rppd array from x = left up from y0; returns its bus tracks, centroids and extent."""
    # an odd number of rows, as few as keep the array within the width of the source row
    row_width = (2 * len(core.pmos_sources) + 2) * PMOS_PITCH
    rows = 1
    while True:
        layout_rows, width = fill_rows(rows)
        if width * STRIP_PITCH < row_width:
            break
        rows += 2
    strips = width + 2  # a dummy at each end
    unit = device("rppd", w=f"{core.unit_width:g}u", l=f"{core.unit_length:g}u")

    # chain every group through its segments, top row first
    chains = {}
    for name, first, last, units, upward in GROUPS:
        segments = [(row, start, length) for row, segs in enumerate(layout_rows)
                    for group, start, length in segs if group == name]
        segments.sort(key=lambda s: (s[0], s[1] if s[0] % 2 == 0 else -s[1]))
        if upward:
            segments.reverse()
        chains[name] = segments

    def pins(row, start, length):
        first = (row, start, "bottom")
        last = (row, start + length - 1, "bottom" if length % 2 == 0 else "top")
        return first, last

    net_pins = {}
    for name, first, last, units, upward in GROUPS:
        segments = chains[name]
        nodes = [first] + [f"{name}_{k}" for k in range(1, len(segments))] + [last]
        for k, (row, start, length) in enumerate(segments):
            head, tail = pins(row, start, length)
            # a chain going right to left enters each segment at its right end
            forward = (row % 2 == 0) != upward
            entry, exit_ = (head, tail) if forward else (tail, head)
            net_pins.setdefault(nodes[k], []).append(entry)
            net_pins.setdefault(nodes[k + 1], []).append(exit_)

    # columns for nets that span channels, outside the left and right ties
    spans, sides = {}, {}
    for net, found in net_pins.items():
        channels = sorted({row for row, _, _ in found})
        if net in BUS or net == "vss":
            continue
        if channels[0] != channels[-1]:
            mean = sum(slot for _, slot, _ in found) / len(found)
            sides[net] = "left" if mean < width / 2 else "right"
            spans[net] = (channels[0], channels[-1])
    columns = {"left": [], "right": []}
    column_of = {}
    for net in sorted(spans, key=lambda n: spans[n]):
        lanes = columns[sides[net]]
        for lane, taken in enumerate(lanes):
            if all(spans[net][0] > b[1] or spans[net][1] < b[0] for b in taken):
                taken.append(spans[net])
                column_of[net] = lane
                break
        else:
            lanes.append([spans[net]])
            column_of[net] = len(lanes) - 1
    extent_left = left
    tie_left = left + 0.8 + len(columns["left"]) * COLUMN_PITCH
    x0 = tie_left + 1.6
    tie_right = x0 + (strips - 1) * STRIP_PITCH + 1.6

    def slot_x(slot):
        return x0 + (slot + 1) * STRIP_PITCH

    def column_x(net):
        if sides[net] == "left":
            return tie_left - 0.8 - column_of[net] * COLUMN_PITCH
        return tie_right + 1.0 + 0.8 + column_of[net] * COLUMN_PITCH

    # tracks below each row, packed from the left; ta and tb take two neighbouring tracks
    tracks = [dict() for _ in layout_rows]
    for row in range(len(layout_rows)):
        items = []
        for net, found in net_pins.items():
            xs = [slot_x(slot) + core.unit_width / 2 for r, slot, _ in found if r == row]
            if not xs or net == "vss":
                continue
            if net in sides:
                xs.append(column_x(net))
            if net in BUS:
                xs.append(extent_left)
            items.append(([net], min(xs), max(xs)))
        pair = [item for item in items if item[0][0] in ("ta", "tb")]
        if len(pair) == 2:
            items = [item for item in items if item not in pair]
            hi = max(max(item[2] for item in pair), tie_right + 0.5)
            items.append((["ta", "tb"], min(item[1] for item in pair), hi))
        items.sort(key=lambda item: item[1])
        used = []
        for nets, lo, hi in items:
            for lane in range(len(used) + 2):
                lanes = range(lane, lane + len(nets))
                if all(lane_ >= len(used) or all(lo > b + 0.7 or hi < a - 0.7 for a, b in used[lane_])
                       for lane_ in lanes):
                    break
            for offset, net in enumerate(nets):
                while len(used) <= lane + offset:
                    used.append([])
                used[lane + offset].append((lo, hi))
                tracks[row][net] = (lane + offset, lo, hi)
    depth = max(max((t[0] for t in row.values()), default=0) for row in tracks) + 1

    # rows from the top: tie, strips, stubs, tracks, gap, tie
    channel = 0.6 + depth * PITCH + 0.6 + 1.0 + 0.6
    row_pitch = ROW_BODY + HEAD + channel
    height = len(layout_rows) * row_pitch + 1.0
    row_y = [y0 + height - 1.6 - ROW_BODY - row * row_pitch for row in range(len(layout_rows))]

    def track_y(row, lane):
        return row_y[row] - HEAD - 0.6 - WIRE / 2 - lane * PITCH

    # substrate ties: one strip over each row and one under the last, joined at both ends
    tie_top = y0 + height
    for row in range(len(layout_rows)):
        ptap(tie_left, row_y[row] + ROW_BODY + 0.6, tie_right + 1.0, row_y[row] + ROW_BODY + 1.6)
    ptap(tie_left, y0, tie_right + 1.0, y0 + 1.0)
    for row in range(len(layout_rows)):
        ptap(tie_left, y0 + 1.0 if row == len(layout_rows) - 1 else row_y[row + 1] + ROW_BODY + 1.6,
             tie_left + 1.0, row_y[row] + ROW_BODY + 0.6)
        ptap(tie_right, y0 + 1.0 if row == len(layout_rows) - 1 else row_y[row + 1] + ROW_BODY + 1.6,
             tie_right + 1.0, row_y[row] + ROW_BODY + 0.6)

    # strips
    centres = {name: [] for name, *_ in GROUPS}
    for row, segments in enumerate(layout_rows):
        y = row_y[row]
        for slot in range(-1, width + 1):
            place(unit, slot_x(slot), y)
        # neighbouring strips' pSD and EXTBlock would stand 0.04 um apart
        rect("pSD", slot_x(-1) - 0.18, y - HEAD, slot_x(width) + core.unit_width + 0.18, y + ROW_BODY)
        rect("EXTBlock", slot_x(-1) - 0.2, y - HEAD, slot_x(width) + core.unit_width + 0.2, y + ROW_BODY)
        taken = set()
        for name, start, length in segments:
            for slot in range(start, start + length):
                taken.add(slot)
                centres[name].append((slot_x(slot) + core.unit_width / 2, y + core.unit_length / 2))
            for k in range(length - 1):
                at_top = k % 2 == 0
                cy = y + CONTACT if at_top else y - 0.28
                x1 = slot_x(start + k + 1) + core.unit_width - 0.02
                rect("Metal1", slot_x(start + k) + 0.02, cy - 0.15, x1, cy + 0.15)

        # dummies at the row ends, every terminal on vss
        for side in (range(-1, width + 1), range(width, -2, -1)):
            last = None
            for slot in side:
                if slot in taken:
                    break
                last = slot
            if last is None:
                continue
            for cy in (y + CONTACT, y - 0.28):
                if side.start == -1:
                    rect("Metal1", tie_left + 0.1, cy - 0.15, slot_x(last) + core.unit_width - 0.02, cy + 0.15)
                else:
                    rect("Metal1", slot_x(last) + 0.02, cy - 0.15, tie_right + 0.9, cy + 0.15)

    # tracks run on metal3 over a metal2 sheet on vss, so the stubs they cross couple to vss
    holes = [[] for _ in layout_rows]
    for net, found in net_pins.items():
        for row, slot, end in found:
            x = slot_x(slot) + core.unit_width / 2
            if net == "vss":
                vwire("Metal1", x, row_y[row] - 0.28, track_y(row, 0))
                via(1, x, track_y(row, 0))
                continue
            ty = track_y(row, tracks[row][net][0])
            if end == "bottom":
                vwire("Metal1", x, row_y[row] - 0.28, ty)
                stack(x, ty)
                holes[row].append(db.DBox(x - 0.55, ty - 0.45, x + 0.55, ty + 0.45))
            else:
                stack(x, row_y[row] + CONTACT, top_metal=4)
                vwire("Metal4", x, row_y[row] + CONTACT, ty)
                via(3, x, ty)
    for row in range(len(layout_rows)):
        box = db.DBox(tie_left, track_y(row, depth - 1) - 0.45, tie_right + 1.0, track_y(row, 0) + 0.45)
        sheet = db.Region(box.to_itype(layout.dbu))
        sheet -= db.Region([hole.to_itype(layout.dbu) for hole in holes[row]])
        top.shapes(LAYER["Metal2"]).insert(sheet)
        for x in (tie_left + 0.5, tie_right + 0.5):
            for lane in range(0, depth, 2):
                via(1, x, track_y(row, lane))

    # tracks and columns
    for row, found in enumerate(tracks):
        for net, (lane, lo, hi) in found.items():
            ty = track_y(row, lane)
            hwire("Metal3", lo, hi, ty)
            if net in sides:
                via(3, column_x(net), ty)
            if net in BUS:
                via(2, lo, ty)
    for net, (first, last) in spans.items():
        ys = [track_y(row, tracks[row][net][0]) for row in (first, last)]
        vwire("Metal4", column_x(net), ys[0], ys[1])

    bus = {net: [(track_y(row, t[net][0]), extent_left) for row, t in enumerate(tracks) if net in t] for net in BUS}
    labels = {net: (tracks[row][net][2] - 0.3, track_y(row, tracks[row][net][0]))
              for row in range(len(tracks)) for net in tracks[row]
              if net in ("ta", "tb", "s3", "s2", "s1", "s0")}
    return {
        "bus": bus, "labels": labels, "centres": centres, "top": tie_top,
        "tie": (tie_left, tie_right + 1.0, tie_top),
    }


def bipolar_array(x0, y0):
    """npn13G2 units in a common-centroid square with a dummy ring; (x0, y0) is the lower left tie."""
    side = math.ceil(math.sqrt(core.q1_units + core.q2_units))
    size = side + 2
    middle = (side - 1) / 2
    inner = [(i, j) for i in range(side) for j in range(side)]

    def mirror(place_):
        return (side - 1 - place_[0], side - 1 - place_[1])

    def ring_order(place_):
        di, dj = place_[0] - middle, place_[1] - middle
        return (di * di + dj * dj, math.atan2(dj, di) % math.pi, di, dj)

    roles = {}
    for place_ in sorted(inner, key=ring_order):
        if place_ in roles:
            continue
        if place_ == mirror(place_):
            roles[place_] = "q1" if core.q1_units % 2 else "dummy"
            continue
        if sum(r == "q1" for r in roles.values()) + 2 <= core.q1_units:
            roles[place_] = roles[mirror(place_)] = "q1"
    q2_left = core.q2_units
    for place_ in sorted(inner, key=ring_order):
        if place_ in roles or q2_left < 1:
            continue
        if place_ != mirror(place_) and q2_left >= 2:
            roles[place_] = roles[mirror(place_)] = "q2"
            q2_left -= 2
        elif place_ == mirror(place_) and q2_left % 2:
            roles[place_] = "q2"
            q2_left -= 1
    npn = device("npn13G2")
    centre_x0 = x0 + 1.0 + 0.3 + 3.15
    centre_y0 = y0 + 1.0 + 0.3 + 3.13

    def centre(i, j):
        return centre_x0 + i * NPN_PITCH_X, centre_y0 + j * NPN_PITCH_Y

    tracks = {"vss": 2.0, "va": 2.6, "vq2": 3.2}
    net_of = {"q1": "va", "q2": "vq2", "dummy": "vss"}
    centres = {"q1": [], "q2": []}
    for i in range(size):
        for j in range(size):
            role = roles.get((i - 1, j - 1), "dummy")
            x, y = centre(i, j)
            place(npn, x, y)
            if role in centres:
                centres[role].append((x, y))
            # collector and base joined beside the emitter, up to the unit's track
            ty = y + tracks[net_of[role]]
            rect("Metal1", x + 0.6, y - 1.26, x + 0.9, ty + 0.15)
            via(1, x + 0.75, ty)
            for ey in (-0.4, 0.4):
                rect("Via2", x - 0.095, y + ey - 0.095, x + 0.095, y + ey + 0.095)

    left, right = x0, centre(size - 1, 0)[0] + 3.15 + 0.3 + 1.0
    bottom, height = y0, centre(0, size - 1)[1] + 3.58 + 0.3 + 1.0 - y0

    # ties: a ring and a strip between every two columns
    ptap(left, bottom, right, bottom + 1.0)
    ptap(left, bottom + height - 1.0, right, bottom + height)
    gaps = [left] + [centre(i, 0)[0] + NPN_PITCH_X / 2 - 0.5 for i in range(size - 1)] + [right - 1.0]
    for gx in gaps:
        ptap(gx, bottom + 1.0, gx + 1.0, bottom + height - 1.0)
    # the ties' pSD meets the units' own, which would otherwise stand 0.07 um apart
    for gx in gaps:
        rect("pSD", gx - 0.7, bottom, gx + 1.7, bottom + height)
    rect("pSD", left, bottom, right, centre_y0 - 3.13)
    rect("pSD", left, centre(0, size - 1)[1] + 3.58, right, bottom + height)

    # emitter straps on metal3, tracks on metal2
    for i in range(size):
        x = centre(i, 0)[0]
        vwire("Metal3", x, centre(i, 0)[1] - 0.6, centre(i, size - 1)[1] + tracks["vss"], width=0.6)
    bus = {"va": [], "vq2": []}
    for j in range(size):
        y = centre(0, j)[1]
        for net, offset in tracks.items():
            if net == "vss":
                hwire("Metal2", left + 0.5, right - 0.5, y + offset)
                for i in range(size):
                    via(2, centre(i, 0)[0], y + offset)
                for gx in gaps:
                    via(1, gx + 0.5, y + offset)
            else:
                used = [centre(i, j)[0] for i in range(size) if net_of[roles.get((i - 1, j - 1), "dummy")] == net]
                if used:
                    hwire("Metal2", left - 0.5, max(used) + 0.7, y + offset)
                    bus[net].append((y + offset, left - 0.5))
    return {"bus": bus, "centres": centres, "top": bottom + height, "tie_right": right - 0.5}


def pmos_row(x0, y0):
    """Sources in one row, D 1 2 3 4 4 3 2 1 D, in one NWell with a tie ring; (x0, y0) is the ring's corner."""
    names = [name for name, _ in core.pmos_sources]
    order = ["dummy"] + names + names[::-1] + ["dummy"]
    drains = dict(core.pmos_sources)
    transistor = device("pmos", w=f"{core.pmos_width:g}u", l=f"{core.pmos_length:g}u")
    length, width = core.pmos_length, core.pmos_width
    ring = 2.0
    inner_x0 = x0 + ring + 0.8
    active_y = y0 + ring + 1.0
    gate_y = active_y + width + 0.40
    gate_track = gate_y
    drain_track = {net: gate_track + 0.8 + k * PITCH for k, net in enumerate(drains.values())}
    inner_top = max(drain_track.values()) + 0.6
    total = inner_x0 + len(order) * PMOS_PITCH - PMOS_PITCH + length + 0.68 + 0.8 - x0
    x1, y1 = x0 + total + ring, inner_top + ring

    # nwell and its tie ring on vdd
    rect("NWell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    ntap(x0, y0, x1, y0 + ring)
    ntap(x0, y1 - ring, x1, y1)
    ntap(x0, y0 + ring, x0 + ring, y1 - ring)
    ntap(x1 - ring, y0 + ring, x1, y1 - ring)

    centres = {name: [] for name in names}
    all_centres = []
    drain_end = {}
    for k, name in enumerate(order):
        x = inner_x0 + k * PMOS_PITCH
        place(transistor, x, active_y)
        all_centres.append((x + 0.34 + length / 2, active_y + width / 2))
        if name != "dummy":
            centres[name].append(all_centres[-1])

        # gate contacts along the poly's upper end
        rect("GatPoly", x + 0.34, active_y + width, x + 0.34 + length, gate_y + 0.22)
        cx = x + 0.6
        while cx + 0.16 <= x + 0.34 + length - 0.26:
            rect("Cont", cx, gate_y - 0.08, cx + 0.16, gate_y + 0.08)
            cx += 0.36
        source_x, drain_x = x + 0.15, x + 0.68 - 0.15 + length
        vwire("Metal1", source_x, y0 + ring - 0.3, active_y + 0.1, width=0.26)
        if name == "dummy":
            rect("Metal1", x + 0.02, gate_y - 0.12, x + length + 0.66, gate_y + 0.12)
            for sx in (source_x, drain_x):
                vwire("Metal1", sx, active_y + 0.1, gate_y, width=0.26)
            continue
        rect("Metal1", x + 0.5, gate_y - 0.12, x + length + 0.18, gate_y + 0.12)
        for gx in (x + 0.34 + length / 4, x + 0.34 + 3 * length / 4):
            via(1, gx, gate_y)
        ty = drain_track[drains[name]]
        vwire("Metal1", drain_x, active_y + 0.1, ty, width=0.3)
        via(1, drain_x, ty)
        drain_end[drains[name]] = drain_x

    hwire("Metal2", x0 - 0.5, x1 - ring - 0.3, gate_track)
    for net, ty in drain_track.items():
        hwire("Metal2", x0 - 0.5, drain_end[net], ty)
    return {"bus": {net: [(ty, x0 - 0.5)] for net, ty in drain_track.items()}, "tracks": drain_track,
            "gate": gate_track, "centres": centres, "row_centre": centroid(all_centres),
            "left": x0, "top": y1, "ring": (x0, y0, ring)}


def main():
    bus_x = {net: 0.5 + k * COLUMN_PITCH for k, net in enumerate(BUS)}
    start = bus_x[BUS[-1]] + 1.5

    # resistors at the bottom, bipolars above them, the sources on top
    resistors = resistor_array(start, 0.0)
    bipolars = bipolar_array(start + 4.0, resistors["top"] + 3.0)
    sources = pmos_row(start + 2.0, bipolars["top"] + 4.0)

    # bus columns on metal3
    for net in BUS:
        reach = [end for block in (resistors, bipolars, sources) for end in block["bus"].get(net, [])]
        ys = [y for y, _ in reach]
        vwire("Metal3", bus_x[net], min(ys), max(ys))
        for y, x in reach:
            via(2, bus_x[net], y)
            hwire("Metal2", bus_x[net], x, y)

    # one vss: the bipolar ties down to the resistor ties
    tie_left, tie_right, tie_top = resistors["tie"]
    vss_x = min(bipolars["tie_right"], tie_right - 0.5)
    rect("Metal1", vss_x - 0.4, tie_top - 0.9, vss_x + 0.4, resistors["top"] + 3.0 + 0.9)

    # ports
    label(1, "vdd", sources["ring"][0] + 1.0, sources["ring"][1] + 1.0)
    label(1, "vss", tie_left + 0.5, tie_top - 0.5)
    label(2, "gate", sources["left"], sources["gate"])
    for net in ("va", "vb", "vref", "ibias"):
        label(2, net, sources["left"], sources["tracks"][net])
    for net, (x, y) in resistors["labels"].items():
        label(3, net, x, y)

    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--netlist", help="extracted netlist whose bipolar count must match")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))

    # the extracted core must hold every bipolar unit drawn here, dummies included
    if arguments.netlist:
        text = Path(arguments.netlist).read_text().lower()
        found = sum(1 for line in text.splitlines() if line.startswith("x") and " npn13g2" in line)
        drawn = sum(1 for instance in top.each_inst()
                    if layout.cell(instance.cell_index).name.lower().startswith("npn13g2"))
        if drawn < core.q1_units + core.q2_units or found != drawn:
            sys.exit(f"{arguments.netlist}: {found} npn13G2, {drawn} drawn")

    # centroid offsets, um
    bbox = top.dbbox()
    report = {}
    q1, q2 = centroid(bipolars["centres"]["q1"]), centroid(bipolars["centres"]["q2"])
    report["q1_q2_dx"], report["q1_q2_dy"] = q1[0] - q2[0], q1[1] - q2[1]
    for name, points in sources["centres"].items():
        c = centroid(points)
        report[f"{name}_dx"] = c[0] - sources["row_centre"][0]
        report[f"{name}_dy"] = c[1] - sources["row_centre"][1]
    divider = {name: centroid(resistors["centres"][name]) for name in DIVIDERS}
    common = centroid(list(divider.values()))
    for name, c in divider.items():
        report[f"{name}_dx"], report[f"{name}_dy"] = c[0] - common[0], c[1] - common[1]
    r0 = centroid(resistors["centres"]["r0"])
    r2 = centroid([p for name, points in resistors["centres"].items() if name.startswith("r2") for p in points])
    report["r0_r2_dx"], report["r0_r2_dy"] = r0[0] - r2[0], r0[1] - r2[1]
    for name, value in report.items():
        print(f"{name}_um = {round(value, 4) + 0.0:.4f}")
    groups = {"bipolars": ["q1_q2"], "sources": list(sources["centres"]),
              "dividers": list(DIVIDERS), "r0_r2": ["r0_r2"]}
    for group, names in groups.items():
        worst = max(math.hypot(report[f"{name}_dx"], report[f"{name}_dy"]) for name in names)
        print(f"{group}_offset_um = {worst:.4f}")
    print(f"width_um = {bbox.width():.2f}")
    print(f"height_um = {bbox.height():.2f}")


if __name__ == "__main__":
    main()
