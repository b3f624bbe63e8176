import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from model import lna, sweeps
from model.netlist import SHARED, Element, bias_network, check_sides, copies, flatten, model_elements, number

ROOT = Path(__file__).resolve().parents[1]
P = lambda node: (node, "p")
N = lambda node: (node, "n")


def parameters(resistors=(), capacitors=(), transistors=(), coils=(), load=0.0):
    return lna.Parameters("hg", 27.0, list(coils), list(resistors), list(capacitors), list(transistors), load=load)


def short(a, b):
    return lna.Resistor(a, b, 1e-6, noisy=False)


# textbook limits

def test_input_resistance_is_gm_ls_over_cgs():
    gm, ls, cgs = 20e-3, 1e-9, 400e-15
    circuit = parameters(
        coils=[lna.Coil(P("pin"), P("g"), 8e-9, 0.0, 0.0), lna.Coil(P("s"), None, ls, 0.0, 0.0)],
        resistors=[lna.Resistor(P("x"), None, 100.0), short(P("x"), P("out"))],
        transistors=[lna.Transistor("m1", P("x"), P("g"), P("s"), gm=gm, gds=0.0, cgs=cgs)])
    impedance = lna.input_impedance(circuit, 2e9)

    # the pins see both halves in series
    assert impedance.real == pytest.approx(2 * gm * ls / cgs, rel=1e-6)
    omega = 2 * math.pi * 2e9
    assert impedance.imag == pytest.approx(2 * (omega * 9e-9 - 1 / (omega * cgs)), rel=1e-6)


def test_tank_resonates_at_one_over_root_lc():
    inductance, capacitance, parallel, gm = 5e-9, 1.2e-12, 1e3, 10e-3
    circuit = parameters(
        coils=[lna.Coil(None, P("out"), inductance, 0.0, 0.0)],
        resistors=[short(P("pin"), P("g")), lna.Resistor(P("out"), None, parallel)],
        transistors=[lna.Transistor("m1", P("out"), P("g"), None, gm=gm, gds=0.0)],
        load=capacitance)
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))

    # at resonance the tank is its parallel resistor, and the drain current inverts
    assert lna.gain(circuit, centre) == pytest.approx(-gm * parallel, rel=1e-6)
    frequencies = np.linspace(0.8 * centre, 1.2 * centre, 4001)
    peak = frequencies[np.argmax([abs(lna.gain(circuit, frequency)) for frequency in frequencies])]
    assert peak == pytest.approx(centre, rel=1e-4)


def cubic(g1, g3, g2=0.0, rload=200.0):
    # the pin drives the gate directly, so the gate sees half the emf on each side
    return parameters(
        resistors=[short(P("pin"), P("g")), lna.Resistor(P("out"), None, rload)],
        transistors=[lna.Transistor("m1", P("out"), P("g"), None, gm=g1, gds=0.0,
                                    taylor={(1, 0, 0): g1, (2, 0, 0): g2, (3, 0, 0): g3})])


def intercept_dbm(g1, g3):
    amplitude = 2 * math.sqrt(4 / 3 * abs(g1 / g3))
    return 10 * math.log10(amplitude ** 2 / (8 * lna.SOURCE_OHMS) / 1e-3)


def test_cubic_device_gives_iip3_from_g1_and_g3_alone():
    g1, g3 = 40e-3, -0.5
    assert lna.iip3_dbm(cubic(g1, g3)) == pytest.approx(intercept_dbm(g1, g3), abs=0.01)

    # twice the cubic term is 3 dB lower, and its sign does not matter to the magnitude
    assert lna.iip3_dbm(cubic(g1, 2 * g3)) == pytest.approx(intercept_dbm(g1, g3) - 10 * math.log10(2), abs=0.01)
    assert lna.iip3_dbm(cubic(g1, -g3)) == pytest.approx(intercept_dbm(g1, g3), abs=0.01)


def tank_load(centre, g1, g3, parallel=200.0, inductance=2e-9):
    # a parallel tank at the output, so the two products see unequal loads
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    circuit = parameters(
        coils=[lna.Coil(None, P("out"), inductance, 0.0, 0.0)],
        resistors=[short(P("pin"), P("g")), lna.Resistor(P("out"), None, parallel)],
        transistors=[lna.Transistor("m1", P("out"), P("g"), None, gm=g1, gds=0.0,
                                    taylor={(1, 0, 0): g1, (3, 0, 0): g3})],
        load=capacitance)

    def load(frequency):
        omega = 2 * math.pi * frequency
        return abs(1 / (1 / parallel + 1j * omega * capacitance + 1 / (1j * omega * inductance)))
    return circuit, load


@pytest.mark.parametrize("centre, lower", [(1.9e9, "low"), (2.1e9, "high")])
def test_iip3_is_the_lower_of_two_unequal_intercepts_in_either_order(centre, lower):
    g1, g3, low, high = 40e-3, -0.5, 1.95e9, 2.05e9
    circuit, load = tank_load(centre, g1, g3)

    # each product is set against its nearer tone, through the load at both frequencies
    expected = {"low": intercept_dbm(g1, g3) + 10 * math.log10(load(low) / load(2 * low - high)),
                "high": intercept_dbm(g1, g3) + 10 * math.log10(load(high) / load(2 * high - low))}
    assert lna.intercept(circuit, low, high) == pytest.approx(expected["low"], abs=0.01)
    assert lna.intercept(circuit, high, low) == pytest.approx(expected["high"], abs=0.01)
    assert abs(expected["low"] - expected["high"]) > 1

    # the tank nearer a product makes that product's intercept the lower one
    assert lna.iip3_dbm(circuit, low, high) == pytest.approx(expected[lower], abs=0.01)
    assert lna.iip3_dbm(circuit, high, low) == pytest.approx(expected[lower], abs=0.01)


def test_even_term_alone_makes_no_third_order_product():
    with pytest.raises(MeasureError):
        lna.iip3_dbm(cubic(40e-3, 0.0, g2=0.3))


def test_second_order_products_see_the_common_mode_load():
    # a quadratic stage into node x, then a quadratic stage into the output. the resistor across
    # the two x nodes carries only differential current, so the second-order (common-mode) voltage
    # at x sees rx alone while the first-order voltage sees rx in parallel with half of rc
    g1, g2, h1, h2, rx, rc, rout = 30e-3, 0.2, 10e-3, 0.05, 400.0, 200.0, 300.0
    circuit = parameters(
        resistors=[short(P("pin"), P("g")), lna.Resistor(P("x"), None, rx), lna.Resistor(P("x"), N("x"), rc),
                   lna.Resistor(P("out"), None, rout)],
        transistors=[
            lna.Transistor("m1", P("x"), P("g"), None, gm=g1, gds=0.0, taylor={(1, 0, 0): g1, (2, 0, 0): g2}),
            lna.Transistor("m3", P("out"), P("x"), None, gm=h1, gds=0.0, taylor={(1, 0, 0): h1, (2, 0, 0): h2})])
    gate = 0.5
    amplitude_squared = 4 / 3 * h1 / (2 * h2 * g2 * rx * gate ** 2)
    expected = 10 * math.log10(amplitude_squared / (8 * lna.SOURCE_OHMS) / 1e-3)
    assert lna.iip3_dbm(circuit) == pytest.approx(expected, abs=0.01)

    # with the differential load at x the figure would be this much higher
    differential = 1 / (1 / rx + 2 / rc)
    assert 10 * math.log10(rx / differential) > 4


@pytest.mark.parametrize("low, high", [(1.95e9, 2.05e9), (2.05e9, 1.95e9)], ids=["low_first", "high_first"])
def test_cubic_gate_charge_in_closed_form(low, high):
    # a gate whose charge is c v + k3 v^3 on the pin, with a linear capacitance beside it: the charge's
    # product at 2 f1 - f2 is 3/4 k3 A^2 conj(B) for gate amplitudes A and B, and draws j omega times it
    k3, linear = 4e-12, 300e-15
    circuit = parameters(
        resistors=[short(P("pin"), P("g")), short(P("g"), P("out"))],
        capacitors=[lna.Capacitor(P("g"), None, linear)],
        transistors=[lna.Transistor("c1", None, P("g"), None, charges={"g": {(3, 0, 0): k3}})])
    source = 2 / lna.SOURCE_OHMS

    def node(frequency):
        return 1 / (source + 2j * math.pi * frequency * linear)
    product = 2 * low - high
    gate = {f: 0.5 * source * node(f) for f in (low, high)}
    charge = 0.75 * k3 * gate[low] ** 2 * np.conj(gate[high])
    third = abs(2 * node(product) * 2 * math.pi * product * charge)
    fundamental = abs(2 * gate[low])
    expected = 10 * math.log10(fundamental / third / (8 * lna.SOURCE_OHMS) / 1e-3)
    assert lna.intercept(circuit, low, high) == pytest.approx(expected, abs=0.01)

    # twice the charge's cubic term is 3 dB lower
    circuit.transistors[0].charges["g"][(3, 0, 0)] = 2 * k3
    assert lna.intercept(circuit, low, high) == pytest.approx(expected - 10 * math.log10(2), abs=0.01)


def test_a_capacitance_matrix_gives_the_device_admittance():
    # terminals g d s of one device on their own nodes: the half circuit's matrix is the device's own
    # admittance, conductances at DC and the (non-reciprocal) capacitance matrix at the frequency
    capacitance = ((180e-15, -53e-15, -120e-15), (-60e-15, 90e-15, -20e-15), (-110e-15, -30e-15, 150e-15))
    device = lna.Transistor("m1", P("d"), P("g"), P("s"), gm=30e-3, gds=2e-3, gmb=5e-3, capacitance=capacitance)
    omega = 2 * math.pi * 2e9
    circuit = lna.half_circuit(parameters(transistors=[device]), 2e9, lna.DM, source=False)
    order = [circuit.nodes[node] for node in ("g", "d", "s")]
    found = circuit.matrix()[np.ix_(order, order)]
    expected = np.array([[0, 0, 0], [30e-3, 2e-3, -37e-3], [-30e-3, -2e-3, 37e-3]]) + 1j * omega * np.array(capacitance)
    assert found == pytest.approx(expected, rel=1e-12)


# a square-law stage into node x, whose load r parallel c keeps the difference frequency and shorts
# the sum, then a square-law stage from x into the output
G1, G2, H1, H2, RX, CX, ROUT = 30e-3, 0.2, 10e-3, 0.05, 500.0, 1e-12, 300.0


def square_law_chain(low, high):
    """The chain, and per volt of emf in each tone (half on each side's gate) the first-order voltage of
    x at each tone, and its second-order voltages D at f1 - f2 and S at 2 f1."""
    circuit = parameters(
        resistors=[short(P("pin"), P("g")), lna.Resistor(P("x"), None, RX), lna.Resistor(P("out"), None, ROUT)],
        capacitors=[lna.Capacitor(P("x"), None, CX)],
        transistors=[
            lna.Transistor("m1", P("x"), P("g"), None, gm=G1, gds=0.0, taylor={(1, 0, 0): G1, (2, 0, 0): G2}),
            lna.Transistor("m3", P("out"), P("x"), None, gm=H1, gds=0.0, taylor={(1, 0, 0): H1, (2, 0, 0): H2})])

    def z(frequency):
        return 1 / (1 / RX + 2j * math.pi * frequency * CX)
    gate = 0.5
    first = {f: -z(f) * G1 * gate for f in (low, high)}
    difference = -z(low - high) * G2 * gate ** 2
    double = -z(2 * low) * G2 * gate ** 2 / 2
    return circuit, first, difference, double


@pytest.mark.parametrize("low, high", [(1.95e9, 2.05e9), (2.05e9, 1.95e9)], ids=["low_first", "high_first"])
def test_difference_frequency_product_in_closed_form(low, high):
    # the product at 2 f1 - f2 is h2 (X1 D + S conj(X2))
    circuit, first, difference, double = square_law_chain(low, high)

    def expected(products):
        third = abs(2 * ROUT * H2 * products)
        fundamental = abs(2 * ROUT * H1 * first[low])
        return 10 * math.log10(fundamental / third / (8 * lna.SOURCE_OHMS) / 1e-3)

    whole = expected(first[low] * difference + double * np.conj(first[high]))
    assert lna.intercept(circuit, low, high) == pytest.approx(whole, abs=0.01)

    # the difference frequency carries most of it, and the two tone orders differ
    assert abs(expected(double * np.conj(first[high])) - whole) > 10
    assert abs(lna.intercept(circuit, high, low) - lna.intercept(circuit, low, high)) > 0.1


@pytest.mark.parametrize("low, high", [(1.95e9, 2.05e9), (2.05e9, 1.95e9)], ids=["low_first", "high_first"])
def test_breakdown_gives_each_path_its_closed_form_share(low, high):
    # m3 mixes the first-order voltage of x with the voltage of x at the difference frequency and at
    # the sum, and nothing else is nonlinear
    circuit, first, difference, double = square_law_chain(low, high)
    via = {"difference": first[low] * difference, "sum": double * np.conj(first[high])}
    whole = sum(via.values())

    rows = lna.breakdown(circuit, low, high)
    found = {(device.name, part, kind): (share, level) for device, part, kind, share, level in rows}
    assert set(found) == {("m3", ("difference", "x"), "channel"), ("m3", ("sum", "x"), "channel")}
    for name, value in via.items():
        share, level = found["m3", (name, "x"), "channel"]
        assert share == pytest.approx((value / whole).real, abs=1e-4)
        assert level == pytest.approx(20 * math.log10(abs(value / whole)), abs=0.01)
    assert sum(share for share, _ in found.values()) == pytest.approx(1.0, abs=1e-9)
    assert found["m3", ("difference", "x"), "channel"][0] > 0.9


def test_breakdown_without_a_third_order_product_fails():
    with pytest.raises(MeasureError):
        lna.breakdown(cubic(40e-3, 0.0, g2=0.3), 1.95e9, 2.05e9)


def two_sided(injection, sign, frequency):
    """Nodal solution of both sides of a tap network written out in full: x of each side to ground
    through rx and to the tap t through rt, t through rs to the reservoir r, which has cr and rr to ground."""
    rx, rt, rs, rr, cr = 300.0, 2e3, 5e3, 20e3, 2e-12
    omega = 2 * math.pi * frequency
    names = ["xp", "xn", "t", "r"]
    y = np.zeros((4, 4), dtype=complex)

    def add(a, b, admittance):
        for one, other in ((a, b), (b, a)):
            if one is None:
                continue
            y[names.index(one), names.index(one)] += admittance
            if other is not None:
                y[names.index(one), names.index(other)] -= admittance
    for side in ("xp", "xn"):
        add(side, None, 1 / rx)
        add(side, "t", 1 / rt)
    add("t", "r", 1 / rs)
    add("r", None, 1 / rr + 1j * omega * cr)
    voltages = np.linalg.solve(y, np.array([injection, sign * injection, 0, 0]))
    half = lna.HalfCircuit(sign, omega)
    shared = lambda node: (node, SHARED)
    elements = [(P("x"), None, 1 / rx), (P("x"), shared("t"), 1 / rt), (shared("t"), shared("r"), 1 / rs),
                (shared("r"), None, 1 / rr + 1j * omega * cr)]
    for a, b, admittance in elements:
        half.admittance(a, b, admittance, copies(a, b))
    return dict(zip(names, voltages)), half.solve({"x": injection})


@pytest.mark.parametrize("sign", [lna.DM, lna.CM], ids=["differential", "common_mode"])
def test_shared_bias_nodes_match_the_two_sided_circuit(sign):
    for frequency in (1e8, 2e9, 4e9):
        whole, half = two_sided(1e-3, sign, frequency)
        assert half["x"] == pytest.approx(whole["xp"], rel=1e-9)
        assert whole["xn"] == pytest.approx(sign * whole["xp"], rel=1e-9)
        if sign == lna.CM:
            # both sides' currents meet at the tap and the reservoir
            assert half["t"] == pytest.approx(whole["t"], rel=1e-9)
            assert half["r"] == pytest.approx(whole["r"], rel=1e-9)
        else:
            assert abs(whole["t"]) < 1e-12 and "t" not in half


def tap_elements():
    element = lambda name, kind, *nets: Element(name, kind, "", list(nets), {})
    return [element("rxp", "r", "xp", "vss"), element("rxn", "r", "xn", "vss"),
            element("rtp", "r", "xp", "t"), element("rtn", "r", "xn", "t"),
            element("rs", "r", "t", "r"), element("cr", "cap_cmim", "r", "vss"),
            element("rbeyond", "r", "r", "ref"), element("cref", "c", "ref", "vss")]


def test_the_bias_network_stops_at_the_reservoir():
    elements = tap_elements()
    assert bias_network(elements) == {"t", "r"}
    chosen = [element.name for element in model_elements(elements, bias_network(elements))]
    assert chosen == ["rxp", "rtp", "rs", "cr"]


def test_a_bias_net_reached_from_one_side_fails():
    elements = tap_elements() + [Element("rlone", "r", "", ["xp", "lone"], {})]
    with pytest.raises(MeasureError, match="one side only: lone"):
        bias_network(elements)


def test_noise_figure_of_a_resistive_divider():
    # the pin is loaded by its own matched resistor at 290 K, and the output is the pin itself,
    # so the figure is that of a matched attenuator at the source temperature: 3 dB
    circuit = parameters(resistors=[lna.Resistor(P("pin"), None, 50.0), short(P("pin"), P("out"))])
    circuit.temperature = lna.T0 - 273.15
    assert lna.noise_figure_db(circuit, 2e9) == pytest.approx(10 * math.log10(2), abs=1e-4)


# parameters from the sweeps

def write_device(folder, write_wrdata, series, admittance, noise=1e-22):
    bias = {"g": 0.6, "d": 0.35, "s": 0.0, "b": 0.0}
    gates = np.linspace(bias["g"] - sweeps.SPAN, bias["g"] + sweeps.SPAN, sweeps.GATE_POINTS)
    bodies = np.linspace(bias["b"] - sweeps.SPAN, bias["b"] + sweeps.SPAN, sweeps.BODY_POINTS)
    drains = np.linspace(bias["d"] - sweeps.SPAN, bias["d"] + sweeps.SPAN, sweeps.DRAIN_POINTS)
    for index, drain in enumerate(drains):
        # the gate sweep runs inside the bulk sweep, as ngspice nests them
        gate, body = (grid.ravel() for grid in np.meshgrid(gates, bodies))
        x, y, z = gate - bias["g"], drain - bias["d"], body - bias["b"]
        current = sum(value * x ** m * y ** n * z ** k for (m, n, k), value in series.items())
        write_wrdata(folder / f"dc_{index}.data", "point", np.arange(len(gate)),
                     {"v(g)": gate, "v(d)": np.full_like(gate, drain), "v(b)": body, "i(vd)": -current})
    for column, terminal in enumerate("gds"):
        write_wrdata(folder / f"ac_{terminal}.data", "frequency", [2e9],
                     {name: [-admittance[row, column]] for row, name in enumerate(("i(vg)", "i(vd)", "i(vs)"))})
    write_wrdata(folder / "noise.data", "frequency", [2e9], {"onoise_spectrum": [math.sqrt(noise)]})
    write_charges(folder, write_wrdata, lambda levels: admittance)
    device = sweeps.Device(("nmos",), "sg13_lv_nmos", {"d": "xp", "g": "g1p", "s": "sp", "b": "vss"})
    device.bias = bias
    return device


def write_charges(folder, write_wrdata, admittance_at):
    for index, levels in enumerate(sweeps.CHARGE_GRID):
        admittance = admittance_at(levels)
        for column, terminal in enumerate("gds"):
            write_wrdata(folder / f"charge_{index}_{terminal}.data", "frequency", [2e9],
                         {name: [-admittance[row, column]] for row, name in enumerate(("i(vg)", "i(vd)", "i(vs)"))})


# charges of gate, drain and source in vgs^m vds^n vbs^k, each with terms of orders 1 to 3
CHARGES = {
    "g": {(1, 0, 0): 180e-15, (0, 1, 0): -53e-15, (2, 0, 0): 4e-13, (1, 1, 0): -1e-13, (3, 0, 0): 2e-12,
          (0, 0, 2): 5e-14},
    "d": {(1, 0, 0): -40e-15, (0, 1, 0): 80e-15, (0, 2, 0): -2e-13, (0, 1, 1): 6e-14, (0, 3, 0): 8e-13},
    "s": {(1, 0, 0): -140e-15, (0, 0, 1): 30e-15, (0, 0, 2): 1e-13, (1, 0, 1): -3e-14, (2, 1, 0): 5e-13},
}


def charge_admittance(levels, rg=2.0):
    """The admittance of terminals g d s at one grid point of a device whose charges are CHARGES,
    with conductances and a gate resistance that the charges must not see."""
    omega = 2 * math.pi * 2e9
    offsets = [level * sweeps.CHARGE_STEP for level in levels]

    def derivative(series, variable):
        total = 0.0
        for term, value in series.items():
            if term[variable]:
                lowered = list(term)
                lowered[variable] -= 1
                total += value * term[variable] * np.prod([x ** p for x, p in zip(offsets, lowered)])
        return total
    capacitance = np.zeros((3, 3))
    for row, terminal in enumerate("gds"):
        by = [derivative(CHARGES[terminal], variable) for variable in range(3)]
        capacitance[row] = [by[0], by[1], -(by[0] + by[1] + by[2])]
    conductance = np.array([[0, 0, 0], [33e-3, 2.4e-3, -39.4e-3], [-33e-3, -2.4e-3, 39.4e-3]])
    impedance = np.linalg.inv(conductance + 1j * omega * capacitance)
    impedance[0, 0] += rg
    return np.linalg.inv(impedance)


def test_charges_come_back_from_the_capacitance_grid(tmp_path, write_wrdata):
    write_charges(tmp_path, write_wrdata, charge_admittance)
    charges = sweeps.read_charges(tmp_path)
    for terminal, series in CHARGES.items():
        expected = {term: value for term, value in series.items() if sum(term) >= 2}
        found = {term: value for term, value in charges[terminal].items() if abs(value) > 1e-17}
        assert found.keys() == expected.keys(), terminal
        for term, value in expected.items():
            assert found[term] == pytest.approx(value, rel=1e-4), (terminal, term)


def test_a_missing_capacitance_point_fails(tmp_path, write_wrdata):
    write_charges(tmp_path, write_wrdata, charge_admittance)
    (tmp_path / "charge_13_d.data").unlink()
    with pytest.raises(MeasureError, match="charge_13_d.data"):
        sweeps.read_charges(tmp_path)


def textbook_admittance(omega, gm, gds, gmb, cgs, cgd, cgb, cdb, csb, rg):
    inner = np.array([
        [1j * omega * (cgs + cgd + cgb), -1j * omega * cgd, -1j * omega * cgs],
        [gm - 1j * omega * cgd, gds + 1j * omega * (cgd + cdb), -gm - gds - gmb],
        [-gm - 1j * omega * cgs, -gds, gm + gds + gmb + 1j * omega * (cgs + csb)]])
    impedance = np.linalg.inv(inner)
    impedance[0, 0] += rg
    return np.linalg.inv(impedance)


SERIES = {(0, 0, 0): 3.4e-3, (1, 0, 0): 33e-3, (0, 1, 0): 2.4e-3, (0, 0, 1): 4e-3, (2, 0, 0): 0.10,
          (1, 1, 0): -0.02, (0, 2, 0): 0.004, (1, 0, 1): 0.03, (0, 0, 2): -0.006, (3, 0, 0): 0.05, (2, 1, 0): 0.1,
          (1, 2, 0): -0.03, (0, 3, 0): 0.002, (2, 0, 1): -0.04, (1, 0, 2): 0.02, (0, 1, 1): 0.01}
LINEAR = dict(gm=33e-3, gds=2.4e-3, gmb=4e-3, cgs=125e-15, cgd=53e-15, cgb=6e-15, cdb=29e-15, csb=15e-15, rg=2.0)


def test_device_parameters_come_back_from_their_sweeps(tmp_path, write_wrdata):
    omega = 2 * math.pi * 2e9
    device = write_device(tmp_path, write_wrdata, SERIES, textbook_admittance(omega, **LINEAR))
    sweeps.read_device(tmp_path, device)
    for key in device.taylor:
        assert device.taylor[key] == pytest.approx(SERIES.get(key, 0.0), rel=1e-4, abs=1e-7), key
    assert len(device.taylor) == 20
    for name, value in LINEAR.items():
        assert getattr(device, name) == pytest.approx(value, rel=1e-6), name
    # the whole capacitance matrix behind the gate resistance, rows and columns g d s
    inner = textbook_admittance(omega, **dict(LINEAR, rg=0.0))
    assert np.array(device.capacitance) == pytest.approx(inner.imag / omega, rel=1e-6)
    assert device.noise == pytest.approx(1e-22, rel=1e-6)
    assert device.tau == pytest.approx(0.0, abs=1e-15)


def test_swapped_gate_and_drain_capacitances_are_told_apart(tmp_path, write_wrdata):
    omega = 2 * math.pi * 2e9
    swapped = dict(LINEAR, cgs=LINEAR["cgd"], cgd=LINEAR["cgs"])
    device = write_device(tmp_path, write_wrdata, SERIES, textbook_admittance(omega, **swapped))
    sweeps.read_device(tmp_path, device)
    assert device.cgs == pytest.approx(LINEAR["cgd"], rel=1e-6)
    assert device.cgd == pytest.approx(LINEAR["cgs"], rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_a_missing_or_garbled_sweep_fails(tmp_path, write_wrdata, garble, damage):
    omega = 2 * math.pi * 2e9
    device = write_device(tmp_path, write_wrdata, SERIES, textbook_admittance(omega, **LINEAR))
    path = tmp_path / "dc_4.data"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        garble(path, 3, lambda line: line.replace("e", "x", 1))
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasureError):
        sweeps.read_device(tmp_path, device)


def test_a_garbled_operating_point_fails(tmp_path, write_wrdata, garble):
    write_wrdata(tmp_path / "op_hg.data", "temp-sweep", [27.0], {"v(xdut.xcore.xp)": [0.39]})
    assert sweeps.read_operating_point(tmp_path, "hg", ["xp"]) == {"xp": pytest.approx(0.39)}
    garble(tmp_path / "op_hg.data", 1, lambda line: line + " 1.0")
    with pytest.raises(MeasureError):
        sweeps.read_operating_point(tmp_path, "hg", ["xp"])
    with pytest.raises(MeasureError):
        sweeps.read_operating_point(tmp_path, "lg", ["xp"])


PASSIVE_OHMS, PASSIVE_ENDS, PASSIVE_FARADS = 2.4e3, (3e-15, 7e-15), 320e-15


def write_passives(folder, write_wrdata):
    # an rppd with unequal end capacitances, then a cap_cmim, as the passives deck writes them
    omega = 2 * math.pi * 2e9
    resistor = np.array([[1 / PASSIVE_OHMS + 1j * omega * PASSIVE_ENDS[0], -1 / PASSIVE_OHMS],
                         [-1 / PASSIVE_OHMS, 1 / PASSIVE_OHMS + 1j * omega * PASSIVE_ENDS[1]]])
    capacitor = 1j * omega * PASSIVE_FARADS * np.array([[1, -1], [-1, 1]])
    write_wrdata(folder / "passives_dc.data", "temp-sweep", [27.0],
                 {"i(va0)": [-1 / PASSIVE_OHMS], "i(vb0)": [1 / PASSIVE_OHMS], "i(va1)": [0.0], "i(vb1)": [0.0]})
    for column, name in enumerate(("a", "b")):
        vectors = {}
        for index, matrix in enumerate((resistor, capacitor)):
            # a source's current flows into its positive node, against the current into the device
            vectors[f"i(va{index})"] = [-matrix[0, column]]
            vectors[f"i(vb{index})"] = [-matrix[1, column]]
        write_wrdata(folder / f"passives_{name}.data", "frequency", [2e9], vectors)
    return [sweeps.Passive("rppd", {"w": "0.5u", "l": "6u"}), sweeps.Passive("cap_cmim", {"w": "18u", "l": "18u"})]


def test_passives_come_back_from_their_admittances(tmp_path, write_wrdata):
    resistor, capacitor = sweeps.read_passives(tmp_path, write_passives(tmp_path, write_wrdata))
    assert resistor.resistance == pytest.approx(PASSIVE_OHMS, rel=1e-6)
    assert resistor.shunt == pytest.approx(PASSIVE_ENDS, rel=1e-6)
    assert capacitor.capacitance == pytest.approx(PASSIVE_FARADS, rel=1e-6)
    assert capacitor.resistance == math.inf


@pytest.mark.parametrize("damage", ["missing", "garbled", "no current"])
def test_a_missing_or_garbled_passive_sweep_fails(tmp_path, write_wrdata, garble, damage):
    passives = write_passives(tmp_path, write_wrdata)
    if damage == "missing":
        (tmp_path / "passives_b.data").unlink()
    elif damage == "garbled":
        garble(tmp_path / "passives_a.data", 1, lambda line: line.replace("e", "x", 1))
    else:
        write_wrdata(tmp_path / "passives_dc.data", "temp-sweep", [27.0],
                     {"i(va0)": [1 / PASSIVE_OHMS], "i(vb0)": [-1 / PASSIVE_OHMS], "i(va1)": [0.0], "i(vb1)": [0.0]})
    with pytest.raises(MeasureError):
        sweeps.read_passives(tmp_path, passives)


# netlist reading

def test_schematic_and_extracted_nets_give_the_same_nodes():
    from model.netlist import role
    assert role("xcascode.gap") == role("xcascode_gap") == ("ga", "p")
    assert role("xmode_shn") == ("sh", "n")
    assert role("g1p") == ("g", "p") and role("gp") == ("gp", "p")
    assert role("sp") == ("s", "p") and role("vss") is None and role("vcas") is None


def test_numbers_with_suffixes():
    assert number("18u") == pytest.approx(18e-6)
    assert number("6.95364e-15") == pytest.approx(6.95364e-15)
    assert number("1.25n") == pytest.approx(1.25e-9)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        number("abc")


def test_the_schematic_flattens_with_both_sides():
    text = "\n".join((ROOT / "circuit" / name).read_text() for name in
                     ("bias_mirror.spice", "input_pair.spice", "cascode_pair.spice", "output_tank.spice",
                      "mode_switch.spice", "lna_core.spice"))
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".include"))
    elements = flatten(text)
    check_sides(elements)
    devices = sweeps.group_devices([element for element in elements])
    gates = sorted(device.terminals["g"] for device in devices if device.terminals["s"] in ("sp", "xp"))
    assert gates == ["g1p", "xcascode.gap", "xcascode.gbp"]


def test_a_side_without_its_cascode_fails():
    text = (".subckt lna_core gp gn sp sn outp outn hg iref vdd vss\n"
            "xm1p xp g1p sp vss sg13_lv_nmos w=2u l=0.13u\nxm1n xn g1n sn vss sg13_lv_nmos w=2u l=0.13u\n"
            "xm3p outp gap xp vss sg13_lv_nmos w=2u l=0.13u\n.ends\n")
    with pytest.raises(MeasureError):
        check_sides(flatten(text))


def test_coils_are_read_from_the_lna(tmp_path):
    coils = lna.read_coils(ROOT / "circuit" / "lna.spice")
    assert sorted(round(coil.inductance * 1e12) for coil in coils) == [1250, 5800, 9000]
    gate = next(coil for coil in coils if coil.a == ("pin", "p"))
    assert gate.resistance == pytest.approx(2 * math.pi * 2e9 * 9e-9 / 15)
    assert "2e9*l/q" in (ROOT / "circuit" / "coil.spice").read_text().replace(" ", "")

    broken = tmp_path / "lna.spice"
    broken.write_text((ROOT / "circuit" / "lna.spice").read_text().replace("q=15", "qq=15", 1))
    with pytest.raises(MeasureError):
        lna.read_coils(broken)


def test_the_bench_fails_without_the_netlist(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert "SIGNOFF_HEADER" in done.stderr
