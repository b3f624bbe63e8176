import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
BAD_CHARACTER = re.compile(r"[^0-9eE.+\-\s]")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, scale, vectors):
        self.path = path
        self.scale = scale
        self.vectors = vectors

    def names(self):
        return list(self.vectors)

    def real(self, name):
        values = self._vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {name} is complex, a real vector was expected")
        return values

    def complex(self, name):
        values = self._vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: {name} is real, a complex vector was expected")
        return values

    def _vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: vector {name} missing")
        return self.vectors[name]


def read_table(folder, filename, scale_name):
    path = Path(folder) / filename
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file empty")

    # header
    names = [name.lower() for name in lines[0].split()]
    if not names or NUMBER.fullmatch(names[0]):
        raise MeasureError(f"{path}: no header line (wr_vecnames not set)")
    if names[0] != scale_name:
        raise MeasureError(f"{path}: scale is {names[0]}, not {scale_name}")
    groups = _group_columns(path, names)

    # rows
    body = lines[1:]
    if not body:
        raise MeasureError(f"{path}: no data rows")
    for number, line in enumerate(body, start=2):
        count = len(line.split())
        if count != len(names):
            raise MeasureError(f"{path}:{number}: {count} fields where the header has {len(names)}")
    text = "\n".join(body)
    if BAD_CHARACTER.search(text):
        _reject(path, names, body)
    try:
        data = np.array(text.split(), dtype=float).reshape(len(body), len(names))
    except ValueError:
        _reject(path, names, body)
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}:{row + 2}: {names[column]} overflows")

    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {scale_name} decreases")

    vectors = {}
    for name, column, width in groups:
        if width == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    return Table(path, scale, vectors)



def read_transient(folder, filename, largest_step):
    """A transient table whose time steps are all within largest_step, in seconds."""
    table = read_table(folder, filename, "time")
    step = float(np.max(np.diff(table.scale))) if len(table.scale) > 1 else np.inf
    if step > largest_step:
        raise MeasureError(f"{table.path}: time step of {step:.6g} s, more than {largest_step:g} s")
    return table

def _reject(path, names, body):
    for number, line in enumerate(body, start=2):
        for column, field in enumerate(line.split()):
            if NOT_FINITE.fullmatch(field):
                raise MeasureError(f"{path}:{number}: {names[column]} is {field}")
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: unparsed field '{field}'")
    raise MeasureError(f"{path}: unparsed data")


def _group_columns(path, names):
    # wrdata writes a complex vector as two columns under the same name
    groups = []
    column = 1
    while column < len(names):
        name = names[column]
        width = 1
        while column + width < len(names) and names[column + width] == name:
            width += 1
        if width > 2 or name == names[0] or any(name == group[0] for group in groups):
            raise MeasureError(f"{path}: vector {name} written more than once")
        groups.append((name, column, width))
        column += width
    return groups


# windows

def windows(gate, low=0.5, high=math.inf):
    inside = (gate >= low) & (gate < high)
    edges = np.diff(inside.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    stops = list(np.flatnonzero(edges == -1) + 1)
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        stops.append(len(gate))
    return [slice(start, stop) for start, stop in zip(starts, stops)]


def one_window(table, gate, name, takes):
    """The one window of gate at or above 0.5 whose level at its middle sample takes() accepts; the
    level is read at the middle, so a sample on an edge joins its window."""
    found = [window for window in windows(gate, 0.5) if takes(gate[(window.start + window.stop - 1) // 2])]
    if len(found) != 1:
        raise MeasureError(f"{table.path}: {len(found)} {name} windows, exactly one expected")
    return found[0]


def window_mode(time, hg, window):
    middle = 0.5 * (time[window.start] + time[window.stop - 1])
    level = np.interp(middle, time, hg)
    return "hg" if level > 0.5 * np.max(hg) else "lg"


def mode_windows(table):
    time = table.scale
    found = windows(table.real("gate"))
    if not found:
        raise MeasureError(f"{table.path}: gate never reaches 0.5, no window")
    hg = table.real("hg")
    return [(window, window_mode(time, hg, window)) for window in found]


def time_mean(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError(f"window at {time[0]:.6g} s has no length")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / (2 * span))


# fits

def tone_amplitude(time, values, frequency, points_per_period=32):
    span = time[-1] - time[0]
    count = max(math.ceil(span * frequency * points_per_period) + 1, len(time))
    grid = np.linspace(time[0], time[-1], count)
    samples = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * (grid - grid[0])
    basis = np.column_stack([np.ones(count), np.sin(phase), np.cos(phase)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return math.hypot(coefficients[1], coefficients[2])


def band(frequency, low, high, path):
    # sweep points land a few ulps off their nominal values
    slack = 1e-9 * max(abs(low), abs(high))
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(
            f"{path}: data cover {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not {low:.6g} to {high:.6g} Hz")
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if not inside.any():
        raise MeasureError(f"{path}: no point from {low:.6g} to {high:.6g} Hz")
    return inside


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def command_parser(prog):
    parser = Parser(prog=prog)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    return parser


def finite_float(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def run_folder(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder}: not a folder")
    return Path(folder)


def report(figures):
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))


def guarded(prog, action, strict=True):
    """Runs the action, and turns any failure into one line on stderr and exit status 1. Strict
    arithmetic makes a division by zero or an overflow a failure as well."""
    try:
        with np.errstate(**({"divide": "raise", "over": "raise", "invalid": "raise", "under": "ignore"} if strict else {})):
            action()
    except Exception as error:
        reason = str(error) if isinstance(error, MeasureError) else f"{type(error).__name__}: {error}"
        print(f"{prog}: {' '.join(reason.split())}", file=sys.stderr)
        sys.exit(1)


def main(prog, measure):
    guarded(prog, lambda: report(measure(command_parser(prog), sys.argv[1:])))
