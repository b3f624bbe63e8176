import numpy as np

from measure.common import MeasureError, main, read_table, run_folder

MODES = ("hg", "lg")
CENTER = 2.0e9
EDGES = (1.9e9, 2.1e9)


def gain_db(vin, vout):
    return 20 * np.log10(np.abs(vout) / np.abs(vin))


def gain_at(frequency, gain_db, at, path):
    # sweep points land a few ulps off their nominal values
    slack = 1e-9 * at
    if not frequency[0] - slack <= at <= frequency[-1] + slack:
        raise MeasureError(
            f"{path}: {at:.6g} Hz outside the data, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.interp(at, frequency, gain_db))


def mode_gain(folder, mode):
    table = read_table(folder, f"ac_{mode}.data", "frequency")
    frequency = table.scale
    vin, vout = table.complex("vin"), table.complex("vout")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table.path}: frequency repeats")
    if np.any(vin == 0) or np.any(vout == 0):
        where = frequency[np.argmax((vin == 0) | (vout == 0))]
        raise MeasureError(f"{table.path}: vin or vout is zero at {where:.6g} Hz")

    curve = gain_db(vin, vout)
    center = gain_at(frequency, curve, CENTER, table.path)
    tilt = max(abs(gain_at(frequency, curve, edge, table.path) - center) for edge in EDGES)
    peak = frequency[np.argmax(curve)]
    return [(f"gain_{mode}_db", center), (f"tilt_{mode}_db", tilt), (f"peak_{mode}_ghz", peak / 1e9)]


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))
    return [figure for mode in MODES for figure in mode_gain(folder, mode)]


if __name__ == "__main__":
    main("measure.ac", measure)
