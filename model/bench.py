import copy
import math
import os
from dataclasses import fields
from pathlib import Path

import numpy as np

from measure.common import MeasureError, main, run_folder
from measure.crosscouple import deck, figures, simulate
from model import lna, sweeps
from model.netlist import bias_network, check_sides, flatten, model_elements, terminal

FREQUENCY = 2e9
TONES = (1.95e9, 2.05e9)
# the tones of the close spacing, whose difference frequency is five times lower
CLOSE = (1.99e9, 2.01e9)
CURVE = np.linspace(1.5e9, 2.5e9, 51)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP not set")
    return float(text)


def characterise(folder, header, netlist, temperature):
    """The half circuit's parameters in both modes, from sweeps of its own devices and passives."""
    elements = flatten(Path(netlist).read_text())
    check_sides(elements)
    shared = bias_network(elements)
    view = model_elements(elements, shared)

    # operating point of the whole lna, then each group of fingers alone about it
    devices = sweeps.group_devices(view, shared)
    nets = sorted({net for device in devices for net in device.terminals.values()} - {"vss"})
    simulate(folder, "op", sweeps.operating_point_deck(header, netlist, nets, temperature))

    # kit resistors and capacitors alone
    passives = {}
    for element in view:
        if element.kind in ("rppd", "cap_cmim"):
            key = sweeps.passive_key(element)
            passives.setdefault(key, sweeps.Passive(element.model, dict(element.parameters)))
    listed = list(passives.values())
    simulate(folder, "passives", sweeps.passives_deck(header, listed, temperature))
    sweeps.read_passives(folder, listed)

    resistors, capacitors = [], []
    for element in view:
        ends = [terminal(net, shared) for net in element.nets[:2]]
        if element.kind == "c":
            capacitors.append(lna.Capacitor(*ends, element.parameters["c"]))
        elif element.kind == "r":
            resistors.append(lna.Resistor(*ends, element.parameters["r"]))
        elif element.kind == "rppd":
            passive = passives[sweeps.passive_key(element)]
            resistors.append(lna.Resistor(*ends, passive.resistance, passive.shunt))
        elif element.kind == "cap_cmim":
            capacitors.append(lna.Capacitor(*ends, passives[sweeps.passive_key(element)].capacitance))
    coils = lna.read_coils(sweeps.ROOT / "circuit" / "lna.spice")

    modes = {}
    for mode in sweeps.MODES:
        bias = sweeps.read_operating_point(folder, mode, nets)
        bias["vss"] = 0.0
        transistors = []
        for index, device in enumerate(devices):
            device.bias = {port: bias[net] for port, net in device.terminals.items()}
            place = Path(folder) / f"device_{mode}_{index}"
            simulate(place, "device", sweeps.device_deck(header, device, temperature))
            sweeps.read_device(place, device)
            parameters = {item.name: copy.copy(getattr(device, item.name)) for item in fields(lna.SmallSignal)}
            transistors.append(lna.Transistor(f"m{index}", *(terminal(device.terminals[name], shared) for name in "dgs"),
                                              **parameters))
        modes[mode] = lna.Parameters(mode, temperature, coils, resistors, capacitors, transistors)
        write_devices(Path(folder) / f"devices_{mode}.csv", devices)
    return modes


def write_devices(path, devices):
    names = ["current", "gm", "gds", "gmb", "tau", "cgs", "cgd", "cgb", "cdb", "csb", "rg", "noise"]
    lines = ["drain,gate,source,fingers,vgs,vds," + ",".join(names) + ",g2,g3,g11,g02"]
    for device in devices:
        bias = device.bias
        values = [getattr(device, name) for name in names]
        values += [device.taylor.get(key, 0.0) for key in ((2, 0, 0), (3, 0, 0), (1, 1, 0), (0, 2, 0))]
        lines.append(",".join([device.terminals["d"], device.terminals["g"], device.terminals["s"],
                               str(len(device.lines)), f"{bias['g'] - bias['s']:.6g}", f"{bias['d'] - bias['s']:.6g}",
                               *(f"{value:.6g}" for value in values)]))
    path.write_text("\n".join(lines) + "\n")


def write_curves(path, parameters):
    lines = ["frequency,gain_db,nf_db"]
    for frequency in CURVE:
        lines.append(f"{frequency:.6g},{lna.gain_db(parameters, frequency):.6g},"
                     f"{lna.noise_figure_db(parameters, frequency):.6g}")
    path.write_text("\n".join(lines) + "\n")


def write_breakdown(path, parameters, low, high):
    """The parts of the lower third-order product, largest first, for the design notes."""
    rows = sorted(lna.breakdown(parameters, low, high), key=lambda row: -abs(row[3]))
    lines = ["device,drain,gate,source,part,kind,share,level_db"]
    for device, part, kind, share, level in rows:
        ends = [":".join(where) if where else "ac ground" for where in (device.d, device.g, device.s)]
        name = part if isinstance(part, str) else f"{part[0]} at {part[1]}"
        lines.append(f"{device.name},{','.join(ends)},{name},{kind},{share:.6g},{level:.6g}")
    path.write_text("\n".join(lines) + "\n")


def transistor_gain(folder, header, netlist):
    place = Path(folder) / "transistors"
    simulate(place, "ac", deck("ac", header, netlist))
    return figures("ac", place)


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = corner_temperature()

    modes = characterise(folder / "model", header, netlist, temperature)
    measured = transistor_gain(folder, header, netlist)

    results = []
    for mode, parameters in modes.items():
        model_gain = lna.gain_db(parameters, FREQUENCY)
        results += [(f"gain_error_{mode}_db", abs(model_gain - measured[f"gain_{mode}_db"])),
                    (f"model_gain_{mode}_db", model_gain),
                    (f"gain_{mode}_db", measured[f"gain_{mode}_db"])]
        write_curves(folder / "model" / f"curves_{mode}.csv", parameters)
        for spacing, tones in (("wide", TONES), ("close", CLOSE)):
            write_breakdown(folder / "model" / f"breakdown_{mode}_{spacing}.csv", parameters, *tones)
    iip3 = {mode: lna.iip3_dbm(modes[mode], *TONES) for mode in modes}
    results += [
        ("iip3_lg_dbm", iip3["lg"]),
        ("iip3_hg_dbm", iip3["hg"]),
        ("iip3_step_db", iip3["lg"] - iip3["hg"]),
        ("gain_step_db", measured["gain_hg_db"] - measured["gain_lg_db"]),
        ("iip3_lg_close_dbm", lna.iip3_dbm(modes["lg"], *CLOSE)),
        ("iip3_hg_close_dbm", lna.iip3_dbm(modes["hg"], *CLOSE)),
        ("model_nf_hg_db", lna.noise_figure_db(modes["hg"], FREQUENCY)),
        ("model_nf_lg_db", lna.noise_figure_db(modes["lg"], FREQUENCY)),
        ("model_rin_hg_ohm", lna.input_impedance(modes["hg"], FREQUENCY).real),
        ("model_rin_lg_ohm", lna.input_impedance(modes["lg"], FREQUENCY).real),
    ]
    for name, value in results:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return results


if __name__ == "__main__":
    main("model.bench", measure)
