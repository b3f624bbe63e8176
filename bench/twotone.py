"""Two-tone transients beside the model at the same tones.

The transients run on the extracted core at the four corners, in both modes, at both tone spacings
(1.95 and 2.05 GHz, and 1.99 and 2.01 GHz), with a largest step of 1 ps; one of them again at 0.5 ps,
and the schematic at tt in both modes at both steps. The model bench runs on the same netlists. Each
transient is a run of its own on one thread, longest first, eight at a time. The script fails when a
run fails, when halving the step moves an intercept by more than 0.5 dB, when a record is not settled,
when the model is more than 1 dB from a transient, or when the model's step between the modes is more
than 0.5 dB from the transients'.

    bench/twotone.py            run everything, then compare
    bench/twotone.py --models   run the model again and compare it with the transients already there
    bench/twotone.py --spacing close   run the transients of one spacing and the model again
    bench/twotone.py --read     compare the runs already in build/twotone
"""
import argparse
import concurrent.futures
import csv
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from simulation import SimulationError, config_rows, corner_figures, last_words, row_for, signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/twotone.toml"
OUT = Path("build/twotone")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
MODES = {"lg": 0, "hg": 1}

# bench, tones and record of each spacing: two periods of the spacing, 20 ns of the wide and 100 ns
# of the close one. The close record starts later, since its intercept still moved by 0.15 dB over
# a record from 40 to 140 ns at tt in low-current mode
SPACINGS = {
    "wide": ("twotone", (1.95e9, 2.05e9), ("40n", "60n")),
    "close": ("twotone_close", (1.99e9, 2.01e9), ("140n", "240n")),
}
STEP_PS = 1.0
HALVED_PS = 0.5
TRANSIENT_FIGURES = ["iip3_dbm", "iip3_drift_db", "bias_drift_mv"]
MODEL = "model"

# what the comparison holds to. A record counts as settled when its last period of the tone spacing
# gives the intercept within 0.1 dB of its first, and every bias node's mean within 1 mV
STEP_TOLERANCE_DB = 0.5
MODEL_TOLERANCE_DB = 1.0
MODE_STEP_TOLERANCE_DB = 0.5
SETTLED_DB = 0.1
SETTLED_MV = 1.0

# a guard against a hung run only; an extracted close-spacing run takes about half an hour
MINUTES = 150


@dataclass(frozen=True)
class Run:
    view: str
    corner: str
    mode: str
    spacing: str
    step_ps: float

    @property
    def folder(self):
        return OUT / "runs" / f"{self.view}_{self.corner}_{self.mode}_{self.spacing}_{self.step_ps:g}ps"


def transient_runs():
    runs = [Run("extracted", corner, mode, spacing, STEP_PS)
            for spacing in SPACINGS for corner in CORNERS for mode in MODES]
    runs.append(Run("extracted", "tt", "lg", "wide", HALVED_PS))
    runs += [Run("schematic", "tt", mode, "wide", step) for mode in MODES for step in (STEP_PS, HALVED_PS)]
    return runs


def model_runs():
    return [("extracted", corner) for corner in CORNERS] + [("schematic", "tt")]


def model_folder(view, corner):
    return OUT / "runs" / f"model_{view}_{corner}"


def model_figure(mode, spacing):
    return f"iip3_{mode}_dbm" if spacing == "wide" else f"iip3_{mode}_close_dbm"


def wanted(bench):
    """Figure name and row name of each figure that a bench must leave in its values.csv."""
    rows = config_rows(ROOT, CONFIG)
    if bench == MODEL:
        figures = [model_figure(mode, spacing) for spacing in SPACINGS for mode in MODES]
    else:
        figures = TRANSIENT_FIGURES
    return {figure: row_for(rows, f"{bench}.{figure}") for figure in figures}


def read(folder, bench, corner):
    try:
        names = wanted(bench)
        figures = corner_figures(folder, names.values(), corner)
    except SimulationError as error:
        return {"fault": str(error)}
    return {"figures": {figure: figures[row].value for figure, row in names.items()}}


def simulate(bench, corner, folder, settings=(), view="extracted"):
    arguments = [CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                 *[word for setting in settings for word in ("--at", setting)]]
    if view == "schematic":
        arguments.append("--schematic")
    start = time.monotonic()
    stdout, stderr, returncode, fault = signoff_sim(ROOT, arguments, folder, MINUTES)
    seconds = time.monotonic() - start
    if fault:
        return {"fault": fault, "seconds": seconds}
    result = read(ROOT / folder, bench, corner)
    if result.get("fault"):
        result["fault"] += f" ({last_words(stdout, stderr, returncode)})"
    elif returncode != 0:
        result["fault"] = f"signoff sim exited with {returncode}"
    result["seconds"] = seconds
    return result


def transient(run):
    bench, (low, high), (start, stop) = SPACINGS[run.spacing]
    settings = [f"highgain={MODES[run.mode]}", f"maxstep={run.step_ps * 1e-12:.6g}",
                f"low={low:.6g}", f"high={high:.6g}", f"start={start}", f"stop={stop}"]
    return simulate(bench, run.corner, run.folder, settings, run.view)


def stored(run):
    return read(ROOT / run.folder, SPACINGS[run.spacing][0], run.corner)


def compare(transients, models):
    """Rows of the comparison, and the reasons the script fails."""
    failures = []
    for run, result in transients.items():
        if result.get("fault"):
            failures.append(f"FAILED {run.folder.name}: {result['fault']}")
            continue
        figures = result["figures"]
        if abs(figures["iip3_drift_db"]) > SETTLED_DB or figures["bias_drift_mv"] > SETTLED_MV:
            failures.append(f"UNSETTLED {run.folder.name}: the intercept moves {figures['iip3_drift_db']:+.2f} dB "
                            f"and a bias node {figures['bias_drift_mv']:.2f} mV from the first period to the last")
    for (view, corner), result in models.items():
        if result.get("fault"):
            failures.append(f"FAILED model {view} {corner}: {result['fault']}")

    def figure(run):
        result = transients.get(run, {})
        return result.get("figures", {}).get("iip3_dbm")

    # halving the step
    for run in transients:
        if run.step_ps != HALVED_PS:
            continue
        coarse, fine = figure(Run(run.view, run.corner, run.mode, run.spacing, STEP_PS)), figure(run)
        if None not in (coarse, fine) and abs(fine - coarse) > STEP_TOLERANCE_DB:
            failures.append(f"UNSTABLE {run.folder.name}: the intercept moves {fine - coarse:+.2f} dB "
                            f"from {STEP_PS:g} ps, more than {STEP_TOLERANCE_DB} dB")

    # the model beside each transient at the longer step, and the step between the modes
    rows = []
    for view, corner in models:
        for spacing in SPACINGS:
            pairs = {}
            for mode in MODES:
                measured = figure(Run(view, corner, mode, spacing, STEP_PS))
                predicted = models[view, corner].get("figures", {}).get(model_figure(mode, spacing))
                if measured is None or predicted is None:
                    continue
                pairs[mode] = measured, predicted
                rows.append([view, corner, spacing, mode, measured, predicted, MODEL_TOLERANCE_DB])
            if len(pairs) == 2:
                rows.append([view, corner, spacing, "lg-hg", pairs["lg"][0] - pairs["hg"][0],
                             pairs["lg"][1] - pairs["hg"][1], MODE_STEP_TOLERANCE_DB])
    for row in rows:
        difference = row[5] - row[4]
        row[6:] = [difference, "agrees" if abs(difference) <= row[6] else "apart"]
        if row[-1] == "apart":
            failures.append(f"APART {row[0]} {row[1]} {row[2]} {row[3]}: the model is {difference:+.2f} dB "
                            f"from the transient")
    return rows, failures


# the model's third-order product by device and by the node whose second-order voltage it mixes with
DEVICES = {"g": "M1", "ga": "M3 section A", "gb": "M3 section B"}
VIA = {"x": "node x", "ga": "cascode gates", "gb": "cascode gates", "s": "M1 source", "g": "M1 gate",
       "out": "output", "sh": "tank shunt"}


def device_group(drain, gate, source):
    if {drain.split(":")[0], source.split(":")[0]} == {"sh"} and drain != source:
        return "shunt switch"
    return DEVICES.get(gate.split(":")[0], "bias switches")


def breakdown(path):
    """The shares of one breakdown file summed by device and by the part it comes from: own cubic terms,
    or second-order terms mixing with the voltage at a node. A node behind a gate resistance counts as
    the gate of its device."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: file missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"device", "drain", "gate", "source", "part", "kind", "share"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise SimulationError(f"{path}: no header with the columns {', '.join(sorted(needed))}")
        rows = list(reader)
    gates = {row["device"]: row["gate"].split(":")[0] for row in rows}
    totals = {}
    for number, row in enumerate(rows, start=2):
        try:
            share = float(row["share"])
        except (TypeError, ValueError):
            raise SimulationError(f"{path}:{number}: unparsed share '{row['share']}'") from None
        device = device_group(row["drain"], row["gate"], row["source"])
        if row["part"] == "own":
            via = "own terms"
        else:
            words = row["part"].split(" at ")
            if len(words) != 2 or words[0] not in ("sum", "difference"):
                raise SimulationError(f"{path}:{number}: unknown part '{row['part']}'")
            node = words[1]
            if node.startswith("gate:"):
                node = gates.get(node[len("gate:"):], node)
            via = f"{words[0]} at {VIA.get(node, 'other nodes')}"
        key = (device, via, row["kind"])
        totals[key] = totals.get(key, 0.0) + share
    return totals


def write_breakdowns(models):
    rows = []
    for (view, corner), result in models.items():
        if result.get("fault"):
            continue
        for mode in MODES:
            for spacing in SPACINGS:
                found = sorted(Path(ROOT / model_folder(view, corner) / "spec" / MODEL).glob(
                    f"{corner}*/model/breakdown_{mode}_{spacing}.csv"))
                if len(found) != 1:
                    raise SimulationError(f"{model_folder(view, corner)}: {len(found)} breakdowns of {mode} "
                                          f"{spacing}, one expected")
                for (device, via, kind), share in breakdown(found[0]).items():
                    rows.append([view, corner, mode, spacing, device, via, kind, f"{share:.4g}"])
    with open(ROOT / OUT / "breakdown.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["view", "corner", "mode", "spacing", "device", "via", "kind", "share"])
        table.writerows(rows)


def write(transients, rows):
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with open(ROOT / OUT / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["view", "corner", "mode", "spacing", "step_ps", *TRANSIENT_FIGURES, "seconds", "outcome"])
        for run, result in transients.items():
            where = [run.view, run.corner, run.mode, run.spacing, f"{run.step_ps:g}"]
            figures = result.get("figures", {})
            values = [f"{figures[name]:.6g}" if name in figures else "" for name in TRANSIENT_FIGURES]
            seconds = f"{result['seconds']:.0f}" if "seconds" in result else ""
            table.writerow(where + values + [seconds, "failed: " + result["fault"] if result.get("fault") else "ran"])
    with open(ROOT / OUT / "comparison.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["view", "corner", "spacing", "mode", "transient_dbm", "model_dbm", "difference_db", "outcome"])
        for view, corner, spacing, mode, measured, predicted, difference, outcome in rows:
            table.writerow([view, corner, spacing, mode, f"{measured:.6g}", f"{predicted:.6g}", f"{difference:+.4f}",
                            outcome])


def show(transients, rows):
    print(f"{'run':<36} {'IIP3':>7} {'drift':>7} {'bias':>7} {'time':>6}")
    for run, result in transients.items():
        if result.get("fault"):
            print(f"{run.folder.name:<36} FAILED: {result['fault']}")
            continue
        figures = result["figures"]
        seconds = f"{result['seconds']:.0f}s" if "seconds" in result else "stored"
        print(f"{run.folder.name:<36} {figures['iip3_dbm']:>7.2f} {figures['iip3_drift_db']:>+7.2f} "
              f"{figures['bias_drift_mv']:>7.2f} {seconds:>6}")
    print()
    print(f"{'view':<10} {'corner':<10} {'spacing':<8} {'mode':<6} {'transient':>9} {'model':>7} {'difference':>10}")
    for view, corner, spacing, mode, measured, predicted, difference, outcome in rows:
        print(f"{view:<10} {corner:<10} {spacing:<8} {mode:<6} {measured:>9.2f} {predicted:>7.2f} "
              f"{difference:>+10.2f} {outcome}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-tone transients beside the model")
    parser.add_argument("--read", action="store_true", help="compare the runs already in build/twotone")
    parser.add_argument("--models", action="store_true", help="run the model again, keep the transients there")
    parser.add_argument("--spacing", choices=list(SPACINGS), help="run the transients of this spacing only")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1), help="runs at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    runs, corners = transient_runs(), model_runs()
    start = time.monotonic()
    if arguments.read:
        transients = {run: stored(run) for run in runs}
        models = {key: read(ROOT / model_folder(*key), MODEL, key[1]) for key in corners}
    else:
        # the longest first: the close spacing, then the wide one, the models last. With --models no
        # transient runs, and the stored ones are compared
        chosen = [] if arguments.models else [run for run in runs if arguments.spacing in (None, run.spacing)]
        chosen.sort(key=lambda run: (run.view != "extracted", run.spacing != "close"))
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            pending = {run: pool.submit(transient, run) for run in chosen}
            waiting = {key: pool.submit(simulate, MODEL, key[1], model_folder(*key), (), key[0]) for key in corners}
            ran = {run: job.result() for run, job in pending.items()}
            models = {key: job.result() for key, job in waiting.items()}
        transients = {run: ran[run] if run in ran else stored(run) for run in runs}
    seconds = time.monotonic() - start

    rows, failures = compare(transients, models)
    write(transients, rows)
    try:
        write_breakdowns(models)
    except SimulationError as error:
        failures.append(f"FAILED breakdown: {error}")
    show(transients, rows)
    print()
    for failure in failures:
        print(failure)
    done = sum(1 for result in [*transients.values(), *models.values()] if not result.get("fault"))
    print(f"{done} of {len(transients) + len(models)} runs gave figures"
          + ("" if arguments.read else f" in {seconds / 60:.1f} min")
          + f"; see {OUT / 'figures.csv'}, {OUT / 'comparison.csv'} and {OUT / 'breakdown.csv'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
