import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.common import MeasureError, read_table
from measure.crosscouple import bench_body
from model.lna import SmallSignal
from model.netlist import NODES, role

ROOT = Path.cwd()
MODES = {"hg": 1, "lg": 0}
FREQUENCY = 2e9

# dc sweep about the operating point, in V
SPAN = 0.06
GATE_POINTS = 25
DRAIN_POINTS = 13
BODY_POINTS = 13
FIT_ORDER = 5
TAYLOR_ORDER = 3

# lna_core's ports as the testbench names them
PORTS = {"gp": "xdut.gp", "gn": "xdut.gn", "sp": "xdut.sp", "sn": "xdut.sn", "outp": "outp", "outn": "outn",
         "hg": "hg", "iref": "iref", "vdd": "vdd", "vss": "0"}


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


def group_devices(elements):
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
        if not any(role(net) for net in (drain, gate, source)):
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
    step = gate[1] - gate[0]
    lines = [f"* mos fingers on {device.terminals['g']} alone at their operating point", f".include {header}",
             f".param drain={bias['d']:.10g} drive_g=0 drive_d=0 drive_s=0",
             *device.lines,
             f"vd d 0 dc {{drain}} ac {{drive_d}}",
             f"vg g 0 dc {bias['g']:.10g} ac {{drive_g}}",
             f"vs s 0 dc {bias['s']:.10g} ac {{drive_s}}",
             f"vb b 0 dc {bias['b']:.10g}",
             # drain noise current read as a voltage across a noiseless transresistance
             "hsense sense 0 vd 1",
             ".options reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(drain):
        lines += [f"alterparam drain={level:.10g}", "reset",
                  f"dc vg {gate[0]:.10g} {gate[-1] + step / 2:.10g} {step:.10g}",
                  f"wrdata dc_{index}.data v(g) v(d) i(vd)"]
    body = np.linspace(bias["b"] - SPAN, bias["b"] + SPAN, BODY_POINTS)
    lines += [f"alterparam drain={bias['d']:.10g}", "reset",
              f"dc vb {body[0]:.10g} {body[-1] + (body[1] - body[0]) / 2:.10g} {body[1] - body[0]:.10g}",
              "wrdata body.data i(vd)"]
    sweep = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    for terminal in "gds":
        others = [f"alterparam drive_{other}=0" for other in "gds" if other != terminal]
        lines += [*others, f"alterparam drive_{terminal}=1", "reset", sweep,
                  f"wrdata ac_{terminal}.data i(vg) i(vd) i(vs)"]
    lines += ["alterparam drive_s=0", "reset", f"noise v(sense) vg lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "wrdata noise.data onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_taylor(gate, drain, current, center):
    """Taylor coefficients c[m, n] of the drain current in vgs^m vds^n about the centre, from a polynomial fit."""
    x, y = gate - center[0], drain - center[1]
    scale = SPAN
    terms = [(m, n) for m in range(FIT_ORDER + 1) for n in range(FIT_ORDER + 1) if m + n <= FIT_ORDER]
    basis = np.column_stack([(x / scale) ** m * (y / scale) ** n for m, n in terms])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return {(m, n): value / scale ** (m + n) for (m, n), value in zip(terms, solution) if m + n <= TAYLOR_ORDER}


def read_device(folder, device):
    bias = device.bias
    gate, drain, current = [], [], []
    for index in range(DRAIN_POINTS):
        table = read_table(folder, f"dc_{index}.data", "v-sweep")
        if len(table.scale) != GATE_POINTS:
            raise MeasureError(f"{table.path}: {len(table.scale)} points, {GATE_POINTS} expected")
        gate.append(table.real("v(g)"))
        drain.append(table.real("v(d)"))
        # the drain source's current flows into its positive node, so the channel current is its negative
        current.append(-table.real("i(vd)"))
    gate, drain, current = map(np.concatenate, (gate, drain, current))
    taylor = fit_taylor(gate, drain, current, (bias["g"], bias["d"]))
    device.taylor = taylor
    device.current = taylor[(0, 0)]
    device.gm = taylor[(1, 0)]
    device.gds = taylor[(0, 1)]

    body = read_table(folder, "body.data", "v-sweep")
    if len(body.scale) != BODY_POINTS:
        raise MeasureError(f"{body.path}: {len(body.scale)} points, {BODY_POINTS} expected")
    device.gmb = np.polyfit(body.scale - bias["b"], -body.real("i(vd)"), 3)[-2]

    # admittances at the band centre, terminals g d s with the bulk grounded
    admittance = np.zeros((3, 3), dtype=complex)
    frequency = None
    for column, terminal in enumerate("gds"):
        table = single_point(read_table(folder, f"ac_{terminal}.data", "frequency"))
        frequency = table.scale[0]
        for row, name in enumerate(("i(vg)", "i(vd)", "i(vs)")):
            admittance[row, column] = -table.complex(name)[0]
    small_signal(device, admittance, 2 * math.pi * frequency)

    noise = single_point(read_table(folder, "noise.data", "frequency"))
    device.noise = float(noise.real("onoise_spectrum")[0]) ** 2
    return device


def small_signal(device, admittance, omega):
    """Gate resistance, capacitances and transit delay from the device's admittances at one frequency."""
    # the gate resistance is the real part of the gate impedance with drain and source shorted; it is
    # then taken off the gate so that the rest reads as the quasi-static device
    device.rg = max((1 / admittance[0, 0]).real, 0.0)
    impedance = np.linalg.inv(admittance)
    impedance[0, 0] -= device.rg
    inner = np.linalg.inv(impedance)

    device.cgd = -inner[0, 1].imag / omega
    device.cgs = -inner[0, 2].imag / omega
    device.cgb = inner[0, 0].imag / omega - device.cgs - device.cgd
    device.cdb = inner[1, 1].imag / omega - device.cgd
    device.csb = inner[2, 2].imag / omega - device.cgs
    transfer = inner[1, 0] + 1j * omega * device.cgd
    device.tau = -np.angle(transfer) / omega if device.gm > 0 and abs(transfer) > 0 else 0.0
    return device
