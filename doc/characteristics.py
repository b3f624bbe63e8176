import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import simulation  # noqa: E402
CONFIG = ROOT / "signoff" / "lna.toml"
VALUES = ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv"
OUTPUT = ROOT / "doc" / "characteristics.rst"
TYPICAL = "tt"
NETLISTS = {"extracted": "extracted layout", "schematic": "schematic"}
CONFIGURED = "configured"
STATISTIC = re.compile(r"\bof (\d+) samples\b")


class TableError(Exception):
    pass


@dataclass
class Point:
    where: str
    value: float
    netlist: str


def entries(config, key):
    """Every entry under key of a configuration and of the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: file missing")
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += entries(ROOT / name, key)
    return found + data.get(key, [])


def rows(config):
    return entries(config, "spec")


def netlist_names(config):
    """signoff records a sign-off run's netlists as configured, which are extracted only where every
    cell of the configuration has a layout."""
    unlaid = [cell.get("name", "?") for cell in entries(config, "cell") if not cell.get("layout")]
    names = dict(NETLISTS)
    if not unlaid:
        names[CONFIGURED] = NETLISTS["extracted"]
    return names, unlaid


def read_values(path):
    if not Path(path).is_file():
        raise TableError(f"{path}: file missing, run signoff run {CONFIG.relative_to(ROOT)} first")
    try:
        record = simulation.read_values(path)
    except simulation.SimulationError as error:
        raise TableError(str(error)) from None
    values = {}
    for row, points in record.items():
        for where, figure in points:
            if figure.netlist not in (*NETLISTS, CONFIGURED):
                raise TableError(f"{path}: row {row}, netlist '{figure.netlist}' is none of "
                                 f"{', '.join((*NETLISTS, CONFIGURED))}")
            values.setdefault(row, []).append(Point(where, figure.value, figure.netlist))
    return values


def sampled(point):
    """A point of a mismatch sample or of a statistic over the samples, not of a corner."""
    return " sample " in f" {point.where} " or bool(STATISTIC.search(point.where))


def spread(points):
    """Least, typical and greatest value. Typical is the tt corner, or the mean over mismatch samples,
    and None for a row judged only at corners other than tt."""
    values = [point.value for point in points]
    corners = [point.value for point in points if point.where == TYPICAL]
    if len(corners) == 1:
        typical = corners[0]
    elif all(sampled(point) for point in points):
        typical = sum(values) / len(values)
    else:
        typical = None
    return min(values), typical, max(values)


def taken_over(row, points):
    """What was run for a row, and what its minimum, typical and maximum are."""
    if row.get("statistic"):
        counts = {match[1] for match in (STATISTIC.search(point.where) for point in points) if match}
        if len(counts) != 1 or any(not STATISTIC.search(point.where) for point in points):
            raise TableError(f"row {row['name']}: no sample count in '{points[0].where}'")
        count = counts.pop()
        if row["statistic"] == "3sigma" and len(points) == 2:
            return (f"{count} mismatch samples at {TYPICAL}, minimum and maximum the mean less and plus three sigma, "
                    "typical the mean")
        return f"{count} mismatch samples at {TYPICAL}, {row['statistic']} of the samples"
    samples = [point for point in points if " sample " in f" {point.where} "]
    if samples:
        if len(samples) != len(points):
            raise TableError(f"row {row['name']}: mismatch samples mixed with corners")
        return (f"{len(samples)} mismatch samples at {TYPICAL}, minimum and maximum the least and greatest sample, "
                "typical the mean")
    if len(points) == 1:
        return f"{points[0].where} only"
    if not any(point.where == TYPICAL for point in points):
        return f"{len(points)} corners ({', '.join(point.where for point in points)}), no typical"
    return f"{len(points)} corners, typical at {TYPICAL}"


def source(row, points, names=NETLISTS, unlaid=()):
    netlists = sorted({point.netlist for point in points})
    if len(netlists) != 1:
        raise TableError(f"row {row['name']}: values from both {' and '.join(netlists)}")
    if netlists[0] not in names:
        raise TableError(f"row {row['name']}: configured netlists, but {', '.join(unlaid)} has no layout")
    netlist = names[netlists[0]]
    if row["figure"].startswith("model.gain_error"):
        return f"model against the {netlist}"
    if row["figure"].startswith("model."):
        return f"model, from the {netlist}'s devices"
    return netlist


def limit(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    if row.get("statistic"):
        words.append(f"({row['statistic']})")
    if row.get("stretch"):
        words.append("(stretch)")
    return " ".join(words)


def text(words):
    """Words for a table cell, with the marks that reStructuredText would read as markup escaped."""
    return re.sub(r"([|*`_\\])", r"\\\1", words)


def table(config, values_path, run):
    values = read_values(values_path)
    names, unlaid = netlist_names(config)
    lines = [".. generated by doc/characteristics.py from the values.csv of the run named below, do not edit",
             "", f"Run: {run}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 14 26 11 8 8 8 5 12 18", "",
             "   * - Row", "     - Condition", "     - Limit", "     - Minimum", "     - Typical", "     - Maximum",
             "     - Unit", "     - From", "     - Taken over"]
    for row in rows(config):
        points = values.get(row["name"])
        if not points:
            raise TableError(f"{values_path}: no value for row {row['name']}")
        least, typical, greatest = spread(points)
        lines += [f"   * - {row['name']}", f"     - {text(row.get('about', ''))}", f"     - {limit(row)}",
                  f"     - {least:.4g}", f"     - {'-' if typical is None else f'{typical:.4g}'}", f"     - {greatest:.4g}",
                  f"     - {row.get('unit', '')}", f"     - {source(row, points, names, unlaid)}",
                  f"     - {taken_over(row, points)}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="doc/characteristics.py")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--run", required=True, help="the run that wrote the values, in words")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    try:
        Path(arguments.output).write_text(table(CONFIG, arguments.values, arguments.run))
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"doc/characteristics.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
