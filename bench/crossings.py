import concurrent.futures
import csv
import sys
import time
import tomllib
from pathlib import Path

from simulation import SimulationError, config_rows, corner_figures, last_words, signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
BENCHES = ["ac", "sparam", "power", "startup", "startup_lg"]
PARALLEL = 4
MINUTES = 45
OUT = Path("build/crossings")


def crossings():
    with open(ROOT / CONFIG, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream).get("corner", [])]


def bench_rows(rows, bench, crossing):
    """Rows that one bench run at a crossing must leave, mismatch rows and rows of other corners aside."""
    return [row["name"] for row in rows if row.get("figure", "").startswith(f"{bench}.")
            and not row.get("samples") and crossing in row.get("corners", [crossing])]


def simulate(crossing, bench):
    folder = OUT / "runs" / crossing / bench
    arguments = [CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1"]
    stdout, stderr, returncode, fault = signoff_sim(ROOT, arguments, folder, MINUTES)
    if fault:
        return {"fault": fault}
    result = read(ROOT / folder, crossing, bench)
    if result.get("fault"):
        result["fault"] += f" ({last_words(stdout, stderr, returncode)})"
    elif returncode not in (0, 1):
        result["fault"] = f"signoff sim exited with {returncode}"
    else:
        # signoff sim exits with 1 when a row misses its limit, which is a result at a crossing
        result["missed"] = returncode == 1
    return result


def read(folder, crossing, bench):
    try:
        figures = corner_figures(folder, bench_rows(config_rows(ROOT, CONFIG), bench, crossing), crossing)
    except SimulationError as error:
        return {"fault": str(error)}
    if not figures:
        return {"fault": f"no row of the {bench} bench applies at {crossing}"}
    return {"figures": figures}


def main():
    names = crossings()
    if not names:
        print(f"{CONFIG} defines no corner", file=sys.stderr)
        return 1
    runs = [(crossing, bench) for crossing in names for bench in BENCHES]

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(runs, pool.map(lambda run: simulate(*run), runs)))
    seconds = time.monotonic() - start

    # figures file
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with open(ROOT / OUT / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "bench", "row", "value", "unit", "netlist", "outcome"])
        for (crossing, bench), result in results.items():
            if result.get("fault"):
                table.writerow([crossing, bench, "", "", "", "", "failed: " + result["fault"]])
                continue
            outcome = "ran, a row missed its limit" if result["missed"] else "ran"
            for row, figure in result["figures"].items():
                table.writerow([crossing, bench, row, f"{figure.value:.6g}", figure.unit, figure.netlist, outcome])

    # printed table
    rows = {}
    for bench in BENCHES:
        for crossing in names:
            for row, figure in results[crossing, bench].get("figures", {}).items():
                rows.setdefault(row, {})[crossing] = f"{figure.value:.6g}"
    width = max([len(name) for name in rows] + [len("row")])
    columns = [max(len(name), 10) for name in names]
    print("row".ljust(width), *(name.rjust(size) for name, size in zip(names, columns)))
    for row, values in rows.items():
        print(row.ljust(width), *(values.get(name, "-").rjust(size) for name, size in zip(names, columns)))

    print()
    for (crossing, bench), result in results.items():
        if result.get("missed"):
            print(f"beyond a sign-off limit at {crossing}: a row of {bench}, see {OUT / 'runs' / crossing / bench / 'sim.log'}")
    failed = [(run, result["fault"]) for run, result in results.items() if result.get("fault")]
    for (crossing, bench), fault in failed:
        print(f"FAILED {bench} at {crossing}: {fault}")
    print(f"{len(runs) - len(failed)} of {len(runs)} runs gave figures in {seconds:.0f} s; see {OUT / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
