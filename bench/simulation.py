import csv
import math
import os
import signal
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

VALUES = Path("spec") / "values.csv"


class SimulationError(Exception):
    pass


@dataclass
class Figure:
    value: float
    unit: str
    netlist: str


def signoff_sim(root, arguments, folder, minutes):
    """One signoff sim run into its own folder, its log kept there. A run that takes longer than
    minutes is killed with the ngspice below it. Returns stdout, stderr, the exit status and a fault."""
    command = ["signoff", "sim", *arguments, "--out", str(folder)]
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except OSError as error:
        return "", "", None, str(error)
    try:
        stdout, stderr = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return "", "", None, f"no result within {minutes} min"
    (Path(root) / folder).mkdir(parents=True, exist_ok=True)
    (Path(root) / folder / "sim.log").write_text(stdout + stderr)
    return stdout, stderr, process.returncode, None


def last_words(stdout, stderr, returncode):
    words = (stderr or stdout).strip().splitlines()
    return words[-1] if words else f"signoff sim exited with {returncode} and printed nothing"


def config_rows(root, config):
    """Every spec row of a configuration and of the files it includes, in order."""
    path = Path(root) / config
    if not path.is_file():
        raise SimulationError(f"{path}: file missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += config_rows(root, name)
    return found + data.get("spec", [])


def row_for(rows, figure):
    """The name of the plain row (no mismatch samples) that holds a bench figure."""
    names = [row["name"] for row in rows if row.get("figure") == figure and not row.get("samples")]
    if not names:
        raise SimulationError(f"no row holds {figure}")
    return names[0]


def read_values(path):
    """The values.csv that signoff sim leaves in its run folder, as row -> [(where, Figure)]."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: file missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SimulationError(f"{path}: header is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise SimulationError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise SimulationError(f"{path}:{number}: unparsed value '{line['value']}'") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path}:{number}: {line['row']} is {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], Figure(value, line["unit"], line["netlist"])))
    return values


def corner_figures(folder, rows, corner):
    """The value of each named row at one corner (with any --at settings after it), from the run folder's
    values.csv. A row with no value there, or with more than one, fails."""
    path = Path(folder) / VALUES
    values = read_values(path)
    found = {}
    for row in rows:
        points = [figure for where, figure in values.get(row, []) if where.split(" ")[0] == corner]
        if not points:
            raise SimulationError(f"{path}: no value for row {row} at {corner}")
        if len(points) > 1:
            raise SimulationError(f"{path}: {len(points)} values for row {row} at {corner}, one expected")
        found[row] = points[0]
    return found
