import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.common import MeasureError, read_table
from measure.crosscouple import bench_body
from model.lna import SmallSignal
from model.netlist import NODES, role, terminal

ROOT = Path.cwd()
MODES = {"hg": 1, "lg": 0}
FREQUENCY = 2e9

# dc sweep about the operating point, in V
SPAN = 0.06
GATE_POINTS = 25
DRAIN_POINTS = 13
BODY_POINTS = 9
FIT_ORDER = 5
TAYLOR_ORDER = 3

# ac grid for the charges: three levels of vgs, vds and vbs, so that the capacitances are quadratic
# in them and the charges cubic
CHARGE_STEP = 0.05
CHARGE_LEVELS = (-1, 0, 1)
CHARGE_GRID = [(a, b, c) for a in CHARGE_LEVELS for b in CHARGE_LEVELS for c in CHARGE_LEVELS]

# lna_core's ports as the testbench names them
PORTS = {"gp": "xdut.gp", "gn": "xdut.gn", "sp": "xdut.sp", "sn": "xdut.sn", "outp": "outp", "outn": "outn",
         "hg": "hg", "en": "en", "iref": "iref", "vdd": "vdd", "vss": "0"}


def probe(net):
    return PORTS.get(net, f"xdut.xcore.{net}")


def testbench(header, netlist):
    """The ac testbench's circuit, without its control section."""
    body = bench_body("ac")
    if ".control" not in body:
        raise MeasureError("bench/ac.sp has no control section")
    return f".include {header}\n.include {netlist}\n" + body.split(".control")[0]


def single_point(table):
    if len(table.scale) != 1:
        raise MeasureError(f"{table.path}: {len(table.scale)} points, one expected")
    return table


# operating point of the whole lna

def operating_point_deck(header, netlist, nets, temperature):
    vectors = " ".join(f"v({probe(net)})" for net in nets)
    lines = ["* lna operating point in both modes", testbench(header, netlist), ".control",
             "set wr_singlescale", "set wr_vecnames"]
    for mode, level in MODES.items():
        # a one-point temperature sweep is the operating point, with a scale that wrdata writes
        lines += [f"alterparam highgain={level}", "reset", f"dc temp {temperature:g} {temperature:g} 1",
                  f"wrdata op_{mode}.data {vectors}"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_operating_point(folder, mode, nets):
    table = single_point(read_table(folder, f"op_{mode}.data", "temp-sweep"))
    return {net: float(table.real(f"v({probe(net)})")[0]) for net in nets}


# kit resistors and capacitors alone

@dataclass
class Passive:
    model: str
    parameters: dict
    resistance: float = math.inf
    capacitance: float = 0.0
    shunt: tuple = (0.0, 0.0)


def passive_key(element):
    return element.model, tuple(sorted(element.parameters.items()))


def passives_deck(header, passives, temperature):
    lines = ["* kit resistors and capacitors alone", f".include {header}", ".param drive_a=1 drive_b=0"]
    for index, passive in enumerate(passives):
        words = " ".join(f"{key}={value}" for key, value in sorted(passive.parameters.items()))
        bulk = " 0" if passive.model == "rppd" else ""
        lines += [f"x{index} a{index} b{index}{bulk} {passive.model} {words}",
                  f"va{index} a{index} 0 dc 1 ac {{drive_a}}",
                  f"vb{index} b{index} 0 dc 0 ac {{drive_b}}"]
    currents = " ".join(f"i(va{index}) i(vb{index})" for index in range(len(passives)))
    sweep = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc temp {temperature:g} {temperature:g} 1", f"wrdata passives_dc.data {currents}",
              sweep, f"wrdata passives_a.data {currents}",
              "alterparam drive_a=0", "alterparam drive_b=1", "reset",
              sweep, f"wrdata passives_b.data {currents}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_passives(folder, passives):
    dc = single_point(read_table(folder, "passives_dc.data", "temp-sweep"))
    driven_a = single_point(read_table(folder, "passives_a.data", "frequency"))
    driven_b = single_point(read_table(folder, "passives_b.data", "frequency"))
    omega = 2 * math.pi * driven_a.scale[0]
    for index, passive in enumerate(passives):
        # a source's current flows into its positive node, so the current into the device is its negative
        y_aa = -driven_a.complex(f"i(va{index})")[0]
        y_ba = -driven_a.complex(f"i(vb{index})")[0]
        y_bb = -driven_b.complex(f"i(vb{index})")[0]
        y_ab = -driven_b.complex(f"i(va{index})")[0]
        if passive.model == "rppd":
            current = -dc.real(f"i(va{index})")[0]
            if current <= 0:
                raise MeasureError(f"{passive.model} {passive.parameters}: no current at 1 V")
            passive.resistance = 1 / current
            passive.shunt = ((y_aa + y_ba).imag / omega, (y_bb + y_ab).imag / omega)
        else:
            passive.capacitance = -y_ba.imag / omega
            if passive.capacitance <= 0:
                raise MeasureError(f"{passive.model} {passive.parameters}: capacitance {passive.capacitance:g} F")
    return passives


# mos fingers alone at their operating point

@dataclass
class Device(SmallSignal):
    """A group of MOS fingers that share their nets, as one device of the half circuit."""
    key: tuple
    model: str
    terminals: dict
    lines: list = field(default_factory=list)
    bias: dict = field(default_factory=dict)
    current: float = 0.0


def _rank(net):
    found = role(net)
    if found is None:
        return -1
    node, side = found
    return 2 * NODES.index(node) + (side == "n")


def group_devices(elements, shared=frozenset()):
    """MOS fingers grouped by gate, channel and bulk nets. The drain is the channel end nearer the output."""
    groups = {}
    for element in elements:
        if element.kind != "mos":
            continue
        drain, gate, source, bulk = element.nets
        parameters = dict(element.parameters)
        if _rank(source) > _rank(drain):
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                parameters[first], parameters[second] = element.parameters.get(second), element.parameters.get(first)
            parameters = {key: value for key, value in parameters.items() if value is not None}
        if not any(terminal(net, shared) for net in (drain, gate, source)):
            continue
        if role(bulk):
            raise MeasureError(f"{element.name}: bulk on signal net {bulk}")
        key = (element.model, drain, gate, source, bulk)
        device = groups.setdefault(key, Device(key, element.model, {"d": drain, "g": gate, "s": source, "b": bulk}))
        words = " ".join(f"{name}={value}" for name, value in parameters.items())
        device.lines.append(f"x{len(device.lines)} d g s b {element.model} {words}")
    return list(groups.values())


def device_deck(header, device, temperature):
    bias = device.bias
    gate = np.linspace(bias["g"] - SPAN, bias["g"] + SPAN, GATE_POINTS)
    drain = np.linspace(bias["d"] - SPAN, bias["d"] + SPAN, DRAIN_POINTS)
    body = np.linspace(bias["b"] - SPAN, bias["b"] + SPAN, BODY_POINTS)
    gate_step, body_step = gate[1] - gate[0], body[1] - body[0]
    lines = [f"* mos fingers on {device.terminals['g']} alone at their operating point", f".include {header}",
             f".param drain={bias['d']:.10g} gate={bias['g']:.10g} body={bias['b']:.10g} drive_g=0 drive_d=0 drive_s=0",
             *device.lines,
             f"vd d 0 dc {{drain}} ac {{drive_d}}",
             f"vg g 0 dc {{gate}} ac {{drive_g}}",
             f"vs s 0 dc {bias['s']:.10g} ac {{drive_s}}",
             f"vb b 0 dc {{body}}",
             # drain noise current read as a voltage across a noiseless transresistance
             "hsense sense 0 vd 1",
             ".options reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames"]

    # gate inside bulk at each drain level. the nested sweep restarts its scale, so the points are
    # written against their count
    for index, level in enumerate(drain):
        lines += [f"alterparam drain={level:.10g}", "reset",
                  f"dc vg {gate[0]:.10g} {gate[-1] + gate_step / 2:.10g} {gate_step:.10g} "
                  f"vb {body[0]:.10g} {body[-1] + body_step / 2:.10g} {body_step:.10g}",
                  "let point = vector(length(v(g)))", "setscale point",
                  f"wrdata dc_{index}.data v(g) v(d) v(b) i(vd)"]
    lines += [f"alterparam drain={bias['d']:.10g}", *admittance_runs("ac")]
    lines += ["alterparam drive_s=0", "reset", f"noise v(sense) vg lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "wrdata noise.data onoise_spectrum"]

    # admittances on a grid of gate, drain and bulk levels about the operating point, for the charges
    for index, (gate_level, drain_level, body_level) in enumerate(CHARGE_GRID):
        lines += [f"alterparam gate={bias['g'] + gate_level * CHARGE_STEP:.10g}",
                  f"alterparam drain={bias['d'] + drain_level * CHARGE_STEP:.10g}",
                  f"alterparam body={bias['b'] + body_level * CHARGE_STEP:.10g}", *admittance_runs(f"charge_{index}")]
    return "\n".join(lines + [".endc", ".end", ""])


def admittance_runs(name):
    """Control lines for one ac run a terminal at the present bias, each writing NAME_PORT.data."""
    lines = []
    for port in "gds":
        others = [f"alterparam drive_{other}=0" for other in "gds" if other != port]
        lines += [*others, f"alterparam drive_{port}=1", "reset", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"wrdata {name}_{port}.data i(vg) i(vd) i(vs)"]
    return lines


def fit_taylor(gate, drain, body, current, center):
    """Taylor coefficients c[m, n, k] of the drain current in vgs^m vds^n vbs^k about the centre, from a
    polynomial fit."""
    offsets = [values - middle for values, middle in zip((gate, drain, body), center)]
    scale = SPAN
    terms = [(m, n, k) for m in range(FIT_ORDER + 1) for n in range(FIT_ORDER + 1) for k in range(FIT_ORDER + 1)
             if m + n + k <= FIT_ORDER]
    basis = np.column_stack([np.prod([(offset / scale) ** power for offset, power in zip(offsets, term)], axis=0)
                             for term in terms])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return {term: value / scale ** sum(term) for term, value in zip(terms, solution) if sum(term) <= TAYLOR_ORDER}


def read_device(folder, device):
    bias = device.bias
    columns = {"v(g)": [], "v(d)": [], "v(b)": [], "i(vd)": []}
    for index in range(DRAIN_POINTS):
        table = read_table(folder, f"dc_{index}.data", "point")
        if len(table.scale) != GATE_POINTS * BODY_POINTS:
            raise MeasureError(f"{table.path}: {len(table.scale)} points, {GATE_POINTS * BODY_POINTS} expected")
        for name, values in columns.items():
            values.append(table.real(name))
    gate, drain, body, current = (np.concatenate(values) for values in columns.values())

    # the drain source's current flows into its positive node, so the channel current is its negative
    taylor = fit_taylor(gate, drain, body, -current, (bias["g"], bias["d"], bias["b"]))
    device.taylor = taylor
    device.current = taylor[(0, 0, 0)]
    device.gm = taylor[(1, 0, 0)]
    device.gds = taylor[(0, 1, 0)]
    device.gmb = taylor[(0, 0, 1)]

    # admittances at the band centre, terminals g d s with the bulk grounded
    small_signal(device, *admittances(folder, "ac"))

    noise = single_point(read_table(folder, "noise.data", "frequency"))
    device.noise = float(noise.real("onoise_spectrum")[0]) ** 2
    device.charges = read_charges(folder)
    return device


def admittances(folder, name):
    """The 3 x 3 admittance matrix of terminals g d s, bulk grounded, from one ac run a terminal."""
    admittance = np.zeros((3, 3), dtype=complex)
    frequency = None
    for column, port in enumerate("gds"):
        table = single_point(read_table(folder, f"{name}_{port}.data", "frequency"))
        frequency = table.scale[0]
        for row, current in enumerate(("i(vg)", "i(vd)", "i(vs)")):
            admittance[row, column] = -table.complex(current)[0]
    return admittance, 2 * math.pi * frequency


def read_charges(folder):
    """Taylor coefficients of the charges of gate, drain and source in vgs^m vds^n vbs^k, orders 2 and 3,
    from the capacitances on the grid. Each capacitance is a derivative of a charge: the gate column
    is d/dvgs, the drain column d/dvds, and the source column is minus the sum of d/dvgs, d/dvds and
    d/dvbs, since moving the source alone moves all three controls."""
    rows = {terminal: [] for terminal in "gds"}
    for index, levels in enumerate(CHARGE_GRID):
        admittance, omega = admittances(folder, f"charge_{index}")
        # the gate resistance is left out as at the operating point, so the charges sit behind it
        capacitance = behind_gate_resistance(admittance)[1].imag / omega
        for row, terminal in enumerate("gds"):
            by_gate, by_drain, by_source = capacitance[row]
            rows[terminal].append((levels, (by_gate, by_drain, -(by_gate + by_drain + by_source))))
    return {terminal: fit_charge(points) for terminal, points in rows.items()}


CHARGE_TERMS = [(m, n, k) for m in range(4) for n in range(4) for k in range(4) if 1 <= m + n + k <= 3]


def fit_charge(points):
    """A cubic charge whose derivatives match the capacitances at the grid points, each point given
    as (levels, (dq/dvgs, dq/dvds, dq/dvbs)), the levels in steps of CHARGE_STEP."""
    basis, values = [], []
    for levels, derivatives in points:
        offsets = [level * CHARGE_STEP for level in levels]
        for variable, derivative in enumerate(derivatives):
            row = []
            for term in CHARGE_TERMS:
                power = term[variable]
                if power == 0:
                    row.append(0.0)
                    continue
                lowered = list(term)
                lowered[variable] -= 1
                row.append(power * np.prod([offset ** p for offset, p in zip(offsets, lowered)]))
            basis.append(row)
            values.append(derivative)
    solution, *_ = np.linalg.lstsq(np.array(basis), np.array(values), rcond=None)
    return {term: float(value) for term, value in zip(CHARGE_TERMS, solution) if sum(term) >= 2}


def behind_gate_resistance(admittance):
    """The gate resistance, the real part of the gate impedance with drain and source shorted, and the
    admittance matrix with it taken off the gate, which reads as the quasi-static device."""
    resistance = max((1 / admittance[0, 0]).real, 0.0)
    impedance = np.linalg.inv(admittance)
    impedance[0, 0] -= resistance
    return resistance, np.linalg.inv(impedance)


def small_signal(device, admittance, omega):
    """Gate resistance, capacitances and transit delay from the device's admittances at one frequency."""
    device.rg, inner = behind_gate_resistance(admittance)

    device.capacitance = tuple(tuple(float(value) for value in row) for row in inner.imag / omega)
    device.cgd = -inner[0, 1].imag / omega
    device.cgs = -inner[0, 2].imag / omega
    device.cgb = inner[0, 0].imag / omega - device.cgs - device.cgd
    device.cdb = inner[1, 1].imag / omega - device.cgd
    device.csb = inner[2, 2].imag / omega - device.cgs
    transfer = inner[1, 0] + 1j * omega * device.cgd
    device.tau = -np.angle(transfer) / omega if device.gm > 0 and abs(transfer) > 0 else 0.0
    return device
