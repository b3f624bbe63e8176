import math
from dataclasses import dataclass, field
from itertools import permutations
from pathlib import Path

import numpy as np

from measure.common import BOLTZMANN, T0, MeasureError
from model.netlist import SHARED, copies, number, role

SOURCE_OHMS = 100.0
LOAD_FARADS = 150e-15
COIL_FREQUENCY = 2e9
DM, CM = -1, 1


@dataclass
class Coil:
    a: object
    b: object
    inductance: float
    resistance: float
    capacitance: float


@dataclass
class Resistor:
    a: object
    b: object
    resistance: float
    shunt: tuple = (0.0, 0.0)
    noisy: bool = True


@dataclass
class Capacitor:
    a: object
    b: object
    capacitance: float


@dataclass(kw_only=True)
class SmallSignal:
    """Quasi-static small-signal device behind a gate resistance, its drain noise, the Taylor series
    of its drain current in vgs^m vds^n vbs^k, and those of the charges of its gate, drain and source
    (orders 2 and 3 only, the first order being its capacitances). capacitance, when given, is the
    whole matrix dq_i/dv_j of the inner gate, drain and source, rows and columns in that order, which
    then stands for the five capacitances and the delay; without it the matrix is built from them."""
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    tau: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0
    rg: float = 0.0
    noise: float = 0.0
    taylor: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)
    capacitance: tuple = ()


@dataclass
class Transistor(SmallSignal):
    name: str
    d: object
    g: object
    s: object


@dataclass
class Parameters:
    """Everything the half circuit holds in one mode at one corner. Terminals are (node, side) or None for ac ground."""
    mode: str
    temperature: float
    coils: list
    resistors: list
    capacitors: list
    transistors: list
    load: float = LOAD_FARADS
    source_ohms: float = SOURCE_OHMS


def read_coils(path):
    """The gate, source and load coils of the p side, from the lna's netlist."""
    coils = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) < 5 or not words[0].lower().startswith("x") or words[4].lower() != "coil":
            continue
        values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        try:
            inductance, quality, capacitance = (number(values[key]) for key in ("l", "q", "cp"))
        except KeyError as missing:
            raise MeasureError(f"{path}: coil {words[0]} has no {missing}") from None
        a, b = (_coil_terminal(net) for net in words[1:3])
        if not any(end and end[1] == "p" for end in (a, b)):
            continue
        # the coil's series loss gives its q at 2.0 GHz
        resistance = 2 * math.pi * COIL_FREQUENCY * inductance / quality
        coils.append(Coil(a, b, inductance, resistance, capacitance))
    if len(coils) != 3:
        raise MeasureError(f"{path}: {len(coils)} coils on the p side, 3 expected (gate, source, load)")
    return coils


def _coil_terminal(net):
    net = net.lower()
    if net in ("inp", "inn"):
        return ("pin", net[-1])
    return role(net)


# the half circuit

class HalfCircuit:
    """Nodal equations of the p side at one frequency. The n side's voltages are sign times the p side's,
    so sign is -1 for the differential and +1 for the common-mode half circuit. A net shared by both
    sides (the bias network) is zero in the differential half circuit, and in the common-mode half
    circuit its row takes the currents of both sides."""

    def __init__(self, sign, omega):
        self.sign = sign
        self.omega = omega
        self.nodes = {}
        self.entries = []

    def _column(self, where):
        if where is None or (where[1] == SHARED and self.sign == DM):
            return None
        node, side = where
        index = self.nodes.setdefault(node, len(self.nodes))
        return index, (self.sign if side == "n" else 1)

    def current(self, a, b, controls, weight=1):
        """A branch current from a to b equal to the sum of coefficient times voltage over the controls.
        A shared node's row counts it weight times, for the twins that the element stands for."""
        for row, direction in ((a, 1), (b, -1)):
            if row is None or row[1] == "n" or self._column(row) is None:
                continue
            index, _ = self._column(row)
            scale = direction * (weight if row[1] == SHARED else 1)
            for where, value in controls:
                column = self._column(where)
                if column is not None:
                    self.entries.append((index, column[0], scale * value * column[1]))

    def admittance(self, a, b, value, weight=1):
        self.current(a, b, [(a, value), (b, -value)], weight)

    def capacitor(self, a, b, farads, weight=1):
        self.admittance(a, b, 1j * self.omega * farads, weight)

    def matrix(self):
        size = len(self.nodes)
        y = np.zeros((size, size), dtype=complex)
        for row, column, value in self.entries:
            y[row, column] += value
        return y

    def solve(self, injections, fixed=()):
        """Node voltages for currents injected into nodes, with the fixed nodes held at their values."""
        y = self.matrix()
        right = np.zeros(len(self.nodes), dtype=complex)
        for node, value in injections.items():
            right[self.nodes[node]] += value
        for node, value in dict(fixed).items():
            index = self.nodes[node]
            y[index, :] = 0
            y[index, index] = 1
            right[index] = value
        try:
            voltages = np.linalg.solve(y, right)
        except np.linalg.LinAlgError:
            raise MeasureError("the half circuit is singular") from None
        return {node: voltages[index] for node, index in self.nodes.items()}

    def impedances(self):
        return np.linalg.inv(self.matrix())


def half_circuit(parameters, frequency, sign, source=True):
    """The p side's equations. With source, the pin sees half the source resistance in the
    differential case. In the common-mode case the bench balun grounds the pin."""
    omega = 2 * math.pi * frequency
    circuit = HalfCircuit(sign, omega)
    pin = ("pin", "p")
    if sign == DM and source:
        circuit.admittance(pin, None, 2 / parameters.source_ohms)

    # coils: series inductance and loss with half the shunt capacitance at each end
    for number_, coil in enumerate(parameters.coils):
        if coil.resistance > 0:
            middle = (f"coil{number_}", "p")
            circuit.admittance(coil.a, middle, 1 / (1j * omega * coil.inductance))
            circuit.admittance(middle, coil.b, 1 / coil.resistance)
        else:
            circuit.admittance(coil.a, coil.b, 1 / (1j * omega * coil.inductance))
        circuit.capacitor(coil.a, None, coil.capacitance / 2)
        circuit.capacitor(coil.b, None, coil.capacitance / 2)

    # next stage
    circuit.capacitor(("out", "p"), None, parameters.load)

    for resistor in parameters.resistors:
        weight = copies(resistor.a, resistor.b)
        circuit.admittance(resistor.a, resistor.b, 1 / resistor.resistance, weight)
        circuit.capacitor(resistor.a, None, resistor.shunt[0], weight)
        circuit.capacitor(resistor.b, None, resistor.shunt[1], weight)
    for capacitor in parameters.capacitors:
        circuit.capacitor(capacitor.a, capacitor.b, capacitor.capacitance, copies(capacitor.a, capacitor.b))

    for device in parameters.transistors:
        weight = copies(device.d, device.g, device.s)
        gate = inner_gate(device)
        if gate != device.g:
            circuit.admittance(device.g, gate, 1 / device.rg, weight)
        # conductances at DC and the capacitance matrix: the current into each terminal
        terminals = (gate, device.d, device.s)
        conductance = np.array([[0.0, 0.0, 0.0],
                                [device.gm, device.gds, -device.gm - device.gds - device.gmb],
                                [-device.gm, -device.gds, device.gm + device.gds + device.gmb]])
        admittance = conductance + 1j * omega * capacitance_matrix(device)
        for row, where in enumerate(terminals):
            circuit.current(where, None, list(zip(terminals, admittance[row])), weight)
    return circuit


def capacitance_matrix(device):
    """dq_i/dv_j of inner gate, drain and source: the measured matrix, or one built from the five
    capacitances with the delay as the transcapacitance gm tau of the drain current."""
    if len(device.capacitance):
        return np.asarray(device.capacitance)
    delay = device.gm * device.tau
    return np.array([[device.cgs + device.cgd + device.cgb, -device.cgd, -device.cgs],
                     [-device.cgd - delay, device.cgd + device.cdb, delay],
                     [-device.cgs + delay, 0.0, device.cgs + device.csb - delay]])


def inner_gate(device):
    """The node behind the gate resistance, which only a gate on the p side has."""
    if device.rg > 0 and device.g is not None and device.g[1] == "p":
        return (f"gate:{device.name}", "p")
    return device.g


# gain

def gain(parameters, frequency):
    """Differential output over differential input at the pins, as the ac testbench measures it."""
    circuit = half_circuit(parameters, frequency, DM, source=False)
    voltages = circuit.solve({}, fixed={"pin": 1.0})
    return voltages["out"]


def gain_db(parameters, frequency):
    return 20 * math.log10(abs(gain(parameters, frequency)))


def input_impedance(parameters, frequency):
    """Differential impedance at the pins."""
    circuit = half_circuit(parameters, frequency, DM, source=False)
    z = circuit.impedances()
    return 2 * z[circuit.nodes["pin"], circuit.nodes["pin"]]


# noise

def noise_figure_db(parameters, frequency):
    circuit = half_circuit(parameters, frequency, DM)
    z = circuit.impedances()
    out = circuit.nodes["out"]
    kt = BOLTZMANN * (parameters.temperature + 273.15)

    def transfer(where):
        if where is None or where[1] == SHARED:
            return 0.0
        node, side = where
        return (1 if side == "p" else -1) * z[out, circuit.nodes[node]]

    def power(a, b, density):
        # an element on the p side has an n-side twin of its own; one that crosses is single
        return copies(a, b) * abs(transfer(a) - transfer(b)) ** 2 * density

    # the source: half its emf on each side, so the differential output is twice the p side's
    source = abs(z[out, circuit.nodes["pin"]] * 2 / parameters.source_ohms) ** 2 \
        * 4 * BOLTZMANN * T0 * parameters.source_ohms
    others = 0.0
    for number_, coil in enumerate(parameters.coils):
        if coil.resistance > 0:
            others += power((f"coil{number_}", "p"), coil.b, 4 * kt / coil.resistance)
    for resistor in parameters.resistors:
        if resistor.noisy:
            others += power(resistor.a, resistor.b, 4 * kt / resistor.resistance)
    for device in parameters.transistors:
        others += power(device.d, device.s, device.noise)
    return 10 * math.log10(1 + others / source)


# third-order intercept

MONOMIALS = {order: [(m, n, order - m - n) for m in range(order + 1) for n in range(order + 1 - m)] for order in (2, 3)}
CONTROLS = ("vgs", "vds", "vbs")


def _crosses(device):
    """A channel from one side to the other, such as the tank shunt switch."""
    return {where[1] for where in (device.d, device.s) if where} >= {"p", "n"}


def _value(where, voltages):
    if where is None:
        return 0.0
    node, side = where
    sign = voltages["_sign"]
    if side == SHARED and sign == DM:
        return 0.0
    return voltages.get(node, 0.0) * (sign if side == "n" else 1)


def _controls(device, voltages):
    """Gate-source, drain-source and bulk-source voltages of a device from node voltages of the p side,
    the bulk at ac ground."""
    source = _value(device.s, voltages)
    return _value(inner_gate(device), voltages) - source, _value(device.d, voltages) - source, -source


def _injections(sign, currents):
    """Currents into the half circuit's nodes, from currents into nodes of the whole circuit given as
    (device, terminal, current). A device with a twin on the n side stands for both: at a shared node
    it counts twice, and at an n-side node it stands for its twin's current at the p-side node, which
    the product's symmetry gives as sign times its own. A channel that crosses between the sides is
    single, and the half circuit takes the part of its two currents that has the product's symmetry."""
    injections = {}
    for device, where, current in currents:
        if where is None:
            continue
        node, side = where
        if side == SHARED:
            if sign == DM:
                continue
            value = copies(device.d, device.g, device.s) * current
        elif _crosses(device):
            value = current / 2 if side == "p" else sign * current / 2
        else:
            value = current if side == "p" else sign * current
        injections[node] = injections.get(node, 0) + value
    return injections


def _solve_source(parameters, frequency, sign, currents):
    """Node voltages driven by nonlinear currents alone, source emf off."""
    circuit = half_circuit(parameters, frequency, sign)
    fixed = {"pin": 0.0} if sign == CM else {}
    voltages = circuit.solve(_injections(sign, currents), fixed)
    voltages["_sign"] = sign
    return voltages


def _terminal_currents(device, frequency, channel, charges):
    """Currents into the nodes at one product frequency: the channel current leaves the drain node and
    enters the source node, and each terminal's charge draws j omega q from its node."""
    omega = 2 * math.pi * frequency
    currents = [(device, device.d, -channel), (device, device.s, channel)]
    for name, charge in charges.items():
        where = inner_gate(device) if name == "g" else getattr(device, name)
        currents.append((device, where, -1j * omega * charge))
    return currents


def first_order(parameters, frequency):
    """Node voltages of the p side for a differential emf of 1 V (half on each side) behind the source."""
    circuit = half_circuit(parameters, frequency, DM)
    voltages = circuit.solve({"pin": 0.5 * 2 / parameters.source_ohms})
    voltages["_sign"] = DM
    return voltages


def _products(series, order, kernel):
    """Sum over the monomials of one order of coefficient times the symmetrised product, where kernel
    holds (vgs, vds, vbs) for each slot."""
    total = 0.0
    for powers in MONOMIALS[order]:
        variables = [variable for variable, power in enumerate(powers) for _ in range(power)]
        total += series.get(powers, 0.0) * _symmetric([[slot[variable] for slot in kernel] for variable in variables])
    return total


def _symmetric(factors):
    """Mean over every order of the slots of the product of the factors, each a list over the slots."""
    count = len(factors)
    total = 0.0
    orders = list(permutations(range(count)))
    for order in orders:
        product = 1.0
        for factor, slot in zip(factors, order):
            product *= factor[slot]
        total += product
    return total / len(orders)


def _mixed(series, kernel, second):
    """Third-order current of the second-order terms, each mixing a first-order control of one slot
    with the second-order control of the other two. second maps a pair of slots to its controls."""
    total = 0.0
    for powers in MONOMIALS[2]:
        coefficient = series.get(powers, 0.0)
        if not coefficient:
            continue
        variables = [variable for variable, power in enumerate(powers) for _ in range(power)]
        for single, pair in ((2, (0, 1)), (1, (0, 2)), (0, (1, 2))):
            if pair not in second:
                continue
            one, two = kernel[single], second[pair]
            total += coefficient * (one[variables[0]] * two[variables[1]] + two[variables[0]] * one[variables[1]]) / 3
    return total


def _third_order(parameters, low, high):
    """The fundamental at the output, and the third-order currents of each device at 2 low - high, in
    parts: its own cubic terms, and its second-order terms mixing with the second-order voltage of each
    node at the sum or the difference frequency, each for the channel current and for the charges. The
    first-order response is differential, the second-order products are common mode, and the
    third-order product is differential again."""
    devices = [device for device in parameters.transistors if device.taylor or device.charges]
    slots = [low, low, -high]
    product = 2 * low - high

    # first order at each tone
    first = {frequency: first_order(parameters, frequency) for frequency in (low, -high)}
    u1 = {frequency: [_controls(device, first[frequency]) for device in devices] for frequency in first}

    # second order at the sum and the difference, both common mode
    def second(fa, fb):
        currents = []
        for index, device in enumerate(devices):
            kernel = [u1[fa][index], u1[fb][index]]
            charges = {name: _products(series, 2, kernel) for name, series in device.charges.items()}
            currents += _terminal_currents(device, fa + fb, _products(device.taylor, 2, kernel), charges)
        return _solve_source(parameters, fa + fb, CM, currents)

    # slots 0 and 1 hold the same tone, so their pairs with slot 2 share one solution
    solutions = {"sum": second(low, low), "difference": second(low, -high)}
    pairs = {"sum": [(0, 1)], "difference": [(0, 2), (1, 2)]}

    parts = []
    for index, device in enumerate(devices):
        kernel = [u1[frequency][index] for frequency in slots]
        # a node's second-order voltage reaches a device only through its own terminals
        nodes = sorted({where[0] for where in (inner_gate(device), device.d, device.s) if where})

        def add(part, order):
            parts.append((device, part, "channel", _terminal_currents(device, product, order(device.taylor), {})))
            if device.charges:
                charges = {name: order(series) for name, series in device.charges.items()}
                parts.append((device, part, "charge", _terminal_currents(device, product, 0.0, charges)))

        add("own", lambda series: _products(series, 3, kernel))
        for name, voltages in solutions.items():
            for node in nodes:
                controls = _controls(device, {node: voltages[node], "_sign": CM})
                second_order = {pair: controls for pair in pairs[name]}
                add((name, node), lambda series: _mixed(series, kernel, second_order))
    return abs(2 * first[low]["out"]), parts


def _outputs(parameters, frequency, groups):
    """The differential output of each group of nonlinear currents, source emf off, all from the
    output row of one inverse of the differential half circuit."""
    circuit = half_circuit(parameters, frequency, DM)
    try:
        row = circuit.impedances()[circuit.nodes["out"]]
    except np.linalg.LinAlgError:
        raise MeasureError("the half circuit is singular") from None
    return [2 * sum(row[circuit.nodes[node]] * value for node, value in _injections(DM, currents).items())
            for currents in groups]


def intercept(parameters, low, high):
    """Third-order intercept at the source, available power of one tone in dBm, for the product at 2 low - high
    set against the tone at low."""
    fundamental, parts = _third_order(parameters, low, high)
    third = abs(_outputs(parameters, 2 * low - high, [[current for *_, currents in parts for current in currents]])[0])
    if third == 0:
        raise MeasureError("no third-order product at the output")
    amplitude_squared = 4 / 3 * fundamental / third
    power = amplitude_squared / (8 * parameters.source_ohms)
    return 10 * math.log10(power / 1e-3)


def iip3_dbm(parameters, low=1.95e9, high=2.05e9):
    """The lower of the intercepts of the two third-order products."""
    return min(intercept(parameters, low, high), intercept(parameters, high, low))


def breakdown(parameters, low, high):
    """Each part of the third-order product at 2 low - high at the output, as (device, part, kind, share,
    level): kind is channel or charge, share is the part's projection on the whole product, so the
    shares add up to 1, and level is its magnitude over the whole product in dB."""
    _, parts = _third_order(parameters, low, high)
    outputs = _outputs(parameters, 2 * low - high, [currents for *_, currents in parts])
    total = sum(outputs)
    if total == 0:
        raise MeasureError("no third-order product at the output")
    rows = []
    for (device, part, kind, _), output in zip(parts, outputs):
        if output == 0:
            continue
        ratio = output / total
        rows.append((device, part, kind, ratio.real, 20 * math.log10(abs(ratio))))
    return rows
