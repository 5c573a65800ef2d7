import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METAL1 = (8, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

TIE_LIMIT_UM = 20.0

# rule, layers, then space, width and run in um (width and run must be exceeded)
WIDE_RULES = [
    ("M1.e", [METAL1], 0.22, 0.3, 1.0),
    ("M1.f", [METAL1], 0.6, 10.0, 10.0),
    ("Mn.e", METALN, 0.24, 0.39, 1.0),
    ("Mn.f", METALN, 0.6, 10.0, 10.0),
    ("TM2.bR", [TOPMETAL2], 5.0, 5.0, 50.0),
]

# the disc for the tie reach is a circumscribed polygon with edge midpoints on
# the axes, so axis-aligned distances are exact and others read at most 0.008 % low
DISC_SIDES = 256


class RuleError(Exception):
    pass


def open_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell {top_name}")
    return layout, top


def check_netlist(path, top_name):
    # the sign-off run hands over the netlist extracted from this layout, and
    # the figures are only taken as the cell's when that netlist defines it
    try:
        with open(path) as netlist:
            for line in netlist:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top_name:
                    return
    except OSError as error:
        raise RuleError(f"cannot read netlist {path}: {error}") from error
    raise RuleError(f"netlist {path} does not define {top_name}")


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    outer = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for k in range(DISC_SIDES):
        angle = (2 * k + 1) * math.pi / DISC_SIDES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def substrate_layers(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    digisub = shapes(layout, top, DIGISUB)

    # pwell as the kit derives it, less a 1 nm ring along DigiSub
    not_pwell = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    not_pwell += digisub - digisub.sized(-1)

    nactiv = activ - (psd + shapes(layout, top, NSD_BLOCK))
    nact_pwell = (nactiv - not_pwell).merged()
    ptap = (activ & psd) - not_pwell
    ties = ptap.interacting(shapes(layout, top, CONT)).merged()
    return nact_pwell, ties


def covered(areas, ties, radius):
    # a tie with holes (a guard ring) is grown edge by edge, because its
    # Minkowski sum as a whole is about a hundred times slower
    shape = disc(radius)
    reach = ties.dup()
    for tie in ties.each():
        if tie.holes():
            for edge in tie.each_edge():
                reach.insert(shape.minkowski_sum(edge, False))
        else:
            reach.insert(tie.minkowski_sum(shape, False))
    return (areas - reach).is_empty()


def lub_worst(layout, top):
    areas, ties = substrate_layers(layout, top)
    if areas.is_empty():
        print("note: the layout holds no N+ Activ outside NWell, so LU.b reads 0", file=sys.stderr)
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ outside NWell but no contacted substrate tie in the layout")

    # bisect on the smallest reach of the ties that covers every N+ area
    box = areas.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(areas, ties, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def projected_run(part, other):
    # length of part's shadow on other, along other's direction
    dx = other.p2.x - other.p1.x
    dy = other.p2.y - other.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((p.x - other.p1.x) * dx + (p.y - other.p1.y) * dy) / length for p in (part.p1, part.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def wide_violations(metal, wide_source, space, width, run):
    half = width // 2
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    wide_edges = wide.edges() & metal.edges()

    # the metal's own space check keeps the kit's shielding, then each pair
    # needs a wide edge whose shadow on the facing edge is longer than the run
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    count = 0
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            wide_parts = db.Edges(edge) & wide_edges
            if any(projected_run(part, other) > run for part in wide_parts.each()):
                count += 1
                break
    return count


def wide_metal(layout, top):
    total = 0
    for rule, layers, space, width, run in WIDE_RULES:
        space, width, run = (round(value / layout.dbu) for value in (space, width, run))
        found = 0
        for layer in layers:
            metal = shapes(layout, top, layer)
            source = metal - shapes(layout, top, IND) if layer == TOPMETAL2 else metal
            found += wide_violations(metal, source, space, width, run)
        print(f"note: {rule} {found}", file=sys.stderr)
        total += found
    return total


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing")
    parser.add_argument("gds", nargs="?", default="build/layout/sbgr_core.gds")
    parser.add_argument("top", nargs="?", default="sbgr_core")
    parser.add_argument("--netlist", help="netlist that must define the top cell")
    args = parser.parse_args()

    try:
        if args.netlist:
            check_netlist(args.netlist, args.top)
        layout, top = open_layout(args.gds, args.top)
        worst = lub_worst(layout, top)
        violations = wide_metal(layout, top)
    except Exception as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    if worst > TIE_LIMIT_UM:
        print(f"note: LU.b worst {worst:.3f} um exceeds {TIE_LIMIT_UM} um", file=sys.stderr)
    print(f"lub_worst_um = {worst:.3f}")
    print(f"wide_metal_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
