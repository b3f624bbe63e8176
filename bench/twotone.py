import concurrent.futures
import csv
import sys
import time
from pathlib import Path

from simulation import SimulationError, config_rows, corner_figures, last_words, row_for, signoff_sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/twotone.toml"
BENCH = "twotone"
CASES = [("lg_tt", 0, "tt"), ("lg_slow_cold", 0, "slow_cold"), ("hg_tt", 1, "tt")]
STEPS_PS = [1.0, 0.5]
FIGURE = "iip3_dbm"
STEP_TOLERANCE_DB = 0.5

# the model on the same schematic at the same corners, and the agreement it must keep
MODEL = "model"
MODEL_FIGURES = {0: "iip3_lg_dbm", 1: "iip3_hg_dbm"}
MODEL_TOLERANCE_DB = 1.0
PARALLEL = 2
MINUTES = 30
OUT = Path("build/twotone")


def wanted(bench):
    """Figure name and row name of each figure that a bench must leave in its values.csv."""
    rows = config_rows(ROOT, CONFIG)
    figures = [FIGURE] if bench == BENCH else list(MODEL_FIGURES.values())
    return {figure: row_for(rows, f"{bench}.{figure}") for figure in figures}


def simulate(bench, corner, folder, settings=()):
    arguments = [CONFIG, bench, "--corner", corner, "--schematic", "--samples", "0", "-j", "1",
                 *[word for setting in settings for word in ("--at", setting)]]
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


def read(folder, bench, corner):
    try:
        names = wanted(bench)
        figures = corner_figures(folder, names.values(), corner)
    except SimulationError as error:
        return {"fault": str(error)}
    return {"figures": {figure: figures[row].value for figure, row in names.items()}}


def main():
    runs = [(case, highgain, corner, step) for case, highgain, corner in CASES for step in STEPS_PS]
    corners = sorted({corner for _, _, corner in CASES})

    def transient(run):
        case, highgain, corner, step = run
        return simulate(BENCH, corner, OUT / "runs" / f"{case}_{step:g}ps",
                        [f"highgain={highgain}", f"maxstep={step * 1e-12:.6g}"])

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        models = pool.map(lambda corner: simulate(MODEL, corner, OUT / "runs" / f"model_{corner}"), corners)
        results = dict(zip(runs, pool.map(transient, runs)))
        models = dict(zip(corners, models))
    seconds = time.monotonic() - start

    # change on halving the step
    changes = {}
    for case, highgain, corner in CASES:
        values = [results[case, highgain, corner, step].get("figures", {}).get(FIGURE) for step in STEPS_PS]
        if None not in values:
            changes[case] = values[-1] - values[0]

    # figures file
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with open(ROOT / OUT / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["case", "corner", "highgain", "step_ps", "figure", "value", "seconds", "outcome"])
        for (case, highgain, corner, step), result in results.items():
            where = [case, corner, highgain, f"{step:g}"]
            if result.get("fault"):
                table.writerow(where + ["", "", f"{result['seconds']:.0f}", "failed: " + result["fault"]])
                continue
            for figure, value in result["figures"].items():
                table.writerow(where + [figure, f"{value:.6g}", f"{result['seconds']:.0f}", "ran"])

    # printed table
    print(f"{'case':<14} {'step':>7} {FIGURE:>9} {'halved':>8} {'time':>6}")
    for (case, highgain, corner, step), result in results.items():
        if result.get("fault"):
            print(f"{case:<14} {step:>5g}ps  FAILED: {result['fault']}")
            continue
        change = f"{changes[case]:+.2f}" if step == STEPS_PS[-1] and case in changes else ""
        print(f"{case:<14} {step:>5g}ps {result['figures'][FIGURE]:>9.2f} {change:>8} {result['seconds']:>5.0f}s")

    # the model beside the transient, both on the schematic, the transient at the shortest step
    print()
    print(f"{'case':<14} {'transient':>9} {'model':>9} {'model less transient':>21}")
    comparison = [["case", "corner", "transient_dbm", "model_dbm", "difference_db", "outcome"]]
    apart = []
    for case, highgain, corner in CASES:
        run = results[case, highgain, corner, STEPS_PS[-1]]
        model = models[corner]
        if run.get("fault") or model.get("fault"):
            comparison.append([case, corner, "", "", "", "failed: " + (run.get("fault") or model["fault"])])
            print(f"{case:<14} FAILED: {run.get('fault') or model['fault']}")
            continue
        measured, predicted = run["figures"][FIGURE], model["figures"][MODEL_FIGURES[highgain]]
        difference = predicted - measured
        if abs(difference) > MODEL_TOLERANCE_DB:
            apart.append(case)
        comparison.append([case, corner, f"{measured:.4g}", f"{predicted:.4g}", f"{difference:+.3f}",
                           "apart" if case in apart else "agrees"])
        print(f"{case:<14} {measured:>9.2f} {predicted:>9.2f} {difference:>+21.2f}")
    with open(ROOT / OUT / "comparison.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(comparison)

    print()
    failed = [run for run, result in results.items() if result.get("fault")]
    failed += [corner for corner, model in models.items() if model.get("fault")]
    moved = [case for case, change in changes.items() if abs(change) > STEP_TOLERANCE_DB]
    for case in moved:
        print(f"UNSTABLE {case}: {FIGURE} moves {changes[case]:+.2f} dB when the step is halved, more than {STEP_TOLERANCE_DB} dB")
    for case in apart:
        print(f"APART {case}: the model is more than {MODEL_TOLERANCE_DB} dB from the transient")
    print(f"{len(runs) + len(models) - len(failed)} of {len(runs) + len(models)} runs gave figures in {seconds:.0f} s; "
          f"see {OUT / 'figures.csv'} and {OUT / 'comparison.csv'}")
    return 1 if failed or moved or apart else 0


if __name__ == "__main__":
    sys.exit(main())
