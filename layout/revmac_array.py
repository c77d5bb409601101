# ----------------------------------------------------------------------------
# revmac_array.py -- drawn array of weight cells and compute units
# ----------------------------------------------------------------------------
import argparse
import pathlib

import gdstk

# ---------------------------------------------------------------- layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
DROPPED = {(40, 0), (51, 0), (63, 0), (8, 2)}

# ---------------------------------------------------------------- rules used
VIA_SIZE  = 0.19
VIA_PAD   = 0.29
M1_PAD    = 0.32
TRACK     = 0.29
TRACK_GAP = 0.6
TV1_SIZE  = 0.42
TM1_WIDTH = 1.64

# ---------------------------------------------------------------- capacitor grid
COLUMNS, ROWS = 10, 6
PITCH_X      = 6.7
MIM_SIDE     = 3.3
PLATE_BORDER = 0.6
SLOT         = 0.8
LINE_GAP     = 3.14
LANE         = 0.8
TRACKS_HALF  = 5

# ---------------------------------------------------------------- cell column
CELLS         = 16
CELL_PITCH    = 9.0
CHANNEL_PITCH = 1.6


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y, low, high):
    """Stack of vias from metal low to metal high, with pads on every metal."""
    for level in range(low, high + 1):
        half = (M1_PAD if level == 1 else VIA_PAD) / 2
        box(cell, METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        box(cell, VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def port(cell, level, name, x0, y0, x1, y1):
    box(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PIN[level][0],
                         texttype=PIN[level][1]))


def kit_device(library, folder, name):
    source = gdstk.read_gds(str(folder / (name + ".gds")))
    cell = gdstk.Cell(name)
    for polygon in source[name].polygons:
        if (polygon.layer, polygon.datatype) not in DROPPED:
            cell.add(polygon.copy())
    library.add(cell)
    return cell


# ---------------------------------------------------------------- bit cell
# Devices sit in one row. Every source and drain rises on Metal1 to its net's Metal2
# track above the row, every gate falls on poly to its net's track below it.
DEVICES = [
    # name        device        x     source  gate  drain
    ("down_q",   "nmos_down",   0.0,  "vss",  "qb", "q"),
    ("down_qb",  "nmos_down",   2.0,  "vss",  "q",  "qb"),
    ("pass_q",   "nmos_access", 4.0,  "bl",   "wl", "q"),
    ("pass_qb",  "nmos_access", 6.0,  "blb",  "wl", "qb"),
    ("link",     "nmos_plate",  8.0,  "il",   "q",  "bp"),
    ("hold",     "nmos_plate",  10.0, "bp",   "qb", "vref"),
    ("up_q",     "pmos_up",     13.5, "vdd",  "qb", "q"),
    ("up_qb",    "pmos_up",     15.5, "vdd",  "q",  "qb"),
]
TERMINALS = {
    # device       source  poly          drain
    "nmos_access": (0.15, (0.37, 0.50), 0.72),
    "nmos_down":   (0.15, (0.34, 0.47), 0.66),
    "nmos_plate":  (0.15, (0.37, 0.67), 0.89),
    "pmos_up":     (0.15, (0.37, 0.67), 0.89),
}
# Tracks above the row, from the row up. The input line and the bottom plate sit apart
# with ground between, and the VREF rail of the hold devices runs between the bit lines.
UPPER = [("bp", "bp"), ("vss", "vss"), ("il", "il"), ("vdd", "vdd"), ("q", "q"),
         ("qb", "qb"), ("bl", "bl"), ("vref", "vref"), ("blb", "blb")]
LOWER = ["wl", "q", "qb"]
COLUMN_LINES = {"vref": -7.0, "bl": -6.0, "vdd": -5.0, "blb": -4.0, "vss": -3.0}
JUMPERS = {"q": 19.5, "qb": 20.5}
CELL_LEFT, CELL_RIGHT, PORT_END = -6.5, 21.0, -8.0
PTAP_X, NTAP_X, TAP = -1.5, 17.3, 0.5
WELL_X = (12.9, 18.6)
REACH = {"il": (PORT_END, None), "bp": (None, CELL_RIGHT), "vss": (None, CELL_RIGHT),
         "wl": (PORT_END, None)}

# A grounded Metal1 stripe runs over the poly of the link device, between its IL and
# bottom-plate stripes, up to the ground track, to cut the coupling of IL into the plate.
# The drain pad moves right to keep 0.18 um to it.
SHIELDS      = {"link": 0.41}
PAD_SHIFT    = {"link": 0.02}
SHIELD_WIDTH = 0.16


def upper_y(track):
    names = [name for name, _ in UPPER]
    return 1.3 + TRACK_GAP * names.index(track)


def lower_y(net):
    return -0.9 - TRACK_GAP * LOWER.index(net)


def draw_bitcell(library, folder):
    cell = gdstk.Cell("revmac_bitcell")
    devices = {name: kit_device(library, folder, name) for name in TERMINALS}
    half = TRACK / 2
    upper_points = {name: [] for name, _ in UPPER}
    lower_points = {net: [] for net in LOWER}
    track_of = {net: name for name, net in reversed(UPPER)}

    # devices
    for name, device, x, source, gate, drain in DEVICES:
        cell.add(gdstk.Reference(devices[device], (x, 0)))
        source_x, (poly_left, poly_right), drain_x = TERMINALS[device]
        for net, offset in ((source, source_x), (drain, drain_x)):
            stripe_x = x + offset
            pad_x = stripe_x + (PAD_SHIFT.get(name, 0.0) if net == drain else 0.0)
            track = track_of[net]
            box(cell, METAL[1], stripe_x - 0.08, 0.1, stripe_x + 0.08, upper_y(track))
            via(cell, pad_x, upper_y(track), 1, 2)
            upper_points[track].append(pad_x)
        if name in SHIELDS:
            left = x + SHIELDS[name]
            box(cell, METAL[1], left, 0.0, left + SHIELD_WIDTH, upper_y("vss"))
            via(cell, left + SHIELD_WIDTH, upper_y("vss"), 1, 2)
            upper_points["vss"].append(left + SHIELD_WIDTH)
        gate_x = x + (poly_left + poly_right) / 2
        pad_y = lower_y(gate)
        box(cell, GATPOLY, x + poly_left, pad_y, x + poly_right, -0.1)
        box(cell, GATPOLY, gate_x - 0.15, pad_y - 0.15, gate_x + 0.15, pad_y + 0.15)
        box(cell, CONT, gate_x - 0.08, pad_y - 0.08, gate_x + 0.08, pad_y + 0.08)
        via(cell, gate_x, pad_y, 1, 2)
        lower_points[gate].append(gate_x)

    # substrate and well ties
    box(cell, ACTIV, PTAP_X, 0, PTAP_X + TAP, TAP)
    box(cell, PSD, PTAP_X - 0.1, -0.1, PTAP_X + TAP + 0.1, TAP + 0.1)
    box(cell, ACTIV, NTAP_X, 0, NTAP_X + TAP, TAP)
    box(cell, NWELL, WELL_X[0], -0.65, WELL_X[1], 1.15)
    for tap_x, net in ((PTAP_X, "vss"), (NTAP_X, "vdd")):
        center = tap_x + TAP / 2
        box(cell, CONT, center - 0.08, TAP / 2 - 0.08, center + 0.08, TAP / 2 + 0.08)
        box(cell, METAL[1], center - 0.13, TAP / 2 - 0.13, center + 0.13, TAP / 2 + 0.13)
        box(cell, METAL[1], center - 0.08, TAP / 2, center + 0.08, upper_y(net))
        via(cell, center, upper_y(net), 1, 2)
        upper_points[net].append(center)

    # latch nodes from gate tracks to drain tracks
    for net, x in JUMPERS.items():
        box(cell, METAL[3], x - half, lower_y(net), x + half, upper_y(net))
        via(cell, x, lower_y(net), 2, 3)
        via(cell, x, upper_y(net), 2, 3)
        lower_points[net].append(x)
        upper_points[net].append(x)

    # taps onto the column lines
    for track, net in UPPER:
        if net in COLUMN_LINES:
            x = COLUMN_LINES[net]
            via(cell, x, upper_y(track), 2, 3)
            upper_points[track].append(x)

    # tracks, each only as long as its connections
    for track, net in UPPER:
        if net:
            draw_track(cell, net, upper_y(track), upper_points[track])
    for net in LOWER:
        draw_track(cell, net, lower_y(net), lower_points[net])

    library.add(cell)
    return cell


def draw_track(cell, net, y, points):
    left, right = min(points) - 0.3, max(points) + 0.3
    reach_left, reach_right = REACH.get(net, (None, None))
    if reach_left is not None:
        left = min(left, reach_left)
    if reach_right is not None:
        right = max(right, reach_right)
    box(cell, METAL[2], left, y - TRACK / 2, right, y + TRACK / 2)


# ---------------------------------------------------------------- capacitor array
def kind_of(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    return "cu" if (row + column) % 2 == 0 else "cf"


def gap_sizes():
    lanes = 2 * TRACKS_HALF + 1
    outer = lanes * LANE + 2 * SLOT + 0.2
    middle = (4 * TRACKS_HALF + 1) * LANE + 2 * SLOT + 0.2
    return [outer, LINE_GAP, middle, LINE_GAP, outer]


def row_origins():
    origins, y = [], 0.0
    plate = MIM_SIDE + 2 * PLATE_BORDER
    for gap in gap_sizes() + [0]:
        origins.append(y)
        y += plate + gap
    return origins


def lane_count(gap_row):
    return 4 * TRACKS_HALF + 1 if gap_row == 2 else 2 * TRACKS_HALF + 1


def lane_y(gap_row, index):
    """Centre of lane index, counted upwards, in the gap above grid row gap_row."""
    gap = gap_sizes()[gap_row]
    plate_top = row_origins()[gap_row] + MIM_SIDE + 2 * PLATE_BORDER
    start = plate_top + (gap - lane_count(gap_row) * LANE) / 2
    return start + LANE * index + LANE / 2


# Odd lanes carry plates, even lanes are grounded. The feedback lane lies next to its
# row, the compute lanes further out, so that every unit's stub crosses the fewest lanes.
GAP_OF_ROW = {1: 0, 2: 2, 3: 2, 4: 4}


def routing_lanes():
    lanes, cu_index = {}, 0
    for row in range(1, ROWS - 1):
        gap_row = GAP_OF_ROW[row]
        position = 0
        for column in range(1, COLUMNS - 1):
            if kind_of(row, column) == "cf":
                step, net = 0, "out"
            else:
                position += 1
                step, net = position, "bp%d" % cu_index
                cu_index += 1
            if row == 1:
                index = 2 * TRACKS_HALF - 1 - 2 * step
            elif row == 3:
                index = 4 * TRACKS_HALF - 1 - 2 * step
            else:
                index = 1 + 2 * step
            lanes[(row, column)] = (gap_row, index, net)
    return lanes


def draw_array(library, folder, bitcell):
    top = gdstk.Cell("revmac_array")
    unit = kit_device(library, folder, "cmim_unit")
    origins = row_origins()
    half = TRACK / 2
    lanes = routing_lanes()

    x_left = -PLATE_BORDER - SLOT - 0.6
    x_right = (COLUMNS - 1) * PITCH_X + MIM_SIDE + PLATE_BORDER + SLOT + 0.6
    y_bottom = -PLATE_BORDER - 2.0
    y_top = origins[-1] + MIM_SIDE + PLATE_BORDER + 2.0
    out_x = x_right + 1.0
    line_x = x_right + 2.5

    # shield plane on Metal5, cut around every core plate
    plane = gdstk.rectangle((x_left - 1.5, y_bottom), (line_x + 3.0, y_top), layer=67)
    openings = []
    for row in range(1, ROWS - 1):
        for column in range(1, COLUMNS - 1):
            x, y = column * PITCH_X, origins[row]
            edge = PLATE_BORDER + SLOT
            openings.append(gdstk.rectangle((x - edge, y - edge),
                                            (x + MIM_SIDE + edge, y + MIM_SIDE + edge)))
    for polygon in gdstk.boolean(plane, openings, "not", layer=67, datatype=0):
        top.add(polygon)

    # units
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = column * PITCH_X, origins[row]
            top.add(gdstk.Reference(unit, (x, y)))
            if kind_of(row, column) == "dummy":
                draw_dummy_short(top, row, column, x, y)

    # compute line on TopMetal1
    stripes = []
    for row_below in (1, 3):
        y_gap = origins[row_below] + MIM_SIDE + PLATE_BORDER
        y_mid = y_gap + LINE_GAP / 2
        stripes.append(y_mid)
        box(top, METAL[6], PITCH_X + 0.39, y_mid - TM1_WIDTH / 2, line_x + 2.0,
            y_mid + TM1_WIDTH / 2)
        for row in (row_below, row_below + 1):
            for column in range(1, COLUMNS - 1):
                x, y = column * PITCH_X, origins[row]
                center = x + MIM_SIDE / 2
                pad_edge = y + 2.91 if row == row_below else y + 0.39
                box(top, METAL[6], center - TM1_WIDTH / 2, pad_edge, center + TM1_WIDTH / 2, y_mid)
    box(top, METAL[6], line_x, stripes[0] - TM1_WIDTH / 2, line_x + 2.0, y_top - 1.0)
    port(top, 6, "line", line_x, y_top - 3.0, line_x + 2.0, y_top - 1.0)

    # bottom-plate lanes on Metal3, shield lanes between them
    for gap_row in (0, 2, 4):
        for index in range(0, lane_count(gap_row), 2):
            y = lane_y(gap_row, index)
            box(top, METAL[3], x_left - 1.0, y - half, x_right, y + half)
            via(top, x_left - 1.0, y, 3, 5)

    stub_ends = {}
    for (row, column), (gap_row, index, net) in lanes.items():
        x, y = column * PITCH_X + MIM_SIDE / 2, origins[row]
        lane = lane_y(gap_row, index)
        plate_y = y - PLATE_BORDER / 2 if gap_row < row else y + MIM_SIDE + PLATE_BORDER / 2
        via(top, x, plate_y, 4, 5)
        box(top, METAL[4], x - half, plate_y, x + half, lane)
        via(top, x, lane, 3, 4)
        stub_ends.setdefault((gap_row, index, net), []).append(x)
    for (gap_row, index, net), xs in stub_ends.items():
        lane = lane_y(gap_row, index)
        if net == "out":
            box(top, METAL[3], min(xs), lane - half, out_x + half, lane + half)
        else:
            box(top, METAL[3], x_left - 2.0, lane - half, max(xs), lane + half)

    out_lanes = [lane_y(g, i) for (g, i, n) in stub_ends if n == "out"]
    box(top, METAL[3], out_x - half, min(out_lanes), out_x + half, y_top - 1.0)
    port(top, 3, "out", out_x - half, y_top - 2.0, out_x + half, y_top - 1.0)

    draw_cells(top, bitcell, lanes, x_left)
    library.add(top)
    return top


def draw_dummy_short(top, row, column, x, y):
    """Tie a dummy's top plate to its own bottom plate, which is the shield plane."""
    center = MIM_SIDE / 2
    if row == 0:
        via_x, via_y = x + center, y - 0.9
    elif row == ROWS - 1:
        via_x, via_y = x + center, y + MIM_SIDE + 0.9
    elif column == 0:
        via_x, via_y = x - 0.9, y + center
    else:
        via_x, via_y = x + MIM_SIDE + 0.9, y + center
    half = TV1_SIZE / 2
    box(top, TOPVIA1, via_x - half, via_y - half, via_x + half, via_y + half)
    reach = half + 0.42
    pad = TM1_WIDTH / 2
    if row in (0, ROWS - 1):
        box(top, METAL[6], via_x - pad, min(via_y - reach, y + 1.0), via_x + pad,
            max(via_y + reach, y + MIM_SIDE - 1.0))
    else:
        box(top, METAL[6], min(via_x - reach, x + 1.0), via_y - pad,
            max(via_x + reach, x + MIM_SIDE - 1.0), via_y + pad)


# ---------------------------------------------------------------- cells and channel
def draw_cells(top, bitcell, lanes, x_left):
    origins = row_origins()
    half = TRACK / 2
    array_middle = (origins[0] + origins[-1] + MIM_SIDE) / 2
    cell_x = x_left - 2.0 - (CELLS + 1) * CHANNEL_PITCH - CELL_RIGHT - 2.0
    first_y = array_middle - (CELLS - 1) * CELL_PITCH / 2
    channel_left = cell_x + CELL_RIGHT + 1.0
    cell_tops = first_y + (CELLS - 1) * CELL_PITCH + upper_y("blb") + 1.0
    cell_bottom = first_y + lower_y("qb") - 1.0

    for index in range(CELLS):
        y = first_y + index * CELL_PITCH
        top.add(gdstk.Reference(bitcell, (cell_x, y)))
        for net in ("il", "wl"):
            track_y = y + (upper_y("il") if net == "il" else lower_y("wl"))
            port(top, 2, "%s%d" % (net, index), cell_x + PORT_END, track_y - half,
                 cell_x + PORT_END + 0.5, track_y + half)

    for net, x in COLUMN_LINES.items():
        box(top, METAL[3], cell_x + x - half, cell_bottom, cell_x + x + half, cell_tops)
        port(top, 3, net, cell_x + x - half, cell_tops - 0.5, cell_x + x + half, cell_tops)

    # channel: one bottom-plate riser per cell between grounded risers
    shields = [channel_left + CHANNEL_PITCH * k for k in range(CELLS + 1)]
    for x in shields:
        box(top, METAL[3], x - half, cell_bottom, x + half, cell_tops)
    bottom_plates = {net: (gap_row, index) for (gap_row, index, net) in lanes.values()}
    for gap_row in (0, 2, 4):
        for lane_index in range(0, lane_count(gap_row), 2):
            lane = lane_y(gap_row, lane_index)
            box(top, METAL[4], channel_left - half, lane - half, x_left - 1.0, lane + half)
            for x in shields:
                via(top, x, lane, 3, 4)
    for index in range(CELLS):
        y = first_y + index * CELL_PITCH
        riser_x = channel_left + CHANNEL_PITCH * (index + 0.5)
        gap_row, lane_index = bottom_plates["bp%d" % index]
        lane = lane_y(gap_row, lane_index)
        bp_y = y + upper_y("bp")
        vss_y = y + upper_y("vss")
        box(top, METAL[2], cell_x + CELL_RIGHT, bp_y - half, riser_x, bp_y + half)
        box(top, METAL[2], cell_x + CELL_RIGHT, vss_y - half, shields[-1], vss_y + half)
        for x in shields:
            via(top, x, vss_y, 2, 3)
        box(top, METAL[3], riser_x - half, min(bp_y, lane) - half, riser_x + half,
            max(bp_y, lane) + half)
        via(top, riser_x, bp_y, 2, 3)
        via(top, riser_x, lane, 3, 4)
        box(top, METAL[4], riser_x, lane - half, x_left - 2.0, lane + half)
        via(top, x_left - 2.0, lane, 3, 4)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", default="build/layout/devices")
    parser.add_argument("--out", default="build/layout/revmac_array.gds")
    arguments = parser.parse_args()

    library = gdstk.Library("revmac")
    folder = pathlib.Path(arguments.devices)
    bitcell = draw_bitcell(library, folder)
    draw_array(library, folder, bitcell)
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print("wrote", out)


if __name__ == "__main__":
    main()
