import argparse
import math
import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INNER_METALS = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

# labels count on the text and pin datatypes of every metal
LABEL_METALS = [8, 10, 30, 50, 67, 126, 134]
LABEL_DATATYPES = [25, 2]

# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f), 5.25 (TM2.bR) and 7.2 (LU.b)
LU_B_REACH = 20.0
CIRCLE_POINTS = 128

# (space, wider than, parallel run above) in um
M1_RULES = [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]
MN_RULES = [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
TM2_RULES = [(5.0, 5.0, 50.0)]


class RuleError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), give --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def reach_polygon(radius, dbu):
    # the polygon lies inside the circle, so a diagonal reach reads short by
    # at most radius * (1 - cos(pi / CIRCLE_POINTS)), about 6 nm at 20 um
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def lu_b_violations(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)

    # pwell as the kit's deck derives it
    extent = db.Region(cell.bbox())
    pwell = extent - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)

    # n+ active in pwell
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell

    # p+ active counts as a tie only where a contact joins it to Metal1,
    # which the kit's deck does not ask
    contacts = region(layout, cell, CONT) & region(layout, cell, METAL1)
    ties = ((activ & psd) & pwell).interacting(contacts)

    # an n+ area fails if any part of it is out of reach. The kit's deck
    # passes an area that only touches the reach of a tie.
    beyond = n_active - ties.minkowski_sum(reach_polygon(LU_B_REACH, dbu))
    return n_active.interacting(beyond).count()


def wide_space_violations(layout, metal, rules, excluded=None):
    dbu = layout.dbu
    candidates = metal if excluded is None else metal - excluded
    marks = db.Region()
    for space, width, run in rules:
        half = round(width / 2 / dbu)

        # a part wider than the limit survives the opening
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # the run starts one grid step above the limit, as "more than" reads.
        # Shielding is off because the wide copy's edges lie on the metal's own
        # edges and would hide a space between two wide lines.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None,
            round(run / dbu) + 1, None, False)
        marks += pairs.polygons()

    # a pair of wide lines is found from both sides, so merge the marks
    marks.merge()
    return marks.count()


def subckt_ports(path, cell_name):
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except (OSError, UnicodeError) as error:
        raise RuleError(f"cannot read netlist {path}: {error}")

    # cards with comments dropped and continuation lines joined
    cards = []
    for line in text.splitlines():
        line = re.sub(r"\s(;|\$(?=\s|$)).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    # ngspice folds case and keeps the first definition of a subcircuit
    for card in cards:
        words = re.sub(r"\s*=\s*", "=", card).split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell_name.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word.lower())
        if not ports:
            raise RuleError(f"the .subckt {cell_name} in {path} has no ports")
        return list(dict.fromkeys(ports))
    raise RuleError(f"{path} has no .subckt {cell_name}")


def labels(layout, cell):
    # only the cell's own labels name its ports, so subcells are not searched
    found = set()
    for number in LABEL_METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.add(shape.text_string.strip().lower())
    return found


def measure(path, cell_name, netlist):
    layout, cell = load(path, cell_name)
    ports = subckt_ports(netlist, cell.name)
    layers = [ACTIV, METAL1, *INNER_METALS, TOPMETAL2]
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        raise RuleError(f"cell {cell.name} in {path} holds no Activ, Metal1 to Metal5 or TopMetal2")

    figures = {"lu_b_violations": lu_b_violations(layout, cell)}

    metal1 = region(layout, cell, METAL1)
    figures["m1_wide_space_violations"] = wide_space_violations(layout, metal1, M1_RULES)

    figures["mx_wide_space_violations"] = sum(
        wide_space_violations(layout, region(layout, cell, layer), MN_RULES) for layer in INNER_METALS)

    # TM2.bR leaves inductor regions out of the wide lines
    topmetal2 = region(layout, cell, TOPMETAL2)
    inductor = region(layout, cell, IND)
    figures["topmetal2_wide_space_violations"] = wide_space_violations(
        layout, topmetal2, TM2_RULES, excluded=inductor)

    labelled = labels(layout, cell)
    missing = [port for port in ports if port not in labelled]
    if missing:
        print(f"rules: no label in {cell.name} for port {', '.join(missing)}", file=sys.stderr)
    figures["unlabelled_ports"] = len(missing)
    return figures


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise RuleError(message)


def main():
    parser = Parser(description="LU.b and wide-line spacing violations of an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST") or None)
    try:
        arguments = parser.parse_args()
        if arguments.netlist is None:
            raise RuleError("no netlist, give --netlist or set SIGNOFF_NETLIST")
        figures = measure(arguments.gds, arguments.cell, arguments.netlist)
    except Exception as error:
        reason = str(error) if isinstance(error, RuleError) else f"{type(error).__name__}: {error}"
        print(f"rules: {' '.join(reason.split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
