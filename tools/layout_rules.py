#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np

LAYER_MAP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                         "sg13g2.lyp")

# The GDS numbers are looked up by name in the kit's KLayout layer properties. They agree with the
# Layer Table of the SG13G2 Layout Rules (Rev. 0.4, section 2), where pSD marks the P+ source/drain
# implant, nSD:block keeps the implant out, and the p-well is everything outside NWell and PWell:block.
LAYER_NAMES = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing",
               "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
               "TopMetal2.drawing")

# LU.b of the SG13G2 Layout Rules (section 7.2.2)
TIE_DISTANCE = 20.0
COARSE_PITCH = 0.05
FINE_PITCH = 0.005

# wide-line spacing of the SG13G2 Layout Rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): layer, width above,
# parallel run above, space
WIDE_RULES = ([("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
              + [(f"Metal{number}", width, run, space) for number in range(2, 6)
                 for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
              + [("TopMetal2", 5.0, 50.0, 5.0)])


class RuleError(Exception):
    pass


def read_layer_map(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layer map {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} cannot be read: {error}")
    found = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            found[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            continue
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"layer map {path} has no entry for {', '.join(missing)}")
    return {name: found[name] for name in LAYER_NAMES}


def read_cell(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, one is needed")
    return layout, tops[0]


class Cell:
    def __init__(self, path, layers):
        self.layout, self.top = read_cell(path)
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.layers = layers

    def region(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu_of(self, value):
        return int(round(value / self.dbu))


def point_text(x, y):
    return f"({x:.3f}, {y:.3f})"


# SUBSTRATE TIES

def polygon_area(corners):
    following = np.roll(corners, -1, axis=0)
    return 0.5 * float((corners[:, 0] * following[:, 1] - following[:, 0] * corners[:, 1]).sum())


def sample_points(region, pitch):
    """Points of a region no further apart than pitch in x and y, vertices and edges included."""
    chunks = []
    for polygon in region.each():
        for trapezoid in polygon.decompose_trapezoids():
            corners = np.array([(point.x, point.y) for point in trapezoid.each_point()], dtype=float)
            if polygon_area(corners) > 0:
                corners = corners[::-1]
            low, high = corners.min(axis=0), corners.max(axis=0)
            columns = np.linspace(low[0], high[0], max(2, int(math.ceil((high[0] - low[0]) / pitch)) + 1))
            rows = np.linspace(low[1], high[1], max(2, int(math.ceil((high[1] - low[1]) / pitch)) + 1))
            grid = np.stack(np.meshgrid(columns, rows), axis=-1).reshape(-1, 2)

            # corners clockwise, so a point inside lies right of or on every edge
            inside = np.ones(len(grid), dtype=bool)
            for start, end in zip(corners, np.roll(corners, -1, axis=0)):
                direction = end - start
                cross = direction[0] * (grid[:, 1] - start[1]) - direction[1] * (grid[:, 0] - start[0])
                inside &= cross <= 1e-6 * np.hypot(*direction)
            chunks += [grid[inside], corners]
    return np.concatenate(chunks)


def nearest_on_edges(points, edges):
    """Distance from each point to the nearest edge, and that nearest point."""
    start, end = edges[:, 0:2], edges[:, 2:4]
    direction = end - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    best = np.empty(len(points))
    closest = np.empty((len(points), 2))
    step = max(1, 2_000_000 // len(edges))
    for first in range(0, len(points), step):
        chunk = points[first:first + step]
        offset = chunk[:, None, :] - start[None, :, :]
        fraction = np.clip((offset * direction[None, :, :]).sum(axis=2) / length2[None, :], 0.0, 1.0)
        foot = start[None, :, :] + fraction[:, :, None] * direction[None, :, :]
        distance = np.hypot(chunk[:, None, 0] - foot[:, :, 0], chunk[:, None, 1] - foot[:, :, 1])
        index = distance.argmin(axis=1)
        rows = np.arange(len(chunk))
        best[first:first + step] = distance[rows, index]
        closest[first:first + step] = foot[rows, index]
    return best, closest


def tie_distance(cell):
    label = "LU.b N+ outside n-well to substrate tie"
    limit = f"{TIE_DISTANCE:g} um"
    activ = cell.region("Activ.drawing")
    psd = cell.region("pSD.drawing")
    well = cell.region("NWell.drawing") + cell.region("PWell.block")

    # The channel under a gate is kept in the N+ area, so the figure can only come out larger.
    ndiff = (activ - psd - cell.region("nSD.block") - well).merged()
    ties = ((activ & psd) - well).merged().interacting(cell.region("Cont.drawing"))

    if ndiff.is_empty():
        return [label, "-", limit, "no N+ area outside n-well", ""]
    if ties.is_empty():
        return [label, "-", limit, "missed, no substrate tie", ""]

    edges = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()], dtype=float)
    coarse = COARSE_PITCH / cell.dbu
    points = sample_points(ndiff, coarse)
    distance, closest = nearest_on_edges(points, edges)

    # Every N+ point lies within two pitches of a sample, so the farthest point lies near a sample at
    # most two pitches short of the coarse maximum. Those neighbourhoods are sampled again, finer.
    reach = int(round(2 * coarse))
    near_top = points[distance >= distance.max() - 2 * coarse]
    windows = db.Region([db.Box(int(x) - reach, int(y) - reach, int(x) + reach, int(y) + reach) for x, y in near_top])
    fine_points = sample_points((windows.merged() & ndiff).merged(), FINE_PITCH / cell.dbu)
    fine_distance, fine_closest = nearest_on_edges(fine_points, edges)
    points = np.concatenate([points, fine_points])
    distance = np.concatenate([distance, fine_distance])
    closest = np.concatenate([closest, fine_closest])
    worst = int(distance.argmax())
    value = distance[worst] * cell.dbu

    if value > TIE_DISTANCE:
        result = "missed"
    elif value + 2 * FINE_PITCH <= TIE_DISTANCE:
        result = "met"
    else:
        result = "undecided"
    where = (f"N+ at {point_text(*points[worst] * cell.dbu)}, tie at {point_text(*closest[worst] * cell.dbu)}, "
             f"sampled to {2 * FINE_PITCH:g} um")
    return [label, f"{value:.3f} um", limit, result, where]


# WIDE-LINE SPACE

def band_run(facing, others, start, direction, normal, length, depth):
    """Longest stretch of [0, length] along direction over which the facing metal reaches within depth
    of the edge and no other metal lies between."""
    corners = [start, start + direction * length, start + direction * length + normal * depth, start + normal * depth]
    band = db.Region(db.Polygon([db.Point(int(round(x)), int(round(y))) for x, y in corners]))

    def stretches(region):
        found = []
        for polygon in (band & region).each():
            along = [(point.x - start[0]) * direction[0] + (point.y - start[1]) * direction[1]
                     for point in polygon.each_point_hull()]
            found.append((max(0.0, min(along)), min(length, max(along))))
        return sorted(found)

    # the facing metal's stretches joined where they meet, then cut where other metal shields them
    joined = []
    for first, last in stretches(facing):
        if joined and first <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], last)
        else:
            joined.append([first, last])
    shields = stretches(others)
    longest, centre = 0.0, 0.0
    for first, last in joined:
        edge = first
        for low, high in shields:
            if high <= edge or low >= last:
                continue
            if low - edge > longest:
                longest, centre = low - edge, 0.5 * (edge + low)
            edge = max(edge, high)
        if last - edge > longest:
            longest, centre = last - edge, 0.5 * (edge + last)
    return longest, centre


def wide_space(cell, layer, width, run, limit):
    label = f"{layer} space, width > {width:g} um, run > {run:g} um"
    limit_text = f"{limit:g} um"
    metal = cell.region(f"{layer}.drawing")
    if metal.is_empty():
        return [label, "-", limit_text, "layer not used", ""]

    half = cell.dbu_of(width / 2)
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return [label, "-", limit_text, f"no line wider than {width:g} um", ""]

    # KLayout keeps hulls clockwise and holes counterclockwise, so the outside of a metal edge lies to its left.
    # Each edge keeps the merged polygon it bounds, because a line whose edge steps still faces as one line.
    polygons = list(metal.each())
    owners, partners = [], []
    for number, polygon in enumerate(polygons):
        for edge in polygon.each_edge():
            owners.append(number)
            partners.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    owners = np.array(owners)
    partners = np.array(partners, dtype=float)
    partner_direction = partners[:, 2:4] - partners[:, 0:2]
    partner_direction /= np.hypot(partner_direction[:, 0], partner_direction[:, 1])[:, None]
    run_dbu = run / cell.dbu

    best = None
    for edge in (wide.edges() & metal.edges()).each():
        start = np.array([edge.p1.x, edge.p1.y], dtype=float)
        direction = np.array([edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y], dtype=float)
        length = np.hypot(*direction)
        if length <= run_dbu:
            continue
        direction /= length
        normal = np.array([-direction[1], direction[0]])

        # Facing edges run the other way, parallel, in front of this one. The band reaches one grid step
        # past the tried depth, so an edge lying at that depth falls inside it.
        opposite = np.abs(partner_direction @ direction + 1.0) < 1e-9
        offset = partners[:, 0:2] - start
        space = offset @ normal
        along_start = offset @ direction
        along_end = (partners[:, 2:4] - start) @ direction
        low = np.maximum(0.0, np.minimum(along_start, along_end))
        high = np.minimum(length, np.maximum(along_start, along_end))
        candidates = np.nonzero(opposite & (space > 0) & (high > low))[0]

        tried = set()
        for index in candidates[np.argsort(space[candidates], kind="stable")]:
            if best is not None and space[index] >= best[0]:
                break
            key = (space[index], owners[index])
            if key in tried:
                continue
            tried.add(key)
            facing = db.Region(polygons[owners[index]])
            facing_run, middle = band_run(facing, metal - facing, start, direction, normal, length, space[index] + 1)
            if facing_run > run_dbu:
                centre = start + direction * middle + normal * 0.5 * space[index]
                best = (space[index], centre, facing_run)
                break

    if best is None:
        return [label, "-", limit_text, f"no line faces a wide one over more than {run:g} um", ""]
    value = best[0] * cell.dbu
    result = "met" if value >= limit - 1e-9 else "missed"
    where = f"gap centre {point_text(*best[1] * cell.dbu)}, run {best[2] * cell.dbu:.3f} um"
    return [label, f"{value:.3f} um", limit_text, result, where]


# REPORT

def measure(path, layers):
    cell = Cell(path, layers)
    rows = [tie_distance(cell)]
    for layer, width, run, limit in WIDE_RULES:
        rows.append(wide_space(cell, layer, width, run, limit))
    return cell.name, rows


def table(name, rows):
    header = ["figure", "value", "limit", "result", "where"]
    widths = [max(len(str(row[column])) for row in rows + [header]) for column in range(len(header))]
    lines = [name]
    for row in [header] + rows:
        lines.append("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="layout_rules.py")
    parser.add_argument("layouts", nargs="+", metavar="CELL.gds")
    parser.add_argument("--layer-map", default=LAYER_MAP)
    options = parser.parse_args(argv)
    try:
        layers = read_layer_map(options.layer_map)
        reports = [table(*measure(path, layers)) for path in options.layouts]
    except RuleError as error:
        print(f"layout_rules.py: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
