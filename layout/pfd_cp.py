import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUT = globals().get("gds", "build/gds/pfd_cp.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "m1_label": (8, 25), "m1_pin": (8, 2), "m4_label": (50, 25), "m4_pin": (50, 2),
}
BELOW = {"via1": "m1", "via2": "m2", "via3": "m3", "via4": "m4"}
ABOVE = {"via1": "m2", "via2": "m3", "via3": "m4", "via4": "m5"}

# routing: metal2 vertical stubs, metal3 channel tracks, metal4 trunks, metal5 and topmetal1 to the capacitors
STUB = 260
TRACK = 300
SPACE = 300
WIDE = {"vdd": 1000, "vss": 1000, "vddd": 600, "vssd": 600, "out": 600}
MARGIN = 1100
# gate pad: via1 centred 0.33 um above the active and 0.41 um past the unit's right edge
PAD_RISE = 330
PAD_RIGHT = 410
PORTS = ["vdd", "vss", "ref", "fdiv", "lead", "out", "ib", "en", "bleed_en"]
BOTTOM_PORTS = {"ref", "fdiv", "lead"}
SUPPLIES = {"vdd", "vss", "vddd", "vssd"}
ENABLES = {"en", "enb", "bleed_en", "bleed_enb"}
PFD_NETS = {"ref", "fdiv", "lead", "up", "upb", "dn", "dnb", "qup", "qupb", "qdn", "qdnb", "rst0", "rstb",
            "upa", "upt", "upc", "dna", "dnt", "dnc"}
SWITCHING = PFD_NETS | ENABLES

ly = pya.Layout()
ly.dbu = 0.001
ly.read(STDCELLS)
top = ly.create_cell("pfd_cp")
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
metal = {layer: {} for layer in ("m2", "m3", "m4", "m5")}


def box(layer, x0, y0, x1, y1, net=None, cell=None):
    shape = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    (cell or top).shapes(L[layer]).insert(shape)
    if net is not None and layer in metal:
        metal[layer].setdefault(net, pya.Region()).insert(shape)


def vias(kind, x0, y0, x1, y1, net=None, cell=None):
    """cuts on a 0.5 um pitch inside the overlap, 0.05 um of metal around each"""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    columns = max(1, (x1 - x0 - 290) // 500 + 1)
    rows = max(1, (y1 - y0 - 290) // 500 + 1)
    for i in range(columns):
        for j in range(rows):
            x = (x0 + x1) // 2 + int((i - (columns - 1) / 2) * 500)
            y = (y0 + y1) // 2 + int((j - (rows - 1) / 2) * 500)
            box(kind, x - 95, y - 95, x + 95, y + 95, cell=cell)
    half_x = max((x1 - x0) // 2, (columns - 1) * 250 + 145)
    half_y = max((y1 - y0) // 2, (rows - 1) * 250 + 145)
    for layer in (BELOW[kind], ABOVE[kind]):
        box(layer, (x0 + x1) // 2 - half_x, (y0 + y1) // 2 - half_y, (x0 + x1) // 2 + half_x, (y0 + y1) // 2 + half_y, net, cell)


class Unit:
    """one kit transistor pcell with its gates joined by a poly bar; every strip carries metal2"""

    def __init__(self, kind, width, length, fingers, drain, gate, source):
        self.kind, self.width, self.length, self.fingers = kind, width, length, fingers
        self.drain, self.gate, self.source = drain, gate, source
        # the kit pcell's finger pitch and active width; the gate pad reaches 0.56 um past the active
        self.pitch = length + 380
        self.right = fingers * self.pitch + 300
        self.cell = self.draw()
        # 0.7 um clears the next unit's first strip from this gate pad's metal2
        self.span = self.right + 1260

    def draw(self):
        name = f"unit_{self.kind}_{self.width}_{self.length}_{self.fingers}"
        if ly.cell(name) is not None:
            return ly.cell(name)
        cell = ly.create_cell(name)
        width, right = self.width, self.right
        params = {"w": f"{width * self.fingers / 1000:.3f}u", "l": f"{self.length / 1000:.3f}u",
                  "ng": str(self.fingers)}
        device = ly.create_cell("nmos" if self.kind == "n" else "pmos", "SG13_dev", params)
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        # gate bar above the active, its pad's via1 centred 0.33 um above the active
        box("poly", 340, width + 100, right + 560, width + 480, cell=cell)
        box("m1", 340, width + 200, right + 560, width + 460, cell=cell)
        for x in list(range(500, right - 300, 500)) + [right + 410]:
            box("cont", x - 80, width + 250, x + 80, width + 410, cell=cell)
        box("via1", right + PAD_RIGHT - 95, width + PAD_RISE - 95, right + PAD_RIGHT + 95, width + PAD_RISE + 95, cell=cell)
        for _, shape in self.metal2(0, 0, False):
            box("m2", shape.left, shape.bottom, shape.right, shape.top, cell=cell)
        for x, _ in self.strips():
            box("m1", x - 105, 0, x + 105, width, cell=cell)
            count = max(1, (width - 300) // 500 + 1)
            for k in range(count):
                y = width // 2 + int((k - (count - 1) / 2) * 500)
                box("via1", x - 95, y - 95, x + 95, y + 95, cell=cell)
        return cell

    def strips(self):
        return [(150 + k * self.pitch, self.source if k % 2 == 0 else self.drain) for k in range(self.fingers + 1)]

    def gate_pin(self, x, base, flipped):
        return x + self.right + PAD_RIGHT, base - PAD_RISE if flipped else base + self.width + PAD_RISE

    def metal2(self, x, base, flipped):
        """the placed unit's metal2 by net: its gate pad and a stub on every strip"""
        pad_x, pad_y = self.gate_pin(x, base, flipped)
        shapes = [(self.gate, pya.Box(pad_x - 145, pad_y - 145, pad_x + 145, pad_y + 145))]
        shapes += [(net, pya.Box(x + strip_x - STUB // 2, base, x + strip_x + STUB // 2, base + self.width))
                   for strip_x, net in self.strips()]
        return shapes


class Tie:
    """substrate (p) or well (n) tie column"""

    def __init__(self, kind, width, net):
        self.kind, self.width, self.gate, self.net = kind, width, None, net
        self.right = 1000
        self.span = 2000
        name = f"tie_{kind}_{width}"
        self.cell = ly.cell(name) or ly.create_cell(name)
        if self.cell.bbox().empty():
            box("activ", 0, 0, 1000, width, cell=self.cell)
            box("m1", 80, 0, 920, width, cell=self.cell)
            for x in (250, 750):
                for y in range(200, width - 150, 400):
                    box("cont", x - 80, y - 80, x + 80, y + 80, cell=self.cell)
            box("m2", 500 - STUB // 2, 0, 500 + STUB // 2, width, cell=self.cell)
            for y in range(300, width - 200, 500):
                box("via1", 405, y - 95, 595, y + 95, cell=self.cell)
            if kind == "p":
                box("psd", -180, -180, 1180, width + 180, cell=self.cell)
            else:
                box("nwell", -400, -400, 1400, width + 400, cell=self.cell)

    def strips(self):
        return [(500, self.net)]

    def metal2(self, x, base, flipped):
        return [(self.net, pya.Box(x + 500 - STUB // 2, base, x + 500 + STUB // 2, base + self.width))]


def mos(kind, width, length, fingers, drain, gate, source):
    return Unit(kind, width, length, fingers, drain, gate, source)


def dummy(kind, width, length, fingers):
    rail = "vss" if kind == "n" else "vdd"
    return Unit(kind, width, length, fingers, rail, rail, rail)


class Row:
    def __init__(self, name, items, rising, std=False):
        self.name, self.items, self.rising, self.std = name, items, set(rising), std
        self.pins = []

    def height(self):
        if self.std:
            return 3780 + 2 * 800
        return max(item.width for item in self.transistors()) + 2 * MARGIN

    def arrange(self, x0):
        """x positions and pins, with heights relative to the row's foot"""
        x = self.x0 = x0
        self.placements, self.pins = [], []
        if self.std:
            base = 800
            groups, group = [], []
            self.cell_x = []
            for name, value in self.items + [("gap", 0)]:
                if name != "gap":
                    group.append((name, value))
                    continue
                groups.append((group, x))
                for name, connections in group:
                    cell = ly.cell("sg13g2_" + name)
                    self.placements.append((cell, pya.Trans(x, base)))
                    self.cell_x.append(x)
                    for pin, net in connections.items():
                        if pin in ("VDD", "VSS"):
                            continue
                        direction = "up" if net in self.rising else "down"
                        px, py = std_pin_via(cell, pin, direction)
                        self.placements.append(("via1", x + px, base + py))
                        self.pins.append((net, x + px, base + py, direction, 145))
                    x += cell.bbox().right - 240
                end = x
                x += value
                group = []
                # rails tied outside the group, at the end away from the other group
                start = groups[-1][1]
                outward = -1 if len(groups) == 1 else 1
                for pin, rail_y, reach_out in (("VSS", base, 800), ("VDD", base + 3780, 1400)):
                    net = groups[-1][0][0][1][pin]
                    tie_x = (start if outward < 0 else end) + outward * reach_out
                    self.placements.append(("m1", min(tie_x - 400, start), rail_y - 220, max(tie_x + 400, end), rail_y + 220))
                    self.placements.append(("via1", tie_x, rail_y))
                    self.pins.append((net, tie_x, rail_y, "up" if net in self.rising else "down", 145))
            self.x1 = x
            return
        base = MARGIN
        for item in self.items:
            if isinstance(item, tuple):
                x = max(x, x0 + item[1])
                continue
            width = item.width
            flipped = item.gate is not None and item.gate not in self.rising
            if flipped:
                self.placements.append((item.cell, pya.Trans(pya.Trans.M0, x, base + width)))
            else:
                self.placements.append((item.cell, pya.Trans(x, base)))
            item.flipped = flipped
            if item.gate is not None:
                direction = "down" if flipped else "up"
                self.pins.append((item.gate, *item.gate_pin(x, base, flipped), direction, 145))
            for strip_x, net in item.strips():
                direction = "up" if net in self.rising else "down"
                self.pins.append((net, x + strip_x, base + (width if direction == "up" else 0), direction, 0))
            item.origin = (x, base)
            x += item.span
        self.x1 = x

    def insert(self, y0):
        self.y0 = y0
        for placement in self.placements:
            if placement[0] == "via1":
                _, x, y = placement
                box("via1", x - 95, y0 + y - 95, x + 95, y0 + y + 95)
            elif placement[0] == "m1":
                _, xa, ya, xb, yb = placement
                box("m1", xa, y0 + ya, xb, y0 + yb)
            else:
                cell, trans = placement
                top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(trans.rot, trans.is_mirror(), trans.disp.x, trans.disp.y + y0)))
        self.pins = [(net, x, y + y0, direction, extra) for net, x, y, direction, extra in self.pins]
        if not self.std:
            for item in self.transistors():
                item.origin = (item.origin[0], item.origin[1] + y0)

    def transistors(self):
        return [item for item in self.items if not isinstance(item, tuple)]


def std_pin_via(cell, pin, direction):
    """a via1 place inside the pin's own metal1, at its end nearest the stub's channel"""
    label = None
    for shape in cell.shapes(L["m1_label"]).each():
        if shape.is_text() and shape.text.string == pin:
            label = shape.text.trans.disp
    region = pya.Region(cell.shapes(L["m1_pin"])).merged()
    region = region.interacting(pya.Region(pya.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    places = []
    bounds = region.bbox()
    for x in range(bounds.left, bounds.right + 1, 10):
        for y in range(bounds.bottom, bounds.top + 1, 10):
            for half_x, half_y in ((105, 145), (145, 105)):
                if (pya.Region(pya.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - region).is_empty():
                    places.append((-y if direction == "up" else y, abs(x - label.x), x, y))
                    break
    if not places:
        raise RuntimeError(f"no via place in {cell.name} pin {pin}")
    _, _, x, y = min(places)
    return x, y


def ring(x0, y0, x1, y1, kind):
    """guard ring of ties under metal1"""
    band = 700
    region = pya.Region(pya.Box(x0, y0, x1, y1)) - pya.Region(pya.Box(x0 + band, y0 + band, x1 - band, y1 - band))
    top.shapes(L["activ"]).insert(region)
    top.shapes(L["m1"]).insert(region)
    if kind == "p":
        top.shapes(L["psd"]).insert(region.sized(30))
    for y in (y0 + band // 2, y1 - band // 2):
        for x in range(x0 + 350, x1 - 349, 400):
            box("cont", x - 80, y - 80, x + 80, y + 80)
    for x in (x0 + band // 2, x1 - band // 2):
        for y in range(y0 + 750, y1 - 749, 400):
            box("cont", x - 80, y - 80, x + 80, y + 80)


# pfd: kit cells as in the schematic, the pump's enable inverters apart on the pump's supply
pfd_cells = [
    ("inv_2", {"A": "qup", "Y": "upa"}),
    ("inv_4", {"A": "upa", "Y": "up"}),
    ("inv_2", {"A": "qupb", "Y": "upt"}),
    ("inv_4", {"A": "upc", "Y": "upb"}),
    ("dfrbp_1", {"CLK": "ref", "D": "vddd", "RESET_B": "rstb", "Q": "qup", "Q_N": "qupb"}),
    ("nand2_1", {"A": "qup", "B": "qdn", "Y": "rst0"}),
    ("dlygate4sd2_1", {"A": "rst0", "X": "rstb"}),
    ("dfrbp_1", {"CLK": "fdiv", "D": "vddd", "RESET_B": "rstb", "Q": "qdn", "Q_N": "qdnb"}),
    ("inv_2", {"A": "qdn", "Y": "dna"}),
    ("inv_4", {"A": "dna", "Y": "dn"}),
    ("inv_2", {"A": "qdnb", "Y": "dnt"}),
    ("inv_4", {"A": "dnc", "Y": "dnb"}),
    ("dfrbp_1", {"CLK": "ref", "D": "dn", "RESET_B": "vddd", "Q": "lead"}),
]
for name, connections in pfd_cells:
    connections.update({"VDD": "vddd", "VSS": "vssd"})
pump_inverters = [
    ("inv_1", {"A": "en", "Y": "enb", "VDD": "vdd", "VSS": "vss"}),
    ("inv_1", {"A": "bleed_en", "Y": "bleed_enb", "VDD": "vdd", "VSS": "vss"}),
]

# pass gates that stand in for the inverter after Q_N, each pair with its own ties under the inverters it joins
pass_gates = [
    ("at", 0),
    Tie("p", 2000, "vssd"),
    mos("n", 1000, 130, 1, "upt", "vddd", "upc"),
    mos("p", 2000, 130, 1, "upt", "vssd", "upc"),
    Tie("n", 2000, "vddd"),
    ("at", 0),
    Tie("p", 2000, "vssd"),
    mos("n", 1000, 130, 1, "dnt", "vddd", "dnc"),
    mos("p", 2000, 130, 1, "dnt", "vssd", "dnc"),
    Tie("n", 2000, "vddd"),
]

# up and replica sources on a common centroid, dummies at the ends
up_sources = [dummy("p", 20000, 2000, 1)]
for letter in "abbaabba":
    up_sources.append(mos("p", 20000, 2000, 2, "ap" if letter == "a" else "apr", "vbp", "vdd"))
up_sources.append(dummy("p", 20000, 2000, 1))

# down and replica sinks on a common centroid, the bleed in the middle beside a down unit
down_sinks = [dummy("n", 8000, 2000, 1)]
for letter in "abbaacbbaba":
    drain, gate = {"a": ("an", "vbn"), "b": ("anr", "vbn"), "c": ("abl", "vbl")}[letter]
    down_sinks.append(mos("n", 8000, 2000, 1, drain, gate, "vss"))
down_sinks.append(dummy("n", 8000, 2000, 1))

rows = [
    Row("pass gates", pass_gates, rising={"upt", "upc", "dnt", "dnc", "vddd", "vssd"}),
    Row("pfd", pfd_cells + [("gap", 3000)] + pump_inverters, std=True,
        rising={"en", "enb", "bleed_en", "bleed_enb", "vdd", "vss", "rst0"}),
    Row("bias n", [
        mos("n", 8000, 2000, 1, "ib", "ib", "vss"),
        mos("n", 1000, 130, 1, "ib", "en", "vbn"),
        mos("n", 1000, 130, 1, "vbn", "enb", "vss"),
        mos("n", 8000, 2000, 1, "vbp0", "vbn", "vss"),
        mos("n", 1000, 2000, 1, "vcn", "vcn", "vss"),
        mos("n", 8000, 2000, 1, "vcp", "vbn", "vss"),
        mos("n", 4000, 2000, 1, "tn", "vbn", "vss"),
        mos("n", 4000, 1000, 2, "na", "rep", "tn"),
        mos("n", 4000, 1000, 2, "vbp", "out", "tn"),
        mos("n", 2000, 1000, 1, "pa", "pa", "vss"),
        mos("n", 2000, 1000, 1, "vbp", "pa", "vss"),
        mos("n", 1000, 130, 1, "vbn", "bleed_en", "vbl"),
        mos("n", 1000, 130, 1, "vbl", "bleed_enb", "vss"),
    ], rising={"vss"}),
    Row("down sinks", down_sinks, rising={"an", "anr", "abl", "vbn", "vbl"}),
    Row("down switches", [
        mos("n", 5000, 130, 2, "bnr", "vdd", "anr"),
        mos("n", 10000, 300, 2, "rep", "vcn", "bnr"),
        mos("n", 5000, 130, 2, "bnd", "dnb", "an"),
        mos("n", 10000, 300, 2, "vdd", "vcn", "bnd"),
        mos("n", 5000, 130, 2, "bn", "dn", "an"),
        mos("n", 10000, 300, 2, "out", "vcn", "bn"),
        mos("n", 4000, 300, 1, "out", "vcn", "abl"),
    ], rising={"out", "rep", "vdd", "vcn"}),
    Row("up switches", [
        mos("p", 5000, 130, 4, "bpr", "vss", "apr"),
        mos("p", 10000, 300, 4, "rep", "vcp", "bpr"),
        mos("p", 5000, 130, 4, "bpd", "up", "ap"),
        mos("p", 10000, 300, 4, "vss", "vcp", "bpd"),
        mos("p", 5000, 130, 4, "bp", "upb", "ap"),
        mos("p", 10000, 300, 4, "out", "vcp", "bp"),
    ], rising={"ap", "apr", "bp", "bpd", "bpr", "upb", "up", "vcp"}),
    Row("up sources", up_sources, rising={"vdd"}),
    Row("bias p", [
        mos("p", 8000, 1000, 2, "vbp0", "vbp0", "vdd"),
        mos("p", 8000, 1000, 2, "vcn", "vbp0", "vdd"),
        mos("p", 2000, 2000, 1, "vcp", "vcp", "vdd"),
        mos("p", 4000, 1000, 1, "na", "na", "vdd"),
        mos("p", 4000, 1000, 1, "vbp", "na", "vdd"),
        mos("p", 8000, 1000, 1, "tp", "vbp0", "vdd"),
        mos("p", 4000, 1000, 4, "pa", "rep", "tp"),
        mos("p", 4000, 1000, 4, "vbp", "out", "tp"),
        mos("p", 2000, 130, 1, "vbp", "en", "vdd"),
    ], rising={"vbp0", "vcn", "vcp", "na", "vbp", "tp", "pa", "rep", "out", "en"}),
]

# capacitors: (top plate, bottom plate, side in um)
capacitors = [("vcn", "vss", 10), ("vbn", "vss", 18), ("vbp", "rep", 25), ("vdd", "vcp", 10)]
nmos_rows, pmos_rows = ("bias n", "down sinks", "down switches"), ("up switches", "up sources", "bias p")
MIN_CHANNEL = 3000


def channel_tracks(index):
    """tracks bottom up: nets from below only, nets from both sides, nets from above only"""
    above = [(net, x) for net, x, _, direction, _ in rows[index].pins if direction == "down"] if index < len(rows) else []
    below = [(net, x) for net, x, _, direction, _ in rows[index - 1].pins if direction == "up"] if index > 0 else []
    above_nets, below_nets = {net for net, _ in above}, {net for net, _ in below}
    both = below_nets & above_nets
    # a stub from above must end above any stub from below that runs beside it
    higher = {net: set() for net in both}
    for net_a, x_a in above:
        for net_b, x_b in below:
            if net_a != net_b and net_a in both and net_b in both and abs(x_a - x_b) < 500:
                higher[net_a].add(net_b)
    middle = []
    while len(middle) < len(both):
        ready = sorted(net for net in both if net not in middle and higher[net] <= set(middle))
        if not ready:
            raise RuntimeError(f"channel {index}: stubs cross among {sorted(both - set(middle))}: "
                               f"{sorted((net, x) for net, x in above + below if net in both - set(middle))}")
        middle.append(ready[0])
    # switching nets at the channel's edges, analog nets towards its middle
    def rank(net):
        return 0 if net in SWITCHING else 1 if net in SUPPLIES else 2
    order = (sorted(below_nets - above_nets, key=lambda net: (rank(net), net)) + middle
             + sorted(above_nets - below_nets, key=lambda net: (-rank(net), net)))
    # a grounded track between any switching net and an analog neighbour
    shielded = []
    for net in order:
        if shielded and {rank(net), rank(shielded[-1])} == {0, 2}:
            shielded.append(f"shield {index} {len(shielded)}")
        shielded.append(net)
    return shielded


def width_of(net):
    return WIDE.get(net, TRACK)


def net_of(key):
    return "vss" if key.startswith("shield") else key


# rows and channels, bottom up
# rows end together beside the trunks, so that the tracks stay short
by_name = {row.name: row for row in rows}
for row in rows[1:]:
    row.arrange(0)
x_right = 2000 + max(row.x1 for row in rows[1:])
for row in rows[1:]:
    row.arrange(x_right - row.x1)

# each pass gate pair centred under its two inverters
pfd_row, gates = by_name["pfd"], by_name["pass gates"]
pair_width = sum(item.span for item in gates.items[1:4]) + gates.items[4].right
for marker, first in ((0, 2), (5, 10)):
    last = ly.cell("sg13g2_" + pfd_row.items[first + 1][0])
    centre = (pfd_row.cell_x[first] + pfd_row.cell_x[first + 1] + last.bbox().right - 240) // 2
    gates.items[marker] = ("at", centre - pair_width // 2)
gates.arrange(0)
y = 0
channels = []
for index in range(len(rows) + 1):
    tracks = channel_tracks(index)
    height = max(MIN_CHANNEL, SPACE + sum(width_of(net) + SPACE for net in tracks))
    position, placed = y + (height - SPACE - sum(width_of(net) + SPACE for net in tracks)) // 2 + SPACE, {}
    for net in tracks:
        placed[net] = position + width_of(net) // 2
        position += width_of(net) + SPACE
    channels.append({"y0": y, "y1": y + height, "tracks": placed})
    y += height
    if index < len(rows):
        rows[index].insert(y)
        y += rows[index].height()


def rows_box(names):
    chosen = [by_name[name] for name in names]
    return (min(row.x0 for row in chosen) - 1000, min(row.y0 for row in chosen) - 1000,
            x_right + 1000, max(row.y0 + row.height() for row in chosen) + 1000)


nring = rows_box(nmos_rows)
pring = rows_box(pmos_rows)
ring(*nring, "p")
ring(*pring, "n")
box("nwell", pring[0] - 240, pring[1] - 240, pring[2] + 240, pring[3] + 240)
for pmos, tie in ((gates.items[3], gates.items[4]), (gates.items[8], gates.items[9])):
    box("nwell", pmos.origin[0] - 400, gates.y0 + MARGIN - 400, tie.origin[0] + tie.right + 400, gates.y0 + MARGIN + 2000 + 400)

# tie bands across the channels inside each ring, so that no n+ lies over 20 um from a
# substrate tie (LU.b) and no p+ over 20 um from a well tie (LU.a)
for kind, area, names in (("p", nring, nmos_rows), ("n", pring, pmos_rows)):
    for index in range(1, len(rows)):
        if rows[index - 1].name in names and rows[index].name in names:
            middle = (channels[index]["y0"] + channels[index]["y1"]) // 2
            box("activ", area[0], middle - 350, area[2], middle + 350)
            box("m1", area[0], middle - 350, area[2], middle + 350)
            if kind == "p":
                box("psd", area[0] - 30, middle - 380, area[2] + 30, middle + 380)
            for x in range(area[0] + 1100, area[2] - 1099, 400):
                box("cont", x - 80, middle - 80, x + 80, middle + 80)

# metal2 of the placed units, for the clash check
for row in rows:
    if row.std:
        continue
    for item in row.transistors():
        for net, shape in item.metal2(*item.origin, item.flipped):
            metal["m2"].setdefault(net, pya.Region()).insert(shape)

# stubs from every pin to its track
uses = {}
for index, row in enumerate(rows):
    for net, x, pin_y, direction, extra in row.pins:
        channel = index + 1 if direction == "up" else index
        track_y = channels[channel]["tracks"][net]
        half = width_of(net) // 2
        if direction == "up":
            box("m2", x - STUB // 2, pin_y - extra, x + STUB // 2, track_y + max(half, 145), net)
        else:
            box("m2", x - STUB // 2, track_y - max(half, 145), x + STUB // 2, pin_y + extra, net)
        near = [other for other in uses.get(net, {}).get(channel, []) if abs(other - x) < 500]
        if near:
            # one cut for stubs of a net that land side by side
            box("m2", min([x] + near) - STUB // 2, track_y - max(half, 145), max([x] + near) + STUB // 2, track_y + max(half, 145), net)
        else:
            vias("via2", x - STUB // 2, track_y - half, x + STUB // 2, track_y + half, net)
        uses.setdefault(net, {}).setdefault(channel, []).append(x)

# trunks on metal4, right of the rows
trunk_x = {}
x = x_right + 3000
trunked = sorted(net for net in uses if len(uses[net]) > 1 or net in PORTS or net in {"vddd", "vssd"}
                 or any(net in cap[:2] for cap in capacitors))
# out beside the rows and vss, then the pump's analog nets, vdd, the enables and the pfd's nets last
def trunk_rank(net):
    classes = [{"out"}, {"vss"}, set(), {"vdd"}, ENABLES, {"vssd"}, PFD_NETS, {"vddd"}]
    return next((index for index, group in enumerate(classes) if net in group), 2), net


def trunk_left(net):
    return trunk_x[net] - width_of(net) // 2


def trunk_right(net):
    return trunk_x[net] + width_of(net) // 2


for net in sorted(trunked, key=trunk_rank):
    trunk_x[net] = x + width_of(net) // 2
    x += width_of(net) + 400
x_caps = x + 4000
reach = {net: [] for net in trunk_x}
for net, by_channel in uses.items():
    for channel, xs in by_channel.items():
        track_y = channels[channel]["tracks"][net]
        half = width_of(net) // 2
        end = trunk_right(net) if net in trunk_x else max(xs) + 145
        box("m3", min(xs) - 145, track_y - half, end, track_y + half, net)
        if net in trunk_x:
            vias("via3", trunk_left(net), track_y - half, trunk_right(net), track_y + half, net)
            reach[net].append(track_y)

for index, channel in enumerate(channels):
    for key, track_y in channel["tracks"].items():
        if key.startswith("shield"):
            start = min(x for net, by_channel in uses.items() for x in by_channel.get(index, [])) - 145
            box("m3", start, track_y - TRACK // 2, trunk_right("vss"), track_y + TRACK // 2, "vss")
            vias("via3", trunk_left("vss"), track_y - TRACK // 2, trunk_right("vss"), track_y + TRACK // 2, "vss")
            reach["vss"].append(track_y)

# ring ties to the supply trunks through metal3 at a row's height
for area, net, row_name in ((nring, "vss", "down sinks"), (pring, "vdd", "up sources")):
    row = by_name[row_name]
    strap_y = row.y0 + row.height() // 2
    band_x = area[2] - 350
    vias("via1", band_x - 200, strap_y - 500, band_x + 200, strap_y + 500, net)
    vias("via2", band_x - 200, strap_y - 500, band_x + 200, strap_y + 500, net)
    box("m3", band_x - 200, strap_y - 500, trunk_right(net), strap_y + 500, net)
    vias("via3", trunk_left(net), strap_y - 500, trunk_right(net), strap_y + 500, net)
    reach[net].append(strap_y)

# capacitors in a column right of the trunks: bottom plate by metal5, top plate by topmetal1
cap_y = channels[2]["y0"]
for top_net, bottom_net, side in capacitors:
    size = side * 1000
    device = ly.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(x_caps, cap_y)))
    strap_y = cap_y + 2000
    box("m5", trunk_left(bottom_net), strap_y - 500, x_caps, strap_y + 500, bottom_net)
    vias("via4", trunk_left(bottom_net), strap_y - 500, trunk_right(bottom_net), strap_y + 500, bottom_net)
    reach[bottom_net].append(strap_y)
    strap_y = cap_y + size - 2500
    tx = trunk_x[top_net]
    box("tm1", tx - 1000, strap_y - 1000, x_caps + 1000, strap_y + 1000)
    box("topvia1", tx - 210, strap_y - 210, tx + 210, strap_y + 210)
    box("m5", tx - 500, strap_y - 500, tx + 500, strap_y + 500, top_net)
    vias("via4", tx - width_of(top_net) // 2, strap_y - 500, tx + width_of(top_net) // 2, strap_y + 500, top_net)
    reach[top_net].append(strap_y)
    cap_y += size + 4000

# the pfd's supply meets the pump's only here, at the ports
join_y = max(channels[-1]["y1"], cap_y) + 1000
for digital, analog in (("vddd", "vdd"), ("vssd", "vss")):
    box("m5", trunk_left(digital), join_y - 500, trunk_right(analog), join_y + 500)
    for net in (digital, analog):
        vias("via4", trunk_left(net), join_y - 500, trunk_right(net), join_y + 500, net)
        reach[net].append(join_y)
    join_y += 2000

for net, x in trunk_x.items():
    half = width_of(net) // 2
    low, high = min(reach[net]) - 500, max(reach[net]) + 500
    if net in BOTTOM_PORTS:
        low = -1000
        box("m4_pin", x - half, low, x + half, low + 600)
        top.shapes(L["m4_label"]).insert(pya.Text(net, pya.Trans(x, low + 300)))
    elif net in PORTS:
        high = join_y
        box("m4_pin", x - half, high - 600, x + half, high)
        top.shapes(L["m4_label"]).insert(pya.Text(net, pya.Trans(x, high - 300)))
    box("m4", x - half, low, x + half, high, net)

# no two nets within spacing on the routing metals
problems = []
for layer, nets in metal.items():
    names = sorted(nets)
    for i, a in enumerate(names):
        grown = nets[a].sized(209)
        for b in names[i + 1:]:
            for clash in (grown & nets[b]).each_merged():
                problems.append(f"{layer}: {a} and {b} at {clash.bbox()}")
if problems:
    print("routing clashes:\n  " + "\n  ".join(problems[:60]))
    raise SystemExit(1)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
ly.write(OUT, options)
print(f"pfd_cp: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um, {len(trunk_x)} trunks")
