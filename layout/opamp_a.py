import os
import sys

import klayout.db as db


# kit helpers

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIA = 0.19
VIA_END = 0.05
VIA_SIDE = 0.01


class Kit:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose == "pin":
            datatype = 2
        elif purpose == "label":
            datatype = 25
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"no pcell {name}")
        return cell

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))

    def via(self, level, x, y, lower="h", upper="h"):
        # level 1 joins metal1 and metal2; pads run long along each wire's direction
        half = VIA / 2
        self.box(f"via{level}", x - half, y - half, x + half, y + half)
        for metal, direction in ((METALS[level - 1], lower), (METALS[level], upper)):
            long = half + VIA_END
            short = half + (VIA_SIDE if metal == "metal1" else 0.005)
            if direction == "h":
                self.box(metal, x - long, y - short, x + long, y + short)
            elif direction == "v":
                self.box(metal, x - short, y - long, x + short, y + long)
            else:
                self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, low, high, x, y, direction="v"):
        # pads between the ends are squares of the least metal area
        for level in range(low, high):
            lower = direction if level == low else "square"
            upper = direction if level + 1 == high else "square"
            self.via(level, x, y, lower, upper)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.top.shapes(self.layer(metal, "pin")).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(metal, "label")).insert(
            db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# op-amp a

TRACK = 0.42
BAR_LOW = 0.18
BAR_HIGH = 0.55
BAR_CONTACT = 0.365
DEVICE_GAP = 0.8
STRAP = 1.2


class Device:

    def __init__(self, name, kind, w, l, ng, d, g, s, nets=None, gate_nets=None):
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.finger = w / ng
        pitch = l + 0.38
        self.width = ng * pitch + 0.3
        self.columns = [0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [0.34 + i * pitch + l / 2 for i in range(ng)]
        self.column_nets = nets or [s if i % 2 == 0 else d for i in range(ng + 1)]
        self.gate_nets = gate_nets or [g] * ng
        self.x = 0.0
        self.top = 0.0

    @property
    def bottom(self):
        return self.top - self.finger


class Gateless:
    # a row member with source-drain columns only, no gates

    def __init__(self, name, kind, width, height, columns, column_nets):
        self.name, self.kind = name, kind
        self.width = width
        self.finger = height
        self.columns = columns
        self.column_nets = column_nets
        self.gates, self.gate_nets = [], []
        self.x = 0.0
        self.top = 0.0

    @property
    def bottom(self):
        return self.top - self.finger


class Resistor(Gateless):
    # an rppd laid on its side, its heads taken as two columns

    def __init__(self, name, w, l, left, right):
        super().__init__(name, "rppd", l + 0.86, w, [0.15, l + 0.71], [left, right])
        self.w, self.l = w, l


class Tie(Gateless):
    # a substrate tie standing in a row like a one-column device, its column on avss

    def __init__(self, name, height):
        super().__init__(name, "ptap", TAP_WIDTH, height, [TAP_WIDTH / 2], ["avss"])


def devices():
    input_nets = ["tail"]
    input_gates = ["tail"]
    # pairs of fingers around a shared drain, common centroid, a dummy at each end
    for side in "ABBAABBA":
        drain, gate = ("fold_n", "gate_p") if side == "A" else ("fold_p", "gate_n")
        input_nets += ["tail", drain]
        input_gates += [gate, gate]
    input_nets += ["tail", "tail"]
    input_gates += ["tail"]
    pair = Device("input", "pmos", 72, 0.2, 18, None, None, None, nets=input_nets, gate_nets=input_gates)

    rows = {
        "sinks": [
            Device("bias_diode", "nmos", 4, 1, 1, "ib", "ib", "avss"),
            Device("bias_psink", "nmos", 4, 1, 1, "vbp", "ib", "avss"),
            Device("sink_p", "nmos", 40, 1, 10, "fold_p", "ib", "avss"),
            Device("sink_n", "nmos", 40, 1, 10, "fold_n", "ib", "avss"),
            Device("bias_csink", "nmos", 4, 1, 1, "vcp", "ib", "avss"),
            Device("bias_cndiode", "nmos", 0.7, 2, 1, "vcn", "vcn", "avss"),
        ],
        "pulls": [
            Device("pull_p", "nmos", 38, 0.5, 19, "outp", "cm_ctrl", "avss"),
            Device("cascn_p", "nmos", 8, 0.3, 2, "first_p", "vcn", "fold_p"),
            Device("cascn_n", "nmos", 8, 0.3, 2, "first_n", "vcn", "fold_n"),
            Device("pull_n", "nmos", 38, 0.5, 19, "outn", "cm_ctrl", "avss"),
        ],
        "switches": [
            Resistor("zero_p", 1, 5.5, "comp_p", "first_p"),
            Device("switch_ap", "nmos", 2, 0.13, 1, "ina_p", "pa", "gate_p"),
            Device("switch_an", "nmos", 2, 0.13, 1, "ina_n", "pa", "gate_n"),
            Device("refresh_a1", "nmos", 0.5, 0.13, 1, "top_ap", "pa", "cm_ctrl"),
            Device("refresh_a3", "nmos", 0.5, 0.13, 1, "top_ap", "pb", "ib"),
            Device("refresh_b1", "nmos", 0.5, 0.13, 1, "top_bp", "pb", "cm_ctrl"),
            Device("refresh_b3", "nmos", 0.5, 0.13, 1, "top_bp", "pa", "ib"),
            Device("refresh_a5", "nmos", 1, 0.13, 1, "bottom_ap", "pa", "outp"),
            Device("refresh_a9", "nmos", 1, 0.13, 1, "bottom_ap", "pb", "vcm"),
            Device("refresh_b5", "nmos", 1, 0.13, 1, "bottom_bp", "pb", "outp"),
            Device("refresh_b9", "nmos", 1, 0.13, 1, "bottom_bp", "pa", "vcm"),
            # the strip under avss alone would leave this row's top edge 20.04 um from a substrate
            # tie, beyond the 20 um of LU.b; with this tie on the axis the farthest is 16.10 um
            Tie("switch_tie", 2),
            Device("refresh_b11", "nmos", 1, 0.13, 1, "bottom_bn", "pa", "vcm"),
            Device("refresh_b7", "nmos", 1, 0.13, 1, "bottom_bn", "pb", "outn"),
            Device("refresh_a11", "nmos", 1, 0.13, 1, "bottom_an", "pb", "vcm"),
            Device("refresh_a7", "nmos", 1, 0.13, 1, "bottom_an", "pa", "outn"),
            Device("refresh_b4", "nmos", 0.5, 0.13, 1, "top_bn", "pa", "ib"),
            Device("refresh_b2", "nmos", 0.5, 0.13, 1, "top_bn", "pb", "cm_ctrl"),
            Device("refresh_a4", "nmos", 0.5, 0.13, 1, "top_an", "pb", "ib"),
            Device("refresh_a2", "nmos", 0.5, 0.13, 1, "top_an", "pa", "cm_ctrl"),
            Device("switch_bn", "nmos", 2, 0.13, 1, "inb_n", "pb", "gate_n"),
            Device("switch_bp", "nmos", 2, 0.13, 1, "inb_p", "pb", "gate_p"),
            Resistor("zero_n", 1, 5.5, "first_n", "comp_n"),
        ],
        "cascodes": [
            Device("refresh_a6", "pmos", 2, 0.13, 1, "bottom_ap", "pab", "outp"),
            Device("refresh_a10", "pmos", 2, 0.13, 1, "bottom_ap", "pbb", "vcm"),
            Device("refresh_b6", "pmos", 2, 0.13, 1, "bottom_bp", "pbb", "outp"),
            Device("refresh_b10", "pmos", 2, 0.13, 1, "bottom_bp", "pab", "vcm"),
            Device("bias_pdiode", "pmos", 4, 0.5, 1, "vbp", "vbp", "avdd"),
            Device("cascp_p", "pmos", 12, 0.3, 2, "first_p", "vcp", "upper_p"),
            pair,
            Device("cascp_n", "pmos", 12, 0.3, 2, "first_n", "vcp", "upper_n"),
            Device("bias_csource", "pmos", 4, 0.5, 1, "vcn", "vbp", "avdd"),
            Device("bias_cpdiode", "pmos", 2.5, 2, 1, "vcp", "vcp", "avdd"),
            Device("refresh_b12", "pmos", 2, 0.13, 1, "bottom_bn", "pab", "vcm"),
            Device("refresh_b8", "pmos", 2, 0.13, 1, "bottom_bn", "pbb", "outn"),
            Device("refresh_a12", "pmos", 2, 0.13, 1, "bottom_an", "pbb", "vcm"),
            Device("refresh_a8", "pmos", 2, 0.13, 1, "bottom_an", "pab", "outn"),
        ],
        "drivers": [
            Device("load_pp", "pmos", 7, 0.3, 2, "upper_p", "first_p", "avdd"),
            Device("load_pn", "pmos", 7, 0.3, 2, "upper_p", "first_n", "avdd"),
            Device("drive_p", "pmos", 63, 0.3, 18, "outp", "first_p", "avdd"),
            Device("tail", "pmos", 48, 0.5, 12, "tail", "vbp", "avdd"),
            Device("drive_n", "pmos", 63, 0.3, 18, "outn", "first_n", "avdd"),
            Device("load_nn", "pmos", 7, 0.3, 2, "upper_n", "first_n", "avdd"),
            Device("load_np", "pmos", 7, 0.3, 2, "upper_n", "first_p", "avdd"),
        ],
    }
    return rows, pair


# rows from avss up: name, side of the gate bars, gate tracks, source-drain tracks below or above the devices
ROWS = [
    ("sinks", "top", 2, 0),
    ("pulls", "top", 2, 2),
    ("switches", "top", 4, 11),
    ("cascodes", "top", 5, 2),
    ("drivers", "bottom", 3, 2),
]
DIRECT = {"sinks": "avss", "drivers": "avdd"}
PAIR_GAP = 3.6
TAP_GAP = 0.6
TAP_WIDTH = 0.36
ROW_CLEARANCE = 0.5
# the six sense and bank capacitors side by side set the least width
MIN_WIDTH = 52.0
WELL_SPACE = 1.8
WELL_ENCLOSURE = 0.31


def place_rows(rows, pair):
    widths = {}
    for name, row in rows.items():
        x = 0.0
        for i, device in enumerate(row):
            if i:
                x += PAIR_GAP if device is pair or row[i - 1] is pair else DEVICE_GAP
            device.x = x
            x += device.width
        widths[name] = x
    width = max(max(widths.values()) + 2.0, MIN_WIDTH)
    for name, row in rows.items():
        shift = (width - widths[name]) / 2
        for device in row:
            device.x = round(shift + device.x, 3)

    # rows stack upwards, each clear of the gate band below it
    level = STRAP + ROW_CLEARANCE
    for name, side, gate_tracks, side_tracks in ROWS:
        tallest = max(device.finger for device in rows[name])
        band = side_tracks * TRACK
        gate_band = BAR_HIGH + gate_tracks * TRACK
        if side == "top":
            top = level + band + tallest
            level = top + gate_band + ROW_CLEARANCE
        else:
            if name == "drivers":
                # the avdd well must clear the input pair's own well
                level = max(level, pair.top + WELL_ENCLOSURE + WELL_SPACE + WELL_ENCLOSURE - gate_band)
            bottom = level + gate_band
            top = bottom + tallest
            level = top + band + ROW_CLEARANCE
        for device in rows[name]:
            device.top = round(top, 3) if side == "top" else round(top - tallest + device.finger, 3)
    height = level + STRAP
    return round(width, 3), round(height, 3)


class Pin:
    def __init__(self, net, x, device, kind, y=None):
        self.net, self.x, self.device, self.kind, self.y = net, x, device, kind, y


def bars(device, row_side):
    runs = []
    for i, net in enumerate(device.gate_nets):
        side = "bottom" if net == "gate_p" else row_side
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([net, i, i, side])
    return runs


def bar_y(device, side):
    return device.top + BAR_CONTACT if side == "top" else device.bottom - BAR_CONTACT


def row_pins(name, row, side):
    pins = []
    for device in row:
        for net, first, last, bar_side in bars(device, side):
            if any(device.column_nets[column] == net for column in range(first, last + 2)):
                continue
            gates = [device.x + device.gates[i] for i in range(first, last + 1)]
            middle = gates[len(gates) // 2]
            pins.append(Pin(net, middle, device, "gate" if bar_side == side else "pair_gate",
                            bar_y(device, bar_side)))
        if device.name == "input":
            for x in (device.x - TAP_GAP - TAP_WIDTH / 2, device.x + device.width + TAP_GAP + TAP_WIDTH / 2):
                pins.append(Pin("tail", x, device, "tap"))
        for column, net in enumerate(device.column_nets):
            pins.append(Pin(net, device.x + device.columns[column], device,
                            "direct" if DIRECT.get(name) == net else "column"))
    return pins


# vertical metal3 tracks, as offsets from the axis of symmetry
# The clock spines stand beside avss, avdd or a bias line, never beside a bank plate's spine.
SPINES = {
    "avss": [-24.0, 24.0], "pa": [-22.9], "ib": [-21.9], "top_ap": [-20.9], "comp_p": [-20.1],
    "bottom_ap": [-19.0], "avdd": [-17.8, 17.8], "pb": [-16.6], "vbp": [-15.6], "bottom_bp": [-14.6],
    "upper_p": [-12.7], "first_p": [-11.1], "top_bp": [-10.2], "outp": [-6.0], "cm_ctrl": [-4.0, 4.0],
    "fold_p": [-2.2], "gate_p": [-1.0], "tail": [0.0], "gate_n": [1.0], "fold_n": [2.2],
    "outn": [6.0], "top_bn": [10.2], "first_n": [11.1], "upper_n": [12.7], "vcn": [13.6],
    "bottom_bn": [14.6], "vcp": [15.6], "pab": [16.6], "bottom_an": [19.0], "comp_n": [20.1],
    "top_an": [20.9], "vcm": [21.9], "pbb": [22.9],
}
TOP_PORTS = ["ib", "pa", "pb", "pab", "pbb", "vcm"]
EDGE_PORTS = {"ina_p": ("switches", "left"), "ina_n": ("switches", "left"), "outp": ("pulls", "left"),
              "outn": ("pulls", "left"), "inb_p": ("switches", "right"), "inb_n": ("switches", "right")}

# named source-drain tracks, counted from the gate side
# Each stage's inputs enter at the edge where its switches sit, and avss lines keep them and the
# pair's gates clear of the clock gate tracks and of each other. The other nets take free tracks.
NAMED = {
    "pulls": [(0, "avss"), (1, "outn"), (2, "outp"), (3, "avss")],
    "switches": [(0, "avss"), (1, "ina_n"), (1, "inb_n"), (2, "ina_p"), (2, "inb_p"), (3, "avss"),
                 (4, "gate_p"), (5, "avss"), (6, "gate_n"), (7, "avss")],
}
# both halves of a pair run the same length, the shorter one carried on as a stub
MATCHED = [("ina_p", "ina_n"), ("inb_p", "inb_n"), ("gate_p", "gate_n"), ("outp", "outn")]

# capacitors over the devices: name, top net, bottom net, side, left edge from the axis, bottom, top-plate tab
COMPENSATION = 18.0
SENSE = 7.07
CAP_GAP = 1.5
CAPS = [
    ("comp_p", "comp_p", "outp", COMPENSATION, -0.9 - COMPENSATION, 1.4, "left"),
    ("comp_n", "comp_n", "outn", COMPENSATION, 0.9, 1.4, "right"),
    ("bank_ap", "top_ap", "bottom_ap", SENSE, -3 * SENSE - 2.5 * CAP_GAP, 22.6, "top"),
    ("bank_bp", "top_bp", "bottom_bp", SENSE, -2 * SENSE - 1.5 * CAP_GAP, 22.6, "top"),
    ("sense_p", "cm_ctrl", "outp", SENSE, -SENSE - 0.5 * CAP_GAP, 22.6, "top"),
    ("sense_n", "cm_ctrl", "outn", SENSE, 0.5 * CAP_GAP, 22.6, "top"),
    ("bank_bn", "top_bn", "bottom_bn", SENSE, SENSE + 1.5 * CAP_GAP, 22.6, "top"),
    ("bank_an", "top_an", "bottom_an", SENSE, 2 * SENSE + 2.5 * CAP_GAP, 22.6, "top"),
]
TOPVIA_REACH = 1.17
PLATE_INSET = 0.385
TAB = 1.64


def tracks(row, side, gate_tracks, side_tracks):
    tallest = max(device.finger for device in row)
    edge = row[0].top if side == "top" else row[0].bottom
    sign = -1 if side == "top" else 1
    count = int((tallest + side_tracks * TRACK - 0.3) / TRACK) + 1
    source_drain = [round(edge + sign * (0.15 + TRACK * k), 3) for k in range(count)]
    gates = [round(edge - sign * (BAR_CONTACT + TRACK * j), 3) for j in range(gate_tracks)]
    return source_drain, gates


def reachable(pin, y):
    # the input pair has gate bars on both sides, so its columns cannot be lengthened
    device = pin.device
    if device.name == "input":
        return device.bottom + 0.15 <= y <= device.top - 0.15
    return True


def route_row(name, row, side, gate_tracks, side_tracks, axis, width):
    pins = row_pins(name, row, side)
    source_drain, gate_ys = tracks(row, side, gate_tracks, side_tracks)
    groups = {}
    for pin in pins:
        if pin.kind == "direct":
            continue
        kind = pin.kind if pin.kind in ("gate", "pair_gate") else "column"
        groups.setdefault((pin.net, kind), []).append(pin)

    def span(net, members):
        xs = [pin.x for pin in members] + [axis + offset for offset in SPINES.get(net, [])]
        port = EDGE_PORTS.get(net)
        if port and port[0] == name:
            xs.append(0.0 if port[1] == "left" else width)
        return min(xs), max(xs)

    used = []
    segments = []

    def free(y, low, high):
        return all(abs(y - other) > 0.41 or high + 0.25 < a or low - 0.25 > b for other, a, b in used)

    # named tracks first
    spans = {net: span(net, members) for (net, kind), members in groups.items() if kind == "column"}
    for pair_nets in MATCHED:
        if all(net in spans for net in pair_nets):
            low = min(spans[net][0] for net in pair_nets)
            high = max(spans[net][1] for net in pair_nets)
            for net in pair_nets:
                spans[net] = (low, high)
    shield = (axis + SPINES["avss"][0], axis + SPINES["avss"][-1])
    for index, net in NAMED.get(name, []):
        y = source_drain[index]
        members = groups.pop((net, "column"), [])
        if not members and net != "avss":
            raise RuntimeError(f"row {name}: named track {index} for {net}, which has no pins here")
        low, high = spans.get(net, shield) if members else shield
        if not free(y, low, high):
            raise RuntimeError(f"row {name}: named track {index} taken for {net}")
        used.append((y, low, high))
        segments.append((net, "column" if members else "shield", y, low, high, members))
    for index in {index for index, net in NAMED.get(name, [])}:
        used.append((source_drain[index], 0.0, width))

    # fixed bars first, then the longest wires
    def priority(item):
        (net, kind), members = item
        low, high = span(net, members)
        return kind != "pair_gate", low - high

    for (net, kind), members in sorted(groups.items(), key=priority):
        low, high = span(net, members)
        if kind == "pair_gate":
            candidates = [members[0].y]
        elif kind == "gate":
            candidates = gate_ys
        else:
            candidates = [y for y in source_drain if all(reachable(pin, y) for pin in members)]
        choice = next((y for y in candidates if free(y, low, high)), None)
        if choice is None:
            raise RuntimeError(f"row {name}: no track for {net} ({kind})")
        used.append((choice, low, high))
        segments.append((net, kind, choice, low, high, members))
    return pins, segments


def tie_column(kit, x, bottom, top):
    # one column of contacts on a tap 0.36 um wide, with its metal1
    kit.box("activ", x, bottom, x + TAP_WIDTH, top)
    kit.box("metal1", x + 0.1, bottom, x + TAP_WIDTH - 0.1, top)
    y = bottom + 0.14
    while y + 0.16 <= top - 0.1:
        kit.box("cont", x + 0.1, y, x + 0.26, y + 0.16)
        y += 0.36


def draw_device(kit, device, side):
    if isinstance(device, Tie):
        tie_column(kit, device.x, device.bottom, device.top)
        kit.box("psd", device.x - 0.1, device.bottom - 0.1, device.x + device.width + 0.1, device.top + 0.1)
        return
    if isinstance(device, Resistor):
        cell = kit.pcell("rppd", w=f"{device.w}u", l=f"{device.l}u", b="0")
        kit.place(cell, device.x + 0.43, device.top, rotation=270)
        return
    cell = kit.pcell(device.kind, w=f"{device.w:g}u", l=f"{device.l:g}u", ng=str(device.ng))
    kit.place(cell, device.x, device.bottom)
    for net, first, last, bar_side in bars(device, side):
        y = bar_y(device, bar_side)
        left = device.x + device.gates[first] - device.l / 2
        right = device.x + device.gates[last] + device.l / 2
        widen = max(0.0, 0.15 - device.l / 2)
        sign = 1 if bar_side == "top" else -1
        edge = device.top if bar_side == "top" else device.bottom
        kit.box("poly", left - widen, edge + sign * BAR_LOW, right + widen, edge + sign * BAR_HIGH)
        contacts = [device.x + device.gates[i] for i in range(first, last + 1)]
        for x in contacts:
            kit.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        metal_left, metal_right = contacts[0] - 0.13, contacts[-1] + 0.13
        # a lone contact's bar is short of the metal1 area rule
        grow = max(0.0, 0.34 - (metal_right - metal_left)) / 2
        metal_left, metal_right = metal_left - grow, metal_right + grow
        for column in range(first, last + 2):
            if device.column_nets[column] == net:
                x = device.x + device.columns[column]
                metal_left, metal_right = min(metal_left, x - 0.08), max(metal_right, x + 0.08)
                kit.box("metal1", x - 0.08, edge, x + 0.08, y)
        kit.box("metal1", metal_left, y - 0.145, metal_right, y + 0.145)


def draw_row(kit, name, row, side, pins, segments, axis, width, height):
    for device in row:
        draw_device(kit, device, side)
    for pin in pins:
        if pin.kind == "direct":
            if side == "top":
                kit.box("metal1", pin.x - 0.08, STRAP - 0.1, pin.x + 0.08, pin.device.bottom)
            else:
                kit.box("metal1", pin.x - 0.08, pin.device.top, pin.x + 0.08, height - STRAP + 0.1)
    spine_points = {}
    for net, kind, y, low, high, members in segments:
        grow = max(0.0, 0.75 - (high - low + 0.29)) / 2
        kit.box("metal2", max(0.0, low - 0.145 - grow), y - 0.1, min(width, high + 0.145 + grow), y + 0.1)
        for pin in members:
            if kind == "column":
                device = pin.device
                if y < device.bottom + 0.15:
                    kit.box("metal1", pin.x - 0.08, y, pin.x + 0.08, device.bottom + 0.1)
                elif y > device.top - 0.15:
                    kit.box("metal1", pin.x - 0.08, device.top - 0.1, pin.x + 0.08, y)
                kit.via(1, pin.x, y, "v", "h")
            else:
                if abs(y - pin.y) > 0.01:
                    kit.box("metal1", pin.x - 0.105, min(y, pin.y), pin.x + 0.105, max(y, pin.y))
                kit.via(1, pin.x, y, "v", "h")
        for offset in SPINES.get(net, []):
            x = axis + offset
            if low - 0.01 <= x <= high + 0.01:
                kit.via(2, x, y, "h", "v")
                spine_points.setdefault(net, []).append((x, y))
    return spine_points


def draw_taps(kit, width, height, pair):
    # substrate tie under avss and well tie under avdd, both full width
    kit.box("activ", 0.5, 0.3, width - 0.5, 0.9)
    kit.box("psd", 0.3, 0.1, width - 0.3, 1.1)
    kit.box("activ", 0.5, height - 0.9, width - 0.5, height - 0.3)
    x = 0.7
    while x < width - 0.7:
        kit.box("cont", x - 0.08, 0.52, x + 0.08, 0.68)
        kit.box("cont", x - 0.08, height - 0.68, x + 0.08, height - 0.52)
        x += 0.5
    for y1, y2 in ((0.0, STRAP), (height - STRAP, height)):
        kit.box("metal1", 0.0, y1, width, y2)
        kit.box("metal2", 0.0, y1, width, y2)
        x = 0.4
        while x < width - 0.3:
            for y in (y1 + 0.25, y2 - 0.25):
                kit.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            x += 0.8

    # the input pair sits in a well of its own, tied to tail
    for x in (pair.x - TAP_GAP - TAP_WIDTH, pair.x + pair.width + TAP_GAP):
        tie_column(kit, x, pair.bottom, pair.top)


def draw_wells(kit, rows, width, height, pair):
    pair_well = db.DBox(pair.x - TAP_GAP - TAP_WIDTH - 0.24, pair.bottom - WELL_ENCLOSURE,
                        pair.x + pair.width + TAP_GAP + TAP_WIDTH + 0.24, pair.top + WELL_ENCLOSURE)
    dbu = kit.layout.dbu
    tail_region = db.Region(pair_well.to_itype(dbu))
    lowest = min(device.bottom for device in rows["cascodes"] if device.kind == "pmos")
    supply = db.Region(db.DBox(0.26, lowest - WELL_ENCLOSURE, width - 0.26, height - 0.06).to_itype(dbu))
    supply -= tail_region.sized(int(WELL_SPACE / dbu))
    # drop slivers under the least well width left beside the pair's well
    half_width = int(0.31 / dbu)
    supply = supply.sized(-half_width).sized(half_width)
    kit.region("nwell", supply)
    kit.region("nwell", tail_region)


def draw_caps(kit, axis):
    points = {}
    for name, top_net, bottom_net, side, offset, bottom, tab in CAPS:
        left = axis + offset
        cell = kit.pcell("cmim", w=f"{side}u", l=f"{side}u")
        kit.place(cell, left, bottom)
        if tab == "top":
            x = axis + SPINES[top_net][0 if offset < 0 else -1]
            y = bottom + side + TOPVIA_REACH
            kit.box("topmetal1", x - TAB / 2, bottom + side - PLATE_INSET - 1.0, x + TAB / 2, y + 0.63)
        else:
            x = axis + SPINES[top_net][0]
            y = bottom + side / 2
            outer = x - 0.63 if tab == "left" else x + 0.63
            inner = left + PLATE_INSET + 1.0 if tab == "left" else left + side - PLATE_INSET - 1.0
            kit.box("topmetal1", outer, y - TAB / 2, inner, y + TAB / 2)
        kit.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        kit.box("metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        kit.stack(3, 5, x, y)
        points.setdefault(top_net, []).append((x, y))

        # bottom plate from below, on the net's own spine
        spine = [axis + s for s in SPINES[bottom_net] if left < axis + s < left + side]
        x, y = spine[0], bottom + side / 2
        kit.stack(3, 5, x, y)
        points.setdefault(bottom_net, []).append((x, y))
    return points


def draw_spines(kit, points, axis, height):
    for net, offsets in SPINES.items():
        for x0 in (axis + offset for offset in offsets):
            ys = [y for x, y in points.get(net, []) if abs(x - x0) < 0.01]
            if net in TOP_PORTS:
                ys.append(height - 0.3)
            if net == "avss":
                ys.append(STRAP / 2)
                kit.via(2, x0, STRAP / 2, "h", "v")
            if net == "avdd":
                ys.append(height - STRAP / 2)
                kit.via(2, x0, height - STRAP / 2, "h", "v")
            if len(ys) < 2:
                raise RuntimeError(f"spine {net} at {x0:.2f} joins nothing")
            kit.box("metal3", x0 - 0.1, min(ys) - 0.145, x0 + 0.1, max(ys) + 0.145)
            if net in TOP_PORTS:
                kit.pin("metal3", net, x0 - 0.1, height - 0.5, x0 + 0.1, height)


def check_spines(points, axis, height):
    spans = []
    for net, offsets in SPINES.items():
        for x0 in (axis + offset for offset in offsets):
            ys = [y for x, y in points.get(net, []) if abs(x - x0) < 0.01]
            ys += [height] if net in TOP_PORTS else []
            ys += [0.0] if net == "avss" else [height] if net == "avdd" else []
            if not ys:
                raise RuntimeError(f"spine {net} at {x0:.2f} joins nothing")
            spans.append((net, x0, min(ys) - 0.2, max(ys) + 0.2))
    for i, (net, x, low, high) in enumerate(spans):
        for other, x2, low2, high2 in spans[i + 1:]:
            if abs(x - x2) < 0.41 and low < high2 and low2 < high:
                raise RuntimeError(f"spines {net} and {other} collide at x {x:.2f}")


def build(path):
    rows, pair = devices()
    width, height = place_rows(rows, pair)
    axis = width / 2
    kit = Kit("opamp_a")

    points = {}
    edge_pins = []
    for name, side, gate_tracks, side_tracks in ROWS:
        pins, segments = route_row(name, rows[name], side, gate_tracks, side_tracks, axis, width)
        for net, found in draw_row(kit, name, rows[name], side, pins, segments, axis, width, height).items():
            points.setdefault(net, []).extend(found)
        for net, kind, y, low, high, members in segments:
            port = EDGE_PORTS.get(net)
            if port and port[0] == name:
                edge_pins.append((net, port[1], y))
    for net, found in draw_caps(kit, axis).items():
        points.setdefault(net, []).extend(found)

    # gate_n climbs to the pair's top bars, so gate_p's spine is carried on to the same height
    ys = [y for net in ("gate_p", "gate_n") for x, y in points[net]]
    for net in ("gate_p", "gate_n"):
        x = axis + SPINES[net][0]
        points[net] += [(x, min(ys)), (x, max(ys))]
    check_spines(points, axis, height)
    draw_spines(kit, points, axis, height)
    draw_taps(kit, width, height, pair)
    draw_wells(kit, rows, width, height, pair)

    for net, edge, y in edge_pins:
        x = 0.0 if edge == "left" else width - 0.4
        kit.pin("metal2", net, x, y - 0.1, x + 0.4, y + 0.1)
    kit.pin("metal1", "avdd", 0.0, height - STRAP, width, height)
    kit.pin("metal1", "avss", 0.0, 0.0, width, STRAP)

    kit.top.flatten(-1, True)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    kit.layout.write(path)
    print(f"opamp_a: {width:.2f} x {height:.2f} um")
    for net, edge, y in edge_pins:
        print(f"  {net} {edge} y={y:.3f}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp_a.gds")
