import os
import klayout.db as db


# kit helpers

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]
VIA_SIZE = 0.19

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
pcell_cache = {}


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        pcell_cache[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcell_cache[key]


def boxes(cell, name):
    found = [shape.dbox for shape in cell.shapes(layer(name)).each() if shape.is_box()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via(cell, x, y, lower, upper, pads=True):
    # every intermediate metal gets a pad tall enough for its minimum area
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        square(cell, VIAS[level], x, y, VIA_SIZE)
    if pads:
        for level in range(first + 1, last):
            square(cell, METALS[level], x, y, 0.29, 0.52)


def pin(cell, metal, net, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    number, _ = LAYERS[metal]
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(shape)
    cell.shapes(layout.layer(number, TEXT_PURPOSE)).insert(db.DText(net, db.DTrans(shape.center())))


# rows, channels and spines

STRIP_PAD = (0.21, 0.29)
GATE_STEP = 0.51
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.44
SPINE_PITCH = 0.5
GATE_ZONE = {+1: 0.6, -1: 0.9}
BAND_GAP = 0.6


class Item:
    # local frame: x from 0 to width, the face (toward the channel) at y = 0 and the body below it
    def __init__(self, width, depth, draw, well=None):
        self.width, self.depth, self.draw, self.well = width, depth, draw, well


def mos(kind, drain, gate, source, w, l=0.13, ng=1, bulk=None):
    device = pcell("nmos" if kind == "n" else "pmos", w=f"{w}u", l=f"{l}u", ng=ng)
    strips = boxes(device, "metal1")
    strips = [b for i, b in enumerate(strips) if i == 0 or b != strips[i - 1]]
    active = device.bbox_per_layer(layer("activ")).to_dtype(layout.dbu)
    finger = active.height()
    last = strips[-1].center().x
    contact = last + GATE_STEP
    width = contact + 0.36
    gate_left = boxes(device, "poly")[0].left

    def draw(cell, place):
        place.instance(cell, device, 0, -finger)
        pins = []
        # short strips get a pad reaching into the gate zone for the metal1 minimum area
        reach = 0.15 if finger < 0.6 else 0.0
        for i, strip in enumerate(strips):
            x = strip.center().x
            place.rect(cell, "metal1", x - 0.125, -STRIP_PAD[1], x + 0.125, reach)
            pins.append((x, -0.145, source if i % 2 == 0 else drain))
        place.rect(cell, "poly", gate_left, 0.18, contact + 0.15, 0.48)
        place.rect(cell, "cont", contact - 0.08, 0.25, contact + 0.08, 0.41)
        place.rect(cell, "metal1", contact - 0.13, 0.15, contact + 0.13, 0.51)
        pins.append((contact, 0.33, gate))
        return pins

    well = None if kind == "n" else (bulk or "avdd")
    return Item(width, finger + 0.18 + (0.31 if kind == "p" else 0), draw, well)


def tap(kind, net):
    device = pcell("ptap1" if kind == "n" else "ntap1", w="1u", l="1u")

    def draw(cell, place):
        place.instance(cell, device, 0.3, -1.0)
        return [(0.8, -0.5, net)]

    return Item(1.9, 1.0 + (0.31 if kind == "p" else 0), draw, None if kind == "n" else net)


def hole(net):
    def draw(cell, place):
        return [(0.5, None, net, "hole")]
    return Item(1.0, 0.0, draw)


def gap(width):
    return Item(width, 0.0, lambda cell, place: [])


def resistor_pair(near, far, w=1.0, l=19.0):
    # the far resistor is shifted by one column so that its stubs pass beside the near one's pads
    device = pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
    pads = [b for b in boxes(device, "metal1")]
    pads = sorted({(b.left, b.bottom, b.right, b.top) for b in pads})
    length = l + 0.86
    spacing = 0.9

    def draw(cell, place):
        pins = []
        for row, (nets, shift) in enumerate([(near, 0.0), (far, GATE_STEP)]):
            top = -0.2 - row * (w + spacing)
            # R90 turns the body along x, its far end at local x = 0.43
            place.instance(cell, device, shift + l + 0.43, top - w, rotation=1)
            for end, net in zip((shift + 0.15, shift + l + 0.71), nets):
                pins.append((end, top - w / 2, net))
        return pins

    return Item(length + GATE_STEP + 0.3, 2 * w + spacing + 0.5, draw)


def input_pair(kind, drain_a, drain_b, gate_a, gate_b, tail, dummy, w=16.0, ng=4):
    # fingers a b b a a b b a share the tail diffusion, a's gates are joined above, b's below
    finger = w / ng
    name = "nmos" if kind == "n" else "pmos"
    device = pcell(name, w=f"{2 * w}u", l="0.13u", ng=2 * ng)
    spare = pcell(name, w=f"{finger}u", l="0.13u", ng=1)
    strips = boxes(device, "metal1")
    strips = [b for i, b in enumerate(strips) if i == 0 or b != strips[i - 1]]
    gates = boxes(device, "poly")
    gates = [b for i, b in enumerate(gates) if i == 0 or b != gates[i - 1]]
    pattern = "abbaabba"
    left_dummy, pair_x, right_dummy = 0.66, 0.66 + 1.02, 0.66 + 1.02 + 4.38 + 0.21
    width = right_dummy + 0.81 + 0.66 + 0.36

    def draw(cell, place):
        pins = []
        place.instance(cell, device, pair_x, -finger)
        for i, strip in enumerate(strips):
            x = pair_x + strip.center().x
            place.rect(cell, "metal1", x - STRIP_PAD[0] / 2, -STRIP_PAD[1], x + STRIP_PAD[0] / 2, 0)
            pins.append((x, -0.145, tail if i % 2 else (drain_a if i % 4 == 0 else drain_b)))
        for i, g in enumerate(gates):
            x = pair_x + g.center().x
            y = 0.33 if pattern[i] == "a" else -finger - 0.33
            place.rect(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            place.rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        gate_x = [pair_x + g.center().x for g in gates]
        a_end = right_dummy + 0.81 + 0.51
        place.rect(cell, "metal1", gate_x[0] - 0.13, 0.2, a_end + 0.15, 0.46)
        pins.append((a_end, 0.33, gate_a))
        place.rect(cell, "metal1", gate_x[1] - 0.15, -finger - 0.46, gate_x[-2] + 0.13, -finger - 0.2)
        place.via(cell, gate_x[1], -finger - 0.33, "metal1", "metal2", pads=False)
        place.rect(cell, "metal2", 0.05, -finger - 0.43, gate_x[1] + 0.15, -finger - 0.23)
        place.rect(cell, "metal2", 0.05, -finger - 0.43, 0.25, -0.6)
        pins.append((0.15, -0.8, gate_b, "metal2"))
        for x0 in (left_dummy, right_dummy):
            place.instance(cell, spare, x0, -finger)
            for sx in (0.15, 0.66):
                place.rect(cell, "metal1", x0 + sx - STRIP_PAD[0] / 2, -STRIP_PAD[1], x0 + sx + STRIP_PAD[0] / 2, 0)
                pins.append((x0 + sx, -0.145, dummy))
            gx = x0 + 0.405
            y = -finger - 0.33
            place.rect(cell, "poly", gx - 0.15, y - 0.15, gx + 0.15, y + 0.15)
            place.rect(cell, "cont", gx - 0.08, y - 0.08, gx + 0.08, y + 0.08)
            place.rect(cell, "metal1", x0 + 0.07, y - 0.13, gx + 0.13, y + 0.13)
            place.rect(cell, "metal1", x0 + 0.07, y, x0 + 0.23, -finger)
        return pins

    return Item(width, finger + 0.18 + 0.5, draw, None if kind == "n" else dummy)


class Place:
    # maps an item's local frame into the cell: direction +1 puts the channel above, flip mirrors x
    def __init__(self, x0, width, face, direction, flip):
        self.x0, self.width, self.face, self.direction, self.flip = x0, width, face, direction, flip

    def x(self, x):
        return self.x0 + (self.width - x if self.flip else x)

    def y(self, y):
        return self.face + self.direction * y

    def rect(self, cell, name, x1, y1, x2, y2):
        rect(cell, name, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def via(self, cell, x, y, lower, upper, pads=True):
        via(cell, self.x(x), self.y(y), lower, upper, pads)

    def instance(self, cell, child, x, y, rotation=0):
        mirror_y = self.direction < 0
        trans = db.DTrans(rotation, False, 0.0, 0.0)
        if self.flip and mirror_y:
            trans = db.DTrans.R180 * trans
        elif self.flip:
            trans = db.DTrans.M90 * trans
        elif mirror_y:
            trans = db.DTrans.M0 * trans
        origin = db.DVector(snap(self.x(x)), snap(self.y(y)))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(origin) * trans))


class Row:
    def __init__(self, kind, left=(), right=(), mirror=None):
        self.kind, self.left, self.right, self.mirror = kind, list(left), list(right), mirror


def place_row(row, x_start, x_axis, zone):
    placed = []
    x = x_start
    for item in row.left:
        placed.append((item, x, False))
        x += item.width
    if row.mirror is not None:
        for (item, x0, _), twin in zip(list(placed), row.mirror):
            placed.append((twin, 2 * x_axis - x0 - twin.width, True))
    else:
        x = x_axis + zone / 2
        for item in row.right:
            placed.append((item, x, False))
            x += item.width
    return placed


def pack(intervals, spacing):
    # left-edge assignment of (low, high, key) intervals to lanes
    lanes, result = [], {}
    for low, high, key in sorted(intervals):
        for lane, end in enumerate(lanes):
            if low >= end + spacing:
                lanes[lane] = high
                result[key] = lane
                break
        else:
            lanes.append(high)
            result[key] = len(lanes) - 1
    return result, len(lanes)


class Band:
    def __init__(self, lower=None, upper=None):
        self.lower, self.upper = lower, upper


class Block:
    def __init__(self, name, bands, center=0.0, edge_ports=(), top_ports=(), labels=True, center_first=()):
        self.name, self.bands, self.center = name, bands, center
        self.edge_ports = dict(edge_ports)
        self.top_ports, self.labels, self.center_first = list(top_ports), labels, list(center_first)
        self.cell = layout.create_cell(name)
        self.scratch = layout.create_cell(name + "_scratch")
        self.holes = {}

    def local_pins(self, item):
        return [tuple(p) + ("metal1",) * (4 - len(p)) for p in item.draw(self.scratch, Place(0, item.width, 0, 1, False))]

    def build(self):
        cell = self.cell
        rows = [(b, side, row) for b, band in enumerate(self.bands)
                for side, row in ((+1, band.lower), (-1, band.upper)) if row is not None]

        # bands each net reaches
        channels = {}
        for b, side, row in rows:
            for item in row.left + row.right + list(row.mirror or []):
                for p in self.local_pins(item):
                    channels.setdefault(p[2], set()).add(b)
        top = len(self.bands)
        spans = {}
        for net, bands in channels.items():
            low, high = min(bands), max(bands)
            if net in self.top_ports or net == "avdd":
                high = top
            if net == "avss":
                low = -1
            if high > low:
                spans[net] = (low, high)
        # horizontal placement
        margin = 0.6
        half = max(sum(item.width for item in row.left) for _, _, row in rows)
        x_axis = snap(margin + half + self.center / 2)
        right_end = max(2 * x_axis - margin if row.mirror is not None else
                        x_axis + self.center / 2 + sum(i.width for i in row.right) for _, _, row in rows)
        width = right_end + margin
        self.width, self.axis = width, x_axis
        placed = {}
        for b, side, row in rows:
            placed[(b, side)] = place_row(row, margin, x_axis, self.center)

        # spines take columns where no upper-row stub or hole lies in the bands they cross
        busy = {b: [] for b in range(top)}
        pin_x = {}
        for (b, side), items in placed.items():
            for item, x0, flip in items:
                place = Place(x0, item.width, 0, side, flip)
                for p in self.local_pins(item):
                    pin_x.setdefault(p[2], []).append(place.x(p[0]))
                    if side < 0:
                        busy[b].append(place.x(p[0]))
        spine_x, taken = {}, []
        order = sorted(spans, key=lambda n: (n not in self.center_first, spans[n][0] - spans[n][1], n))
        for net in order:
            low, high = spans[net]
            want = x_axis if net in self.center_first else sum(pin_x[net]) / len(pin_x[net])
            columns = sorted((0.5 + SPINE_PITCH * k for k in range(int((width - 1.7) / SPINE_PITCH) + 1)),
                             key=lambda x: abs(x - want))
            if net in self.center_first:
                columns.insert(0, x_axis)
            for x in columns:
                if any(abs(x - other) < 0.55 for b in range(max(low, 0), min(high, top - 1) + 1) for other in busy[b]):
                    continue
                if any(abs(x - other) < 0.5 and low <= other_high and other_low <= high
                       for other, other_low, other_high in taken):
                    continue
                break
            else:
                raise RuntimeError(f"no free column for {net}")
            spine_x[net] = x
            taken.append((x, low, high))
        self.spine_x = spine_x

        # tracks in each channel
        band_tracks = []
        for b, band in enumerate(self.bands):
            reach = {}
            for side in (+1, -1):
                for item, x0, flip in placed.get((b, side), []):
                    place = Place(x0, item.width, 0, side, flip)
                    for x, _, net, _ in self.local_pins(item):
                        reach.setdefault(net, []).append(place.x(x))
            for net in reach:
                if net in spine_x:
                    reach[net].append(spine_x[net])
                edge = self.edge_ports.get(net)
                if edge and edge[1] == b:
                    reach[net].append(0.15 if edge[0] == "left" else width - 0.15)
            for net, xs in reach.items():
                middle = (min(xs) + max(xs)) / 2
                if max(xs) - min(xs) < 0.5:
                    xs += [middle - 0.25, middle + 0.25]
            intervals = [(min(xs) - 0.15, max(xs) + 0.15, net) for net, xs in reach.items()]
            assignment, count = pack(intervals, 0.25)
            band_tracks.append((reach, assignment, count))

        # vertical placement
        y = 1.0 + BAND_GAP
        faces, track_y = [], {}
        for b, band in enumerate(self.bands):
            low_depth = max([i.depth for i, _, _ in placed.get((b, +1), [])] or [0])
            high_depth = max([i.depth for i, _, _ in placed.get((b, -1), [])] or [0])
            face_low = y + low_depth
            channel = face_low + GATE_ZONE[+1]
            reach, assignment, count = band_tracks[b]
            for net, lane in assignment.items():
                track_y[(b, net)] = channel + TRACK_WIDTH / 2 + lane * TRACK_PITCH
            face_high = channel + count * TRACK_PITCH + GATE_ZONE[-1]
            faces.append((face_low, face_high))
            y = face_high + high_depth + BAND_GAP
        height = y + 1.0
        self.height = height

        # devices, stubs and wells
        for b, side, row in rows:
            face = faces[b][0 if side > 0 else 1]
            wells = []
            for item, x0, flip in placed[(b, side)]:
                place = Place(x0, item.width, face, side, flip)
                for x, y_local, net, *metal in item.draw(cell, place):
                    metal = metal[0] if metal else "metal1"
                    x = place.x(x)
                    y_track = track_y[(b, net)]
                    if metal == "hole":
                        via(cell, x, y_track, "metal3", "metal5", pads=False)
                        square(cell, "metal4", x, y_track, 0.4)
                        square(cell, "metal5", x, y_track, 0.6)
                        self.holes.setdefault(net, []).append((x, y_track))
                        continue
                    y_pin = place.y(y_local)
                    top_metal = "metal2" if side > 0 else "metal4"
                    via(cell, x, y_pin, metal, top_metal)
                    # short stubs run on past their track for the minimum metal area
                    overrun = max(0.15, 0.6 - abs(y_track - y_pin))
                    rect(cell, top_metal, x - 0.1, y_pin - side * 0.15, x + 0.1, y_track + side * overrun)
                    square(cell, "via2" if side > 0 else "via3", x, y_track, VIA_SIZE)
                if item.well:
                    if wells and wells[-1][0] == item.well and abs(wells[-1][2] - x0) < 1e-6:
                        wells[-1][2] = x0 + item.width
                    else:
                        wells.append([item.well, x0, x0 + item.width, item.depth])
                    wells[-1][3] = max(wells[-1][3], item.depth)
            for net, x1, x2, depth in wells:
                rect(cell, "nwell", x1, face + side * 0.31, x2, face - side * depth)

        # tracks
        for b, (reach, assignment, _) in enumerate(band_tracks):
            for net, xs in reach.items():
                y_track = track_y[(b, net)]
                rect(cell, "metal3", min(xs) - 0.15, y_track - TRACK_WIDTH / 2, max(xs) + 0.15, y_track + TRACK_WIDTH / 2)

        # spines
        for net, x in spine_x.items():
            ys = [track_y[(b, net)] for b in range(len(self.bands)) if (b, net) in track_y]
            for y_track in ys:
                square(cell, "via3", x, y_track, VIA_SIZE)
            low, high = min(ys), max(ys)
            if net == "avss":
                low = 0.5
                via(cell, x, low, "metal2", "metal4")
            if net == "avdd":
                high = height - 0.5
                via(cell, x, high, "metal2", "metal4")
            if net in self.top_ports:
                high = height
            rect(cell, "metal4", x - 0.1, low - 0.15, x + 0.1, high + (0 if net in self.top_ports else 0.15))

        # supply straps
        for net, y0 in (("avss", 0.0), ("avdd", height - 1.0)):
            for metal in ("metal1", "metal2"):
                rect(cell, metal, 0, y0, width, y0 + 1.0)
            x = 0.5
            while x < width - 0.4:
                square(cell, "via1", x, y0 + 0.5, VIA_SIZE)
                x += 0.6

        # ports
        if self.labels:
            for net in self.top_ports:
                x = spine_x[net]
                pin(cell, "metal4", net, x - 0.1, height - 0.4, x + 0.1, height)
            for net, (edge, b) in self.edge_ports.items():
                y_track = track_y[(b, net)]
                x1, x2 = (0.0, 0.4) if edge == "left" else (width - 0.4, width)
                pin(cell, "metal3", net, x1, y_track - 0.1, x2, y_track + 0.1)
            pin(cell, "metal2", "avss", 0, 0.2, 1.0, 0.8)
            pin(cell, "metal2", "avdd", 0, height - 0.8, 1.0, height - 0.2)
        layout.delete_cell(self.scratch.cell_index())
        return self


def capacitor(cell, size, minus, plus, upward):
    # the plate covers the minus hole, the plus hole lies just beside it and is reached by a top-metal tab
    device = pcell("cmim", w=f"{size}u", l=f"{size}u")
    (x_minus, y_minus), (x_plus, y_plus) = minus, plus
    d = 1 if x_plus > x_minus else -1
    near = x_minus + d * (0.35 - 0.6)
    left = near - size if d > 0 else near
    # A small plate may not reach a minus hole on a far lane of its channel, so it moves
    # along y until it covers the hole with the rim.
    if upward:
        bottom = snap(max(min(y_minus, y_plus) - 1.4, y_minus - size - 0.2))
    else:
        bottom = snap(min(max(y_minus, y_plus) + 1.4 - size, y_minus + 0.2))
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(snap(left), snap(bottom)))))
    square(cell, "metal5", x_plus, y_plus, 0.7)
    square(cell, "topvia1", x_plus, y_plus, 0.42)

    # the tab stays within the plate's top metal where the two overlap, and is stretched to
    # overlap it by a full width, so the joint leaves no narrow step
    plate = device.dbbox_per_layer(layer("topmetal1")).moved(db.DVector(snap(left), snap(bottom)))
    low, high = y_plus - 0.82, y_plus + 0.82
    high = max(high, plate.bottom + 1.64)
    low = min(low, plate.top - 1.64)
    if high - low > 9.0:
        raise RuntimeError(f"capacitor of {size} um needs a tab of {high - low:.2f} um")
    edge = plate.right if d > 0 else plate.left
    rect(cell, "topmetal1", edge, low, x_plus + d * 0.63, high)
    rect(cell, "topmetal1", near - d * 1.35, max(low, plate.bottom), edge, min(high, plate.top))


# stage-1 decision

part = globals().get("part", "stage1_decision")


def preamp_bands(n):
    def net(name):
        return n.get(name, n["prefix"] + name)

    def bootstrap_low(side):
        vin, gate, ck, ckb = net("in" + side), net("boot" + side), net("pt"), net("ptb")
        top, bottom, x, guard = (net(f"{name}_{side}") for name in ("top", "bottom", "x", "guard"))
        return [mos("n", bottom, ckb, "avss", 2), mos("n", x, ck, bottom, 1), mos("n", x, gate, bottom, 1),
                mos("n", vin, gate, bottom, 2), mos("n", vin, ck, bottom, 1.5), mos("n", "avdd", ck, guard, 4, ng=2),
                mos("n", gate, "avdd", guard, 4, ng=2), mos("n", guard, ckb, "avss", 4, ng=2)]

    def bootstrap_high(side):
        gate, top, x = net("boot" + side), net("top_" + side), net("x_" + side)
        return [tap("p", top), mos("p", top, gate, "avdd", 2, bulk=top), mos("p", gate, x, top, 4, ng=2, bulk=top)]

    # bands from the bottom: loads under the storage and base capacitors, then bootstraps, input
    # switches and threshold pmos under the boost and quarter capacitors, then bias, top-plate and
    # threshold nmos under the pair and the reset pmos
    resistors = Row("n", [resistor_pair(("avss", net("drainp")), ("avss", net("drainn")))])
    plates = Row("p", [gap(8.3), hole(net("gatep")), hole(net("outer_bp")), gap(8.2),
                       hole(net("drainp")), hole(net("outp")), gap(8.3),
                       hole(net("gaten")), hole(net("outer_bn")), gap(8.2), hole(net("drainn")), hole(net("outn"))])
    inputs = Row("n", [tap("n", "avss"), *bootstrap_low("p"), tap("n", "avss"), *bootstrap_low("n"),
                       tap("n", "avss"),
                       mos("n", net("inp"), net("bootp"), net("outer_ap"), 2.4),
                       mos("n", net("inp"), net("bootp"), net("outer_bp"), 7.2, ng=3),
                       mos("n", net("inn"), net("bootn"), net("outer_bn"), 7.2, ng=3),
                       mos("n", net("inn"), net("bootn"), net("outer_an"), 2.4)])
    # The threshold pmos fill the room that the capacitors above need between their holes.
    # Their wells keep clear of the boosted wells, and so do their ties' buried layers.
    boosts = Row("p", [tap("p", "avdd"), mos("p", net("x_p"), net("pt"), "avdd", 1),
                       mos("p", net("x_n"), net("pt"), "avdd", 1), gap(2.0), *bootstrap_high("p"),
                       gap(1.0), hole(net("bottom_p")), hole(net("top_p")), gap(4.2), *bootstrap_high("n"),
                       gap(1.0), hole(net("bottom_n")), hole(net("top_n")),
                       mos("p", net("outer_ap"), net("thrb"), net("refhi"), 12, ng=6), tap("p", "avdd"),
                       hole(net("gatep")), hole(net("outer_ap")),
                       mos("p", net("outer_an"), net("thrb"), net("reflo"), 12, ng=6), tap("p", "avdd"),
                       hole(net("gaten")), hole(net("outer_an"))])
    switches = Row("n", [tap("n", "avss"), mos("n", net("ib"), net("ib"), "avss", 2, 0.3),
                         mos("n", net("pdiode"), net("ib"), "avss", 2, 0.3),
                         mos("n", net("outp"), net("az"), net("vcm"), 2),
                         mos("n", net("outn"), net("az"), net("vcm"), 2),
                         mos("n", net("gatep"), net("tpl"), net("vtop"), 1.6),
                         mos("n", net("gatep"), net("tpl"), net("gaten"), 8, ng=4),
                         mos("n", net("gaten"), net("tpl"), net("vtop"), 1.6),
                         mos("n", net("outer_ap"), net("thr"), net("refhi"), 4, ng=2),
                         mos("n", net("outer_bp"), net("thr"), net("base"), 12, ng=6),
                         mos("n", net("outer_bn"), net("thr"), net("base"), 12, ng=6),
                         mos("n", net("outer_an"), net("thr"), net("reflo"), 4, ng=2)])
    # Each pair device is drawn as two halves of 2 um fingers, like the tail, so that the well
    # stays under 3 um and grows no buried layer that would pinch against the ties' own.
    halves = [input_pair("p", net("drainp"), net("drainn"), net("gatep"), net("gaten"), net("tail"), "avdd", w=8.0)
              for _ in range(2)]
    pair = Row("p", [tap("p", "avdd"), mos("p", net("pdiode"), net("pdiode"), "avdd", 2, 0.3),
                     mos("p", net("tail"), net("pdiode"), "avdd", 24, 0.3, 12), *halves, tap("p", "avdd"),
                     mos("p", net("outp"), net("azb"), net("vcm"), 4, ng=2),
                     mos("p", net("outn"), net("azb"), net("vcm"), 4, ng=2)])
    return [Band(resistors, plates), Band(inputs, boosts), Band(switches, pair)]


def draw_preamp_caps(block, n):
    def hole_of(name, index=0):
        return block.holes[n.get(name, n["prefix"] + name)][index]

    # the gate holes are listed from the bottom band up, so index 0 is the base capacitor's
    for side in ("p", "n"):
        capacitor(block.cell, 9.0, hole_of("bottom_" + side), hole_of("top_" + side), True)
        capacitor(block.cell, 4.08, hole_of("gate" + side, 1), hole_of("outer_a" + side), True)
        capacitor(block.cell, 7.07, hole_of("gate" + side, 0), hole_of("outer_b" + side), False)
    for minus, plus in (("drainp", "outp"), ("drainn", "outn")):
        capacitor(block.cell, 7.0, hole_of(minus), hole_of(plus), False)


def latch_rows(n):
    def net(name):
        return n.get(name, n["prefix"] + name)

    low = [tap("n", "avss"), mos("n", net("tail"), net("clk"), "avss", 2),
           mos("n", net("dra"), net("inp"), net("tail"), 1.5), mos("n", net("dra"), net("thn"), net("tail"), 1.5),
           mos("n", net("drb"), net("inn"), net("tail"), 1.5), mos("n", net("drb"), net("thp"), net("tail"), 1.5),
           mos("n", net("lata"), net("latb"), net("dra"), 1), mos("n", net("latb"), net("lata"), net("drb"), 1),
           mos("n", net("seta"), net("lata"), "avss", 0.3), mos("n", net("setb"), net("latb"), "avss", 0.3),
           mos("n", net("pulla"), net("seta"), "avss", 1), mos("n", net("pullb"), net("setb"), "avss", 1),
           mos("n", net("outp"), net("setb"), "avss", 0.8), mos("n", net("outn"), net("seta"), "avss", 0.8),
           mos("n", net("outp"), net("outn"), "avss", 0.3, 0.5), mos("n", net("outn"), net("outp"), "avss", 0.3, 0.5),
           tap("n", "avss")]
    high = [tap("p", "avdd"), mos("p", net("lata"), net("latb"), "avdd", 1.5),
            mos("p", net("latb"), net("lata"), "avdd", 1.5),
            mos("p", net("lata"), net("clk"), "avdd", 0.5), mos("p", net("latb"), net("clk"), "avdd", 0.5),
            mos("p", net("dra"), net("clk"), "avdd", 0.5), mos("p", net("drb"), net("clk"), "avdd", 0.5),
            mos("p", net("seta"), net("lata"), "avdd", 1), mos("p", net("setb"), net("latb"), "avdd", 1),
            mos("p", net("pulla"), net("seta"), "avdd", 0.5), mos("p", net("pullb"), net("setb"), "avdd", 0.5),
            mos("p", net("outp"), net("pulla"), "avdd", 1.5), mos("p", net("outn"), net("pullb"), "avdd", 1.5),
            mos("p", net("outp"), net("outn"), "avdd", 0.3, 0.5), mos("p", net("outn"), net("outp"), "avdd", 0.3, 0.5),
            tap("p", "avdd")]
    return low, high


def inverter(y, a):
    return [mos("n", y, a, "avss", 0.5)], [mos("p", y, a, "avdd", 1)]


def driver(y, a, wn):
    # fingers of at most 2 um keep the timing row as low as the gates beside it
    return ([mos("n", y, a, "avss", wn, ng=(wn + 1) // 2)],
            [mos("p", y, a, "avdd", 2 * wn, ng=wn)])


def slow(y, a):
    return [mos("n", y, a, "avss", 0.3, 0.32)], [mos("p", y, a, "avdd", 0.6, 0.32)]


def nand2(y, a, b):
    mid = y + "_stack"
    return ([mos("n", y, a, mid, 1), mos("n", mid, b, "avss", 1)],
            [mos("p", y, a, "avdd", 1), mos("p", y, b, "avdd", 1)])


def nand3(y, a, b, c):
    upper, lower = y + "_stack1", y + "_stack2"
    return ([mos("n", y, a, upper, 1.5), mos("n", upper, b, lower, 1.5), mos("n", lower, c, "avss", 1.5)],
            [mos("p", y, a, "avdd", 1), mos("p", y, b, "avdd", 1), mos("p", y, c, "avdd", 1)])


def nor2(y, a, b):
    mid = y + "_stack"
    return ([mos("n", y, a, "avss", 0.5), mos("n", y, b, "avss", 0.5)],
            [mos("p", mid, a, "avdd", 2), mos("p", y, b, mid, 2)])


def enable(clock, ready, select, en, enb):
    low, high = nand3(enb, clock, ready, select)
    return low + [mos("n", en, enb, "avss", 1)], high + [mos("p", en, enb, "avdd", 2)]


def gates_row(gates):
    low, high = [tap("n", "avss")], [tap("p", "avdd")]
    for gate_low, gate_high in gates:
        low += gate_low
        high += gate_high
    return low + [tap("n", "avss")], high + [tap("p", "avdd")]


def logic_bands():
    code = [inverter("fenb", "fen"), inverter("fselb", "fsel"), inverter("fpolb", "fpol"),
            nand3("normalplusb", "fenb", "dh", "dl"), nand3("normalminusb", "fenb", "dhb", "dlb"),
            nand3("forceaplusb", "fen", "fselb", "fpol"), nand3("forceaminusb", "fen", "fselb", "fpolb"),
            nand3("forcebplusb", "fen", "fsel", "fpol"), nand3("forcebminusb", "fen", "fsel", "fpolb"),
            nand2("aplus", "normalplusb", "forceaplusb"), nand2("aminus", "normalminusb", "forceaminusb"),
            nand2("bplus", "normalplusb", "forcebplusb"), nand2("bminus", "normalminusb", "forcebminusb"),
            nor2("azero", "aplus", "aminus"), nor2("bzero", "bplus", "bminus")]
    enables = [enable("p2", "ready", select, en, en + "b") for select, en in
               (("aplus", "enap"), ("aminus", "enam"), ("azero", "enaz"),
                ("bplus", "enbp"), ("bminus", "enbm"), ("bzero", "enbz"))]
    timing = [driver("azb", "tp1", 2), driver("trkb", "tpl", 3), driver("trk", "trkb", 2),
              driver("thrb", "trkb", 4), driver("thr", "thrb", 8),
              slow("strobe1", "tpl"), slow("strobe2", "strobe1"), slow("strobe3", "strobe2"),
              slow("strobe4", "strobe3"), driver("st", "strobe4", 1)]
    ready = [nor2("waitingh", "setha", "sethb"), nor2("waitingl", "setla", "setlb"),
             nor2("resolved", "waitingh", "waitingl"), inverter("readyb", "resolved"), driver("ready", "readyb", 2)]
    code_left, code_right = gates_row(code[:9]), gates_row(code[9:])
    enable_left, enable_right = gates_row(enables[:3]), gates_row(enables[3:])
    timing_left, timing_right = gates_row(timing), gates_row(ready)
    return [Band(Row("n", enable_left[0], enable_right[0]), Row("p", enable_left[1], enable_right[1])),
            Band(Row("n", code_left[0], code_right[0]), Row("p", code_left[1], code_right[1])),
            Band(Row("n", timing_left[0], timing_right[0]), Row("p", timing_left[1], timing_right[1]))]


ENABLES = ["enap", "enapb", "enam", "enamb", "enaz", "enazb", "enbp", "enbpb", "enbm", "enbmb", "enbz", "enbzb"]


def build_preamp():
    ports = ["inp", "inn", "refhi", "reflo", "base", "vcm", "vtop", "outp", "outn", "pt", "ptb", "tpl", "thr",
             "thrb", "az", "azb", "ib"]
    n = {name: name for name in ports}
    n["prefix"] = ""
    block = Block("preamp", preamp_bands(n), center=8.0, top_ports=ports).build()
    draw_preamp_caps(block, n)
    return block


def build_latch():
    ports = ["inp", "inn", "thp", "thn", "clk", "outp", "outn", "seta", "setb"]
    n = {name: name for name in ports}
    n["prefix"] = ""
    low, high = latch_rows(n)
    edges = {net: ("left" if net in ("inp", "inn", "thp", "thn", "clk") else "right", 0) for net in ports}
    return Block("latch", [Band(Row("n", low), Row("p", high))], edge_ports=edges).build()


def build_logic():
    ports = ["fen", "fsel", "fpol", "dh", "dl", "dhb", "dlb", "p2", "tp1", "tpl", "setha", "sethb", "setla", "setlb"]
    return Block("stage1_logic", logic_bands(), center=8.0, top_ports=ports,
                 edge_ports={net: ("right", 0) for net in ENABLES}).build()


def build_decision():
    def preamp_nets(prefix, threshold_high, threshold_low, bias, out_p, out_n):
        return {"prefix": prefix, "inp": "inp", "inn": "inn", "refhi": threshold_high, "reflo": threshold_low,
                "base": "refn", "vcm": "vcm", "vtop": "vtop", "outp": out_p, "outn": out_n, "pt": "trk",
                "ptb": "trkb", "tpl": "tpl", "thr": "thr", "thrb": "thrb", "az": "tp1", "azb": "azb", "ib": bias}

    nets_high = preamp_nets("h_", "refp", "refn", "ib_p1", "preouthp", "preouthn")
    nets_low = preamp_nets("l_", "refn", "refp", "ib_p2", "preoutlp", "preoutln")
    high, low = preamp_bands(nets_high), preamp_bands(nets_low)
    latch_high = latch_rows({"prefix": "lh_", "inp": "preouthp", "inn": "preouthn", "thp": "vcm", "thn": "vcm",
                             "clk": "st", "outp": "dh", "outn": "dhb", "seta": "setha", "setb": "sethb"})
    latch_low = latch_rows({"prefix": "ll_", "inp": "preoutlp", "inn": "preoutln", "thp": "vcm", "thn": "vcm",
                            "clk": "st", "outp": "dl", "outn": "dlb", "seta": "setla", "setb": "setlb"})
    bands = logic_bands()
    bands.append(Band(Row("n", latch_high[0], mirror=latch_low[0]), Row("p", latch_high[1], mirror=latch_low[1])))
    for band_high, band_low in zip(high, low):
        bands.append(Band(Row(band_high.lower.kind, band_high.lower.left, mirror=band_low.lower.left),
                          Row(band_high.upper.kind, band_high.upper.left, mirror=band_low.upper.left)))
    ports = ["inp", "inn", "vcm", "refp", "refn", "vtop", "tp1", "tpl", "p2", "fen", "fsel", "fpol",
             "ib_p1", "ib_p2"]
    edges = {net: ("right", 0) for net in ENABLES}
    edges.update({"dh": ("left", 3), "dl": ("left", 3)})
    block = Block("stage1_decision", bands, center=16.0, top_ports=ports, edge_ports=edges,
                  center_first=["st"]).build()
    draw_preamp_caps(block, nets_high)
    draw_preamp_caps(block, nets_low)
    return block


if part == "preamp":
    block, target = build_preamp(), "build/decision/preamp.gds"
elif part == "latch":
    block, target = build_latch(), "build/decision/latch.gds"
elif part == "logic":
    block, target = build_logic(), "build/decision/stage1_logic.gds"
else:
    block, target = build_decision(), "build/layout/stage1_decision.gds"

os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print(f"{block.name}: {block.width:.2f} x {block.height:.2f} um")
