import concurrent.futures
import csv
import re
import sys
import time
import tomllib
from pathlib import Path

from simulation import last_words, signoff_sim, summary_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
BENCHES = ["ac", "sparam", "power", "startup"]
PARALLEL = 4
MINUTES = 45
OUT = Path("build/crossings")


def crossings():
    with open(ROOT / CONFIG, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream).get("corner", [])]


def simulate(crossing, bench):
    folder = OUT / "runs" / crossing / bench
    arguments = [CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1"]
    stdout, stderr, returncode, fault = signoff_sim(ROOT, arguments, folder, MINUTES)
    if fault:
        return {"fault": fault}
    result = read(stdout, crossing, bench)
    if result is None:
        return {"fault": last_words(stdout, stderr, returncode)}
    if returncode not in (0, 1) and not result.get("fault"):
        result["fault"] = f"signoff sim exited with {returncode}"
    return result


def read(text, crossing, bench):
    label = f"{bench} {crossing}: "
    summaries = [line[len(label):] for line in text.splitlines() if line.startswith(label)]
    if len(summaries) != 1:
        return None
    figures = summary_figures(summaries[0])
    if figures is None:
        return {"fault": summaries[0]}

    missed, unmeasured = [], []
    for name, status, detail in re.findall(r"(?m)^row (\w+), ([^:]+): (.*)$", text):
        if status.startswith("missed"):
            missed.append(f"{name} {detail.split(' at ')[0]}")
        elif not status.startswith(("met", "measured")):
            unmeasured.append(f"{name} {status}: {detail}")
    if unmeasured:
        return {"fault": "; ".join(unmeasured)}

    netlist = re.search(r"(?m)^Not a sign-off\. (\w+)", text)
    return {"figures": figures, "missed": missed, "netlist": netlist[1].lower() if netlist else "unknown"}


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
        table.writerow(["crossing", "bench", "figure", "value", "netlist", "outcome"])
        for (crossing, bench), result in results.items():
            if result.get("fault"):
                table.writerow([crossing, bench, "", "", "", "failed: " + result["fault"]])
                continue
            for figure, value in result["figures"].items():
                table.writerow([crossing, bench, figure, value, result["netlist"], "ran"])

    # printed table
    rows = {}
    for bench in BENCHES:
        for crossing in names:
            for figure, value in results[crossing, bench].get("figures", {}).items():
                rows.setdefault(f"{bench}.{figure}", {})[crossing] = value
    width = max([len(name) for name in rows] + [len("figure")])
    columns = [max(len(name), 10) for name in names]
    print("figure".ljust(width), *(name.rjust(size) for name, size in zip(names, columns)))
    for figure, values in rows.items():
        print(figure.ljust(width), *(values.get(name, "-").rjust(size) for name, size in zip(names, columns)))

    print()
    for (crossing, bench), result in results.items():
        for line in result.get("missed", []):
            print(f"beyond its sign-off limit at {crossing}: {line}")
    failed = [(run, result["fault"]) for run, result in results.items() if result.get("fault")]
    for (crossing, bench), fault in failed:
        print(f"FAILED {bench} at {crossing}: {fault}")
    print(f"{len(runs) - len(failed)} of {len(runs)} runs gave figures in {seconds:.0f} s; see {OUT / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
