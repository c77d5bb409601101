# ----------------------------------------------------------------------------
# rules.py -- latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import sys

import gdstk

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ---------------------------------------------------------------- rules
LU_B_DISTANCE = 20.0

# name          layers                                      wider than  run above  space
WIDE_RULES = [
    ("m1_wide",   ["Metal1"],                                 0.30,       1.0,       0.22),
    ("mx_wide",   ["Metal2", "Metal3", "Metal4", "Metal5"],   0.39,       1.0,       0.24),
    ("m1_10um",   ["Metal1"],                                 10.0,       10.0,      0.60),
    ("mx_10um",   ["Metal2", "Metal3", "Metal4", "Metal5"],   10.0,       10.0,      0.60),
    ("tm2_wide",  ["TopMetal2"],                              5.0,        50.0,      5.00),
]

GRID = 0.001


class RuleError(Exception):
    pass


# ---------------------------------------------------------------- layer map
def layer_map(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be read")
        path = pathlib.Path(root) / LAYER_MAP
    text = pathlib.Path(path).read_text()
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.match(r"(\d+)/(\d+)", source)
        if match and name.endswith(".drawing"):
            layers[name[: -len(".drawing")]] = (int(match.group(1)), int(match.group(2)))
    needed = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
              "TopMetal2"]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError("layer map %s lacks %s" % (path, ", ".join(missing)))
    return layers


# ---------------------------------------------------------------- reading
def read_layout(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError("no layout at %s" % path)
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleError("cannot read %s: %s" % (path, error))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name:
        if cell_name not in cells:
            raise RuleError("%s has no cell %s" % (path, cell_name))
        top = cells[cell_name]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuleError("%s has %d top cells, name one with --cell" % (path, len(tops)))
        top = tops[0]
    flat = top.copy(top.name + "_flat")
    flat.flatten()
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top.name, shapes


def merged(shapes, layer):
    polygons = shapes.get(layer, [])
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=GRID)


# ---------------------------------------------------------------- geometry
def rectangles(polygons):
    """Cut Manhattan polygons into rectangles along every vertex abscissa."""
    result = []
    for polygon in polygons:
        points = polygon.points
        xs = sorted(set(round(x, 6) for x in points[:, 0]))
        pieces = gdstk.slice(polygon, xs[1:-1], "x", precision=GRID) if len(xs) > 2 else [[polygon]]
        for column in pieces:
            for piece in column:
                (x0, y0), (x1, y1) = piece.bounding_box()
                area = piece.area()
                if abs(area - (x1 - x0) * (y1 - y0)) > 1e-6:
                    raise RuleError("shape at (%.3f, %.3f) is not Manhattan" % (x0, y0))
                result.append((x0, y0, x1, y1))
    return result


def wide_parts(polygon, width):
    """The parts of a polygon that are wider than width, by opening with a square."""
    half = width / 2 + GRID
    core = gdstk.offset(polygon, -half, join="miter", precision=GRID)
    if not core:
        return []
    return gdstk.offset(core, half, join="miter", precision=GRID)


def point_distance(x, y, rectangle):
    x0, y0, x1, y1 = rectangle
    dx = max(x0 - x, 0.0, x - x1)
    dy = max(y0 - y, 0.0, y - y1)
    return math.hypot(dx, dy)


# ---------------------------------------------------------------- LU.b
def latchup(shapes, layers):
    """Farthest distance from N+ diffusion outside a well to a substrate tie."""
    active = merged(shapes, layers["Activ"])
    psd = merged(shapes, layers["pSD"])
    nwell = merged(shapes, layers["NWell"])
    nplus = gdstk.boolean(gdstk.boolean(active, psd, "not", precision=GRID), nwell, "not",
                          precision=GRID)
    ties = gdstk.boolean(gdstk.boolean(active, psd, "and", precision=GRID), nwell, "not",
                         precision=GRID)
    if not nplus:
        return None, []
    if not ties:
        return math.inf, [polygon.bounding_box()[0] for polygon in nplus]

    # Outside the grown ties is a violation, exactly. The figure is sampled.
    grown = gdstk.offset(ties, LU_B_DISTANCE, join="round", tolerance=GRID, precision=GRID)
    outside = gdstk.boolean(nplus, grown, "not", precision=GRID)
    places = [tuple(round(v, 3) for v in polygon.bounding_box()[0]) for polygon in outside
              if polygon.area() > GRID * GRID]

    tie_boxes = rectangles(ties)
    worst = 0.0
    for rectangle in rectangles(nplus):
        x0, y0, x1, y1 = rectangle
        steps_x = max(1, int(math.ceil((x1 - x0) / 0.05)))
        steps_y = max(1, int(math.ceil((y1 - y0) / 0.05)))
        for i in range(steps_x + 1):
            for j in range(steps_y + 1):
                x = x0 + (x1 - x0) * i / steps_x
                y = y0 + (y1 - y0) * j / steps_y
                nearest = min(point_distance(x, y, tie) for tie in tie_boxes)
                worst = max(worst, nearest)
    if places:
        worst = max(worst, LU_B_DISTANCE + GRID)
    return worst, places


# ---------------------------------------------------------------- wide-line space
def facing(wide, other):
    """Gap, run interval and direction of two rectangles that face each other."""
    wx0, wy0, wx1, wy1 = wide
    ox0, oy0, ox1, oy1 = other
    run_y = (max(wy0, oy0), min(wy1, oy1))
    run_x = (max(wx0, ox0), min(wx1, ox1))
    if run_y[1] - run_y[0] > 0:
        gap = max(ox0 - wx1, wx0 - ox1)
        if gap > 0:
            return gap, run_y, "x"
    if run_x[1] - run_x[0] > 0:
        gap = max(oy0 - wy1, wy0 - oy1)
        if gap > 0:
            return gap, run_x, "y"
    return None


def longest_run(intervals):
    longest, start, end = 0.0, None, None
    for low, high in sorted(intervals):
        if start is None or low > end + GRID:
            start, end = low, high
        else:
            end = max(end, high)
        longest = max(longest, end - start)
    return longest


def wide_space(shapes, layers, layer_names, width, run, search):
    """Smallest space beside a line wider than width over a parallel run above run."""
    worst, place = math.inf, None
    for name in layer_names:
        polygons = merged(shapes, layers[name])
        boxes = [rectangles([polygon]) for polygon in polygons]
        bounds = [polygon.bounding_box() for polygon in polygons]
        for index, polygon in enumerate(polygons):
            parts = wide_parts(polygon, width)
            if not parts:
                continue
            wide_boxes = rectangles(parts)
            (ax0, ay0), (ax1, ay1) = bounds[index]
            for other_index, other_boxes in enumerate(boxes):
                if other_index == index:
                    continue
                (bx0, by0), (bx1, by1) = bounds[other_index]
                if bx0 > ax1 + search or bx1 < ax0 - search or by0 > ay1 + search or by1 < ay0 - search:
                    continue
                candidates = {}
                for wide in wide_boxes:
                    for other in other_boxes:
                        found = facing(wide, other)
                        if found and found[0] < search:
                            gap, interval, direction = found
                            candidates.setdefault(direction, []).append((gap, interval, wide))

                # smallest gap at which the facing run first exceeds the limit
                for direction, items in candidates.items():
                    items.sort(key=lambda item: item[0])
                    intervals = []
                    for gap, interval, wide in items:
                        intervals.append(interval)
                        if longest_run(intervals) > run + GRID / 2:
                            if gap < worst:
                                worst = gap
                                place = (name, round(wide[0], 3), round(wide[1], 3))
                            break
    return worst, place


# ---------------------------------------------------------------- report
def check(path, cell_name=None, map_path=None, out=sys.stdout):
    layers = layer_map(map_path)
    top, shapes = read_layout(path, cell_name)
    violations = 0

    distance, places = latchup(shapes, layers)
    if distance is None:
        print("lu_b_distance_um = 0    (no N+ diffusion outside a well in %s)" % top, file=out)
    else:
        print("lu_b_distance_um = %.3f    (limit %.1f)" % (distance, LU_B_DISTANCE), file=out)
    if distance is not None and (distance > LU_B_DISTANCE or places):
        violations += 1
        print("  LU.b violated near %s" % ", ".join("(%.3f, %.3f)" % p for p in places[:5]),
              file=out)

    for name, layer_names, width, run, space in WIDE_RULES:
        gap, place = wide_space(shapes, layers, layer_names, width, run, search=space + 1.0)
        if math.isinf(gap):
            print("%s_space_um = none    (limit %.2f, no line wider than %g with a run above %g)"
                  % (name, space, width, run), file=out)
            continue
        print("%s_space_um = %.3f    (limit %.2f)" % (name, gap, space), file=out)
        if gap < space - GRID / 2:
            violations += 1
            print("  %s violated on %s at (%.3f, %.3f)" % (name, place[0], place[1], place[2]),
                  file=out)

    print("rule_violations = %d" % violations, file=out)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a layout")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layer-map")
    arguments = parser.parse_args(argv)
    try:
        violations = check(arguments.gds, arguments.cell, arguments.layer_map)
    except RuleError as error:
        print("error: %s" % error, file=sys.stderr)
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
