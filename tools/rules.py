"""Our own measurement of two kit rules on drawn GDS files: LU.b and the space beside wide metal."""

import argparse
import sys

import gdstk
import numpy as np

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# in um: LU.b, then each class of wide line as layer, width above, run above, least space
LU_B = 20.0
WIDE = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

NM = 1000  # geometry is kept in integer nm, so every comparison is exact
CIRCLE_POINTS = 4096  # round growth of a tie is within 10 pm of a circle at 20 um


class Unmeasurable(Exception):
    pass


# GEOMETRY
# a region is an int64 array of disjoint rectangles [x0, y0, x1, y1] in nm

def polygon_rectangles(polygons):
    """Union of Manhattan polygons (keyholes allowed) as disjoint rectangles."""
    verticals = []
    for points in polygons:
        points = np.rint(np.asarray(points) * NM).astype(np.int64)
        area = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
        if area == 0:
            continue
        if area < 0:
            points = points[::-1]
        following = np.roll(points, -1, axis=0)
        if np.any((points[:, 0] != following[:, 0]) & (points[:, 1] != following[:, 1])):
            raise Unmeasurable("an edge is not horizontal or vertical")
        for (xa, ya), (xb, yb) in zip(points, following):
            if xa == xb and ya != yb:
                verticals.append((xa, min(ya, yb), max(ya, yb), 1 if yb < ya else -1))
    if not verticals:
        return np.zeros((0, 4), dtype=np.int64)
    edges = np.array(verticals, dtype=np.int64)
    levels = np.unique(edges[:, 1:3])
    rectangles = []
    for low, high in zip(levels[:-1], levels[1:]):
        crossing = edges[(edges[:, 1] <= low) & (edges[:, 2] >= high)]
        crossing = crossing[np.argsort(crossing[:, 0], kind="stable")]
        winding, start = 0, None
        for x, _, _, turn in crossing:
            before, winding = winding, winding + turn
            if before <= 0 < winding:
                start = x
            elif winding <= 0 < before and x > start:
                rectangles.append((start, low, x, high))
    return np.array(rectangles, dtype=np.int64).reshape(-1, 4)


def slabs(required, cut=None):
    """Slabs (low, high, intervals) of the area inside every region of required and outside cut."""
    operands = list(required) + ([cut] if cut is not None and len(cut) else [])
    if any(len(operand) == 0 for operand in required):
        return []
    levels = np.unique(np.concatenate([operand[:, [1, 3]].ravel() for operand in operands]))
    found = []
    for low, high in zip(levels[:-1], levels[1:]):
        inside = None
        for operand in required:
            spans = intervals(operand, low, high)
            inside = spans if inside is None else intersect(inside, spans)
        if cut is not None and len(cut):
            inside = subtract(inside, intervals(cut, low, high))
        if inside:
            found.append((low, high, inside))
    return found


def intervals(region, low, high):
    """Merged x intervals of the rectangles spanning the slab from low to high."""
    spanning = region[(region[:, 1] <= low) & (region[:, 3] >= high)]
    merged = []
    for x0, x1 in sorted(zip(spanning[:, 0], spanning[:, 2])):
        if merged and x0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], x1)
        else:
            merged.append([x0, x1])
    return [tuple(span) for span in merged]


def intersect(first, second):
    found = []
    for a0, a1 in first:
        for b0, b1 in second:
            if min(a1, b1) > max(a0, b0):
                found.append((max(a0, b0), min(a1, b1)))
    return found


def subtract(first, second):
    found = []
    for a0, a1 in first:
        pieces = [(a0, a1)]
        for b0, b1 in second:
            pieces = [part for p0, p1 in pieces for part in ((p0, min(p1, b0)), (max(p0, b1), p1)) if part[1] > part[0]]
        found.extend(pieces)
    return found


def region(required, cut=None):
    rectangles = [(x0, low, x1, high) for low, high, spans in slabs(required, cut) for x0, x1 in spans]
    return np.array(rectangles, dtype=np.int64).reshape(-1, 4)


def grown(rectangles, amount):
    return rectangles + np.array([-amount, -amount, amount, amount], dtype=np.int64)


def opening(rectangles, width):
    """The parts of a region wider than width, as the union of every wider square inside it."""
    half = width // 2
    frame = np.array([[*(rectangles[:, :2].min(axis=0) - 3 * half), *(rectangles[:, 2:].max(axis=0) + 3 * half)]])
    outside = region([frame], rectangles)
    eroded = region([rectangles], grown(outside, half))
    if len(eroded) == 0:
        return eroded
    return region([grown(eroded, half)])


def boundary(rectangles):
    """Boundary edges of a region as (horizontal, vertical) arrays of [line, low, high, normal]."""
    horizontal, vertical = [], []
    previous_high, previous_spans = None, []
    for low, high, spans in slabs([rectangles]):
        if previous_high is not None and previous_high != low:
            add_horizontal(horizontal, previous_high, previous_spans, [])
            previous_spans = []
        add_horizontal(horizontal, low, previous_spans, spans)
        for x0, x1 in spans:
            vertical.append((x0, low, high, -1))
            vertical.append((x1, low, high, 1))
        previous_high, previous_spans = high, spans
    if previous_high is not None:
        add_horizontal(horizontal, previous_high, previous_spans, [])
    return joined(horizontal), joined(vertical)


def add_horizontal(edges, level, below, above):
    for x0, x1 in subtract(above, below):
        edges.append((level, x0, x1, -1))
    for x0, x1 in subtract(below, above):
        edges.append((level, x0, x1, 1))


def joined(edges):
    """Collinear edges that touch, with the same normal, joined into one."""
    found = []
    for line, low, high, normal in sorted(edges, key=lambda edge: (edge[0], edge[3], edge[1])):
        last = found[-1] if found else None
        if last and last[0] == line and last[3] == normal and last[2] == low:
            last[2] = high
        else:
            found.append([line, low, high, normal])
    return np.array(found, dtype=np.int64).reshape(-1, 4)


def common(first, second):
    """Pieces of the edges in first that lie on edges of second with the same normal."""
    found = []
    for line, low, high, normal in first:
        same = second[(second[:, 0] == line) & (second[:, 3] == normal)]
        for other_low, other_high in same[:, 1:3]:
            if min(high, other_high) > max(low, other_low):
                found.append((line, max(low, other_low), min(high, other_high), normal))
    return np.array(found, dtype=np.int64).reshape(-1, 4)


# WIDE-LINE SPACE

def least_space(rectangles, width, run):
    """Least space from a line wider than width to a facing edge over a run above run: (space, x, y) in nm, or a reason."""
    if len(rectangles) == 0:
        return "no shapes"
    wide = opening(rectangles, width)
    if len(wide) == 0:
        return f"no line wider than {width / NM:g} um"
    edges = boundary(rectangles)
    best = None
    for orientation, wide_edges in enumerate(boundary(wide)):
        for line, low, high, normal in common(wide_edges, edges[orientation]):
            others = edges[orientation]
            facing = others[(others[:, 3] == -normal) & ((others[:, 0] - line) * normal > 0)]
            overlap_low = np.maximum(facing[:, 1], low)
            overlap_high = np.minimum(facing[:, 2], high)
            facing_run = overlap_high - overlap_low
            keep = facing_run > run
            if not np.any(keep):
                continue
            spaces = np.abs(facing[keep, 0] - line)
            index = int(np.argmin(spaces))
            middle_line = (line + facing[keep, 0][index]) / 2
            middle_along = (overlap_low[keep][index] + overlap_high[keep][index]) / 2
            x, y = (middle_along, middle_line) if orientation == 0 else (middle_line, middle_along)
            if best is None or spaces[index] < best[0]:
                best = (int(spaces[index]), x, y)
    if best is None:
        return f"no neighbour over a run above {run / NM:g} um"
    return best


# LATCH-UP

def tie_distance(n_plus, ties):
    """Largest distance from a point of N+ to the nearest tie, by bisection on the ties' round growth: (um, x, y)."""
    tie_polygons = [gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM)) for x0, y0, x1, y1 in ties]
    area_polygons = [gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM)) for x0, y0, x1, y1 in n_plus]

    def uncovered(distance):
        reach = gdstk.offset(tie_polygons, distance, join="round", tolerance=CIRCLE_POINTS)
        return gdstk.boolean(area_polygons, reach, "not")

    everything = np.vstack([n_plus, ties])
    low, high = 0.0, float(np.hypot(*(everything[:, 2:].max(axis=0) - everything[:, :2].min(axis=0)))) / NM
    left = uncovered(low)
    while high - low > 0.5 / NM:
        middle = (low + high) / 2
        rest = uncovered(middle)
        if rest:
            low, left = middle, rest
        else:
            high = middle
    (x0, y0), (x1, y1) = left[0].bounding_box()
    return high, (x0 + x1) / 2, (y0 + y1) / 2


# CELL CHECKS

def layer_rectangles(cell):
    """Each measured layer of the flattened cell as disjoint rectangles."""
    polygons = {}
    for polygon in cell.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return {key: polygon_rectangles(polygons.get(key, [])) for key in [ACTIV, PSD, NWELL, *METALS.values()]}


def latchup(layers):
    """Largest distance from N+ outside a well to a substrate tie as (um, x, y); None with no N+, inf with no tie."""
    activ, psd, nwell = layers[ACTIV], layers[PSD], layers[NWELL]
    n_plus = region([activ], np.vstack([psd, nwell]))
    if len(n_plus) == 0:
        return None
    ties = region([activ, psd], nwell)
    if len(ties) == 0:
        return float("inf"), None, None
    return tie_distance(n_plus, ties)


def wide_space(layers, metal, width, run):
    """Least space beside a metal line wider than width over a run above run as (um, x, y), or why there is none."""
    found = least_space(layers[METALS[metal]], round(width * NM), round(run * NM))
    if isinstance(found, str):
        return found
    space, x, y = found
    return space / NM, x / NM, y / NM


def check_latchup(layers):
    """(ok, text) for LU.b."""
    found = latchup(layers)
    if found is None:
        return True, "LU.b: no N+ outside a well, so there is nothing to measure"
    distance, x, y = found
    if x is None:
        return False, "LU.b: N+ outside a well and no substrate tie: VIOLATION"
    verdict = "ok" if round(distance, 3) <= LU_B else "VIOLATION"
    return verdict == "ok", (f"LU.b: N+ at most {distance:.3f} um from a substrate tie, farthest at ({x:.3f}, {y:.3f}), "
                             f"limit {LU_B:g} um: {verdict}")


def check_wide(layers, metal, width, run, limit):
    """(ok, text) for one class of wide line."""
    name = f"{metal} wider than {width:g} um, run above {run:g} um"
    found = wide_space(layers, metal, width, run)
    if isinstance(found, str):
        return True, f"{name}: {found}"
    space, x, y = found
    verdict = "ok" if round(space, 3) >= limit else "VIOLATION"
    return verdict == "ok", f"{name}: least space {space:.3f} um at ({x:.3f}, {y:.3f}), limit {limit:g} um: {verdict}"


def check_cell(cell):
    """Every rule's (ok, text) for one cell."""
    if cell.bounding_box() is None:
        raise Unmeasurable("the cell is empty")
    layers = layer_rectangles(cell)
    results = [check_latchup(layers)]
    for metal in METALS:
        if len(layers[METALS[metal]]) == 0:
            results.append((True, f"{metal}: no shapes"))
            continue
        for name, width, run, limit in WIDE:
            if name == metal:
                results.append(check_wide(layers, metal, width, run, limit))
    return results


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each or more")
    args = parser.parse_args(argv)
    violations = failures = 0
    for path in args.gds:
        try:
            library = gdstk.read_gds(path)
            cells = library.top_level()
            if not cells:
                raise Unmeasurable("no cell")
            for cell in cells:
                for ok, text in check_cell(cell):
                    print(f"{cell.name}: {text}")
                    violations += not ok
        except (OSError, Unmeasurable) as error:
            print(f"{path}: cannot measure: {error}")
            failures += 1
    print(f"rules: {len(args.gds)} files, {violations} violations, {failures} not measured")
    if failures:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
