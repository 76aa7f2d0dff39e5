# Dynamic DAC unit array: 8 by 8 common centroid in a ring of dummy units, kit PCells
#
# Run as klayout -zz -r layout/dynamic_dac_array.py -rd output=FILE.gds with KLAYOUT_PATH on
# the kit's libs.tech/klayout, and -rd placement=FILE to draw another map (one row a line, top
# row first, # for comments). Lengths are in um, the tile origin is its lower left corner.
import sys

import pya

# placement, top row first: A to G are T1 to T7, c b a are B2 B1 B0, x is a dummy unit
PLACEMENT = [
    "ACGFFGCA",
    "cFDBBDFc",
    "BDCAACDB",
    "EGEabEGE",
    "EGEbxEGE",
    "BDCAACDB",
    "cFDBBDFc",
    "ACGFFGCA",
]
SEGMENTS = {"a": "B0", "b": "B1", "c": "B2", "A": "T1", "B": "T2", "C": "T3",
            "D": "T4", "E": "T5", "F": "T6", "G": "T7"}
TRACKS = ["B0", "B1", "B2", "T1", "T2", "T3", "T4", "T5", "T6", "T7"]
UNITS = {"B0": 1, "B1": 2, "B2": 4, "T1": 8, "T2": 8, "T3": 8, "T4": 8, "T5": 8, "T6": 8,
         "T7": 8, "dummy": 1}
MAP_SIZE = 8

# segment trunks run in the dummy rows, neighbouring trunks never carry neighbouring bits
BOTTOM_TRUNKS = ["B0", "B2", "T2", "T4", "T6"]
TOP_TRUNKS = ["B1", "T1", "T3", "T5", "T7"]

TILE_WIDTH = 5.2
TILE_HEIGHT = 5.2
TILES = MAP_SIZE + 2

# source halves, one above the other, and the cascode turned by 90 degrees above them
SOURCE_X = 0.26
LOWER_Y = 0.75
UPPER_Y = 2.05
CASCODE_X = SOURCE_X + 2.0
CASCODE_Y = 3.15

GATE_Y = 1.80
GATE_CONTACTS_X = (1.2, 1.9, 2.78, 3.48)
VBN_VIA_X = 2.6
TIE_BAR_X = (CASCODE_X + 0.32, CASCODE_X + 0.58)
DRAIN_X = 1.26
STUB_Y = (4.53, 4.83)

TRACK_SPAN = (0.6, 4.6)
VBN_RAIL_Y = (1.65, 1.95)
VCN_RAIL_Y = (3.84, 4.14)
TRUNK_Y0 = 0.7
TRUNK_PITCH = 1.0

VSS_BAR_X = (-0.8, -0.3)
VBN_TRUNK_X = (-1.6, -1.3)
VCN_TRUNK_X = (-2.4, -2.1)

output = globals().get("output", "build/layout/dynamic_dac_array.gds")
placement_file = globals().get("placement")


def read_placement(path):
    with open(path) as lines:
        rows = [line.strip() for line in lines]
    return [row for row in rows if row and not row.startswith("#")]


def placement_errors(rows):
    """Every slip in a placement map, an empty list for a good one."""
    errors = []
    if len(rows) != MAP_SIZE:
        errors.append("%d rows, where the array has %d" % (len(rows), MAP_SIZE))
    for number, row in enumerate(rows, 1):
        if len(row) != MAP_SIZE:
            errors.append("row %d (%s) has %d units, where a row has %d"
                          % (number, row, len(row), MAP_SIZE))
        unknown = sorted(set(row) - set(SEGMENTS) - {"x"})
        if unknown:
            letters = " ".join(repr(letter) for letter in unknown)
            errors.append("row %d (%s) holds unknown letters %s" % (number, row, letters))
    if errors:
        return errors

    held = {}
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            held.setdefault(SEGMENTS.get(letter, "dummy"), []).append((column, row))

    # Offsets are summed in half pitches from the array centre, so they stay integers. A
    # one-unit segment cannot sit on the centre, so it must be half a pitch off each way.
    for segment, units in UNITS.items():
        places = held.get(segment, [])
        if len(places) != units:
            errors.append("%s has %d unit%s, where it needs %d" % (
                segment, len(places), "" if len(places) == 1 else "s", units))
            continue
        if segment == "dummy":
            continue
        right = sum(2 * column - (MAP_SIZE - 1) for column, row in places)
        up = sum((MAP_SIZE - 1) - 2 * row for column, row in places)
        wanted = (1, 1) if units == 1 else (0, 0)
        if (abs(right), abs(up)) != wanted:
            rule = "half a pitch off in x and y" if units == 1 else "on it"
            errors.append("%s centroid is %.2f um in x and %.2f um in y off the array centre, "
                          "where it must lie %s" % (segment, right * TILE_WIDTH / (2 * units),
                                                    up * TILE_HEIGHT / (2 * units), rule))
    return errors


# placement checked before anything is drawn
if placement_file:
    try:
        PLACEMENT = read_placement(placement_file)
    except OSError as error:
        sys.stderr.write("dynamic_dac_array: cannot read the placement map: %s\n" % error)
        sys.exit(1)
errors = placement_errors(PLACEMENT)
if errors:
    source = placement_file or "layout/dynamic_dac_array.py"
    sys.stderr.write("dynamic_dac_array: placement map of %s is wrong, nothing drawn\n" % source)
    for error in errors:
        sys.stderr.write("  %s\n" % error)
    sys.exit(1)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dynamic_dac_array")


def layer(number, datatype):
    return layout.layer(number, datatype)


GATPOLY = layer(5, 0)
CONT = layer(6, 0)
METAL1 = layer(8, 0)
VIA1 = layer(19, 0)
METAL2 = layer(10, 0)
VIA2 = layer(29, 0)
METAL3 = layer(30, 0)
PINS = {METAL1: (layer(8, 2), layer(8, 25)),
        METAL2: (layer(10, 2), layer(10, 25)),
        METAL3: (layer(30, 2), layer(30, 25))}


def rect(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(pya.DBox(x1, y1, x2, y2))


def square(layer_index, x, y, size):
    rect(layer_index, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(VIA1, x, y, 0.19)


def via2(x, y):
    square(VIA2, x, y, 0.19)


def port(name, metal, x1, y1, x2, y2):
    pin, text = PINS[metal]
    rect(pin, x1, y1, x2, y2)
    top.shapes(text).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# kit cells, each made once
# The 0.8u/8u source is drawn as two 0.8u/4u halves in series under one gate, so that a
# tile is 5.2 um wide. The gate area and W/L stay those of the single device.
half_cell = layout.create_cell("nmos", "SG13_dev", {"w": "0.8u", "l": "4u", "ng": "1"})
cascode_cell = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "1u", "ng": "1"})
array_width = TILES * TILE_WIDTH
tap_cell = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % array_width, "l": "0.36u"})


def place(cell, x, y, rotation=0):
    transform = pya.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def unit(column, row, segment):
    """One unit tile. A dummy has its gates and the cascode drain on VSS."""
    x = column * TILE_WIDTH
    y = row * TILE_HEIGHT
    place(half_cell, x + SOURCE_X, y + LOWER_Y)
    place(half_cell, x + SOURCE_X, y + UPPER_Y)
    place(cascode_cell, x + CASCODE_X, y + CASCODE_Y, 90)

    # one poly across both halves, contacted in the gap between them
    rect(GATPOLY, x + SOURCE_X + 0.34, y + LOWER_Y + 0.9, x + SOURCE_X + 4.34, y + UPPER_Y - 0.1)
    for contact_x in GATE_CONTACTS_X:
        square(CONT, x + SOURCE_X + contact_x, y + GATE_Y, 0.16)
    rect(METAL1, x + SOURCE_X + 1.0, y + GATE_Y - 0.13, x + SOURCE_X + 3.68, y + GATE_Y + 0.13)

    # lower half's source to the substrate tie, the halves joined at their right ends, and
    # the upper half's drain up to the cascode source
    rect(METAL1, x + SOURCE_X + 0.07, y + 0.20, x + SOURCE_X + 0.23, y + LOWER_Y + 0.1)
    rect(METAL1, x + SOURCE_X + 4.45, y + LOWER_Y + 0.7, x + SOURCE_X + 4.61, y + UPPER_Y + 0.1)
    rect(METAL1, x + SOURCE_X + 0.07, y + UPPER_Y + 0.7, x + SOURCE_X + 0.23, y + CASCODE_Y + 0.23)

    # cascode gate contacts on its right end
    rect(GATPOLY, x + CASCODE_X + 0.1, y + CASCODE_Y + 0.34, x + CASCODE_X + 0.75, y + CASCODE_Y + 1.34)
    for contact_y in (0.60, 1.08):
        square(CONT, x + CASCODE_X + 0.45, y + CASCODE_Y + contact_y, 0.16)
    rect(METAL1, x + TIE_BAR_X[0], y + CASCODE_Y + 0.47, x + TIE_BAR_X[1], y + CASCODE_Y + 1.21)

    # dummy: both gates and the cascode drain on VSS through one bar down to the tie
    if segment is None:
        rect(METAL1, x + TIE_BAR_X[0], y + 0.20, x + TIE_BAR_X[1], y + CASCODE_Y + 1.61)
        rect(METAL1, x + CASCODE_X - 0.1, y + CASCODE_Y + 1.45, x + TIE_BAR_X[1], y + CASCODE_Y + 1.61)
        return

    # gates up to the bias rails
    via1(x + VBN_VIA_X, y + GATE_Y)
    via1(x + CASCODE_X + 0.45, y + sum(VCN_RAIL_Y) / 2)

    # drain to its segment's track
    drain_x = x + DRAIN_X
    stub_y = y + (STUB_Y[0] + STUB_Y[1]) / 2
    rect(METAL1, drain_x - 0.2, y + STUB_Y[0], drain_x + 0.2, y + STUB_Y[1])
    via1(drain_x, stub_y)
    track_x = track_position[(column, segment)]
    rect(METAL2, min(track_x, drain_x) - 0.15, y + STUB_Y[0], max(track_x, drain_x) + 0.15, y + STUB_Y[1])
    via2(track_x, stub_y)


def segment_at(column, row):
    """Segment of a tile, physical row 0 at the bottom, or None for a dummy."""
    map_row = TILES - 2 - row
    inner = 0 <= map_row < MAP_SIZE and 1 <= column <= MAP_SIZE
    return SEGMENTS.get(PLACEMENT[map_row][column - 1] if inner else "x")


# Every column gets a track only for the segments it holds, spread evenly over the tile,
# to keep the coupling between segment outputs low.
rows_held = {}
for row in range(TILES):
    for column in range(TILES):
        segment = segment_at(column, row)
        if segment is not None:
            rows_held.setdefault((column, segment), []).append(row)
track_position = {}
for column in range(TILES):
    held = [segment for segment in TRACKS if (column, segment) in rows_held]
    for index, segment in enumerate(held):
        step = (TRACK_SPAN[1] - TRACK_SPAN[0]) / max(len(held) - 1, 1)
        offset = round(TRACK_SPAN[0] + step * index, 2)
        track_position[(column, segment)] = column * TILE_WIDTH + offset

for row in range(TILES):
    for column in range(TILES):
        unit(column, row, segment_at(column, row))

# substrate ties under every row and above the top one, joined by VSS bars at both sides
for row in range(TILES + 1):
    y = row * TILE_HEIGHT
    place(tap_cell, 0, y)
    rect(METAL1, VSS_BAR_X[0], y + 0.05, 1.0, y + 0.31)
    rect(METAL1, array_width - 1.0, y + 0.05, array_width - VSS_BAR_X[0], y + 0.31)
top_tie = TILES * TILE_HEIGHT + 0.31
rect(METAL1, VSS_BAR_X[0], 0.05, VSS_BAR_X[1], top_tie)
rect(METAL1, array_width - VSS_BAR_X[1], 0.05, array_width - VSS_BAR_X[0], top_tie)

# bias rails across every row of units, trunks on the left
for row in range(1, TILES - 1):
    y = row * TILE_HEIGHT
    rect(METAL2, VBN_TRUNK_X[0], y + VBN_RAIL_Y[0], array_width, y + VBN_RAIL_Y[1])
    rect(METAL2, VCN_TRUNK_X[0], y + VCN_RAIL_Y[0], array_width, y + VCN_RAIL_Y[1])
    via2(sum(VBN_TRUNK_X) / 2, y + sum(VBN_RAIL_Y) / 2)
    via2(sum(VCN_TRUNK_X) / 2, y + sum(VCN_RAIL_Y) / 2)
first_row = TILE_HEIGHT
last_row = (TILES - 2) * TILE_HEIGHT
rect(METAL3, VBN_TRUNK_X[0], first_row + VBN_RAIL_Y[0], VBN_TRUNK_X[1], last_row + VBN_RAIL_Y[1])
rect(METAL3, VCN_TRUNK_X[0], first_row + VCN_RAIL_Y[0], VCN_TRUNK_X[1], last_row + VCN_RAIL_Y[1])

# segment outputs: tracks to a trunk in the bottom or top dummy row, each trunk as short as
# it can be
for trunks, row in ((BOTTOM_TRUNKS, 0), (TOP_TRUNKS, TILES - 1)):
    for index, segment in enumerate(trunks):
        trunk_y = row * TILE_HEIGHT + TRUNK_Y0 + TRUNK_PITCH * index
        xs = [x for (column, name), x in track_position.items() if name == segment]
        left = min(xs) - 0.5
        rect(METAL2, left, trunk_y - 0.15, max(xs) + 0.5, trunk_y + 0.15)
        port(segment, METAL2, left, trunk_y - 0.15, left + 0.3, trunk_y + 0.15)
        for column in range(TILES):
            if (column, segment) in rows_held:
                track_x = track_position[(column, segment)]
                if row == 0:
                    far_y = max(rows_held[(column, segment)]) * TILE_HEIGHT + STUB_Y[1]
                else:
                    far_y = min(rows_held[(column, segment)]) * TILE_HEIGHT + STUB_Y[0]
                rect(METAL3, track_x - 0.15, min(trunk_y - 0.15, far_y), track_x + 0.15,
                     max(trunk_y + 0.15, far_y))
                via2(track_x, trunk_y)

# ports
port("VSS", METAL1, VSS_BAR_X[0], 0.05, VSS_BAR_X[1], 2.0)
port("VBN", METAL3, VBN_TRUNK_X[0], first_row + VBN_RAIL_Y[0], VBN_TRUNK_X[1], first_row + VBN_RAIL_Y[0] + 1.0)
port("VCN", METAL3, VCN_TRUNK_X[0], first_row + VCN_RAIL_Y[0], VCN_TRUNK_X[1], first_row + VCN_RAIL_Y[0] + 1.0)

layout.write(output)
print("dynamic_dac_array: %s, %.2f by %.2f um" % (output, top.dbbox().width(), top.dbbox().height()))
