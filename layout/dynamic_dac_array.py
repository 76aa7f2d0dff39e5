# Dynamic DAC unit array: 8 by 8 common centroid in a ring of dummy units, kit PCells
#
# Run as klayout -zz -r layout/dynamic_dac_array.py -rd output=FILE.gds with KLAYOUT_PATH on
# the kit's libs.tech/klayout. Lengths are in um, the tile origin is its lower left corner.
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

TILE_WIDTH = 9.2
TILE_HEIGHT = 4.2
TILES = len(PLACEMENT) + 2

SOURCE_X = 0.26
SOURCE_Y = 0.95
CASCODE_X = 8.94
CASCODE_Y = 2.10

TRACK_SPAN = (0.9, 6.0)
STUB_Y = (3.48, 3.78)
VBN_RAIL_Y = (0.56, 0.86)
VCN_RAIL_Y = (2.79, 3.09)
TRUNK_Y0 = -1.2
TRUNK_PITCH = 1.0

VSS_BAR_X = (-0.8, -0.3)
VBN_TRUNK_X = (-1.6, -1.3)
VCN_TRUNK_X = (-2.4, -2.1)

output = globals().get("output", "build/layout/dynamic_dac_array.gds")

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
source_cell = layout.create_cell("nmos", "SG13_dev", {"w": "0.8u", "l": "8u", "ng": "1"})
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
    place(source_cell, x + SOURCE_X, y + SOURCE_Y)
    place(cascode_cell, x + CASCODE_X, y + CASCODE_Y, 90)

    # source gate contacts below the channel
    rect(GATPOLY, x + 0.60, y + 0.56, x + 8.60, y + 0.80)
    for contact_x in (2.0, 4.6, 7.2):
        square(CONT, x + contact_x, y + 0.71, 0.16)
    rect(METAL1, x + 1.0, y + 0.58, x + 8.0, y + 0.84)

    # source to the substrate tie, drain up to the cascode source
    rect(METAL1, x + 0.33, y + 0.20, x + 0.49, y + 1.0)
    rect(METAL1, x + 8.71, y + 1.70, x + 8.87, y + 2.33)

    # cascode gate contacts on its left end
    rect(GATPOLY, x + 6.10, y + 2.44, x + 6.80, y + 3.44)
    for contact_y in (2.70, 3.18):
        square(CONT, x + 6.33, y + contact_y, 0.16)
    rect(METAL1, x + 6.13, y + 2.57, x + 6.53, y + 3.31)

    # landing for the cascode drain
    rect(METAL1, x + 7.00, y + STUB_Y[0], x + 7.39, y + STUB_Y[1])
    drain_x = x + 7.195
    stub_y = y + (STUB_Y[0] + STUB_Y[1]) / 2

    # dummy: both gates and the cascode drain on VSS
    if segment is None:
        rect(METAL1, x + 0.33, y + 0.58, x + 1.0, y + 0.84)
        rect(METAL1, x + 6.13, y + 0.58, x + 6.53, y + 2.57)
        rect(METAL1, x + 6.13, y + 3.31, x + 6.53, y + STUB_Y[1])
        rect(METAL1, x + 6.13, y + STUB_Y[0], x + 7.00, y + STUB_Y[1])
        return

    # gates up to the bias rails
    via1(x + 3.3, y + sum(VBN_RAIL_Y) / 2)
    via1(x + 6.33, y + sum(VCN_RAIL_Y) / 2)

    # drain to its segment's track
    track_x = track_position[(column, segment)]
    via1(drain_x, stub_y)
    rect(METAL2, track_x - 0.15, y + STUB_Y[0], drain_x + 0.15, y + STUB_Y[1])
    via2(track_x, stub_y)


def segment_at(column, row):
    """Segment of a tile, physical row 0 at the bottom, or None for a dummy."""
    map_row = TILES - 2 - row
    inner = 0 <= map_row < len(PLACEMENT) and 1 <= column <= len(PLACEMENT)
    return SEGMENTS.get(PLACEMENT[map_row][column - 1] if inner else "x")


# Every column gets a track only for the segments it holds, spread evenly over the tile,
# to keep the coupling between segment outputs low.
top_row = {}
for row in range(TILES):
    for column in range(TILES):
        segment = segment_at(column, row)
        if segment is not None:
            top_row[(column, segment)] = max(top_row.get((column, segment), 0), row)
track_position = {}
for column in range(TILES):
    held = [segment for segment in TRACKS if (column, segment) in top_row]
    for index, segment in enumerate(held):
        step = (TRACK_SPAN[1] - TRACK_SPAN[0]) / max(len(held) - 1, 1)
        track_position[(column, segment)] = column * TILE_WIDTH + TRACK_SPAN[0] + step * index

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

# bias rails across every row, trunks on the left
for row in range(TILES):
    y = row * TILE_HEIGHT
    rect(METAL2, VBN_TRUNK_X[0], y + VBN_RAIL_Y[0], array_width, y + VBN_RAIL_Y[1])
    rect(METAL2, VCN_TRUNK_X[0], y + VCN_RAIL_Y[0], array_width, y + VCN_RAIL_Y[1])
    via2(sum(VBN_TRUNK_X) / 2, y + sum(VBN_RAIL_Y) / 2)
    via2(sum(VCN_TRUNK_X) / 2, y + sum(VCN_RAIL_Y) / 2)
last_row = (TILES - 1) * TILE_HEIGHT
rect(METAL3, VBN_TRUNK_X[0], VBN_RAIL_Y[0], VBN_TRUNK_X[1], last_row + VBN_RAIL_Y[1])
rect(METAL3, VCN_TRUNK_X[0], VCN_RAIL_Y[0], VCN_TRUNK_X[1], last_row + VCN_RAIL_Y[1])

# segment outputs: tracks down to a trunk below the array, each trunk as short as it can be
for index, segment in enumerate(TRACKS):
    trunk_y = TRUNK_Y0 - TRUNK_PITCH * index
    xs = [x for (column, name), x in track_position.items() if name == segment]
    left = min(xs) - 0.5
    rect(METAL2, left, trunk_y - 0.15, max(xs) + 0.5, trunk_y + 0.15)
    port(segment, METAL2, left, trunk_y - 0.15, left + 0.3, trunk_y + 0.15)
    for column in range(TILES):
        if (column, segment) in top_row:
            track_x = track_position[(column, segment)]
            top_y = top_row[(column, segment)] * TILE_HEIGHT + STUB_Y[1]
            rect(METAL3, track_x - 0.15, trunk_y - 0.15, track_x + 0.15, top_y)
            via2(track_x, trunk_y)

# ports
port("VSS", METAL1, VSS_BAR_X[0], 0.05, VSS_BAR_X[1], 2.0)
port("VBN", METAL3, VBN_TRUNK_X[0], VBN_RAIL_Y[0], VBN_TRUNK_X[1], VBN_RAIL_Y[0] + 1.0)
port("VCN", METAL3, VCN_TRUNK_X[0], VCN_RAIL_Y[0], VCN_TRUNK_X[1], VCN_RAIL_Y[0] + 1.0)

layout.write(output)
print("dynamic_dac_array: %s, %.2f by %.2f um" % (output, top.dbbox().width(), top.dbbox().height()))
