# Guelift lane layout

import os
import sys

import pya


# Print the reason and stop with an error
# KLayout turns sys.exit("text") into exit status 0 without printing the text, so give it a number.
def fail(message):
    print("gl_lane: " + message)
    sys.exit(1)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "gl_lane.sp")
OUTPUT = os.path.join(ROOT, "build", "gds", "gl_lane.gds")
PORTS = ["IN", "EN", "VALID", "BOOST", "OUT", "VDDL", "VDDH", "VSS", "PBL", "VX", "VGP", "VCASP", "PRE"]

# Rows from the bottom up
# Sizes and nets come from the schematic; these tables only place the devices, left to right. A name ending in "<"
# has its drain on the left, and "A=B" stands A over B. ("tap", NET) is a tie, ("gap", UM) a space, and
# ("at", DEVICE, EDGE, OWN, UM) puts the next device's OWN edge UM beyond EDGE of a device placed before.
# The NMOS and PMOS rows are placed first, then the strip and the lines of long devices.
# XMi1 stands mirrored and 0.4 um from XMnd, so that XMnd's VDDH source stub runs beside VSS rather than beside N2.
STRIP = [
    ("at", "XMn1", "left", "right", 1.21), "XMsa", "XMsk", "XMsw", "XMss<", "XMsh<", "XMe9",
]
NMOS = [
    ("tap", "VSS"), "XMe4", ("gap", 0.4), "XMe3", ("gap", 0.4), "XMe1", ("gap", 0.4), ("tap", "VSS"), ("gap", 9.5),
    "XMo5", ("gap", 0.55), "XMo7", "XMo2<", "XMo1", "XMs6<", ("gap", 0.7), ("tap", "VSS"), ("gap", 0.75),
    "XMi1<", ("gap", 0.4), "XMnd", "XMnf<", "XMn1", "XMn2", "XMga<", "XMda", ("gap", 0.2), "XMgb<", ("gap", 1.0),
    "XMe8<", "XMib", ("gap", 1.3), "XMip<", ("tap", "VDDL"), ("gap", 0.2), "XMs2<", "XMs1<", ("tap", "VSS"),
]
PMOS = [
    "XMe7<", "XMe6=XMe4", "XMe5=XMe3", "XMe2=XMe1", "XMo6=XMo5", "XMo4=XMo2", "XMo3=XMo1", "XMs3<=XMs6", "XMlk<",
    "XMcl", "XMi2=XMi1", "XMkh", "XMs5<", "XMpc", "XMp1<", "XMgd", "XMfp",
]
LINE1 = [("at", "XMgd", "right", "right", 0.0), "XMsp"]
LINE2 = [
    ("at", "XMkh", "left", "right", 0.3), "XMkl", ("at", "XMkl", "left", "right", -1.45), "XMhl",
    ("at", "XMs5", "right", "left", -0.3), "XMpl<",
]
ROWS = [("strip", STRIP), ("nmos", NMOS), ("pmos", PMOS), ("line", LINE1), ("line", LINE2)]
FINGERS = {"XMnf": 2, "XMpc": 2, "XMo6": 2, "XMo2": 2}
# Devices whose pins take the channel on this side when their net runs on both
PREFER = {"XMnd": "down", "XMo7": "down"}
# Long devices whose gate contact lines up with that of another
GATE_AT = {"XMsa": "XMsp"}
# Devices in the strip whose gate is a poly extension of their left neighbour's, with no contact of their own
GATE_POLY = {"XMsk": "XMsa"}
# Each capacitor lies beside the device whose gate it drives and lands on that gate's track
CAPS = {"XCa": "XMn1", "XCp": "XMp1"}

# Channel tracks below each row, from the lower row up; nets on one level must not overlap
# The first channel lies between the VSS rail and the strip. Only N1, N2, outb and short nets cross between the
# device rows; the long static nets run below the NMOS row and between the lines, and GA and GP have their
# channels to themselves over their spans. The offset switches' short nets (sa, PRE, offp) lie beside GA's cluster.
CHANNELS = [
    ["VDDH"],
    ["offn", "EN", "enb sa", "PRE offp", "GA PBL inb"],
    ["N2 OUT VX VGP BOOST VALID enb", "outb e3", "N1"],
    ["GP PBL kl pl VCASP lift"],
    ["VDDH", "VSS", "hold"],
]

# Geometry (um)
RAIL_W = 0.8
CLEAR = 0.75
PITCH = 0.6
GAP = 0.45
STUB_W = 0.16
TRACK_W = 0.2
TIE_STEP = 16.0
EDGE = 0.5
LAND = 1.45
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.label": (8, 25),
    "Metal2": (10, 0), "Metal2.label": (10, 25), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "Metal5.label": (67, 25), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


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


# Round to the 5 nm drawing grid
def snap(value):
    return round(value / 0.005) * 0.005


def entry_name(entry):
    return entry.split("=")[0].rstrip("<")


class Block:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("gl_lane")
        self.metal = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    # Draw a box, and keep metal with its net for the clash check
    def box(self, name, x0, y0, x1, y1, net=None):
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(name)).insert(box)
        if name in SPACING:
            self.metal.append((name, box, net))

    def square(self, name, x, y, size, net=None):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    # Stack vias from metal low to metal high, with landings large enough to stand alone
    def via(self, x, y, low, high, net):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for level in range(low, high):
            for metal in (metals[level - 1], metals[level]):
                self.square(metal, x, y, 0.31 if metal == "Metal1" else 0.39, net)
            self.square("Via%d" % level, x, y, 0.19)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail("PCell %s not found; set KLAYOUT_PATH to the kit's klayout folder" % name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name)).insert(pya.DText(text, x, y))


# One transistor: its PCell, diffusion strips and gate, before any wiring
class Device:
    def __init__(self, block, name, spec, fingers):
        self.name, self.spec = name, spec
        self.kind = "pmos" if "pmos" in spec["model"] else "nmos"
        self.gate = spec["nets"][1]
        params = {"w": spec["params"]["w"], "l": spec["params"]["l"], "ng": str(fingers)}
        self.cell = block.layout.create_cell(self.kind, "SG13_dev", params)
        if self.cell is None:
            fail("PCell %s not found; set KLAYOUT_PATH to the kit's klayout folder" % self.kind)

        # Read the gates and strips, dropping the copies that the PMOS PCell draws twice
        layout = block.layout
        active = self.cell.dbbox_per_layer(layout.layer(1, 0))
        polys = sorted({(b.left, b.right) for b in (s.dbbox() for s in self.cell.shapes(layout.layer(5, 0)).each())})
        strips = sorted({(b.left, b.bottom, b.right, b.top)
                         for b in (s.dbbox() for s in self.cell.shapes(layout.layer(8, 0)).each())})
        if len(polys) != fingers or len(strips) != fingers + 1:
            fail("%s: PCell drew %d gates and %d strips for %d fingers" % (name, len(polys), len(strips), fingers))
        self.polys, self.strip_boxes = polys, strips
        self.width, self.height = active.width(), active.height()
        self.long = max(right - left for left, right in polys) > 2.0


class Strip:
    def __init__(self, device, net, x, y0, y1):
        self.device, self.net, self.x, self.y0, self.y1 = device, net, x, y0, y1
        self.exit = None
        self.partner = None
        self.bridge = None


# Column shapes: a stub or riser's line and the landings at its ends, as drawn
def column_shapes(column):
    net, x, y0, y1, layer, way = column
    if layer == "Metal1":
        return [pya.DBox(x - 0.08, min(y0, y1), x + 0.08, max(y0, y1)),
                pya.DBox(x - 0.13, y1 - 0.175, x + 0.13, y1 + 0.175)]
    start = (0.36, 0.1) if layer == "far" else (0.195, 0.195)
    return [pya.DBox(x - 0.1, min(y0, y1), x + 0.1, max(y0, y1)),
            pya.DBox(x - start[0], y0 - start[1], x + start[0], y0 + start[1]),
            pya.DBox(x - 0.195, y1 - 0.195, x + 0.195, y1 + 0.195)]


def columns_clash(a, b):
    if a[0] == b[0] or abs(a[1] - b[1]) > 1.0:
        return False
    space = 0.18 if a[4] == b[4] == "Metal1" else 0.21
    for p in column_shapes(a):
        for q in column_shapes(b):
            dx = max(q.left - p.right, p.left - q.right, 0.0)
            dy = max(q.bottom - p.top, p.bottom - q.top, 0.0)
            if dx * dx + dy * dy < space * space - 1e-6:
                return True
    return False


class Lane:
    def __init__(self):
        self.block = Block()
        self.schematic = read_schematic()
        print("gl_lane: %d devices read from %s" % (len(self.schematic), os.path.relpath(SCHEMATIC, ROOT)))
        self.caps = {name: spec for name, spec in self.schematic.items() if spec["model"] == "cap_cmim"}
        self.plate_net = {spec["nets"][1] for spec in self.caps.values()}
        wires = {name for name, spec in self.schematic.items() if spec["model"] == "cparasitic"}
        in_rows = [entry_name(e) for _, row in ROWS for e in row if isinstance(e, str)]
        left_out = sorted(set(self.schematic) - set(in_rows) - set(self.caps) - wires)
        if left_out:
            fail("%s not placed" % ", ".join(left_out))
        unknown = sorted((set(in_rows) | set(CAPS)) - set(self.schematic))
        if unknown:
            fail("%s not in the schematic" % ", ".join(unknown))
        self.devices = {}
        for name in in_rows:
            spec = self.schematic[name]
            fingers = FINGERS.get(name, int(spec["params"].get("ng", "1")))
            self.devices[name] = Device(self.block, name, spec, fingers)
        self.pins, self.stacks, self.stubs, self.risers = [], [], [], []
        self.spans, self.gate_pins, self.gate_ways, self.joins = {}, {}, {}, {}

    # Give each channel and row its height, from the bottom up
    def stack_up(self):
        self.row_y, self.track_level = [], {}
        y = RAIL_W
        for index, (kind, row) in enumerate(ROWS):
            channel = CHANNELS[index]
            first = y + (0.7 if index == 0 else CLEAR)
            for k, names in enumerate(channel):
                for net in names.split():
                    self.track_level.setdefault(net, []).append((index, first + k * PITCH))
            y = first + (len(channel) - 1) * PITCH + (0.9 if index == 0 else CLEAR)
            height = max(self.devices[entry_name(e)].height for e in row if isinstance(e, str))
            self.row_y.append((y, y + height))
            y += height
        self.top_rail = y + 1.6

    def track_y(self, net, channel):
        return [y for i, y in self.track_level[net] if i == channel][0]

    # Place the rows, the device rows first, and start the cell at the left edge
    def place(self):
        self.placed, self.taps, self.rows = {}, [], {}
        for index in sorted(range(len(ROWS)), key=lambda i: ROWS[i][0] not in ("nmos", "pmos")):
            kind, row = ROWS[index]
            bottom, top = self.row_y[index]
            x, anchor, order = 0.0, None, []
            for entry in row:
                if isinstance(entry, tuple) and entry[0] == "gap":
                    x += entry[1]
                elif isinstance(entry, tuple) and entry[0] == "at":
                    other = self.placed[entry[1]]
                    edge = other[1] + (other[0].width if entry[2] == "right" else 0.0)
                    anchor = (edge + entry[4], entry[3])
                elif isinstance(entry, tuple) and entry[0] == "tap":
                    self.taps.append((entry[1], x, bottom, index))
                    order.append(("tap", entry[1], x))
                    x += 1.0 + GAP
                else:
                    name, partner = entry_name(entry), entry.partition("=")[2]
                    device = self.devices[name]
                    if anchor:
                        x = anchor[0] - (device.width if anchor[1] == "right" else 0.0)
                        anchor = None
                    if partner:
                        if self.placed[partner][1] < x - 1e-6:
                            fail("%s cannot stand over %s, which lies %.2f um to its left" % (
                                name, partner, x - self.placed[partner][1]))
                        x = self.placed[partner][1]
                    y0 = top - device.height if kind == "pmos" else bottom
                    self.placed[name] = (device, x, y0, entry.split("=")[0].endswith("<"), index)
                    order.append(("device", name, x))
                    x += device.width + GAP
            self.rows[index] = sorted(order, key=lambda o: o[2])

            # Check that no two neighbours overlap
            widths = {n: (1.0 if k == "tap" else self.devices[n].width) for k, n, _ in order}
            for (_, a, xa), (_, b, xb) in zip(self.rows[index], self.rows[index][1:]):
                if xb - xa - widths[a] < 0.3:
                    fail("%s and %s overlap in the %s row; move them apart in the tables" % (a, b, kind))

        left = min([p[1] for p in self.placed.values()] + [t[1] for t in self.taps]) - EDGE
        self.placed = {n: (d, x - left, y0, swap, i) for n, (d, x, y0, swap, i) in self.placed.items()}
        self.taps = [(net, x - left, y0, index) for net, x, y0, index in self.taps]
        self.rows = {i: [(kind, name, x - left) for kind, name, x in order] for i, order in self.rows.items()}

        # Instantiate the PCells and name their strips
        self.strips = {}
        for name, (device, x, y0, swap, index) in self.placed.items():
            self.block.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(x, y0)))
            drain, gate, source = device.spec["nets"][:3]
            ends = (drain, source) if swap else (source, drain)
            self.strips[name] = []
            for k, (sl, sb, sr, st) in enumerate(device.strip_boxes):
                strip = Strip(name, ends[k % 2], x + (sl + sr) / 2, y0 + sb, y0 + st)
                self.strips[name].append(strip)
                self.block.metal.append(("Metal1", pya.DBox(x + sl, y0 + sb, x + sr, y0 + st), strip.net))
        for net, x, y0, index in self.taps:
            self.block.pcell("ptap1" if net == "VSS" else "ntap1", x, y0, w="1u", l="1u")
            self.block.metal.append(("Metal1", pya.DBox(x + 0.08, y0 + 0.03, x + 0.92, y0 + 0.97), net))
        print("gl_lane: %d devices and %d ties placed in %d rows" % (len(self.placed), len(self.taps), len(ROWS)))

        # Print the places with GL_LANE_SPANS=1 in the environment
        if os.environ.get("GL_LANE_SPANS"):
            for name, (device, x, y0, swap, index) in sorted(self.placed.items(), key=lambda p: (p[1][4], p[1][1])):
                print("  row %d %-5s %5.2f to %5.2f" % (index, name, x, x + device.width))

    # Find the way from a row to a net's track: the next channel, a supply rail, or a far channel on Metal3
    def direction(self, index, net, name=None):
        channels = [i for i, _ in self.track_level.get(net, [])]
        below, above = index in channels, index + 1 in channels
        ways = ["up", "down"] if ROWS[index][0] in ("nmos", "strip") else ["down", "up"]
        if PREFER.get(name) in ways:
            ways.remove(PREFER[name])
            ways.insert(0, PREFER[name])
            if PREFER[name] == "up" and not above and any(i > index + 1 for i in channels):
                return "far up"
            if PREFER[name] == "down" and not below and any(i < index for i in channels):
                return "far down"
        for way in ways:
            if (way == "up" and above) or (way == "down" and below):
                return way
        if net == "VSS":
            return "rail down"
        if net == "VDDH":
            return "rail up"
        far = sorted((abs(i - index), i) for i in channels if i > index + 1 or i < index)
        if far:
            return "far up" if far[0][1] > index else "far down"
        return None

    # Gates on the plate net reach up to the plate from the NMOS row, down from the PMOS row
    def gate_way(self, name):
        device, index = self.placed[name][0], self.placed[name][4]
        if device.gate in self.plate_net:
            return "up" if ROWS[index][0] == "nmos" else "down"
        return self.direction(index, device.gate, name)

    # Bridge facing strips of neighbours, or of a device and its tie, that share a net
    def bridge(self):
        for index, order in self.rows.items():
            for (kind_a, a, xa), (kind_b, b, xb) in zip(order, order[1:]):
                if kind_a == "tap" and kind_b == "tap":
                    continue
                if "tap" in (kind_a, kind_b):
                    strip, net = (self.strips[a][-1], b) if kind_b == "tap" else (self.strips[b][0], a)
                    if strip.net == net:
                        y = (strip.y0 + strip.y1) / 2
                        x_tap = xb + 0.5 if kind_b == "tap" else xa + 0.5
                        self.block.box("Metal1", strip.x, y - 0.13, x_tap, y + 0.13, net)
                        strip.partner = "tap"
                    continue
                left, right = self.strips[a][-1], self.strips[b][0]
                if left.net != right.net:
                    continue
                low, high = max(left.y0, right.y0), min(left.y1, right.y1)
                if high - low < 0.16:
                    fail("%s and %s share %s but their strips do not face" % (a, b, left.net))
                y = (low + high) / 2
                # Bridge short strips below the row when both gates leave upward
                ways = [(self.gate_way(n) or "").split()[-1:] for n in (a, b)]
                if high - low < 0.5 and ways[0] == ways[1] == ["up"]:
                    y = min(left.y0, right.y0) - 0.26
                    for s in (left, right):
                        self.block.box("Metal1", s.x - 0.08, y - 0.08, s.x + 0.08, s.y0 + 0.1, s.net)
                self.block.box("Metal1", left.x - 0.08, y - 0.08, right.x + 0.08, y + 0.08, left.net)
                left.partner, right.partner = right, left
                left.bridge = right.bridge = y

    # Group strips joined by bridges or by their device, and decide where each group leaves
    # A group leaves once for a signal, at a diode's drain where there is one, at every strip for a supply,
    # and by a stack onto the plate for the capacitors' bottom net.
    def route_strips(self):
        parent = {}

        def find(strip):
            while parent[id(strip)] is not strip:
                strip = parent[id(strip)]
            return strip

        every = [s for device_strips in self.strips.values() for s in device_strips]
        for s in every:
            parent[id(s)] = s
        for s in every:
            if s.partner not in (None, "tap"):
                parent[id(find(s))] = find(s.partner)
            for other in self.strips[s.device]:
                if other.net == s.net and find(other) is not find(s):
                    parent[id(find(other))] = find(s)
        self.groups = {}
        for s in every:
            self.groups.setdefault(id(find(s)), []).append(s)

        for members in self.groups.values():
            members.sort(key=lambda s: s.x)
            diodes = [s for s in members if self.devices[s.device].gate == s.net]
            chosen = diodes[0] if diodes else members[len(members) // 2]
            tallest = max(members, key=lambda s: s.y1 - s.y0)
            for strip in members:
                way = self.direction(self.placed[strip.device][4], strip.net, strip.device)
                if strip.net in self.plate_net:
                    strip.exit = "stack" if strip is tallest else None
                elif way and way.startswith("rail"):
                    strip.exit = way
                elif way:
                    strip.exit = way if strip is chosen else None

        # Join same-net strips of one device across the side where nothing else leaves
        for name, device_strips in self.strips.items():
            device, x, y0, swap, index = self.placed[name]
            for net in {s.net for s in device_strips}:
                same = [s for s in device_strips if s.net == net]
                if len(same) < 2 or all(s.exit for s in same):
                    continue
                between = [s for s in device_strips if same[0].x < s.x < same[-1].x and s.net != net]
                sides = [side for side in ("down", "up") if not any(s.exit and side in s.exit for s in between)]
                if not sides:
                    fail("%s: no side free to join its %s strips" % (name, net))
                side = sides[0] if ROWS[index][0] != "nmos" else sides[-1]
                edge = y0 if side == "down" else y0 + device.height
                sign = -1 if side == "down" else 1
                for s in same:
                    self.block.box("Metal1", s.x - 0.08, edge, s.x + 0.08, edge + sign * 0.34, net)
                self.block.box("Metal1", same[0].x - 0.08, edge + sign * 0.18, same[-1].x + 0.08,
                               edge + sign * 0.34, net)
                self.joins[name] = side

        # Check that every net left without a track is wholly joined within its row
        gate_nets = [d.gate for d in self.devices.values()]
        for members in self.groups.values():
            if any(s.exit for s in members) or any(s.partner == "tap" for s in members):
                continue
            net = members[0].net
            others = [g for g in self.groups.values() if g[0].net == net and g is not members]
            if len(members) < 2 or others or net in gate_nets:
                fail("%s: net %s has no track, rail or neighbour" % (members[0].device, net))

    # Place a long device's gate contact near the rest of its net, clear of the stubs in the channels it enters
    def long_gate(self, name, polys, swap, index, way):
        device = self.devices[name]
        start = polys[0][0] + 0.5 if not swap else polys[0][1] - 0.5
        others = [p[1] for p in self.pins if p[0] == device.gate]
        others += [s.x for m in self.groups.values() for s in m if s.net == device.gate and s.exit]
        if others and device.gate not in ("VSS", "VDDH"):
            start = snap(min(max(sum(others) / len(others), polys[0][0] + 0.5), polys[0][1] - 0.5))
        ends = [(index, way)] + [(self.placed[d][4], "up" if self.placed[d][4] < index else "down")
                                 for d, a in GATE_AT.items() if a == name]
        entered = {i if w == "down" else i + 1 for i, w in ends}
        avoid = [p[1] for p in self.pins if (p[4] if p[3] == "down" else p[4] + 1) in entered]
        avoid += [s.x for m in self.groups.values() for s in m if s.exit and (
            self.placed[s.device][4] + (0 if "down" in s.exit else 1)) in entered]
        avoid += [t[1] + 0.5 for t in self.taps if t[0] == "VSS" and t[3] in entered]
        wide = [p[1] for p in self.pins if p[5] == "far"]
        wide += [s.x for m in self.groups.values() for s in m if s.exit and s.exit.startswith("far")]
        for k in range(2000):
            xc = snap(start + (k // 2 + 1) * 0.05 * (1 if k % 2 else -1) * (1 if not swap else -1))
            if polys[0][0] + 0.3 < xc < polys[0][1] - 0.3 and all(abs(xc - c) > 0.55 for c in avoid) \
                    and all(abs(xc - c) > 0.75 for c in wide):
                return xc
        fail("%s: no place for its gate contact" % name)

    # Place a short device's gate contact over the middle, over a strip that leaves the other way, or beside it,
    # clear of the pins that come into the same channel from the other row where it can
    def short_gate(self, name, polys, x, index, way, blocked, diode):
        device = self.devices[name]
        middle = (polys[0][0] + polys[-1][1]) / 2
        candidates = [middle] + sorted((s.x for s in self.strips[name]), key=lambda v: abs(v - middle))
        if diode:
            candidates = [diode[0].x]
        free = [c for c in candidates if all(abs(c - b) > room for b, room in blocked)]
        channel = index if way.split()[-1] == "down" else index + 1
        facing = [p[1] for p in self.pins if (p[4] if p[3] == "down" else p[4] + 1) == channel]
        free = [c for c in free if all(abs(c - f) > 0.5 for f in facing)] or free
        if way.startswith("far"):
            far = [s.x for m in self.groups.values() for s in m if s.exit and s.exit.startswith("far")]
            free = [c for c in free if all(abs(c - f) > 0.6 for f in far)]
        if free:
            return free[0]
        order = self.rows[index]
        k = [o[1] for o in order].index(name)
        for step in (1, -1):
            edge_x = x + device.width if step > 0 else x
            if 0 <= k + step < len(order):
                other = order[k + step]
                other_x = other[2] if step > 0 else other[2] + (
                    1.0 if other[0] == "tap" else self.devices[other[1]].width)
                if abs(other_x - edge_x) < 0.8:
                    continue
            return edge_x + step * 0.3
        fail("%s: no place for its gate contact; leave 0.8 um beside it" % name)

    # Run a gate's poly band on to the band of its left neighbour, which carries the same net
    def join_poly(self, name, way):
        device, x, y0, swap, index = self.placed[name]
        other, x_other, y_other = self.placed[GATE_POLY[name]][:3]
        if other.gate != device.gate or (way, y0 + device.height) != (self.gate_way(other.name),
                                                                      y_other + other.height):
            fail("%s: its gate cannot join that of %s" % (name, other.name))
        names = [o[1] for o in self.rows[index]]
        joins = (self.joins.get(name), self.joins.get(other.name))
        if names.index(name) - names.index(other.name) != 1 or "up" in joins:
            fail("%s: its gate band cannot reach that of %s" % (name, other.name))
        edge = y0 + device.height
        band = (edge + 0.11, edge + 0.41)
        self.block.box("GatPoly", x_other + other.polys[-1][1] - 0.15, band[0], x + device.polys[-1][1], band[1])
        for left, right in device.polys:
            self.block.box("GatPoly", x + left, edge, x + right, band[1])
        self.gate_ways[name] = (device.gate, "poly", None, None)

    # Contact every gate on the side of its track
    def contact_gates(self):
        long_gates = {}
        order = sorted(self.placed, key=lambda n: self.devices[n].long + (n in GATE_AT.values()) + 2 * (n in GATE_AT))
        for name in order:
            device, x, y0, swap, index = self.placed[name]
            gate = device.gate
            way = self.gate_way(name)
            if name in GATE_POLY:
                self.join_poly(name, way)
                continue
            if way is None or way.startswith("rail"):
                fail("%s: gate net %s has no track" % (name, gate))
            side = way.split()[-1]
            sign = -1 if side == "down" else 1
            edge = y0 if side == "down" else y0 + device.height
            polys = [(x + left, x + right) for left, right in device.polys]
            blocked = [(s.x, 0.46 if s.exit.startswith("far") else 0.42) for s in self.strips[name]
                       if s.exit and side in s.exit and s.net != gate]
            level = 2 if self.joins.get(name) == side else 1
            # Contact a diode's gate on its own drain strip, which then carries both
            diode = [s for s in self.strips[name] if s.net == gate and s.exit == way and way in ("up", "down")]
            if device.long:
                xc = long_gates[GATE_AT[name]] if name in GATE_AT else self.long_gate(name, polys, swap, index, way)
                long_gates[name] = xc
            else:
                xc = self.short_gate(name, polys, x, index, way, blocked, diode)

            # Draw the contact on a poly band that joins every finger
            yc = edge + sign * (0.26 if level == 1 else 0.62)
            band = (edge + sign * (0.11 if level == 1 else 0.47), edge + sign * (0.41 if level == 1 else 0.77))
            self.block.box("GatPoly", min(polys[0][0], xc - 0.15), band[0], max(polys[-1][1], xc + 0.15), band[1])
            for left_x, right_x in polys:
                self.block.box("GatPoly", left_x, edge, right_x, band[1])
            self.block.square("Cont", xc, yc, 0.16)
            self.block.box("Metal1", xc - 0.13, yc - 0.08, xc + 0.13, yc + 0.08, gate)
            self.gate_pins[name] = (xc, yc)
            self.gate_ways[name] = (gate, way, yc, len(self.pins))
            if diode and abs(xc - diode[0].x) < 1e-6:
                self.block.box("Metal1", xc - 0.08, edge, xc + 0.08, yc, gate)
            elif way.startswith("far"):
                self.block.box("Metal1", xc - 0.13, yc, xc + 0.13, yc + sign * 0.04, gate)
                self.pins.append((gate, xc, yc + sign * 0.04, side, index, "far"))
            else:
                target = "stack" if gate in self.plate_net else "track"
                self.pins.append((gate, xc, yc + sign * 0.08, way, index, target))

        # Join the plate-net gate contacts of neighbours and stack only one of them
        dropped = set()
        for index, order in self.rows.items():
            for (kind_a, a, _), (kind_b, b, _) in zip(order, order[1:]):
                if kind_a == kind_b == "device" and self.gate_ways[a][:3] == self.gate_ways[b][:3] \
                        and self.gate_ways[a][0] in self.plate_net:
                    gate, way, yc = self.gate_ways[a][:3]
                    self.block.box("Metal1", self.gate_pins[a][0], yc - 0.08, self.gate_pins[b][0], yc + 0.08, gate)
                    dropped.add(self.gate_ways[b][3])
        self.pins = [p for k, p in enumerate(self.pins) if k not in dropped]

        # Collect the strip pins
        for name, device_strips in self.strips.items():
            index = self.placed[name][4]
            for s in device_strips:
                if s.exit == "stack":
                    y = (s.y0 + s.y1) / 2
                    if s.bridge is not None and abs(y - s.bridge) < 0.4:
                        y = s.bridge + 0.4 if s.bridge + 0.5 < s.y1 else s.bridge
                    self.stacks.append((s.net, s.x, snap(y)))
                elif s.exit:
                    way = s.exit.split()[-1]
                    y = s.y1 if way == "up" else s.y0
                    if s.exit.startswith("far"):
                        y += -0.15 if way == "up" else 0.15
                    target = "rail" if s.exit.startswith("rail") else "far" if s.exit.startswith("far") else "track"
                    self.pins.append((s.net, s.x, y, way, index, target))
        for net, x, y0, index in self.taps:
            if net == "VSS":
                self.pins.append((net, x + 0.5, y0 + 0.5, "down", index, "rail"))

    # Run every pin to its track: Metal1 to the next channel or a supply, Metal3 beyond the next row
    def run_stubs(self):
        for net, x, y, way, index, target in self.pins:
            if target == "stack":
                y_end = y + (0.3 if way == "up" else -0.3)
                self.block.box("Metal1", x - 0.13, y, x + 0.13, y_end, net)
                self.stacks.append((net, x, y_end))
                continue
            if target == "rail":
                on_way = [(i, t) for i, t in self.track_level.get(net, [])
                          if (i > index if way == "up" else i <= index)]
                if not on_way:
                    self.stubs.append([net, x, y, 0.0 if way == "down" else self.top_rail, "Metal1", way])
                    continue
                channel, y_track = min(on_way, key=lambda c: abs(c[1] - y))
                layer = "Metal1"
            elif target == "far":
                beyond = [(i, t) for i, t in self.track_level[net] if (i > index + 1 if way == "up" else i < index)]
                channel, y_track = min(beyond, key=lambda c: abs(c[1] - y))
                layer = "far"
            else:
                channel = index if way == "down" else index + 1
                y_track = self.track_y(net, channel)
                layer = "Metal1"
            self.spans.setdefault((net, channel), []).append(x)
            self.stubs.append([net, x, y, y_track, layer, way])

    # Tie the strip's well along its VDDH track, clear of every stub and bridge there
    def tie_strip(self):
        device, x0, y0, swap, index = self.placed[entry_name([e for e in STRIP if isinstance(e, str)][0])]
        members = [p for p in self.placed.values() if p[4] == index]
        self.strip_box = (min(p[1] for p in members), max(p[1] + p[0].width for p in members))
        crossing = [p[1] for p in self.pins if p[3] == "down" and (p[5] == "rail" or p[4] == index)]
        y_vddh = self.track_y("VDDH", 0)
        near = [b for layer, b, net in self.block.metal if layer == "Metal1" and net
                and b.bottom < y_vddh + 0.65 and b.top > y_vddh - 0.65]
        places = [snap(x0 + 0.6 + k * 0.1) for k in range(int((self.strip_box[1] - x0 - 1.6) / 0.1) + 1)]
        places = [x for x in places if not any(-0.6 < c - x < 1.6 for c in crossing) and
                  not any(b.left < x + 1.1 and b.right > x - 0.1 for b in near)]
        ties = []
        for x in places:
            if not ties or x >= ties[-1] + TIE_STEP:
                ties.append(x)

        # Add a tie near the right end, where the strip's short devices stand
        if places and places[-1] - ties[-1] > TIE_STEP / 2:
            ties.append(places[-1])
        for x in ties:
            self.block.pcell("ntap1", x, y_vddh - 0.5, w="1u", l="1u")
            self.block.box("Metal1", x + 0.08, y_vddh - 0.47, x + 0.92, y_vddh + 0.47, "VDDH")
            self.block.square("Via1", x + 0.5, y_vddh, 0.19)
            self.spans.setdefault(("VDDH", 0), []).append(x + 0.5)
        source = [s for s in self.strips[device.name] if s.net == "VDDH"][0]
        self.block.box("Metal1", source.x - 0.08, y_vddh, source.x + 0.08, source.y0, "VDDH")
        self.block.box("Metal1", source.x - 0.13, y_vddh - 0.145, source.x + 0.13, y_vddh + 0.145, "VDDH")
        self.block.square("Via1", source.x, y_vddh, 0.19)
        self.spans[("VDDH", 0)].append(source.x)

    # Join the channels of one net with Metal3 risers, and supply tracks to their rails
    # Risers with no choice go first. A riser where both tracks run takes the first place clear of other Metal3;
    # otherwise it stands at the end of the middle channel's track, so that only the other track grows.
    def rise(self):
        middle = [i for i in range(1, len(ROWS)) if ROWS[i - 1][0] == "nmos" and ROWS[i][0] == "pmos"]
        far_x = [s[1] for s in self.stubs if s[4] == "far"]

        def clear(places):
            return [p for p in places if all(abs(p - f) > 0.75 for f in far_x) and
                    all(abs(p - r[1]) > 0.6 for r in self.risers)]

        def overlapping(net):
            channels = sorted(i for i, _ in self.track_level[net] if (net, i) in self.spans)
            pairs = [(self.spans[(net, a)], self.spans[(net, b)]) for a, b in zip(channels, channels[1:])]
            return all(max(min(a), min(b)) <= min(max(a), max(b)) for a, b in pairs)

        for net, entries in sorted(self.track_level.items(), key=lambda item: overlapping(item[0])):
            levels = dict(entries)
            channels = sorted(i for i in levels if (net, i) in self.spans)
            for lower, upper in zip(channels, channels[1:]):
                a, b = self.spans[(net, lower)], self.spans[(net, upper)]
                low, high = max(min(a), min(b)), min(max(a), max(b))
                if low <= high:
                    hull = (min(a + b), max(a + b))
                    places = [snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)]
                    places += [snap(low - k * 0.05) for k in range(1, 400) if low - k * 0.05 >= hull[0]]
                    places += [snap(high + k * 0.05) for k in range(1, 400) if high + k * 0.05 <= hull[1]]
                    x = (clear(places) or [low])[0]
                else:
                    if middle and upper == middle[0]:
                        x = min(b) if max(a) < min(b) else max(b)
                    else:
                        x = max(a) if max(a) < min(b) else min(a)
                    nearby = sorted((snap(x + k * 0.05) for k in range(-20, 21)), key=lambda p: abs(p - x))
                    x = (clear(nearby) or [x])[0]
                self.spans[(net, lower)].append(x)
                self.spans[(net, upper)].append(x)
                self.risers.append((net, x, levels[lower], levels[upper]))
            if net in ("VSS", "VDDH") and channels:
                channel = channels[0] if net == "VSS" else channels[-1]
                x = min(self.spans[(net, channel)]) - 0.6
                while any(abs(x - f) < 0.75 for f in far_x) or any(abs(x - r[1]) < 0.6 for r in self.risers):
                    x = snap(x - 0.05)
                self.spans[(net, channel)].append(x)
                y_rail = RAIL_W / 2 if net == "VSS" else self.top_rail + RAIL_W / 2
                self.risers.append((net, x, levels[channel], y_rail))

    # Draw the stubs, lifting onto Metal3 any that comes down too close to another
    def draw_stubs(self):
        for a in self.stubs:
            if a[5] == "down" and a[4] == "Metal1" and any(
                    columns_clash(a, b) for b in self.stubs if b is not a and b[4] == "Metal1"):
                a[4] = "Metal3"
        self.columns = [[net, x, y_a, y_b, "Metal3", None] for net, x, y_a, y_b in self.risers]
        for a in self.stubs:
            others = [b for b in self.stubs + self.columns if b is not a and b[4] in ("Metal3", "far")
                      and columns_clash(a, b)]
            if a[4] in ("Metal3", "far") and others:
                fail("%s meets %s at x %.2f on both Metal1 and Metal3" % (a[0], others[0][0], a[1]))

        # Land two stubs of a net side by side on one via
        lifted, vias = 0, []
        for net, x, y, y_end, layer, way in sorted(self.stubs, key=lambda s: s[1]):
            on_rail = y_end in (0.0, self.top_rail)
            if layer == "Metal1":
                self.block.box("Metal1", x - STUB_W / 2, y, x + STUB_W / 2, y_end, net)
                if on_rail:
                    continue
                self.block.box("Metal1", x - 0.13, y_end - 0.175, x + 0.13, y_end + 0.175, net)
                twin = [u for n, u, v in vias if n == net and abs(v - y_end) < 1e-6 and abs(u - x) < 0.45]
                if twin:
                    self.block.box("Metal1", twin[0], y_end - 0.175, x, y_end + 0.175, net)
                else:
                    self.block.square("Via1", x, y_end, 0.19)
                    vias.append((net, x, y_end))
                continue
            lifted += 1
            if layer == "far":
                # Start a far stub on pads that stretch along the row, clear of the next channel's tracks
                reach = 0.3 if y_end > y else -0.3
                self.block.box("Metal1", x - 0.145, y - 0.105 * (1 if reach > 0 else -1), x + 0.145, y + reach, net)
                self.block.square("Via1", x, y, 0.19)
                self.block.box("Metal2", x - 0.36, y - 0.1, x + 0.36, y + 0.1, net)
                self.block.square("Via2", x, y, 0.19)
                self.block.box("Metal3", x - 0.36, y - 0.1, x + 0.36, y + 0.1, net)
                self.block.box("Metal3", x - 0.1, y, x + 0.1, y_end, net)
                self.block.via(x, y_end, 2, 3, net)
            else:
                self.block.via(x, y, 1, 3, net)
                self.block.box("Metal3", x - 0.1, y, x + 0.1, y_end, net)
                self.block.via(x, y_end + (RAIL_W / 2 if on_rail else 0.0), 1 if on_rail else 2, 3, net)
        print("gl_lane: %d stubs, %d of them on Metal3" % (len(self.stubs), lifted))

    # Land each capacitor's top plate on its gate's track, with the plate toward that gate's row
    # The landing moves along the track until it is clear of Metal3 columns and the plate clear of other plates.
    def land_caps(self):
        self.plates, landings = [], []
        for name, over in CAPS.items():
            spec = self.caps[name]
            size = microns(spec["params"]["w"])
            top_net = spec["nets"][0]
            xc, yc = self.gate_pins[over]
            index = self.placed[over][4]
            beside = [(i, y) for i, y in self.track_level.get(top_net, []) if i in (index, index + 1)]
            if not beside:
                fail("%s: no track for %s beside %s" % (name, top_net, over))
            channel, y_land = beside[0]
            below = channel == index
            y_mim = y_land + LAND if below else y_land - LAND - size
            passing = [c[1] for c in self.stubs + self.columns if c[4] in ("Metal3", "far") and
                       min(c[2], c[3]) - 0.3 < y_land < max(c[2], c[3]) + 0.3]
            for k in range(240):
                x_try = snap(xc + (k // 2) * 0.05 * (1 if k % 2 else -1))
                plate = pya.DBox(x_try - size / 2 - 0.6, y_mim - 0.6, x_try + size / 2 + 0.6, y_mim + size + 0.6)
                if all(abs(x_try - p) > 0.62 for p in passing) and not any(
                        plate.left < p.right - 1e-6 and p.left < plate.right - 1e-6 and
                        plate.bottom < p.top - 1e-6 and p.bottom < plate.top - 1e-6 for _, p in self.plates):
                    xc = x_try
                    break
            else:
                fail("%s: no place to land on %s" % (name, top_net))

            # Draw the capacitor and run its top plate out on TopMetal1 to a stack down to the track
            x_mim = xc - size / 2
            self.block.pcell("cmim", x_mim, y_mim, w=spec["params"]["w"], l=spec["params"]["l"])
            self.block.metal.append(("TopMetal1", pya.DBox(x_mim + 0.24, y_mim + 0.24, x_mim + size - 0.24,
                                                           y_mim + size - 0.24), top_net))
            inner = y_mim + 1.0 if below else y_mim + size - 1.0
            self.block.box("TopMetal1", xc - 0.82, y_land + (-0.63 if below else 0.63), xc + 0.82, inner, top_net)
            self.block.square("TopVia1", xc, y_land, 0.42)
            self.block.square("Metal5", xc, y_land, 0.62, top_net)
            self.block.via(xc, y_land, 2, 5, top_net)
            self.spans.setdefault((top_net, channel), []).append(xc)
            self.plates.append((spec["nets"][1], pya.DBox(x_mim - 0.6, y_mim - 0.6, x_mim + size + 0.6,
                                                          y_mim + size + 0.6)))
            landings.append(xc)
        print("gl_lane: %d capacitors landed" % len(self.plates))

        # Join plates of one net side by side, or else with a trunk clear of the landings
        for net, plate in self.plates:
            self.block.box("Metal5", plate.left, plate.bottom, plate.right, plate.top, net)
        for (net, a), (net_b, b) in zip(self.plates, self.plates[1:]):
            if net_b != net:
                continue
            low, high = max(a.bottom, b.bottom) + 0.3, min(a.top, b.top) - 0.3
            if high - low > 0.4:
                a, b = sorted((a, b), key=lambda p: p.left)
                if b.left > a.right:
                    self.block.box("Metal5", a.right - 0.1, low - 0.3, b.left + 0.1, high + 0.3, net)
                continue
            a, b = sorted((a, b), key=lambda p: p.bottom)
            low, high = max(a.left, b.left) + 0.3, min(a.right, b.right) - 0.3
            if high < low:
                fail("capacitor plates neither touch nor overlap in x, so no trunk joins them")
            candidates = [low + k * 0.05 for k in range(int((high - low) / 0.05) + 1)]
            x = max(candidates, key=lambda c: min(abs(c - lx) for lx in landings))
            if min(abs(x - lx) for lx in landings) < 0.75:
                fail("no room for the trunk between the capacitor plates")
            self.block.box("Metal5", x - 0.2, a.top - 0.1, x + 0.2, b.bottom + 0.1, net)

        # Stack every plate pin up to Metal5, joining one beside the plates to its nearest plate
        for net, x, y in self.stacks:
            self.block.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.215, net)
            self.block.square("Via1", x, y, 0.19)
            self.block.via(x, y, 2, 5, net)
            mine = [p for n, p in self.plates if n == net]
            if any(p.left + 0.2 <= x <= p.right - 0.2 and p.bottom + 0.2 <= y <= p.top - 0.2 for p in mine):
                continue
            plate = min(mine, key=lambda p: max(p.left - x, x - p.right, 0) + max(p.bottom - y, y - p.top, 0))
            x_join = min(max(x, plate.left + 0.3), plate.right - 0.3)
            y_join = min(max(y, plate.bottom + 0.3), plate.top - 0.3)
            self.block.box("Metal5", x - 0.2, y, x + 0.2, y_join, net)
            self.block.box("Metal5", x, y_join - 0.2, x_join, y_join + 0.2, net)

    # Draw the risers and the tracks
    def draw_tracks(self):
        for net, x, y_a, y_b in self.risers:
            self.block.box("Metal3", x - 0.1, min(y_a, y_b), x + 0.1, max(y_a, y_b), net)
            for y in (y_a, y_b):
                on_rail = y in (RAIL_W / 2, self.top_rail + RAIL_W / 2)
                self.block.via(x, y, 1 if on_rail else 2, 3, net)
        for (net, channel), xs in self.spans.items():
            y = self.track_y(net, channel)
            low, high = min(xs) - 0.145, max(xs) + 0.145
            middle = snap((low + high) / 2)
            if high - low < 0.4:
                self.block.square("Metal2", middle, y, 0.39, net)
            else:
                if high - low < 0.72:
                    low, high = middle - 0.36, middle + 0.36
                self.block.box("Metal2", low, y - TRACK_W / 2, high, y + TRACK_W / 2, net)
            self.spans[(net, channel)] = (low, high, y)

    # Draw the rails with ties under the top one, the wells and the PMOS implant
    def draw_rails(self):
        box = self.block.top.dbbox()
        self.x_left, x_right = min(box.left, 0.0), box.right + EDGE
        self.block.box("Metal1", self.x_left, 0.0, x_right, RAIL_W, "VSS")
        self.block.box("Metal1", self.x_left, self.top_rail, x_right, self.top_rail + RAIL_W, "VDDH")
        x = self.x_left + 1.0
        while x + 1.0 < x_right:
            self.block.pcell("ntap1", x, self.top_rail + RAIL_W / 2 - 0.5, w="1u", l="1u")
            x += TIE_STEP

        # Draw one well over the PMOS row and the lines, one under the strip, and an island round each PMOS of the
        # NMOS row; an island on VDDH reaches down into the strip's well, which ties it
        upper = [i for i, (kind, _) in enumerate(ROWS) if kind in ("pmos", "line")]
        y_well = min(self.row_y[i][0] for i in upper) - 0.31
        self.block.box("NWell", self.x_left, y_well, x_right, self.top_rail + RAIL_W / 2 + 0.74)
        y_vddh = self.track_y("VDDH", 0)
        self.block.box("NWell", self.strip_box[0] - 0.31, y_vddh - 0.74, self.strip_box[1] + 0.31,
                       self.row_y[0][1] + 0.31)
        for device, x, y0, swap, index in self.placed.values():
            if device.kind == "pmos" and ROWS[index][0] == "nmos":
                ties = [t for t in self.taps if t[0] != "VSS" and t[3] == index and abs(t[1] - x) < device.width + 2.0]
                right = max([x + device.width + 0.31] + [t[1] + 1.24 for t in ties])
                bottom = y0 - 0.31
                if device.spec["nets"][3] == "VDDH":
                    if not self.strip_box[0] + 0.31 < x < x + device.width < self.strip_box[1] - 0.31:
                        fail("%s has no strip below it to tie its well" % device.name)
                    bottom = self.row_y[0][1]
                self.block.box("NWell", x - 0.31, bottom, right, max(y0 + device.height + 0.31, y0 + 1.24))

        # Cover each row of PMOS with one implant, so that neighbours leave no narrow gap
        for index, (kind, row) in enumerate(ROWS):
            members = [p for p in self.placed.values() if p[4] == index and p[0].kind == "pmos"]
            if kind == "nmos" or not members:
                continue
            self.block.box("pSD", min(p[1] for p in members) - 0.18, min(p[2] for p in members) - 0.3,
                           max(p[1] + p[0].width for p in members) + 0.18,
                           max(p[2] + p[0].height for p in members) + 0.3)

    # Label every port in the subcircuit's order: supplies on their rails, the input on its plate,
    # others at the left end of their first track or on their tie
    def label_ports(self):
        for net in PORTS:
            tracks = sorted(v for (n, _), v in self.spans.items() if n == net)
            if net == "VSS":
                self.block.label("Metal1.label", net, self.x_left + 0.5, RAIL_W / 2)
            elif net == "VDDH":
                self.block.label("Metal1.label", net, self.x_left + 0.5, self.top_rail + RAIL_W / 2)
            elif net in self.plate_net:
                plate = [p for n, p in self.plates if n == net][0]
                self.block.label("Metal5.label", net, plate.center().x, plate.center().y)
            elif tracks:
                low, high, y = tracks[0]
                self.block.label("Metal2.label", net, low + 0.1, y)
            else:
                ties = [t for t in self.taps if t[0] == net]
                if not ties:
                    fail("port %s has nowhere to be labelled" % net)
                self.block.label("Metal1.label", net, ties[0][1] + 0.5, ties[0][2] + 0.5)

    # Check that no two nets come too close on one metal
    def check(self):
        clashes = 0
        for layer, spacing in SPACING.items():
            shapes = sorted(((b, n) for name, b, n in self.block.metal if name == layer and n), key=lambda s: s[0].left)
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if b.left > a.right + spacing:
                        break
                    if net_a == net_b:
                        continue
                    dx = max(b.left - a.right, a.left - b.right, 0.0)
                    dy = max(b.bottom - a.top, a.bottom - b.top, 0.0)
                    if dx * dx + dy * dy < spacing * spacing - 1e-6:
                        print("clash on %s: %s %s and %s %s" % (layer, net_a, a, net_b, b))
                        clashes += 1
        # Print the tracks with GL_LANE_SPANS=1 in the environment
        if os.environ.get("GL_LANE_SPANS"):
            for (net, channel), (low, high, y) in sorted(self.spans.items(), key=lambda s: (s[0][1], s[1][2])):
                print("  channel %d %-6s %5.1f to %5.1f at %.2f" % (channel, net, low, high, y))
        if clashes:
            fail("%d clashes" % clashes)


def main():
    lane = Lane()

    # Place the devices
    lane.stack_up()
    lane.place()

    # Wire the strips and gates to their tracks
    lane.bridge()
    lane.route_strips()
    lane.contact_gates()
    lane.run_stubs()
    lane.tie_strip()
    lane.rise()
    lane.draw_stubs()

    # Land the capacitors and draw the rest
    lane.land_caps()
    lane.draw_tracks()
    lane.draw_rails()
    lane.label_ports()
    lane.check()

    # Write the GDS
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    lane.block.layout.write(OUTPUT)
    box = lane.block.top.dbbox()
    print("gl_lane: wrote %s, %.1f by %.1f um, %d tracks, %d risers, %d stacks" % (
        os.path.relpath(OUTPUT, ROOT), box.width(), box.height(), len(lane.spans), len(lane.risers),
        len(lane.stacks)))


main()
