import itertools
import math
import os
import sys

import klayout.db as db

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/lna_core.py: PDK_ROOT is not set, so the kit's PCells cannot be found")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401
from rules import subckt_ports  # noqa: E402

# device sizes per block, in um, kept equal to the schematic:
# transistors (w, ng) or (w, ng, l), resistors (w, l) or (w, l, bends), capacitors the side of a square cmim
SIZES = {
    "input_pair": {"m1": (18, 9), "m1_count": 8, "cdc": 50, "cx": 18, "rb": (0.5, 19)},
    "cascode_pair": {"m3a": [(24, 12)], "m3b": [(24, 12)], "plain": "b", "cc": 18, "rc": (0.5, 19)},
    "bias_mirror": {"m3r": (2, 1), "m1r": (4, 2), "m1s": (4.8, 2), "mc3": (0.5, 1), "mc1": (1, 1, 4), "mf": (4, 2),
                    "msp": (32, 16), "msr": (4, 2), "mss": (4.8, 2), "rsd": (0.5, 25, 7), "csd": 30, "rv": (1, 3),
                    "cvb": 20, "cres": 30},
    "output_tank": {"rl": (4, 3), "ct": 16},
    "mode_switch": {"pdh": (0.15, 1, 40), "pde": (0.15, 1, 40), "nap": (1, 1), "nbp": (1, 1), "nan": (1, 1),
                    "nbn": (1, 1), "enp": (1, 1), "enn": (0.5, 1), "mvb": (4, 2), "mrs": (4, 2), "mbs": (2, 1),
                    "mbd": (1, 1), "rsh": (4, 28), "msh": (20, 5), "csi": 30, "rsi": (2, 1.6), "msi": (10, 5),
                    "chg": 12, "cen": 12, "hip": (1, 1), "hin": (0.5, 1)},
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# cut above each metal: name, size, space, enclosure
CUTS = [("via1", 0.19, 0.29, 0.05), ("via2", 0.19, 0.29, 0.05), ("via3", 0.19, 0.29, 0.05),
        ("via4", 0.19, 0.29, 0.05), ("topvia1", 0.42, 0.5, 0.42), ("topvia2", 0.9, 1.06, 0.5)]

LINE = 1.64  # topmetal1 width and space

# equal rf transistors abut with their guard ring columns on top of each other. a mirrored or
# unequal neighbour puts its ring contacts elsewhere in the column, so it keeps this gap instead
GAP = 1.2

# half the width of the column between the halves of the input row that holds the replicas
REPLICAS = 3.8


def snap(value):
    return round(value * 200) / 200


def um(value):
    return f"{value:g}u"


class Device:
    """a placed pcell, its shapes read back in top-cell coordinates"""

    def __init__(self, instance):
        self.instance = instance

    def boxes(self, layer):
        layout = self.instance.cell.layout()
        shapes = self.instance.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
        found = []
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                found.append(box.transformed(self.instance.dcplx_trans))
            shapes.next()
        return found

    def largest(self, layer):
        return max(self.boxes(layer), key=lambda box: box.area())

    def bbox(self):
        return self.instance.dbbox()


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def hwire(self, layer, x1, x2, y, width):
        return self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], 25)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cuts(self, level, x1, y1, x2, y2):
        """an array of the cut above METALS[level], centred in the box"""
        name, size, space, _ = CUTS[level]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(name, x, y, x + size, y + size)

    def via(self, level, x, y):
        self.cuts(level, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def stack(self, low, high, x1, y1, x2, y2):
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            margin = CUTS[level][3]
            self.cuts(level, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def place(self, pcell, params, x, y, mirror=False):
        """a kit pcell with the lower left corner of its bounding box at (x, y)"""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        cell = self.cells[key]
        trans = db.DCplxTrans(1, 0, mirror, 0, 0)
        corner = cell.dbbox().transformed(trans).p1
        trans = db.DCplxTrans(db.DVector(x - corner.x, y - corner.y)) * trans
        return Device(self.top.insert(db.DCellInstArray(cell.cell_index(), trans)))

    def write(self, path):
        self.top.flatten(-1, True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                cell.delete()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


# devices

def rf_nmos(drawing, x, y, width, fingers, mirror=False, bars=True):
    """rfnmos, its source and drain stripes joined by metal3 bars, its gate ring on a metal2 pad below"""
    device = drawing.place("rfnmos", {"w": um(width), "l": "0.13u", "ng": str(fingers), "Met2Cont": "Yes",
                                      "gat_ring": "Yes", "guard_ring": "Yes"}, x, y, mirror)
    stripes = sorted(device.boxes("metal2"), key=lambda box: box.bottom)
    left, right = stripes[0].left, stripes[0].right
    device.bar = 0.5
    device.source_x, device.drain_x = left + 0.25, right - 0.25
    if mirror:
        device.source_x, device.drain_x = device.drain_x, device.source_x
    for number, stripe in enumerate(stripes if bars else []):
        x_bar = device.source_x if number % 2 == 0 else device.drain_x
        drawing.via(1, x_bar, stripe.center().y)
    finger = width / fingers
    device.gate_ring = [box for box in device.boxes("metal1")
                        if finger + 0.5 < box.width() < finger + 1.2 and box.height() > 1.0][0]
    device.guard = device.largest("activ")
    device.stripes = stripes
    ring = device.gate_ring.bottom
    drawing.cuts(0, left, ring + 0.055, right, ring + 0.245)
    device.gate_pad = drawing.box("metal2", left, ring, right, ring + 0.3)
    return device


def run_bars(drawing, device, source_y, drain_y, gate_y):
    """source bar down to a metal4 trunk, drain bar up to another, gate pad down to a metal1 trunk"""
    pad = device.gate_pad
    drawing.box("metal2", pad.left, gate_y - 0.3, pad.right, pad.top)
    drawing.cuts(0, pad.left + 0.05, gate_y - 0.3, pad.right - 0.05, gate_y + 0.3)
    end = source_y - 0.6
    drawing.vwire("metal3", device.source_x, end, device.stripes[-1].top + 0.1, device.bar)
    drawing.cuts(2, device.source_x - 0.2, end, device.source_x + 0.2, end + 1.2)
    end = drain_y + 0.6
    drawing.vwire("metal3", device.drain_x, device.stripes[1].bottom - 0.1, end, device.bar)
    drawing.cuts(2, device.drain_x - 0.2, end - 1.2, device.drain_x + 0.2, end)


def plain_bars(drawing, device, source_y, drain_y, gate_y):
    """a plain transistor in a row of rf ones: sources down and drains up on metal3 plates,
    the gate pad down its outer side on metal2"""
    for bar, end in ((device.source_bar, source_y - 0.6), (device.drain_bar, drain_y + 0.6)):
        middle = bar.center().y
        drawing.stack("metal1", "metal3", bar.left, middle - 0.3, bar.right, middle + 0.3)
        x = bar.center().x
        drawing.box("metal3", x - 0.5, middle, x + 0.5, end)
        trunk = end + 0.6 if end < middle else end - 0.6
        drawing.cuts(2, x - 0.5, trunk - 0.55, x + 0.5, trunk + 0.55)
    pad = device.gate_pad.center()
    drawing.stack("metal1", "metal2", pad.x - 0.3, pad.y - 0.3, pad.x + 0.3, pad.y + 0.3)
    drawing.vwire("metal2", pad.x, gate_y - 0.3, pad.y, 0.6)
    drawing.cuts(0, pad.x - 0.3, gate_y - 0.3, pad.x + 0.3, gate_y + 0.3)


def half_row(sizes, plain=()):
    """left edges and widths for the p half of a mirrored row, from the axis outward; plain
    transistors keep their gate contact on the outer side"""
    edges, left, previous = [], -GAP / 2, None
    for index, (width, fingers) in enumerate(sizes):
        if index in plain:
            cell = fingers * 0.51 + 0.3 + 2.3
            left -= cell + (GAP if previous else 0)
            previous = None
        else:
            cell = width / fingers + 2.28
            left -= cell - 0.38 if (width, fingers) == previous else cell + (GAP if edges else 0)
            previous = (width, fingers)
        edges.append((left, cell))
    return edges


def mos(drawing, kind, x, y, size, mirror=False, up=True):
    """plain nmos or pmos: gate bar and drain bar on metal1 on one side (up or down), source bar on
    the other; the gate contact sits at the left end of the bar, at the right end when mirrored"""
    width, fingers, length = (tuple(size) + (0.13,))[:3]
    device = drawing.place(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, x, y, mirror)
    active = device.largest("activ")
    stripes = []
    for box in sorted((box for box in device.boxes("metal1") if box.height() > 0.2), key=lambda box: box.left):
        if not stripes or abs(box.left - stripes[-1].left) > 0.01:
            stripes.append(box)
    if mirror:
        stripes.reverse()
    poly = sorted({(box.left, box.right) for box in device.boxes("poly")})
    sign = 1 if up else -1
    edge = active.top if up else active.bottom

    def span(offset, height):
        return sorted((edge + sign * offset, edge + sign * (offset + height)))

    # gate bar
    low, high = span(0.1, 0.36)
    if mirror:
        pad_left, pad_right = active.right + 0.55, active.right + 0.91
        drawing.box("poly", poly[0][0], low, pad_right, high)
    else:
        pad_left, pad_right = active.left - 0.91, active.left - 0.55
        drawing.box("poly", pad_left, low, poly[-1][1], high)
    for left, right in poly:
        drawing.box("poly", left, min(edge, low), right, max(edge, high))
    center_x, center_y = (pad_left + pad_right) / 2, (low + high) / 2
    drawing.box("cont", center_x - 0.08, center_y - 0.08, center_x + 0.08, center_y + 0.08)
    device.gate_pad = drawing.box("metal1", center_x - 0.2, center_y - 0.2, center_x + 0.2, center_y + 0.2)

    # drains toward the gate side, sources away from it
    sources, drains = stripes[0::2], stripes[1::2]
    low, high = span(0.95, 0.3)
    for stripe in drains:
        drawing.box("metal1", stripe.left, min(stripe.bottom, low), stripe.right, max(stripe.top, high))
    device.drain_bar = drawing.box("metal1", min(box.left for box in drains), low, max(box.right for box in drains),
                                   high)
    far = active.bottom if up else active.top
    low, high = sorted((far - sign * 0.5, far - sign * 0.8))
    for stripe in sources:
        drawing.box("metal1", stripe.left, min(stripe.bottom, low), stripe.right, max(stripe.top, high))
    device.source_bar = drawing.box("metal1", min(box.left for box in sources), low,
                                    max(box.right for box in sources), high)
    device.active = active
    return device


def tiles(side):
    """tiles per edge of a square cmim, which the kit caps at 5625 um2 (MIM.g)"""
    return math.ceil(math.sqrt(math.ceil(side * side / 5625)))


def cmim_outline(side):
    return tiles(side) * (side / tiles(side) + 2.2) - 1.0


def cmim(drawing, x, y, side):
    """a square cmim with its lower left corner at (x, y); a large one is tiled, its plates joined
    so that lvs sees one capacitor"""
    count = tiles(side)
    tile = side / count
    plates = []
    for row in range(count):
        for column in range(count):
            device = drawing.place("cmim", {"w": um(tile), "l": um(tile)}, x + column * (tile + 2.2),
                                   y + row * (tile + 2.2))
            plates.append(device.largest("topmetal1"))
    device.bottom_plate = device.largest("metal5")
    device.top_plate = plates[-1]
    if count > 1:
        outline = cmim_outline(side)
        device.bottom_plate = drawing.box("metal5", x, y, x + outline, y + outline)
        for index, plate in enumerate(plates):
            if index % count < count - 1:
                drawing.box("topmetal1", plate.left, plate.top - 2.0, plates[index + 1].left + 2.0, plate.top)
            if index < count * (count - 1):
                drawing.box("topmetal1", plate.left, plate.bottom, plate.left + 2.0, plates[index + count].top)
        device.top_plate = db.DBox(plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)
    return device


def rppd(drawing, x, y, size):
    """rppd with its body centred on x and its lower contact centred on y"""
    width, length = size
    device = drawing.place("rppd", {"w": um(width), "l": um(length), "b": "0"}, x - width / 2 - 0.2, y - 0.33)
    device.ends = sorted(device.boxes("metal1"), key=lambda box: box.bottom)
    return device


def tap(drawing, kind, x, y):
    device = drawing.place(kind, {"w": "1u", "l": "1u"}, x, y)
    device.pad = device.largest("metal1")
    return device


def drop(drawing, pad, to_y, x=None):
    """metal1 pad up to metal3, then along x to a metal2 bus at to_y"""
    x = pad.center().x if x is None else x
    y = pad.center().y
    drawing.stack("metal1", "metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.vwire("metal3", x, min(y, to_y - 0.2), max(y, to_y + 0.2), 0.3)
    drawing.via(1, x, to_y)
    return x


def jog(drawing, bar, x, to_y):
    """a source bar up to metal3 on its outer side, sideways to x, then to a metal2 bus at to_y"""
    middle = bar.center().x
    y = bar.top - 0.3 if to_y > bar.top else bar.bottom + 0.3
    drawing.stack("metal1", "metal3", middle - 0.3, y - 0.3, middle + 0.3, y + 0.3)
    drawing.hwire("metal3", min(middle, x) - 0.15, max(middle, x) + 0.15, y, 0.3)
    return drop(drawing, db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15), to_y)


def bus(drawing, y, xs):
    drawing.hwire("metal2", min(xs) - 0.3, max(xs) + 0.3, y, 0.4)


def cross(drawing, metal, bridge, y_left, y_right, width, reach):
    """two trunks that trade heights at the axis: the one from y_left to y_right jogs on its own metal,
    the other is bridged on the next metal between -reach and reach"""
    cut = min(METALS.index(metal), METALS.index(bridge))
    half = width / 2
    margin = CUTS[cut][3]
    middle = (y_left + y_right) / 2
    drawing.box(metal, -half, min(y_left, y_right) - half, half, max(y_left, y_right) + half)
    for x, y in ((-reach, y_right), (reach, y_left)):
        drawing.box(bridge, x - half, min(y, middle) - half, x + half, max(y, middle) + half)
        drawing.cuts(cut, x - half + margin, y - half + margin, x + half - margin, y + half - margin)
    drawing.box(bridge, -reach - half, middle - half, reach + half, middle + half)


def trunks(drawing, metal, bridge, heights, width, reach, outer, straight):
    """the p and n trunks of a row whose mirror image trades the sides: each side's trunk lies near the
    row (heights[0]) in its own half and far in the other, out to outer[side] in each, and the side
    named straight jogs where the two cross"""
    for side, sign in (("p", -1), ("n", 1)):
        end = 0 if side == straight else reach - width / 2
        for level, toward in ((0, sign), (1, -sign)):
            x = outer[side][level]
            drawing.hwire(metal, min(x, toward * end), max(x, toward * end), heights[level], width)
    cross(drawing, metal, bridge, *(heights if straight == "p" else heights[::-1]), width, reach)


def pulldown(drawing, x, y, size, mirror=False, tab=1):
    """a long nmos lying along x, its source at the left end (right when mirrored) and its gate taken
    out on a poly tab above (tab=1) or below (tab=-1) it, 4 um in from the source end"""
    width, fingers, length = size
    device = drawing.place("nmos", {"w": um(width), "l": um(length), "ng": str(fingers)}, x, y, mirror)
    pads = sorted(device.boxes("metal1"), key=lambda box: box.left)
    device.source_pad, device.drain_pad = pads[::-1] if mirror else pads
    gate = device.largest("poly")
    x = gate.right - 4.0 if mirror else gate.left + 4.0
    edge = gate.top if tab > 0 else gate.bottom
    drawing.box("poly", x - 0.2, edge, x + 0.2, edge + tab * 0.6)
    y = edge + tab * 0.35
    drawing.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    device.gate_pad = drawing.box("metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return device


# blocks

def input_pair(drawing, tracks):
    """m1 in one row, common-centroid with a dummy at each end and the replicas between the halves;
    gates and sources below, node x above; cx under the row, cdc and rb outside it"""
    sizes = SIZES["input_pair"]
    count = sizes["m1_count"] + 1
    edges = [(left + GAP / 2 - REPLICAS, cell) for left, cell in half_row([sizes["m1"]] * count)]
    half = -edges[-1][0]

    # from the axis outward the p half runs p n n p p n n p and the n half mirrors it with the sides
    # traded, so the centroids meet on the axis. a side's trunks lie near the row (level 0) in its own
    # half and farther out in the other
    row = []
    for own, sign in (("p", -1), ("n", 1)):
        for index, (left, cell) in enumerate(edges):
            dummy = index == count - 1
            device = rf_nmos(drawing, left if sign < 0 else -left - cell, 0, *sizes["m1"], mirror=sign > 0,
                             bars=not dummy)
            device.side = None
            if dummy:
                # gate, source and drain on the guard ring
                stripes, ring, guard = device.stripes, device.gate_ring, device.guard
                drawing.box("metal2", stripes[0].left, device.gate_pad.bottom, stripes[0].right, stripes[-1].top)
                drawing.box("metal1", guard.left + 0.2, ring.center().y - 0.5, ring.left + 0.2,
                            ring.center().y + 0.5)
            else:
                device.level = int("pnnp"[index % 4] != "p")
                device.side = own if device.level == 0 else "pn"[own == "p"]
            row.append(device)
    top = row[0].bbox().top
    gate_y, source_y, drain_y = (-1.4, -2.6), (-4.2, -5.8), (top + 1.4, top + 3.0)
    outer = {"p": [0, 0], "n": [0, 0]}
    for device in row:
        if device.side:
            run_bars(drawing, device, source_y[device.level], drain_y[device.level], gate_y[device.level])
            box = device.bbox()
            x = box.left if box.center().x < 0 else box.right
            if abs(x) > abs(outer[device.side][device.level]):
                outer[device.side][device.level] = x
    nets = {"half": half, "top": top, "drain_y": drain_y, "row": row, "outer": outer}
    nets["rsw_y"] = replicas(drawing, tracks)

    low = -8.0 - cmim_outline(sizes["cx"])
    gates = {side: list(ends) for side, ends in outer.items()}
    sources = {side: list(ends) for side, ends in outer.items()}
    gy, sy = gate_y[0], source_y[0]
    for side, sign in (("p", -1), ("n", 1)):
        # gate node: a stack beside the row
        stack_x = sign * (half + 5)
        drawing.stack("metal1", "topmetal1", stack_x - 0.9, gy - 0.9, stack_x + 0.9, gy + 0.9)
        gates[side][0] = stack_x

        # cx under the row, its bottom plate on the source trunk
        inner = sign * 13
        cx = cmim(drawing, min(inner, inner + sign * cmim_outline(sizes["cx"])), low, sizes["cx"])
        plate = cx.top_plate
        strip = plate.left if sign < 0 else plate.right - 2.0
        drawing.box("topmetal1", strip, plate.top - 1, strip + 2.0, gy + 0.9)
        drawing.box("topmetal1", stack_x, gy - 0.9, strip + (2.0 if sign < 0 else 0), gy + 0.9)
        bottom = cx.bottom_plate
        tab = drawing.box("metal5", bottom.left + 3, bottom.top - 1, bottom.right - 3, sy + 0.6)
        drawing.cuts(3, tab.left + 0.05, sy - 0.55, tab.right - 0.05, sy + 0.55)
        sources[side][0] = sign * max(abs(sources[side][0]), abs(tab.left), abs(tab.right))
        nets["s" + side] = (tab.center().x, sy)

        # cdc outside, its bottom plate on the gate node
        inner = sign * (half + 11)
        outline = cmim_outline(sizes["cdc"])
        cdc = cmim(drawing, min(inner, inner + sign * outline), -4.8 - outline, sizes["cdc"])
        bottom = cdc.bottom_plate
        edge = bottom.right if sign < 0 else bottom.left
        drawing.box("metal5", edge - sign * 2, bottom.top - 1, edge, gy + 0.9)
        drawing.box("metal5", edge - sign * 2, gy - 0.9, stack_x, gy + 0.9)
        nets["g" + side] = cdc.top_plate.center()
        nets["cdc" + side] = cdc.bbox()

        # rb between the stack and the row
        rb = rppd(drawing, sign * (half + 2.2), low + 0.33, sizes["rb"])
        drawing.vwire("metal1", rb.ends[1].center().x, rb.ends[1].bottom, gy, 0.46)
        nets["rb" + side] = rb.ends[0]
    trunks(drawing, "metal1", "metal2", gate_y, 0.6, 1.0, gates, "p")
    trunks(drawing, "metal4", "metal5", source_y, 1.2, 1.8, sources, "p")
    return nets


def replicas(drawing, tracks):
    """m1r and m1s side by side under m3r, on the axis between the halves of the input row: sources
    down, the shared drain r up into the source of m3r, the gates and the axis tracks over them;
    returns the height of the rsw stack"""
    sizes = SIZES["bias_mirror"]
    # the two tops level, so that one bar joins the drains; m3r with its gate contact under the vcas
    # track and its source bar on that bar
    m1s = mos(drawing, "nmos", 0.88, 0.92, sizes["m1s"], mirror=True)
    m1r = mos(drawing, "nmos", -2.2, 1.32, sizes["m1r"])
    r = drawing.box("metal1", m1r.drain_bar.left, m1r.drain_bar.bottom, m1s.drain_bar.right, m1s.drain_bar.top)
    m3r = mos(drawing, "nmos", tracks["vcas"] + 0.73, r.bottom + 0.62, sizes["m3r"])

    # m1r to the guard ring of the row, m1s to rsw
    bar = m1r.source_bar
    drawing.box("metal1", -REPLICAS - 0.28, bar.bottom, bar.left, bar.top)
    rsw_y = m1s.source_bar.center().y
    x = tracks["rsw"]
    drawing.stack("metal1", "metal2", x - 0.3, rsw_y - 0.3, x + 0.3, rsw_y + 0.3)

    # vb to both gates on metal2 and to the drain of m3r, vcas to its gate
    y = m1r.gate_pad.center().y
    for pad in (m1r.gate_pad, m1s.gate_pad):
        drawing.stack("metal1", "metal2", pad.center().x - 0.3, y - 0.3, pad.center().x + 0.3, y + 0.3)
    drawing.hwire("metal2", m1r.gate_pad.center().x, m1s.gate_pad.center().x, y, 0.4)
    drawing.via(1, tracks["vb"], y)
    drain = m3r.drain_bar
    drawing.box("metal1", tracks["vb"] - 0.3, drain.bottom, drain.right, drain.top)
    for name, y in (("vb", drain.center().y), ("vcas", m3r.gate_pad.center().y)):
        x = tracks[name]
        drawing.stack("metal1", "metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        drawing.via(1, x, y)
    return rsw_y


def cascode_pair(drawing, pair):
    """m3 row above node x, coupling capacitors beside it, the crossings on the node x side"""
    sizes = SIZES["cascode_pair"]
    # node x: the m3 sources land on a trunk of their own above those of the m1 drains, so that no m1
    # bar meets an m3 bar; the cc bottom plates join the two
    low_y = pair["drain_y"][0]
    x_y = pair["drain_y"][1] + 1.6
    # crossings from the bottom, b then a. each line lies on the lower height of its section on its own
    # side and on the upper one across the axis, so that the two lines of a section mirror each other
    line_y = [x_y + 1.8 + LINE / 2 + index * 2 * LINE for index in range(4)]
    heights = {"b": line_y[0:2], "a": line_y[2:4]}
    straight = {"b": "p", "a": "n"}
    gate_y = {"b": line_y[-1] + LINE / 2 + 1.2, "a": line_y[-1] + LINE / 2 + 2.4}
    base = gate_y["a"] + 1.4

    # from the axis outward: plain sections first, then b, a, b, a ... so that an rf guard ring
    # closes the row at each end
    order = [item for pair_ in itertools.zip_longest(sizes["m3b"], sizes["m3a"])
             for item in zip("ba", pair_) if item[1]]
    order.sort(key=lambda item: item[0] not in sizes["plain"])
    plain = [index for index, (section, size) in enumerate(order) if section in sizes["plain"]]
    edges = half_row([size for section, size in order], plain)
    devices = []
    for index, ((section, size), (left, cell)) in enumerate(zip(order, edges)):
        for side, x, mirrored in (("p", left, False), ("n", -left - cell, True)):
            if index in plain:
                x += 1.0 if mirrored else 1.3
                device = mos(drawing, "nmos", x, base + 1.8, size, mirror=mirrored)
            else:
                device = rf_nmos(drawing, x, base, *size, mirror=mirrored)
            device.side, device.section, device.plain = side, section, index in plain
            devices.append(device)
    top = max(device.bbox().top for device in devices)
    out_y = top + 1.4
    for device in devices:
        wire = plain_bars if device.plain else run_bars
        wire(drawing, device, x_y, out_y, gate_y[device.section])
    edge = -edges[-1][0]
    nets = {"edge": edge, "base": base, "out_y": out_y, "gate_y": gate_y, "rc_top": {}, "cap_x": {},
            "x_y": x_y, "line_y": line_y}

    # gate trunks out to the bias resistors
    stack_x = {"a": edge + 2.0, "b": edge + 4.5}
    rc_x = {"a": edge + 6.5, "b": edge + 8.0}
    for side, sign in (("p", -1), ("n", 1)):
        for section in "ab":
            gy, x = gate_y[section], sign * rc_x[section]
            rc = rppd(drawing, x, gy, sizes["rc"])
            drawing.hwire("metal1", sign * 0.6, x, gy, 0.6)
            drawing.box("metal1", x - 0.3, gy - 0.3, x + 0.3, rc.ends[0].top)
            nets["rc_top"][side + section] = rc.ends[1]

    # cc: bottom plate on node x of its own side, top plate across the axis to the opposite gates
    outline = cmim_outline(sizes["cc"])
    reach = 2 * LINE + 0.02
    for name, sign in (("p", -1), ("n", 1)):
        for section, offset in (("a", 0), ("b", outline + 2.0)):
            inner = sign * (edge + 10.0 + offset)
            cap = cmim(drawing, min(inner, inner + sign * outline), base - 0.6, sizes["cc"])
            bottom, plate = cap.bottom_plate, cap.top_plate
            middle = plate.center().x
            low = low_y - 0.6
            if sign < 0:
                tab = drawing.box("metal5", bottom.left + 1, low, middle - 1, bottom.bottom + 1)
                strip = (middle + 1, plate.right - 0.5)
            else:
                tab = drawing.box("metal5", middle + 1, low, bottom.right - 1, bottom.bottom + 1)
                strip = (plate.left + 0.5, middle - 1)
            for xy in (low_y, x_y):
                drawing.cuts(3, tab.left + 0.05, xy - 0.55, tab.right - 0.05, xy + 0.55)
            nets["cap_x"][name + section] = (tab.left, tab.right)
            own, far = heights[section]
            end = 0 if name == straight[section] else sign * (reach - LINE / 2)
            across = -sign * stack_x[section]
            drawing.box("topmetal1", strip[0], own - LINE / 2, strip[1], plate.bottom + 1)
            drawing.box("topmetal1", min(strip[0], end), own - LINE / 2, max(strip[1], end), own + LINE / 2)
            drawing.box("topmetal1", min(-end, across - 0.9), far - LINE / 2, max(-end, across + 0.9),
                        far + LINE / 2)
            target, landing = across, far
            drawing.stack("metal2", "topmetal1", target - 0.9, landing - LINE / 2, target + 0.9,
                          landing + LINE / 2)
            gy = gate_y[section]
            drawing.box("metal2", target - 0.3, landing, target + 0.3, gy + 0.3)
            drawing.cuts(0, target - 0.3, gy - 0.3, target + 0.3, gy + 0.3)
    for section, ends in heights.items():
        cross(drawing, "topmetal1", "metal5", *(ends if straight[section] == "p" else ends[::-1]), LINE, reach)
    nets["cap_top"] = base - 0.6 + outline

    # bias isolation beyond the b caps: for each section a pair of rc-sized segments a side, joined
    # at their lower ends, the inner one of each pair to a line across the axis
    column = edge + 10.0 + 2 * outline + 4.3
    nets["tap_x"], nets["tap_top"] = {}, {}
    for side, sign in (("p", -1), ("n", 1)):
        for index, section in enumerate("ab"):
            ends = []
            for step, place in enumerate(("inner", "outer")):
                x = sign * (column + 1.5 * (2 * index + step))
                segment = rppd(drawing, x, gate_y["a"], sizes["rc"])
                ends.append(segment.ends)
                nets["tap_x"][side + section + place] = x
                nets["tap_top"][side + section + place] = segment.ends[1]
            drawing.hwire("metal1", ends[0][0].center().x, ends[1][0].center().x, ends[0][0].center().y, 0.3)
    return nets


def bias_mirror(drawing, vb_y):
    """one row of plain transistors below the iref trunk, its buses in between; the vcas branch on the
    left over its footer, the start-up pmos at the right end and its gate delay under the vss band"""
    sizes = SIZES["bias_mirror"]
    lines = {name: vb_y - 0.9 * index for index, name in enumerate(["vb", "vcas", "en", "s", "c"])}
    lines["sg"] = vb_y + 0.9
    reach = {name: [] for name in lines}
    row_y = lines["c"] - 6.5
    active_y = row_y + 1.5

    # gates and drains up to the buses, sources down to the vss rail or sideways and up
    mf = mos(drawing, "nmos", -20.2, active_y, sizes["mf"])
    mc1 = mos(drawing, "nmos", -17.0, active_y, sizes["mc1"])
    mc3 = mos(drawing, "nmos", -10.0, active_y, sizes["mc3"])
    msr = mos(drawing, "nmos", 5.5, active_y, sizes["msr"])
    mss = mos(drawing, "nmos", 8.5, active_y, sizes["mss"])
    msp = mos(drawing, "pmos", 19.0, active_y, sizes["msp"])
    for pad, name in ((mf.gate_pad, "en"), (mc1.drain_bar, "c"), (mc1.gate_pad, "vcas"), (mc3.drain_bar, "vcas"),
                      (mc3.gate_pad, "vcas"), (msr.drain_bar, "s"), (msr.gate_pad, "s"), (mss.drain_bar, "s"),
                      (mss.gate_pad, "s"), (msp.gate_pad, "sg")):
        reach[name].append(drop(drawing, pad, lines[name]))
    # the wide pmos has a source stripe under the middle of its drain bar, so it drops from its first drain
    reach["s"].append(drop(drawing, msp.drain_bar, lines["s"], msp.drain_bar.left + 0.08))
    for device, x, name in ((msp, msp.active.right + 0.75, "vb"), (mc3, mc3.active.right + 0.75, "c")):
        reach[name].append(jog(drawing, device.source_bar, x, lines[name]))

    # f: the footer's drain bar over to the source bar of mc1, left of the gate of mc1
    x = mc1.gate_pad.left - 0.45
    drain, source = mf.drain_bar, mc1.source_bar
    drawing.box("metal1", drain.right - 0.1, drain.bottom, x + 0.15, drain.top)
    drawing.box("metal1", x - 0.15, source.bottom, x + 0.15, drain.top)
    drawing.box("metal1", x - 0.15, source.bottom, source.right, source.top)
    ntap = tap(drawing, "ntap1", msp.active.right + 1.2, msp.source_bar.bottom - 0.6)
    drawing.box("metal1", msp.source_bar.right - 0.1, msp.source_bar.bottom, ntap.pad.left + 0.1,
                msp.source_bar.top)
    # the well reaches 1.1 um past the tap, so that the buried layer the deck derives from the well
    # covers the tap's own (NBL.a)
    ring = ntap.bbox()
    drawing.box("nwell", msp.active.left - 0.6, ring.bottom - 1.1, ring.right + 1.1,
                max(msp.active.top + 0.6, ring.top + 1.1))

    # vss rail under the row, substrate ties at both ends
    rail_y = row_y - 1.5
    rail = drawing.box("metal1", -23.0, rail_y - 0.4, 14.0, rail_y + 0.4)
    for device in (mf, msr, mss):
        drawing.box("metal1", device.source_bar.left, rail_y, device.source_bar.right, device.source_bar.top)
    for x in (-22.6, 10.8):
        ptap = tap(drawing, "ptap1", x, active_y)
        drawing.box("metal1", ptap.pad.left, rail_y, ptap.pad.right, ptap.pad.bottom + 0.1)

    rv = rppd(drawing, 14.5, active_y - 0.5, sizes["rv"])
    reach["vcas"].append(drop(drawing, rv.ends[1], lines["vcas"]))

    # gate delay under the vss band: csd beside the reservoir, its bottom plate up to the band,
    # rsd to its right with both ends at the top
    ground_y = row_y - 3.8
    top = ground_y - 4.0
    outline = cmim_outline(sizes["csd"])
    csd = cmim(drawing, 2.5, top - outline, sizes["csd"])
    plate = csd.bottom_plate
    drawing.box("metal5", plate.left + 0.5, plate.top - 1.0, plate.left + 2.9, ground_y)
    supply(drawing, plate.left + 0.5, ground_y - 1.2, plate.left + 2.9, ground_y + 1.2, low="metal5")
    width, length, bends = sizes["rsd"]
    rsd = drawing.place("rppd", {"w": um(width), "l": um(length), "b": str(bends)}, plate.right + 1.8,
                        top - 27.0, mirror=True)
    ends = sorted(rsd.boxes("metal1"), key=lambda box: box.left)
    sg_x = csd.top_plate.right - 2.0
    for end in ends:
        center = end.center()
        drawing.stack("metal1", "metal3", center.x - 0.3, center.y - 0.3, center.x + 0.3, center.y + 0.3)
    center = ends[0].center()
    drawing.hwire("metal3", sg_x - 0.15, center.x, center.y, 0.3)
    drawing.vwire("metal3", sg_x, center.y - 0.15, lines["sg"] + 0.2, 0.3)
    drawing.via(1, sg_x, lines["sg"])
    reach["sg"].append(sg_x)
    sy = ground_y - 2.8
    drawing.stack("metal3", "topmetal1", sg_x - 0.82, sy - LINE / 2, sg_x + 0.82, sy + LINE / 2)
    drawing.box("topmetal1", sg_x - 0.82, csd.top_plate.top - 1, sg_x + 0.82, sy)
    center = ends[1].center()
    drawing.vwire("metal3", center.x, center.y - 0.15, lines["vcas"] + 0.2, 0.3)
    drawing.via(1, center.x, lines["vcas"])
    reach["vcas"].append(center.x)
    bus(drawing, lines["sg"], reach["sg"])
    return {"lines": lines, "reach": reach, "row_y": row_y, "ground_y": ground_y, "rail": rail, "rv": rv.ends[0]}


def output_stage(drawing, spine, y):
    """mode switch around the axis: the pin pull-downs under the nmos rail, an nmos row, its buses, a
    pmos row with the tank shunt switch on the axis; shunt and load resistors on the output spines"""
    sizes = SIZES["mode_switch"]
    rail = drawing.box("metal1", -22.6, y, 23.2, y + 0.8)
    active_y = y + 1.3
    names = ["hgb", "hg", "en", "enb", "vcasb", "vb", "rsw", "vcas"]
    lines = {name: active_y + 4.0 + 0.9 * index for index, name in enumerate(names)}
    # hgi shares the track of enb, whose bus stops at the en inverter
    lines["hgi"] = lines["enb"]
    reach = {name: [] for name in lines}
    pins = {}

    # pull-downs, sources to the rail and gates up to the vdd rail, with a tie at each end
    pdh = pulldown(drawing, -20.37, y - 2.1, sizes["pdh"])
    pde = pulldown(drawing, -19.37, y - 3.6, sizes["pde"], mirror=True, tab=-1)
    for device in (pdh, pde):
        pad = device.source_pad
        drawing.box("metal1", pad.center().x - 0.15, pad.bottom, pad.center().x + 0.15, y + 0.4)
    for x in (-22.4, 22.0):
        ptap = tap(drawing, "ptap1", x, y - 2.6)
        drawing.box("metal1", ptap.pad.left, ptap.pad.bottom, ptap.pad.right, y + 0.4)
    # the drains drop 2 um in from the ends, clear of the output spines
    for device, name in ((pdh, "hg"), (pde, "en")):
        pad = device.drain_pad
        x = math.copysign(18.2, pad.center().x)
        drawing.box("metal1", min(x, pad.left), pad.bottom, max(x, pad.right), pad.top)
        reach[name].append(drop(drawing, pad, lines[name], x))
        pins[name] = (x, lines[name])

    # nmos row: en inverter, vb switch, vcasb pull-down, hg buffer, replica switch, nand
    enn = mos(drawing, "nmos", -14.0, active_y, sizes["enn"])
    mvb = mos(drawing, "nmos", -11.8, active_y, sizes["mvb"])
    mbd = mos(drawing, "nmos", -8.16, active_y, sizes["mbd"])
    hin = mos(drawing, "nmos", -5.44, active_y, sizes["hin"])
    mrs = mos(drawing, "nmos", 3.0, active_y, sizes["mrs"])
    nbn = mos(drawing, "nmos", 6.5, active_y, sizes["nbn"])
    nan = mos(drawing, "nmos", 9.0, active_y + 1.0, sizes["nan"])
    ptap = tap(drawing, "ptap1", 11.0, active_y)
    drawing.box("metal1", ptap.pad.left, y + 0.4, ptap.pad.right, ptap.pad.bottom + 0.1)

    # nm: the drain of the lower nand device down to the source of the upper one, which sits clear
    # of the rail
    x = nbn.drain_bar.right + 0.36
    drawing.box("metal1", nbn.drain_bar.left, nbn.drain_bar.bottom, x + 0.15, nbn.drain_bar.top)
    drawing.box("metal1", x - 0.15, nan.source_bar.bottom, x + 0.15, nbn.drain_bar.top)
    drawing.box("metal1", x - 0.15, nan.source_bar.bottom, nan.source_bar.right, nan.source_bar.top)

    # pmos row: the shunt switch halves 2.4 um apart on the axis, the hg buffer, mbs and the en inverter
    # left, the nand right
    pmos_y = lines["vcas"] + 1.9
    msh = [mos(drawing, "pmos", -4.36, pmos_y, sizes["msh"], up=False),
           mos(drawing, "pmos", 0.89, pmos_y, sizes["msh"], mirror=True, up=False)]
    enp = mos(drawing, "pmos", -14.31, pmos_y, sizes["enp"], up=False)
    mbs = mos(drawing, "pmos", -11.31, pmos_y, sizes["mbs"], up=False)
    hip = mos(drawing, "pmos", -8.02, pmos_y, sizes["hip"], mirror=True, up=False)
    nap = mos(drawing, "pmos", 9.69, pmos_y, sizes["nap"], up=False)
    nbp = mos(drawing, "pmos", 11.99, pmos_y, sizes["nbp"], up=False)
    for device, drain, gate in ((enn, "enb", "en"), (mvb, "vb", "enb"), (mbd, "vcasb", "hgb"), (mrs, "rsw", "hgb"),
                                (nan, "hgb", "hg"), (enp, "enb", "en"), (mbs, "vcasb", "hgb"), (nap, "hgb", "hg"),
                                (nbp, "hgb", "en")):
        reach[drain].append(drop(drawing, device.drain_bar, lines[drain]))
        reach[gate].append(drop(drawing, device.gate_pad, lines[gate]))
    reach["en"].append(drop(drawing, nbn.gate_pad, lines["en"]))
    for device in msh:
        reach["hgi"].append(drop(drawing, device.gate_pad, lines["hgi"]))

    # hg buffer: both gates in one metal3 column to hgb, the nmos drain up the column of the left
    # shunt-switch gate, the pmos drain along metal1 to that gate's pad
    for device in (hin, hip):
        reach["hgb"].append(drop(drawing, device.gate_pad, lines["hgb"]))
    reach["hgi"].append(drop(drawing, hin.drain_bar, lines["hgi"], msh[0].gate_pad.center().x))
    drain, pad = hip.drain_bar, msh[0].gate_pad
    drawing.box("metal1", drain.left, drain.bottom, pad.right, drain.top)
    drawing.box("metal1", pad.left, drain.bottom, pad.right, pad.top)
    reach["vcas"].append(jog(drawing, mbs.source_bar, mbs.active.right + 0.9, lines["vcas"]))

    # vdd rail and well, the pull-down gates up to the rail on metal3
    top = msh[0].active.top
    vdd_rail = drawing.box("metal1", -17.5, top + 2.2, 17.5, top + 3.0)
    for device in (enp, hip, nap, nbp):
        bar = device.source_bar
        drawing.box("metal1", bar.left, bar.bottom, bar.right, top + 2.4)
    ntaps = [tap(drawing, "ntap1", x, top) for x in (-16.2, 14.72)]
    for ntap in ntaps:
        drawing.box("metal1", ntap.pad.left, ntap.pad.bottom, ntap.pad.right, top + 2.4)
    well = [device.active for device in msh + [enp, mbs, hip, nap, nbp]] + [ntap.bbox() for ntap in ntaps]
    drawing.box("nwell", min(box.left for box in well) - 1.1, pmos_y - 0.6,
                max(box.right for box in well) + 1.1, ntaps[0].bbox().top + 1.1)
    for device in (pdh, pde):
        pad = device.gate_pad.center()
        drawing.stack("metal1", "metal3", pad.x - 0.3, pad.y - 0.3, pad.x + 0.3, pad.y + 0.3)
        drawing.vwire("metal3", pad.x, pad.y, top + 2.6, 0.3)
        drawing.stack("metal1", "metal3", pad.x - 0.3, top + 2.3, pad.x + 0.3, top + 2.9)

    # the halves trade source and drain, so shp is the top bar on the left and the bottom bar on
    # the right. the two nets cross between the halves, shp on metal3 and shn on metal2, which
    # leaves their capacitances closer than the other way round
    top_y = msh[0].source_bar.center().y
    bottom_y = msh[0].drain_bar.center().y
    for device, sign in zip(msh, (-1, 1)):
        for bar in (device.source_bar, device.drain_bar):
            drawing.box("metal1", sign * 0.3, bar.bottom, bar.right if sign < 0 else bar.left, bar.top)
    middle = (top_y + bottom_y) / 2
    for metal, sign, offset in (("metal3", -1, 0.4), ("metal2", 1, -0.4)):
        x = sign * 0.6
        drawing.stack("metal1", metal, x - 0.3, top_y - 0.3, x + 0.3, top_y + 0.3)
        drawing.stack("metal1", metal, -x - 0.3, bottom_y - 0.3, -x + 0.3, bottom_y + 0.3)
        drawing.vwire(metal, x, middle + offset, top_y, 0.3)
        drawing.hwire(metal, -0.75, 0.75, middle + offset, 0.3)
        drawing.vwire(metal, -x, bottom_y, middle + offset, 0.3)

    # shunt resistor from the output up past the switch, load resistor under it; shp and shn along
    # the top bars on metal2 and up to the shunt resistors
    shunt_y = top_y - 3.2
    load = SIZES["output_tank"]["rl"]
    nets = {"rail": rail, "vdd_rail": vdd_rail, "lines": lines, "reach": reach, "top": top + 3.0, "pins": pins}
    for side, sign in (("p", -1), ("n", 1)):
        nets["shunt" + side] = rppd(drawing, sign * spine, shunt_y, sizes["rsh"])
        nets["load" + side] = rppd(drawing, sign * spine, shunt_y - 1.2 - load[1] - 0.56, load)
        end = nets["shunt" + side].ends[1]
        x = end.right - 0.3 if sign < 0 else end.left + 0.3
        drawing.stack("metal1", "metal2", x - 0.3, end.center().y - 0.3, x + 0.3, end.center().y + 0.3)
        drawing.vwire("metal2", x, top_y - 0.3, end.center().y, 0.6)
        drawing.hwire("metal2", min(x, sign * 0.3), max(x, sign * 0.3), top_y, 0.6)
    return nets


def input_shunt(drawing, pair, stage, line, across_y):
    """switched shunt of each gate node: cmim above the cdc, rppd and a plain nmos beside it under the
    row's vss band, the gates on a bus of the mode switch (hgb)"""
    sizes = SIZES["mode_switch"]
    half = pair["half"]
    band = (2.3, 4.7)
    outline = cmim_outline(sizes["csi"])
    cell = sizes["msi"][1] * 0.51 + 0.3
    nets = {}
    for side, sign in (("p", -1), ("n", 1)):
        cdc = pair["cdc" + side]
        near = sign * (half + 27.0)
        low = cdc.top + 1.2
        cmim(drawing, min(near, near + sign * outline), low, sizes["csi"])

        # top plate to the cdc bottom plate, which is the gate node
        left, right = sorted((near - sign * 0.6, near - sign * 3.0))
        drawing.box("metal5", left, cdc.top - 1.0, right, 0.0)
        drawing.stack("metal5", "topmetal1", left, -2.4, right, 0.0)
        drawing.box("topmetal1", near + sign * 2.0, -2.4, near - sign * 3.0, 0.0)

        # switch with its source up to the band, a substrate tie under the band
        outer = sign * (half + 17.2)
        switch = mos(drawing, "nmos", min(outer, outer - sign * cell), -0.2, sizes["msi"], mirror=sign < 0,
                     up=False)
        middle = switch.active.center().x
        supply(drawing, middle - 1.2, band[0], middle + 1.2, band[1])
        tap(drawing, "ptap1", middle - 0.53, sum(band) / 2 - 0.53)
        nets["gate" + side] = switch.gate_pad.center()

        # rppd beside the switch, its lower end on the drain bar and its upper end on the bottom plate
        drain = switch.drain_bar
        resistor = rppd(drawing, sign * (half + 20.6), drain.center().y, sizes["rsi"])
        lower, upper = resistor.ends
        bridge = drawing.box("metal1", lower.right if sign < 0 else lower.left, drain.bottom,
                             drain.left if sign < 0 else drain.right, drain.top)
        x, y = upper.center().x, upper.center().y
        drawing.stack("metal1", "metal5", x - 0.8, y - 0.3, x + 0.8, y + 0.3)
        plate = drawing.box("metal5", near + sign * 1.0, y - 0.3, x - sign * 0.8, y + 0.3)
        nets["ic" + side] = (plate.center().x, plate.center().y)
        nets["iw" + side] = (bridge.center().x, bridge.center().y)

    # hgb: metal4 from the mode switch's bus to the axis, down it and across above the crossing lines,
    # metal3 down to the gates. the stack on the bus sits in a gap between the mode switch's metal3
    # drops at x = -3.5, and the bus is drawn out to it
    hgb_y = stage["lines"][line]
    stage["reach"][line].append(-3.5)
    drawing.stack("metal2", "metal4", -3.8, hgb_y - 0.3, -3.2, hgb_y + 0.3)
    drawing.hwire("metal4", -3.8, 0.15, hgb_y, 0.3)
    drawing.vwire("metal4", 0.0, across_y - 0.15, hgb_y + 0.15, 0.3)
    reach = nets["gaten"].x
    drawing.hwire("metal4", -reach - 0.15, reach + 0.15, across_y, 0.3)
    for side in "pn":
        gate = nets["gate" + side]
        drawing.stack("metal1", "metal3", gate.x - 0.3, gate.y - 0.3, gate.x + 0.3, gate.y + 0.3)
        drawing.vwire("metal3", gate.x, gate.y, across_y, 0.3)
        drawing.stack("metal3", "metal4", gate.x - 0.3, across_y - 0.3, gate.x + 0.3, across_y + 0.3)
    return nets


def pin_caps(drawing, pins, spine, low, wall):
    """a cmim on each pin in the corner above the vdd band on the pin's own side, en left and hg right:
    the top plate up a metal4 riser from the pin's bus, the bottom plate out to the vss wall on
    topmetal2; returns the top of the vss straps"""
    sizes = SIZES["mode_switch"]
    for name, sign in (("en", -1), ("hg", 1)):
        side = sizes["c" + name]
        outline = cmim_outline(side)
        middle = low + outline / 2
        inner = sign * (spine + 3.2)
        cap = cmim(drawing, min(inner, inner + sign * outline), low, side)

        # top plate
        x, y = pins[name]
        drawing.stack("metal3", "metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        drawing.vwire("metal4", x, y - 0.3, middle, 0.3)
        drawing.stack("metal4", "topmetal1", x - LINE / 2, middle - LINE / 2, x + LINE / 2, middle + LINE / 2)
        plate = cap.top_plate
        drawing.box("topmetal1", x, middle - LINE / 2, plate.left + 1 if sign > 0 else plate.right - 1,
                    middle + LINE / 2)

        # bottom plate
        edge = cap.bottom_plate.right if sign > 0 else cap.bottom_plate.left
        drawing.box("metal5", edge - sign * 1.0, middle - 1.2, edge + sign * 4.2, middle + 1.2)
        supply(drawing, edge + sign * 1.8, middle - 1.2, edge + sign * 4.2, middle + 1.2, low="metal5")
        drawing.box("topmetal2", edge + sign * 1.8, middle - 1.2, sign * wall, middle + 1.2)
    return middle + 1.2


def supply(drawing, x1, y1, x2, y2, low="metal1"):
    drawing.stack(low, "topmetal2", x1, y1, x2, y2)


def build(path):
    drawing = Drawing("lna_core")
    # metal3 tracks on the axis: vcas, vb and en from the bias row, rsw from the replicas, up to the
    # mode switch
    tracks = {"en": -1.2, "vcas": -0.4, "vb": 0.4, "rsw": 1.2}
    pair = input_pair(drawing, tracks)
    cascode = cascode_pair(drawing, pair)
    half, edge = pair["half"], cascode["edge"]

    # node x: the m1 drain trunks and the m3 source trunks, out to the coupling capacitors
    outer = {side: list(ends) for side, ends in pair["outer"].items()}
    for side, sign in (("p", -1), ("n", 1)):
        tabs = [tab for key, tab in cascode["cap_x"].items() if key[0] == side]
        ends = [tab[0] for tab in tabs] + [tab[1] for tab in tabs]
        outer[side][0] = sign * max(abs(x) for x in ends + [outer[side][0]])
        ends.append(sign * 0.6)
        drawing.hwire("metal4", min(ends), max(ends), cascode["x_y"], 1.2)
    trunks(drawing, "metal4", "metal5", pair["drain_y"], 1.2, 1.8, outer, "p")

    # iref trunk to the gate bias resistors
    vb_y = -32.0
    drawing.hwire("metal2", -half - 2.5, half + 2.5, vb_y, 0.6)
    for side in "pn":
        end = pair["rb" + side]
        x = end.center().x
        drawing.vwire("metal1", x, vb_y - 0.3, end.top, 0.46)
        drawing.cuts(0, x - 0.2, vb_y - 0.3, x + 0.2, vb_y + 0.3)

    # above the cascode: output trunks, vcas and vcasb to the gate resistors
    out_y = cascode["out_y"]
    spine = edge + 6.0
    drawing.hwire("metal4", -spine - 0.3, -0.6, out_y, 1.2)
    drawing.hwire("metal4", 0.6, spine + 0.3, out_y, 1.2)
    # the gate resistors hang from the taps vca and vcb, which the isolation segments join to vcas
    # and vcasb: the outer segments on the p side to the bias lines, on the n side to the taps
    vca_y = cascode["cap_top"] + 1.0
    tap_y = {"a": vca_y, "b": vca_y + 1.2}
    middle_y = {"a": vca_y + 2.4, "b": vca_y + 3.6}
    bias_y = {"a": vca_y + 4.8, "b": vca_y + 6.0}
    for key, pad in cascode["rc_top"].items():
        ty = tap_y[key[1]]
        x = pad.center().x
        drawing.box("metal1", x - 0.3, pad.bottom, x + 0.3, ty + 0.3)
        drawing.cuts(0, x - 0.3, ty - 0.3, x + 0.3, ty + 0.3)
    for key, pad in cascode["tap_top"].items():
        side, section, place = key[0], key[1], key[2:]
        ty = middle_y[section] if place == "inner" else bias_y[section] if side == "p" else tap_y[section]
        x = cascode["tap_x"][key]
        drawing.box("metal1", x - 0.3, pad.bottom, x + 0.3, ty + 0.3)
        drawing.cuts(0, x - 0.3, ty - 0.3, x + 0.3, ty + 0.3)
    riser = {"a": tracks["vcas"], "b": -7.5}
    for section in "ab":
        reach = max(abs(pad.center().x) for key, pad in cascode["rc_top"].items() if key[1] == section)
        outer = cascode["tap_x"]["n" + section + "outer"]
        drawing.hwire("metal2", -reach - 0.3, outer + 0.3, tap_y[section], 0.6)
        inner = cascode["tap_x"]["n" + section + "inner"]
        drawing.hwire("metal2", -inner - 0.3, inner + 0.3, middle_y[section], 0.6)
        drawing.hwire("metal2", -outer - 0.3, riser[section] + 0.3, bias_y[section], 0.6)
    vcas_y, vcasb_y = bias_y["a"], bias_y["b"]

    # output spines: load top, shunt bottom, tank capacitor
    tank_y = vcasb_y + 5.0
    stage = output_stage(drawing, spine, tank_y)
    across_y = cascode["line_y"][-1] + LINE / 2 + 0.6
    gate_shunt = input_shunt(drawing, pair, stage, "hgb", across_y)
    side_ct = SIZES["output_tank"]["ct"]
    supply_top = stage["top"]
    for side, sign in (("p", -1), ("n", 1)):
        x, oy = sign * spine, out_y
        load, shunt = stage["load" + side], stage["shunt" + side]
        drawing.cuts(2, x - 0.3, oy - 0.55, x + 0.3, oy + 0.55)
        drawing.vwire("metal3", x, oy - 0.6, shunt.ends[0].center().y + 0.3, 0.6)
        for pad in (load.ends[1], shunt.ends[0]):
            drawing.stack("metal1", "metal3", x - 0.3, pad.center().y - 0.3, x + 0.3, pad.center().y + 0.3)
        inner = sign * (spine + 7.0)
        cap = cmim(drawing, min(inner, inner + sign * cmim_outline(side_ct)), tank_y, side_ct)
        ly = shunt.ends[0].center().y - 0.9
        drawing.stack("metal3", "topmetal1", x - 0.9, ly - LINE / 2, x + 0.9, ly + LINE / 2)
        drawing.box("topmetal1", x, ly - LINE / 2, cap.top_plate.right - 1 if sign < 0 else cap.top_plate.left + 1,
                    ly + LINE / 2)
        stage["cap" + side] = cap.bottom_plate
        supply_top = max(supply_top, cap.bottom_plate.top + 4.0)

    # bias, its buses out to the tracks
    bias = bias_mirror(drawing, vb_y)
    lines, reach = bias["lines"], bias["reach"]
    cres_x = -28.0
    reach["vcas"] += [tracks["vcas"], cres_x]
    reach["en"].append(tracks["en"])
    for name in ("vcas", "en", "s", "c"):
        bus(drawing, lines[name], reach[name])
    mode_lines, mode_reach = stage["lines"], stage["reach"]
    for name, x in tracks.items():
        mode_reach[name].append(x)
    mode_reach["vcasb"].append(-7.5)
    for name, y in mode_lines.items():
        bus(drawing, y, mode_reach[name])
    starts = {"en": lines["en"], "vcas": lines["vcas"], "vb": vb_y, "rsw": pair["rsw_y"]}
    for name, x in tracks.items():
        drawing.vwire("metal3", x, starts[name] - 0.2, mode_lines[name] + 0.2, 0.4)
        drawing.via(1, x, starts[name])
        drawing.via(1, x, mode_lines[name])
    drawing.via(1, tracks["vcas"], vcas_y)
    drawing.vwire("metal3", -7.5, vcasb_y - 0.2, mode_lines["vcasb"] + 0.2, 0.3)
    for y in (vcasb_y, mode_lines["vcasb"]):
        drawing.via(1, -7.5, y)

    # cvb between the cx pair, cres under the bias row
    sizes = SIZES["bias_mirror"]
    outline = cmim_outline(sizes["cvb"])
    cvb = cmim(drawing, -outline / 2, -8.0 - outline, sizes["cvb"])
    drawing.stack("metal2", "topmetal1", 8.0, vb_y - 0.3, 8.0 + LINE, vb_y - 0.3 + LINE)
    drawing.box("topmetal1", 8.0, vb_y, 8.0 + LINE, cvb.top_plate.bottom + 1)
    ground_y = bias["ground_y"]
    outline = cmim_outline(sizes["cres"])
    cres_top = ground_y - 4.0
    if outline / 2 > -pair["cdcp"].right - 1.0:
        cres_top = min(cres_top, pair["cdcp"].bottom - 2.0)
    # the reservoir reaches under the vcas drop and under the axis, where the cvb strip carries vss down
    cres = cmim(drawing, min(-outline / 2, cres_x - 2.0), cres_top - outline, sizes["cres"])
    drawing.box("metal5", -1.0, cres_top - 1.0, 1.0, cvb.bottom_plate.bottom + 1)
    cres_y = ground_y - 2.8
    drawing.vwire("metal3", cres_x, cres_y, lines["vcas"] + 0.2, 0.3)
    drawing.via(1, cres_x, lines["vcas"])
    drawing.stack("metal3", "topmetal1", cres_x - 0.82, cres_y - LINE / 2, cres_x + 0.82, cres_y + LINE / 2)
    drawing.box("topmetal1", cres_x - 0.82, cres.top_plate.top - 1, cres_x + 0.82, cres_y)

    # vss on topmetal2: each row half out to a wall, the walls joined along the bottom
    wall = max(box.right for box in (pair["cdcp"], pair["cdcn"])) + 2.0
    top_band = supply_top + 7.2
    bands = []
    rail_y = stage["rail"].center().y
    base = cascode["base"]
    for sign in (-1, 1):
        drawing.box("metal1", sign * (half + 0.2), 2.3, sign * (half - 0.1), 4.7)
        drawing.box("metal1", sign * (edge + 0.2), base + 2.0, sign * (edge - 0.1), base + 4.4)
        bands += [(sign * (half + 0.2), sign * (half + 2.6), 2.3, 4.7),
                  (sign * (edge + 0.2), sign * (edge + 2.6), base + 2.0, base + 4.4),
                  (sign * 10.8, sign * 13.2, rail_y - 2.0, rail_y + 0.4)]
    for near, far, low, high in bands:
        supply(drawing, min(near, far), low, max(near, far), high)
        drawing.box("topmetal2", far, low, wall if far > 0 else -wall, high)
    drawing.box("metal1", -21.4, ground_y - 1.2, -19.0, bias["rail"].top)
    supply(drawing, -21.4, ground_y - 1.2, -19.0, ground_y + 1.2)
    supply(drawing, -1.0, ground_y - 1.2, 1.0, ground_y + 1.2, low="metal5")
    drawing.box("topmetal2", -wall - 4.0, ground_y - 1.2, wall + 4.0, ground_y + 1.2)

    # pin capacitors above the vdd band, the walls up to their straps
    strap_top = pin_caps(drawing, stage["pins"], spine, top_band + 2.4, wall)
    for sign in (-1, 1):
        drawing.box("topmetal2", sign * wall, ground_y - 1.2, sign * (wall + 4.0), max(supply_top + 1.2, strap_top))

    # vdd on topmetal2: a band over the top, down the axis to the vcas branch resistor
    vy = stage["vdd_rail"].center().y
    supply(drawing, -1.1, vy - 1.1, 1.1, vy + 1.1)
    rv = bias["rv"].center()
    drawing.box("topmetal2", -1.1, rv.y - 1.2, 1.1, top_band + 1.2)
    supply(drawing, rv.x - 1.2, rv.y - 1.2, rv.x + 1.2, rv.y + 1.2)
    drawing.box("topmetal2", -1.1, rv.y - 1.2, rv.x + 1.2, rv.y + 1.2)
    for side, sign in (("p", -1), ("n", 1)):
        bottom = stage["cap" + side]
        drawing.box("metal5", bottom.left + 2, bottom.top - 1, bottom.left + 4.4, top_band + 1.2)
        supply(drawing, bottom.left + 2, top_band - 1.2, bottom.left + 4.4, top_band + 1.2, low="metal5")
        pad = stage["load" + side].ends[0]
        x, py = sign * (spine + 3.5), pad.center().y
        drawing.box("metal1", min(x, pad.center().x), pad.bottom, max(x, pad.center().x), pad.top)
        supply(drawing, x - 1.2, py - 1.2, x + 1.2, py + 1.2)
        drawing.box("topmetal2", x - 1.2, py - 1.2, x + 1.2, top_band + 1.2)
    drawing.box("topmetal2", stage["capp"].left, top_band - 1.2, stage["capn"].right, top_band + 1.2)

    # ports, then node x, the cascode gates and the input shunt
    for side in "pn":
        gate = pair["g" + side]
        drawing.label("topmetal1", "g" + side, gate.x, gate.y)
        drawing.label("metal4", "s" + side, *pair["s" + side])
        drawing.label("metal4", "out" + side, (0.6 + spine) / 2 * (1 if side == "n" else -1), out_y)
    for name in ("hg", "en"):
        drawing.label("metal2", name, sum(mode_reach[name]) / len(mode_reach[name]), mode_lines[name])
    drawing.label("metal2", "iref", -half, vb_y)
    drawing.label("topmetal2", "vdd", 0.0, top_band)
    drawing.label("topmetal2", "vss", 0.0, ground_y)
    for side, sign in (("p", -1), ("n", 1)):
        drawing.label("metal4", "x" + side, sign * half / 2, pair["drain_y"][0])
        for section in "ab":
            drawing.label("metal1", "xcascode_g" + section + side, sign * (edge - 1.0), cascode["gate_y"][section])
        drawing.label("metal5", "xmode_ic" + side, *gate_shunt["ic" + side])
        drawing.label("metal1", "xmode_iw" + side, *gate_shunt["iw" + side])
    drawing.write(path)
    netlist = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "circuit", "lna_core.spice")
    write_lef(drawing.layout, drawing.top, subckt_ports(netlist, "lna_core"), os.path.splitext(path)[0] + ".lef")


# abstract

# lef names and routing pitches in um, from the kit's sg13g2_tech.lef
LEF_METALS = {"metal1": ("Metal1", 0.42), "metal2": ("Metal2", 0.48), "metal3": ("Metal3", 0.42),
              "metal4": ("Metal4", 0.48), "metal5": ("Metal5", 0.42), "topmetal1": ("TopMetal1", 3.28),
              "topmetal2": ("TopMetal2", 4.0)}

# every other port is a signal input
PIN_KINDS = {"sp": ("INOUT", "SIGNAL"), "sn": ("INOUT", "SIGNAL"), "outp": ("OUTPUT", "SIGNAL"),
             "outn": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


def write_lef(layout, cell, ports, path):
    """the flat cell as a block: each port's labelled metal is its pin, all other metal an obstruction"""
    def number(value):
        return f"{value * layout.dbu:.10g}"

    def shapes(region):
        for part in region.decompose_convex_to_region(db.Polygon.PO_any).each():
            if part.is_box():
                box = part.bbox()
                yield f"RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;"
            else:
                points = " ".join(f"{number(point.x)} {number(point.y)}" for point in part.each_point_hull())
                yield f"POLYGON {points} ;"

    # pins: the merged metal under each port label
    metal = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in METALS}
    pins = {port: {} for port in ports}
    for name in METALS:
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(LAYERS[name][0], 25))).each():
            port = text.string.strip().lower()
            if port not in pins:
                continue
            under = metal[name].interacting(db.Texts(text))
            if under.is_empty():
                raise ValueError(f"the label {port} at ({number(text.x)}, {number(text.y)}) is on no {name}")
            pins[port][name] = pins[port].get(name, db.Region()) | under
    missing = [port for port, found in pins.items() if not found]
    if missing:
        raise ValueError(f"{cell.name} has no label on metal for port {', '.join(missing)}")

    # obstructions: a metal with no pin is covered whole, as nothing needs to enter it. on a pin's metal,
    # gaps narrower than a pitch are closed and half a pitch, at least a spacing, is kept clear around the pins
    box = cell.bbox()
    obstructions = {}
    for name in METALS:
        half = round(LEF_METALS[name][1] / layout.dbu / 2)
        taken = sum((found[name] for found in pins.values() if name in found), db.Region())
        if taken.is_empty():
            obstructions[name] = db.Region() if metal[name].is_empty() else db.Region(box)
        else:
            obstructions[name] = (metal[name] - taken).sized(half).sized(-half) - taken.sized(half)

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell.name}", "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} ;", f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;", "  SYMMETRY X Y ;"]
    for port in ports:
        direction, use = PIN_KINDS.get(port, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in pins[port].items():
            lines += [f"      LAYER {LEF_METALS[name][0]} ;", *(f"        {shape}" for shape in shapes(region))]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name, region in obstructions.items():
        if not region.is_empty():
            lines += [f"    LAYER {LEF_METALS[name][0]} ;", *(f"      {shape}" for shape in shapes(region))]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    with open(path, "w") as lef:
        lef.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")
