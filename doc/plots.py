import csv
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

# the script lives in doc/, and the measure package in the project root
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import ac, noise, sparam, twotone
from measure.common import MeasureError, Parser, band, command_parser, guarded, read_table

CONFIG = "signoff/lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUN = Path("build/plots/sim")
LOG = Path("build/plots/sim.log")
OUTPUT = ROOT / "doc"
# each picture and the benches that it is drawn from
PICTURES = {"gain": ("ac", "model"), "noise": ("noise", "model"), "s11": ("sparam",), "stability": ("sparam",),
            "twotone": ()}
BENCHES = ("ac", "noise", "sparam", "model")


def benches_for(only):
    """The benches that the chosen pictures are drawn from, in the order of BENCHES."""
    unknown = [name for name in only if name not in PICTURES]
    if unknown or not only:
        raise MeasureError(f"pictures {' '.join(unknown) or '(none)'}: one or more of {' '.join(PICTURES)} expected")
    return [bench for bench in BENCHES if any(bench in PICTURES[name] for name in only)]

# the two-tone record of make twotone, on the extracted core in the low-current mode at tt, and the model beside it
TWOTONE = Path("build/twotone")
TWOTONE_CASE = {"view": "extracted", "corner": "tt", "spacing": "wide", "mode": "lg"}
TWOTONE_RUN = TWOTONE / "runs" / "extracted_tt_lg_wide_1ps" / "spec" / "twotone"
TONES = (1.95e9, 2.05e9)
CORNER = "tt"
SOURCE_OHMS = 100.0

MODES = ("hg", "lg")
MODE_NAMES = {"hg": "high gain", "lg": "low current"}
COLORS = {"hg": "tab:blue", "lg": "tab:orange"}
LIMIT_COLOR = "black"
SIZE = (6.4, 4.0)
DPI = 100

# the worst product must stand this far under the tones to be told from them
TONE_FLOOR_DB = 3.0
EMPTY_BIN_V = 1e-12


# run

def simulate(benches=BENCHES):
    if shutil.which("signoff") is None:
        raise MeasureError("signoff is not on the path")

    # the post commands call python3, which must be the one that has numpy
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER, "--samples", "0", "-j", "2",
               "--out", str(RUN)]
    (ROOT / LOG).parent.mkdir(parents=True, exist_ok=True)
    with open(ROOT / LOG, "w") as log:
        completed = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        raise MeasureError(f"signoff sim exited with status {completed.returncode}, see {LOG}")
    return ROOT / RUN


def bench_folder(run, bench, corner=CORNER):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder missing")
    return folder


def netlist_kind(folder):
    # signoff heads every extracted cell in cells.spice with "* NAME, extracted by Magic"
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", "lna_core"]:
            above = lines[number - 1].lower() if number else ""
            return "extracted layout" if above.startswith("*") and "extracted" in above else "schematic"
    raise MeasureError(f"{path}: lna_core is not defined")


def run_title(folder):
    folder = Path(folder)
    if folder.parent.parent.name != "spec":
        raise MeasureError(f"{folder}: not a run folder (.../spec/BENCH/CORNER)")
    # a sign-off run leaves its report.json beside spec/, which signoff sim does not write
    command = "signoff run" if (folder.parents[2] / "report.json").is_file() else "signoff sim"
    return f"{netlist_kind(folder)}, {corner_settings(folder.name)}, {command} {folder.parent.name}"


# settings that a figure's caption gives, left out of its title
CAPTION_SETTINGS = ("low", "high", "start", "stop")


def corner_settings(name):
    """The corner and its settings from a run folder's name (tt_highgain_0.0_maxstep_1e-12), as
    tt highgain=0 maxstep=1e-12, without the settings that the caption gives."""
    corner, *words = name.split("_")
    # a corner's own name may hold an underscore (slow_cold), and a setting comes as a name and a value
    while words and words[0] in ("cold", "hot", "low", "high") and len(words) % 2:
        corner = f"{corner}_{words.pop(0)}"
    if len(words) % 2:
        return name
    settings = []
    for key, value in zip(words[::2], words[1::2]):
        if key in CAPTION_SETTINGS:
            continue
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        settings.append(f"{key}={value}")
    return " ".join([corner, *settings])


# limits

def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {row["name"]: row for row in rows if "name" in row}, path


def limit(limits, name, bound):
    rows, path = limits
    if name not in rows:
        raise MeasureError(f"{path}: row {name} missing")
    if bound not in rows[name]:
        raise MeasureError(f"{path}: row {name} has no {bound}")
    return float(rows[name][bound])


# curves

# the measurement's own formulas, named here so that the cross-check can be tested against a wrong one
gain_db = ac.gain_db
noise_figure_db = noise.noise_figure_db


def magnitude_db(values):
    return 20 * np.log10(np.abs(values))


def stability(s11, s21, s12, s22):
    matrix = np.moveaxis(np.array([[s11, s12], [s21, s22]]), -1, 0)
    return sparam.stability(matrix, np.arange(len(s11)), "|S12 S21|")


def printed(command, module, argv):
    return dict(module.measure(command_parser(f"measure.{command}"), argv))


def agree(command, figures, name, plotted):
    value = figures[name]
    if not math.isclose(plotted, value, rel_tol=1e-9, abs_tol=1e-9):
        raise MeasureError(f"{name}: the plotted curve gives {plotted:.6g}, measure.{command} {value:.6g}")


def gain_curves(folder):
    figures = printed("ac", ac, [str(folder)])
    curves = {}
    for mode in MODES:
        table = read_table(folder, f"ac_{mode}.data", "frequency")
        curve = gain_db(table.complex("vin"), table.complex("vout"))
        agree("ac", figures, f"gain_{mode}_db", float(np.interp(ac.CENTER, table.scale, curve)))
        curves[mode] = (table.scale, curve)
    return curves


def noise_curve(folder):
    figures = printed("noise", noise, [str(folder), "--source-ohms", str(SOURCE_OHMS), "--at", str(ac.CENTER)])
    table = read_table(folder, "noise.data", "frequency")
    density = table.real("inoise_spectrum")
    at_center = noise_figure_db(float(np.interp(ac.CENTER, table.scale, density)), SOURCE_OHMS)
    agree("noise", figures, "nf_hg_db", float(at_center))
    return table.scale, noise_figure_db(density, SOURCE_OHMS)


def sparam_curves(folder):
    figures = printed("sparam", sparam, [str(folder)])
    curves = {}
    for mode in MODES:
        table = read_table(folder, f"sparam_{mode}.data", "frequency")
        frequency = table.scale
        s11, s21, s12, s22 = (table.complex(name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"))
        match_db = magnitude_db(s11)
        k, delta = stability(s11, s21, s12, s22)

        match = band(frequency, *sparam.MATCH_BAND, table.path)
        span = band(frequency, *sparam.STABILITY_BAND, table.path)
        agree("sparam", figures, f"s11_{mode}_db", float(np.max(match_db[match])))
        agree("sparam", figures, f"k_min_{mode}", float(np.min(k[span])))
        agree("sparam", figures, f"delta_max_{mode}", float(np.max(delta[span])))

        # common mode from the 4-port run, as measure.sparam converts it
        table = read_table(folder, f"sparam4_{mode}.data", "frequency")
        mixed = sparam.mixed_mode(sparam.read_single_ended(table, 4), sparam.BENCH_ORDER)
        k_cm, delta_cm = sparam.stability(mixed[:, 2:, 2:], table.scale, f"{table.path}: |Scc12 Scc21|")
        inside = band(table.scale, *sparam.STABILITY_BAND, table.path)
        agree("sparam", figures, f"k_cm_min_{mode}", float(np.min(k_cm[inside])))
        agree("sparam", figures, f"delta_cm_max_{mode}", float(np.max(delta_cm[inside])))
        curves[mode] = (frequency, match_db, k, delta, table.scale, k_cm, delta_cm)
    return curves


def model_curves(folder):
    """Gain and noise figure of the model against frequency, as the model bench writes them."""
    curves = {}
    for mode in MODES:
        path = Path(folder) / "model" / f"curves_{mode}.csv"
        if not path.is_file():
            raise MeasureError(f"{path}: file missing")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["frequency", "gain_db", "nf_db"]:
                raise MeasureError(f"{path}: header is not frequency,gain_db,nf_db")
            try:
                rows = [[float(row[name]) for name in reader.fieldnames] for row in reader]
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: unparsed value") from None
        data = np.array(rows)
        if data.ndim != 2 or len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
            raise MeasureError(f"{path}: no rising frequency column with finite values")
        curves[mode] = (data[:, 0], data[:, 1], data[:, 2])
    return curves


# figures

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, axes, title, path):
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, color="0.9")
        axis.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return Path(path)


def plot_gain(curves, limits, title, path, model=None):
    figure, (axis,) = new_figure()
    for mode in MODES:
        frequency, curve = curves[mode]
        axis.plot(frequency / 1e9, curve, color=COLORS[mode], label=MODE_NAMES[mode])
        if model:
            shown = (model[mode][0] >= frequency[0]) & (model[mode][0] <= frequency[-1])
            axis.plot(model[mode][0][shown] / 1e9, model[mode][1][shown], color=COLORS[mode], linestyle=":",
                      label=f"{MODE_NAMES[mode]}, model")
        bound = limit(limits, f"gain_{mode}", "min")
        axis.axhline(bound, color=COLORS[mode], linestyle="--", linewidth=1,
                     label=f"{MODE_NAMES[mode]} limit {bound:g} dB")
    axis.margins(y=0.12)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Voltage gain (dB)")
    return finish(figure, [axis], title, path)


def plot_noise(curve, limits, title, path, model=None):
    figure, (axis,) = new_figure()
    frequency, figure_db = curve
    axis.plot(frequency / 1e9, figure_db, color=COLORS["hg"], label=MODE_NAMES["hg"])
    if model:
        shown = (model["hg"][0] >= frequency[0]) & (model["hg"][0] <= frequency[-1])
        axis.plot(model["hg"][0][shown] / 1e9, model["hg"][2][shown], color=COLORS["hg"], linestyle=":",
                  label=f"{MODE_NAMES['hg']}, model")
    bound = limit(limits, "nf_hg", "max")
    axis.axhline(bound, color=LIMIT_COLOR, linestyle="--", linewidth=1, label=f"limit {bound:g} dB")
    axis.set_ylim(0, bound + 1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(f"Noise figure (dB), {SOURCE_OHMS:g} ohm source")
    return finish(figure, [axis], title, path)


def plot_match(curves, limits, title, path, shown=(1e9, 3e9)):
    figure, (axis,) = new_figure()
    for mode in MODES:
        frequency, match_db = curves[mode][:2]
        inside = (frequency >= shown[0]) & (frequency <= shown[1])
        axis.plot(frequency[inside] / 1e9, match_db[inside], color=COLORS[mode], label=MODE_NAMES[mode])
    bounds = {limit(limits, f"s11_{mode}", "max") for mode in MODES}
    if len(bounds) != 1:
        raise MeasureError(f"s11 limits differ between the modes: {sorted(bounds)}")
    bound = bounds.pop()
    edges = np.array(sparam.MATCH_BAND) / 1e9
    axis.plot(edges, [bound, bound], color=LIMIT_COLOR, linestyle="--", linewidth=1.5,
              label=f"limit {bound:g} dB, {edges[0]:g} to {edges[1]:g} GHz")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("|S11| (dB), 100 ohm differential")
    return finish(figure, [axis], title, path)


def plot_stability(curves, limits, title, path):
    figure, (upper, lower) = new_figure(rows=2)
    low, high = sparam.STABILITY_BAND
    for mode in MODES:
        frequency, _, k, delta = curves[mode][:4]
        inside = (frequency >= low) & (frequency <= high)
        upper.plot(frequency[inside] / 1e9, k[inside], color=COLORS[mode], label=MODE_NAMES[mode])
        lower.plot(frequency[inside] / 1e9, delta[inside], color=COLORS[mode], label=MODE_NAMES[mode])
        if len(curves[mode]) > 4:
            frequency, k_cm, delta_cm = curves[mode][4:]
            inside = (frequency >= low) & (frequency <= high)
            name = f"{MODE_NAMES[mode]}, common mode"
            upper.plot(frequency[inside] / 1e9, k_cm[inside], color=COLORS[mode], linestyle=":", label=name)
            lower.plot(frequency[inside] / 1e9, delta_cm[inside], color=COLORS[mode], linestyle=":", label=name)
    k_bounds = {limit(limits, f"k_{mode}", "min") for mode in MODES}
    delta_bounds = {limit(limits, f"delta_{mode}", "max") for mode in MODES}
    if len(k_bounds) != 1 or len(delta_bounds) != 1:
        raise MeasureError("K or |Delta| limits differ between the modes")
    k_bound, delta_bound = k_bounds.pop(), delta_bounds.pop()
    upper.axhline(k_bound, color=LIMIT_COLOR, linestyle="--", linewidth=1, label=f"limit {k_bound:g}")
    lower.axhline(delta_bound, color=LIMIT_COLOR, linestyle="--", linewidth=1, label=f"limit {delta_bound:g}")
    upper.set_yscale("log")
    upper.set_ylim(bottom=0.5 * k_bound)
    lower.set_ylim(0, 1.1 * delta_bound)
    upper.set_ylabel("Rollett K")
    lower.set_ylabel("|Delta|")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_xlim(0, high / 1e9)
    return finish(figure, [upper, lower], title, path)


def plot_run(run, output=OUTPUT, limits_path=LIMITS, twotone_run=None,
             comparison=ROOT / TWOTONE / "comparison.csv", only=tuple(PICTURES)):
    needed = benches_for(only)
    limits = read_limits(limits_path)
    folders = {bench: bench_folder(run, bench) for bench in needed}
    titles = {bench: run_title(folder) for bench, folder in folders.items()}
    for bench, title in titles.items():
        if not title.startswith("extracted layout"):
            raise MeasureError(f"{folders[bench]}: lna_core was simulated from its schematic, not its layout")

    # every curve is read and checked before any picture is written
    readers = {"ac": gain_curves, "noise": noise_curve, "sparam": sparam_curves, "model": model_curves}
    with np.errstate(divide="raise", over="raise", invalid="raise", under="ignore"):
        curves = {bench: readers[bench](folder) for bench, folder in folders.items()}
        if "twotone" in only:
            record = twotone_record(twotone_run or twotone_folder(ROOT / TWOTONE_RUN), comparison)

    output = Path(output)
    draw = {
        "gain": lambda: plot_gain(curves["ac"], limits, titles["ac"] + " and model", output / "lna_gain.png",
                                  curves["model"]),
        "noise": lambda: plot_noise(curves["noise"], limits, titles["noise"] + " and model",
                                    output / "lna_noise_figure.png", curves["model"]),
        "s11": lambda: plot_match(curves["sparam"], limits, titles["sparam"], output / "lna_s11.png"),
        "stability": lambda: plot_stability(curves["sparam"], limits, titles["sparam"], output / "lna_stability.png"),
        "twotone": lambda: plot_twotone(*record, output / "lna_twotone.png"),
    }
    return [draw[name]() for name in PICTURES if name in only]


# two-tone spectrum

def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"name", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no header with the columns name and value")
        figures = {}
        for number, row in enumerate(reader, start=2):
            name, text = row["name"], row["value"]
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unparsed value '{text}'") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {text}")
            if name in figures:
                raise MeasureError(f"{path}:{number}: {name} given twice")
            figures[name] = value
    return figures


def spectrum_dbv(table):
    names = table.names()
    if len(names) != 1:
        raise MeasureError(f"{table.path}: one vector expected, found {', '.join(names) or 'none'}")

    # an empty bin is drawn at the floor rather than failing the picture
    return 20 * np.log10(np.maximum(np.abs(table.vectors[names[0]]), EMPTY_BIN_V))


def find_tones(frequency, level, path):
    peaks = np.flatnonzero((level[1:-1] > level[:-2]) & (level[1:-1] >= level[2:])) + 1
    if len(peaks) < 2:
        raise MeasureError(f"{path}: fewer than two peaks, no tones found")
    strongest = peaks[np.argsort(level[peaks])[::-1][:2]]
    return tuple(sorted(float(frequency[index]) for index in strongest))


def third_order(low, high):
    return 2 * low - high, 2 * high - low


def level_at(frequency, level, at, path):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{path}: {at:.6g} Hz outside the spectrum, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    index = int(np.argmin(np.abs(frequency - at)))
    return float(frequency[index]), float(level[index])


def plot_twotone(figures_csv, spectrum_data, model_iip3_dbm, path):
    figures = read_figures(figures_csv)
    if "iip3_dbm" not in figures:
        raise MeasureError(f"{figures_csv}: iip3_dbm missing")
    if not math.isfinite(model_iip3_dbm):
        raise MeasureError(f"model IIP3 is {model_iip3_dbm}")
    spectrum_data = Path(spectrum_data)
    title = run_title(spectrum_data.parent)
    table = read_table(spectrum_data.parent, spectrum_data.name, "frequency")
    frequency = table.scale
    level = spectrum_dbv(table)

    low, high = find_tones(frequency, level, table.path)
    tones = [level_at(frequency, level, tone, table.path) for tone in (low, high)]
    products = [level_at(frequency, level, product, table.path) for product in third_order(low, high)]
    if max(point[1] for point in products) > min(point[1] for point in tones) - TONE_FLOOR_DB:
        raise MeasureError(f"{table.path}: third-order products not below the tones")

    figure, (axis,) = new_figure()
    spacing = high - low
    shown = (frequency >= low - 2.5 * spacing) & (frequency <= high + 2.5 * spacing)
    floor = float(np.min(level[shown])) - 5
    axis.vlines(frequency[shown] / 1e9, floor, level[shown], color="0.4", linewidth=1.5, label="output spectrum")
    axis.set_ylim(bottom=floor)
    for points, marker, color, label in ((tones, "v", "tab:blue", "tones"),
                                         (products, "^", "tab:red", "third-order products")):
        axis.plot([point[0] / 1e9 for point in points], [point[1] for point in points], linestyle="none",
                  marker=marker, color=color, label=label)
        for at, value in points:
            axis.annotate(f"{value:.1f}", (at / 1e9, value), textcoords="offset points", xytext=(6, 0),
                          fontsize=8, va="center")
    axis.text(0.02, 0.96, f"IIP3 {figures['iip3_dbm']:.1f} dBm transient, {model_iip3_dbm:.1f} dBm model",
              transform=axis.transAxes, fontsize=8, va="top", bbox={"facecolor": "white", "edgecolor": "0.8"})
    axis.set_ylim(top=max(point[1] for point in tones) + 25)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Differential output (dBV)")
    return finish(figure, [axis], title, path)


def twotone_folder(bench):
    # signoff names the corner's folder after the corner and the settings given to it
    found = sorted(Path(bench).glob(f"{CORNER}_*"))
    if len(found) != 1:
        raise MeasureError(f"{bench}: {len(found)} run folders of corner {CORNER}, one expected; run make twotone first")
    return found[0]


def twotone_record(folder, comparison):
    """The output spectrum of a two-tone run written beside its record, its figures, and the model's IIP3."""
    folder = Path(folder)
    table = read_table(folder, "twotone.data", "time")
    low, high = TONES
    grid = twotone.record_grid(table, TONES)
    samples = np.interp(grid, table.scale, table.real("vout"))
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(grid)
    frequency = np.arange(len(amplitude)) / (len(grid) * (grid[1] - grid[0]))
    lines = [f" {'frequency':<17} {'vout':<17}"] + [f"{at: .10e} {value: .10e} " for at, value in zip(frequency, amplitude)]
    spectrum = folder / "spectrum.data"
    spectrum.write_text("\n".join(lines) + "\n")

    figures = printed("twotone", twotone, [str(folder), "--tones", f"{low:g},{high:g}", "--source-ohms",
                                           f"{SOURCE_OHMS:g}"])
    figures_csv = folder / "figures.csv"
    figures_csv.write_text("name,value\n" + "".join(f"{name},{value:.6g}\n" for name, value in figures.items()))

    comparison = Path(comparison)
    if not comparison.is_file():
        raise MeasureError(f"{comparison}: file missing, run make twotone first")
    with open(comparison, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if all(row.get(key) == value for key, value in TWOTONE_CASE.items())]
    case = " ".join(TWOTONE_CASE.values())
    if len(rows) != 1 or rows[0].get("outcome") not in ("agrees", "apart"):
        raise MeasureError(f"{comparison}: no model figure for {case}")
    try:
        model = float(rows[0]["model_dbm"])
    except ValueError:
        raise MeasureError(f"{comparison}: unparsed model figure '{rows[0]['model_dbm']}'") from None
    return figures_csv, spectrum, model


def main():
    def draw():
        parser = Parser(prog="doc/plots.py")
        parser.add_argument("--run", help="a finished run to draw from (the --out folder of signoff sim, or "
                                          "build/signoff/lna of signoff run) in place of a new signoff sim")
        parser.add_argument("--only", nargs="+", choices=list(PICTURES), default=list(PICTURES),
                            help="the pictures to draw")
        arguments = parser.parse_args()
        # the two-tone picture alone reads the record of make twotone and simulates nothing
        benches = benches_for(arguments.only)
        if arguments.run:
            run = Path(arguments.run)
        else:
            run = simulate(benches) if benches else None
        for path in plot_run(run, only=arguments.only):
            print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    guarded("doc/plots.py", draw, strict=False)


if __name__ == "__main__":
    main()
