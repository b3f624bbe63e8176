import math

import numpy as np

from measure.common import (MeasureError, finite_float, main, mode_windows, read_table, run_folder,
                            time_mean, tone_amplitude)

MODES = ("hg", "lg")
MIN_PERIODS = 10


def parse_limits(entries):
    limits = {}
    for entry in entries:
        mode, _, value = entry.partition("=")
        if mode not in MODES:
            raise MeasureError(f"--limit {entry}: mode must be one of {', '.join(MODES)}")
        if mode in limits:
            raise MeasureError(f"--limit {entry}: {mode} given twice")
        try:
            limits[mode] = finite_float(value)
        except ValueError:
            raise MeasureError(f"--limit {entry}: no limit in dB") from None
    return limits


def measure(parser, argv):
    parser.add_argument("--frequency", type=finite_float, default=2e9)
    parser.add_argument("--limit", action="append", default=[], metavar="MODE=DB")
    arguments = parser.parse_args(argv)
    if arguments.frequency <= 0:
        raise MeasureError(f"--frequency must be positive, not {arguments.frequency:g}")
    limits = parse_limits(arguments.limit)
    folder = run_folder(arguments)

    table = read_table(folder, "function.data", "time")
    time = table.scale
    vin, vout, outp, outn = (table.real(name) for name in ("vin", "vout", "outp", "outn"))
    found = mode_windows(table)

    # window checks
    for mode in limits:
        if all(window_mode != mode for _, window_mode in found):
            raise MeasureError(f"{table.path}: no {mode} window")
    for number, (window, mode) in enumerate(found, start=1):
        if mode not in limits:
            raise MeasureError(f"{table.path}: window {number} is in {mode} mode, which has no --limit")
        periods = (time[window.stop - 1] - time[window.start]) * arguments.frequency
        if periods < MIN_PERIODS:
            raise MeasureError(f"{table.path}: window {number} holds {periods:.3g} periods, fewer than {MIN_PERIODS}")

    # gain and swing per window
    figures = []
    margins = []
    swing = 0.0
    for number, (window, mode) in enumerate(found, start=1):
        span = time[window]
        amplitude_in = tone_amplitude(span, vin[window], arguments.frequency)
        amplitude_out = tone_amplitude(span, vout[window], arguments.frequency)
        if amplitude_in == 0 or amplitude_out == 0:
            raise MeasureError(f"{table.path}: window {number} has no tone at vin or vout")
        gain = 20 * math.log10(amplitude_out / amplitude_in)
        figures.append((f"gain_w{number}_db", gain))
        margins.append(gain - limits[mode])
        for output in (outp[window], outn[window]):
            swing = max(swing, float(np.max(np.abs(output - time_mean(span, output)))))

    return figures + [("margin_db", min(margins)), ("swing_max_v", swing)]


if __name__ == "__main__":
    main("measure.function", measure)
