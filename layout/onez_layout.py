#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile

import gdstk

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
import klayout.db as pya  # noqa: E402

# The kit's PCell library writes and deletes its preprocessed modules under fixed names in the temp
# folder while it is imported, so two builds at once race on them. Each build imports it from a
# folder of its own.
with tempfile.TemporaryDirectory(prefix="onez_pycell_") as pycell_folder:
    tempfile.tempdir = pycell_folder
    import sg13g2_pycell_lib  # noqa: E402,F401
tempfile.tempdir = None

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
    """Horizontal Metal2 lanes, one a net, reached by Metal3 risers."""

    def __init__(self, canvas, nets, top, width=WIRE):
        self.canvas = canvas
        self.width = width
        self.y = {net: top - index * LANE_PITCH for index, net in enumerate(nets) if net is not None}
        self.span = {net: [] for net in self.y}
        self.risers = []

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

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                self.canvas.hwire("Metal2", min(xs), max(xs), self.y[net], width=self.width)
        risers = sorted(self.risers)
        for index, (x0, low0, high0, net0) in enumerate(risers):
            for x1, low1, high1, net1 in risers[index + 1:]:
                if x1 - x0 >= WIRE + 0.21:
                    break
                assert high0 < low1 - 0.6 or high1 < low0 - 0.6, \
                    "risers %s at %.3f and %s at %.3f collide" % (net0, x0, net1, x1)


def mos(canvas, kit, lanes, kind, x, y, w, l, ng, gate, even, odd):
    """A PCell transistor with its gates strapped on top, even columns on a Metal1 bar below
    and odd columns on a Metal2 strap across the middle, each riser beside the device."""
    finger = w / ng
    cell = kit.get(kind, w="%gu" % w, l="%gu" % l, ng=str(ng))
    canvas.place(cell, x, y)
    pitch = l + 0.38
    columns = [x + 0.15 + index * pitch for index in range(ng + 1)]
    right = x + ng * pitch + 0.3
    top = y + finger

    # gate strap and contact
    gates = [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + l) for index in range(ng)]
    centre = (gates[0][0] + gates[-1][1]) / 2
    canvas.rect("GatPoly", gates[0][0], top + 0.15, gates[-1][1], top + 0.35)
    canvas.rect("GatPoly", centre - 0.18, top + 0.15, centre + 0.18, top + 0.45)
    canvas.poly_contact(centre, top + 0.45)
    canvas.vwire("Metal1", centre, top + 0.45, top + 1.05)
    lanes.rise(gate, centre, top + 1.05)

    # even columns
    bar = y - 0.7
    for column in columns[0::2]:
        canvas.rect("Metal1", column - 0.08, bar, column + 0.08, y + 0.05)
    canvas.hwire("Metal1", x - 0.7, columns[0::2][-1], bar)
    lanes.rise(even, x - 0.7, bar)

    # odd columns
    middle = y + finger / 2
    for column in columns[1::2]:
        canvas.box("Metal1", column, middle, 0.29, 0.39)
        canvas.box("Via1", column, middle, 0.19)
        canvas.box("Metal2", column, middle, WIRE)
    canvas.hwire("Metal2", columns[1], right + 0.7, middle)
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
    "sg13g2_nor2_2": [("A", 0.94, 1.685, "left"), ("B", 1.96, 1.685, "right"), ("Y", 1.935, 2.47, "right")],
    "sg13g2_nand3_1": [("C", 0.475, 1.7, "left"), ("B", 1.03, 1.7, "up"), ("A", 1.95, 1.7, "right"),
                       ("Y", 1.925, 2.95, "right")],
}
STDCELL_HEIGHT = 3.78
ZCD_GATES = [  # instance, cell, pins; the cells on o4, t and n2 first
    ("xeab", "sg13g2_nand3_1", {"Y": "enab", "A": "xfa", "B": "o4", "C": "n2"}),
    ("xl1", "sg13g2_nand2_1", {"Y": "t", "A": "o4", "B": "n2"}),
    ("xebb", "sg13g2_nand3_1", {"Y": "enbb", "A": "xfb", "B": "o4", "C": "n2"}),
    ("xea", "sg13g2_nor2_2", {"Y": "ena", "A": "xfab", "B": "t"}),
    ("xl2", "sg13g2_nand2_1", {"Y": "n2", "A": "t", "B": "armb"}),
    ("xeb", "sg13g2_nor2_2", {"Y": "enb", "A": "xfbb", "B": "t"}),
    ("xtr", "sg13g2_inv_1", {"Y": "trip", "A": "n2"}),
    ("xia", "sg13g2_inv_1", {"Y": "xfab", "A": "xfa"}),
    ("xib", "sg13g2_inv_1", {"Y": "xfbb", "A": "xfb"}),
    ("xarm", "sg13g2_inv_1", {"Y": "armb", "A": "arm"}),
    ("xsel", "sg13g2_inv_2", {"Y": "selb", "A": "sel"}),
]
ZCD_PORTS = ["vxa", "vxb", "vzc", "sel", "arm", "xfa", "xfb", "ibias", "ibsa", "ibsb", "ena", "enab", "enb",
             "enbb", "trip", "vdd", "vss"]
# long lanes above the row: bias, supplies, inputs and the pair drains, each drain with an empty lane beside it
ZCD_LANES = ["vdd", "vss", "ibias", "nb", "nx0", "nx1", "nx2", "nx3", "ibsa", "ibsb", "pb", "vxa", "vzc", "vxb",
             "ta", "tb", None, "pa1", None, "pa2", None, "pb1", None, "pb2", None, "sel", "selb"]
# short lanes between the row and the signal path below it, the preamp outputs nearest the steering and the
# inverter nodes nearest their devices; the fast nets keep empty lanes beside them, because their coupling
# to the next stage is multiplied by its gain, and vdd, vss, sel and selb join their long lanes past the
# right end of the row
ZCD_LOCAL_LANES = ["s2", "c1", "o1a", None, None, "o1b", None, "vdd", "vss", "sel", "selb", None, "d3", None,
                   "o4", None, None, "o3", None, None, "x2"]
# the latch and the gates' own inputs and outputs below the gates, which keeps the short lanes short
ZCD_GATE_LANES = ["t", None, "n2", None, "xfa", "xfb", "xfab", "xfbb", "arm", "armb", "ena", "enab", "enb", "enbb",
                  "trip"]
ZCD_BRIDGES = ["vdd", "vss", "sel", "selb"]
# each input pair sits in a well of its own, because the bodies are tied to the tails (ta and tb),
# so the two pairs get a common centroid each: two-finger units in the order abba between dummies,
# where each unit shares its drain between its fingers
PAIR_ORDER = ["dummy", 1, 2, 2, 1, "dummy"]
# the mirror and its cascodes split into two 4 um fingers each, mirrored around the middle
MIRROR_ORDER = ["dummy", 0, 1, 2, 3, 3, 2, 1, 0, "dummy"]
MIRROR_DRAINS = ["nb", "ibsa", "ibsb", "pb"]
# resistors above the lanes, each end on a riser in the gap between two device groups (numbered from the
# left edge), so that no riser splits a matched group
ZCD_RESISTORS = [  # name, PCell, w, l, first and second terminal, their gaps, level
    ("xrb", "rppd", 0.5, 38, "ibias", "nb", 0, 1, 0),
    ("xrppa", "rppd", 0.5, 60, "pa1", "pa2", 2, 4, 0), ("xrppb", "rppd", 0.5, 60, "pb1", "pb2", 3, 5, 1),
]
ZCD_CAP_X = 100.0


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


def draw_gates(canvas, lanes, slots, y):
    """Kit standard cells in a row, rails joined across the gaps where the pin risers run."""
    library = stdcells("std")
    pitch = 0.8
    columns = []
    start = slots.take(0.0)
    x = start + pitch
    for name, cell_name, nets in ZCD_GATES:
        pins = STDCELL_PINS[cell_name]
        cell = library[cell_name]
        width = cell.bounding_box()[1][0] - 0.24
        lefts = [pin for pin in pins if pin[3] == "left"]
        rights = [pin for pin in pins if pin[3] == "right"]
        left_columns = [x + pitch * (index + 1) for index in range(len(lefts))]
        origin = (left_columns[-1] if left_columns else x) + 0.5
        canvas.place(cell, origin, y)
        for (pin, px, py, _), column in zip(lefts, left_columns):
            columns.append((nets[pin], column, y + py, origin + px))
        x = origin + width + 0.5 - pitch
        # the lowest right pin takes the nearest column
        for pin, px, py, _ in sorted(rights, key=lambda item: item[2]):
            x += pitch
            columns.append((nets[pin], x, y + py, origin + px))
        for pin, px, py, route in pins:
            if route == "up":
                columns.append((nets[pin], origin + px, y + STDCELL_HEIGHT + 0.9, origin + px, y + py))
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


def draw_resistors(canvas, kit, lanes, above, gaps):
    """Straight resistors stacked in levels above the lanes, joined to risers in the gaps."""
    for _, pcell, w, l, first, second, left_gap, right_gap, level in ZCD_RESISTORS:
        left, right = gaps.take(left_gap), gaps.take(right_gap, last=True)
        resistor(canvas, kit, lanes, pcell, w, l, first, second, left, right, above + level * 2.0 + w)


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
        next(stack for stack in self.stacks if net in stack.y).rise(net, x, y, bottom)


def draw_zcd(kit, path):
    canvas = Canvas("onez_zcd")
    lanes = Lanes(canvas, ZCD_LANES, 0.0, width=0.2)
    bottom = min(lanes.y.values())
    row_y = bottom - 11.0
    local = Lanes(canvas, ZCD_LOCAL_LANES, row_y - 8.5, width=0.2)
    router = Stacks(lanes, local)
    fast_y = min(local.y.values()) - 8.1
    gate_lanes = Lanes(canvas, ZCD_GATE_LANES, fast_y + 0.5, width=0.2)
    gate_router = Stacks(local, gate_lanes)

    # pb capacitor above the lanes, over the bias group
    cap_x, cap_y, cap = ZCD_CAP_X, 4.0, 10.0
    canvas.place(kit.get("cmim", w="%gu" % cap, l="%gu" % cap), cap_x, cap_y)
    canvas.rect("Metal5", cap_x + 1.0, cap_y - 2.5, cap_x + 2.0, cap_y)
    lanes.rise("vdd", cap_x + 1.5, cap_y - 2.5, bottom="Metal5")
    canvas.rect("TopMetal1", cap_x + cap - 3.05, cap_y - 4.05, cap_x + cap - 0.95, cap_y + 1.0)
    canvas.place(kit.get("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), cap_x + cap - 2.0, cap_y - 3.0)
    lanes.rise("pb", cap_x + cap - 2.0, cap_y - 3.0, bottom="Metal3")
    reserved = [cap_x + 1.5, cap_x + cap - 2.0]

    # every device has its own span in its row, so risers never cross
    slots = Slots(6.0, reserved=[(x - 0.3, x + 0.3) for x in reserved])
    gaps = Gaps()
    gaps.add(1.0, 6.2)

    # groups of short devices are lifted to the top of their row, and the shortest devices in them
    # rise further, which shortens their risers
    def device(slots, lanes, y, kind, w, l, ng, gate, even, odd, tie=None, lift=0.0, rise=0.0):
        x = slots.take(ng * (l + 0.38) + 0.3 + 1.8) + 0.9
        pins = mos(canvas, kit, lanes, kind, x, y + lift + rise, w, l, ng, gate, even, odd)
        if tie is not None and even == tie:
            canvas.rect("Metal1", x - 0.9, y + lift - 1.5, x - 0.5, pins["bar"])
        return pins

    def well(slots, gaps, lanes, group, kind, tie=None, space=4.0):
        left = group[0]["left"] - 0.5
        right = group[-1]["right"] + 0.5
        y = min(pins["bottom"] for pins in group)
        tap = "ntap1" if kind == "pmos" else "ptap1"
        canvas.place(kit.get(tap, w="%gu" % snap(right - left), l="1u"), left, y - 2.4)
        if tie is not None:
            column = gaps.take(len(gaps.columns) - 1)
            canvas.hwire("Metal1", column, left + 0.5, y - 1.9)
            lanes.rise(tie, column, y - 1.9)
        if kind == "pmos":
            top = max(pins["top"] for pins in group)
            canvas.rect("NWell", left - 0.3, y - 2.7, right + 0.3, top + 0.31)
        gaps.add(slots.x - 1.0, slots.x + space + 0.2)
        slots.x += space

    def row(*args, **options):
        return device(slots, router, row_y, *args, **options)

    # nmos bias mirror and cascodes
    group = []
    for item in MIRROR_ORDER:
        if item == "dummy":
            group.append(row("nmos", 4, 2, 1, "vss", "vss", "vss", "vss"))
        else:
            group.append(row("nmos", 4, 2, 1, "nb", "vss", "nx%d" % item, "vss"))
    for item in MIRROR_ORDER:
        if item == "dummy":
            group.append(row("nmos", 4, 0.5, 1, "vss", "vss", "vss", "vss"))
        else:
            group.append(row("nmos", 4, 0.5, 1, "ibias", "nx%d" % item, MIRROR_DRAINS[item]))
    well(slots, gaps, router, group, "nmos")

    # pmos bias diode and tails
    group = [row("pmos", 16, 0.5, 2, "pb", "vdd", "pb", "vdd"),
             row("pmos", 48, 0.5, 6, "pb", "vdd", "ta", "vdd"),
             row("pmos", 48, 0.5, 6, "pb", "vdd", "tb", "vdd"),
             row("pmos", 32, 0.5, 4, "pb", "vdd", "s2", "vdd")]
    well(slots, gaps, router, group, "pmos")

    # the drain steering between the two pairs, so that both paths see the same wiring
    def pair(tail, x_net, drains):
        group = []
        for item in PAIR_ORDER:
            if item == "dummy":
                group.append(row("pmos", 8, 0.4, 1, tail, tail, tail, tail))
            else:
                gate = x_net if item == 1 else "vzc"
                group.append(row("pmos", 16, 0.4, 2, gate, tail, drains[item - 1], tail))
        well(slots, gaps, router, group, "pmos")

    pair("ta", "vxa", ("pa1", "pa2"))
    steering = slots.x
    group = []
    for gate, source, drain in (("sel", "pa1", "o1a"), ("sel", "pa2", "o1b"), ("selb", "pa1", "vss"),
                                ("selb", "pa2", "vss"), ("selb", "pb1", "o1a"), ("selb", "pb2", "o1b"),
                                ("sel", "pb1", "vss"), ("sel", "pb2", "vss")):
        group.append(row("pmos", 4, 0.13, 1, gate, source, drain))
    # no switch has a terminal on vdd, so the tap takes a riser of its own
    well(slots, gaps, router, group, "pmos", tie="vdd")
    steering_end = group[-1]["right"]
    pair("tb", "vxb", ("pb1", "pb2"))
    draw_resistors(canvas, kit, lanes, 2.0, gaps)

    # preamp loads between the row and the short lanes, under pair A, their o1a and o1b ends beside the
    # steering
    below = row_y - 4.5
    column = steering - 0.6
    resistor(canvas, kit, local, "rppd", 0.5, 28, "c1", "o1a", column - 30.4, column, below)
    resistor(canvas, kit, local, "rppd", 0.5, 28, "c1", "o1b", column - 32.0, column - 1.6, below - 2.0)
    resistor(canvas, kit, local, "rppd", 1, 10, "vss", "c1", column - 45.2, column - 32.8, below)

    # vdd, vss, sel and selb from the short lanes up to the long ones, past the row and the loads
    bridge = slots.x + 1.0
    for index, net in enumerate(ZCD_BRIDGES):
        lanes.rise(net, bridge + 0.8 * index, local.y[net], bottom="Metal2")
        local.span[net].append(bridge + 0.8 * index)

    # signal path below the short lanes, under the steering: second stage, threshold inverters, gates
    fast = Slots(steering)
    fast_gaps = Gaps()

    def chain(*args, **options):
        return device(fast, local, fast_y, *args, **options)

    well(fast, fast_gaps, local, [chain("pmos", 6, 0.3, 1, "o1a", "s2", "d3", "s2"),
                                  chain("pmos", 6, 0.3, 1, "o1b", "s2", "x2", "s2")], "pmos", space=2.0)
    well(fast, fast_gaps, local, [chain("nmos", 2, 0.5, 1, "d3", "vss", "d3", "vss", lift=4.0),
                                  chain("nmos", 2, 0.5, 1, "d3", "vss", "x2", "vss", lift=4.0),
                                  chain("nmos", 0.5, 0.3, 1, "x2", "vss", "o3", "vss", lift=4.0, rise=1.5),
                                  chain("nmos", 1, 0.3, 1, "o3", "vss", "o4", "vss", lift=4.0, rise=1.0)], "nmos",
         space=2.0)
    well(fast, fast_gaps, local, [chain("pmos", 1, 0.3, 1, "x2", "vdd", "o3", "vdd", lift=4.0, rise=1.0),
                                  chain("pmos", 2, 0.3, 1, "o3", "vdd", "o4", "vdd", lift=4.0)], "pmos",
         space=2.0)
    draw_gates(canvas, gate_router, fast, fast_y + 2.2)

    # threshold feedback resistor under the lifted inverters
    resistor(canvas, kit, local, "rhigh", 0.5, 15, "x2", "o3", fast_gaps.take(0),
             fast_gaps.take(1, last=True), fast_y - 0.5)

    for stack in (lanes, local, gate_lanes):
        stack.draw()
    for net in ZCD_PORTS:
        stack = next(stack for stack in (lanes, local, gate_lanes) if stack.span.get(net))
        canvas.label("Metal2", net, min(stack.span[net]), stack.y[net])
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
