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


def resistor(net, w=1.0, l=19.0):
    # R90 turns the body along x, the avss end at local x = 0.15 and the net's end at l + 0.71
    device = pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")

    def draw(cell, place):
        top = -0.2
        place.instance(cell, device, l + 0.43, top - w, rotation=1)
        return [(0.15, top - w / 2, "avss"), (l + 0.71, top - w / 2, net)]

    return Item(l + 1.16, w + 0.7, draw)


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
    # halves: one (p items, n items) per comparator, each list from the outer edge to the axis
    def __init__(self, kind, left=(), right=(), halves=None):
        self.kind, self.left, self.right, self.halves = kind, list(left), list(right), halves

    def items(self):
        found = self.left + self.right
        for p_items, n_items in self.halves or []:
            found += p_items + n_items
        return found


# the plus holes next to the axis keep their top-metal tabs 1.64 um apart
AXIS_GAP = 2.0


def place_row(row, x_start, x_axis, zone, axes):
    placed = []
    if row.halves is not None:
        # the second comparator is the first one's mirror image about the block's axis
        for (p_items, n_items), axis, mirrored in zip(row.halves, axes, (False, True)):
            offset = -AXIS_GAP / 2 - sum(item.width for item in p_items)
            for p_item, n_item in zip(p_items, n_items):
                if abs(p_item.width - n_item.width) > 1e-6:
                    raise RuntimeError("halves differ in width")
                width = p_item.width
                near, far = axis + offset, axis - offset - width
                placed.append((p_item, far if mirrored else near, mirrored))
                placed.append((n_item, near if mirrored else far, not mirrored))
                offset += width
        return placed
    x = x_start
    for item in row.left:
        placed.append((item, x, False))
        x += item.width
    x = x_axis + zone / 2
    for item in row.right:
        placed.append((item, x, False))
        x += item.width
    return placed


class Band:
    def __init__(self, lower=None, upper=None):
        self.lower, self.upper = lower, upper


def pack(intervals, spacing):
    # left-edge assignment of (low, high, key) intervals to lanes, for the logic bands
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


def overlaps(first, second, spacing):
    return any(low < other_high + spacing and other_low < high + spacing
               for low, high in first for other_low, other_high in second)


def mirrored_lanes(spans, partner, group, spacing):
    # A differential pair takes one lane, its halves at mirrored places, and the groups are
    # stacked from the lower row up as switching nets, quiet nets and held nets, with an avss
    # shield lane between each two. The first shield also carries the avss stubs.
    # A pair whose halves both cross the axis takes two lanes of its own between two shields,
    # so that each member has the other on one side and avss on the other.
    units, seen = [], set()
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        if net in seen or net == "avss":
            continue
        twin = partner.get(net)
        members, crossing = [net], False
        if twin in spans and twin not in seen:
            members.append(twin)
            crossing = overlaps([spans[net]], [spans[twin]], spacing)
        seen.update(members)
        units.append((members, crossing))
    assignment, shields, lane = {}, [], 0
    for kind in ("switching", "quiet", "held"):
        chosen = [members for members, crossing in units if group(members[0]) == kind
                  and not (crossing and kind == "held")]
        crossed = [members for members, crossing in units if group(members[0]) == kind and crossing and kind == "held"]
        if not chosen and not crossed:
            continue
        if assignment:
            shields.append(lane)
            lane += 1
        lanes = []
        for members in chosen:
            if len(members) == 2 and overlaps([spans[members[0]]], [spans[members[1]]], spacing):
                members = [[m] for m in members]
            else:
                members = [members]
            for part in members:
                intervals = [spans[m] for m in part]
                for index, taken in enumerate(lanes):
                    if not overlaps(intervals, taken, spacing):
                        taken.extend(intervals)
                        break
                else:
                    index = len(lanes)
                    lanes.append(list(intervals))
                for m in part:
                    assignment[m] = lane + index
        lane += len(lanes)
        doubles = []
        for members in crossed:
            for index, (lower, upper, _) in enumerate(doubles):
                if not overlaps([spans[members[0]]], lower, spacing) and not overlaps([spans[members[1]]], upper, spacing):
                    lower.append(spans[members[0]])
                    upper.append(spans[members[1]])
                    doubles[index][2].append(members)
                    break
            else:
                doubles.append(([spans[members[0]]], [spans[members[1]]], [members]))
        if doubles:
            base = lane - 1 if lane - 1 in shields else lane
            for index, (_, _, placed) in enumerate(doubles):
                for members in placed:
                    assignment[members[0]] = base + 3 * index + 1
                    assignment[members[1]] = base + 3 * index + 2
                shields += [at for at in (base + 3 * index, base + 3 * index + 3) if at not in shields]
            lane = base + 3 * len(doubles) + 1
    if not shields:
        shields.append(lane)
        lane += 1
    assignment["avss"] = shields[0]
    return assignment, shields[1:], lane


class Block:
    def __init__(self, name, bands, center=0.0, edge_ports=(), top_ports=(), labels=True, center_first=(),
                 pairs=(), switching=()):
        self.name, self.bands, self.center = name, bands, center
        self.edge_ports = dict(edge_ports)
        self.top_ports, self.labels, self.center_first = list(top_ports), labels, list(center_first)
        self.partner = {}
        for p, n in pairs:
            self.partner[p], self.partner[n] = n, p
        self.switching = set(switching)
        self.cell = layout.create_cell(name)
        self.scratch = layout.create_cell(name + "_scratch")
        self.holes = {}

    def local_pins(self, item):
        return [tuple(p) + ("metal1",) * (4 - len(p)) for p in item.draw(self.scratch, Place(0, item.width, 0, 1, False))]

    def group(self, net):
        if net in self.switching:
            return "switching"
        return "held" if net in self.partner else "quiet"

    def build(self):
        cell = self.cell
        rows = [(b, side, row) for b, band in enumerate(self.bands)
                for side, row in ((+1, band.lower), (-1, band.upper)) if row is not None]
        paired_bands = {b for b, _, row in rows if row.halves is not None}

        # bands each net reaches
        channels = {}
        for b, side, row in rows:
            for item in row.items():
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
        halves = [row.halves for _, _, row in rows if row.halves is not None]
        count = max((len(h) for h in halves), default=0)
        reach_half = AXIS_GAP / 2 + max((sum(i.width for i in p) for h in halves for p, _ in h), default=0.0)
        left_need = max([sum(item.width for item in row.left) for _, _, row in rows] + [0.0])
        right_need = max([sum(item.width for item in row.right) for _, _, row in rows] + [0.0])
        if count == 2:
            x_axis = snap(margin + max(left_need, 2 * reach_half) + self.center / 2)
            axes = [x_axis - self.center / 2 - reach_half, x_axis + self.center / 2 + reach_half]
            right_end = x_axis + self.center / 2 + max(right_need, 2 * reach_half)
        elif count == 1:
            # a lone comparator keeps half the centre's width free on each side for the spines
            x_axis = snap(margin + self.center / 2 + max(left_need, reach_half))
            axes = [x_axis]
            right_end = x_axis + max(reach_half, right_need) + self.center / 2
        else:
            x_axis = snap(margin + left_need + self.center / 2)
            axes = []
            right_end = x_axis + self.center / 2 + right_need
        width = right_end + margin
        self.width, self.axis, self.axes = width, x_axis, axes
        regions = [(axis - reach_half, axis + reach_half) for axis in axes]
        placed = {}
        for b, side, row in rows:
            placed[(b, side)] = place_row(row, margin, x_axis, self.center, axes)

        # spines take columns where no upper-row stub or hole lies in the bands they cross; a
        # pair's spines stand at mirrored places, and other nets that reach a comparator keep
        # out of it except on its axis
        busy = {b: [] for b in range(top)}
        pin_x, paired_x = {}, {}
        for (b, side), items in placed.items():
            for item, x0, flip in items:
                place = Place(x0, item.width, 0, side, flip)
                for p in self.local_pins(item):
                    pin_x.setdefault(p[2], []).append(place.x(p[0]))
                    if b in paired_bands:
                        paired_x.setdefault(p[2], []).append(place.x(p[0]))
                    if side < 0:
                        busy[b].append(place.x(p[0]))
        spine_x, taken = {}, []

        def free(x, low, high):
            if any(abs(x - other) < 0.55 for b in range(max(low, 0), min(high, top - 1) + 1) for other in busy[b]):
                return False
            return not any(abs(x - other) < 0.5 and low <= other_high and other_low <= high
                           for other, other_low, other_high in taken)

        def nearest_axis(x):
            return min(axes, key=lambda axis: abs(axis - x))

        grid = [0.5 + SPINE_PITCH * k for k in range(int((width - 1.0) / SPINE_PITCH) + 1)]
        order = sorted(spans, key=lambda n: (n not in self.center_first, spans[n][0] - spans[n][1], n))
        for net in order:
            if net in spine_x:
                continue
            low, high = spans[net]
            want = x_axis if net in self.center_first else sum(pin_x[net]) / len(pin_x[net])
            twin = self.partner.get(net)
            twin = twin if twin in spans and twin not in spine_x else None
            if twin is not None and net in paired_x:
                want = sum(paired_x[net]) / len(paired_x[net])
            crosses = any(low <= b <= high for b in paired_bands) and net not in self.partner
            columns = sorted(grid, key=lambda x: abs(x - want))
            if net in self.center_first:
                columns.insert(0, x_axis)
            elif crosses and axes:
                columns.insert(0, nearest_axis(want))
            chosen = None
            if twin is not None:
                # a pair whose mirrored column is blocked falls back to separate columns
                axis = nearest_axis(want)
                twin_low, twin_high = spans[twin]
                for x in columns:
                    mirror = snap(2 * axis - x)
                    if (free(x, low, high) and (x - axis) * (1 if want > axis else -1) >= 0.25 and 0.5 <= mirror <= width - 0.5
                            and free(mirror, twin_low, twin_high)):
                        chosen = x
                        spine_x[twin] = mirror
                        taken.append((mirror, twin_low, twin_high))
                        break
            if chosen is None:
                for x in columns:
                    if not free(x, low, high):
                        continue
                    if crosses and any(lo < x < hi for lo, hi in regions) and x not in axes:
                        continue
                    chosen = x
                    break
            if chosen is None:
                raise RuntimeError(f"no free column for {net}")
            spine_x[net] = chosen
            taken.append((chosen, low, high))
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
            if b in paired_bands:
                # a shared net runs over both halves of every comparator it enters alike
                for net, xs in reach.items():
                    if net in self.partner:
                        continue
                    for low, high in regions + regions:
                        start, end = max(min(xs), low), min(max(xs), high)
                        if start <= end:
                            xs += [low + high - start, low + high - end]
                reach.setdefault("avss", []).extend([0.3, width - 0.3])
                spans_here = {net: (min(xs) - 0.15, max(xs) + 0.15) for net, xs in reach.items()}
                assignment, shields, count_here = mirrored_lanes(spans_here, self.partner, self.group, 0.25)
            else:
                intervals = [(min(xs) - 0.15, max(xs) + 0.15, net) for net, xs in reach.items()]
                assignment, count_here = pack(intervals, 0.25)
                shields = []
            band_tracks.append((reach, assignment, count_here, shields))

        # vertical placement
        y = 1.0 + BAND_GAP
        faces, track_y, shield_y = [], {}, []
        for b, band in enumerate(self.bands):
            low_depth = max([i.depth for i, _, _ in placed.get((b, +1), [])] or [0])
            high_depth = max([i.depth for i, _, _ in placed.get((b, -1), [])] or [0])
            face_low = y + low_depth
            channel = face_low + GATE_ZONE[+1]
            reach, assignment, count_here, shields = band_tracks[b]
            for net, lane in assignment.items():
                track_y[(b, net)] = channel + TRACK_WIDTH / 2 + lane * TRACK_PITCH
            shield_y += [channel + TRACK_WIDTH / 2 + lane * TRACK_PITCH for lane in shields]
            face_high = channel + count_here * TRACK_PITCH + GATE_ZONE[-1]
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
        for b, (reach, assignment, _, _) in enumerate(band_tracks):
            for net, xs in reach.items():
                y_track = track_y[(b, net)]
                rect(cell, "metal3", min(xs) - 0.15, y_track - TRACK_WIDTH / 2, max(xs) + 0.15, y_track + TRACK_WIDTH / 2)
        for y_track in shield_y:
            rect(cell, "metal3", 0.15, y_track - TRACK_WIDTH / 2, width - 0.15, y_track + TRACK_WIDTH / 2)

        # spines
        for net, x in spine_x.items():
            ys = [track_y[(b, net)] for b in range(len(self.bands)) if (b, net) in track_y]
            if net == "avss":
                ys += shield_y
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

    def half(side, other):
        gate, outer_a, outer_b = net("gate" + side), net("outer_a" + side), net("outer_b" + side)
        drain, out, vin, boot = net("drain" + side), net("out" + side), net("in" + side), net("boot" + side)
        ref = net("refhi" if side == "p" else "reflo")
        top, bottom, x, guard = (net(f"{name}_{side}") for name in ("top", "bottom", "x", "guard"))
        ck, ckb = net("pt"), net("ptb")
        # rows from the bottom: load under the storage and base capacitors, then bootstrap, input
        # switches and threshold pmos under the boost and quarter capacitors, then bias, reset,
        # top-plate and threshold nmos under the pair
        resistors = [resistor(drain)]
        plates = [gap(8.3), hole(outer_b), hole(gate), gap(8.2), hole(drain), hole(out)]
        inputs = [tap("n", "avss"), mos("n", bottom, ckb, "avss", 2), mos("n", x, ck, bottom, 1),
                  mos("n", x, boot, bottom, 1), mos("n", vin, boot, bottom, 2), mos("n", vin, ck, bottom, 1.5),
                  mos("n", "avdd", ck, guard, 4, ng=2), mos("n", boot, "avdd", guard, 4, ng=2),
                  mos("n", guard, ckb, "avss", 4, ng=2), tap("n", "avss"),
                  mos("n", vin, boot, outer_b, 7.2, ng=3), mos("n", vin, boot, outer_a, 2.4)]
        # The threshold pmos fills the room that the quarter capacitor needs beside its holes.
        # Its well keeps clear of the boosted wells, and so does its tie's buried layer.
        boosts = [tap("p", "avdd"), mos("p", x, ck, "avdd", 1), gap(2.0),
                  tap("p", top), mos("p", top, boot, "avdd", 2, bulk=top), mos("p", boot, x, top, 4, ng=2, bulk=top),
                  gap(1.0), hole(bottom), hole(top),
                  mos("p", outer_a, net("thrb"), ref, 12, ng=6), tap("p", "avdd"), hole(outer_a), hole(gate)]
        # The differential top-plate switch is drawn as two halves, each with its drain on its own
        # side's gate, so that both gates see the same junctions.
        switches = [tap("n", "avss"), mos("n", net("ib"), net("ib"), "avss", 1, 0.3),
                    mos("n", net("pdiode"), net("ib"), "avss", 1, 0.3), mos("n", out, net("az"), net("vcm"), 2),
                    mos("n", gate, net("tpl"), net("vtop"), 1.6), mos("n", gate, net("tpl"), other, 4, ng=2),
                    mos("n", outer_a, net("thr"), ref, 4, ng=2), mos("n", outer_b, net("thr"), net("base"), 12, ng=6)]
        # Each pair device keeps to its own side in 2 um fingers like the tail, without the
        # interleave, because the auto-zero stores the offset that a gradient leaves.
        pair = [tap("p", "avdd"), mos("p", out, net("azb"), net("vcm"), 4, ng=2),
                mos("p", net("pdiode"), net("pdiode"), "avdd", 1, 0.3),
                mos("p", net("tail"), net("pdiode"), "avdd", 12, 0.3, 6), mos("p", drain, gate, net("tail"), 16, ng=8)]
        return [resistors, plates, inputs, boosts, switches, pair]

    rows = [Row(kind, halves=[halves]) for kind, halves in zip("npnpnp", zip(half("p", net("gaten")),
                                                                           half("n", net("gatep"))))]
    return [Band(rows[0], rows[1]), Band(rows[2], rows[3]), Band(rows[4], rows[5])]


def comparator_bands(*nets):
    # each band of one or two comparators, the second mirrored about the block's axis
    per_comparator = [preamp_bands(n) for n in nets]
    bands = []
    for index in range(3):
        lower = Row("n", halves=[c[index].lower.halves[0] for c in per_comparator])
        upper = Row("p", halves=[c[index].upper.halves[0] for c in per_comparator])
        bands.append(Band(lower, upper))
    return bands


def preamp_pairs(n):
    def net(name):
        return n.get(name, n["prefix"] + name)

    names = [("gatep", "gaten"), ("outer_ap", "outer_an"), ("outer_bp", "outer_bn"), ("drainp", "drainn"),
             ("outp", "outn"), ("bootp", "bootn"), ("top_p", "top_n"), ("bottom_p", "bottom_n"),
             ("x_p", "x_n"), ("guard_p", "guard_n")]
    return [(net(p), net(q)) for p, q in names]


def draw_preamp_caps(block, n):
    def hole_of(name, index=0):
        return block.holes[n.get(name, n["prefix"] + name)][index]

    # The held gates sit on the input capacitors' top plates, so the bottom plates, driven by
    # their switches, screen them from the rows below. The gate holes are listed from the
    # bottom band up, so index 0 is the base capacitor's.
    for side in ("p", "n"):
        capacitor(block.cell, 9.0, hole_of("bottom_" + side), hole_of("top_" + side), True)
        capacitor(block.cell, 4.08, hole_of("outer_a" + side), hole_of("gate" + side, 1), True)
        capacitor(block.cell, 7.07, hole_of("outer_b" + side), hole_of("gate" + side, 0), False)
    for minus, plus in (("drainp", "outp"), ("drainn", "outn")):
        capacitor(block.cell, 7.0, hole_of(minus), hole_of(plus), False)


def latch_halves(n):
    def net(name):
        return n.get(name, n["prefix"] + name)

    def half(a, b, vin, threshold, out, other_out):
        # the tail is split between the halves
        low = [tap("n", "avss"), mos("n", out, other_out, "avss", 0.3, 0.5), mos("n", out, net("set" + b), "avss", 0.8),
               mos("n", net("pull" + a), net("set" + a), "avss", 1), mos("n", net("set" + a), net("lat" + a), "avss", 0.3),
               mos("n", net("lat" + a), net("lat" + b), net("dr" + a), 1), mos("n", net("dr" + a), threshold, net("tail"), 1.5),
               mos("n", net("dr" + a), vin, net("tail"), 1.5), mos("n", net("tail"), net("clk"), "avss", 1)]
        high = [tap("p", "avdd"), mos("p", out, other_out, "avdd", 0.3, 0.5), mos("p", out, net("pull" + a), "avdd", 1.5),
                mos("p", net("pull" + a), net("set" + a), "avdd", 0.5), mos("p", net("set" + a), net("lat" + a), "avdd", 1),
                mos("p", net("dr" + a), net("clk"), "avdd", 0.5), mos("p", net("lat" + a), net("clk"), "avdd", 0.5),
                mos("p", net("lat" + a), net("lat" + b), "avdd", 1.5)]
        return low, high

    low_a, high_a = half("a", "b", net("inp"), net("thn"), net("outp"), net("outn"))
    low_b, high_b = half("b", "a", net("inn"), net("thp"), net("outn"), net("outp"))
    return (low_a, low_b), (high_a, high_b)


def latch_pairs(n):
    def net(name):
        return n.get(name, n["prefix"] + name)

    return [(net(name + "a"), net(name + "b")) for name in ("dr", "lat", "set", "pull")] + [(net("outp"), net("outn"))]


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


CLOCKS = ["trk", "trkb", "tpl", "thr", "thrb", "tp1", "azb", "st", "p2", "pt", "ptb", "az", "clk"]


def switching_nets(pairs):
    # bootstrap nodes and latch outputs swing like the clocks, and are kept with them
    names = ("boot", "top_", "bottom_", "x_", "guard_", "set", "pull", "dh", "dl", "outp", "outn")
    return CLOCKS + [net for pair in pairs for net in pair
                     if any(net.split("_", 1)[-1].startswith(name) or net.startswith(name) for name in names)]


def build_preamp():
    ports = ["inp", "inn", "refhi", "reflo", "base", "vcm", "vtop", "outp", "outn", "pt", "ptb", "tpl", "thr",
             "thrb", "az", "azb", "ib"]
    n = {name: name for name in ports}
    n["prefix"] = ""
    pairs = preamp_pairs(n)
    block = Block("preamp", comparator_bands(n), center=8.0, top_ports=ports, pairs=pairs,
                  switching=switching_nets(pairs[5:])).build()
    draw_preamp_caps(block, n)
    return block


def build_latch():
    ports = ["inp", "inn", "thp", "thn", "clk", "outp", "outn", "seta", "setb"]
    n = {name: name for name in ports}
    n["prefix"] = ""
    (low_a, low_b), (high_a, high_b) = latch_halves(n)
    edges = {net: ("left" if net in ("inp", "inn", "thp", "thn", "clk") else "right", 0) for net in ports}
    pairs = latch_pairs(n) + [("inp", "inn")]
    return Block("latch", [Band(Row("n", halves=[(low_a, low_b)]), Row("p", halves=[(high_a, high_b)]))],
                 edge_ports=edges, pairs=pairs, switching=switching_nets(pairs[2:5])).build()


def build_logic():
    ports = ["fen", "fsel", "fpol", "dh", "dl", "dhb", "dlb", "p2", "tp1", "tpl", "setha", "sethb", "setla", "setlb"]
    return Block("stage1_logic", logic_bands(), center=8.0, top_ports=ports,
                 edge_ports={net: ("right", 0) for net in ENABLES}).build()


def build_decision():
    def preamp_nets(prefix, threshold_high, threshold_low, bias, out_p, out_n):
        return {"prefix": prefix, "inp": "inp", "inn": "inn", "refhi": threshold_high, "reflo": threshold_low,
                "base": "refn", "vcm": "vcm", "vtop": "vtop", "outp": out_p, "outn": out_n, "pt": "trk",
                "ptb": "trkb", "tpl": "tpl", "thr": "thr", "thrb": "thrb", "az": "tp1", "azb": "azb", "ib": bias}

    def latch_nets(prefix, vin_p, vin_n, out_p, out_n, set_a, set_b):
        return {"prefix": prefix, "inp": vin_p, "inn": vin_n, "thp": "vcm", "thn": "vcm", "clk": "st",
                "outp": out_p, "outn": out_n, "seta": set_a, "setb": set_b}

    nets_high = preamp_nets("h_", "refp", "refn", "ib_p1", "preouthp", "preouthn")
    nets_low = preamp_nets("l_", "refn", "refp", "ib_p2", "preoutlp", "preoutln")
    latch_high = latch_nets("lh_", "preouthp", "preouthn", "dh", "dhb", "setha", "sethb")
    latch_low = latch_nets("ll_", "preoutlp", "preoutln", "dl", "dlb", "setla", "setlb")
    (low_high, high_high), (low_low, high_low) = latch_halves(latch_high), latch_halves(latch_low)
    bands = logic_bands()
    bands.append(Band(Row("n", halves=[low_high, low_low]), Row("p", halves=[high_high, high_low])))
    bands += comparator_bands(nets_high, nets_low)
    preamp = preamp_pairs(nets_high) + preamp_pairs(nets_low)
    latch = latch_pairs(latch_high) + latch_pairs(latch_low)
    ports = ["inp", "inn", "vcm", "refp", "refn", "vtop", "tp1", "tpl", "p2", "fen", "fsel", "fpol",
             "ib_p1", "ib_p2"]
    edges = {net: ("right", 0) for net in ENABLES}
    edges.update({"dh": ("left", 3), "dl": ("left", 3)})
    block = Block("stage1_decision", bands, center=16.0, top_ports=ports, edge_ports=edges,
                  center_first=["st"], pairs=preamp + latch, switching=switching_nets(preamp + latch)).build()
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
