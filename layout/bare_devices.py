# One lone kit PCell for each MOS size of a schematic, for Magic's in-device capacitances
#
# Run as klayout -zz -r layout/bare_devices.py -rd schematic=spice/ring_dco.spice
# -rd output=FOLDER with KLAYOUT_PATH on the kit's libs.tech/klayout. Writes FOLDER/CELL.gds and
# FOLDER/CELL.spice for every size, and FOLDER/devices.txt with one line a cell (name, type,
# w, l, ng).
import os
import re
import sys

import pya

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

schematic = globals().get("schematic", "spice/ring_dco.spice")
output = globals().get("output", "build/magic/bare")


def fail(message):
    sys.stderr.write("bare_devices: %s\n" % message)
    sys.exit(1)


def logical_lines(path):
    """The schematic's lines with comments cut and continuations joined."""
    lines = []
    with open(path) as text:
        for raw in text:
            line = raw.split("$", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return lines


def micro(value):
    """A SPICE length as a number of um."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u|n|m|p)?", value.lower())
    if not match:
        fail("%s: cannot read the length %r" % (schematic, value))
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def sizes_of(path):
    """Every MOS size of the schematic, in the order met: (type, w, l, ng)."""
    sizes = []
    for line in logical_lines(path):
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        models = [word for word in words if word in MODELS]
        if not models:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            fail("%s: %s has no w or l" % (path, words[0]))
        size = (MODELS[models[0]], round(micro(parameters["w"]), 4),
                round(micro(parameters["l"]), 4), int(parameters.get("ng", "1")))
        if size not in sizes:
            sizes.append(size)
    return sizes


def number(value):
    return ("%g" % value).replace(".", "p")


def cell_name(kind, width, length, fingers):
    return "bare_%s_w%s_l%s_ng%d" % (kind, number(width), number(length), fingers)


# pin and text layers
METAL1 = ((8, 2), (8, 25))

# Each gate finger is taken up to its own contact far above the device, beyond Magic's
# 8 um coupling halo, so that no gate metal couples to the strips. At 1 um the contact adds
# 6% to the gate terms, at 4 um 1%.
GATE_REACH = 9.0
PAD = 0.3
CONTACT = 0.16


def square(layout, cell, layer, x, y, size):
    half = size / 2
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(x - half, y - half, x + half, y + half))


def label(layout, cell, name, layers, box):
    pin, text = layers
    cell.shapes(layout.layer(*pin)).insert(box)
    cell.shapes(layout.layer(*text)).insert(pya.DText(name, box.center().x, box.center().y))


def draw(kind, width, length, fingers, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    name = cell_name(kind, width, length, fingers)
    top = layout.create_cell(name)
    device = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length,
                                                   "ng": str(fingers)})
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

    # Source and drain strips alternate from the left, the first one a source. Every
    # strip and gate finger is labelled, because the PCell joins none of them.
    strips = sorted({(box.left, box.bottom, box.right, box.top)
                     for box in (shape.dbox for shape in device.shapes(layout.layer(8, 0)).each())})
    gates = sorted({(box.left, box.bottom, box.right, box.top)
                    for box in (shape.dbox for shape in device.shapes(layout.layer(5, 0)).each())})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        fail("%s: the PCell drew %d strips and %d gates for %d fingers"
             % (name, len(strips), len(gates), fingers))
    for index, strip in enumerate(strips):
        label(layout, top, "S" if index % 2 == 0 else "D", METAL1, pya.DBox(*strip))
    for left, bottom, right, upper in gates:
        middle = (left + right) / 2
        pad_y = upper + GATE_REACH
        top.shapes(layout.layer(5, 0)).insert(pya.DBox(left, upper, right, pad_y))
        square(layout, top, (5, 0), middle, pad_y, PAD)
        square(layout, top, (6, 0), middle, pad_y, CONTACT)
        square(layout, top, (8, 0), middle, pad_y, PAD - 0.04)
        label(layout, top, "G", METAL1,
              pya.DBox(middle - 0.13, pad_y - 0.13, middle + 0.13, pad_y + 0.13))

    layout.write(path)


os.makedirs(output, exist_ok=True)
listing = []
for kind, width, length, fingers in sizes_of(schematic):
    name = cell_name(kind, width, length, fingers)
    draw(kind, width, length, fingers, os.path.join(output, name + ".gds"))
    model = "sg13_lv_%s" % kind

    # B is no port: signoff wants a port labelled on metal, and a lone PCell has none on its
    # bulk, so Magic's bulk node (substrate or n-well) stays internal on both sides.
    with open(os.path.join(output, name + ".spice"), "w") as netlist:
        netlist.write("* %s: one %s, written by layout/bare_devices.py from %s, do not edit\n"
                      % (name, model, schematic))
        netlist.write(".subckt %s D G S\n" % name)
        netlist.write("XM1 D G S B %s w=%gu l=%gu ng=%d\n" % (model, width, length, fingers))
        netlist.write(".ends %s\n" % name)
    listing.append("%s %s %g %g %d" % (name, model, width, length, fingers))

with open(os.path.join(output, "devices.txt"), "w") as text:
    text.write("\n".join(listing) + "\n")
print("bare_devices: %d cells in %s" % (len(listing), output))
