# Ring DCO: three ring stages, isolation stages, output buffer and their capacitors, kit PCells
#
# Run as klayout -zz -r layout/ring_dco.py -rd output=FILE.gds with KLAYOUT_PATH on the kit's
# libs.tech/klayout, and -rd pitch=UM to try another ring stage pitch. Lengths are in um. Each
# inverter has its NMOS under a channel and its PMOS above it, the channel's bottom edge at y = 0.
import sys

import pya

# device sizes of spice/ring_dco.spice: PCell, w, l, fingers (MOS) or PCell, w, l (others)
DEVICES = {
    "ring_pmos": ("pmos", 9.6, 0.13, 4),      # XMP1 to XMP3
    "ring_nmos": ("nmos", 7.2, 0.13, 3),      # XMN1 to XMN3
    "XMPI1": ("pmos", 2.0, 0.13, 1),
    "XMNI1": ("nmos", 1.5, 0.13, 1),
    "XMPI2": ("pmos", 4.25, 0.13, 3),
    "XMNI2": ("nmos", 3.0, 0.13, 2),
    "XMPB1": ("pmos", 6.25, 0.13, 4),
    "XMNB1": ("nmos", 4.5, 0.13, 3),
    "XMPB2": ("pmos", 14.5, 0.13, 8),
    "XMNB2": ("nmos", 8.0, 0.13, 4),
    "XCTOP": ("cmim", 32.0, 32.0),
    "XCC": ("cmim", 7.0, 7.0),
    "XCC2": ("cmim", 12.0, 12.0),
    "XRF": ("rhigh", 0.5, 7.0),
    "XRF2": ("rhigh", 0.5, 2.5),
}

# channel between NMOS and PMOS, and the ring's tracks in it (Metal2), N1 in the middle
CHANNEL = 2.2
TRACK_Y = {"N2": 0.35, "N1": 1.1, "N3": 1.85}
CHAIN_Y = 1.0
DRAIN_BAR_Y = CHANNEL / 2

# taps and rails
TAP_GAP = 0.6
NTAP_HEIGHT = 1.0
PTAP_HEIGHT = 0.36
WELL_GAP = 2.0
RAIL_MARGIN = 0.3

# gate contact column: right of the ring stages, left of every other inverter
GATE_RIGHT = -0.14
GATE_LEFT = -0.35
FINGER_PITCH = 0.51
STRIP_X = 0.07

# supply stacks left of the ring, upper row of stacks and passives
SUPPLY_STACK_X = -1.3
STACK_Y = 7.6
CAP_Y = 9.6
# Drawn ring wires of N1, N2 and N3 must agree this closely, without the ISO1 tap
RING_TOLERANCE = 0.03

output = globals().get("output", "build/layout/ring_dco.gds")
ring_pitch = globals().get("pitch")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ring_dco")


def layer(number, datatype):
    return layout.layer(number, datatype)


GATPOLY = layer(5, 0)
CONT = layer(6, 0)
METAL1 = layer(8, 0)
VIA1 = layer(19, 0)
METAL2 = layer(10, 0)
METAL5 = layer(67, 0)
TOPMETAL1 = layer(126, 0)
NWELL = layer(31, 0)
PINS = {METAL1: (layer(8, 2), layer(8, 25)),
        METAL2: (layer(10, 2), layer(10, 25))}


def rect(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer_index, x, y, size):
    rect(layer_index, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(name, metal, x1, y1, x2, y2):
    pin, text = PINS[metal]
    rect(pin, x1, y1, x2, y2)
    top.shapes(text).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def label(name, metal, x, y):
    top.shapes(PINS[metal][1]).insert(pya.DText(name, x, y))


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rotation, False, x, y)))


cells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return cells[key]


def device(key):
    kind, w, l, *fingers = DEVICES[key]
    if fingers:
        return pcell(kind, w="%gu" % w, l="%gu" % l, ng=str(fingers[0]))
    return pcell(kind, w="%gu" % w, l="%gu" % l)


def finger_width(key):
    return device(key).dbbox_per_layer(layer(1, 0)).height()


def active_width(key):
    return device(key).dbbox_per_layer(layer(1, 0)).width()


def via1(x, y):
    """Via1 with the Metal1 and Metal2 it needs."""
    square(VIA1, x, y, 0.19)
    rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def stack(x, y, bottom, upper):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=2, vn_rows=2), x, y)


def inverter(x, pmos_key, nmos_key, gate_side):
    """Inverter at x, returns its gate column and drain strip centres."""
    pmos_fingers = DEVICES[pmos_key][3]
    nmos_fingers = DEVICES[nmos_key][3]
    pmos_height = finger_width(pmos_key)
    nmos_height = finger_width(nmos_key)
    place(device(pmos_key), x, CHANNEL)
    place(device(nmos_key), x, -nmos_height)

    # gate contact column, then poly bars joining each device's fingers to it
    if gate_side == "right":
        gate_x = x + active_width(pmos_key) + GATE_RIGHT
    else:
        gate_x = x + GATE_LEFT
    first = x + 0.34
    for fingers, bar, contact in ((nmos_fingers, (0.07, 0.37), 0.14),
                                  (pmos_fingers, (CHANNEL - 0.41, CHANNEL - 0.07), CHANNEL - 0.34)):
        last = first + (fingers - 1) * FINGER_PITCH + 0.13
        rect(GATPOLY, min(first, gate_x - 0.15), bar[0], max(last, gate_x + 0.15), bar[1])
        rect(CONT, gate_x - 0.08, contact, gate_x + 0.08, contact + 0.16)
    rect(METAL1, gate_x - 0.13, 0.14, gate_x + 0.13, CHANNEL - 0.18)

    # drains through the channel, sources out to the rails
    drains = []
    for strip in range(max(pmos_fingers, nmos_fingers) + 1):
        left = x + STRIP_X + strip * FINGER_PITCH
        if strip % 2:
            low = 0 if strip <= nmos_fingers else DRAIN_BAR_Y - 0.08
            high = CHANNEL if strip <= pmos_fingers else DRAIN_BAR_Y + 0.08
            rect(METAL1, left, low, left + 0.16, high)
            drains.append(left + 0.08)
        else:
            if strip <= pmos_fingers:
                rect(METAL1, left, CHANNEL + pmos_height, left + 0.16, ntap_y + 0.1)
            if strip <= nmos_fingers:
                rect(METAL1, left, ptap_y + 0.3, left + 0.16, -nmos_height)
    if len(drains) > 1:
        rect(METAL1, drains[0] - 0.08, DRAIN_BAR_Y - 0.08, drains[-1] + 0.08, DRAIN_BAR_Y + 0.08)
    return gate_x, drains


def tap_row(kind, x1, x2, y, height):
    place(pcell(kind, w="%gu" % (x2 - x1), l="%gu" % height), x1, y)


# rails placed for the tallest devices
tallest_pmos = max(finger_width(key) for key in DEVICES if DEVICES[key][0] == "pmos")
ntap_y = CHANNEL + tallest_pmos + TAP_GAP
tallest_nmos = max(finger_width(key) for key in DEVICES if DEVICES[key][0] == "nmos")
ptap_y = -tallest_nmos - TAP_GAP - PTAP_HEIGHT

# ring stages: each wire runs from a drain half a pitch left of the next gate, so the three
# wires are equally long when the pitch is twice the gate-to-drain offset
stage_width = active_width("ring_pmos")
offset = stage_width + GATE_RIGHT - (STRIP_X + FINGER_PITCH + 0.08)
if ring_pitch is None:
    ring_pitch = 2 * offset
ring_pitch = float(ring_pitch)
gates = []
outputs = []
for stage in range(3):
    gate_x, drains = inverter(stage * ring_pitch, "ring_pmos", "ring_nmos", "right")
    gates.append(gate_x)
    outputs.append(drains[0])

# ring wiring, stage k drives stage k + 1
ring_wires = {}
for stage in range(3):
    node = "N%d" % ((stage + 1) % 3 + 1)
    drain_x = outputs[stage]
    gate_x = gates[(stage + 1) % 3]
    y = TRACK_Y[node]
    via1(drain_x, y)
    via1(gate_x, y)
    rect(METAL2, drain_x - 0.145, y - 0.1, gate_x + 0.145, y + 0.1)
    ring_wires[node] = abs(gate_x - drain_x)
    label(node, METAL2, (drain_x + gate_x) / 2, y)

lengths = sorted(ring_wires.values())
if lengths[-1] > lengths[0] * (1 + RING_TOLERANCE):
    sys.stderr.write("ring_dco: ring wires N1 %.2f, N2 %.2f, N3 %.2f um differ by more than %d%%, "
                     "nothing drawn\n" % (ring_wires["N1"], ring_wires["N2"], ring_wires["N3"],
                                          round(RING_TOLERANCE * 100)))
    sys.exit(1)

# First isolation stage on N1. Dummy loads on N2 and N3 would balance it but slow the ring,
# which has about 3% to spare at ss_cold, so N1 carries it alone. Its tap runs on the N2 level
# past the end of the N2 track, away from the N3 track.
iso1_x = gates[2] + 0.35 + 1.1
iso1_gate, iso1_drains = inverter(iso1_x, "XMPI1", "XMNI1", "left")
tap_y = TRACK_Y["N2"]
via1(outputs[2], tap_y)
via1(iso1_gate, tap_y)
rect(METAL2, outputs[2] - 0.145, tap_y - 0.1, iso1_gate + 0.145, tap_y + 0.1)
top_well_end = iso1_x + active_width("XMPI1") + 0.6

# second isolation stage, buffer and output stage in the n-well on VDD
vdd_well_start = top_well_end + WELL_GAP
iso2_x = vdd_well_start + 1.0
iso2_gate, iso2_drains = inverter(iso2_x, "XMPI2", "XMNI2", "left")
buffer_x = iso2_x + active_width("XMPI2") + 0.8
buffer_gate, buffer_drains = inverter(buffer_x, "XMPB1", "XMNB1", "left")
rect(METAL1, iso2_drains[-1], DRAIN_BAR_Y - 0.08, buffer_gate, DRAIN_BAR_Y + 0.08)
output_x = buffer_x + active_width("XMPB1") + 0.9
output_gate, output_drains = inverter(output_x, "XMPB2", "XMNB2", "left")
vdd_well_end = output_x + active_width("XMPB2") + 0.6

# wells, well taps and substrate taps
top_well_start = -0.6
for start, end in ((top_well_start, top_well_end), (vdd_well_start, vdd_well_end)):
    rect(NWELL, start, CHANNEL - 0.31, end, ntap_y + NTAP_HEIGHT + 0.24)
    tap_row("ntap1", start + 0.24, end - 0.24, ntap_y, NTAP_HEIGHT)
    rect(METAL1, start + 0.32, ntap_y + 0.03, end - 0.32, ntap_y + NTAP_HEIGHT + RAIL_MARGIN)
row_start = -2.0
tap_row("ptap1", row_start, vdd_well_end, ptap_y, PTAP_HEIGHT)
rect(METAL1, row_start, ptap_y - RAIL_MARGIN, vdd_well_end, ptap_y + 0.31)
rect(METAL1, row_start, ntap_y + 0.03, top_well_start + 0.32, ntap_y + NTAP_HEIGHT + RAIL_MARGIN)

# decoupling capacitor left of the ring, its top plate strapped to the TOP rail in TopMetal1
xctop_size = DEVICES["XCTOP"][1]
xctop_x = SUPPLY_STACK_X - 0.35 - 0.75 - 0.6 - xctop_size
place(device("XCTOP"), xctop_x, ptap_y - 1.2)
top_stack_y = ntap_y + NTAP_HEIGHT / 2
stack(SUPPLY_STACK_X, top_stack_y, "Metal1", "TopMetal1")
rect(TOPMETAL1, xctop_x + xctop_size - 1.0, top_stack_y - 0.82, SUPPLY_STACK_X + 0.82,
     top_stack_y + 3.2)
vss_stack_y = ptap_y + 0.1
stack(SUPPLY_STACK_X, vss_stack_y, "Metal1", "Metal5")
rect(METAL5, xctop_x + xctop_size, vss_stack_y - 0.31, SUPPLY_STACK_X + 0.35, vss_stack_y + 0.31)

# ISO1 from its drain through the well gap to the top plate of XCC
iso1_riser = top_well_end + WELL_GAP / 2 - 0.6
via1(iso1_drains[0], TRACK_Y["N3"])
rect(METAL2, iso1_drains[0] - 0.145, TRACK_Y["N3"] - 0.1, iso1_riser + 0.1, TRACK_Y["N3"] + 0.1)
rect(METAL2, iso1_riser - 0.1, TRACK_Y["N3"] - 0.1, iso1_riser + 0.1, STACK_Y)
stack(iso1_riser, STACK_Y, "Metal2", "TopMetal1")
label("ISO1", METAL2, iso1_riser, TRACK_Y["N3"])
xcc_size = DEVICES["XCC"][1]
xcc_x = iso1_riser + 0.82 - (xcc_size - 0.35)
place(device("XCC"), xcc_x, CAP_Y)
rect(TOPMETAL1, iso1_riser - 0.82, STACK_Y - 0.82, iso1_riser + 0.82, CAP_Y + 1.0)

# AC: bottom plate of XCC down to the second isolation gate and to XRF
via1(iso2_gate, CHAIN_Y)
stack(iso2_gate, STACK_Y, "Metal1", "Metal5")
rect(METAL5, xcc_x + xcc_size, STACK_Y - 0.3, iso2_gate + 0.35, CAP_Y - 0.2)
rect(METAL2, iso2_gate - 0.1, CHAIN_Y, iso2_gate + 0.1, STACK_Y)
label("AC", METAL2, iso2_gate, CHAIN_Y + 1.0)

xrf_length = DEVICES["XRF"][2]
xrf_x = iso2_drains[0] - 0.25
xrf_y = STACK_Y + 0.3
place(device("XRF"), xrf_x, xrf_y)
xrf_top = xrf_y + xrf_length + 0.28
stack(xrf_x + 0.25, xrf_top, "Metal1", "Metal5")
rect(METAL5, xcc_x + xcc_size, xrf_top - 0.3, xrf_x + 0.6, xrf_top + 0.3)

# ISO2 up to the lower end of XRF
via1(iso2_drains[0], CHAIN_Y)
via1(iso2_drains[0], xrf_y - 0.28)
rect(METAL2, iso2_drains[0] - 0.1, CHAIN_Y, iso2_drains[0] + 0.1, xrf_y - 0.28)
label("ISO2", METAL2, iso2_drains[0], CHAIN_Y + 1.0)

# B1 up to the top plate of XCC2
xcc2_size = DEVICES["XCC2"][1]
xcc2_x = xrf_x + 1.6
b1_riser = buffer_drains[0]
via1(b1_riser, CHAIN_Y)
rect(METAL2, b1_riser - 0.1, CHAIN_Y, b1_riser + 0.1, STACK_Y)
stack(b1_riser, STACK_Y, "Metal2", "TopMetal1")
rect(TOPMETAL1, b1_riser - 0.82, STACK_Y - 0.82, b1_riser + 0.82, CAP_Y + 1.0)
label("B1", METAL2, b1_riser, CHAIN_Y + 1.0)
place(device("XCC2"), xcc2_x, CAP_Y)

# OUTGATE: bottom plate of XCC2 down to the output stage gate and to XRF2
via1(output_gate, CHAIN_Y)
stack(output_gate, STACK_Y, "Metal1", "Metal5")
rect(METAL5, output_gate - 0.35, STACK_Y - 0.3, output_gate + 0.35, CAP_Y - 0.2)
rect(METAL2, output_gate - 0.1, CHAIN_Y, output_gate + 0.1, STACK_Y)
label("OUTGATE", METAL2, output_gate, CHAIN_Y + 1.0)

xrf2_length = DEVICES["XRF2"][2]
xrf2_x = output_gate + 1.15
xrf2_y = STACK_Y + 0.25
place(device("XRF2"), xrf2_x, xrf2_y, 270)
rect(METAL1, output_gate + 0.3, STACK_Y - 0.13, xrf2_x - 0.15, STACK_Y + 0.13)

# OUT from the last drain strip up to the far end of XRF2
out_x = output_drains[-1]
out_end = xrf2_x + xrf2_length + 0.28
via1(out_x, CHAIN_Y)
via1(out_x, STACK_Y)
rect(METAL2, out_x - 0.1, CHAIN_Y, out_x + 0.1, STACK_Y)
rect(METAL1, min(out_x, out_end) - 0.105, STACK_Y - 0.13, max(out_x, out_end) + 0.13, STACK_Y + 0.13)

# ports
rail_top = ntap_y + NTAP_HEIGHT + RAIL_MARGIN
port("VSS", METAL1, row_start, ptap_y - RAIL_MARGIN, row_start + 1.0, ptap_y + 0.31)
port("TOP", METAL1, 0.5, ntap_y + 0.03, 1.5, rail_top)
port("VDD", METAL1, vdd_well_start + 0.32, ntap_y + 0.03, vdd_well_start + 1.32, rail_top)
port("OUT", METAL2, out_x - 0.1, CHAIN_Y + 2.5, out_x + 0.1, CHAIN_Y + 3.0)

layout.write(output)
box = top.dbbox()
print("ring_dco: %s, %.2f by %.2f um, ring wires N1 %.2f, N2 %.2f, N3 %.2f um"
      % (output, box.width(), box.height(), ring_wires["N1"], ring_wires["N2"], ring_wires["N3"]))
