import os
import sys

import klayout.db as db


# kit helpers

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_PURPOSE = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# square pads meet the minimum area of each metal
MIN_WIDTH = {"Metal1": 0.3, "Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.38,
             "TopMetal1": 1.64, "TopMetal2": 2.0}

# cut size, cut space, lower and upper enclosure of the via above each metal
VIAS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}


class Kit:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top_name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            sys.exit(f"no pcell {name}")
        return cell

    def place(self, cell, x, y, mirror=False, parent=None):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), trans))

    def box(self, name, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, bottom, top, columns=1, rows=1, cell=None):
        # centred cuts and pads
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            metal = METALS[level]
            cut, size, space, below, above = VIAS[metal]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for i in range(columns):
                for j in range(rows):
                    cx = x - width / 2 + i * (size + space)
                    cy = y - height / 2 + j * (size + space)
                    self.box(cut, cx, cy, cx + size, cy + size, cell)
            for name, margin in ((metal, below), (METALS[level + 1], above)):
                pad_x = max(width / 2 + margin, MIN_WIDTH[name] / 2)
                pad_y = max(height / 2 + margin, MIN_WIDTH[name] / 2)
                self.box(name, x - pad_x, y - pad_y, x + pad_x, y + pad_y, cell)

    def pin(self, name, net, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        shapes = self.top.shapes(self.layer(name, PIN_PURPOSE))
        shapes.insert(db.DBox(x1, y1, x2, y2))
        shapes.insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# rows and channels

TRACK_PITCH = 0.6
MOS_CELLS = {}


# Fingers stand upright with the gate bar above, the source bar below and every drain lifted
# to Metal2, so the three terminals leave on separate layers and sides.
class Mos:
    def __init__(self, kit, kind, width, fingers):
        self.finger = round(width / fingers, 3)
        self.cell = kit.layout.create_cell(f"{kind}_w{width:g}_ng{fingers}")
        device = kit.pcell(kind, w=f"{width}u", l="0.13u", ng=fingers)
        kit.place(device, 0, 0, parent=self.cell)
        f = self.finger
        strips = [0.07 + 0.51 * k for k in range(fingers + 1)]
        self.width = strips[-1] + 0.23
        gates = [0.405 + 0.51 * k for k in range(fingers)]

        # gate bar
        kit.box("GatPoly", gates[0] - 0.15, f + 0.18, gates[-1] + 0.15, f + 0.48, self.cell)
        for g in gates:
            kit.box("Cont", g - 0.08, f + 0.25, g + 0.08, f + 0.41, self.cell)
        kit.box("Metal1", 0.07, f + 0.2, self.width - 0.07, f + 0.46, self.cell)

        # sources down to a bar
        sources = strips[0::2]
        for x in sources:
            kit.box("Metal1", x, -0.5, x + 0.16, 0, self.cell)
        kit.box("Metal1", sources[0], -0.5, sources[-1] + 0.16, -0.2, self.cell)

        # drains up to metal2
        self.drains = []
        count = max(1, int((f - 0.1 + 0.22) / 0.41))
        for x in strips[1::2]:
            kit.box("Metal1", x - 0.025, 0, x + 0.185, f, self.cell)
            kit.box("Metal2", x - 0.025, 0, x + 0.185, f, self.cell)
            start = f / 2 - (count * 0.41 - 0.22) / 2
            for i in range(count):
                y = start + i * 0.41
                kit.box("Via1", x - 0.015, y, x + 0.175, y + 0.19, self.cell)
            self.drains.append(x + 0.08)


# A channel is a stack of Metal3 tracks. A slot holds one net, or several nets over separate
# spans. A key ending in ' is the copy of a net that the pmos row above reaches, because nmos
# and pmos stubs at the same x would otherwise overlap on Metal2.
class Channel:
    def __init__(self, kit, slots, y, x1, x2):
        self.kit = kit
        self.y, self.span, self.gates = {}, {}, {}
        for i, slot in enumerate(slots):
            for key, start, end in ([(slot, x1, x2)] if isinstance(slot, str) else slot):
                self.y[key] = y + 0.35 + i * TRACK_PITCH
                self.span[key] = (start, end)
        self.top = y + 0.35 + (len(slots) - 1) * TRACK_PITCH + 0.4

    def track(self, net, pmos=False):
        if pmos and net + "'" in self.y:
            return self.y[net + "'"]
        return self.y[net]

    def draw(self):
        for key, y in self.y.items():
            x1, x2 = self.span[key]
            self.kit.box("Metal3", x1, y - 0.19, x2, y + 0.19)

    def jumper(self, net, x):
        # joins the nmos and pmos copies of a net
        low, high = self.y[net], self.y[net + "'"]
        self.kit.box("Metal4", x - 0.15, low, x + 0.15, high)
        self.kit.via(x, low, "Metal3", "Metal4")
        self.kit.via(x, high, "Metal3", "Metal4")


# Devices are (width, fingers, drain, gate, source, body); a bare number moves the next one to
# that x. The nmos row sits below its channel and the pmos row above it, mirrored.
class Row:
    def __init__(self, kit, devices, x, pmos):
        self.kit, self.devices, self.x0, self.pmos = kit, devices, x, pmos
        self.fmax = max(round(d[0] / d[1], 3) for d in devices if not isinstance(d, (int, float)))

    def mos(self, width, fingers):
        key = ("pmos" if self.pmos else "nmos", width, fingers)
        if key not in MOS_CELLS:
            MOS_CELLS[key] = Mos(self.kit, *key)
        return MOS_CELLS[key]

    def span(self):
        return self.fmax + 0.48, 1.31 if self.pmos else 1.03

    def draw(self, base, channel, pitch=None):
        kit, sign = self.kit, (-1 if self.pmos else 1)

        def box(name, x1, y1, x2, y2):
            kit.box(name, x1, base + sign * y1, x2, base + sign * y2)

        def stub(x, y, net):
            track = channel.track(net, self.pmos)
            kit.via(x, base + sign * y, "Metal1", "Metal2")
            kit.box("Metal2", x - 0.1, base + sign * y, x + 0.1, track)
            kit.via(x, track, "Metal2", "Metal3")

        x = self.x0
        group = right = None
        for device in self.devices:
            if isinstance(device, (int, float)):
                x = device
                continue
            width, fingers, drain, gate, source, body = device
            if body != group:
                if group is not None:
                    self.close_group(box, stub, x_start, right, group)
                    x += 1.4
                group, x_start = body, x
                x += 1.0
            mos = self.mos(width, fingers)
            f = mos.finger
            kit.place(mos.cell, x, base, mirror=self.pmos)
            box("Metal1", x - 0.6, -0.5, x + 0.23, -0.2)
            stub(x - 0.4, -0.35, source)
            box("Metal1", x + mos.width - 0.07, f + 0.2, x + mos.width + 0.64, f + 0.46)
            stub(x + mos.width + 0.45, f + 0.33, gate)
            channel.gates.setdefault(gate, []).append(
                (x + mos.width + 0.45, base + sign * (f + 0.33), channel.track(gate, self.pmos)))
            for drain_x in mos.drains:
                track = channel.track(drain, self.pmos)
                kit.box("Metal2", x + drain_x - 0.105, base + sign * f, x + drain_x + 0.105, track)
                kit.via(x + drain_x, track, "Metal2", "Metal3")
            right = x + mos.width
            x += pitch or (mos.width + 1.6)
        self.close_group(box, stub, x_start, right, group)

    def close_group(self, box, stub, x1, x2, body):
        # body tap
        box("Activ", x1 - 0.3, -1.0, x2, -0.7)
        box("Metal1", x1 - 0.3, -1.0, x2, -0.7)
        count = int((x2 - x1 + 0.3 - 0.14 + 0.18) / 0.34)
        for i in range(count):
            cx = x1 - 0.3 + 0.07 + i * 0.34
            box("Cont", cx, -0.93, cx + 0.16, -0.77)
        if self.pmos:
            box("NWell", x1 - 0.61, -1.31, x2 + 0.31, self.fmax + 0.31)
        else:
            box("pSD", x1 - 0.33, -1.03, x2 + 0.03, -0.67)
        stub(x1, -0.85, body)


def double_row(kit, nmos, pmos, keys, x, y, x2, pitch=None):
    row = Row(kit, nmos, x, False)
    near, far = row.span()
    base = y + far
    channel = Channel(kit, keys, base + near + 0.2, x - 1.5, x2)
    row.draw(base, channel, pitch)
    top = channel.top
    if pmos:
        row = Row(kit, pmos, x, True)
        near, far = row.span()
        row.draw(channel.top + 0.2 + near, channel, pitch)
        top = channel.top + 0.2 + near + far
    return channel, top


# stage1_sampler

CELL = "stage1_sampler"
WIDTH = 70.5
STRAP = 1.2

PITCH = 11.0
UNIT = 9.13
BOOST = 22.0
ARRAY_X = 1.0
ARRAY_Y = 23.8
HEIGHT = ARRAY_Y + 5 * PITCH + UNIT + 1.2

# core of the ring, (column, row): (bottom plate, summing node)
CORE = {
    (1, 4): ("bap", "sum1p"), (2, 4): ("bbn", "sum1n"),
    (1, 3): ("bfn", "sum1n"), (2, 3): ("bfp", "sum1p"),
    (1, 2): ("bfn", "sum1n"), (2, 2): ("bfp", "sum1p"),
    (1, 1): ("bbp", "sum1p"), (2, 1): ("ban", "sum1n"),
}
# summing lines on TopMetal2 over each core row, above or below its centre
SUM_OFFSET = 3.0
SUM_SIGN = {4: 1, 3: 1, 2: -1, 1: -1}

# metal4 tracks that run across channels, by x
# p1 falls after the top plates open, so it runs halfway between the two summing risers (TopMetal1,
# 46.375 and 49.975) and couples nearly alike into both; under the sum1p riser's edge it put 0.99 fF on
# sum1p against 0.16 fF on sum1n, an input offset of about 0.6 LSB; here 0.36 against 0.48 fF. The static
# cal_short takes its place.
PLATES = {"bap": 14.165, "bfn": 17.165, "bbp": 20.165, "bbn": 25.165, "bfp": 28.165, "ban": 31.165}
SPINES = {
    "avdd": 2.0, "avss": 2.8, "inp": 3.6, "inn": 4.4, "vcm": 5.2, "refp": 6.0, "refn": 6.8,
    "p2": 7.6, "p2b": 8.4, "gatep": 9.2, "gaten": 22.6, "cal_short": 47.2, "p1": 48.175,
    "short": 48.8, "shortb": 49.6, "vtop": 53.0, "tp1": 55.0, "tpl": 56.0,
}
RIGHT_AVSS = 66.2
RIGHT_AVDD = 67.0
LOGIC_X = 47.0
TOP_PORTS = ["inp", "inn", "vcm", "refp", "refn", "vtop", "p1", "p2", "p2b", "cal_short"]
# tp1 enters at the left corner, and tpl leaves beside it for the decision part
CORNER = {"tp1": (0.5, HEIGHT - 2.0), "tpl": (1.1, HEIGHT - 2.6)}
# as high as the strap allows, to keep tp1 short
TOP_PLATE_Y = 66.0

# wire from a top-edge port to its farthest gate, by net, read by stage1.py
PATHS = {}


def unit_origin(column, row):
    return ARRAY_X + 0.6 + column * PITCH, ARRAY_Y + 0.6 + row * PITCH


def draw_array(kit):
    unit = kit.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for column in range(4):
        for row in range(6):
            kit.place(unit, *unit_origin(column, row))

    # dummy ring
    # Both plates of every dummy go to avss, so LVS drops the dummies as shorted devices.
    right = ARRAY_X + 3 * PITCH + UNIT + 1.2
    top = ARRAY_Y + 5 * PITCH + UNIT + 1.2
    for row in (0, 5):
        y = ARRAY_Y + row * PITCH
        kit.box("Metal5", ARRAY_X, y, right, y + UNIT + 1.2)
    for column in (0, 3):
        x = ARRAY_X + column * PITCH
        kit.box("Metal5", x, ARRAY_Y, x + UNIT + 1.2, top)
    ring = [(c, 0) for c in range(4)] + [(3, r) for r in range(1, 6)] + \
           [(c, 5) for c in range(2, -1, -1)] + [(0, r) for r in range(4, 0, -1)]
    middle = UNIT / 2
    for (c1, r1), (c2, r2) in zip(ring, ring[1:]):
        x1, y1 = unit_origin(c1, r1)
        x2, y2 = unit_origin(c2, r2)
        kit.box("TopMetal1", min(x1, x2) + middle - 1.0, min(y1, y2) + middle - 1.0,
                max(x1, x2) + middle + 1.0, max(y1, y2) + middle + 1.0)
    x, y = unit_origin(1, 0)
    kit.via(x - (PITCH - UNIT) / 2, y + middle, "Metal5", "TopMetal1")
    kit.via(SPINES["avss"], ARRAY_Y + 0.3, "Metal4", "Metal5")

    # bottom plates
    # Via4 lands on the Metal5 rim outside the MIM, where Magic reads plain Metal5 and not the
    # capacitor layer.
    for (column, row), (plate, _) in CORE.items():
        y = unit_origin(column, row)[1]
        kit.via(PLATES[plate], y - 0.33, "Metal4", "Metal5", columns=2)

    # summing nodes
    # Each side gets four full-width lines, one riser and one exit of the same lengths, so the
    # wiring capacitance, which sets the feedback factor, is equal on both sides.
    right_plate = unit_origin(3, 0)[0] + UNIT - 0.155
    riser = {"sum1p": right_plate + 2.8, "sum1n": right_plate + 6.4}
    line_left = unit_origin(1, 0)[0] + 0.5
    line_right = riser["sum1n"] + 1.0
    levels = {}
    for (column, row), (_, net) in CORE.items():
        x, y = unit_origin(column, row)
        sign = SUM_SIGN[row] if net == "sum1p" else -SUM_SIGN[row]
        line_y = y + middle + sign * SUM_OFFSET
        kit.box("TopMetal2", line_left, line_y - 1.0, line_right, line_y + 1.0)
        kit.via(x + middle, line_y, "TopMetal1", "TopMetal2")
        kit.via(riser[net], line_y, "TopMetal1", "TopMetal2")
        levels.setdefault(net, []).append(line_y)
    exits = {"sum1p": unit_origin(0, 5)[1] + middle, "sum1n": unit_origin(0, 0)[1] + middle}
    for net, x in riser.items():
        kit.via(x, exits[net], "TopMetal1", "TopMetal2")
        kit.box("TopMetal2", riser["sum1p"] - 1.0, exits[net] - 1.0, WIDTH - 2.0, exits[net] + 1.0)
        kit.pin("TopMetal2", net, WIDTH - 2.0, exits[net] - 1.0, WIDTH, exits[net] + 1.0)
        levels[net].append(exits[net])
    return riser, levels


def gate_pair(a, en, enb, b, fingers=1):
    return (2 * fingers, fingers, a, en, b, "avss"), (4 * fingers, 2 * fingers, a, enb, b, "avdd")


def bootstrap(vin, gate, top, bottom, x, guard):
    nmos = [(2, 1, bottom, "sampleb", "avss", "avss"), (1, 1, x, "sample", bottom, "avss"),
            (1, 1, x, gate, bottom, "avss"), (2, 1, vin, gate, bottom, "avss"),
            (1.5, 1, vin, "sample", bottom, "avss"), (4, 2, "avdd", "sample", guard, "avss"),
            (4, 2, gate, "avdd", guard, "avss"), (4, 2, guard, "sampleb", "avss", "avss")]
    pmos = [(2, 1, top, gate, "avdd", top), (4, 2, gate, x, top, top)]
    release = (1, 1, x, "sample", "avdd", "avdd")
    return nmos, pmos, release


def spine(kit, net, x, y1, y2, channels):
    kit.box("Metal4", x - 0.19, min(y1, y2), x + 0.19, max(y1, y2))
    for channel in channels:
        for key, y in channel.y.items():
            if key.rstrip("'") == net and min(y1, y2) <= y <= max(y1, y2):
                kit.via(x, y, "Metal3", "Metal4")


def draw_band(kit):
    boot_p, boot_p_pmos, release_p = bootstrap("inp", "gatep", "topp", "bottomp", "xp", "guardp")
    boot_n, boot_n_pmos, release_n = bootstrap("inn", "gaten", "topn", "bottomn", "xn", "guardn")
    logic_n = [(0.5, 1, "calb", "cal_short", "avss", "avss"),
               (1, 1, "sampleb", "p1", "mid1", "avss"), (1, 1, "mid1", "calb", "avss", "avss"),
               (0.5, 1, "sample", "sampleb", "avss", "avss"),
               (1, 1, "shortb", "p1", "mid2", "avss"), (1, 1, "mid2", "cal_short", "avss", "avss"),
               (0.5, 1, "short", "shortb", "avss", "avss")]
    logic_p = [(1, 1, "calb", "cal_short", "avdd", "avdd"),
               (1, 1, "sampleb", "p1", "avdd", "avdd"), (1, 1, "sampleb", "calb", "avdd", "avdd"),
               (1, 1, "sample", "sampleb", "avdd", "avdd"),
               (1, 1, "shortb", "p1", "avdd", "avdd"), (1, 1, "shortb", "cal_short", "avdd", "avdd"),
               (1, 1, "short", "shortb", "avdd", "avdd")]
    nmos = boot_p + boot_n + [LOGIC_X] + logic_n
    pmos = boot_p_pmos + [release_p, release_n] + boot_n_pmos + [LOGIC_X] + logic_p

    left, split, right = 1.5, LOGIC_X - 0.8, WIDTH - 0.5

    def shared(boot, logic=None):
        return [(boot, left, split - 0.2)] + ([(logic, split + 0.2, right)] if logic else [])

    # each bootstrap keeps its own nets together, away from the other side's boosted gate
    slots = ["avss", "sampleb", "sample", "avdd",
             shared("inp", "mid1"), shared("gatep", "mid2"), shared("xp", "calb"),
             shared("bottomp", "cal_short"), shared("guardp", "p1"), shared("guardn", "shortb"),
             shared("bottomn", "short"), shared("xn"), shared("gaten"), shared("inn"),
             "sample'", "avdd'",
             shared("gatep'", "calb'"), shared("xp'", "cal_short'"), shared("topp", "p1'"),
             shared("topn", "shortb'"), shared("xn'", "short'"), shared("gaten'", "sampleb'")]
    channel, top = double_row(kit, nmos, pmos, slots, 3.0, 1.5, right)
    for net, x in (("xp", 44.9), ("xn", 45.5), ("sample", 46.4), ("sampleb", 50.4), ("calb", 51.2)):
        channel.jumper(net, x)

    # boost capacitors over their own switches
    # The top plate leaves on a TopMetal1 arm to a separate Metal5 island, because a TopVia1 on
    # the capacitor's own Metal5 would short it to the bottom plate.
    boost = kit.pcell("cmim", w=f"{BOOST}u", l=f"{BOOST}u")
    for x, bottom, drop, top_net, island, arm_y in ((1.6, "bottomp", 12.0, "topp", 25.2, 7.0),
                                                     (28.8, "bottomn", 30.0, "topn", 27.2, 14.0)):
        kit.place(boost, x, 0.6)
        kit.via(drop, 0.3, "Metal4", "Metal5")
        kit.box("Metal4", drop - 0.15, 0.3, drop + 0.15, channel.y[bottom])
        kit.via(drop, channel.y[bottom], "Metal3", "Metal4")
        plate = x + BOOST - 0.155 if island > x else x + 0.155
        kit.box("TopMetal1", min(plate - 0.5, island - 0.63), arm_y - 0.82,
                max(plate + 0.5, island + 0.63), arm_y + 0.82)
        kit.via(island, arm_y, "Metal5", "TopMetal1")
        kit.box("Metal5", island - 0.35, arm_y, island + 0.35, channel.y[top_net])
        kit.via(island, channel.y[top_net], "Metal3", "Metal5")
    return channel, top


# The feedback gates are four times the others (spice/stage1.sp), so the second one starts past the
# first's eight pmos fingers (4.38 um) and the usual 1.6 um gap, in place of the 2.92 um pitch; a row's
# first device sits 1 um right of its start, past the body tap's end.
FEEDBACK_GAP = 3.0 + 1.0 + 8 * 2.92 + 4.38 + 1.6


def draw_switches(kit, y):
    columns_a = [("bap", "enap", "enapb", "refp"), ("ban", "enap", "enapb", "refn"),
                 ("bap", "enam", "enamb", "refn"), ("ban", "enam", "enamb", "refp"),
                 ("bap", "enaz", "enazb", "vcm"), ("ban", "enaz", "enazb", "vcm"),
                 ("bap", "short", "shortb", "vcm"), ("ban", "short", "shortb", "vcm"),
                 ("bfp", "p2", "p2b", "outp", 4), FEEDBACK_GAP, ("bfn", "p2", "p2b", "outn", 4)]
    columns_b = [("bbp", "enbp", "enbpb", "refp"), ("bbn", "enbp", "enbpb", "refn"),
                 ("bbp", "enbm", "enbmb", "refn"), ("bbn", "enbm", "enbmb", "refp"),
                 ("bbp", "enbz", "enbzb", "vcm"), ("bbn", "enbz", "enbzb", "vcm"),
                 ("bbp", "short", "shortb", "vcm"), ("bbn", "short", "shortb", "vcm"),
                 ("bfp", "short", "shortb", "vcm"), ("bfn", "short", "shortb", "vcm")]
    right = ARRAY_X + 3 * PITCH + UNIT + 1.2
    channels = []
    for columns, lower, middle, upper in (
            (columns_a, ["avss", "enap", "enam", "enaz", "short", "p2"],
             ["bap", "ban", "bfp", "bfn", "refp", "refn", "vcm", "outp", "outn"],
             ["enapb", "enamb", "enazb", "shortb", "p2b", "avdd"]),
            (columns_b, ["avss", "enbp", "enbm", "enbz", "short"],
             ["bbp", "bbn", "bfp", "bfn", "refp", "refn", "vcm"],
             ["enbpb", "enbmb", "enbzb", "shortb", "avdd"])):
        # a bare number moves the next pair to that x in both rows
        pairs = [(column, column) if isinstance(column, float) else gate_pair(*column) for column in columns]
        channel, top = double_row(kit, [n for n, _ in pairs], [p for _, p in pairs],
                                  lower + middle + upper, 3.0, y, right, pitch=2.92)
        for key in channel.y:
            if key.startswith("en"):
                channel.span[key] = (0.0, right)
                kit.pin("Metal3", key, 0.0, channel.y[key] - 0.15, 0.6, channel.y[key] + 0.15)
            if key in ("outp", "outn"):
                channel.span[key] = (1.5, WIDTH)
                kit.pin("Metal3", key, WIDTH - 0.6, channel.y[key] - 0.15, WIDTH, channel.y[key] + 0.15)
            if key in ("short", "shortb"):
                channel.span[key] = (1.5, SPINES["shortb"] + 0.4)
        channels.append(channel)
        y = top + 0.3
        if len(channels) == 1:
            inputs = [(24, 8, "bfp", "gatep", "inp", "avss"), (12, 4, "bbp", "gatep", "inp", "avss"),
                      (12, 4, "bap", "gatep", "inp", "avss"), (12, 4, "ban", "gaten", "inn", "avss"),
                      (12, 4, "bbn", "gaten", "inn", "avss"), (24, 8, "bfn", "gaten", "inn", "avss")]
            keys = ["gatep", "inp", "avss", "inn", "gaten", "bap", "bbp", "bfp", "ban", "bbn", "bfn"]
            channel, top = double_row(kit, inputs, [], keys, 3.0, y, right)
            channels.append(channel)
            y = top + 0.3
    return channels


def draw_top_plate(kit, y):
    nmos = [(8, 2, "tpb", "tp1", "avss", "avss"), (22, 5, "tpl", "tpb", "avss", "avss"),
            (8, 2, "sum1p", "tpl", "vtop", "avss"), (20, 5, "sum1p", "tpl", "sum1n", "avss"),
            (20, 5, "sum1n", "tpl", "sum1p", "avss"), (8, 2, "sum1n", "tpl", "vtop", "avss")]
    pmos = [(16, 4, "tpb", "tp1", "avdd", "avdd"), (44, 11, "tpl", "tpb", "avdd", "avdd")]
    # the summing tracks see the same neighbours, with a spare avss copy as the upper one
    keys = ["tp1", "tpb", "tpl", "avss", "sum1p", "vtop", "sum1n", "avss'", "tp1'", "tpb'", "tpl'", "avdd'"]
    channel, top = double_row(kit, nmos, pmos, keys, 47.0, y, WIDTH - 0.5)
    channel.jumper("tpb", 61.0)
    channel.jumper("tpl", 61.8)
    return channel, top


def main():
    kit = Kit(CELL)
    for name in ("Metal1", "Metal2"):
        kit.pin(name, "avss", 0, 0, WIDTH, STRAP)
        kit.pin(name, "avdd", 0, HEIGHT - STRAP, WIDTH, HEIGHT)
    riser, levels = draw_array(kit)
    band, _ = draw_band(kit)
    switches = draw_switches(kit, ARRAY_Y + 0.3)
    top_plate, _ = draw_top_plate(kit, TOP_PLATE_Y)
    channels = [band] + switches + [top_plate]
    for channel in channels:
        channel.draw()

    # summing risers, same span on both sides
    # The avss shield right of the sum1n riser matches the dummy column left of the sum1p riser.
    heights = [top_plate.y["sum1p"], top_plate.y["sum1n"]] + levels["sum1p"] + levels["sum1n"]
    low, high = min(heights) - 0.82, max(heights) + 0.82
    for net, x in riser.items():
        kit.box("TopMetal1", x - 0.82, low, x + 0.82, high)
        kit.via(x, top_plate.y[net], "Metal3", "TopMetal1")
    dummy_edge = unit_origin(3, 0)[0] + UNIT - 0.155
    shield_left = riser["sum1n"] + 0.82 + (riser["sum1p"] - 0.82 - dummy_edge)
    kit.box("TopMetal1", shield_left, ARRAY_Y + 0.6, shield_left + 1.64, high)
    kit.box("TopMetal1", dummy_edge - 1.0, ARRAY_Y + 0.6, shield_left + 1.64, ARRAY_Y + 2.24)

    # bottom plates
    for plate, x in PLATES.items():
        units = [(c, r) for (c, r), (p, _) in CORE.items() if p == plate]
        y_top = unit_origin(*max(units, key=lambda unit: unit[1]))[1] - 0.33
        tracks = [c.y[plate] for c in switches if plate in c.y]
        y_low, y_high = min(tracks + [y_top]), max(tracks + [y_top])
        kit.box("Metal4", x - 0.3, y_low, x + 0.3, y_high)
        spine(kit, plate, x, y_low, y_high, switches)

    # supplies
    kit.via(SPINES["avss"], STRAP / 2, "Metal1", "Metal4")
    spine(kit, "avss", SPINES["avss"], STRAP / 2, switches[-1].y["avss"], channels[:-1])
    kit.via(SPINES["avdd"], HEIGHT - STRAP / 2, "Metal1", "Metal4")
    spine(kit, "avdd", SPINES["avdd"], HEIGHT - STRAP / 2, band.y["avdd"], channels[:-1])
    kit.via(RIGHT_AVSS, STRAP / 2, "Metal1", "Metal4")
    spine(kit, "avss", RIGHT_AVSS, STRAP / 2, top_plate.y["avss'"], [band, top_plate])
    kit.via(RIGHT_AVDD, HEIGHT - STRAP / 2, "Metal1", "Metal4")
    spine(kit, "avdd", RIGHT_AVDD, HEIGHT - STRAP / 2, top_plate.y["avdd'"], [top_plate])

    # ports from the top edge
    for net in TOP_PORTS:
        x = SPINES[net]
        targets = [c for c in channels if net in c.y or net + "'" in c.y]
        low = min(c.y.get(net, c.y.get(net + "'")) for c in targets)
        spine(kit, net, x, HEIGHT, low, targets)
        kit.pin("Metal4", net, x - 0.15, HEIGHT - 1.0, x + 0.15, HEIGHT)

    # tp1 and tpl at the left corner
    for net, (x_corner, y_run) in CORNER.items():
        kit.pin("Metal4", net, x_corner - 0.15, HEIGHT - 1.0, x_corner + 0.15, HEIGHT)
        kit.box("Metal4", x_corner - 0.15, y_run, x_corner + 0.15, HEIGHT)
        kit.via(x_corner, y_run, "Metal3", "Metal4")
        kit.box("Metal3", x_corner - 0.15, y_run - 0.15, SPINES[net] + 0.15, y_run + 0.15)
        kit.via(SPINES[net], y_run, "Metal3", "Metal4")
        spine(kit, net, SPINES[net], y_run, top_plate.y[net], [top_plate])
    x_corner, y_run = CORNER["tp1"]
    x = SPINES["tp1"]
    reach = max(y_run - track + abs(x - gate_x) + abs(track - gate_y)
                for gate_x, gate_y, track in top_plate.gates["tp1"])
    PATHS["tp1"] = HEIGHT - y_run + x - x_corner + reach

    # nets between channels
    for net in ("gatep", "gaten"):
        spine(kit, net, SPINES[net], band.y[net], switches[1].y[net], [band, switches[1]])
    for net in ("short", "shortb"):
        spine(kit, net, SPINES[net], band.y[net], switches[2].y[net], [band] + switches)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit.write(os.path.join(root, "build", "layout", f"{CELL}.gds"))


main()
