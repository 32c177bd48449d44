import math
import os
import runpy
import sys

import klayout.db as db


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, cut size, enclosure below, enclosure above (across, along a wire)
CUTS = {
    "Metal1": ("Via1", 0.19, (0.01, 0.05), (0.005, 0.05)),
    "Metal2": ("Via2", 0.19, (0.005, 0.05), (0.005, 0.05)),
    "Metal3": ("Via3", 0.19, (0.005, 0.05), (0.005, 0.05)),
    "Metal4": ("Via4", 0.19, (0.005, 0.05), (0.005, 0.05)),
    "Metal5": ("TopVia1", 0.42, (0.1, 0.1), (0.42, 0.42)),
    "TopMetal1": ("TopVia2", 0.9, (0.5, 0.5), (0.5, 0.5)),
}
# a lone pad meets the least width and area of its metal
LEAST_PAD = {"Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.38, "TopMetal1": 1.64, "TopMetal2": 2.0}

WIRE = 0.2
TRACK_PITCH = 0.6
GRID = 0.005

ENABLE_CHANNEL = 8.8
OUTPUT_GAP = 12.0

ENABLES = ["enap", "enapb", "enbp", "enam", "enamb", "enbm", "enaz", "enazb", "enbpb", "enbmb", "enbz", "enbzb"]

# op-amp pin to stage-1 net
OPAMP_NETS = {"ina_p": "sum1p", "ina_n": "sum1n", "inb_p": "sum2p", "inb_n": "sum2n", "outp": "outp",
              "outn": "outn", "pa": "p2", "pab": "p2b", "pb": "p1", "pbb": "p1b", "vcm": "vcm", "ib": "ib_a",
              "avdd": "avdd", "avss": "avss"}

# nets joined on the tracks above the parts
SHARED = ["p2", "p2b", "p1", "p1b", "inp", "inn", "vcm", "refp", "refn", "vtop", "tp1", "tpl"]
# shared nets that are no ports of stage 1
INTERNAL = ["tpl"]


def tie_reach(path, name):
    # farthest any n+ diffusion outside NWell lies from a substrate tie (p+ diffusion outside NWell);
    # the kit's latch-up rule LU.b allows 20 um
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)

    def region(number):
        index = source.find_layer(number, 0)
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    activ, psd, nwell = region(1), region(14), region(31)
    ties = (activ & psd) - nwell
    diffusion = (activ - psd) - nwell
    circle = [db.Point.from_dpoint(db.DPoint(math.cos(a), math.sin(a)) * (1.0 / source.dbu))
              for a in (2 * math.pi * k / 256 for k in range(256))]
    low, high = 0.0, 100.0
    while high - low > 0.01:
        reach = (low + high) / 2
        disc = db.Polygon([db.Point(round(p.x * reach), round(p.y * reach)) for p in circle])
        if (diffusion - ties.minkowski_sum(disc)).is_empty():
            high = reach
        else:
            low = reach
    return high


def snap(value):
    return round(value / GRID) * GRID


def build_parts():
    # each part script writes its own GDS under build/layout
    paths = {}
    for script in ("opamp_a.py", "sampler.py", "decision.py"):
        path = os.path.join(ROOT, "layout", script)
        saved = sys.argv
        sys.argv = [path]
        try:
            paths.update(runpy.run_path(path, run_name="__main__").get("PATHS", {}))
        finally:
            sys.argv = saved
    return paths


def read_pins(source, cell, dx=0.0, dy=0.0):
    # a label names the pin box under it, on the pin purpose of the same metal
    pins = {}
    for metal, (number, _) in LAYERS.items():
        index = source.find_layer(number, PIN_PURPOSE)
        if index is None:
            continue
        boxes = [s.dbox for s in cell.shapes(index).each() if s.is_box()]
        for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
            index = source.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                under = [b for b in boxes if b.contains(point)]
                if under:
                    pins.setdefault(shape.text_string, []).append((metal, under[0].moved(db.DVector(dx, dy))))
    return pins


def read_part(name):
    source = db.Layout()
    source.read(os.path.join(ROOT, "build", "layout", f"{name}.gds"))
    return source, source.cell(name)


class Part:
    def __init__(self, layout, top, name, x, y):
        source, cell = read_part(name)
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(db.DVector(x, y))))
        box = cell.dbbox()
        self.width, self.height = box.width(), box.height()
        self.x, self.y = x, y
        self.pins = read_pins(source, cell, x, y)

    def pin(self, net, metal=None):
        found = [(m, b) for m, b in self.pins[net] if metal is None or m == metal]
        if len(found) != 1:
            raise RuntimeError(f"pin {net} on {metal}: {len(found)} found")
        return found[0][1]


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def wire(self, name, x1, y1, x2, y2, width=WIRE):
        # a straight run between two centres, its ends covering them
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            self.box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            self.box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def pad(self, metal, x, y, shape, cuts):
        if shape == "square":
            size = max([LEAST_PAD[metal]] + [c + 2 * max(e) for c, e in cuts])
            half_x = half_y = size / 2
        else:
            half_across = max(c / 2 + e[0] for c, e in cuts)
            half_along = max(c / 2 + e[1] for c, e in cuts)
            half_x, half_y = (half_along, half_across) if shape == "h" else (half_across, half_along)
        self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def via(self, x, y, lower, upper, lower_pad="square", upper_pad="square"):
        low, high = METALS.index(lower), METALS.index(upper)
        cuts = {metal: [] for metal in METALS[low:high + 1]}
        for level in range(low, high):
            metal = METALS[level]
            cut, size, below, above = CUTS[metal]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            cuts[metal].append((size, below))
            cuts[METALS[level + 1]].append((size, above))
        for metal, found in cuts.items():
            shape = lower_pad if metal == lower else upper_pad if metal == upper else "square"
            self.pad(metal, x, y, shape, found)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(metal, PIN_PURPOSE)).insert(box)
        self.top.shapes(self.layer(metal, TEXT_PURPOSE)).insert(db.DText(net, db.DTrans(box.center())))


def main():
    paths = build_parts()

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("stage1")
    draw = Drawing(layout, top)

    # placement
    decision = Part(layout, top, "stage1_decision", 0.0, 0.0)
    sampler_x = snap(decision.width + ENABLE_CHANNEL)
    sampler = Part(layout, top, "stage1_sampler", sampler_x, 0.0)
    sampler_right = sampler_x + sampler.width
    opamp_x = snap(sampler_right + OUTPUT_GAP)

    # The op-amp inputs sit halfway between the two summing exits of the array, so both summing
    # risers get the same length.
    exits = sampler.pin("sum1p").center().y + sampler.pin("sum1n").center().y
    local = read_pins(*read_part("opamp_a"))
    inputs = local["ina_p"][0][1].center().y + local["ina_n"][0][1].center().y
    opamp_y = snap((exits - inputs) / 2)
    opamp = Part(layout, top, "opamp_a", opamp_x, opamp_y)

    width = opamp_x + opamp.width
    pins = {}

    def port(metal, net, box):
        pins.setdefault(net, []).append((metal, box))

    # enables, one metal4 column each in the gap
    enable_x = {net: decision.width + 0.8 + i * TRACK_PITCH for i, net in enumerate(ENABLES)}
    for net, x in enable_x.items():
        left, right = decision.pin(net, "Metal3"), sampler.pin(net, "Metal3")
        y_left, y_right = left.center().y, right.center().y
        draw.wire("Metal3", left.center().x, y_left, x, y_left)
        draw.wire("Metal3", x, y_right, right.center().x, y_right)
        draw.wire("Metal4", x, y_left, x, y_right)
        draw.via(x, y_left, "Metal3", "Metal4", "h", "v")
        draw.via(x, y_right, "Metal3", "Metal4", "h", "v")

    # tracks above the parts
    base = max(decision.height, sampler.height, opamp_y + opamp.height) + TRACK_PITCH
    levels = {net: base + (i + 1) * TRACK_PITCH for i, net in enumerate(SHARED)}
    height = snap(base + (len(SHARED) + 1) * TRACK_PITCH + 0.4)

    def rise(box, metal):
        # metal4 column up from a top-edge pin, metal3 pins change layer just above their part
        x = box.center().x
        if metal == "Metal3":
            y = box.top + 0.6
            draw.wire("Metal3", x, box.top - 0.1, x, y)
            draw.via(x, y, "Metal3", "Metal4", "v", "v")
            return x, y
        return x, box.top - 0.1

    columns = {}
    for part, names in ((decision, {}), (sampler, {}), (opamp, OPAMP_NETS)):
        for name, found in part.pins.items():
            net = names.get(name, name)
            for metal, box in found:
                if metal in ("Metal3", "Metal4") and abs(box.top - (part.y + part.height)) < 1e-3:
                    columns.setdefault(net, []).append((part, rise(box, metal)))

    # the first part that a shared net reaches carries its port to the top edge
    lengths, totals = {}, {}
    for net, found in columns.items():
        xs = []
        for part, (x, y) in found:
            if net in levels and len(found) > 1:
                y_track = levels[net]
                carrier = part is found[0][0] and net not in INTERNAL
                y_end = height - 0.1 if carrier else y_track
                draw.wire("Metal4", x, y, x, y_end)
                draw.via(x, y_track, "Metal3", "Metal4", "h", "v")
                xs.append(x)
                if carrier:
                    port("Metal4", net, db.DBox(x - 0.1, height - 0.5, x + 0.1, height))
            else:
                draw.wire("Metal4", x, y, x, height - 0.1)
                port("Metal4", net, db.DBox(x - 0.1, height - 0.5, x + 0.1, height))
        if xs:
            draw.wire("Metal3", min(xs), levels[net], max(xs), levels[net])

    # tp1 from its port to the sampler's inverters
    (_, (port_x, port_y)), (_, (corner_x, corner_y)) = columns["tp1"]
    lengths["tp1"] = (height - port_y) + abs(corner_x - port_x) + (levels["tp1"] - corner_y)
    totals["tp1"] = (height - levels["tp1"]) + abs(corner_x - port_x) + (levels["tp1"] - corner_y) + paths["tp1"]

    # summing nodes
    # Each side leaves the array on TopMetal2, runs an equal riser and drops to the op-amp pin on
    # Metal2. The sum1p riser stands further left, so its Metal2 run passes under the sum1n stack.
    riser = {"sum1p": sampler_right + 5.6, "sum1n": sampler_right + 9.6}
    for net, name in (("sum1p", "ina_p"), ("sum1n", "ina_n")):
        exit_box, target = sampler.pin(net), opamp.pin(name)
        x, y_exit, y_pin = riser[net], exit_box.center().y, target.center().y
        draw.wire("TopMetal2", exit_box.center().x, y_exit, x, y_exit, width=2.0)
        draw.wire("TopMetal2", x, y_exit, x, y_pin, width=2.0)
        draw.via(x, y_pin, "Metal2", "TopMetal2", "h", "square")
        draw.wire("Metal2", x, y_pin, target.center().x, y_pin)
        lengths[net] = abs(y_exit - y_pin)

    # outputs
    # They rise on Metal4 left of the risers and pass under the sum1n riser on Metal3.
    for net, x in (("outn", sampler_right + 3.4), ("outp", sampler_right + 4.0)):
        start, target = sampler.pin(net), opamp.pin(net)
        y_start, y_pin = start.center().y, target.center().y
        draw.wire("Metal3", start.center().x, y_start, x, y_start)
        draw.via(x, y_start, "Metal3", "Metal4", "h", "v")
        draw.wire("Metal4", x, y_start, x, y_pin)
        draw.via(x, y_pin, "Metal3", "Metal4", "h", "v")
        drop = opamp_x - 0.3
        draw.wire("Metal3", x, y_pin, drop, y_pin)
        draw.via(drop, y_pin, "Metal2", "Metal3", "h", "h")
        draw.wire("Metal2", drop, y_pin, target.center().x, y_pin)
        port("Metal4", net, db.DBox(x - 0.1, y_start + 1.0, x + 0.1, y_start + 1.5))

    # supplies
    # The decision part labels only the left end of its 1 um straps, so their extent is written here.
    low_strap = 1.0
    for metal in ("Metal1", "Metal2"):
        draw.box(metal, decision.width, 0.0, sampler_x, low_strap)
    decision_avdd = db.DBox(0.0, decision.height - low_strap, decision.width, decision.height)
    sampler_avdd = sampler.pin("avdd", "Metal2")
    strip = (sampler_x - 2.5, sampler_x - 0.5)
    draw.box("Metal2", decision.width, decision_avdd.bottom, strip[1], decision_avdd.top)
    draw.box("Metal2", strip[0], decision_avdd.bottom, strip[1], sampler_avdd.top)
    draw.box("Metal2", strip[0], sampler_avdd.bottom, sampler_x, sampler_avdd.top)
    port("Metal2", "avss", db.DBox(decision.width, 0.0, sampler_x, low_strap))
    port("Metal2", "avdd", db.DBox(strip[0], decision_avdd.top, strip[1], sampler_avdd.bottom))

    strip = (sampler_right + 0.6, sampler_right + 2.6)
    opamp_avss, opamp_avdd = opamp.pin("avss"), opamp.pin("avdd")
    sampler_avss = sampler.pin("avss", "Metal2")
    draw.box("Metal2", sampler_right, sampler_avss.bottom, strip[1], sampler_avss.top)
    draw.box("Metal2", strip[0], sampler_avss.bottom, strip[1], opamp_avss.top)
    draw.box("Metal2", strip[0], opamp_avss.bottom, opamp_x, opamp_avss.top)
    draw.box("Metal2", sampler_right, sampler_avdd.bottom, strip[1], sampler_avdd.top)
    draw.box("Metal2", strip[0], opamp_avdd.bottom, strip[1], sampler_avdd.top)
    draw.box("Metal2", strip[0], opamp_avdd.bottom, opamp_x, opamp_avdd.top)

    # ports on the side edges
    for net in ("dh", "dl"):
        box = decision.pin(net)
        port("Metal3", net, box)
    for name in ("inb_p", "inb_n"):
        port("Metal2", OPAMP_NETS[name], opamp.pin(name))

    # p1e and p1eb are ports that stage 1 leaves unconnected
    spare = sampler_x + 60.0
    for i, net in enumerate(("p1e", "p1eb")):
        x = spare + i * 1.0
        port("Metal4", net, db.DBox(x - 0.1, height - 1.0, x + 0.1, height))

    for net, found in pins.items():
        for metal, box in found:
            draw.pin(metal, net, box.left, box.bottom, box.right, box.top)

    target = os.path.join(ROOT, "build", "layout", "stage1.gds")
    layout.write(target)
    print(f"stage1: {width:.2f} x {height:.2f} um, {width * height * 1e-6:.4f} mm2")
    print(f"sampler at x {sampler_x:.3f}, op-amp A at ({opamp_x:.3f}, {opamp_y:.3f})")
    for net, length in lengths.items():
        total = f", {totals[net]:.2f} um from the port to the sampler's farthest gate" if net in totals else ""
        print(f"  {net} top-level wire {length:.2f} um{total}")
    for name in ("opamp_a", "stage1"):
        reach = tie_reach(os.path.join(ROOT, "build", "layout", f"{name}.gds"), name)
        print(f"{name}: every n+ diffusion outside NWell within {reach:.2f} um of a substrate tie")


main()
