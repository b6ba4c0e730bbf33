# Guelift lane layout

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "gl_lane.sp")
OUTPUT = os.path.join(ROOT, "build", "gds", "gl_lane.gds")
PORTS = ["IN", "EN", "VALID", "BOOST", "OUT", "VDDL", "VDDH", "VSS", "PBL", "VX", "VCASP"]

# Rows, left to right
# Sizes and nets come from the schematic; these tables only place the devices. A name ending in "<" has its
# drain on the left. XMka sits in its own well in the bottom row, so that GA stays within the bottom row. A lifted
# tap lies above the top row, tied to the rail alone, so that it does not part the N1 devices.
BOTTOM_ROW = [
    ("tap", "VSS"), "XMs1", "XMs2", ("well", "VDDL"), ("tap", "VDDL"), "XMip", ("end",),
    "XMib", ("well", "VDDH"), ("tap", "VDDH"), "XMka", ("end",),
    "XMga", "XMda", "XMn1", "XMi1", "XMnf", ("tap", "VSS"), "XMo1", "XMo2", "XMo5", ("tap", "VSS"),
    "XMe1", "XMe3", "XMe4", ("tap", "VSS"),
    ("well", "VDDH"), ("tap", "VDDH"), "XMo3", "XMo4", "XMo6", ("tap", "VDDH"), ("end",),
]
TOP_ROW = [
    ("well", "VDDH"), ("tap", "VDDH"), ("stack",), "XMfp", "XMp1", "XMpc", "XMcl<", "XMi2", ("lift", "VDDH"),
    "XMkh<", "XMs5<", "XMs3", "XMs4", "XMe2", "XMe5", "XMe6", ("tap", "VDDH"), ("end",),
]
# Nets whose diffusion strips run straight to their pins, with no jog
CRITICAL = {"GA", "GP", "N1"}
# Nets joined by a Metal2 bar over the devices of their own row, with no channel track
# GA carries about 14 mV less boost for each fF on it, so it takes the shortest wiring the row allows. The bottom
# N1 pins share a bar too, so that one stub crosses the channel.
BARS = {"GA"}
BAR_TIES = {"N1": "XMn1"}
# Long devices whose gate contact sits at one end of the poly rather than in the middle
GATE_END = {"XMs3": "left"}
# The 10 um current sources lie one above another, bottom first, each joined to the next at the end that JOINTS
# gives. XMse and XMsq are not joined: each takes VDDH up to the rail on Metal2, so that sa leaves the lowest
# device straight down and GP leaves the top one down a column, both on the right, above XMka and XMfp.
STACK = ["XMsa", "XMsb", "XMsc", "XMsd", "XMse", "XMsq", "XMsp"]
JOINTS = ["left", "right", "left", "right", None, "left"]
# Each cap lies beside its row and lands both plates on pins: the top plate on the gate it drives, the bottom
# plate (IN) on a pin of the second device named.
CAPS = [("XCa", "XMda", "XMda", "bottom"), ("XCp", "XMp1", "XMfp", "top")]

# Channel tracks, from the bottom row up; nets on one track must not overlap along it
# GP and N1 have the track next to the top row, and the tracks beside them and beside IN are left empty over
# their spans. Neighbouring tracks at a 0.65 um pitch coupled about 0.2 fF for each um, hence the 0.9 um pitch.
TRACKS = [
    "inb o1 e3", "s1 foot enb", "N2", "IN OUT", "PBL outb", "VSS", "offn", "VDDL sa BOOST", "hold", "EN",
    "VX pc VALID", "VDDH", "VCASP", "GP N1",
]

# Geometry (um)
STUB_W = 0.2
PAD = 0.39
TRACK_PITCH = 0.9
JOG = 0.6
SLOT_GAP = 0.7
WELL_GAP = 0.3
LIFT = 4.2
STACK_PITCH = 1.2
BAR_DROP = 0.75
RAIL_W = 0.8
EDGE = 0.6


# Print the reason and stop with an error
# KLayout turns sys.exit("text") into exit status 0 without printing the text, so give it a number.
def fail(message):
    print(message)
    sys.exit(1)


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
        self.top = self.layout.create_cell("gl_lane")
        self.layers = {}
        self.pins = []
        self.device_pins = {}
        self.rail_ties = []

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

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Size every landing so that a lone one still meets the minimum metal area
    def via(self, x, y, low, high):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for level in range(low, high):
            for metal in (metals[level - 1], metals[level]):
                self.square(metal, x, y, 0.31 if metal == "Metal1" else PAD)
            self.square("Via%d" % level, x, y, 0.19)

    def pcell(self, name, x, y, mirror=False, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail("PCell %s not found; set KLAYOUT_PATH to the kit's klayout folder" % name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, x, y)))
        return cell

    def pin(self, net, x, y, layer, side):
        self.pins.append((net, x, y, layer, side))


def mos_cell(block, device, x, y0, flip):
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    fingers = device["params"].get("ng", "1")
    cell = block.pcell(kind, x, y0, mirror=flip, w=device["params"]["w"], l=device["params"]["l"], ng=fingers)
    polys = sorted((shape.dbbox() for shape in cell.shapes(block.layout.layer(5, 0)).each()), key=lambda b: b.left)
    strips = sorted((shape.dbbox() for shape in cell.shapes(block.layout.layer(8, 0)).each()), key=lambda b: b.left)
    # Drop the copies that the PMOS PCell draws twice
    polys = [b for i, b in enumerate(polys) if i == 0 or b.left != polys[i - 1].left]
    strips = [b for i, b in enumerate(strips) if i == 0 or b.left != strips[i - 1].left]
    active = cell.dbbox_per_layer(block.layout.layer(1, 0))
    return polys, strips, active


# Draw one MOS with its source and drain jogged out, and its gate pad on the channel side
# Pins sit 0.45 um beyond the channel edge of the diffusion, the channel being below (top row) or above (bottom row).
# A strip on a critical net goes straight to its pin instead, and the gate pad moves over the other strip.
def draw_mos(block, device, x, y0, flip, swap=False, gate_end=None):
    drain, gate, source = device["nets"][0], device["nets"][1], device["nets"][2]
    if swap:
        drain, source = source, drain
    sign = -1 if flip else 1
    side = "below" if flip else "above"
    polys, strips, active = mos_cell(block, device, x, y0, flip)
    top = active.top
    pin_y = y0 - sign * 0.45
    if len(polys) == 2:
        return draw_two_fingers(block, device, x, y0, flip, polys, strips, active)
    poly = polys[0]
    gate_x = x + {"left": poly.left + 0.3, "right": poly.right - 0.3}.get(gate_end, poly.center().x)
    straight = "right" if drain in CRITICAL else ("left" if source in CRITICAL else None)
    if straight == "right":
        gate_x = x + strips[-1].center().x - 0.62
    elif straight == "left":
        gate_x = x + strips[0].center().x + 0.62
    right_edge = active.right

    # Jog source left and drain right over the far side, or take a critical strip straight to its pin
    ends = ((source, strips[0], x - JOG, "left"), (drain, strips[-1], x + active.right + JOG, "right"))
    for net, strip, pin_x, place in ends:
        left, right = x + strip.left, x + strip.right
        if place == straight:
            pin_x = x + strip.center().x
            block.box("Metal1", left, y0 + sign * 0.1, right, pin_y)
            if net == gate:
                block.box("Metal1", min(gate_x, pin_x), pin_y - 0.13, max(gate_x, pin_x), pin_y + 0.13)
            block.pin(net, pin_x, pin_y, 1, side)
            if place == "right":
                right_edge = strip.center().x + 0.7 - JOG - SLOT_GAP
            continue
        block.box("Metal1", left, y0, right, y0 + sign * (top + 0.51))
        if pin_x > right:
            block.box("Metal1", left, y0 + sign * (top + 0.35), pin_x + 0.08, y0 + sign * (top + 0.51))
        else:
            block.box("Metal1", pin_x - 0.08, y0 + sign * (top + 0.35), right, y0 + sign * (top + 0.51))
        block.box("Metal1", pin_x - 0.08, y0 + sign * (top + 0.51), pin_x + 0.08, pin_y)
        block.pin(net, pin_x, pin_y, 1, side)

    # Draw the gate pad
    block.box("GatPoly", x + poly.left, y0 + sign * poly.bottom, x + poly.right, y0 - sign * 0.3)
    block.box("GatPoly", min(gate_x - 0.15, x + poly.left), y0 - sign * 0.3, max(gate_x + 0.15, x + poly.right),
              y0 - sign * 0.6)
    block.square("Cont", gate_x, pin_y, 0.16)
    block.box("Metal1", gate_x - 0.13, pin_y - 0.2, gate_x + 0.13, pin_y + 0.2)
    if gate not in (source, drain) or straight is None:
        block.pin(gate, gate_x, pin_y, 1, side)
    return right_edge, top + 0.51


# Draw a two-finger MOS: gate pin left, shared drain straight to the channel, outer sources joined on the far side
def draw_two_fingers(block, device, x, y0, flip, polys, strips, active):
    drain, gate, source = device["nets"][0], device["nets"][1], device["nets"][2]
    sign = -1 if flip else 1
    side = "below" if flip else "above"
    top = active.top
    pin_y = y0 - sign * 0.45
    far = y0 + sign * (top + 0.51)

    # Join the outer strips and jog them right
    source_x = x + active.right + JOG
    for strip in (strips[0], strips[2]):
        block.box("Metal1", x + strip.left, y0, x + strip.right, far)
    block.box("Metal1", x + strips[0].left, y0 + sign * (top + 0.35), source_x + 0.08, far)
    block.box("Metal1", source_x - 0.08, far, source_x + 0.08, pin_y)
    block.pin(source, source_x, pin_y, 1, side)

    # Bring the shared drain across the gate bar
    drain_x = x + strips[1].center().x
    block.box("Metal1", drain_x - 0.08, y0, drain_x + 0.08, pin_y)
    block.pin(drain, drain_x, pin_y, 1, side)

    # Join both fingers on a gate bar with its contact left of the device
    gate_x = x - JOG
    for poly in polys:
        block.box("GatPoly", x + poly.left, y0 + sign * poly.bottom, x + poly.right, y0 - sign * 0.3)
    block.box("GatPoly", gate_x - 0.15, y0 - sign * 0.3, x + polys[-1].right, y0 - sign * 0.6)
    block.square("Cont", gate_x, pin_y, 0.16)
    block.box("Metal1", gate_x - 0.13, pin_y - 0.2, gate_x + 0.13, pin_y + 0.2)
    block.pin(gate, gate_x, pin_y, 1, side)
    return active.right, top + 0.51


# Draw the stack of long PMOS, each joined to the next at the end of their shared net
# Outer nets leave straight down from the lowest device or down a column 0.7 um outside the stack, and VDDH
# rises to the rail.
def draw_stack(block, devices, external, x, y0):
    chain = [devices[name] for name in STACK]
    links = []
    for k in range(len(chain) - 1):
        shared = {chain[k]["nets"][0], chain[k]["nets"][2]} & {chain[k + 1]["nets"][0], chain[k + 1]["nets"][2]}
        if len(shared) != 1:
            fail("gl_lane: %s and %s share no single net" % (STACK[k], STACK[k + 1]))
        links.append(shared.pop())

    # Put each device's nets at the ends that its joints give
    sides = []
    for k, device in enumerate(chain):
        nets = {device["nets"][0], device["nets"][2]}
        if k > 0 and JOINTS[k - 1]:
            known, known_side = links[k - 1], JOINTS[k - 1]
        elif k < len(links) and JOINTS[k]:
            known, known_side = links[k], JOINTS[k]
        else:
            fail("gl_lane: %s has no joint to place it by" % STACK[k])
        other = (nets - {known}).pop()
        other_side = "right" if known_side == "left" else "left"
        sides.append({known_side: known, other_side: other})
        if k < len(links) and JOINTS[k] and sides[k][JOINTS[k]] != links[k]:
            fail("gl_lane: %s needs its joints on opposite ends" % STACK[k])

    # Place the devices
    cells = []
    for k, device in enumerate(chain):
        polys, strips, active = mos_cell(block, device, x, y0 + k * STACK_PITCH, False)
        cells.append((polys[0], strips, active))
    poly, strips, active = cells[0]
    column = {"left": x + strips[0].center().x, "right": x + strips[-1].center().x}
    outside = {"left": column["left"] - 0.7, "right": column["right"] + 0.7}
    strip = {"left": strips[0], "right": strips[-1]}
    pin_y = y0 - 0.45

    # Join neighbours at the end of their shared net
    for k in range(len(chain) - 1):
        if not JOINTS[k]:
            continue
        band = strip[JOINTS[k]]
        block.box("Metal1", x + band.left, y0 + k * STACK_PITCH + band.bottom,
                  x + band.right, y0 + (k + 1) * STACK_PITCH + band.top)

    # Bring the outer nets down to the channel and VDDH up to the rail
    used = {"left": False, "right": False}
    done = set()
    for k in range(len(chain)):
        for side in ("left", "right"):
            net = sides[k][side]
            if net not in external or (net in done and net != "VDDH"):
                continue
            done.add(net)
            band = strip[side]
            if net == "VDDH" and k > 0:
                if k < len(links) and JOINTS[k] == side:
                    continue
                y = y0 + k * STACK_PITCH + band.center().y
                block.via(column[side], y, 1, 2)
                block.rail_ties.append((column[side], y))
                continue
            if k == 0:
                block.box("Metal1", x + band.left, y0 + band.top, x + band.right, pin_y)
                block.pin(net, column[side], pin_y, 1, "above")
                continue
            if used[side]:
                fail("gl_lane: two nets leave the stack on its %s side" % side)
            used[side] = True
            y = y0 + k * STACK_PITCH
            block.box("Metal1", x + band.left if side == "right" else outside[side] - 0.08, y + band.bottom,
                      outside[side] + 0.08 if side == "right" else x + band.right, y + band.top)
            block.box("Metal1", outside[side] - 0.08, y + band.top, outside[side] + 0.08, pin_y)
            block.pin(net, outside[side], pin_y, 1, "above")

    # Contact every gate above its device and join them down the middle
    gate_x = x + poly.center().x
    for k in range(len(chain)):
        y = y0 + k * STACK_PITCH
        block.box("GatPoly", gate_x - 0.15, y + poly.top, gate_x + 0.15, y + 0.75)
        block.square("Cont", gate_x, y + 0.6, 0.16)
        block.box("Metal1", gate_x - 0.13, y + 0.4, gate_x + 0.13, y + 0.8)
    top = (len(chain) - 1) * STACK_PITCH + 0.8
    block.box("Metal1", gate_x - 0.1, pin_y, gate_x + 0.1, y0 + top)
    block.pin(chain[0]["nets"][1], gate_x, pin_y, 1, "above")

    # Cover the stack with one implant
    block.box("pSD", x + active.left - 0.18, y0 - 0.225, x + active.right + 0.18, y0 + top - 0.275)
    right = max(active.right, outside["right"] - x - JOG) if used["right"] else active.right
    return right, top


def draw_tap(block, net, x, y0, flip, kind):
    sign = -1 if flip else 1
    size = 1.0
    block.pcell("ntap1" if kind == "n" else "ptap1", x, y0 if not flip else y0 - size,
                w="%gu" % size, l="%gu" % size)
    pin_y = y0 - sign * 0.45
    block.box("Metal1", x + 0.42, y0 + sign * 0.5, x + 0.58, pin_y)
    block.pin(net, x + 0.5, pin_y, 1, "below" if flip else "above")
    return size


# Place one row; a tap is an ntap inside a well and a ptap outside
def place_row(block, row, devices, external, y0, flip):
    sign = -1 if flip else 1
    x = 0.0
    well = None
    wells = []
    taps = []
    height = 0.0
    for entry in row:
        if isinstance(entry, tuple) and entry[0] == "well":
            well = [entry[1], x - 0.5, height]
            height = 0.0
            continue
        if isinstance(entry, tuple) and entry[0] == "end":
            wells.append((well[1], x - SLOT_GAP + 0.5, height))
            height = max(height, well[2])
            well = None
            x += WELL_GAP
            continue
        if isinstance(entry, tuple) and entry[0] == "gap":
            x += entry[1]
            continue
        if isinstance(entry, tuple) and entry[0] == "lift":
            block.pcell("ntap1", x, y0 + LIFT, w="1u", l="1u")
            taps.append((entry[1], x, y0 + LIFT, 1.0))
            continue
        if isinstance(entry, tuple) and entry[0] == "tap":
            size = draw_tap(block, entry[1], x, y0, flip, "n" if well else "p")
            taps.append((entry[1], x, y0 - size if flip else y0, size))
            x += size + SLOT_GAP + JOG
            height = max(height, size)
            continue
        x += JOG
        first = len(block.pins)
        if isinstance(entry, tuple) and entry[0] == "stack":
            right, top = draw_stack(block, devices, external, x, y0)
        else:
            name = entry.rstrip("<")
            right, top = draw_mos(block, devices[name], x, y0, flip, entry.endswith("<"), GATE_END.get(name))
        if isinstance(entry, str):
            block.device_pins[entry.rstrip("<")] = [(pin[0], pin[1], pin[2]) for pin in block.pins[first:]]
        x += right + JOG + SLOT_GAP
        height = max(height, top)

    # Draw each well over its devices
    for left, right, well_height in wells:
        block.box("NWell", left, y0 - sign * 0.8, right, y0 + sign * (well_height + 0.4))
    return x - SLOT_GAP - JOG, height, taps


# Draw each MIM capacitor beside its row and land both plates on their pins from Metal5
# A "bottom" cap lies over the bottom row with its top-plate landing above it; a "top" cap lies over the top row
# with its landing below it. The landing is 1.1 um from the IN tab, so the two Metal5 pieces keep apart.
def draw_caps(block, devices):
    edges = []
    for name, top_anchor, bottom_anchor, side in CAPS:
        device = devices[name]
        size = microns(device["params"]["w"])
        top_net, bottom_net = device["nets"][0], device["nets"][1]
        x_bottom, pin_y = [(x, y) for net, x, y in block.device_pins[bottom_anchor] if net == bottom_net][0]
        x_top = max((abs(x - x_bottom), x) for net, x, y in block.device_pins[top_anchor] if net == top_net)[1]
        low = max(x_top - size + 1.06, x_bottom - size - 0.2)
        high = min(x_top - 1.06, x_bottom + 0.2)
        if low > high or abs(x_top - x_bottom) < 1.11:
            fail("gl_lane: %s cannot land on %s and %s" % (name, top_anchor, bottom_anchor))
        x = min(max(x_top - size / 2, low), high)

        # Place the plate and its landing on the side away from the row
        # A top-row pin or a bar net's pin has a via to Metal2 only, and other bottom-row pins one to Metal4.
        sign = 1 if side == "bottom" else -1
        levels = {net: 4 if side == "bottom" and net not in BARS else 2 for net in (top_net, bottom_net)}
        y_land = pin_y + sign * 0.4
        y_cap = y_land - size - 1.7 if side == "bottom" else y_land + 1.7
        block.pcell("cmim", x, y_cap, w=device["params"]["w"], l=device["params"]["l"])
        near_edge = y_cap + size if side == "bottom" else y_cap

        # Bring the top plate out on TopMetal1 to a Metal5 landing on the pin
        block.box("TopMetal1", x_top - 0.82, near_edge - sign * 2.0, x_top + 0.82, y_land + sign * 1.2)
        block.box("Metal5", x_top - 0.5, y_land - 0.8, x_top + 0.5, y_land + 0.8)
        block.square("TopVia1", x_top, y_land + sign * 0.35, 0.42)
        block.via(x_top, pin_y, levels[top_net], 5)

        # Bring the bottom plate out on a Metal5 tab to its pin
        block.box("Metal5", x_bottom - 0.4, near_edge + sign * 0.3, x_bottom + 0.4, pin_y + sign * 0.4)
        block.via(x_bottom, pin_y, levels[bottom_net], 5)
        edges.append(y_cap - 0.6 if side == "bottom" else y_cap + size + 0.6)
    return edges


# Give every net its place on a channel track and join each pin to it
def wire(block, y_channel):
    track = {}
    for i, names in enumerate(TRACKS):
        for net in names.split():
            track[net] = y_channel + i * TRACK_PITCH
    tie_pins = {(net, x) for net, device in BAR_TIES.items() for pin_net, x, y in block.device_pins[device]
                if pin_net == net}
    nets = {pin[0] for pin in block.pins} - set(BARS)
    missing = nets - set(track)
    if missing:
        fail("gl_lane: no track for %s" % ", ".join(sorted(missing)))
    spans = {net: [None, None] for net in nets}
    vertical = {2: [], 4: []}

    # Join each bar net on Metal2 over the devices of its row
    # A net that also has pins in the other row reaches its track from one pin of the bar, its tie.
    bars = {}
    for net, x, y, layer, side in block.pins:
        if net in BARS or (net in BAR_TIES and side == "below"):
            y_bar = y + (-BAR_DROP if side == "below" else BAR_DROP)
            block.via(x, y, 1, 2)
            block.box("Metal2", x - STUB_W / 2, y, x + STUB_W / 2, y_bar)
            low, high, _ = bars.get(net, (x, x, y_bar))
            bars[net] = (min(low, x), max(high, x), y_bar)
    for net, (low, high, y_bar) in bars.items():
        block.box("Metal2", low - STUB_W / 2, y_bar - STUB_W / 2, high + STUB_W / 2, y_bar + STUB_W / 2)

    for net, x, y, layer, side in block.pins:
        if net in BARS or (net in BAR_TIES and side == "below" and (net, x) not in tie_pins):
            continue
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
        spans[net][0] = x - 0.5

    for net, (low, high) in spans.items():
        block.box("Metal3", low - PAD / 2, track[net] - PAD / 2, high + PAD / 2, track[net] + PAD / 2)

    # Check that nets sharing a track keep apart along it
    clashes = 0
    for names in TRACKS:
        shared = sorted((spans[net][0], spans[net][1], net) for net in names.split())
        for (low, high, net), (low2, high2, net2) in zip(shared, shared[1:]):
            if low2 - high < PAD + 0.5:
                print("clash on the track of %s and %s" % (net, net2))
                clashes += 1

    # Check that no two stubs on one layer come too close
    for layer, stubs in vertical.items():
        stubs.sort()
        for i, (x, low, high, net) in enumerate(stubs):
            for x2, low2, high2, net2 in stubs[i + 1:]:
                if x2 - x >= PAD + 0.21:
                    break
                if (net2 != net or x2 > x) and low2 < high + PAD and low < high2 + PAD:
                    print("clash on Metal%d at x %.2f: %s and %s" % (layer, x, net, net2))
                    clashes += 1
    # Print the tracks with GL_LANE_SPANS=1 in the environment
    if os.environ.get("GL_LANE_SPANS"):
        for names in TRACKS:
            print("  " + "  ".join("%s %.1f-%.1f" % (net, spans[net][0], spans[net][1]) for net in names.split()))
    return spans, clashes


def main():
    devices = read_schematic()
    block = Block()
    print("gl_lane: %d devices read from %s" % (len(devices), os.path.relpath(SCHEMATIC, ROOT)))
    placed = [entry.rstrip("<") for entry in BOTTOM_ROW + TOP_ROW + STACK if isinstance(entry, str)]
    placed += [cap[0] for cap in CAPS]
    left_out = sorted(name for name, device in devices.items()
                      if device["model"] != "cparasitic" and name not in placed)
    if left_out:
        fail("gl_lane: %s not placed" % ", ".join(left_out))

    # Find the nets that leave the stack
    external = set(PORTS)
    for name, device in devices.items():
        if name not in STACK:
            external |= set(device["nets"])

    # Place the bottom row below the channel
    bottom_end, bottom_height, bottom_taps = place_row(block, BOTTOM_ROW, devices, external, 0.0, True)
    print("gl_lane: bottom row placed, %.1f um wide" % bottom_end)

    # Place the top row and the capacitors above the channel
    y_channel = 1.05
    y_top_row = y_channel + (len(TRACKS) - 1) * TRACK_PITCH + 1.05
    top_end, top_height, top_taps = place_row(block, TOP_ROW, devices, external, y_top_row, False)
    print("gl_lane: top row placed, %.1f um wide" % top_end)

    # Wire every pin to its track, then land the capacitors on their pins
    spans, clashes = wire(block, y_channel)
    cap_edges = draw_caps(block, devices)
    print("gl_lane: %d tracks, %d pins, %d clashes" % (len(TRACKS), len(block.pins), clashes))

    # Draw the rails and tie the taps to them
    y_bottom = min([-bottom_height] + cap_edges) - 0.4
    y_top = max([y_top_row + top_height] + cap_edges) + 0.4
    box = block.top.dbbox()
    left, right = box.left - EDGE, box.right + EDGE
    block.box("Metal1", left, y_bottom - RAIL_W, right, y_bottom)
    block.box("Metal1", left, y_top, right, y_top + RAIL_W)
    for net, x, y, size in bottom_taps:
        if net == "VSS":
            block.box("Metal1", x + 0.08, y + 0.03, x + size - 0.08, y_bottom)
    for net, x, y, size in top_taps:
        if net == "VDDH":
            block.box("Metal1", x + 0.08, y + size - 0.03, x + size - 0.08, y_top)
    for x, y in block.rail_ties:
        block.box("Metal2", x - STUB_W / 2, y, x + STUB_W / 2, y_top + RAIL_W / 2)
        block.via(x, y_top + RAIL_W / 2, 1, 2)

    # Write the GDS
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    block.layout.write(OUTPUT)
    box = block.top.dbbox()
    print("gl_lane: wrote %s, %.1f by %.1f um" % (os.path.relpath(OUTPUT, ROOT), box.width(), box.height()))
    if clashes:
        fail("gl_lane: %d clashes" % clashes)


main()
