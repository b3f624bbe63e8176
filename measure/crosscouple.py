import os
import re
import subprocess
import sys
from pathlib import Path

from measure.common import MeasureError, main, run_folder
from measure.contributions import noise_sources

ROOT = Path.cwd()
CELL = "lna_core"
GROUND = "vss"
CORE = "xdut.xcore"
GATE = re.compile(r"(^|_)(g[ab][pn])$")
NODE_X = re.compile(r"(^|_)x[pn]$")
OUTPUT = re.compile(r"(^|_)out[pn]$")
MOS_MODEL = re.compile(r"(^|_)[np]mos$")
GATE_NETS = ["gan", "gap", "gbn", "gbp"]
FIGURE = re.compile(r"(\w+) = (\S+)")


# netlist reading

class Statement:
    def __init__(self, first, last, words):
        self.first = first
        self.last = last
        self.name = words[0]
        plain = [word for word in words[1:] if "=" not in word]
        self.parameters = [word for word in words[1:] if "=" in word]
        if self.name[0] == "x":
            self.nodes, self.model = plain[:-1], plain[-1] if plain else ""
        else:
            count = {"m": 4, "c": 2, "r": 2}.get(self.name[0], len(plain))
            self.nodes, self.model = plain[:count], " ".join(plain[count:])

    def line(self, nodes):
        return " ".join([self.name, *nodes, self.model, *self.parameters])


class Netlist:
    def __init__(self, text):
        self.lines = text.split("\n")
        self.subckts = {}
        current = None
        for first, last, words in _statements(self.lines):
            if words[0] == ".subckt":
                current = self.subckts[words[1]] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                current[1].append(Statement(first, last, words))
        if CELL not in self.subckts:
            raise MeasureError(f"no .subckt {CELL} in the netlist")

    def devices(self, cell=CELL, path=(), parents=(), ports=None):
        """Every statement under the cell, with the instance path that leads to it and its nets named
        from the top of the cell (an inner net as path.net)."""
        ports = ports or {}

        def net(name):
            return ports.get(name, ".".join((*path, name)))

        for statement in self.subckts[cell][1]:
            nets = [net(node) for node in statement.nodes]
            if statement.name[0] == "x" and statement.model in self.subckts:
                if statement.model in (*parents, cell):
                    raise MeasureError(f"subckt {statement.model} instantiates itself")
                inner = self.subckts[statement.model][0]
                if len(inner) != len(nets):
                    raise MeasureError(f"{statement.name} has {len(nets)} nodes, {statement.model} {len(inner)}")
                yield from self.devices(statement.model, (*path, statement.name), (*parents, cell),
                                        dict(zip(inner, nets)))
            else:
                yield cell, path, statement, nets

    def nets(self, cell):
        ports, statements = self.subckts[cell]
        return set(ports).union(*(statement.nodes for statement in statements))


def _statements(lines):
    # continuation lines are joined, and comments and case dropped
    words, first = None, None
    for number, line in enumerate(lines):
        text = re.sub(r"\s*=\s*", "=", line.split("$")[0].split(";")[0]).strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and words is not None:
            words += text[1:].split()
            last = number
            continue
        if words:
            yield first, last, words
        words, first, last = text.split(), number, number
    if words:
        yield first, last, words


# coupling capacitors

def coupling_capacitors(netlist):
    """The four cap_cmim between a cascode gate net and node x, each as (cell, statement, gate node, x node)."""
    found = []
    for cell, _, statement, _ in netlist.devices():
        if statement.model != "cap_cmim" or statement.name[0] not in "xc" or len(statement.nodes) != 2:
            continue
        for gate, node in (statement.nodes, statement.nodes[::-1]):
            if GATE.search(gate) and NODE_X.search(node):
                found.append((cell, statement, gate, node))
    if len(found) != 4:
        raise MeasureError(f"{len(found)} coupling capacitors between a cascode gate and node x, 4 expected")

    gates = sorted(GATE.search(gate)[2] for _, _, gate, _ in found)
    if gates != GATE_NETS:
        raise MeasureError(f"coupling capacitors on gates {' '.join(gates)}, each of {' '.join(GATE_NETS)} once expected")
    for _, statement, gate, node in found:
        if gate[-1] == node[-1]:
            raise MeasureError(f"{statement.name} couples {node} to {gate} on its own side")
    return found


def grounded(text):
    """The netlist with each coupling capacitor's node-x terminal moved to the ground net."""
    netlist = Netlist(text)
    lines = list(netlist.lines)
    for cell, statement, _, node in coupling_capacitors(netlist):
        if GROUND not in netlist.nets(cell):
            raise MeasureError(f"no net {GROUND} in subckt {cell} to ground {statement.name}")
        nodes = [GROUND if name == node else name for name in statement.nodes]
        lines[statement.first] = statement.line(nodes)
        for number in range(statement.first + 1, statement.last + 1):
            lines[number] = None
    return "\n".join(line for line in lines if line is not None)


# cascode devices

def cascode_devices(netlist):
    """Instance paths below the cell of the MOS devices between node x and an output."""
    found = []
    for _, path, statement, _ in netlist.devices():
        if statement.name[0] not in "xm" or len(statement.nodes) != 4 or not MOS_MODEL.search(statement.model):
            continue

        # Magic writes drain and source of a finger in either order, so both are taken
        drain, _, source, _ = statement.nodes
        for outer, inner in ((drain, source), (source, drain)):
            if OUTPUT.search(outer) and NODE_X.search(inner):
                found.append(".".join((*path, statement.name)))
    if not found:
        raise MeasureError("no cascode device, a MOS between node x and an output, in the netlist")
    return found


def cascode_share(log, devices):
    total, sources = noise_sources(log)
    power = 0.0
    for device in devices:
        # ngspice names a device inside a subckt call after its whole path and adds its own element
        # name. the path starts at the benches' core instance, so that a bench cell such as the hg
        # driver, whose devices also count from x0, is never taken for the core
        entry = re.compile(rf"(^|\.){re.escape(CORE)}\.{re.escape(device)}(\.[^.]+)?$")
        matches = [name for name in sources if entry.search(name)]
        if len(matches) != 1:
            raise MeasureError(f"{len(matches)} noise entries for cascode device {device}, exactly one expected")
        power += sources[matches[0]] ** 2
    return power / total ** 2


# simulations

def bench_body(bench):
    """A testbench without its title line, its includes made absolute."""
    body = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include fixture.spice", f".include {ROOT}/bench/fixture.spice")
    return body.replace(".include ../circuit/lna.spice", f".include {ROOT}/circuit/lna.spice")


def deck(bench, header, netlist, extra=""):
    body = bench_body(bench)
    body = body.replace(".endc", extra + ".endc")
    if extra:
        # a points-per-summary count makes ngspice list every device's noise
        body, count = re.subn(r"(?m)^(noise .*)$", r"\1 1", body)
        if count != 1:
            raise MeasureError(f"bench {bench} has {count} noise lines, 1 expected")
    # the hg driver comes with the netlist, because the bench lists it among its cells
    return f"* {bench} for the cross-coupling comparison\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)", log):
        raise MeasureError(f"ngspice failed on {folder / name}.sp")
    return log


def figures(command, folder, *options):
    done = subprocess.run([sys.executable, "-m", f"measure.{command}", str(folder), *options],
                          capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(done.stderr.strip() or f"measure.{command} failed on {folder}")
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            raise MeasureError(f"measure.{command} printed '{line}'")
        found[match[1]] = float(match[2])
    return found


def variant(folder, header, cells, devices):
    simulate(folder, "ac", deck("ac", header, cells))
    gain = figures("ac", folder)["gain_hg_db"]
    log = simulate(folder, "noise", deck("noise", header, cells, "setplot noise2\nprint all\n"))
    noise = figures("noise", folder, "--source-ohms", "100")["nf_hg_db"]
    return gain, noise, 100 * cascode_share(log, devices)


def comparison(coupled, grounded):
    (gain_coupled, nf_coupled, share_coupled), (gain_grounded, nf_grounded, share_grounded) = coupled, grounded
    if share_grounded <= 0:
        raise MeasureError(f"cascode noise share grounded is {share_grounded:g} %, no ratio")
    return [
        ("gain_lift_db", gain_coupled - gain_grounded),
        ("m3_share_ratio", share_coupled / share_grounded),
        ("gain_coupled_db", gain_coupled),
        ("nf_coupled_db", nf_coupled),
        ("m3_share_coupled_pct", share_coupled),
        ("gain_grounded_db", gain_grounded),
        ("nf_grounded_db", nf_grounded),
        ("m3_share_grounded_pct", share_grounded),
    ]


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])

    text = netlist.read_text()
    devices = cascode_devices(Netlist(text))
    (folder / "grounded.spice").write_text(grounded(text))
    coupled = variant(folder / "coupled", header, netlist, devices)
    ground = variant(folder / "grounded", header, folder / "grounded.spice", devices)
    return comparison(coupled, ground)


if __name__ == "__main__":
    main("measure.crosscouple", measure)
