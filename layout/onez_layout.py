#!/usr/bin/env python3
import argparse
import math
import os
import sys

import gdstk

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
import klayout.db as pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = 25
WIRE = 0.4
LANE_PITCH = 0.7


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Kit:
    """Kit PCells made one at a time and read back into gdstk under unique names."""

    def __init__(self, prefix, folder):
        self.prefix = prefix
        self.folder = folder
        self.cells = {}
        os.makedirs(folder, exist_ok=True)

    def get(self, pcell, **params):
        key = (pcell,) + tuple(sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        name = "%s_%d" % (pcell, len(self.cells))
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name)
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        top.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
        # flattened, so that the PCell's context cell does not reach gdstk as a second top cell
        top.flatten(True)
        path = os.path.join(self.folder, name + ".gds")
        top.write(path)
        read = gdstk.read_gds(path)
        cells = read.top_level()
        assert len(cells) == 1 and cells[0].polygons, "PCell %s %s came out empty" % (pcell, params)
        cell = cells[0]
        cell.name = "%s_%s" % (self.prefix, name)
        self.cells[key] = cell
        return cell


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer, datatype=datatype))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.cells[cell.name] = cell
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    def via(self, x, y, bottom, top):
        """Stacked vias between two metals, 0.4 um pads on every level."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = ["Via1", "Via2", "Via3", "Via4"]
        low, high = sorted((metals.index(bottom), metals.index(top)))
        for level in range(low, high + 1):
            self.box(metals[level], x, y, WIRE)
        for level in range(low, high):
            self.box(cuts[level], x, y, 0.19)

    def poly_contact(self, x, y):
        self.box("GatPoly", x, y, 0.36)
        self.box("Cont", x, y, 0.16)
        self.box("Metal1", x, y, WIRE)

    def label(self, layer, text, x, y):
        layer, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=TEXT))

    def library(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell.flatten()
        library.add(self.cell)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        library.write_gds(path)


class Lanes:
    """Horizontal Metal2 lanes, one a net, reached by Metal3 risers. A tuple gives nets that share a
    lane in separate stretches."""

    def __init__(self, canvas, nets, top, width=WIRE, risers=None):
        self.canvas = canvas
        self.width = width
        self.y = {}
        for index, entry in enumerate(nets):
            for net in entry if isinstance(entry, tuple) else (entry,):
                if net is not None:
                    self.y[net] = top - index * LANE_PITCH
        self.top = top
        self.bottom = top - (len(nets) - 1) * LANE_PITCH
        self.span = {net: [] for net in self.y}
        self.risers = [] if risers is None else risers

    def rise(self, net, x, y, bottom="Metal1"):
        """Riser from a pad at (x, y) on the bottom metal to the lane of net."""
        if bottom != "Metal3":
            self.canvas.via(x, y, bottom, "Metal3")
        elif self.width < WIRE:
            # a narrow riser alone would not enclose the via below it
            self.canvas.box("Metal3", x, y, WIRE)
        self.canvas.vwire("Metal3", x, y, self.y[net], width=self.width)
        self.canvas.via(x, self.y[net], "Metal2", "Metal3")
        self.span[net].append(x)
        self.risers.append((x, min(y, self.y[net]), max(y, self.y[net]), net))

    def free(self, net, x, y):
        """Whether a riser from (x, y) to the lane of net would keep clear of every other riser."""
        low, high = sorted((y, self.y[net]))
        return all((other == net and x == x1) or abs(x - x1) >= WIRE + 0.21 or high1 < low - 0.6 or high < low1 - 0.6
                   for x1, low1, high1, other in self.risers)

    def bridge(self, net, x, lower):
        """Riser at x from the lane of net in another stack below up to this one's."""
        self.rise(net, x, lower.y[net], bottom="Metal2")
        lower.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                self.canvas.hwire("Metal2", min(xs), max(xs), self.y[net], width=self.width)
        check_risers(self.risers)


def check_risers(risers):
    risers = sorted(risers)
    for index, (x0, low0, high0, net0) in enumerate(risers):
        for x1, low1, high1, net1 in risers[index + 1:]:
            if x1 - x0 >= WIRE + 0.21:
                break
            assert (net0 == net1 and x0 == x1) or high0 < low1 - 0.6 or high1 < low0 - 0.6, \
                "risers %s at %.3f (%.2f to %.2f) and %s at %.3f (%.2f to %.2f) collide" % (
                    net0, x0, low0, high0, net1, x1, low1, high1)


def check_lanes(stacks):
    """Lanes of different nets at one height must leave Metal2 space between their stretches."""
    stretches = [(lanes.y[net], min(xs), max(xs), net, lanes.width)
                 for lanes in stacks for net, xs in lanes.span.items() if xs]
    for index, (y0, left0, right0, net0, width0) in enumerate(stretches):
        for y1, left1, right1, net1, width1 in stretches[index + 1:]:
            if net0 == net1 or abs(y0 - y1) >= (width0 + width1) / 2 + 0.21:
                continue
            assert right0 + WIRE / 2 + 0.21 < left1 - WIRE / 2 or right1 + WIRE / 2 + 0.21 < left0 - WIRE / 2, \
                "lanes %s and %s overlap at %.3f" % (net0, net1, y0)


def mos_shape(kit, kind, w, l, ng):
    """The PCell of a transistor and the places that mos() draws to, relative to its origin. A finger
    under 0.3 um comes as a dog bone, its contacts on wider active, and is measured from the PCell."""
    cell = kit.get(kind, w="%gu" % w, l="%gu" % l, ng=str(ng))
    finger, pitch = w / ng, l + 0.38
    shape = {"cell": cell, "columns": [0.15 + index * pitch for index in range(ng + 1)],
             "gates": [(0.34 + index * pitch, 0.34 + index * pitch + l) for index in range(ng)],
             "strap": 0.15, "strap_top": 0.35, "contact": 0.45, "riser": 1.05, "middle": finger / 2, "top": finger,
             "right": ng * pitch + 0.3, "dog_bone": finger < 0.3}
    if finger < 0.3:
        boxes = {}
        for polygon in cell.polygons:
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        metal = boxes[LAYER["Metal1"]]
        shape["columns"] = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in metal})
        shape["gates"] = sorted((round(box[0][0], 3), round(box[1][0], 3)) for box in boxes[LAYER["GatPoly"]])
        poly_top = max(box[1][1] for box in boxes[LAYER["GatPoly"]])
        shape["middle"] = (min(box[0][1] for box in metal) + max(box[1][1] for box in metal)) / 2
        shape["top"] = max(box[1][1] for box in boxes[LAYER["Activ"]])
        shape["right"] = max(box[1][0] for box in boxes[LAYER["Activ"]])
        # strap and contact above the top of the active, the contact clear of the odd column's Metal1
        shape["strap"] = poly_top - 0.03 - shape["top"]
        shape["strap_top"] = shape["strap"] + 0.2
        shape["contact"] = max(poly_top + 0.27, shape["middle"] + 0.575) - shape["top"]
        shape["riser"] = shape["contact"] + 0.6
    shape["centre"] = (shape["gates"][0][0] + shape["gates"][-1][1]) / 2
    return shape


def mos(canvas, kit, lanes, kind, x, y, w, l, ng, gate, even, odd, dummy=False):
    """A PCell transistor with its gates strapped on top, even columns on a Metal1 bar below
    and odd columns on a Metal2 strap across the middle, each riser beside the device. A dummy has
    every terminal on the bar; a terminal given as None gets no riser."""
    shape = mos_shape(kit, kind, w, l, ng)
    canvas.place(shape["cell"], x, y)
    pitch = l + 0.38
    if shape["dog_bone"]:
        columns = [x + column for column in shape["columns"]]
        gates = [(x + left, x + right) for left, right in shape["gates"]]
    else:
        columns = [x + 0.15 + index * pitch for index in range(ng + 1)]
        gates = [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + l) for index in range(ng)]
    right = x + shape["right"]
    top = y + shape["top"]

    # gate strap and contact
    centre = (gates[0][0] + gates[-1][1]) / 2
    strap = top + shape["strap"]
    contact = top + shape["contact"]
    canvas.rect("GatPoly", gates[0][0], strap, gates[-1][1], top + shape["strap_top"])
    canvas.rect("GatPoly", centre - 0.18, strap, centre + 0.18, contact)
    canvas.poly_contact(centre, contact)
    bar = y - 0.7
    if dummy:
        canvas.hwire("Metal1", x - 0.7, centre, contact)
        canvas.vwire("Metal1", x - 0.7, bar, contact)
        for column in columns:
            canvas.rect("Metal1", column - 0.08, bar, column + 0.08, y + 0.05)
        canvas.hwire("Metal1", x - 0.7, columns[-1], bar)
        return {"left": x - 0.7, "right": right + 0.7, "bar": bar, "top": top, "bottom": y}
    canvas.vwire("Metal1", centre, contact, top + shape["riser"])
    if gate is not None:
        lanes.rise(gate, centre, top + shape["riser"])

    # even columns
    for column in columns[0::2]:
        canvas.rect("Metal1", column - 0.08, bar, column + 0.08, y + 0.05)
    canvas.hwire("Metal1", x - 0.7, columns[0::2][-1], bar)
    if even is not None:
        lanes.rise(even, x - 0.7, bar)

    # odd columns
    middle = y + shape["middle"]
    for column in columns[1::2]:
        canvas.box("Metal1", column, middle, 0.29, 0.39)
        canvas.box("Via1", column, middle, 0.19)
        canvas.box("Metal2", column, middle, WIRE)
    canvas.hwire("Metal2", columns[1], right + 0.7, middle)
    if odd is not None:
        lanes.rise(odd, right + 0.7, middle, bottom="Metal2")
    return {"left": x - 0.7, "right": right + 0.7, "bar": bar, "top": top, "bottom": y}


class Slots:
    """Left-to-right x positions for devices, each with its own risers, past reserved spans."""

    def __init__(self, start, reserved=()):
        self.x = start
        self.reserved = sorted(reserved)

    def take(self, width):
        for low, high in self.reserved:
            if self.x < high + 0.8 and self.x + width > low - 0.8:
                self.x = high + 0.8
        x = self.x
        self.x += width + 0.8
        return x


# current source

UNIT_PITCH = 4.0
ROW_PITCH = 10.8
ISRC_LEGS = {"xmr": ("vg", "ar"), "xm40": ("vg", "a"), "xmt0": ("g0", "a"),
             "xmt1": ("g1", "a"), "xmt2": ("g2", "a"), "xmt3": ("g3", "a")}
# fingers of each leg in the first, second and middle row; the fourth and fifth rows repeat the
# second and first turned end for end, so every leg has its centroid on the array's centre
ISRC_ROWS = [
    {"xmr": 3, "xm40": 10, "xmt0": 3, "xmt1": 5, "xmt2": 9, "xmt3": 19},
    {"xmr": 3, "xm40": 10, "xmt0": 2, "xmt1": 5, "xmt2": 10, "xmt3": 19},
    {"xmr": 3, "xm40": 10, "xmt0": 2, "xmt1": 4, "xmt2": 10, "xmt3": 20},
]
ROWS = 5
ISRC_GATES = ["vg", "g0", "g1", "g2", "g3"]
ISRC_LANES = ["vdd", "vg", "g0", "g1", "g2", "g3", "ar", "a", "ib", "s", "out", "en", "enb", "vss",
              "t0", "t1", "t2", "t3", "tb0", "tb1", "tb2", "tb3"]


def spread(counts):
    """Devices in the order that keeps each one's share of the row even along it."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for index in range(total):
        behind = {name: (index + 1) * count / total - placed[name]
                  for name, count in counts.items() if placed[name] < count}
        name = max(sorted(behind), key=lambda item: behind[item])
        placed[name] += 1
        order.append(name)
    return order


def mirror_rows():
    """The five rows of mirror fingers, a dummy at each end. The middle row is a palindrome
    around one reference finger; the outer rows are point reflections of each other."""
    first, second, middle = ISRC_ROWS
    half = spread({name: count // 2 for name, count in middle.items()})
    centre = ["dummy"] + half + ["xmr"] + half[::-1] + ["dummy"]
    outer = [["dummy"] + spread(first) + ["dummy"], ["dummy"] + spread(second) + ["dummy"]]
    rows = [outer[0], outer[1], centre, outer[1][::-1], outer[0][::-1]]
    assert len({len(row) for row in rows}) == 1, "mirror rows differ in length"
    return rows


def draw_mirror(canvas, kit):
    unit = kit.get("pmos", w="3u", l="3u", ng="1")
    rows = mirror_rows()
    width = len(rows[0]) * UNIT_PITCH
    columns_left = {net: -1.0 - 0.8 * index for index, net in enumerate(ISRC_GATES)}
    columns_right = {"vdd": width + 1.0, "a": width + 1.8, "ar": width + 2.6}
    tracks = {"vdd": 0.5, "ar": 1.5, "a": 2.2}
    tracks.update({net: 7.2 + 0.7 * index for index, net in enumerate(ISRC_GATES)})

    for row_index in range(ROWS):
        base = row_index * ROW_PITCH
        device_y = base + 3.0
        tap = kit.get("ntap1", w="%gu" % (width + 0.5), l="1u")
        canvas.place(tap, -0.5, base)
        for position, name in enumerate(rows[row_index]):
            x = position * UNIT_PITCH
            canvas.place(unit, x, device_y)
            source, drain, gate_x = x + 0.15, x + 3.53, x + 1.84

            # gate contact
            canvas.rect("GatPoly", x + 0.34, device_y + 3.1, x + 3.34, device_y + 3.75)
            canvas.place(kit.get("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=4, vn_rows=1),
                         gate_x, device_y + 3.55)

            # source to the tap and the vdd track
            canvas.rect("Metal1", source - 0.15, base + 0.3, source + 0.15, device_y + 0.05)
            canvas.via(source, base + tracks["vdd"], "Metal1", "Metal2")
            if name == "dummy":
                canvas.rect("Metal1", source - 0.15, device_y, source + 0.15, device_y + 3.7)
                canvas.rect("Metal1", source - 0.15, device_y + 3.4, gate_x, device_y + 3.7)
                canvas.rect("Metal1", drain - 0.15, base + 0.3, drain + 0.15, device_y + 0.05)
                canvas.via(drain, base + tracks["vdd"], "Metal1", "Metal2")
                continue
            gate, net = ISRC_LEGS[name]
            canvas.rect("Metal1", drain - 0.15, base + tracks[net], drain + 0.15, device_y + 0.05)
            canvas.via(drain, base + tracks[net], "Metal1", "Metal2")
            canvas.vwire("Metal1", gate_x, device_y + 3.55, base + tracks[gate])
            canvas.via(gate_x, base + tracks[gate], "Metal1", "Metal2")

        for net in ISRC_GATES:
            canvas.hwire("Metal2", columns_left[net], width - 1.0, base + tracks[net])
            canvas.via(columns_left[net], base + tracks[net], "Metal2", "Metal3")
        for net in ("vdd", "a", "ar"):
            canvas.hwire("Metal2", -0.3, columns_right[net], base + tracks[net])
            canvas.via(columns_right[net], base + tracks[net], "Metal2", "Metal3")

    top = (ROWS - 1) * ROW_PITCH + 6.31
    canvas.rect("NWell", -0.8, -0.3, width + 0.1, top)
    columns = dict(columns_left, **columns_right)
    highest = {net: (ROWS - 1) * ROW_PITCH + tracks[net] for net in columns}
    return width, columns, highest


def draw_isrc(kit, path):
    canvas = Canvas("onez_isrc")
    width, columns, highest = draw_mirror(canvas, kit)
    lanes = Lanes(canvas, ISRC_LANES, -1.5)
    for net, x in columns.items():
        canvas.vwire("Metal3", x, highest[net], lanes.y[net])
        canvas.via(x, lanes.y[net], "Metal2", "Metal3")
        lanes.span[net].append(x)

    pmos_y, nmos_y = -30.0, -38.0
    resistor_x, resistor_y = 1.5, -42.0
    slots = Slots(resistor_x + 0.5, reserved=[(resistor_x + 64.6, resistor_x + 65.8)])

    # trim gate select
    vdd_well = []
    for bit in range(4):
        t, tb, g = "t%d" % bit, "tb%d" % bit, "g%d" % bit
        for kind, w, gate, even, odd in (("pmos", 0.5, t, "vdd", tb), ("pmos", 0.5, t, "vdd", g),
                                         ("pmos", 0.5, tb, "vg", g), ("nmos", 0.3, t, "vss", tb),
                                         ("nmos", 0.5, t, "vg", g)):
            x = slots.take(0.81 + 1.8) + 0.9
            y = pmos_y if kind == "pmos" else nmos_y
            pins = mos(canvas, kit, lanes, kind, x, y, w, 0.13, 1, gate, even, odd)
            if kind == "pmos":
                vdd_well.append(pins)
            if even == "vdd":
                canvas.rect("Metal1", x - 0.9, pmos_y - 1.5, x - 0.5, pins["bar"])
            if even == "vss":
                canvas.rect("Metal1", x - 0.9, nmos_y - 1.5, x - 0.5, pins["bar"])

    # steering pair
    for gate, odd in (("enb", "out"), ("en", "vss")):
        x = slots.take(2.34 + 1.8) + 0.9
        vdd_well.append(mos(canvas, kit, lanes, "pmos", x, pmos_y, 16, 0.13, 4, gate, "s", odd))

    # wells and taps of the shared vdd well and the substrate
    left = vdd_well[0]["left"] - 0.5
    right = vdd_well[-1]["right"] + 0.5
    canvas.place(kit.get("ntap1", w="%gu" % snap(right - left), l="1u"), left, pmos_y - 2.4)
    canvas.rect("NWell", left - 0.3, pmos_y - 2.7, right + 0.3, pmos_y + 5.31)
    canvas.place(kit.get("ptap1", w="%gu" % snap(right - left), l="1u"), left, nmos_y - 2.4)
    well_right = right + 0.3

    # cascode reference and output cascode, each in its own well
    slots.x = max(slots.x, well_right + 4.0)
    for w, ng, even, odd in ((8, 1, "ar", "vg"), (160, 20, "a", "s")):
        active = ng * 0.64 + 0.3
        x = slots.take(active + 1.8) + 0.9
        pins = mos(canvas, kit, lanes, "pmos", x, pmos_y, w, 0.26, ng, "ib", even, odd)
        canvas.place(kit.get("ntap1", w="%gu" % snap(active + 1.4), l="1u"), x - 1.1, pmos_y - 2.4)
        canvas.rect("Metal1", x - 0.9, pmos_y - 1.5, x - 0.5, pins["bar"])
        canvas.rect("NWell", x - 1.4, pmos_y - 2.7, x + active + 0.6, pins["top"] + 0.31)
        slots.x += 4.0

    # cascode bias resistor, laid along the bottom
    resistor = kit.get("rppd", w="1u", l="64u")
    canvas.place(resistor, resistor_x, resistor_y, rotation=-1.5707963267948966)
    canvas.hwire("Metal1", resistor_x - 1.2, resistor_x - 0.3, resistor_y - 0.5)
    canvas.hwire("Metal1", resistor_x + 64.3, resistor_x + 65.2, resistor_y - 0.5)
    lanes.rise("vg", resistor_x - 1.2, resistor_y - 0.5)
    lanes.rise("ib", resistor_x + 65.2, resistor_y - 0.5)

    # cascode gate capacitor, top plate on vdd
    cap_x = slots.x + 2.0
    cap_y = -50.0
    canvas.place(kit.get("cmim", w="26u", l="26u"), cap_x, cap_y)
    canvas.rect("Metal5", cap_x + 2.0, cap_y + 26.0, cap_x + 3.0, cap_y + 28.5)
    lanes.rise("ib", cap_x + 2.5, cap_y + 28.5, bottom="Metal5")
    canvas.rect("TopMetal1", cap_x + 18.95, cap_y + 25.0, cap_x + 21.05, cap_y + 30.0)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), cap_x + 20.0, cap_y + 29.0)
    lanes.rise("vdd", cap_x + 20.0, cap_y + 29.0, bottom="Metal3")

    lanes.draw()
    for net in ("ib", "out", "en", "enb", "t0", "t1", "t2", "t3", "vdd", "vss"):
        canvas.label("Metal2", net, min(lanes.span[net]), lanes.y[net])
    canvas.library(path)
    return canvas


# switched-capacitor MDAC

UNIT_CAP = 9.1
CAP_PITCH = UNIT_CAP + 5.0
CAP_COLUMNS, CAP_ROWS = 6, 4
CAP_PLAN = {(1, 1): "n1", (2, 1): "out", (3, 1): "out", (4, 1): "n1",
            (1, 2): "out", (2, 2): "n1", (3, 2): "n1", (4, 2): "out"}
BOOTS = [  # name, clock, complement, source, gate, capacitor, boost width, discharge width
    ("trk", "trk", "trk_b", "in", "gtrk", 20.9, 4, 4), ("xs", "xs", "xs_b", "ext", "gxs", 12.1, 1.5, 2),
    ("rst", "rst", "rst_b", "vcmx", "grst", 11.8, 1.5, 2), ("rp", "rp", "rp_b", "vrefp", "grp", 15.8, 2.5, 3),
    ("rz", "rz", "rz_b", "vcm", "grz", 15.4, 2.5, 3), ("rn", "rn", "rn_b", "vrefn", "grn", 15, 2.5, 3),
]
MDAC_PORTS = ["in", "ext", "out", "vx", "vcmx", "vrefp", "vcm", "vrefn", "vpre_hi", "vpre_lo", "trk", "rst",
              "xs", "rp", "rz", "rn", "ph", "pl", "vdd", "vss"]
# the summing node and both bottom plates run between supply and reference lanes
QUIET_LANES = ["vdd", "vx", "vss", "n1", "vcmx", "vrefp", "out", "vpre_hi"]
MDAC_LANES = (["%s_%s" % (node, boot[0]) for boot in BOOTS for node in ("top", "bot")] + QUIET_LANES
              + [port for port in MDAC_PORTS if port not in QUIET_LANES]
              + [boot[2] for boot in BOOTS] + [boot[4] for boot in BOOTS]
              + ["%s_%s" % (node, boot[0]) for boot in BOOTS for node in ("ctl", "mid")])


def draw_sampling_array(canvas, kit, lanes, x0, y0):
    """C1 and C2 as four unit capacitors each in common centroid inside a ring of dummies."""
    unit = kit.get("cmim", w="%gu" % UNIT_CAP, l="%gu" % UNIT_CAP)
    half = UNIT_CAP / 2

    def corner(column, row):
        return x0 + column * CAP_PITCH, y0 + row * CAP_PITCH

    def dummy(column, row):
        return (column, row) not in CAP_PLAN

    for column in range(CAP_COLUMNS):
        for row in range(CAP_ROWS):
            canvas.place(unit, *corner(column, row))

    # plate links: top plates of the active units on vx, dummies on a ring of their own
    links = []
    for column in range(CAP_COLUMNS):
        for row in range(CAP_ROWS):
            for other in ((column + 1, row), (column, row + 1)):
                if other[0] >= CAP_COLUMNS or other[1] >= CAP_ROWS:
                    continue
                if dummy(column, row) and dummy(*other) and {(column, row), other} != {(2, 0), (3, 0)}:
                    links.append(((column, row), other, ("TopMetal1", "Metal5")))
                elif not dummy(column, row) and not dummy(*other):
                    links.append(((column, row), other, ("TopMetal1",)))
    for (column, row), (other_column, other_row), layers in links:
        x, y = corner(column, row)
        for layer in layers:
            if other_column > column:
                canvas.rect(layer, x + half, y + half - 1.0, x + CAP_PITCH + half, y + half + 1.0)
            else:
                canvas.rect(layer, x + half - 1.0, y + half, x + half + 1.0, y + CAP_PITCH + half)

    # vx leaves between the two middle dummies of the bottom row
    exit_x = corner(2, 0)[0] + UNIT_CAP + 2.5
    row_y = corner(2, 1)[1] + half
    canvas.rect("TopMetal1", exit_x - 1.0, y0 - 4.55, exit_x + 1.0, row_y + 1.0)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), exit_x, y0 - 3.5)
    lanes.rise("vx", exit_x, y0 - 3.5, bottom="Metal3")

    # dummies to vss below the bottom-left unit
    tie_x = x0 + half
    canvas.rect("TopMetal1", tie_x - 1.0, y0 - 4.55, tie_x + 1.0, y0 + 1.0)
    canvas.rect("Metal5", tie_x - 0.55, y0 - 3.5, tie_x + 0.55, y0)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), tie_x, y0 - 3.5)
    lanes.rise("vss", tie_x, y0 - 3.5, bottom="Metal3")

    # bottom plates: Metal5 tabs into the gaps next to the dummy rows, Metal3 bars, Metal4 columns
    columns = {"n1": x0 - 2.0, "out": x0 - 4.0}
    bars = {}
    for row, sign in ((1, -1), (2, 1)):
        edge = corner(0, row)[1] + (0 if sign < 0 else UNIT_CAP)
        bars[(row, "out")] = edge + sign * 1.2
        bars[(row, "n1")] = edge + sign * 3.6
    for (column, row), net in CAP_PLAN.items():
        x = corner(column, row)[0] + half
        edge = corner(column, row)[1] + (0 if row == 1 else UNIT_CAP)
        y = bars[(row, net)]
        canvas.rect("Metal5", x - 0.5, min(edge, y), x + 0.5, max(edge, y))
        canvas.via(x, y, "Metal3", "Metal5")
    for (row, net), y in bars.items():
        canvas.hwire("Metal3", columns[net], corner(CAP_COLUMNS - 2, row)[0] + half, y)
        canvas.via(columns[net], y, "Metal3", "Metal4")
    for net, x in columns.items():
        top = max(y for (row, name), y in bars.items() if name == net)
        canvas.vwire("Metal4", x, y0 - 3.0, top)
        lanes.rise(net, x, y0 - 3.0, bottom="Metal4")
    return corner(CAP_COLUMNS, 0)[0]


def draw_boot_cap(canvas, kit, lanes, name, size, x, y):
    canvas.place(kit.get("cmim", w="%gu" % size, l="%gu" % size), x, y)
    canvas.rect("Metal5", x + 1.0, y - 2.5, x + 2.0, y)
    lanes.rise("bot_" + name, x + 1.5, y - 2.5, bottom="Metal5")
    canvas.rect("TopMetal1", x + size - 3.05, y - 4.05, x + size - 0.95, y + 1.0)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), x + size - 2.0, y - 3.0)
    lanes.rise("top_" + name, x + size - 2.0, y - 3.0, bottom="Metal3")


def draw_mdac(kit, path):
    canvas = Canvas("onez_mdac")
    lanes = Lanes(canvas, MDAC_LANES, 0.0)
    bottom = min(lanes.y.values())

    # sampling array above the lanes, at the left
    cap_y = 6.0
    array_right = draw_sampling_array(canvas, kit, lanes, 4.0, cap_y)

    # devices below the lanes: vdd-well PMOS, boosted-well PMOS, NMOS
    vdd_y = bottom - 9.5
    boost_y = vdd_y - 10.6
    nmos_y = boost_y - 8.7
    slots = Slots(2.0, reserved=[(x - 0.3, x + 0.3) for x, _, _, _ in lanes.risers])
    vdd_well, nmos_row = [], []

    def device(kind, y, w, ng, gate, even, odd, l=0.13):
        x = slots.take(ng * (l + 0.38) + 0.3 + 1.8) + 0.9
        pins = mos(canvas, kit, lanes, kind, x, y, w, l, ng, gate, even, odd)
        if y == vdd_y:
            vdd_well.append(pins)
            if even == "vdd":
                canvas.rect("Metal1", x - 0.9, vdd_y - 1.5, x - 0.5, pins["bar"])
        if y == nmos_y:
            nmos_row.append(pins)
            if even == "vss":
                canvas.rect("Metal1", x - 0.9, nmos_y - 1.5, x - 0.5, pins["bar"])
        return x, pins

    switches = {
        "trk": [("nmos", 17, 4, "gtrk", "in", "n1"), ("nmos", 17, 4, "gtrk", "in", "out"),
                ("pmos", 12.5, 2, "trk_b", "in", "n1"), ("pmos", 12.5, 2, "trk_b", "in", "out")],
        "xs": [("nmos", 7, 2, "gxs", "ext", "out"), ("pmos", 5.25, 1, "xs_b", "ext", "out"),
               ("nmos", 4, 1, "ph", "vpre_hi", "out"), ("nmos", 4, 1, "pl", "vpre_lo", "out")],
        "rst": [("nmos", 6.25, 2, "grst", "vcmx", "vx"), ("nmos", 6, 2, "rst_b", "vx", "vx")],
        "rp": [("nmos", 16.75, 4, "grp", "vrefp", "n1")],
        "rz": [("nmos", 15.5, 4, "grz", "vcm", "n1")],
        "rn": [("nmos", 14.25, 4, "grn", "vrefn", "n1")],
    }

    # each bootstrap driver with its clock inverter and the switches that it drives
    groups = {}
    for name, clock, complement, source, gate, _, boost, discharge in sorted(BOOTS, key=lambda boot: list(switches).index(boot[0])):
        top, bot, ctl, mid = ("%s_%s" % (node, name) for node in ("top", "bot", "ctl", "mid"))
        start = slots.x
        if name == "trk":
            device("pmos", vdd_y, 2.24, 2, clock, "vdd", complement)
            device("nmos", nmos_y, 1.48, 2, clock, "vss", complement)
        else:
            device("pmos", vdd_y, 1.12, 1, clock, "vdd", complement)
            device("nmos", nmos_y, 0.74, 1, clock, "vss", complement)
        slots.x += 3.0
        first, pins = device("pmos", boost_y, 2, 1, gate, top, "vdd")
        last, pins = device("pmos", boost_y, boost, 1, ctl, top, gate)
        active = last + 0.81 - first
        canvas.place(kit.get("ntap1", w="%gu" % snap(active + 1.4), l="1u"), first - 1.1, boost_y - 2.4)
        for x in (first, last):
            canvas.rect("Metal1", x - 0.9, boost_y - 1.5, x - 0.5, boost_y - 0.7)
        canvas.rect("NWell", first - 1.4, boost_y - 2.7, last + 1.41, boost_y + max(2, boost) + 0.31)
        slots.x += 3.0
        device("pmos", vdd_y, 1, 1, clock, "vdd", ctl)
        device("nmos", nmos_y, 2, 1, complement, "vss", bot)
        device("nmos", nmos_y, boost, 1, gate, source, bot)
        device("nmos", nmos_y, 0.5, 1, gate, bot, ctl)
        device("nmos", nmos_y, 0.5, 1, clock, bot, ctl)
        device("nmos", nmos_y, discharge, 1, "vdd", mid, gate)
        device("nmos", nmos_y, discharge, 1, complement, "vss", mid)
        for kind, w, ng, gate_net, even, odd in switches[name]:
            device(kind, vdd_y if kind == "pmos" else nmos_y, w, ng, gate_net, even, odd)
        groups[name] = start

    # shared well and substrate taps
    left = min(pins["left"] for pins in vdd_well + nmos_row) - 0.5
    right = max(pins["right"] for pins in vdd_well + nmos_row) + 0.5
    canvas.place(kit.get("ntap1", w="%gu" % snap(right - left), l="1u"), left, vdd_y - 2.4)
    canvas.rect("NWell", left - 0.3, vdd_y - 2.7, right + 0.3, vdd_y + 6.25 + 0.31)
    canvas.place(kit.get("ptap1", w="%gu" % snap(right - left), l="1u"), left, nmos_y - 2.4)

    # boost capacitors above the lanes, each as near its driver as the risers allow
    taken = lanes.risers[:]
    x = array_right + 4.0
    for name, _, _, _, _, size, _, _ in sorted(BOOTS, key=lambda boot: groups[boot[0]]):
        x = max(x, groups[name])
        for attempt in range(200):
            spots = ((x + 1.5, lanes.y["bot_" + name]), (x + size - 2.0, lanes.y["top_" + name]))
            if all(abs(spot - other) >= 1.0 or high < lane - 0.6
                   for spot, lane in spots for other, _, high, _ in taken):
                break
            x += 0.5
        else:
            raise RuntimeError("no room for the risers of the %s capacitor" % name)
        draw_boot_cap(canvas, kit, lanes, name, size, x, cap_y)
        x += size + 5.0

    lanes.draw()
    for net in MDAC_PORTS:
        canvas.label("Metal2", net, min(lanes.span[net]), lanes.y[net])
    canvas.library(path)
    return canvas


# zero-crossing detector

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
# pin via points and the side each pin leaves by: left or right along Metal2 at the pin's height,
# or up on a Metal2 stub over the cell
STDCELL_PINS = {
    "sg13g2_inv_1": [("A", 0.47, 1.685, "left"), ("Y", 0.97, 2.9, "right")],
    "sg13g2_inv_2": [("A", 0.445, 1.685, "left"), ("Y", 1.3, 1.685, "right")],
    "sg13g2_nand2_1": [("B", 0.475, 1.685, "left"), ("A", 1.435, 1.685, "right"), ("Y", 0.96, 2.9, "right")],
    "sg13g2_nor2_1": [("A", 0.515, 1.685, "left"), ("B", 1.41, 1.685, "right"), ("Y", 1.41, 2.8, "right")],
    "sg13g2_nor2_2": [("A", 0.94, 1.685, "left"), ("B", 1.96, 1.685, "right"), ("Y", 1.935, 2.47, "right")],
    "sg13g2_nand3_1": [("C", 0.475, 1.7, "left"), ("B", 1.03, 1.7, "up"), ("A", 1.95, 1.7, "right"),
                       ("Y", 1.925, 2.95, "right")],
    "sg13g2_or2_1": [("A", 1.1, 1.765, "left"), ("B", 0.96, 2.39, "left"), ("X", 1.975, 2.81, "right")],
    "sg13g2_dlygate4sd3_1": [("A", 0.6, 1.745, "left"), ("X", 3.84, 2.62, "right")],
}
STDCELL_HEIGHT = 3.78
ZCD_PORTS = ["vxa", "vxb", "vzc", "vcm", "sel", "sta", "stb", "arm", "xfa", "xfb", "ibias", "ibsa", "ibsb", "ena",
             "enab", "enb", "enbb", "trip", "vdd", "vss"]

# half B is drawn as the mirror image of half A; each half holds one input pair, its loads, its offset
# store and its half of the second stage, under these names
ZCD_SIDES = {
    "a": {"vx": "vxa", "t": "ta", "r": "ra", "d1": "o1a", "d2": "o1b", "st": "sta", "h": "ha", "s2x": "s2a",
          "selx": "sel"},
    "b": {"vx": "vxb", "t": "tb", "r": "rb", "d1": "o1c", "d2": "o1d", "st": "stb", "h": "hb", "s2x": "s2b",
          "selx": "selb"},
}
ZCD_STORE_NETS = ["na", "m", "q", "rv", "rvb", "stn", "sh", "shb", "std1", "std2", "std3"]

# lane stacks from the top down; a name with ~ is a net of each half, the two halves sharing the lane
# bias and supplies, with the bias row above them
ZCD_TOP_LANES = ["ibias", "nb", "nx0", "nx1", "nx2", "nx3", "ibsa", "ibsb", "s3", "s4", "vss", "pb", "vdd", "vcm",
                 "~vx"]
# under the pairs: the preamplifier outputs, the second stage and the inverters. These nets stay short,
# with empty lanes beside them, because their coupling to the next stage is multiplied by its gain, and
# o3 lies farthest from x2 and o4, across whose inverters it sits. The second stage and the inverters
# are drawn upside down, so that their gates face this stack.
ZCD_INNER_LANES = ["o3", None, None, "x2", None, None, "d3", None, "~d1", None, None, "~d2", None, "o4"]
# between the resistors and the switches; the hold node runs between quiet lanes
ZCD_MIDDLE_LANES = ["~t", "~na", "s2", "~s2x", "~r", "vcm", "~h", "vss", "~m", "~q", "vzc", None, "~selx", "pb", "vdd"]
# switch controls, between the switches and the gates
ZCD_SWITCH_LANES = ["~st", None, None, "o4", None, None, "~selx", "~rv", "~rvb", "~stn", "~sh", "~shb"]
# the gates' own inputs and outputs below them
ZCD_GATE_LANES = ["t", None, "n2", None, "xfa", "xfb", "xfab", "xfbb", "arm", "armb", "ena", "enab", "enb",
                  "enbb", "trip", "~std1", "~std2", "~std3", "vdd", "vss"]

# the input pairs in common centroid, two-finger units that share their drain; the auxiliary and
# second-stage pairs side by side, one two-finger device each, because the store cancels their offset
# and a unit more adds a drain riser to the fast nets; a dummy finger at each end of every pair
CENTROID_ORDER = ["dummy", 1, 2, 2, 1, "dummy"]
SIDE_ORDER = ["dummy", 1, 2, "dummy"]
# the mirror and its cascodes split into two 4 um fingers each, mirrored around the middle
MIRROR_ORDER = ["dummy", 0, 1, 2, 3, 3, 2, 1, 0, "dummy"]
MIRROR_DRAINS = ["nb", "ibsa", "ibsb", "pb"]
# the cells on o4, t and n2 in the middle, sel and sta at the left where they arrive from half A
ZCD_GATES = [  # instance, cell, pins
    ("xsel", "sg13g2_inv_2", {"Y": "selb", "A": "sel"}),
    ("xarm", "sg13g2_nor2_1", {"Y": "armb", "A": "arm", "B": "sta"}),
    ("xia", "sg13g2_inv_1", {"Y": "xfab", "A": "xfa"}),
    ("xeab", "sg13g2_nand3_1", {"Y": "enab", "A": "xfa", "B": "o4", "C": "n2"}),
    ("xl1", "sg13g2_nand2_1", {"Y": "t", "A": "o4", "B": "n2"}),
    ("xebb", "sg13g2_nand3_1", {"Y": "enbb", "A": "xfb", "B": "o4", "C": "n2"}),
    ("xea", "sg13g2_nor2_2", {"Y": "ena", "A": "xfab", "B": "t"}),
    ("xl2", "sg13g2_nand2_1", {"Y": "n2", "A": "t", "B": "armb"}),
    ("xeb", "sg13g2_nor2_2", {"Y": "enb", "A": "xfbb", "B": "t"}),
    ("xtr", "sg13g2_inv_1", {"Y": "trip", "A": "n2"}),
    ("xib", "sg13g2_inv_1", {"Y": "xfbb", "A": "xfb"}),
]
STORE_GATES = [  # instance, cell, pins by role
    ("xdl1", "sg13g2_dlygate4sd3_1", {"A": "st", "X": "std1"}),
    ("xdl2", "sg13g2_dlygate4sd3_1", {"A": "std1", "X": "std2"}),
    ("xdl3", "sg13g2_dlygate4sd3_1", {"A": "std2", "X": "std3"}),
    ("xor", "sg13g2_or2_1", {"A": "st", "B": "std1", "X": "rv"}),
    ("xrvb", "sg13g2_inv_1", {"A": "rv", "Y": "rvb"}),
    ("xstb", "sg13g2_inv_1", {"A": "st", "Y": "stn"}),
    ("xshb", "sg13g2_nand2_1", {"A": "st", "B": "std3", "Y": "shb"}),
    ("xsh", "sg13g2_inv_1", {"A": "shb", "Y": "sh"}),
]
# loads and the hold resistor, bent so that both ends lie on one side: l per leg, as the PCell takes it
LOAD = ("rppd", 0.5, 19.635, 1)
HOLD_RESISTOR = ("rhigh", 0.5, 29.435, 5)
HOLD_CAP, LEAD_CAP, BIAS_CAP = 16.0, 2.4, 10.0
# room between the second-stage wells for the inverters
ZCD_CENTRE = 32.0
# the second stage and the inverters turn about this height above the pairs' row
ZCD_FLIP = 0.15


def stdcells(prefix):
    read = gdstk.read_gds(STDCELL_GDS)
    cells = {}
    for cell in read.cells:
        if cell.name not in STDCELL_PINS:
            continue
        copy = cell.copy("%s_%s" % (prefix, cell.name))
        # the pin texts would become labels of the flattened top cell, and the outline is no mask layer
        copy.remove(*copy.labels)
        copy.remove(*[polygon for polygon in copy.polygons if polygon.layer == 189])
        cells[cell.name] = copy
    return cells


class Mirror:
    """A canvas or a router seen through a mirror at x = axis."""

    def __init__(self, target, axis):
        self.target = target
        self.axis = axis

    def flip(self, x):
        return 2 * self.axis - x

    def rect(self, layer, x0, y0, x1, y1):
        self.target.rect(layer, self.flip(x0), y0, self.flip(x1), y1)

    def box(self, layer, x, y, width, height=None):
        self.target.box(layer, self.flip(x), y, width, height)

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.target.hwire(layer, self.flip(x0), self.flip(x1), y, width)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.target.vwire(layer, self.flip(x), y0, y1, width)

    def via(self, x, y, bottom, top):
        self.target.via(self.flip(x), y, bottom, top)

    def poly_contact(self, x, y):
        self.target.poly_contact(self.flip(x), y)

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.target.place(cell, self.flip(x), y, rotation=math.pi - rotation, x_reflection=not x_reflection)

    def rise(self, net, x, y, bottom="Metal1"):
        self.target.rise(net, self.flip(x), y, bottom)

    def bridge(self, net, x, lower):
        self.target.bridge(net, self.flip(x), lower)

    def free(self, net, x, y):
        return self.target.free(net, self.flip(x), y)


class Flip:
    """A canvas or a router seen upside down about y = level."""

    def __init__(self, target, level):
        self.target = target
        self.level = level

    def flip(self, y):
        return 2 * self.level - y

    def rect(self, layer, x0, y0, x1, y1):
        self.target.rect(layer, x0, self.flip(y0), x1, self.flip(y1))

    def box(self, layer, x, y, width, height=None):
        self.target.box(layer, x, self.flip(y), width, height)

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.target.hwire(layer, x0, x1, self.flip(y), width)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.target.vwire(layer, x, self.flip(y0), self.flip(y1), width)

    def via(self, x, y, bottom, top):
        self.target.via(x, self.flip(y), bottom, top)

    def poly_contact(self, x, y):
        self.target.poly_contact(x, self.flip(y))

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.target.place(cell, x, self.flip(y), rotation=-rotation, x_reflection=not x_reflection)

    def rise(self, net, x, y, bottom="Metal1"):
        self.target.rise(net, x, self.flip(y), bottom)

    def free(self, net, x, y):
        return self.target.free(net, x, self.flip(y))


def draw_gates(canvas, lanes, slots, y, gates, library):
    """Kit standard cells in a row, rails joined across the gaps where the pin risers run. A cell moves
    right until its pin risers keep clear of the risers already drawn."""
    pitch = 0.8
    columns = []
    start = slots.take(0.0)
    for attempt in range(100):
        if lanes.free("vdd", start, y + STDCELL_HEIGHT) and lanes.free("vss", start + pitch, y):
            break
        start += 0.2
    else:
        raise RuntimeError("no room for the rail risers of the gates at %.3f" % start)
    x = start + pitch
    for name, cell_name, nets in gates:
        pins = STDCELL_PINS[cell_name]
        cell = library[cell_name]
        width = cell.bounding_box()[1][0] - 0.24
        lefts = [pin for pin in pins if pin[3] == "left"]
        rights = [pin for pin in pins if pin[3] == "right"]
        for attempt in range(100):
            left_columns = [x + pitch * (index + 1) for index in range(len(lefts))]
            origin = (left_columns[-1] if left_columns else x) + 0.5
            placed = [(nets[pin], column, y + py, origin + px)
                      for (pin, px, py, _), column in zip(lefts, left_columns)]
            right = origin + width + 0.5 - pitch
            # the lowest right pin takes the nearest column
            for pin, px, py, _ in sorted(rights, key=lambda item: item[2]):
                right += pitch
                placed.append((nets[pin], right, y + py, origin + px))
            placed += [(nets[pin], origin + px, y + STDCELL_HEIGHT + 0.9, origin + px, y + py)
                       for pin, px, py, route in pins if route == "up"]
            if all(lanes.free(item[0], item[1], item[2]) for item in placed):
                break
            x += 0.2
        else:
            raise RuntimeError("no room for the pin risers of %s" % name)
        canvas.place(cell, origin, y)
        columns += placed
        x = right
    end = x + 0.3
    slots.x = max(slots.x, end + 0.8)

    # rails and well across the gaps
    canvas.rect("Metal1", start - 0.3, y + STDCELL_HEIGHT - 0.22, end, y + STDCELL_HEIGHT + 0.22)
    canvas.rect("Metal1", start + pitch - 0.3, y - 0.22, end, y + 0.22)
    canvas.rect("NWell", start + pitch - 0.24, y + 1.75, end, y + 4.17)
    canvas.via(start, y + STDCELL_HEIGHT, "Metal1", "Metal3")
    canvas.via(start + pitch, y, "Metal1", "Metal3")
    lanes.rise("vdd", start, y + STDCELL_HEIGHT, bottom="Metal3")
    lanes.rise("vss", start + pitch, y, bottom="Metal3")

    # pins: via on the pin, Metal2 to the riser column, riser to the lane
    for item in columns:
        if len(item) == 4:
            net, column, py, px = item
            canvas.box("Via1", px, py, 0.19)
            canvas.hwire("Metal2", px, column, py, width=0.3)
            canvas.box("Via2", column, py, 0.19)
            lanes.rise(net, column, py, bottom="Metal3")
        else:
            net, column, top, px, py = item
            canvas.box("Via1", px, py, 0.19)
            canvas.vwire("Metal2", px, py, top, width=0.3)
            canvas.box("Via2", px, top, 0.19)
            lanes.rise(net, px, top, bottom="Metal3")
    return start, end


def resistor(canvas, kit, lanes, pcell, w, l, first, second, left, right, y):
    """A straight resistor between two riser columns, its top edge at y, joined to them on Metal1."""
    x = left + 1.2
    assert x + l + 1.2 <= right, "no room for %s %g um between %.3f and %.3f" % (pcell, l, left, right)
    canvas.place(kit.get(pcell, w="%gu" % w, l="%gu" % l), x, y, rotation=-1.5707963267948966)
    centre = y - w / 2
    canvas.hwire("Metal1", left, x - 0.3, centre)
    canvas.hwire("Metal1", x + l + 0.3, right, centre)
    lanes.rise(first, left, centre)
    lanes.rise(second, right, centre)


def bent_resistor(canvas, kit, pcell, w, l, bends, x, y):
    """A bent resistor on its side, legs running to the right of x, top edge at y. Returns the
    Metal1 pads of its two ends, the upper one first, and its right edge."""
    cell = kit.get(pcell, w="%gu" % w, l="%gu" % l, b=str(bends))
    (_, low), (_, high) = cell.bounding_box()
    origin = x - low
    canvas.place(cell, origin, y, rotation=-1.5707963267948966)
    pads = sorted({(round((box[0][0] + box[1][0]) / 2, 3), round((box[0][1] + box[1][1]) / 2, 3))
                   for box in (polygon.bounding_box() for polygon in cell.polygons
                               if (polygon.layer, polygon.datatype) == LAYER["Metal1"])})
    assert len(pads) == 2, "%s has %d Metal1 pads" % (pcell, len(pads))
    return [(origin + v, y - u) for u, v in pads] + [origin + high]


class Gaps:
    """Riser columns in the free spans between device groups, 0.8 um apart."""

    def __init__(self):
        self.columns = []

    def add(self, low, high):
        self.columns.append([low + 0.8 * (index + 1) for index in range(int((high - low) / 0.8 - 1))])

    def take(self, gap, last=False):
        return self.columns[gap].pop(-1 if last else 0)


class Stacks:
    """Lane stacks that share one riser check; a net rises to the first stack that has it."""

    def __init__(self, *stacks):
        self.stacks = stacks
        for stack in stacks[1:]:
            stack.risers = stacks[0].risers

    def rise(self, net, x, y, bottom="Metal1"):
        self.stack(net).rise(net, x, y, bottom)

    def free(self, net, x, y):
        return self.stack(net).free(net, x, y)

    def stack(self, net):
        return next(stack for stack in self.stacks if net in stack.y)


class Row:
    """Devices placed left to right at one height, in groups that each get a well or a substrate tap."""

    def __init__(self, canvas, kit, router, y, start, reserved=()):
        self.canvas = canvas
        self.kit = kit
        self.router = router
        self.y = y
        self.slots = Slots(start, reserved)
        self.gaps = Gaps()
        self.gaps.add(start - 2.6, start - 0.2)
        self.group = []
        self.tap_right = -math.inf

    def device(self, kind, w, l, ng, gate, even, odd, tie=None, dummy=False):
        """A transistor in the next span whose risers keep clear of those already drawn. A source on
        the tie net reaches it through the tap."""
        if tie is not None and even == tie:
            even = None
        shape = mos_shape(self.kit, kind, w, l, ng)
        for attempt in range(100):
            x = self.slots.take(shape["right"] + 1.8) + 0.9
            risers = ((gate, x + shape["centre"], self.y + shape["top"] + shape["riser"]),
                      (even, x - 0.7, self.y - 0.7), (odd, x + shape["right"] + 0.7, self.y + shape["middle"]))
            if dummy or all(net is None or self.router.free(net, *place) for net, *place in risers):
                break
            self.slots.x = x - 0.7
        else:
            raise RuntimeError("no room for a %s on %s at %.3f" % (kind, gate, x))
        pins = mos(self.canvas, self.kit, self.router, kind, x, self.y, w, l, ng, gate, even, odd, dummy)
        if tie is not None and even is None:
            self.canvas.rect("Metal1", x - 0.9, self.y - 1.5, x - 0.5, pins["bar"])
        self.group.append(pins)
        return pins

    def pair(self, kind, w, l, ng, gates, sources, drains, dummy, order=CENTROID_ORDER):
        """Two devices as units of width w in the order given, the dummies tied to dummy."""
        for item in order:
            if item == "dummy":
                self.device(kind, w / ng, l, 1, dummy, dummy, dummy, tie=dummy, dummy=True)
            else:
                self.device(kind, w, l, ng, gates[item - 1], sources, drains[item - 1], tie=sources)

    def well(self, kind, tie=None, space=4.0):
        """The tap (and for PMOS the n-well) under the devices placed since the last call."""
        group, self.group = self.group, []
        left = group[0]["left"] - 0.5
        right = group[-1]["right"] + 0.5
        tap = "ntap1" if kind == "pmos" else "ptap1"
        self.canvas.place(self.kit.get(tap, w="%gu" % snap(right - left), l="1u"), left, self.y - 2.4)
        if tie is not None:
            # clear of the previous group's tap
            gap = self.gaps.columns[-1]
            column = next(x for x in gap if x > self.tap_right + 0.6 and self.router.free(tie, x, self.y - 1.9))
            gap.remove(column)
            self.canvas.hwire("Metal1", column, left + 0.5, self.y - 1.9)
            self.router.rise(tie, column, self.y - 1.9)
        if kind == "pmos":
            top = max(pins["top"] for pins in group)
            self.canvas.rect("NWell", left - 0.3, self.y - 2.7, right + 0.3, top + 0.31)
        self.tap_right = right
        self.gaps.add(self.slots.x - 1.0, self.slots.x + space + 0.2)
        self.slots.x += space
        return left - 0.3, right + 0.3


def zcd_names(side):
    names = {net: "xs%s_%s" % (side, net) for net in ZCD_STORE_NETS}
    names.update(ZCD_SIDES[side])
    return names


def draw_zcd_half(canvas, kit, library, bands, view, n, levels):
    """One input pair with its loads, its offset store and its half of the second stage, in x from the
    outer edge; view mirrors half B."""
    top, inner, middle, switches, gates = (bands[name] for name in ("top", "inner", "middle", "switches", "gates"))
    upper, lower, gated = (view(Stacks(*stacks)) for stacks in ((top, inner, middle), (middle, switches),
                                                                 (switches, gates)))
    canvas = view(canvas)
    plan = {}

    # supplies between the stacks at the outer edge
    for net, x in (("vdd", 3.0), ("vss", 3.8)):
        view(top).bridge(net, x, middle)
        view(middle).bridge(net, x, gates)

    # tails, auxiliary pair, input pair, second-stage pair
    row = Row(canvas, kit, upper, levels["row1"], 7.0)
    row.device("pmos", 5.6, 0.5, 1, "pb", "vdd", n["na"], tie="vdd")
    row.device("pmos", 64, 0.5, 8, "pb", "vdd", n["t"], tie="vdd")
    row.well("pmos", tie="vdd")
    row.pair("pmos", 4, 0.5, 2, (n["h"], "vcm"), n["na"], (n["d1"], n["d2"]), n["na"], SIDE_ORDER)
    row.well("pmos", tie=n["na"])
    row.pair("pmos", 10, 0.13, 2, (n["vx"], n["r"]), n["t"], (n["d1"], n["d2"]), n["t"])
    row.well("pmos", tie=n["t"])
    level = levels["row1"] + ZCD_FLIP
    second = Row(Flip(canvas, level), kit, Flip(upper, level), levels["row1"], row.slots.x)
    second.pair("pmos", 4, 0.13, 2, (n["d1"], n["d2"]), n["s2x"], ("d3", "x2"), n["s2x"], SIDE_ORDER)
    plan["inner"] = second.well("pmos", tie=n["s2x"])[1]
    view(top).bridge("vcm", row.gaps.take(1), middle)

    # hold resistor under the tails, its ends at the outer edge
    y = levels["resistors"]
    pcell, w, l, bends = HOLD_RESISTOR
    upper_end, lower_end, _ = bent_resistor(canvas, kit, pcell, w, l, bends, 6.2, y)
    for (x, pad_y), net, column in ((upper_end, n["q"], 4.6), (lower_end, n["m"], 5.4)):
        canvas.hwire("Metal1", column, x, pad_y, width=0.3)
        view(middle).rise(net, column, pad_y)

    # loads under the input pair, their ends in the gap before it
    pcell, w, l, bends = LOAD
    free = [x for x in row.gaps.columns[2] if view(inner).free(n["d2"], x, y - 3.33)
            and view(inner).free(n["d1"], x, y - 0.25) and view(middle).free("vss", x, y - 2.65)]
    d2_column, d1_column, vss_column = free[-3:]
    start = vss_column + 0.6
    (d1_x, d1_y), (vss_x, vss_y), _ = bent_resistor(canvas, kit, pcell, w, l, bends, start, y)
    (vss2_x, vss2_y), (d2_x, d2_y), plan["loads"] = bent_resistor(canvas, kit, pcell, w, l, bends, start, y - 2.4)
    canvas.hwire("Metal1", vss_column, vss_x, vss_y, width=0.3)
    canvas.hwire("Metal1", vss_column, vss2_x, vss2_y, width=0.3)
    canvas.vwire("Metal1", vss_column, vss_y, vss2_y, width=0.3)
    view(middle).rise("vss", vss_column, vss2_y)
    canvas.hwire("Metal1", d1_column, d1_x, d1_y, width=0.3)
    view(inner).rise(n["d1"], d1_column, d1_y)
    canvas.hwire("Metal1", d2_column, d2_x, d2_y, width=0.3)
    view(inner).rise(n["d2"], d2_column, d2_y)

    # hold and reference-gate switches past the hold capacitors, the hold switches first, away from the
    # select lanes
    row = Row(canvas, kit, lower, levels["row2"], 29.0)
    row.device("pmos", 0.5, 0.13, 1, n["shb"], n["m"], n["h"])
    row.device("pmos", 16, 0.13, 4, n["rv"], "vzc", n["r"])
    row.device("pmos", 16, 0.13, 4, n["rvb"], "vcm", n["r"])
    row.well("pmos", tie="vdd")
    row.device("nmos", 0.5, 0.13, 1, n["sh"], n["m"], n["h"])
    row.device("nmos", 0.3, 0.13, 1, n["rvb"], "vcm", n["m"])
    row.device("nmos", 16, 0.13, 4, n["rv"], "vcm", n["r"])
    row.device("nmos", 16, 0.13, 4, n["rvb"], "vzc", n["r"])
    plan["select"] = row.well("nmos", tie="vss")[1] + 1.0

    # select between the stacks; the select switch, the pull-down of the second-stage source and the
    # switches from o4 to the hold resistor lie towards the middle, which keeps o4 short
    view(middle).bridge(n["selx"], plan["select"], switches)
    row.slots.x = plan["select"] + 1.5
    row.device("nmos", 0.15, 0.13, 1, n["selx"], "vss", n["s2x"], tie="vss")
    row.well("nmos", tie="vss")
    row.device("pmos", 4, 0.13, 1, n["selx"], "s2", n["s2x"])
    row.device("pmos", 0.5, 0.13, 1, n["stn"], "o4", n["q"])
    # neither has a terminal on vdd
    row.well("pmos", tie="vdd")
    row.device("nmos", 0.5, 0.13, 1, n["st"], "o4", n["q"])
    plan["right"] = row.well("nmos", tie="vss")[1]

    # hold and lead capacitors at the outer edge, beside the switches; the kit's cmim is symmetric, so the
    # mirror of half B draws the same capacitors and mirrors only their connections
    hold_cap(canvas, kit, view(middle), HOLD_CAP, n["h"], "vss", 5.0, middle.bottom - 5.0 - HOLD_CAP)
    lead_cap(canvas, kit, view(middle), LEAD_CAP, n["m"], n["q"], 23.0, middle.bottom - 7.0 - LEAD_CAP)

    # store timing
    draw_gates(canvas, gated, Slots(29.0), levels["row3"],
               [(name, cell, {pin: n[net] for pin, net in pins.items()}) for name, cell, pins in STORE_GATES],
               library)
    return plan


def hold_cap(canvas, kit, lanes, size, top_net, bottom_net, x, y):
    """A cmim with its lower-left corner at (x, y), both plates leaving upward."""
    canvas.place(kit.get("cmim", w="%gu" % size, l="%gu" % size), x, y)
    canvas.rect("Metal5", x + 1.0, y + size, x + 2.0, y + size + 2.5)
    lanes.rise(bottom_net, x + 1.5, y + size + 2.5, bottom="Metal5")
    canvas.rect("TopMetal1", x + size - 3.05, y + size - 1.0, x + size - 0.95, y + size + 4.05)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), x + size - 2.0, y + size + 3.0)
    lanes.rise(top_net, x + size - 2.0, y + size + 3.0, bottom="Metal3")


def lead_cap(canvas, kit, lanes, size, top_net, bottom_net, x, y):
    """A small cmim with its lower-left corner at (x, y): the bottom plate leaves up on its left edge,
    the top plate up on a strip at its right."""
    canvas.place(kit.get("cmim", w="%gu" % size, l="%gu" % size), x, y)
    canvas.rect("Metal5", x - 0.6, y + size, x + 0.4, y + size + 2.5)
    lanes.rise(bottom_net, x - 0.1, y + size + 2.0, bottom="Metal5")
    canvas.rect("TopMetal1", x + size - 1.7, y + size - 1.0, x + size + 0.06, y + size + 5.05)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), x + size - 0.82, y + size + 4.0)
    lanes.rise(top_net, x + size - 0.82, y + size + 4.0, bottom="Metal3")


def draw_zcd(kit, path):
    canvas = Canvas("onez_zcd")
    library = stdcells("std")
    names = {side: zcd_names(side) for side in ZCD_SIDES}
    risers = []

    def stack(tracks, top):
        tracks = [tuple(names[side][entry[1:]] for side in ZCD_SIDES) if entry and entry[0] == "~" else entry
                  for entry in tracks]
        return Lanes(canvas, tracks, top, width=0.2, risers=risers)

    # heights: bias row, stack, pairs, stack, resistors, stack, switches, stack, gates, stack
    bands = {"top": stack(ZCD_TOP_LANES, 0.0)}
    levels = {"row1": bands["top"].bottom - 11.0}
    bands["inner"] = stack(ZCD_INNER_LANES, levels["row1"] - 3.4)
    levels["resistors"] = bands["inner"].bottom - 1.2
    bands["middle"] = stack(ZCD_MIDDLE_LANES, levels["resistors"] - 5.2)
    levels["row2"] = bands["middle"].bottom - 6.0
    bands["switches"] = stack(ZCD_SWITCH_LANES, levels["row2"] - 5.2)
    levels["row3"] = bands["switches"].bottom - 5.4
    bands["gates"] = stack(ZCD_GATE_LANES, levels["row3"] - 1.0)
    top, inner, middle, switches, gates = (bands[name] for name in ("top", "inner", "middle", "switches", "gates"))

    # half A, then its mirror image, with the inverters between their second stages
    plan = draw_zcd_half(canvas, kit, library, bands, lambda target: target, names["a"], levels)
    axis = plan["inner"] + ZCD_CENTRE / 2
    draw_zcd_half(canvas, kit, library, bands, lambda target: Mirror(target, axis), names["b"], levels)

    # mirror load and threshold inverters between the second-stage pairs
    level = levels["row1"] + ZCD_FLIP
    row = Row(Flip(canvas, level), kit, Flip(Stacks(top, inner, middle), level), levels["row1"], plan["inner"] + 4.0)
    row.device("nmos", 1, 0.26, 1, "d3", "vss", "d3", tie="vss")
    row.device("nmos", 1, 0.26, 1, "d3", "vss", "x2", tie="vss")
    row.device("nmos", 1, 0.18, 1, "x2", "vss", "o3", tie="vss")
    row.device("nmos", 2, 0.13, 1, "o3", "vss", "o4", tie="vss")
    row.well("nmos", tie="vss")
    row.device("pmos", 2, 0.13, 1, "x2", "s3", "o3")
    row.device("pmos", 2, 0.13, 1, "o3", "s4", "o4")
    # neither has a terminal on vdd
    right = row.well("pmos", tie="vdd")[1]
    assert right < 2 * axis - plan["inner"] - 3.2, "the inverters reach the second stage of half B"
    columns = [x for gap in row.gaps.columns for x in gap]

    # o4 down to the gates and pb between the stacks, in the gaps beside the inverters
    x = next(x for x in columns if switches.free("o4", x, inner.y["o4"]) and x > axis - 4.0)
    inner.bridge("o4", x, switches)
    columns.remove(x)
    x = next(x for x in columns if top.free("pb", x, middle.y["pb"]))
    top.bridge("pb", x, middle)
    columns.remove(x)

    # the feedback resistor lies under the inverters, its o3 end in the gap between their nmos and pmos
    # sides and its x2 end under the second stage of half A
    y = levels["resistors"]
    right = next(x for x in row.gaps.columns[1] if inner.free("o3", x, y - 0.25))
    left = next(x for x in (right - 17.5 - 0.2 * step for step in range(100)) if inner.free("x2", x, y - 0.25))
    assert left - 1.0 > plan["loads"], "the feedback resistor reaches the loads of half A"
    resistor(canvas, kit, inner, "rhigh", 0.5, 15, "x2", "o3", left, right, y)

    # current source of the second stage under the inverters
    row = Row(canvas, kit, Stacks(middle, switches), levels["row2"], axis - 5.0)
    assert row.slots.x - 2.6 > plan["right"] + 0.5, "the current source reaches the switches of half A"
    row.device("pmos", 40, 0.5, 10, "pb", "vdd", "s2", tie="vdd")
    right = row.well("pmos", tie="vdd")[1]
    assert right < 2 * axis - plan["right"] - 0.5, "the current source reaches the switches of half B"

    # latch, enables and select inverter
    slots = Slots(axis - 26.0)
    draw_gates(canvas, Stacks(switches, gates), slots, levels["row3"], ZCD_GATES, library)
    assert slots.x < 2 * axis - 29.0 - 0.8, "the gates reach the store gates of half B"

    # bias mirror with its cascodes, the pb diode, the inverters' current sources, the cascode resistor and
    # the pb capacitor above the stack
    row = Row(canvas, kit, top, 3.6, axis - 48.0)
    for length, gate in ((2, "nb"), (0.5, "ibias")):
        for item in MIRROR_ORDER:
            if item == "dummy":
                row.device("nmos", 4, length, 1, "vss", "vss", "vss", tie="vss", dummy=True)
            elif length == 2:
                row.device("nmos", 4, length, 1, gate, "vss", "nx%d" % item, tie="vss")
            else:
                row.device("nmos", 4, length, 1, gate, "nx%d" % item, MIRROR_DRAINS[item])
    row.well("nmos", tie="vss")
    row.device("pmos", 16, 0.5, 2, "pb", "vdd", "pb", tie="vdd")
    row.device("pmos", 24, 0.5, 6, "pb", "vdd", "s3", tie="vdd")
    row.device("pmos", 12, 0.5, 3, "pb", "vdd", "s4", tie="vdd")
    row.well("pmos", tie="vdd")
    left = row.gaps.take(len(row.gaps.columns) - 1)
    resistor(canvas, kit, top, "rppd", 0.5, 38, "ibias", "nb", left, left + 40.6, 2.0)
    cap_x = axis - 48.0 - 4.0 - BIAS_CAP
    canvas.place(kit.get("cmim", w="%gu" % BIAS_CAP, l="%gu" % BIAS_CAP), cap_x, 4.0)
    canvas.rect("Metal5", cap_x + 1.0, 1.5, cap_x + 2.0, 4.0)
    top.rise("vdd", cap_x + 1.5, 1.5, bottom="Metal5")
    canvas.rect("TopMetal1", cap_x + BIAS_CAP - 3.05, -0.05, cap_x + BIAS_CAP - 0.95, 5.0)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), cap_x + BIAS_CAP - 2.0, 1.0)
    top.rise("pb", cap_x + BIAS_CAP - 2.0, 1.0, bottom="Metal3")

    stacks = list(bands.values())
    for lanes in stacks:
        lanes.draw()
    check_lanes(stacks)
    for net in ZCD_PORTS:
        lanes = next(lanes for lanes in stacks if lanes.span.get(net))
        canvas.label("Metal2", net, min(lanes.span[net]), lanes.y[net])
    canvas.library(path)
    return canvas


def main():
    parser = argparse.ArgumentParser(description="draws the Onez core cells from the kit's PCells")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=["onez_isrc", "onez_mdac", "onez_zcd"])
    args = parser.parse_args()
    kit = Kit("kit", os.path.join(args.out, "pcells"))
    for cell in args.cells:
        if cell == "onez_isrc":
            draw_isrc(kit, os.path.join(args.out, "onez_isrc.gds"))
        if cell == "onez_mdac":
            draw_mdac(kit, os.path.join(args.out, "onez_mdac.gds"))
        if cell == "onez_zcd":
            draw_zcd(kit, os.path.join(args.out, "onez_zcd.gds"))


if __name__ == "__main__":
    main()
