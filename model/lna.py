import math
from dataclasses import dataclass, field
from itertools import permutations
from pathlib import Path

import numpy as np

from measure.common import BOLTZMANN, T0, MeasureError
from model.netlist import number, role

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
    """Quasi-static small-signal device behind a gate resistance, its drain noise and the Taylor series
    of its drain current in vgs^m vds^n."""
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
    so sign is -1 for the differential and +1 for the common-mode half circuit."""

    def __init__(self, sign, omega):
        self.sign = sign
        self.omega = omega
        self.nodes = {}
        self.entries = []

    def _column(self, where):
        if where is None:
            return None
        node, side = where
        index = self.nodes.setdefault(node, len(self.nodes))
        return index, (1 if side == "p" else self.sign)

    def current(self, a, b, controls):
        """A branch current from a to b equal to the sum of coefficient times voltage over the controls."""
        for row, direction in ((a, 1), (b, -1)):
            if row is None or row[1] != "p":
                continue
            index, _ = self._column(row)
            for where, value in controls:
                column = self._column(where)
                if column is not None:
                    self.entries.append((index, column[0], direction * value * column[1]))

    def admittance(self, a, b, value):
        self.current(a, b, [(a, value), (b, -value)])

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.omega * farads)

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
        circuit.admittance(resistor.a, resistor.b, 1 / resistor.resistance)
        circuit.capacitor(resistor.a, None, resistor.shunt[0])
        circuit.capacitor(resistor.b, None, resistor.shunt[1])
    for capacitor in parameters.capacitors:
        circuit.capacitor(capacitor.a, capacitor.b, capacitor.capacitance)

    for device in parameters.transistors:
        gate = inner_gate(device)
        if gate != device.g:
            circuit.admittance(device.g, gate, 1 / device.rg)
        circuit.capacitor(gate, device.s, device.cgs)
        circuit.capacitor(gate, device.d, device.cgd)
        circuit.capacitor(gate, None, device.cgb)
        circuit.capacitor(device.d, None, device.cdb)
        circuit.capacitor(device.s, None, device.csb)
        # channel current from drain to source, the bulk at ac ground
        gm = device.gm * np.exp(-1j * omega * device.tau)
        circuit.current(device.d, device.s, [(gate, gm), (device.s, -gm - device.gds - device.gmb),
                                             (device.d, device.gds)])
    return circuit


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
        if where is None:
            return 0.0
        node, side = where
        return (1 if side == "p" else -1) * z[out, circuit.nodes[node]]

    def power(a, b, density):
        # an element with both ends on the p side has an n-side twin of its own; one that crosses is single
        twins = 1 if any(end and end[1] == "n" for end in (a, b)) else 2
        return twins * abs(transfer(a) - transfer(b)) ** 2 * density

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

MONOMIALS = {order: [(m, order - m) for m in range(order + 1)] for order in (2, 3)}


def _one_side(device):
    return device.d is not None and all(where is None or where[1] == "p" for where in (device.d, device.g, device.s))


def _controls(device, voltages):
    """Gate-source and drain-source voltages of a device from node voltages of the p side."""
    def value(where):
        if where is None:
            return 0.0
        return voltages[where[0]] * (1 if where[1] == "p" else voltages["_sign"])
    gate = value(inner_gate(device))
    source = value(device.s)
    return gate - source, value(device.d) - source


def _solve_source(parameters, frequency, sign, device_currents):
    """Node voltages driven by nonlinear drain currents alone, source emf off."""
    circuit = half_circuit(parameters, frequency, sign)
    injections = {}
    for device, current in device_currents:
        # the drain current leaves the drain node and enters the source node
        for where, direction in ((device.d, -1), (device.s, 1)):
            if where is not None and where[1] == "p":
                injections[where[0]] = injections.get(where[0], 0) + direction * current
    fixed = {"pin": 0.0} if sign == CM else {}
    voltages = circuit.solve(injections, fixed)
    voltages["_sign"] = sign
    return voltages


def first_order(parameters, frequency):
    """Node voltages of the p side for a differential emf of 1 V (half on each side) behind the source."""
    circuit = half_circuit(parameters, frequency, DM)
    voltages = circuit.solve({"pin": 0.5 * 2 / parameters.source_ohms})
    voltages["_sign"] = DM
    return voltages


def _products(series, order, kernel):
    """Sum over the monomials of one order of coefficient times the symmetrised product, where kernel
    holds (vgs, vds) for each slot."""
    total = 0.0
    for m, n in MONOMIALS[order]:
        factors = [[slot[0] for slot in kernel]] * m + [[slot[1] for slot in kernel]] * n
        total += series.get((m, n), 0.0) * _symmetric(factors)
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


def intercept(parameters, low, high):
    """Third-order intercept at the source, available power of one tone in dBm, for the product at 2 low - high
    set against the tone at low.
    The first-order response is differential, the second-order products are common mode, and the third-order
    product is differential again."""
    # a device that crosses to the n side (the tank shunt switch) is taken as linear
    devices = [device for device in parameters.transistors if device.taylor and _one_side(device)]
    slots = [low, low, -high]

    # first order at each tone
    first = {frequency: first_order(parameters, frequency) for frequency in (low, -high)}
    u1 = {frequency: [_controls(device, first[frequency]) for device in devices] for frequency in first}

    # second order at the sum and the difference, both common mode
    def second(fa, fb):
        currents = [(device, _products(device.taylor, 2, [u1[fa][index], u1[fb][index]]))
                    for index, device in enumerate(devices)]
        voltages = _solve_source(parameters, fa + fb, CM, currents)
        return [_controls(device, voltages) for device in devices]

    # slots 0 and 1 hold the same tone, so their pairs with slot 2 share one solution
    difference = second(low, -high)
    u2 = {(0, 1): second(low, low), (0, 2): difference, (1, 2): difference}

    # third order at 2 low - high
    currents = []
    for index, device in enumerate(devices):
        series = device.taylor
        kernel = [u1[frequency][index] for frequency in slots]
        total = _products(series, 3, kernel)
        # a second-order coefficient mixes each first-order term with the second-order term of the other two slots
        for m, n in MONOMIALS[2]:
            coefficient = series.get((m, n), 0.0)
            if not coefficient:
                continue
            variables = [0] * m + [1] * n
            mixed = 0.0
            for single, pair in ((2, (0, 1)), (1, (0, 2)), (0, (1, 2))):
                one, two = kernel[single], u2[pair][index]
                mixed += one[variables[0]] * two[variables[1]] + two[variables[0]] * one[variables[1]]
            total += coefficient * mixed / 3
        currents.append((device, total))
    voltages = _solve_source(parameters, 2 * low - high, DM, currents)

    fundamental = abs(2 * first[low]["out"])
    third = abs(2 * voltages["out"])
    if third == 0:
        raise MeasureError("no third-order product at the output")
    amplitude_squared = 4 / 3 * fundamental / third
    power = amplitude_squared / (8 * parameters.source_ohms)
    return 10 * math.log10(power / 1e-3)


def iip3_dbm(parameters, low=1.95e9, high=2.05e9):
    """The lower of the intercepts of the two third-order products."""
    return min(intercept(parameters, low, high), intercept(parameters, high, low))
