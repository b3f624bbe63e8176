import re
from dataclasses import dataclass

from measure.common import MeasureError
from measure.crosscouple import Netlist


# the nets of one side that carry the signal, found by name so that the schematic's
# hierarchical nets (xcascode.gap) and the extracted netlist's flat ones (xcascode_gap) both serve
ROLES = [
    ("gp", re.compile(r"^g([pn])$")),
    ("g", re.compile(r"(^|[._])g1([pn])$")),
    ("s", re.compile(r"^s([pn])$")),
    ("x", re.compile(r"(^|[._])x([pn])$")),
    ("ga", re.compile(r"(^|[._])ga([pn])$")),
    ("gb", re.compile(r"(^|[._])gb([pn])$")),
    ("out", re.compile(r"^out([pn])$")),
    ("sh", re.compile(r"(^|[._])sh([pn])$")),
]
NODES = [role for role, _ in ROLES]
MOS = re.compile(r"(^|_)([np])mos$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[4], 1.0)


def role(net):
    """(node, side) of a signal net, side 'p' or 'n', or None for a net at ac ground."""
    for node, pattern in ROLES:
        match = pattern.search(net)
        if match:
            return node, match.groups()[-1]
    return None


@dataclass
class Element:
    name: str
    kind: str
    model: str
    nets: list
    parameters: dict


def flatten(text):
    """Every device of lna_core with its nets named from the top of the cell."""
    elements = []
    for _, path, statement, nets in Netlist(text).devices():
        name = ".".join((*path, statement.name))
        parameters = dict(word.split("=", 1) for word in statement.parameters)
        if statement.name[0] == "c":
            elements.append(Element(name, "c", "", nets, {"c": number(statement.model)}))
        elif statement.name[0] == "r":
            elements.append(Element(name, "r", "", nets, {"r": number(statement.model)}))
        elif statement.name[0] == "x" and MOS.search(statement.model):
            elements.append(Element(name, "mos", statement.model, nets, parameters))
        elif statement.name[0] == "x" and statement.model in ("rppd", "cap_cmim"):
            elements.append(Element(name, statement.model, statement.model, nets, parameters))
        elif statement.name[0] == "x":
            raise MeasureError(f"{name}: subckt {statement.model} is not defined in the netlist")
        else:
            raise MeasureError(f"{name}: element kind '{statement.name[0]}' is not modelled")
    return elements


def signal_elements(elements):
    """The elements seen from the p side, each with a net on the p side."""
    return [element for element in elements
            if any(found and found[1] == "p" for found in map(role, element.nets))]


def check_sides(elements):
    """Both sides must carry the same signal nets, or the half circuit means nothing."""
    found = {"p": set(), "n": set()}
    for element in elements:
        for net in element.nets:
            where = role(net)
            if where:
                found[where[1]].add(where[0])
    if found["p"] != found["n"]:
        raise MeasureError(f"signal nets differ between sides: p {sorted(found['p'])}, n {sorted(found['n'])}")
    missing = [node for node in NODES if node not in found["p"]]
    if missing:
        raise MeasureError(f"no net found for node {' '.join(missing)}")
