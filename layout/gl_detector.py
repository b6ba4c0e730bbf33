# Guelift detector layout

import os
import re
import sys

import pya


# Stop with a message and a failing status
# KLayout exits with status 0 and prints nothing for sys.exit("text"), so a broken drawing would look built.
def fail(message):
    print(message)
    sys.exit(1)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "gl_detector.sp")
OUTPUT = os.path.join(ROOT, "build", "gds", "gl_detector.gds")
PORTS = ["VDDL", "VALID", "BOOST", "VDDH", "VSS", "PBIAS", "NBIAS", "VCASP"]

# Rows, left to right
# Dummies (d_*) have every terminal on their well net, so LVS drops them.
PMOS_ROW = [
    ("well", "vsrc"), ("tap", "vsrc"), "d_vsrc", "xmvi1", "xmvr1", "xmvr2", "xmvi2", "d_vsrc",
    ("tap", "vsrc"), ("end",),
    ("well", "bsrc"), ("tap", "bsrc"), "d_bsrc", "xmbi1", "xmbr1", "xmbr2", "xmbi2", "d_bsrc",
    ("tap", "bsrc"), ("end",),
    ("well", "refv"), "xsvf", ("tap", "refv"), ("end",),
    ("well", "vi_drain"), "xmvq1", ("tap", "vi_drain"), ("end",), ("well", "vr_drain"), "xmvq2", ("tap", "vr_drain"), ("end",),
    ("well", "bi_drain"), "xmbq1", ("tap", "bi_drain"), ("end",), ("well", "br_drain"), "xmbq2", ("tap", "br_drain"), ("end",),
    ("well", "VDDH"), ("tap", "VDDH"), "xmr4", "xmr3", "xms3", ("tap", "VDDH"), "xmvt", "xmvb1", "xmvb2", ("tap", "VDDH"),
    "xmvp3", "xivp1", "xivp2", "xmbt", "xmbb1", "xmbb2", ("tap", "VDDH"), "xmbp3", "xmbh", "xmbs",
    "xmbd", ("tap", "VDDH"), "xmbk", "xibp1", "xibp2", "xibp3", ("tap", "VDDH"), ("end",),
]
NMOS_ROW = [
    ("tap", "VSS"), "xmr2a", "xmr2b", "xmr1", "xmr2c", "xmr2d", ("tap", "VSS"), "xms1", "xms5", "xms2", "xmvs",
    "xmvk", "xsvr", ("tap", "VSS"), "xmvc1", "xmvn1", "xmvn2", "xmvc2", "xmvn3", "xmvs3", ("tap", "VSS"),
    "xivn1", "xivn2", "xmbf1a", "xmbf1b", "xmbf2", "xmbf1c", ("tap", "VSS"), "xmbk1a", "xmbk1b", "xmbk2",
    "xmbk1c", ("tap", "VSS"), "xmbc1", "xmbn1", "xmbn2", "xmbc2", "xmbn3", "xmbs3", ("tap", "VSS"), "xibn1",
    "xibn2", "xibn3", ("tap", "VSS"),
]
# Channel tracks, from the NMOS side up; the bias lines sit between supplies and the switching nets
# stay together at the top, with empty tracks between them and the comparators.
# Keep kick among quiet nets: beside bsrc it took 11 fF from a net that follows VDDL.
# Keep vcmp and bcmp apart, since only a current source holds each at VDDH, and each slow edge of one lifted the other.
TRACKS = [
    "tap31", "bfilt", "VCASP", "tap35", "tap30", "tap06", "tap02", "kick", "startup_src", "VSS", "NBIAS", "rsrc", "PBIAS",
    "VDDH", "bsrc", "bi_drain", "br_drain", "bin", "bref", "bdiode", "bout1", "bshield", "bhyst", "vi_drain", "vr_drain", "vsrc",
    "VDDL", "vdiode", "vout1", "vshield", "refv",
    "tap17", "tap16", "", "bcmp", "", "", "vcmp", "", "boost_int", "boostn", "BOOST", "", "validb", "VALID",
]
CAPS = ["xcvr", "xcsk", "xcpb", "xccpt", "xccpb", "xcbft", "xcbfb"]

# Geometry (um)
STUB_W = 0.2
PAD = 0.39
TRACK_PITCH = 0.65
JOG = 0.6
SLOT_GAP = 0.7
WELL_GAP = 4.0
RES_PITCH = 1.5
CAP_GAP = 2.5


def read_schematic():
    devices = {}
    with open(SCHEMATIC) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            params = dict(w.split("=") for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices[words[0]] = {"model": nodes[-1], "nets": nodes[:-1], "params": params}
    return devices


def microns(text):
    return float(text.rstrip("u"))


class Block:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("gl_detector")
        self.layers = {}
        self.pins = []

    def layer(self, name):
        numbers = {
            "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
            "Metal1.label": (8, 25), "Metal2": (10, 0), "Metal2.label": (10, 25), "pSD": (14, 0),
            "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
            "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
            "TopMetal1": (126, 0),
        }
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*numbers[name])
        return self.layers[name]

    def box(self, name, x0, y0, x1, y1, cell=None):
        cell = cell or self.top
        cell.shapes(self.layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size, cell=None):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    # Size every landing so that a lone one still meets the minimum metal area
    def via(self, x, y, low, high, cell=None):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for level in range(low, high):
            for metal in (metals[level - 1], metals[level]):
                self.square(metal, x, y, 0.31 if metal == "Metal1" else PAD, cell)
            self.square("Via%d" % level, x, y, 0.19, cell)

    def pcell(self, name, x, y, mirror=False, rotate=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail("PCell %s not found; set KLAYOUT_PATH to the kit's klayout folder" % name)
        trans = pya.DTrans(rotate, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def pin(self, net, x, y, layer, side):
        self.pins.append((net, x, y, layer, side))


# Draw one MOS with its source and drain jogged out, and its gate pad on the channel side
# Pins sit 0.45 um beyond the channel edge of the diffusion, the channel being below (PMOS) or above (NMOS).
def draw_mos(block, device, x, y0, flip):
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    drain, gate, source = device["nets"][0], device["nets"][1], device["nets"][2]
    sign = -1 if flip else 1
    cell = block.pcell(kind, x, y0, mirror=flip, w="%gu" % width, l="%gu" % length, ng="1")
    poly = cell.dbbox_per_layer(block.layout.layer(5, 0))
    strips = sorted((shape.dbbox() for shape in cell.shapes(block.layout.layer(8, 0)).each()),
                    key=lambda b: b.left)
    active = cell.dbbox_per_layer(block.layout.layer(1, 0))
    top = active.top
    gate_x = x + poly.center().x
    pin_y = y0 - sign * 0.45

    # Jog source left and drain right over the far side
    for net, strip, pin_x in ((source, strips[0], x - JOG), (drain, strips[-1], x + active.right + JOG)):
        left, right = x + strip.left, x + strip.right
        block.box("Metal1", left, y0, right, y0 + sign * (top + 0.51))
        if pin_x > right:
            block.box("Metal1", left, y0 + sign * (top + 0.35), pin_x + 0.08, y0 + sign * (top + 0.51))
        else:
            block.box("Metal1", pin_x - 0.08, y0 + sign * (top + 0.35), right, y0 + sign * (top + 0.51))
        block.box("Metal1", pin_x - 0.08, y0 + sign * (top + 0.51), pin_x + 0.08, pin_y)
        block.pin(net, pin_x, pin_y, 1, "below" if flip else "above")

    # Draw the gate pad
    block.box("GatPoly", x + poly.left, y0 + sign * poly.bottom, x + poly.right, y0 - sign * 0.3)
    block.box("GatPoly", gate_x - 0.15, y0 - sign * 0.3, gate_x + 0.15, y0 - sign * 0.6)
    block.square("Cont", gate_x, pin_y, 0.16)
    block.box("Metal1", gate_x - 0.13, pin_y - 0.2, gate_x + 0.13, pin_y + 0.2)
    block.pin(gate, gate_x, pin_y, 1, "below" if flip else "above")
    return active.right


def draw_tap(block, net, x, y0, flip, kind):
    sign = -1 if flip else 1
    size = 1.0
    block.pcell("ntap1" if kind == "n" else "ptap1", x, y0 if not flip else y0 - size,
                w="%gu" % size, l="%gu" % size)
    pin_y = y0 - sign * 0.45
    block.box("Metal1", x + 0.42, y0 + sign * 0.5, x + 0.58, pin_y)
    block.pin(net, x + 0.5, pin_y, 1, "below" if flip else "above")
    return size


def place_row(block, row, devices, y0, flip):
    x = 0.0
    well = None
    for entry in row:
        if isinstance(entry, tuple) and entry[0] == "well":
            well = [entry[1], x - 0.5]
            continue
        if isinstance(entry, tuple) and entry[0] == "end":
            block.box("NWell", well[1], y0 - 0.8, x - SLOT_GAP + 0.5, y0 + 4.9)
            x += WELL_GAP
            continue
        if isinstance(entry, tuple) and entry[0] == "tap":
            size = draw_tap(block, entry[1], x, y0, flip, "p" if flip else "n")
            x += size + SLOT_GAP + JOG
            continue
        if entry.startswith("d_"):
            net = entry[2:]
            device = {"model": "sg13_lv_pmos", "nets": [net, net, net, net],
                      "params": {"w": "1u", "l": "2u" if net == "vsrc" else "1u"}}
            if net == "bsrc":
                device["params"]["w"] = "0.5u"
        else:
            device = devices[entry]
        x += JOG
        active = draw_mos(block, device, x, y0, flip)
        x += active + JOG + SLOT_GAP
    return x


# Place divider units out along even places and back along odd ones
def divider_place(unit):
    return 2 * (unit - 1) if unit <= 25 else 2 * (49 - unit) + 1


# Draw the divider, the BOOST filter and the reference resistors
# Unit k of the divider joins unit k+1 at its top end for odd k, and at its bottom end for even k.
def draw_resistors(block, x0, row_top):
    body = 14.7
    y_inst = row_top - 15.5
    upper, lower = y_inst + 14.98, y_inst - 0.28
    names = {10: "VCASP", 0: "VSS", 49: "VDDH"}

    def node(k):
        return names.get(k, "tap%02d" % k)

    def place_x(p):
        return x0 + p * RES_PITCH

    for unit in range(1, 50):
        block.pcell("rhigh", place_x(divider_place(unit)), y_inst, w="0.5u", l="%gu" % body)
    for unit in range(1, 49):
        a, b = place_x(divider_place(unit)) + 0.25, place_x(divider_place(unit + 1)) + 0.25
        at_top = unit % 2 == 1
        pin_y = upper if at_top else lower
        outward = 0.9 if at_top else -0.9
        mid = (a + b) / 2
        if unit <= 24 or unit == 25:
            # Outbound joints on Metal2, lifted clear of the return pins
            for x in (a, b):
                block.box("Metal1", x - 0.08, pin_y, x + 0.08, pin_y + outward)
                block.via(x, pin_y + outward, 1, 2)
            block.box("Metal2", a, pin_y + outward - 0.1, b, pin_y + outward + 0.1)
            tap_y, tap_layer = pin_y + outward, 2
        else:
            # Return joints on Metal3 at the pins
            for x in (a, b):
                block.via(x, pin_y, 1, 3)
            block.box("Metal3", a, pin_y - 0.1, b, pin_y + 0.1)
            tap_y, tap_layer = pin_y, 3
        net = node(unit)
        if net == "VCASP" or net in ("tap02", "tap06", "tap16", "tap17", "tap30", "tap31", "tap35"):
            block.pin(net, mid, tap_y, tap_layer, "below")
    block.pin("VSS", place_x(divider_place(1)) + 0.25, lower, 1, "below")
    block.pin("VDDH", place_x(divider_place(49)) + 0.25, upper, 1, "below")

    # Filter units in plain series after the divider
    for unit in range(1, 17):
        block.pcell("rhigh", place_x(48 + unit), y_inst, w="0.5u", l="%gu" % body)
    for unit in range(1, 16):
        a, b = place_x(48 + unit) + 0.25, place_x(49 + unit) + 0.25
        pin_y = lower if unit % 2 == 1 else upper
        block.box("Metal1", a - 0.23, pin_y - 0.13, b + 0.23, pin_y + 0.13)
    block.pin("tap31", place_x(49) + 0.25, upper, 1, "below")
    block.pin("bfilt", place_x(64) + 0.25, upper, 1, "below")

    # Reference resistors, lying below the divider
    length = 73.5
    x_ref = place_x(49) + 0.95 - 0.28
    for piece in range(4):
        y = lower - 3.0 - piece * RES_PITCH
        block.pcell("rhigh", x_ref + 0.0, y, rotate=1, w="0.5u", l="%gu" % length)
    for piece in range(3):
        y_a, y_b = lower - 3.0 - piece * RES_PITCH + 0.25, lower - 3.0 - (piece + 1) * RES_PITCH + 0.25
        x = x_ref + 0.28 if piece % 2 == 1 else x_ref - length - 0.28 + 0.0
        block.box("Metal1", x - 0.13, y_b - 0.23, x + 0.13, y_a + 0.23)
    block.pin("rsrc", x_ref + 0.28, lower - 3.0 + 0.25, 1, "below")
    y_end = lower - 3.0 - 3 * RES_PITCH + 0.25
    block.box("Metal1", x_ref + 0.15, y_end - 0.13, x_ref + 0.28 + RES_PITCH + 0.08, y_end + 0.13)
    block.pin("VSS", x_ref + 0.28 + RES_PITCH, y_end, 1, "below")
    return place_x(65)


# Draw the MIM capacitors with their plates brought out on Metal4
# Each plate's Metal4 stub takes the first place along the plate that misses the stubs rising from below.
def draw_caps(block, devices, x0, y0):
    taken = [pin[1] for pin in block.pins if pin[4] == "below"]

    def free_place(start, stop):
        step = 0.05 if stop > start else -0.05
        for i in range(int(abs(stop - start) / 0.05) + 1):
            place = start + i * step
            if all(abs(place - other) >= PAD + 0.25 for other in taken):
                taken.append(place)
                return place
        fail("gl_detector: no free place for a capacitor stub near x %.1f" % start)

    x = x0
    for name in CAPS:
        device = devices[name]
        size = microns(device["params"]["w"])
        top_net, bottom_net = device["nets"][0], device["nets"][1]
        block.pcell("cmim", x, y0, w="%gu" % size, l="%gu" % size)

        # Bring the bottom plate down on a Metal5 tab
        x_bottom = free_place(x + 0.8, x + size - 0.8)
        block.box("Metal5", x_bottom - 0.4, y0 - 0.6, x_bottom + 0.4, y0 - 2.2)
        block.via(x_bottom, y0 - 1.8, 4, 5)
        block.pin(bottom_net, x_bottom, y0 - 1.8, 4, "cap")

        # Bring the top plate up on TopMetal1, then down to Metal5 beside the plate
        x_top = free_place(x + size - 1.5, x + 1.4)
        y_land = y0 + size + 0.6 + 0.3 + 0.8
        block.box("TopMetal1", x_top - 0.82, y0 + size - 2.0, x_top + 0.82, y_land + 1.2)
        block.box("Metal5", x_top - 0.5, y_land - 0.8, x_top + 0.5, y_land + 0.8)
        block.square("TopVia1", x_top, y_land + 0.35, 0.42)
        block.via(x_top, y_land - 0.4, 4, 5)
        block.pin(top_net, x_top, y_land - 0.4, 4, "cap")
        x += size + 1.2 + CAP_GAP
    return x


# Give every net one Metal3 track and join each pin to it
def wire(block, y_channel):
    nets = {pin[0] for pin in block.pins}
    missing = nets - set(TRACKS)
    if missing:
        fail("gl_detector: no track for %s" % ", ".join(sorted(missing)))
    track = {net: y_channel + i * TRACK_PITCH for i, net in enumerate(TRACKS) if net}
    spans = {net: [None, None] for net in nets}
    vertical = {2: [], 4: []}
    for net, x, y, layer, side in block.pins:
        y_track = track[net]
        if side == "above":
            block.via(x, y, 1, 2)
            block.box("Metal2", x - STUB_W / 2, y, x + STUB_W / 2, y_track)
            block.via(x, y_track, 2, 3)
            vertical[2].append((x, min(y, y_track), max(y, y_track), net))
        else:
            block.via(x, y, layer, 4)
            block.box("Metal4", x - STUB_W / 2, y, x + STUB_W / 2, y_track)
            block.via(x, y_track, 3, 4)
            vertical[4].append((x, min(y, y_track), max(y, y_track), net))
        low, high = spans[net]
        spans[net] = [x if low is None else min(low, x), x if high is None else max(high, x)]
    # Label each port on a Metal2 pad left of its track, where no Metal2 stub crosses
    for net in PORTS:
        x = spans[net][0] - 1.0
        while any(abs(x - stub[0]) < 0.5 + STUB_W / 2 + 0.25 and stub[1] - PAD < track[net] < stub[2] + PAD
                  for stub in vertical[2]):
            x -= 0.1
        block.square("Via2", x, track[net], 0.19)
        block.box("Metal2", x - 0.5, track[net] - 0.15, x + 0.5, track[net] + 0.15)
        block.top.shapes(block.layer("Metal2.label")).insert(pya.DText(net, x, track[net]))
        spans[net][0] = x

    for net, (low, high) in spans.items():
        block.box("Metal3", low - PAD / 2, track[net] - PAD / 2, high + PAD / 2, track[net] + PAD / 2)

    # Check that no two stubs on one layer come too close
    clashes = 0
    for layer, stubs in vertical.items():
        stubs.sort()
        for i, (x, low, high, net) in enumerate(stubs):
            for x2, low2, high2, net2 in stubs[i + 1:]:
                if x2 - x >= PAD + 0.21:
                    break
                if (net2 != net or x2 > x) and low2 < high + PAD and low < high2 + PAD:
                    print("clash on Metal%d at x %.2f: %s and %s" % (layer, x, net, net2))
                    clashes += 1
    return len(TRACKS), clashes


def main():
    devices = read_schematic()
    block = Block()
    print("gl_detector: %d devices read from %s" % (len(devices), os.path.relpath(SCHEMATIC, ROOT)))

    # Place the NMOS row and the resistors below the channel
    nmos_end = place_row(block, NMOS_ROW, devices, 0.0, True)
    resistor_end = draw_resistors(block, nmos_end + 3.0, 0.0)
    print("gl_detector: NMOS row and resistors placed, %.1f um wide" % resistor_end)

    # Place the PMOS row and the capacitors above it
    net_count = len(TRACKS)
    y_channel = 2.5
    y_pmos = y_channel + net_count * TRACK_PITCH + 2.0
    pmos_end = place_row(block, PMOS_ROW, devices, y_pmos, False)
    caps_end = draw_caps(block, devices, 0.0, y_pmos + 8.0)
    print("gl_detector: PMOS row %.1f um and capacitors %.1f um wide" % (pmos_end, caps_end))

    # Wire every pin to its track
    tracks, clashes = wire(block, y_channel)
    print("gl_detector: %d tracks, %d pins, %d clashes" % (tracks, len(block.pins), clashes))

    # Write the GDS
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    block.layout.write(OUTPUT)
    box = block.top.dbbox()
    print("gl_detector: wrote %s, %.1f by %.1f um" % (os.path.relpath(OUTPUT, ROOT), box.width(), box.height()))
    if clashes:
        sys.exit(1)


main()
