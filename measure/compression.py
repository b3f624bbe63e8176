import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.common import MeasureError, finite_float, main, read_table, run_folder, time_mean

WINDOW_PERIODS = 40
HARMONICS = 5
COMPRESSION_DB = 1.0
REFERENCE_TOLERANCE_DB = 0.1
SEGMENT_TOLERANCE_DB = 0.01

# a run of equal envelope samples shorter than this is part of a ramp, not a level
SHORTEST_RUN = 1e-9


@dataclass(eq=False)
class Level:
    start: float
    stop: float
    first: int
    last: int
    power_dbm: float = 0.0
    gain_db: float = 0.0
    early_gain_db: float = 0.0
    bias: dict = field(default_factory=dict)
    early_bias: dict = field(default_factory=dict)

    @property
    def gain_drift_db(self):
        return self.gain_db - self.early_gain_db

    def bias_drift_mv(self, name):
        return 1e3 * (self.bias[name] - self.early_bias[name])


def find_levels(table, hold):
    """The runs of equal envelope in the record. The envelope's corners fall between samples, so each
    level is taken to reach out to the samples on either side of it."""
    time = table.scale
    envelope = table.real("envelope")
    if len(time) < 2:
        raise MeasureError(f"{table.path}: {len(time)} sample, a record is needed")
    equal = np.abs(np.diff(envelope)) <= 1e-6 * np.maximum(np.abs(envelope[1:]), np.abs(envelope[:-1]))
    edges = np.diff(np.concatenate([[0], equal.astype(int), [0]]))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)

    levels = []
    for first, last in zip(starts, stops):
        if time[last] - time[first] < SHORTEST_RUN:
            continue
        start = time[max(first - 1, 0)]
        stop = time[min(last + 1, len(time) - 1)]
        if stop - start < hold:
            raise MeasureError(f"{table.path}: the level from {start:.6g} s to {stop:.6g} s lasts "
                               f"{(stop - start) * 1e9:.4g} ns, shorter than {hold * 1e9:.4g} ns")
        levels.append(Level(start, stop, int(first), int(last)))
    if not levels:
        raise MeasureError(f"{table.path}: the envelope holds no level")
    return levels


def window(table, end, frequency):
    """The samples of the whole periods that end at end."""
    time = table.scale
    inside = (time >= end - WINDOW_PERIODS / frequency * (1 + 1e-9)) & (time <= end)
    if np.count_nonzero(inside) < WINDOW_PERIODS * (2 * HARMONICS + 1):
        raise MeasureError(f"{table.path}: {np.count_nonzero(inside)} samples in the window that ends at "
                           f"{end:.6g} s, too few for {HARMONICS} harmonics")
    return inside


def tone(time, values, frequency):
    """Amplitude at the frequency from a least-squares fit of DC and the first harmonics to the samples
    themselves, so that no interpolation flattens the tone."""
    columns = [np.ones_like(time)]
    for harmonic in range(1, HARMONICS + 1):
        phase = 2 * math.pi * harmonic * frequency * (time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(math.hypot(solution[1], solution[2]))


def window_figures(table, inside, frequency, source_ohms, bias):
    time = table.scale[inside]
    emf = tone(time, table.real("emf")[inside], frequency)
    if emf == 0:
        raise MeasureError(f"{table.path}: emf has nothing at {frequency:.6g} Hz near {time[-1]:.6g} s")
    output = tone(time, table.real("vout")[inside], frequency)
    if output == 0:
        raise MeasureError(f"{table.path}: vout has nothing at {frequency:.6g} Hz near {time[-1]:.6g} s")

    # gain against the available source amplitude, half the emf
    power_dbm = 10 * math.log10(emf ** 2 / (8 * source_ohms) / 1e-3)
    gain_db = 20 * math.log10(output / (emf / 2))
    means = {name: time_mean(time, table.real(name)[inside]) for name in bias}
    return power_dbm, gain_db, means


def measure_levels(table, frequency, source_ohms, hold, bias):
    """Each level's power and gain over the window at its end, and the same over a window of equal
    length that ends at the level's middle, which shows how far it is from settled."""
    time = table.scale
    levels = find_levels(table, hold)
    for level in levels:
        end, middle = time[level.last], 0.5 * (time[level.first] + time[level.last])
        if middle - WINDOW_PERIODS / frequency < time[level.first]:
            raise MeasureError(f"{table.path}: the level from {level.start:.6g} s is too short for two windows "
                               f"of {WINDOW_PERIODS} periods")
        level.power_dbm, level.gain_db, level.bias = window_figures(
            table, window(table, end, frequency), frequency, source_ohms, bias)
        _, level.early_gain_db, level.early_bias = window_figures(
            table, window(table, middle, frequency), frequency, source_ohms, bias)
    return levels


def reference_level(levels, reference_dbm, path):
    found = [level for level in levels if abs(level.power_dbm - reference_dbm) <= REFERENCE_TOLERANCE_DB]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} levels at {reference_dbm:g} dBm, one expected")
    return found[0]


def sweep(levels, reference, path):
    """The levels other than the reference, from the lowest power up. Their steps must be even, so that
    a missing level is seen."""
    found = sorted((level for level in levels if level is not reference), key=lambda level: level.power_dbm)
    if len(found) < 2:
        raise MeasureError(f"{path}: {len(found)} level beside the reference, at least two are needed")
    if found[0].power_dbm <= reference.power_dbm:
        raise MeasureError(f"{path}: a level at {found[0].power_dbm:.4g} dBm is not above the reference")
    steps = np.diff([level.power_dbm for level in found])
    if steps.min() < 0.01:
        raise MeasureError(f"{path}: two levels at {found[int(steps.argmin())].power_dbm:.4g} dBm")
    for index, size in enumerate(steps):
        if size > 1.5 * steps.min():
            raise MeasureError(f"{path}: no level between {found[index].power_dbm:.4g} and "
                               f"{found[index + 1].power_dbm:.4g} dBm, where the steps are {steps.min():.4g} dB")
    return found


def compression_point(levels, reference, path):
    """Input power where the gain first falls COMPRESSION_DB under the reference's, interpolated
    linearly between the two levels that bracket it."""
    below = [level.gain_db - reference.gain_db for level in levels]
    for index, value in enumerate(below):
        if value > -COMPRESSION_DB:
            continue
        if index == 0:
            raise MeasureError(f"{path}: the gain is already {-value:.3g} dB under its small-signal value at the "
                               f"lowest level, {levels[0].power_dbm:.4g} dBm")
        low, high = levels[index - 1].power_dbm, levels[index].power_dbm
        return low + (-COMPRESSION_DB - below[index - 1]) * (high - low) / (value - below[index - 1])
    raise MeasureError(f"{path}: the gain never falls {COMPRESSION_DB:g} dB under its small-signal value; it is "
                       f"{below[-1]:+.3g} dB from it at the highest level, {levels[-1].power_dbm:.4g} dBm")


def write_levels(path, levels, reference, settling, bias):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["level", "role", "start_s", "stop_s", "power_dbm", "gain_db", "compression_db", "early_gain_db",
                        "gain_drift_db", *[f"{name}_v" for name in bias], *[f"{name}_drift_mv" for name in bias]])
        for number, level in enumerate(levels):
            role = "reference" if level is reference else "lead-in" if level in settling else "sweep"
            table.writerow([number, role, f"{level.start:.6g}", f"{level.stop:.6g}", f"{level.power_dbm:.6g}",
                            f"{level.gain_db:.6g}", f"{level.gain_db - reference.gain_db:.6g}",
                            f"{level.early_gain_db:.6g}", f"{level.gain_drift_db:.6g}",
                            *[f"{level.bias[name]:.6g}" for name in bias],
                            *[f"{level.bias_drift_mv(name):.6g}" for name in bias]])


def parse_bias(text):
    names = [name.strip().lower() for name in text.split(",")]
    if not all(names) or len(set(names)) != len(names):
        raise MeasureError(f"--bias {text}: distinct vector names with commas between them are needed")
    return names


def positive(arguments, name):
    value = getattr(arguments, name)
    if value <= 0:
        raise MeasureError(f"--{name.replace('_', '-')} must be positive, not {value:g}")
    return value


def measure(parser, argv):
    parser.add_argument("--frequency", type=finite_float, required=True, help="tone frequency in Hz")
    parser.add_argument("--source-ohms", type=finite_float, required=True)
    parser.add_argument("--reference", type=finite_float, required=True,
                        help="available power of the small-signal level in dBm")
    parser.add_argument("--hold", type=finite_float, required=True, help="shortest level in s")
    parser.add_argument("--bias", metavar="V1,V2", help="bias vectors whose means are recorded for each level")
    parser.add_argument("--segment", action="append", default=[], metavar="FOLDER",
                        help="run folder with more levels of the same plan, after its own reference level")
    parser.add_argument("--lead-in", type=int, default=0, metavar="COUNT",
                        help="levels after the reference in each run that only settle the bias, left out of the figures")
    parser.add_argument("--record-only", action="store_true",
                        help="write the level record and print the figures of the levels, without a compression point")
    arguments = parser.parse_args(argv)
    frequency, source_ohms, hold = (positive(arguments, name) for name in ("frequency", "source_ohms", "hold"))
    bias = parse_bias(arguments.bias) if arguments.bias is not None else []
    if arguments.lead_in < 0:
        raise MeasureError(f"--lead-in must not be negative, not {arguments.lead_in}")
    folders = [run_folder(arguments), *(Path(folder) for folder in arguments.segment)]

    # the record of every level is written before the compression point is sought, so that it is
    # there to read when none is found
    levels, reference, path = [], None, None
    for folder in folders:
        if not folder.is_dir():
            raise MeasureError(f"{folder}: not a folder")
        table = read_table(folder, "compression.data", "time")
        found = measure_levels(table, frequency, source_ohms, hold, bias)
        own = reference_level(found, arguments.reference, table.path)
        after = found[found.index(own) + 1:]
        if len(after) < arguments.lead_in:
            raise MeasureError(f"{table.path}: {len(after)} levels after the reference, fewer than the lead-in")
        settling = after[:arguments.lead_in]
        write_levels(folder / "levels.csv", found, own, settling, bias)
        if reference is None:
            reference, path = own, table.path
        elif abs(own.gain_db - reference.gain_db) > SEGMENT_TOLERANCE_DB:
            raise MeasureError(f"{table.path}: the gain at the reference level is {own.gain_db:.4f} dB, "
                               f"{reference.gain_db:.4f} dB in {path}")
        levels += [level for level in found if level is not own and level not in settling]
    found = sweep([reference, *levels], reference, path)

    figures = [("gain_db", reference.gain_db)]
    if not arguments.record_only:
        figures.append(("p1db_dbm", compression_point(found, reference, path)))
    figures.append(("gain_drift_db", max((level.gain_drift_db for level in [reference, *levels]), key=abs)))
    if bias:
        figures.append(("bias_drift_mv", max(abs(level.bias_drift_mv(name))
                                             for level in [reference, *levels] for name in bias)))
    figures += [("level_count", len(levels) + 1), ("lowest_dbm", found[0].power_dbm),
                ("highest_dbm", found[-1].power_dbm)]
    return figures


if __name__ == "__main__":
    main("measure.compression", measure)
