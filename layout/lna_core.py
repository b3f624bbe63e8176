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

# device sizes per block, in um, kept equal to the schematic:
# transistors (w, ng) or (w, ng, l), resistors (w, l) or (w, l, bends), capacitors the side of a square cmim
SIZES = {
    "input_pair": {"m1": (16, 8), "m1_count": 9, "cdc": 50, "cx": 18, "rb": (0.5, 19)},
    "cascode_pair": {"m3a": [(24, 12)], "m3b": [(24, 12)], "plain": "b", "cc": 18, "rc": (0.5, 19)},
    "bias_mirror": {"m3r": (2, 1), "m1r": (4, 2), "m1s": (4.8, 2), "mc3": (0.5, 1), "mc1": (1, 1, 4),
                    "msp": (32, 16), "msr": (4, 2), "mss": (4.8, 2), "rsd": (0.5, 25, 7), "csd": 30, "rv": (1, 3),
                    "cvb": 20, "cres": 30},
    "output_tank": {"rl": (4, 3), "ct": 16},
    "mode_switch": {"invp": (1, 1), "invn": (0.5, 1), "mrs": (4, 2), "mbs": (2, 1), "mbd": (1, 1),
                    "rsh": (4, 28), "msh": (40, 10), "csi": 30, "rsi": (2, 1.6), "msi": (10, 5)},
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
    device.drain_bar = drawing.box("metal1", drains[0].left, low, drains[-1].right, high)
    far = active.bottom if up else active.top
    low, high = sorted((far - sign * 0.5, far - sign * 0.8))
    for stripe in sources:
        drawing.box("metal1", stripe.left, min(stripe.bottom, low), stripe.right, max(stripe.top, high))
    device.source_bar = drawing.box("metal1", sources[0].left, low, sources[-1].right, high)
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


# blocks

def input_pair(drawing):
    """m1 interdigitated in one row with a dummy at each end, gates and sources below, node x above;
    cx under the row, cdc and rb outside it"""
    sizes = SIZES["input_pair"]
    count = sizes["m1_count"] + 1
    edges = half_row([sizes["m1"]] * count)
    half = -edges[-1][0]
    row = []
    # from the left: a dummy, then p and n alternating, mirrored about the axis
    for index in range(2 * count):
        mirrored = index >= count
        left, cell = edges[index - count] if mirrored else edges[count - 1 - index]
        dummy = index in (0, 2 * count - 1)
        device = rf_nmos(drawing, -left - cell if mirrored else left, 0, *sizes["m1"], mirror=mirrored,
                         bars=not dummy)
        device.side = None if dummy else "pn"[index % 2 == 0]
        if dummy:
            # gate, source and drain on the guard ring
            stripes, ring, guard = device.stripes, device.gate_ring, device.guard
            drawing.box("metal2", stripes[0].left, device.gate_pad.bottom, stripes[0].right, stripes[-1].top)
            drawing.box("metal1", guard.left + 0.2, ring.center().y - 0.5, ring.left + 0.2, ring.center().y + 0.5)
        row.append(device)
    top = row[0].bbox().top
    gate_y = {"p": -1.4, "n": -2.6}
    source_y = {"p": -4.2, "n": -5.8}
    drain_y = {"p": top + 1.4, "n": top + 3.0}
    for device in row:
        if device.side:
            run_bars(drawing, device, source_y[device.side], drain_y[device.side], gate_y[device.side])
    nets = {"half": half, "top": top, "drain_y": drain_y, "row": row}

    low = -8.0 - cmim_outline(sizes["cx"])
    for side, sign in (("p", -1), ("n", 1)):
        devices = [device for device in row if device.side == side]
        left = min(device.bbox().left for device in devices)
        right = max(device.bbox().right for device in devices)
        gy, sy = gate_y[side], source_y[side]

        # gate node: a stack beside the row
        stack_x = sign * (half + 5)
        drawing.stack("metal1", "topmetal1", stack_x - 0.9, gy - 0.9, stack_x + 0.9, gy + 0.9)
        drawing.hwire("metal1", min(left, stack_x), max(right, stack_x), gy, 0.6)

        # cx under the row, its bottom plate on the source trunk
        inner = sign * 13
        cx = cmim(drawing, min(inner, inner + sign * cmim_outline(sizes["cx"])), low, sizes["cx"])
        plate = cx.top_plate
        strip = plate.left if sign < 0 else plate.right - 2.0
        drawing.box("topmetal1", strip, plate.top - 1, strip + 2.0, gy + 0.9)
        drawing.box("topmetal1", stack_x, gy - 0.9, strip + (2.0 if sign < 0 else 0), gy + 0.9)
        bottom = cx.bottom_plate
        tab = drawing.box("metal5", bottom.left + 3, bottom.top - 1, bottom.right - 3, sy + 0.6)
        drawing.hwire("metal4", min(left, tab.left), max(right, tab.right), sy, 1.2)
        drawing.cuts(3, tab.left + 0.05, sy - 0.55, tab.right - 0.05, sy + 0.55)
        nets["s" + side] = (tab.center().x, sy)
        nets["x" + side] = (left, right)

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
    return nets


def cascode_pair(drawing, pair):
    """m3 row above node x, coupling capacitors beside it, the crossings on the node x side"""
    sizes = SIZES["cascode_pair"]
    # node x: the m3 sources land on their own pair of trunks above those of the m1 drains, so that
    # no m1 bar meets an m3 bar; the cc bottom plates join each pair
    low_y = pair["drain_y"]
    x_y = {"n": low_y["n"] + 1.6, "p": low_y["n"] + 3.2}
    # crossings from the bottom: b from p, b from n, a from p, a from n
    line_y = [x_y["p"] + 1.8 + LINE / 2 + index * 2 * LINE for index in range(4)]
    crossing = {"pb": 0, "nb": 1, "pa": 2, "na": 3}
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
    out_y = {"p": top + 1.4, "n": top + 3.0}
    for device in devices:
        wire = plain_bars if device.plain else run_bars
        wire(drawing, device, x_y[device.side], out_y[device.side], gate_y[device.section])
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
    for name, sign in (("p", -1), ("n", 1)):
        for section, offset in (("a", 0), ("b", outline + 2.0)):
            inner = sign * (edge + 10.0 + offset)
            cap = cmim(drawing, min(inner, inner + sign * outline), base - 0.6, sizes["cc"])
            bottom, plate = cap.bottom_plate, cap.top_plate
            middle = plate.center().x
            low = low_y[name] - 0.6
            if sign < 0:
                tab = drawing.box("metal5", bottom.left + 1, low, middle - 1, bottom.bottom + 1)
                strip = (middle + 1, plate.right - 0.5)
            else:
                tab = drawing.box("metal5", middle + 1, low, bottom.right - 1, bottom.bottom + 1)
                strip = (plate.left + 0.5, middle - 1)
            for xy in (low_y[name], x_y[name]):
                drawing.cuts(3, tab.left + 0.05, xy - 0.55, tab.right - 0.05, xy + 0.55)
            nets["cap_x"][name + section] = (tab.left, tab.right)
            ly = line_y[crossing[name + section]]
            target = -sign * stack_x[section]
            drawing.box("topmetal1", strip[0], ly - LINE / 2, strip[1], plate.bottom + 1)
            drawing.box("topmetal1", min(strip[0], target - 0.9), ly - LINE / 2, max(strip[1], target + 0.9),
                        ly + LINE / 2)
            drawing.stack("metal2", "topmetal1", target - 0.9, ly - LINE / 2, target + 0.9, ly + LINE / 2)
            gy = gate_y[section]
            drawing.box("metal2", target - 0.3, ly, target + 0.3, gy + 0.3)
            drawing.cuts(0, target - 0.3, gy - 0.3, target + 0.3, gy + 0.3)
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
    """one row of plain transistors below the iref trunk, its buses in between; m1r and m1s on
    either side of the axis, the start-up pmos at the right end and its gate delay under the vss band"""
    sizes = SIZES["bias_mirror"]
    lines = {name: vb_y - 0.9 * index for index, name in enumerate(["vb", "vcas", "r", "rsw", "s", "c"])}
    lines["sg"] = vb_y + 0.9
    reach = {name: [] for name in lines}
    row_y = lines["c"] - 6.5
    active_y = row_y + 1.5

    # gates and drains up to the buses, sources down to the vss rail or sideways and up
    mc1 = mos(drawing, "nmos", -17.0, active_y, sizes["mc1"])
    mc3 = mos(drawing, "nmos", -10.0, active_y, sizes["mc3"])
    m3r = mos(drawing, "nmos", -6.0, active_y, sizes["m3r"])
    m1r = mos(drawing, "nmos", -2.6, active_y, sizes["m1r"])
    m1s = mos(drawing, "nmos", 1.28, active_y, sizes["m1s"], mirror=True)
    msr = mos(drawing, "nmos", 5.5, active_y, sizes["msr"])
    mss = mos(drawing, "nmos", 8.5, active_y, sizes["mss"])
    msp = mos(drawing, "pmos", 19.0, active_y, sizes["msp"])
    for pad, name in ((mc1.drain_bar, "c"), (mc1.gate_pad, "vcas"), (mc3.drain_bar, "vcas"), (mc3.gate_pad, "vcas"),
                      (m3r.drain_bar, "vb"), (m3r.gate_pad, "vcas"), (m1r.drain_bar, "r"), (m1r.gate_pad, "vb"),
                      (m1s.drain_bar, "r"), (m1s.gate_pad, "vb"), (msr.drain_bar, "s"), (msr.gate_pad, "s"),
                      (mss.drain_bar, "s"), (mss.gate_pad, "s"), (msp.gate_pad, "sg")):
        reach[name].append(drop(drawing, pad, lines[name]))
    # the wide pmos has a source stripe under the middle of its drain bar, so it drops from its first drain
    reach["s"].append(drop(drawing, msp.drain_bar, lines["s"], msp.drain_bar.left + 0.08))
    for device, x, name in ((msp, msp.active.right + 0.75, "vb"), (mc3, mc3.active.right + 0.75, "c"),
                            (m3r, m3r.active.right + 0.75, "r"), (m1s, 0.5, "rsw")):
        reach[name].append(jog(drawing, device.source_bar, x, lines[name]))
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
    rail = drawing.box("metal1", -21.4, rail_y - 0.4, 14.0, rail_y + 0.4)
    for device in (mc1, m1r, msr, mss):
        drawing.box("metal1", device.source_bar.left, rail_y, device.source_bar.right, device.source_bar.top)
    for x in (-20.7, 10.8):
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
    """mode switch around the axis: an nmos row, its buses, a pmos row; shunt and load resistors on
    the output spines"""
    sizes = SIZES["mode_switch"]
    rail = drawing.box("metal1", -10.8, y, 10.8, y + 0.8)
    active_y = y + 1.3
    invn = mos(drawing, "nmos", -9.0, active_y, sizes["invn"])
    mbd = mos(drawing, "nmos", -5.5, active_y, sizes["mbd"])
    mrs = mos(drawing, "nmos", 3.0, active_y, sizes["mrs"])
    ptap = tap(drawing, "ptap1", 7.0, active_y)
    drawing.box("metal1", ptap.pad.left, y + 0.4, ptap.pad.right, ptap.pad.bottom + 0.1)

    names = ["hgb", "hg", "vcasb", "rsw", "vcas"]
    lines = {name: active_y + 4.0 + 0.9 * index for index, name in enumerate(names)}
    reach = {name: [] for name in lines}
    pmos_y = lines["vcas"] + 1.9
    msh = mos(drawing, "pmos", -11.0, pmos_y, sizes["msh"], up=False)
    mbs = mos(drawing, "pmos", -3.0, pmos_y, sizes["mbs"], mirror=True, up=False)
    invp = mos(drawing, "pmos", 6.0, pmos_y, sizes["invp"], up=False)
    for device, drain, gate in ((invn, "hgb", "hg"), (mbd, "vcasb", "hgb"), (mrs, "rsw", "hgb"),
                                (invp, "hgb", "hg"), (mbs, "vcasb", "hgb")):
        reach[drain].append(drop(drawing, device.drain_bar, lines[drain]))
        reach[gate].append(drop(drawing, device.gate_pad, lines[gate]))
    reach["hg"].append(drop(drawing, msh.gate_pad, lines["hg"]))
    reach["vcas"].append(jog(drawing, mbs.source_bar, mbs.active.left - 0.9, lines["vcas"]))

    # vdd rail and well
    top = pmos_y + sizes["msh"][0] / sizes["msh"][1]
    vdd_rail = drawing.box("metal1", -12.0, top + 1.7, 10.8, top + 2.5)
    drawing.box("metal1", invp.source_bar.left, invp.source_bar.bottom, invp.source_bar.right, top + 1.9)
    ntap = tap(drawing, "ntap1", 8.0, top - 1.5)
    drawing.box("metal1", ntap.pad.left, ntap.pad.bottom, ntap.pad.right, top + 1.9)
    well = [device.active for device in (msh, mbs, invp)] + [ntap.bbox()]
    drawing.box("nwell", min(box.left for box in well) - 0.6, pmos_y - 0.6,
                max(box.right for box in well) + 1.1, ntap.bbox().top + 1.1)

    # shunt resistor from the output up past the switch, load resistor under it
    shp_y = msh.source_bar.center().y
    shunt_y = shp_y - 3.2
    load = SIZES["output_tank"]["rl"]
    nets = {"rail": rail, "vdd_rail": vdd_rail, "lines": lines, "reach": reach, "top": top + 2.5}
    for side, sign in (("p", -1), ("n", 1)):
        nets["shunt" + side] = rppd(drawing, sign * spine, shunt_y, sizes["rsh"])
        nets["load" + side] = rppd(drawing, sign * spine, shunt_y - 1.2 - load[1] - 0.56, load)
    # shp on metal2 down to the switch's source bar, shn on metal4 up from its drain bar
    end = nets["shuntp"].ends[1]
    x = end.right - 0.3
    drawing.stack("metal1", "metal2", x - 0.3, end.center().y - 0.3, x + 0.3, end.center().y + 0.3)
    drawing.vwire("metal2", x, shp_y - 0.3, end.center().y, 0.6)
    source = msh.source_bar
    drawing.hwire("metal2", x - 0.3, source.left + 0.6, shp_y, 0.6)
    drawing.stack("metal1", "metal2", source.left, shp_y - 0.3, source.left + 0.6, shp_y + 0.3)
    drain = msh.drain_bar.center()
    end = nets["shuntn"].ends[1]
    x = end.left + 0.3
    drawing.stack("metal1", "metal4", drain.x - 0.3, drain.y - 0.3, drain.x + 0.3, drain.y + 0.3)
    drawing.hwire("metal4", drain.x - 0.3, x + 0.3, drain.y, 0.6)
    drawing.vwire("metal4", x, drain.y - 0.3, end.center().y, 0.6)
    drawing.stack("metal1", "metal4", x - 0.3, end.center().y - 0.3, x + 0.3, end.center().y + 0.3)
    return nets


def input_shunt(drawing, pair, hgb_y, across_y):
    """switched shunt of each gate node: cmim above the cdc, rppd and a plain nmos beside it under the
    row's vss band, hgb from the mode switch"""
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

    # hgb: metal5 down the axis, metal4 across between two crossing lines, metal3 down to the gates.
    # it stays off the row top, where the node x trunks of the two sides lie at different heights.
    # the stack on the bus sits in the gap between the mode switch's metal3 drops at x = -3
    drawing.stack("metal2", "metal5", -3.3, hgb_y - 0.3, -2.7, hgb_y + 0.3)
    drawing.hwire("metal5", -3.3, 0.15, hgb_y, 0.3)
    drawing.vwire("metal5", 0.0, across_y - 0.3, hgb_y + 0.15, 0.3)
    drawing.stack("metal4", "metal5", -0.3, across_y - 0.3, 0.3, across_y + 0.3)
    reach = nets["gaten"].x
    drawing.hwire("metal4", -reach, reach, across_y, 0.3)
    for side in "pn":
        gate = nets["gate" + side]
        drawing.stack("metal1", "metal3", gate.x - 0.3, gate.y - 0.3, gate.x + 0.3, gate.y + 0.3)
        drawing.vwire("metal3", gate.x, gate.y, across_y, 0.3)
        drawing.stack("metal3", "metal4", gate.x - 0.3, across_y - 0.3, gate.x + 0.3, across_y + 0.3)
    return nets


def supply(drawing, x1, y1, x2, y2, low="metal1"):
    drawing.stack(low, "topmetal2", x1, y1, x2, y2)


def build(path):
    drawing = Drawing("lna_core")
    pair = input_pair(drawing)
    cascode = cascode_pair(drawing, pair)
    half, edge = pair["half"], cascode["edge"]

    # node x trunks, out to the coupling capacitors
    for side, sign in (("p", -1), ("n", 1)):
        left, right = pair["x" + side]
        tabs = [tab for key, tab in cascode["cap_x"].items() if key[0] == side]
        drawing.hwire("metal4", min([left] + [tab[0] for tab in tabs]), max([right] + [tab[1] for tab in tabs]),
                      pair["drain_y"][side], 1.2)
        ends = [tab[0] for tab in tabs] + [tab[1] for tab in tabs] + [sign * 0.6]
        drawing.hwire("metal4", min(ends), max(ends), cascode["x_y"][side], 1.2)

    # iref trunk to the gate bias resistors
    vb_y = -30.0
    drawing.hwire("metal2", -half - 2.5, half + 2.5, vb_y, 0.6)
    for side in "pn":
        end = pair["rb" + side]
        x = end.center().x
        drawing.vwire("metal1", x, vb_y - 0.3, end.top, 0.46)
        drawing.cuts(0, x - 0.2, vb_y - 0.3, x + 0.2, vb_y + 0.3)

    # above the cascode: output trunks, vcas and vcasb to the gate resistors
    out_y = cascode["out_y"]
    spine = edge + 6.0
    drawing.hwire("metal4", -spine - 0.3, -0.6, out_y["p"], 1.2)
    drawing.hwire("metal4", 0.6, spine + 0.3, out_y["n"], 1.2)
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
    riser = {"a": -0.5, "b": -7.5}
    for section in "ab":
        reach = max(abs(pad.center().x) for key, pad in cascode["rc_top"].items() if key[1] == section)
        outer = cascode["tap_x"]["n" + section + "outer"]
        drawing.hwire("metal2", -reach - 0.3, outer + 0.3, tap_y[section], 0.6)
        inner = cascode["tap_x"]["n" + section + "inner"]
        drawing.hwire("metal2", -inner - 0.3, inner + 0.3, middle_y[section], 0.6)
        drawing.hwire("metal2", -outer - 0.3, riser[section] + 0.3, bias_y[section], 0.6)
    vcas_y, vcasb_y = bias_y["a"], bias_y["b"]

    # output spines: load top, shunt bottom, tank capacitor
    tank_y = vcasb_y + 2.6
    stage = output_stage(drawing, spine, tank_y)
    line_y = cascode["line_y"]
    gate_shunt = input_shunt(drawing, pair, stage["lines"]["hgb"], (line_y[0] + line_y[1]) / 2)
    side_ct = SIZES["output_tank"]["ct"]
    supply_top = stage["top"]
    for side, sign in (("p", -1), ("n", 1)):
        x, oy = sign * spine, out_y[side]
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

    # bias, with vcas and rsw up the axis to the mode switch
    bias = bias_mirror(drawing, vb_y)
    lines, reach = bias["lines"], bias["reach"]
    cres_x = -28.0
    reach["vcas"] += [-0.5, cres_x]
    reach["rsw"].append(0.5)
    for name in ("vcas", "r", "rsw", "s", "c"):
        bus(drawing, lines[name], reach[name])
    mode_lines, mode_reach = stage["lines"], stage["reach"]
    mode_reach["vcas"].append(-0.5)
    mode_reach["rsw"].append(0.5)
    mode_reach["vcasb"].append(-7.5)
    for name, y in mode_lines.items():
        bus(drawing, y, mode_reach[name])
    drawing.vwire("metal3", -0.5, lines["vcas"] - 0.2, mode_lines["vcas"] + 0.2, 0.4)
    drawing.vwire("metal3", 0.5, lines["rsw"] - 0.2, mode_lines["rsw"] + 0.2, 0.4)
    drawing.vwire("metal3", -7.5, vcasb_y - 0.2, mode_lines["vcasb"] + 0.2, 0.3)
    for x, y in ((-0.5, lines["vcas"]), (-0.5, vcas_y), (-0.5, mode_lines["vcas"]), (0.5, lines["rsw"]),
                 (0.5, mode_lines["rsw"]), (-7.5, vcasb_y), (-7.5, mode_lines["vcasb"])):
        drawing.via(1, x, y)

    # cvb between the cx pair, cres under the bias row
    sizes = SIZES["bias_mirror"]
    outline = cmim_outline(sizes["cvb"])
    cvb = cmim(drawing, -outline / 2, -6.0 - outline, sizes["cvb"])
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
                  (sign * 10.8, sign * 13.2, rail_y - 1.2, rail_y + 1.2)]
    for near, far, low, high in bands:
        supply(drawing, min(near, far), low, max(near, far), high)
        drawing.box("topmetal2", far, low, wall if far > 0 else -wall, high)
    drawing.box("metal1", -21.4, ground_y - 1.2, -19.0, bias["rail"].top)
    supply(drawing, -21.4, ground_y - 1.2, -19.0, ground_y + 1.2)
    supply(drawing, -1.0, ground_y - 1.2, 1.0, ground_y + 1.2, low="metal5")
    drawing.box("topmetal2", -wall - 4.0, ground_y - 1.2, wall + 4.0, ground_y + 1.2)
    for sign in (-1, 1):
        drawing.box("topmetal2", sign * wall, ground_y - 1.2, sign * (wall + 4.0), supply_top + 1.2)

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
        drawing.label("metal4", "out" + side, (0.6 + spine) / 2 * (1 if side == "n" else -1), out_y[side])
    drawing.label("metal2", "hg", sum(mode_reach["hg"]) / len(mode_reach["hg"]), mode_lines["hg"])
    drawing.label("metal2", "iref", -half, vb_y)
    drawing.label("topmetal2", "vdd", 0.0, top_band)
    drawing.label("topmetal2", "vss", 0.0, ground_y)
    for side, sign in (("p", -1), ("n", 1)):
        drawing.label("metal4", "x" + side, sign * half / 2, pair["drain_y"][side])
        for section in "ab":
            drawing.label("metal1", "xcascode_g" + section + side, sign * (edge - 1.0), cascode["gate_y"][section])
        drawing.label("metal5", "xmode_ic" + side, *gate_shunt["ic" + side])
        drawing.label("metal1", "xmode_iw" + side, *gate_shunt["iw" + side])
    drawing.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")
