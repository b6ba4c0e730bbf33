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
PORTS = ["IN", "EN", "VALID", "BOOST", "OUT", "VDDL", "VDDH", "VSS", "PBL", "VX", "VGP", "VCASP"]

# Rows from the bottom up
# Sizes and nets come from the schematic; these tables only place the devices, left to right. A name ending in "<"
# has its drain on the left. ("tap", NET) is a tie and ("gap", UM) a space. ("at", DEVICE, EDGE, OWN, UM) puts the
# next device's OWN edge UM beyond EDGE of a device placed before; the two device rows are placed first.
STRIP = [("at", "XMda", "right", "right", 0.0), "XMsa"]
NMOS = [
    ("tap", "VSS"), "XMe4", "XMe3", "XMe1", ("gap", 0.4), ("tap", "VSS"), ("gap", 9.5), "XMo5", ("gap", 0.55), "XMo2",
    "XMo1", ("gap", 1.26), "XMi1", "XMnd", "XMnf<", "XMn1", "XMga<", "XMda", "XMib", ("gap", 1.3), "XMip<", ("tap", "VDDL"),
    ("gap", 0.2), "XMs2<", "XMs1<", ("tap", "VSS"),
]
PMOS = [
    "XMe6=XMe4", "XMe5=XMe3", "XMe2=XMe1", "XMs4", ("at", "XMo5", "left", "right", -0.45), "XMs3", "XMo6=XMo5",
    "XMo4=XMo2", "XMo3=XMo1", "XMcl", "XMi2=XMi1", "XMkh", "XMs5<", "XMpc", "XMp1<", "XMgd", "XMfp",
]
LINE1 = [("at", "XMgd", "right", "right", 0.0), "XMsp"]
LINE2 = [("at", "XMkh", "left", "right", 0.3), "XMkl", ("at", "XMs5", "right", "left", -0.3), "XMpl<"]
ROWS = [("strip", STRIP), ("nmos", NMOS), ("pmos", PMOS), ("line", LINE1), ("line", LINE2)]
FINGERS = {"XMnf": 2, "XMpc": 2, "XMo6": 2}
# Devices whose pins take the channel on this side when both have their net
PREFER = {"XMnd": "down"}
# Long devices whose gate contact sits under or over that of another device
GATE_AT = {"XMsa": "XMsp"}
# Each capacitor lies over the device whose gate it drives and lands on that gate's track
CAPS = {"XCa": "XMn1", "XCp": "XMp1"}

# Channel tracks below each row, from the lower row up; nets on one level must not overlap
# The first channel lies between the VSS rail and the strip. N1 has the level next to the PMOS row with an empty
# level below it over its span, and the levels beside GA and GP stay empty.
CHANNELS = [
    ["VDDH"],
    ["offn", "EN", "enb", "GA PBL inb"],
    ["N2 OUT VX VGP BOOST VALID enb", "outb", "N1"],
    ["GP PBL kl pl VCASP"],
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
# Landing to the capacitor edge: the island, its gap to the plate and the plate's margin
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
        self.params = {"w": spec["params"]["w"], "l": spec["params"]["l"], "ng": str(fingers)}
        self.cell = block.layout.create_cell(self.kind, "SG13_dev", self.params)
        if self.cell is None:
            fail("PCell %s not found; set KLAYOUT_PATH to the kit's klayout folder" % self.kind)
        layout = block.layout
        self.active = self.cell.dbbox_per_layer(layout.layer(1, 0))
        polys = sorted({(b.left, b.right) for b in (s.dbbox() for s in self.cell.shapes(layout.layer(5, 0)).each())})
        strips = sorted({(b.left, b.bottom, b.right, b.top)
                         for b in (s.dbbox() for s in self.cell.shapes(layout.layer(8, 0)).each())})
        if len(polys) != fingers or len(strips) != fingers + 1:
            fail("%s: PCell drew %d gates and %d strips for %d fingers" % (name, len(polys), len(strips), fingers))
        self.polys, self.strip_boxes = polys, strips
        self.width = self.active.width()
        self.height = self.active.height()


class Strip:
    def __init__(self, device, net, x, y0, y1):
        self.device, self.net, self.x, self.y0, self.y1 = device, net, x, y0, y1
        self.exit = None
        self.partner = None
        self.bridge = None


def main():
    schematic = read_schematic()
    block = Block()
    print("gl_lane: %d devices read from %s" % (len(schematic), os.path.relpath(SCHEMATIC, ROOT)))
    caps = {name: spec for name, spec in schematic.items() if spec["model"] == "cap_cmim"}
    wires = {name for name, spec in schematic.items() if spec["model"] == "cparasitic"}
    in_rows = [entry.split("=")[0].rstrip("<") for _, row in ROWS for entry in row if isinstance(entry, str)]
    left_out = sorted(set(schematic) - set(in_rows) - set(caps) - wires)
    if left_out:
        fail("%s not placed" % ", ".join(left_out))
    unknown = sorted((set(in_rows) | set(CAPS)) - set(schematic))
    if unknown:
        fail("%s not in the schematic" % ", ".join(unknown))

    # Measure every device
    devices = {}
    for name in in_rows:
        spec = schematic[name]
        fingers = FINGERS.get(name, int(spec["params"].get("ng", "1")))
        devices[name] = Device(block, name, spec, fingers)

    # Give each channel and row its height, from the bottom up
    levels = []
    y = RAIL_W
    row_y = []
    for index, (kind, row) in enumerate(ROWS):
        channel = CHANNELS[index]
        first = y + (0.7 if index == 0 else CLEAR)
        levels.append([first + k * PITCH for k in range(len(channel))])
        y = first + (len(channel) - 1) * PITCH + (0.9 if index == 0 else CLEAR)
        height = max(devices[e.split("=")[0].rstrip("<")].height for e in row if isinstance(e, str))
        row_y.append((y, y + height))
        y += height
    top_rail = y + 1.6
    track_level = {}
    for index, channel in enumerate(CHANNELS):
        for k, names in enumerate(channel):
            for net in names.split():
                track_level.setdefault(net, []).append((index, levels[index][k]))

    # Place the rows, the device rows first
    placed = {}
    taps = []
    rows = {}
    for index in sorted(range(len(ROWS)), key=lambda i: ROWS[i][0] not in ("nmos", "pmos")):
        kind, row = ROWS[index]
        bottom, top = row_y[index]
        x = 0.0
        anchor = None
        order = []
        for entry in row:
            if isinstance(entry, tuple) and entry[0] == "gap":
                x += entry[1]
            elif isinstance(entry, tuple) and entry[0] == "at":
                other = placed[entry[1]]
                edge = other[1] + (other[0].width if entry[2] == "right" else 0.0)
                anchor = (edge + entry[4], entry[3])
            elif isinstance(entry, tuple) and entry[0] == "tap":
                taps.append((entry[1], x, bottom, index))
                order.append(("tap", entry[1], x))
                x += 1.0 + GAP
            else:
                entry, _, partner = entry.partition("=")
                name = entry.rstrip("<")
                device = devices[name]
                if anchor:
                    x = anchor[0] - (device.width if anchor[1] == "right" else 0.0)
                    anchor = None
                if partner:
                    if placed[partner][1] < x - 1e-6:
                        fail("%s cannot stand over %s, which lies %.2f um to its left" % (
                            name, partner, x - placed[partner][1]))
                    x = placed[partner][1]
                y0 = top - device.height if kind == "pmos" else bottom
                placed[name] = (device, x, y0, entry.endswith("<"), index)
                order.append(("device", name, x))
                x += device.width + GAP
        rows[index] = sorted(order, key=lambda o: o[2])

    # Shift everything so that the cell starts at the left edge
    left = min([p[1] for p in placed.values()] + [t[1] for t in taps]) - EDGE
    for name, (device, x, y0, swap, index) in list(placed.items()):
        placed[name] = (device, x - left, y0, swap, index)
    taps = [(net, x - left, y0, index) for net, x, y0, index in taps]
    rows = {index: [(kind, name, x - left) for kind, name, x in order] for index, order in rows.items()}

    # Instantiate the PCells and name their strips
    strips = {}
    for name, (device, x, y0, swap, index) in placed.items():
        block.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(x, y0)))
        drain, gate, source = device.spec["nets"][:3]
        ends = (drain, source) if swap else (source, drain)
        strips[name] = []
        for k, (sl, sb, sr, st) in enumerate(device.strip_boxes):
            strip = Strip(name, ends[k % 2], x + (sl + sr) / 2, y0 + sb, y0 + st)
            strips[name].append(strip)
            block.metal.append(("Metal1", pya.DBox(x + sl, y0 + sb, x + sr, y0 + st), strip.net))
    for net, x, y0, index in taps:
        kind = "ptap1" if net == "VSS" else "ntap1"
        block.pcell(kind, x, y0, w="1u", l="1u")
        block.metal.append(("Metal1", pya.DBox(x + 0.08, y0 + 0.03, x + 0.92, y0 + 0.97), net))
    print("gl_lane: %d devices and %d ties placed in %d rows" % (len(placed), len(taps), len(ROWS)))

    def direction(index, net, name=None):
        kind = ROWS[index][0]
        channels = [i for i, _ in track_level.get(net, [])]
        below = index in channels
        above = index + 1 in channels
        ways = ["up", "down"] if kind in ("nmos", "strip") else ["down", "up"]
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
        # Reach a track beyond the next row on Metal3
        far = sorted((abs(i - index), i) for i in channels if i > index + 1 or i < index)
        if far:
            return "far up" if far[0][1] > index else "far down"
        return None

    plate_net = {spec["nets"][1] for spec in caps.values()}

    def gate_side(name):
        device, index = placed[name][0], placed[name][4]
        gate = device.spec["nets"][1]
        if gate in plate_net:
            return "up" if ROWS[index][0] == "nmos" else "down"
        way = direction(index, gate, name)
        return way.split()[-1] if way else None

    # Bridge facing strips of neighbours that share a net
    for index, order in rows.items():
        for (kind_a, a, xa), (kind_b, b, xb) in zip(order, order[1:]):
            if kind_a == "tap" and kind_b == "tap":
                continue
            if kind_b == "tap":
                strip = strips[a][-1]
                if strip.net == b:
                    y = (strip.y0 + strip.y1) / 2
                    block.box("Metal1", strip.x, y - 0.13, xb + 0.5, y + 0.13, b)
                    strip.partner = "tap"
                continue
            if kind_a == "tap":
                strip = strips[b][0]
                if strip.net == a:
                    y = (strip.y0 + strip.y1) / 2
                    block.box("Metal1", xa + 0.5, y - 0.13, strip.x, y + 0.13, a)
                    strip.partner = "tap"
                continue
            left_strip, right_strip = strips[a][-1], strips[b][0]
            if left_strip.net != right_strip.net:
                continue
            low, high = max(left_strip.y0, right_strip.y0), min(left_strip.y1, right_strip.y1)
            if high - low < 0.16:
                fail("%s and %s share %s but their strips do not face" % (a, b, left_strip.net))
            y = (low + high) / 2
            # Bridge short strips beyond the row, on the side away from both gate contacts
            if high - low < 0.5 and gate_side(a) == gate_side(b) == "up":
                y = min(left_strip.y0, right_strip.y0) - 0.26
                for s in (left_strip, right_strip):
                    block.box("Metal1", s.x - 0.08, y - 0.08, s.x + 0.08, s.y0 + 0.1, s.net)
            block.box("Metal1", left_strip.x - 0.08, y - 0.08, right_strip.x + 0.08, y + 0.08, left_strip.net)
            left_strip.partner, right_strip.partner = right_strip, left_strip
            left_strip.bridge = right_strip.bridge = y

    # Group strips joined by bridges or by their device, and decide where each group leaves
    # A group leaves once for a signal, at every strip for a supply, and by a stack onto the plate for the
    # capacitors' bottom net.
    parent = {}

    def find(strip):
        while parent.get(id(strip), strip) is not strip:
            strip = parent[id(strip)]
        return strip

    every = [s for device_strips in strips.values() for s in device_strips]
    for s in every:
        parent[id(s)] = s
    for s in every:
        if s.partner not in (None, "tap"):
            parent[id(find(s))] = find(s.partner)
        for other in strips[s.device]:
            if other.net == s.net and find(other) is not find(s):
                parent[id(find(other))] = find(s)
    groups = {}
    for s in every:
        groups.setdefault(id(find(s)), []).append(s)

    for members in groups.values():
        members.sort(key=lambda s: s.x)
        for strip in members:
            way = direction(placed[strip.device][4], strip.net, strip.device)
            if strip.net in plate_net:
                tallest = max(members, key=lambda s: s.y1 - s.y0)
                strip.exit = "stack" if strip is tallest else None
            elif way and way.startswith("rail"):
                strip.exit = way
            elif way:
                diodes = [s for s in members if placed[s.device][0].spec["nets"][1] == s.net]
                chosen = diodes[0] if diodes else members[len(members) // 2]
                strip.exit = way if strip is chosen else None

    # Join same-net strips of one device across the side where nothing else leaves
    joins = {}
    for name, device_strips in strips.items():
        device, x, y0, swap, index = placed[name]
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
                block.box("Metal1", s.x - 0.08, edge, s.x + 0.08, edge + sign * 0.34, net)
            block.box("Metal1", same[0].x - 0.08, edge + sign * 0.18, same[-1].x + 0.08, edge + sign * 0.34, net)
            joins[name] = side

    # Check that every net left without a track is wholly joined within its row
    gate_nets = [placed[n][0].spec["nets"][1] for n in placed]
    for members in groups.values():
        if any(s.exit for s in members) or any(s.partner == "tap" for s in members):
            continue
        net = members[0].net
        others = [g for g in groups.values() if g[0].net == net and g is not members]
        if len(members) < 2 or others or net in gate_nets:
            fail("%s: net %s has no track, rail or neighbour" % (members[0].device, net))

    # Contact each gate on the side of its track, over the middle or over a strip that leaves the other way
    pins = []
    stacks = []
    gate_pins = {}
    gate_ways = {}
    long_gates = {}
    def is_long(n):
        return max(r - l for l, r in placed[n][0].polys) > 2.0

    for name in sorted(placed, key=lambda n: is_long(n) + (n in GATE_AT.values()) + 2 * (n in GATE_AT)):
        device, x, y0, swap, index = placed[name]
        gate = device.spec["nets"][1]
        way = direction(index, gate, name)
        if gate in plate_net:
            way = "up" if ROWS[index][0] == "nmos" else "down"
        if way is None or way.startswith("rail"):
            fail("%s: gate net %s has no track" % (name, gate))
        sign = -1 if way.endswith("down") else 1
        edge = y0 if way.endswith("down") else y0 + device.height
        device_strips = strips[name]
        polys = [(x + left, x + right) for left, right in device.polys]
        blocked = [s.x for s in device_strips if s.exit and way.split()[-1] in s.exit and s.net != gate]
        level = 2 if joins.get(name) == way.split()[-1] else 1
        # Contact a diode's gate on its own drain strip, which then carries both
        diode = [s for s in device_strips if s.net == gate and s.exit == way and way in ("up", "down")]
        if len(polys) == 1 and polys[0][1] - polys[0][0] > 2.0:
            if name in GATE_AT:
                xc = long_gates[GATE_AT[name]]
            else:
                start = polys[0][0] + 0.5 if not swap else polys[0][1] - 0.5
                others = [p[1] for p in pins if p[0] == gate] + [s.x for m in groups.values() for s in m
                                                                 if s.net == gate and s.exit]
                if others and gate not in ("VSS", "VDDH"):
                    start = snap(min(max(sum(others) / len(others), polys[0][0] + 0.5), polys[0][1] - 0.5))
                # Keep an anchor clear of every stub in the channels that its own and its partner's contact enter
                wide = []
                ends = [(index, way)] + [(placed[d][4], "up" if placed[d][4] < index else "down")
                                         for d, a in GATE_AT.items() if a == name]
                entered = {i if w == "down" else i + 1 for i, w in ends}
                avoid = [p[1] for p in pins if (p[4] if p[3] == "down" else p[4] + 1) in entered]
                avoid += [s.x for m in groups.values() for s in m if s.exit and (
                    placed[s.device][4] + (0 if "down" in s.exit else 1)) in entered]
                avoid += [t[1] + 0.5 for t in taps if t[0] == "VSS" and t[3] in entered]
                wide = [p[1] for p in pins if p[5] == "far"]
                wide += [s.x for m in groups.values() for s in m if s.exit and s.exit.startswith("far")]
                for k in range(2000):
                    xc = snap(start + (k // 2 + 1) * 0.05 * (1 if k % 2 else -1) * (1 if not swap else -1))
                    if polys[0][0] + 0.3 < xc < polys[0][1] - 0.3 and all(abs(xc - c) > 0.55 for c in avoid) \
                            and all(abs(xc - c) > 0.75 for c in wide):
                        break
                else:
                    fail("%s: no place for its gate contact" % name)
            long_gates[name] = xc
        else:
            middle = (polys[0][0] + polys[-1][1]) / 2
            candidates = [middle] + sorted((s.x for s in device_strips), key=lambda v: abs(v - middle))
            if diode:
                candidates = [diode[0].x]
            free = [c for c in candidates if all(abs(c - b) > 0.42 for b in blocked)]
            if way.startswith("far"):
                columns_far = [s.x for m in groups.values() for s in m if s.exit and s.exit.startswith("far")]
                free = [c for c in free if all(abs(c - f) > 0.6 for f in columns_far)]
            # Failing that, contact the gate beside the device, where the row leaves room
            if not free:
                order = rows[index]
                k = [o[1] for o in order].index(name)
                for side, step in (("right", 1), ("left", -1)):
                    edge_x = x + device.width if side == "right" else x
                    if 0 <= k + step < len(order):
                        other = order[k + step]
                        other_x = other[2] if step > 0 else other[2] + (
                            1.0 if other[0] == "tap" else placed[other[1]][0].width)
                        if abs(other_x - edge_x) < 0.8:
                            continue
                    free = [edge_x + step * 0.3]
                    break
            if not free:
                fail("%s: no place for its gate contact; leave 0.8 um beside it" % name)
            xc = free[0]
        yc = edge + sign * (0.26 if level == 1 else 0.62)
        band = (edge + sign * (0.11 if level == 1 else 0.47), edge + sign * (0.41 if level == 1 else 0.77))
        block.box("GatPoly", min(polys[0][0], xc - 0.15), band[0], max(polys[-1][1], xc + 0.15), band[1])
        for left_x, right_x in polys:
            block.box("GatPoly", left_x, edge, right_x, band[1])
        block.square("Cont", xc, yc, 0.16)
        block.box("Metal1", xc - 0.13, yc - 0.08, xc + 0.13, yc + 0.08, gate)
        gate_pins[name] = (xc, yc)
        gate_ways[name] = (gate, way, yc, len(pins))
        if diode and abs(xc - diode[0].x) < 1e-6:
            block.box("Metal1", xc - 0.08, edge, xc + 0.08, yc, gate)
            continue
        if way.startswith("far"):
            block.box("Metal1", xc - 0.13, yc, xc + 0.13, yc + sign * 0.04, gate)
            pins.append((gate, xc, yc + sign * 0.04, way.split()[-1], index, "far"))
        else:
            pins.append((gate, xc, yc + sign * 0.08, way, index, "stack" if gate in plate_net else "track"))
        if os.environ.get("GL_LANE_PINS"):
            print("  %-5s gate %-6s %6.2f %s" % (name, gate, xc, way))

    # Join the plate-net gate contacts of neighbours on one side, and stack only one of them
    dropped = set()
    for index, order in rows.items():
        for (kind_a, a, _), (kind_b, b, _) in zip(order, order[1:]):
            if kind_a == kind_b == "device" and gate_ways[a][:3] == gate_ways[b][:3] and gate_ways[a][0] in plate_net:
                gate, way, yc = gate_ways[a][:3]
                block.box("Metal1", gate_pins[a][0], yc - 0.08, gate_pins[b][0], yc + 0.08, gate)
                dropped.add(gate_ways[b][3])
    pins = [p for k, p in enumerate(pins) if k not in dropped]

    # Collect the strip pins
    for name, device_strips in strips.items():
        device, x, y0, swap, index = placed[name]
        for s in device_strips:
            if s.exit == "stack":
                y = (s.y0 + s.y1) / 2
                if s.bridge is not None and abs(y - s.bridge) < 0.4:
                    y = s.bridge + 0.4 if s.bridge + 0.5 < s.y1 else s.bridge
                stacks.append((s.net, s.x, snap(y)))
            elif s.exit:
                way = s.exit.split()[-1]
                if os.environ.get("GL_LANE_PINS"):
                    print("  %-5s strip %-6s %6.2f %s" % (name, s.net, s.x, s.exit))
                y = s.y1 if way == "up" else s.y0
                if s.exit.startswith("far"):
                    y += -0.15 if way == "up" else 0.15
                target = "rail" if s.exit.startswith("rail") else "far" if s.exit.startswith("far") else "track"
                pins.append((s.net, s.x, y, way, index, target))
    for net, x, y0, index in taps:
        if net == "VSS":
            pins.append((net, x + 0.5, y0 + 0.5, "down", index, "rail"))

    # Run every pin out to its track or rail on Metal1
    spans = {}
    stubs = []
    for net, x, y, way, index, target in pins:
        if target == "stack":
            y_end = y + (0.3 if way == "up" else -0.3)
            block.box("Metal1", x - 0.13, y, x + 0.13, y_end, net)
            stacks.append((net, x, y_end))
        elif target == "rail":
            # Stop at a track of the supply on the way, if there is one
            on_way = [(i, t) for i, t in track_level.get(net, []) if (i > index if way == "up" else i <= index)]
            if on_way:
                channel, y_track = min(on_way, key=lambda c: abs(c[1] - y))
                spans.setdefault((net, channel), []).append(x)
                stubs.append([net, x, y, y_track, "Metal1", way])
            else:
                stubs.append([net, x, y, 0.0 if way == "down" else top_rail, "Metal1", way])
        elif target == "far":
            beyond = [(i, t) for i, t in track_level[net] if (i > index + 1 if way == "up" else i < index)]
            channel, y_track = min(beyond, key=lambda c: abs(c[1] - y))
            spans.setdefault((net, channel), []).append(x)
            stubs.append([net, x, y, y_track, "far", way])
        else:
            channel = index if way == "down" else index + 1
            y_track = [y for i, y in track_level[net] if i == channel][0]
            spans.setdefault((net, channel), []).append(x)
            stubs.append([net, x, y, y_track, "Metal1", way])

    # Tie the strip's well along the VDDH track, clear of the stubs that cross it
    strip_device = placed[[e for e in STRIP if isinstance(e, str)][0].rstrip("<")]
    strip_left = strip_device[1]
    strip_right = strip_device[1] + strip_device[0].width
    crossing = [x for net, x, y, way, index, target in pins if target == "rail" and way == "down"]
    y_vddh = levels[0][0]
    x = strip_left + 0.6
    ties = []
    while x < strip_right:
        while any(-0.6 < c - x < 1.6 for c in crossing):
            x += 0.1
        if x + 1.0 > strip_right:
            break
        block.pcell("ntap1", x, y_vddh - 0.5, w="1u", l="1u")
        block.box("Metal1", x + 0.08, y_vddh - 0.47, x + 0.92, y_vddh + 0.47, "VDDH")
        block.square("Via1", x + 0.5, y_vddh, 0.19)
        spans.setdefault(("VDDH", 0), []).append(x + 0.5)
        ties.append(x)
        x += TIE_STEP
    source = [s for s in strips[strip_device[0].name] if s.net == "VDDH"][0]
    block.box("Metal1", source.x - 0.08, y_vddh, source.x + 0.08, source.y0, "VDDH")
    block.box("Metal1", source.x - 0.13, y_vddh - 0.145, source.x + 0.13, y_vddh + 0.145, "VDDH")
    block.square("Via1", source.x, y_vddh, 0.19)
    spans[("VDDH", 0)].append(source.x)

    # Join channels of one net with Metal3 risers, and supply tracks to their rails
    # A riser where both tracks run takes the first place clear of the other Metal3 columns.
    risers = []
    middle = [i for i in range(1, len(ROWS)) if ROWS[i - 1][0] == "nmos" and ROWS[i][0] == "pmos"]
    far_x = [s[1] for s in stubs if s[4] == "far"]
    def overlapping(net):
        channels = sorted(i for i, _ in track_level[net] if (net, i) in spans)
        return all(max(min(spans[(net, a)]), min(spans[(net, b)])) <= min(max(spans[(net, a)]), max(spans[(net, b)]))
                   for a, b in zip(channels, channels[1:]))

    # Place the risers that have no choice first
    for net, entries in sorted(track_level.items(), key=lambda item: overlapping(item[0])):
        channels = sorted(i for i, _ in entries if (net, i) in spans)
        for lower, upper in zip(channels, channels[1:]):
            a, b = spans[(net, lower)], spans[(net, upper)]
            low, high = max(min(a), min(b)), min(max(a), max(b))
            if low <= high:
                hull = (min(a + b), max(a + b))
                places = [snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)]
                places += sorted((snap(p) for p in (low - k * 0.05 for k in range(1, 400)) if p >= hull[0]),
                                 key=lambda p: low - p)
                places += [snap(p) for p in (high + k * 0.05 for k in range(1, 400)) if p <= hull[1]]
                clear = [p for p in places if all(abs(p - f) > 0.75 for f in far_x) and
                         all(abs(p - r[1]) > 0.6 for r in risers)]
                x = clear[0] if clear else low
            elif middle and upper == middle[0]:
                x = min(b) if max(a) < min(b) else max(b)
            elif middle and lower == middle[0]:
                x = max(a) if max(a) < min(b) else min(a)
            else:
                x = max(a) if max(a) < min(b) else min(a)
                y_upper = dict(entries)[upper]
                others = [s for (n, c), s in spans.items() if c == upper and n != net and
                          any(abs(y - y_upper) < 1e-6 for i, y in track_level[n] if i == upper)]
                if any(min(s) - 0.8 < max(x, max(b)) and min(x, min(b)) < max(s) + 0.8 for s in others):
                    x = min(b) if max(a) < min(b) else max(b)
            if low > high:
                nearby = sorted((snap(x + k * 0.05) for k in range(-20, 21)), key=lambda p: abs(p - x))
                clear = [p for p in nearby if all(abs(p - f) > 0.75 for f in far_x) and
                         all(abs(p - r[1]) > 0.6 for r in risers)]
                x = clear[0] if clear else x
            spans[(net, lower)].append(x)
            spans[(net, upper)].append(x)
            risers.append((net, x, dict(entries)[lower], dict(entries)[upper]))
        if net in ("VSS", "VDDH") and channels:
            channel = channels[0] if net == "VSS" else channels[-1]
            x = min(spans[(net, channel)]) - 0.6
            while any(abs(x - f) < 0.75 for f in far_x) or any(abs(x - r[1]) < 0.6 for r in risers):
                x = snap(x - 0.05)
            spans[(net, channel)].append(x)
            y_rail = RAIL_W / 2 if net == "VSS" else top_rail + RAIL_W / 2
            risers.append((net, x, dict(entries)[channel], y_rail))

    # Lift a stub that comes down too close to another onto Metal3
    # A column's shapes are its line and the landings at its ends, as drawn below.
    def shapes(column):
        net, x, y0, y1, layer, way = column
        if layer == "Metal1":
            return [pya.DBox(x - 0.08, min(y0, y1), x + 0.08, max(y0, y1)),
                    pya.DBox(x - 0.13, y1 - 0.175, x + 0.13, y1 + 0.175)]
        start = (0.36, 0.1) if layer == "far" else (0.195, 0.195)
        return [pya.DBox(x - 0.1, min(y0, y1), x + 0.1, max(y0, y1)),
                pya.DBox(x - start[0], y0 - start[1], x + start[0], y0 + start[1]),
                pya.DBox(x - 0.195, y1 - 0.195, x + 0.195, y1 + 0.195)]

    def near(a, b):
        if a[0] == b[0] or abs(a[1] - b[1]) > 1.0:
            return False
        space = 0.18 if a[4] == b[4] == "Metal1" else 0.21
        for p in shapes(a):
            for q in shapes(b):
                dx = max(q.left - p.right, p.left - q.right, 0.0)
                dy = max(q.bottom - p.top, p.bottom - q.top, 0.0)
                if dx * dx + dy * dy < space * space - 1e-6:
                    return True
        return False

    for a in stubs:
        if a[5] == "down" and a[4] == "Metal1" and any(near(a, b) for b in stubs if b is not a and b[4] == "Metal1"):
            a[4] = "Metal3"
    columns = [[net, x, y_a, y_b, "Metal3", None] for net, x, y_a, y_b in risers]
    for a in stubs:
        others = [b for b in stubs + columns if b is not a and b[4] in ("Metal3", "far") and near(a, b)]
        if a[4] in ("Metal3", "far") and others:
            fail("%s meets %s at x %.2f on both Metal1 and Metal3" % (a[0], others[0][0], a[1]))
    # Draw the stubs, with one via where two of a net land side by side
    lifted = 0
    vias = []
    for net, x, y, y_end, layer, way in sorted(stubs, key=lambda s: s[1]):
        on_rail = y_end in (0.0, top_rail)
        if layer == "Metal1":
            block.box("Metal1", x - STUB_W / 2, y, x + STUB_W / 2, y_end, net)
            if not on_rail:
                block.box("Metal1", x - 0.13, y_end - 0.175, x + 0.13, y_end + 0.175, net)
                twin = [u for n, u, v in vias if n == net and abs(v - y_end) < 1e-6 and abs(u - x) < 0.45]
                if twin:
                    block.box("Metal1", twin[0], y_end - 0.175, x, y_end + 0.175, net)
                else:
                    block.square("Via1", x, y_end, 0.19)
                    vias.append((net, x, y_end))
        elif layer == "far":
            reach = 0.3 if y_end > y else -0.3
            block.box("Metal1", x - 0.145, y - 0.105 * (1 if reach > 0 else -1), x + 0.145, y + reach, net)
            block.square("Via1", x, y, 0.19)
            block.box("Metal2", x - 0.36, y - 0.1, x + 0.36, y + 0.1, net)
            block.square("Via2", x, y, 0.19)
            block.box("Metal3", x - 0.36, y - 0.1, x + 0.36, y + 0.1, net)
            block.box("Metal3", x - 0.1, y, x + 0.1, y_end, net)
            block.via(x, y_end, 2, 3, net)
            lifted += 1
        else:
            block.via(x, y, 1, 3, net)
            block.box("Metal3", x - 0.1, y, x + 0.1, y_end, net)
            block.via(x, y_end + (RAIL_W / 2 if y_end == 0.0 else RAIL_W / 2 if on_rail else 0.0),
                      1 if on_rail else 2, 3, net)
            lifted += 1
    print("gl_lane: %d stubs, %d of them lifted onto Metal3" % (len(stubs), lifted))

    # Land each capacitor's top plate on its gate's track, with the plate toward that gate's row
    # The landing moves along the track until it is clear of Metal3 columns and the plate clear of other plates.
    plates = []
    landings = []
    for name, over in CAPS.items():
        spec = caps[name]
        size = microns(spec["params"]["w"])
        top_net = spec["nets"][0]
        xc, yc = gate_pins[over]
        index = placed[over][4]
        beside = [(i, y) for i, y in track_level.get(top_net, []) if i in (index, index + 1)]
        if not beside:
            fail("%s: no track for %s beside %s" % (name, top_net, over))
        channel, y_land = beside[0]
        below = channel == index
        y_mim = y_land + LAND if below else y_land - LAND - size
        passing = [c[1] for c in stubs + columns if c[4] in ("Metal3", "far") and
                   min(c[2], c[3]) - 0.3 < y_land < max(c[2], c[3]) + 0.3]
        for k in range(240):
            x_try = snap(xc + (k // 2) * 0.05 * (1 if k % 2 else -1))
            plate = pya.DBox(x_try - size / 2 - 0.6, y_mim - 0.6, x_try + size / 2 + 0.6, y_mim + size + 0.6)
            if all(abs(x_try - p) > 0.62 for p in passing) and not any(
                    plate.left < p.right - 1e-6 and p.left < plate.right - 1e-6 and
                    plate.bottom < p.top - 1e-6 and p.bottom < plate.top - 1e-6 for _, p in plates):
                xc = x_try
                break
        else:
            fail("%s: no place to land on %s" % (name, top_net))
        x_mim = xc - size / 2
        block.pcell("cmim", x_mim, y_mim, w=spec["params"]["w"], l=spec["params"]["l"])
        block.metal.append(("TopMetal1", pya.DBox(x_mim + 0.24, y_mim + 0.24, x_mim + size - 0.24,
                                                  y_mim + size - 0.24), top_net))
        near = y_mim + 1.0 if below else y_mim + size - 1.0
        block.box("TopMetal1", xc - 0.82, y_land + (-0.63 if below else 0.63), xc + 0.82, near, top_net)
        block.square("TopVia1", xc, y_land, 0.42)
        block.square("Metal5", xc, y_land, 0.62, top_net)
        block.via(xc, y_land, 2, 5, top_net)
        spans.setdefault((top_net, channel), []).append(xc)
        plates.append((spec["nets"][1], pya.DBox(x_mim - 0.6, y_mim - 0.6, x_mim + size + 0.6, y_mim + size + 0.6)))
        landings.append((xc, y_land))
    print("gl_lane: %d capacitors landed" % len(plates))

    # Join plates of one net that do not touch with Metal5, clear of the landings, and each stack to its nearest plate
    for net, plate in plates:
        block.box("Metal5", plate.left, plate.bottom, plate.right, plate.top, net)
    for (net, a), (net_b, b) in zip(plates, plates[1:]):
        if net_b != net:
            continue
        low, high = max(a.bottom, b.bottom) + 0.3, min(a.top, b.top) - 0.3
        if high - low > 0.4:
            a, b = sorted((a, b), key=lambda p: p.left)
            if b.left > a.right:
                block.box("Metal5", a.right - 0.1, low - 0.3, b.left + 0.1, high + 0.3, net)
            continue
        a, b = sorted((a, b), key=lambda p: p.bottom)
        low, high = max(a.left, b.left) + 0.3, min(a.right, b.right) - 0.3
        if high < low:
            fail("capacitor plates neither touch nor overlap in x, so no trunk joins them")
        candidates = [low + k * 0.05 for k in range(int((high - low) / 0.05) + 1)]
        x = max(candidates, key=lambda c: min(abs(c - lx) for lx, ly in landings))
        if min(abs(x - lx) for lx, ly in landings) < 0.75:
            fail("no room for the trunk between the capacitor plates")
        block.box("Metal5", x - 0.2, a.top - 0.1, x + 0.2, b.bottom + 0.1, net)
    for net, x, y in stacks:
        block.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105, net)
        block.square("Via1", x, y, 0.19)
        block.via(x, y, 2, 5, net)
        mine = [p for n, p in plates if n == net]
        if any(p.left + 0.2 <= x <= p.right - 0.2 and p.bottom + 0.2 <= y <= p.top - 0.2 for p in mine):
            continue
        plate = min(mine, key=lambda p: max(p.left - x, x - p.right, 0) + max(p.bottom - y, y - p.top, 0))
        x_join = min(max(x, plate.left + 0.3), plate.right - 0.3)
        y_join = min(max(y, plate.bottom + 0.3), plate.top - 0.3)
        block.box("Metal5", x - 0.2, y, x + 0.2, y_join, net)
        block.box("Metal5", x, y_join - 0.2, x_join, y_join + 0.2, net)

    # Draw the risers
    for net, x, y_a, y_b in risers:
        block.box("Metal3", x - 0.1, min(y_a, y_b), x + 0.1, max(y_a, y_b), net)
        for y in (y_a, y_b):
            if y in (RAIL_W / 2, top_rail + RAIL_W / 2):
                block.via(x, y, 1, 3, net)
            else:
                block.via(x, y, 2, 3, net)

    # Draw the tracks
    for (net, channel), xs in spans.items():
        y = [y for i, y in track_level[net] if i == channel][0]
        low, high = min(xs) - 0.145, max(xs) + 0.145
        middle = snap((low + high) / 2)
        if high - low < 0.4:
            block.square("Metal2", middle, y, 0.39, net)
        else:
            if high - low < 0.72:
                low, high = middle - 0.36, middle + 0.36
            block.box("Metal2", low, y - TRACK_W / 2, high, y + TRACK_W / 2, net)
        spans[(net, channel)] = (low, high, y)

    # Draw the rails with ties under the top one, and the wells
    box = block.top.dbbox()
    x_left, x_right = min(box.left, 0.0), box.right + EDGE
    block.box("Metal1", x_left, 0.0, x_right, RAIL_W, "VSS")
    block.box("Metal1", x_left, top_rail, x_right, top_rail + RAIL_W, "VDDH")
    y_tie = top_rail + RAIL_W / 2 - 0.5
    x = x_left + 1.0
    while x + 1.0 < x_right:
        block.pcell("ntap1", x, y_tie, w="1u", l="1u")
        x += TIE_STEP
    upper_rows = [i for i, (kind, _) in enumerate(ROWS) if kind in ("pmos", "line") and i > 0]
    y_well = min(row_y[i][0] for i in upper_rows) - 0.31
    block.box("NWell", x_left, y_well, x_right, top_rail + RAIL_W / 2 + 0.74)
    strip_top = row_y[0][1]
    block.box("NWell", strip_left - 0.31, y_vddh - 0.74, strip_right + 0.31, strip_top + 0.31)
    island = [placed[n] for n in placed if placed[n][0].kind == "pmos" and placed[n][4] == 1]
    for device, x, y0, swap, index in island:
        tie = [t for t in taps if t[0] != "VSS" and t[3] == index and abs(t[1] - x) < device.width + 2.0]
        right = max([x + device.width + 0.31] + [t[1] + 1.24 for t in tie])
        block.box("NWell", x - 0.31, y0 - 0.31, right, max(y0 + device.height + 0.31, y0 + 1.24))

    # Cover each row of PMOS with one implant, so that neighbours leave no narrow gap
    for index, (kind, row) in enumerate(ROWS):
        members = [p for p in placed.values() if p[4] == index and p[0].kind == "pmos"]
        if kind == "nmos" or not members:
            continue
        block.box("pSD", min(p[1] for p in members) - 0.18, min(p[2] for p in members) - 0.3,
                  max(p[1] + p[0].width for p in members) + 0.18, max(p[2] + p[0].height for p in members) + 0.3)

    # Label every port in the subcircuit's order
    labelled = []
    for net in PORTS:
        tracks = sorted(v for (n, _), v in spans.items() if n == net)
        if net == "VSS":
            block.label("Metal1.label", net, x_left + 0.5, RAIL_W / 2)
        elif net == "VDDH":
            block.label("Metal1.label", net, x_left + 0.5, top_rail + RAIL_W / 2)
        elif net in plate_net:
            plate = [p for n, p in plates if n == net][0]
            block.label("Metal5.label", net, plate.center().x, plate.center().y)
        elif tracks and not any(n == net for n, _, _, _ in risers if n not in ("VSS", "VDDH")):
            low, high, y = tracks[0]
            block.label("Metal2.label", net, low + 0.1, y)
        elif tracks:
            low, high, y = tracks[0]
            block.label("Metal2.label", net, low + 0.1, y)
        else:
            tie = [t for t in taps if t[0] == net]
            if not tie:
                fail("port %s has nowhere to be labelled" % net)
            block.label("Metal1.label", net, tie[0][1] + 0.5, tie[0][2] + 0.5)
        labelled.append(net)

    # Check that no two nets come too close on one metal
    clashes = 0
    for layer, spacing in SPACING.items():
        shapes = sorted(((b, n) for name, b, n in block.metal if name == layer and n), key=lambda s: s[0].left)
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
    if os.environ.get("GL_LANE_SPANS"):
        for (net, channel), (low, high, y) in sorted(spans.items(), key=lambda s: (s[0][1], s[1][2])):
            print("  channel %d %-6s %5.1f to %5.1f at %.2f" % (channel, net, low, high, y))

    if clashes:
        fail("%d clashes" % clashes)

    # Write the GDS
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    block.layout.write(OUTPUT)
    box = block.top.dbbox()
    print("gl_lane: wrote %s, %.1f by %.1f um, %d tracks, %d risers, %d stacks" % (
        os.path.relpath(OUTPUT, ROOT), box.width(), box.height(), len(spans), len(risers), len(stacks)))


main()
