"""Input 1 dB compression point from a stepped single tone at 2.0 GHz.

The transients run on the extracted core at tt and slow_cold in both modes, each in two segments that
run side by side. On the schematic at tt in low-current mode the whole plan runs at the largest step
and at half of it, and in the same segments. Each run is a simulation of its own on one thread, eight
at a time. The script fails when a run fails, when a record lacks a level of the plan, when the gain
never falls 1 dB, when a level is not settled, or when halving the step or splitting the plan moves
the compression point by more than 0.1 dB.

    bench/compression.py               run everything, then compare
    bench/compression.py --schematic   the corners and modes on the schematic, each in one run
    bench/compression.py --read        compare the runs already in build/compression
"""
import argparse
import concurrent.futures
import csv
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from simulation import SimulationError, config_rows, corner_figures, last_words, row_for, signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/compression.toml"
OUT = Path("build/compression")
CORNERS = ["tt", "slow_cold"]
MODES = {"lg": 0, "hg": 1}

# the plan above the reference level of the deck, in dBm of available source power. It ends at
# +2 dBm because the time step shrinks steeply above it: on the schematic at slow_cold in low-current
# mode, the level at +3 dBm took 603,000 time points against 107,000 at +2 dBm
LEVELS = list(range(-14, 3))
STEP_PS = 5.0
HALVED_PS = 2.5

# first level of each segment. The upper one holds fewer levels, since each of them takes two to four
# times the points of a level below -8 dBm
WHOLE = (LEVELS[0],)
SPLIT = (LEVELS[0], -1)
BENCHES = {False: "compression", True: "compression_part"}
FIGURES = ["gain_db", "p1db_dbm", "gain_drift_db", "bias_drift_mv", "level_count", "lowest_dbm", "highest_dbm"]

# what the comparison holds to. A level counts as settled when its gain over the last 20 ns is within
# SETTLED_DB of that over the 20 ns ending at its middle, and every bias node's mean within SETTLED_MV
STEP_TOLERANCE_DB = 0.1
SPLIT_TOLERANCE_DB = 0.1
SETTLED_DB = 0.05
SETTLED_MV = 2.0
AIM_DB = 3.0

# a guard against a hung run only; the bench's own time-out is 300 min
MINUTES = 330


@dataclass(frozen=True)
class Run:
    view: str
    corner: str
    mode: str
    step_ps: float
    split: tuple = WHOLE
    segment: int = 0

    @property
    def case(self):
        return self.view, self.corner, self.mode, self.step_ps, self.split

    @property
    def name(self):
        return f"{self.view}_{self.corner}_{self.mode}_{self.step_ps:g}ps"

    @property
    def folder(self):
        part = f"_part{self.segment + 1}of{len(self.split)}" if len(self.split) > 1 else ""
        return OUT / "runs" / (self.name + part)

    @property
    def bench(self):
        return BENCHES[len(self.split) > 1]

    @property
    def levels(self):
        start = LEVELS.index(self.split[self.segment])
        stop = LEVELS.index(self.split[self.segment + 1]) if self.segment + 1 < len(self.split) else len(LEVELS)
        return LEVELS[start:stop]


def segmented(view, corner, mode, step_ps, split):
    return [Run(view, corner, mode, step_ps, split, segment) for segment in range(len(split))]


def cases(schematic):
    if schematic:
        runs = [run for corner in CORNERS for mode in MODES for run in segmented("schematic", corner, mode, STEP_PS, WHOLE)]
    else:
        runs = [run for corner in CORNERS for mode in MODES for run in segmented("extracted", corner, mode, STEP_PS, SPLIT)]
        runs += segmented("schematic", "tt", "lg", STEP_PS, WHOLE)
    runs += segmented("schematic", "tt", "lg", HALVED_PS, WHOLE)
    return runs + segmented("schematic", "tt", "lg", STEP_PS, SPLIT)


def case_name(case):
    view, corner, mode, step_ps, split = case
    return f"{view}_{corner}_{mode}_{step_ps:g}ps" + (f"_{len(split)}parts" if len(split) > 1 else "")


def wanted(bench):
    rows = config_rows(ROOT, CONFIG)
    names = {}
    for figure in FIGURES:
        if bench == BENCHES[True] and figure == "p1db_dbm":
            continue
        names[figure] = row_for(rows, f"{bench}.{figure}")
    return names


def measure_options(bench):
    """The options of the bench's post line, so that a merge of segments measures as each run did."""
    data = tomllib.loads((ROOT / CONFIG).read_text())
    post = [entry["post"] for entry in data.get("bench", []) if entry.get("name") == bench]
    if len(post) != 1:
        raise SimulationError(f"{CONFIG}: {len(post)} benches named {bench}, one expected")
    words = shlex.split(post[0])
    if words[:3] != ["python3", "-m", "measure.compression"]:
        raise SimulationError(f"{CONFIG}: the post line of {bench} does not run measure.compression")
    return [word for word in words[3:] if word != "--record-only"]


def data_folder(run):
    found = sorted((ROOT / run.folder / "spec" / run.bench).glob(f"{run.corner}_*"))
    if len(found) != 1:
        raise SimulationError(f"{run.folder}: {len(found)} run folders of {run.bench} at {run.corner}, one expected")
    return found[0]


def read(run):
    try:
        names = wanted(run.bench)
        figures = corner_figures(ROOT / run.folder, names.values(), run.corner)
    except SimulationError as error:
        return {"fault": str(error)}
    return {"figures": {figure: figures[row].value for figure, row in names.items()}}


def lead_in(bench):
    options = measure_options(bench)
    if "--lead-in" not in options:
        return 0
    return int(options[options.index("--lead-in") + 1])


def simulate(run):
    step = run.levels[1] - run.levels[0]
    extra = lead_in(run.bench)
    settings = [f"highgain={MODES[run.mode]}", f"maxstep={run.step_ps * 1e-12:.6g}",
                f"first={run.levels[0] - extra * step}", f"step={step}", f"count={len(run.levels) + extra}"]
    arguments = [CONFIG, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1",
                 *[word for setting in settings for word in ("--at", setting)]]
    if run.view == "schematic":
        arguments.append("--schematic")
    start = time.monotonic()
    stdout, stderr, returncode, fault = signoff_sim(ROOT, arguments, run.folder, MINUTES)
    seconds = time.monotonic() - start
    if fault:
        return {"fault": fault, "seconds": seconds}
    result = read(run)
    if result.get("fault"):
        result["fault"] += f" ({last_words(stdout, stderr, returncode)})"
    elif returncode != 0:
        result["fault"] = f"signoff sim exited with {returncode}"
    result["seconds"] = seconds
    return result


def merge(runs, results):
    """Figures of one case from its segments: those of the levels from each run, the compression
    point from all of their records together."""
    faults = [f"{run.folder.name}: {results[run]['fault']}" for run in runs if results[run].get("fault")]
    seconds = [results[run]["seconds"] for run in runs if "seconds" in results[run]]
    timing = {"seconds": max(seconds), "core_seconds": sum(seconds)} if len(seconds) == len(runs) else {}
    if faults:
        return {"fault": "; ".join(faults), **timing}
    if len(runs) == 1:
        return {"figures": results[runs[0]]["figures"], **timing}
    try:
        folders = [data_folder(run) for run in runs]
    except SimulationError as error:
        return {"fault": str(error), **timing}
    command = [sys.executable, "-m", "measure.compression", str(folders[0]),
               *[word for folder in folders[1:] for word in ("--segment", str(folder))], *measure_options(runs[0].bench)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        return {"fault": done.stderr.strip() or f"measure.compression exited with {done.returncode}", **timing}
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            return {"fault": f"measure.compression printed '{line}'", **timing}
        figures[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return {"fault": f"measure.compression gave no {', '.join(missing)}", **timing}
    return {"figures": figures, **timing}


def compare(merged):
    """The reasons the script fails."""
    failures = []
    for case, result in merged.items():
        name = case_name(case)
        if result.get("fault"):
            failures.append(f"FAILED {name}: {result['fault']}")
            continue
        figures = result["figures"]
        if (figures["level_count"] != len(LEVELS) + 1 or abs(figures["lowest_dbm"] - LEVELS[0]) > 0.05
                or abs(figures["highest_dbm"] - LEVELS[-1]) > 0.05):
            failures.append(f"PLAN {name}: {figures['level_count']:.0f} levels from {figures['lowest_dbm']:.2f} to "
                            f"{figures['highest_dbm']:.2f} dBm, where the plan has {len(LEVELS) + 1} up to "
                            f"{LEVELS[-1]} dBm")
        if abs(figures["gain_drift_db"]) > SETTLED_DB or figures["bias_drift_mv"] > SETTLED_MV:
            failures.append(f"UNSETTLED {name}: a level's gain moves {figures['gain_drift_db']:+.3f} dB and a bias "
                            f"node {figures['bias_drift_mv']:.2f} mV from its middle to its end")

    # halving the step, and splitting the plan
    def p1db(case):
        return merged.get(case, {}).get("figures", {}).get("p1db_dbm")

    for case in merged:
        view, corner, mode, step_ps, split = case
        if step_ps == HALVED_PS:
            against, tolerance, change = (view, corner, mode, STEP_PS, split), STEP_TOLERANCE_DB, \
                f"from {STEP_PS:g} ps to {HALVED_PS:g} ps"
        elif split != WHOLE and (view, corner, mode, step_ps, WHOLE) in merged:
            against, tolerance, change = (view, corner, mode, step_ps, WHOLE), SPLIT_TOLERANCE_DB, \
                f"from the whole plan to {len(split)} segments"
        else:
            continue
        if p1db(case) is None or p1db(against) is None:
            failures.append(f"UNDECIDED {case_name(case)}: no compression point to set against {case_name(against)}")
        elif abs(p1db(case) - p1db(against)) > tolerance:
            failures.append(f"UNSTABLE {case_name(case)}: the compression point moves {p1db(case) - p1db(against):+.3f} dB "
                            f"{change}, more than {tolerance} dB")
    return failures


def write(runs, results, merged):
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with open(ROOT / OUT / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["view", "corner", "mode", "step_ps", "segments", *FIGURES, "seconds", "core_seconds", "outcome"])
        for case, result in merged.items():
            figures = result.get("figures", {})
            values = [f"{figures[name]:.6g}" if name in figures else "" for name in FIGURES]
            timing = [f"{result[key]:.0f}" if key in result else "" for key in ("seconds", "core_seconds")]
            table.writerow([*case[:3], f"{case[3]:g}", len(case[4]), *values, *timing,
                            "failed: " + result["fault"] if result.get("fault") else "ran"])

    # every level of every run, as its measurement recorded it
    with open(ROOT / OUT / "levels.csv", "w", newline="") as stream:
        table = None
        for run in runs:
            if results[run].get("fault"):
                continue
            try:
                path = data_folder(run) / "levels.csv"
                with open(path, newline="") as source:
                    rows = list(csv.DictReader(source))
            except (SimulationError, OSError) as error:
                print(f"no level record of {run.folder.name}: {error}")
                continue
            for row in rows:
                if table is None:
                    table = csv.DictWriter(stream, ["run", *row])
                    table.writeheader()
                table.writerow({"run": run.folder.name, **row})


def show(merged):
    print(f"{'view':<10} {'corner':<10} {'mode':<5} {'step':>6} {'parts':>5} {'gain':>7} {'P1dB':>7} {'drift':>7} "
          f"{'bias':>6} {'time':>6} {'cores':>6}")
    for case, result in merged.items():
        view, corner, mode, step_ps, split = case
        where = f"{view:<10} {corner:<10} {mode:<5} {step_ps:>4g}ps {len(split):>5}"
        timing = " ".join(f"{result[key]:>5.0f}s" if key in result else f"{'':>6}" for key in ("seconds", "core_seconds"))
        if result.get("fault"):
            print(f"{where} FAILED {timing}: {result['fault']}")
            continue
        figures = result["figures"]
        print(f"{where} {figures['gain_db']:>7.2f} {figures['p1db_dbm']:>7.2f} {figures['gain_drift_db']:>+7.3f} "
              f"{figures['bias_drift_mv']:>6.2f} {timing}")
    print()
    print(f"{'view':<10} {'corner':<10} {'P1dB low current less high gain':>32}")
    for case in merged:
        view, corner, mode, step_ps, split = case
        if mode != "lg" or step_ps != STEP_PS or (view == "schematic") != (split == WHOLE):
            continue
        values = [merged.get((view, corner, name, step_ps, split), {}).get("figures", {}).get("p1db_dbm") for name in MODES]
        if None in values:
            continue
        difference = values[0] - values[1]
        verdict = "meets" if difference >= AIM_DB else "short of"
        print(f"{view:<10} {corner:<10} {difference:>+29.2f} dB, {verdict} the aim of {AIM_DB:g} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="input 1 dB compression point from a stepped single tone")
    parser.add_argument("--schematic", action="store_true", help="run the corners and modes on the schematic")
    parser.add_argument("--read", action="store_true", help="compare the runs already in build/compression")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1), help="runs at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    runs = cases(arguments.schematic)
    start = time.monotonic()
    if arguments.read:
        results = {run: read(run) for run in runs}
    else:
        # the extracted runs first, the longest of the schematic ones next
        chosen = sorted(runs, key=lambda run: (run.view != "extracted", len(run.split), run.step_ps))
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            pending = {run: pool.submit(simulate, run) for run in chosen}
            results = {run: pending[run].result() for run in runs}
    seconds = time.monotonic() - start

    grouped = {}
    for run in runs:
        grouped.setdefault(run.case, []).append(run)
    merged = {case: merge(parts, results) for case, parts in grouped.items()}
    failures = compare(merged)
    write(runs, results, merged)
    show(merged)
    print()
    for failure in failures:
        print(failure)
    done = sum(1 for result in merged.values() if not result.get("fault"))
    print(f"{done} of {len(merged)} cases gave figures from {len(runs)} runs"
          + ("" if arguments.read else f" in {seconds / 60:.1f} min")
          + f"; see {OUT / 'figures.csv'} and {OUT / 'levels.csv'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
