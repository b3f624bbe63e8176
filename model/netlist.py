import itertools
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
    ("ic", re.compile(r"(^|[._])ic([pn])$")),
    ("iw", re.compile(r"(^|[._])iw([pn])$")),
]
NODES = [role for role, _ in ROLES]
SUPPLIES = ("vdd", "vss")
SHARED = "c"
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


def terminal(net, shared):
    """(node, side) of a net: a signal net's role, (net, 'c') for a net of the bias network shared by
    both sides, or None for a net at ac ground."""
    found = role(net)
    if found is None and net in shared:
        return net, SHARED
    return found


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


def _resistive_ends(element):
    if element.kind in ("r", "rppd"):
        return element.nets[:2]
    if element.kind == "mos":
        return [element.nets[0], element.nets[2]]
    return []


def bias_network(elements):
    """Nets that carry the bias to both sides: reached from the signal nets of each side through
    resistors and MOS channels, up to and including the first net that holds a kit capacitor to a
    supply (a reservoir). Such a net is a common-mode node, fed by the currents of both sides."""
    reservoirs = set()
    for element in elements:
        if element.kind == "cap_cmim":
            a, b = element.nets[:2]
            reservoirs |= {net for net, other in ((a, b), (b, a)) if other in SUPPLIES and net not in SUPPLIES}
    links = {}
    for element in elements:
        for a, b in itertools.permutations(_resistive_ends(element), 2):
            links.setdefault(a, set()).add(b)

    reached = {}
    for side in "pn":
        frontier = [net for net in links if (role(net) or ("", ""))[1] == side]
        seen = set()
        while frontier:
            net = frontier.pop()
            for other in links.get(net, ()):
                if other in seen or other in SUPPLIES or role(other):
                    continue
                seen.add(other)
                if other not in reservoirs:
                    frontier.append(other)
        reached[side] = seen
    lone = reached["p"] ^ reached["n"]
    if lone:
        raise MeasureError(f"bias nets reached from one side only: {' '.join(sorted(lone))}")
    return reached["p"]


def copies(*terminals):
    """How many elements of the whole circuit one element of the half circuit stands for, at a
    shared node: an element on the p side has its twin on the n side, one that crosses or that lies
    on the shared nets alone is single."""
    sides = {where[1] for where in terminals if where}
    return 2 if "p" in sides and "n" not in sides else 1


def model_elements(elements, shared):
    """The elements of the half circuit: those with a net on the p side or on the shared bias nets.
    An n-side element that reaches a shared net is the twin of a p-side one and is left out, and a
    resistor or channel that runs beyond a reservoir to a net outside the network is left out with
    what lies there."""
    inside = set(shared) | set(SUPPLIES)
    chosen = []
    for element in elements:
        sides = {where[1] for where in (terminal(net, shared) for net in element.nets) if where}
        if "p" not in sides and (SHARED not in sides or "n" in sides):
            continue
        if "p" not in sides and any(net not in inside for net in _resistive_ends(element)):
            continue
        chosen.append(element)
    return chosen
