"""Substrate tie distance (LU.b) and wide-line spacing measured on an SG13G2 GDS layout."""

import argparse
import math
import os
import sys
from bisect import bisect_left, bisect_right

import klayout.db as db
import numpy as np

# Layers of the kit's KLayout layer table, as (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"
TIE_RESOLUTION_UM = 0.01

# Wide-line spacing rules of the SG13G2 Layout Rules, 5.16, 5.17 and 5.25, as
# figure, rule, layers, width, space and run in um. A space equal to the rule
# value passes, and width and run must exceed theirs.
WIDE_RULES = [
    ("wide_spacing_m1", "M1.e", ["Metal1"], 0.3, 0.22, 1.0),
    ("wide_spacing_m2_m5", "Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 0.24, 1.0),
    ("wide_spacing_10um", "M1.f/Mn.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.6, 10.0),
    ("wide_spacing_tm2", "TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


# Input

def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read GDS {path}: {error}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = sorted(top.name for top in tops)
        shown = ", ".join(names[:5]) + (", ..." if len(names) > 5 else "")
        raise RuleError(f"{path} has {len(tops)} top cells ({shown or 'none'}); name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{value} um is not on the database grid of {dbu} um")
    return int(round(steps))


# Substrate tie distance

def tie_regions(layout, cell):
    # Following the derived layers of the SG13G2 Layout Rules, 4.2: N+ is Activ
    # not under pSD or nSD:block, and the PWell is everywhere outside NWell and
    # PWell:block. N+ in PWell counts whether or not it lies in ThickGateOx, as
    # LU.b makes no exception there.
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK)) - no_pwell).merged()

    # A tie is P+ Activ in PWell whose Activ shape holds a Cont. The kit's DRC
    # deck counts P+ in PWell without asking for a Cont, but an island without
    # one ties nothing to ground. The Cont may sit on the N+ side of an abutted
    # tie (LU.c1).
    pplus = (activ & psd) - no_pwell
    contacted = activ.overlapping(shapes(layout, cell, CONT))
    ties = (pplus & contacted).merged()
    uncontacted = (pplus - ties).merged()
    return nplus, ties, uncontacted


def region_edges_um(region, dbu):
    starts, ends = [], []
    for edge in region.edges().each():
        starts.append((edge.p1.x * dbu, edge.p1.y * dbu))
        ends.append((edge.p2.x * dbu, edge.p2.y * dbu))
    return np.array(starts, dtype=float), np.array(ends, dtype=float)


def distance_to_edges(points, starts, ends):
    # Correct for points outside the ties; N+ and ties never overlap
    span = ends - starts
    length2 = (span ** 2).sum(axis=1)
    result = np.empty(len(points))
    for first in range(0, len(points), 256):
        chunk = points[first:first + 256]
        offset = chunk[:, None, :] - starts[None, :, :]
        t = np.clip((offset * span[None]).sum(axis=2) / length2[None], 0.0, 1.0)
        gap = offset - t[:, :, None] * span[None]
        result[first:first + len(chunk)] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return result


def clip_half(vertices, axis, cut, keep_low):
    result = []
    count = len(vertices)
    for index in range(count):
        current = vertices[index]
        following = vertices[(index + 1) % count]
        inside_current = current[axis] <= cut if keep_low else current[axis] >= cut
        inside_following = following[axis] <= cut if keep_low else following[axis] >= cut
        if inside_current:
            result.append(current)
        if inside_current != inside_following:
            fraction = (cut - current[axis]) / (following[axis] - current[axis])
            point = [current[0] + fraction * (following[0] - current[0]),
                     current[1] + fraction * (following[1] - current[1])]
            point[axis] = cut
            result.append(tuple(point))
    return result


def area(vertices):
    total = 0.0
    for index in range(len(vertices)):
        x0, y0 = vertices[index]
        x1, y1 = vertices[(index + 1) % len(vertices)]
        total += x0 * y1 - x1 * y0
    return abs(total) / 2


def split(vertices):
    xs = [point[0] for point in vertices]
    ys = [point[1] for point in vertices]
    axis = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    values = xs if axis == 0 else ys
    cut = (max(values) + min(values)) / 2
    halves = [clip_half(vertices, axis, cut, True), clip_half(vertices, axis, cut, False)]
    return [half for half in halves if len(half) >= 3 and area(half) > 1e-12]


def worst_tie_distance(nplus, ties, dbu):
    """Largest distance from any point of nplus to the ties, as (upper bound, x, y) in um.

    Branch and bound over convex pieces of the N+ area: the distance changes by at
    most 1 um per um, so a piece whose centre distance plus radius is within the
    resolution of the best point found cannot hold a worse point. The bound
    returned is at most 0.01 um above the true maximum and never below it.
    """
    starts, ends = region_edges_um(ties, dbu)
    cells = []
    for polygon in nplus.decompose_trapezoids_to_region().each():
        vertices = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        if len(vertices) >= 3 and area(vertices) > 0:
            cells.append(vertices)
    best, best_point, bound = -1.0, None, 0.0
    while cells:
        centres = np.array([np.mean(cell, axis=0) for cell in cells])
        corners = np.array([point for cell in cells for point in cell])
        centre_distance = distance_to_edges(centres, starts, ends)
        corner_distance = distance_to_edges(corners, starts, ends)
        for distances, points in ((centre_distance, centres), (corner_distance, corners)):
            index = int(np.argmax(distances))
            if distances[index] > best:
                best, best_point = float(distances[index]), points[index]
        following = []
        for cell, centre, distance in zip(cells, centres, centre_distance):
            radius = max(math.dist(centre, point) for point in cell)
            if distance + radius <= best + TIE_RESOLUTION_UM:
                bound = max(bound, distance + radius)
            else:
                following.extend(split(cell))
        cells = following
    return max(best, bound), float(best_point[0]), float(best_point[1])


# Wide-line spacing

def check_manhattan(region, name, dbu):
    for edge in region.edges().each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise RuleError(
                f"{name} has a non-Manhattan edge at ({edge.p1.x * dbu:.3f}, {edge.p1.y * dbu:.3f}) um, "
                "which the wide-line spacing scan does not measure")


def interval_split(open_intervals, low, high):
    hit, rest = [], []
    for start, end in open_intervals:
        if end <= low or start >= high:
            rest.append((start, end))
            continue
        hit.append((max(start, low), min(end, high)))
        if start < low:
            rest.append((start, low))
        if end > high:
            rest.append((high, end))
    return hit, rest


def scan_right(wide_edges, metal_edges, space, run):
    # Edges keep the inside on their right: a downward edge faces +x, an upward one -x
    facing = sorted((edge.p1.x, edge.p1.y, edge.p2.y) for edge in metal_edges.each()
                    if edge.dx() == 0 and edge.p1.y < edge.p2.y)
    xs = [entry[0] for entry in facing]
    places = []
    for edge in wide_edges.each():
        if edge.dx() != 0 or edge.p1.y <= edge.p2.y:
            continue
        x, edge_low, edge_high = edge.p1.x, edge.p2.y, edge.p1.y
        open_intervals = [(edge_low, edge_high)]
        for other_x, low, high in facing[bisect_right(xs, x):bisect_left(xs, x + space)]:
            hit, open_intervals = interval_split(open_intervals, low, high)
            start, end = max(edge_low, low), min(edge_high, high)
            if hit and end - start > run:
                places.append((db.Box(x, start, other_x, end), other_x - x, end - start))
            if not open_intervals:
                break
    return places


def wide_spacing(metal, half_width, space, run, exclude=None):
    """Places where metal lies beside a wide part closer than space over more than run.

    Values in database units, returned as (left, bottom, right, top, space, run)
    of the gap between the two facing edges, one place per pair of edges.
    """
    # Width: the wide part is what an opening by a square of twice half_width
    # keeps, so a line exactly as wide as the rule value is not wide.
    # Beside: metal of the same layer, another shape or the same one across a
    # notch, whose edge faces an outer edge of the wide part across empty space.
    # Nearer metal shields what lies behind it.
    # Run: the overlap of the two facing edges along their length, taken per
    # pair of edges as the kit's DRC deck does.
    source = metal - exclude if exclude is not None else metal
    wide = source.sized(-half_width).sized(half_width)
    wide_edges = wide.edges() & metal.edges()
    metal_edges = metal.edges()
    places = {}
    for turn in (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270):
        back = turn.inverted()
        for box, gap, length in scan_right(wide_edges.transformed(turn), metal_edges.transformed(turn), space, run):
            box = box.transformed(back)
            places[(box.left, box.bottom, box.right, box.top)] = (gap, length)
    return [box + values for box, values in sorted(places.items())]


def spacing_report(layout, cell):
    dbu = layout.dbu
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if metals["Metal1"].is_empty():
        raise RuleError("no Metal1 in the cell: nothing to measure")
    for name, region in metals.items():
        check_manhattan(region, name, dbu)
    inductors = shapes(layout, cell, IND)
    counts, lines = {}, []
    for figure, rule, names, width, space, run in WIDE_RULES:
        counts[figure] = 0
        for name in names:
            # TopMetal2 inside IND is not checked (Layout Rules, 5.25, note 1)
            exclude = inductors if name == "TopMetal2" else None
            places = wide_spacing(metals[name], to_dbu(width / 2, dbu), to_dbu(space, dbu),
                                  to_dbu(run, dbu), exclude)
            counts[figure] += len(places)
            for left, bottom, right, top, gap, length in places:
                lines.append(f"{rule} {name} ({left * dbu:.3f}, {bottom * dbu:.3f})-({right * dbu:.3f}, "
                             f"{top * dbu:.3f}) um space {gap * dbu:.3f} run {length * dbu:.3f}")
    return counts, lines


# Command line

TIE_LIMIT_UM = 20.0

def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    nplus, ties, uncontacted = tie_regions(layout, cell)
    if nplus.is_empty():
        raise RuleError(f"no N+ Activ outside NWell in cell {cell.name}: nothing to measure")
    if ties.is_empty():
        raise RuleError(f"cell {cell.name} has N+ Activ outside NWell but no contacted substrate tie")
    distance, x, y = worst_tie_distance(nplus, ties, dbu)
    counts, lines = spacing_report(layout, cell)
    figures = [
        ("tie_distance_um", f"{math.ceil(distance * 1000 - 1e-6) / 1000:.3f}"),
        ("tie_worst_x_um", f"{x:.3f}"),
        ("tie_worst_y_um", f"{y:.3f}"),
        ("nplus_area_um2", f"{nplus.area() * dbu * dbu:.3f}"),
        ("ties", str(ties.count())),
        ("ties_without_cont", str(uncontacted.count())),
    ]
    figures += [(figure, str(count)) for figure, count in counts.items()]
    figures.append(("wide_spacing_violations", str(sum(counts.values()))))
    return figures, lines


def netlist_cell(path):
    try:
        with open(path) as stream:
            for line in stream:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt":
                    return words[1]
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    raise RuleError(f"no subcircuit in {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, default the single top cell")
    parser.add_argument("--netlist", help="SPICE netlist whose first subcircuit names the cell to measure")
    parser.add_argument("--report", help="file for the list of spacing violations, default stderr")
    parser.add_argument("--check", action="store_true",
                        help=f"exit 1 when a tie lies beyond {TIE_LIMIT_UM:g} um or a spacing is violated")
    args = parser.parse_args(argv)
    try:
        cell = args.cell
        if args.netlist:
            cell = netlist_cell(args.netlist)
        figures, lines = measure(args.gds, cell)
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 1
    if args.report:
        with open(args.report, "w") as stream:
            stream.writelines(line + "\n" for line in lines)
    else:
        for line in lines:
            print(line, file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value}")
    if args.check:
        found = dict(figures)
        missed = []
        if float(found["tie_distance_um"]) > TIE_LIMIT_UM:
            missed.append(f"tie distance {found['tie_distance_um']} um over {TIE_LIMIT_UM:g} um")
        if int(found["wide_spacing_violations"]) > 0:
            missed.append(f"{found['wide_spacing_violations']} wide-line spacing violations")
        if missed:
            print("rules.py: check failed: " + ", ".join(missed), file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
