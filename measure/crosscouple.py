"""Gain, noise figure and cascode noise share with the cross-coupling and with the cascode gates grounded at RF."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.common import MeasureError, report
from measure.contributions import share

ROOT = Path.cwd()
STDCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COUPLING = re.compile(r"(?im)^(xcc\w+) +(\S+) +(\S+) +(cap_cmim\b.*)$")


def grounded(netlist):
    # each coupling capacitor is moved from the opposite source to vss, so the parts stay the same
    text, count = COUPLING.subn(lambda match: f"{match[1]} {match[3]} vss {match[4]}", netlist)
    if count != 4:
        raise MeasureError(f"{count} coupling capacitors found in the netlist, 4 expected")
    return text


def deck(bench, header, netlist, extra=""):
    body = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include fixture.spice", f".include {ROOT}/bench/fixture.spice")
    body = body.replace(".include ../circuit/lna.spice", f".include {ROOT}/circuit/lna.spice")
    body = body.replace(".endc", extra + ".endc")
    if extra:
        # a points-per-summary count makes ngspice list every device's noise
        body, count = re.subn(r"(?m)^(noise .*)$", r"\1 1", body)
        if count != 1:
            raise MeasureError(f"bench {bench} has {count} noise lines, 1 expected")
    return f"* {bench} for the cross-coupling comparison\n.include {header}\n.include {netlist}\n.include {STDCELLS}\n{body}"


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|.*[Tt]imestep too small)", log):
        raise MeasureError(f"ngspice failed on {folder / name}.sp")
    return log


def variant(folder, header, netlist):
    log = simulate(folder, "ac", deck("ac", header, netlist))
    gain = re.search(r"(?m)^gain_hg_db\s*=\s*(\S+)", log)
    if not gain:
        raise MeasureError(f"no gain_hg_db in {folder}/ac.log")
    log = simulate(folder, "noise", deck("noise", header, netlist, "setplot noise2\nprint all\n"))
    figure = subprocess.run([sys.executable, "-m", "measure.noise", str(folder), "--source-ohms", "100"],
                            capture_output=True, text=True)
    if figure.returncode:
        raise MeasureError(figure.stderr.strip())
    noise = float(figure.stdout.split("=")[1])
    return float(gain[1]), noise, 100 * share(log, r"\.xcascode\.xm3")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    (folder / "grounded.spice").write_text(grounded(netlist.read_text()))
    figures = []
    for name, cells in (("coupled", netlist), ("grounded", folder / "grounded.spice")):
        gain, noise, cascode = variant(folder / name, header, cells)
        figures += [(f"gain_{name}_db", gain), (f"nf_{name}_db", noise), (f"m3_share_{name}_pct", cascode)]
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"crosscouple: {error}", file=sys.stderr)
        sys.exit(1)
