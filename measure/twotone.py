import math

import numpy as np

from measure.common import MeasureError, finite_float, main, read_table, run_folder

POINTS_PER_PERIOD = 64


def parse_tones(text):
    try:
        tones = sorted(finite_float(word) for word in text.split(","))
    except ValueError:
        raise MeasureError(f"--tones {text}: two frequencies in Hz are needed") from None
    if len(tones) != 2:
        raise MeasureError(f"--tones {text}: two frequencies in Hz are needed")
    low, high = tones
    if low <= 0 or low == high:
        raise MeasureError(f"--tones {text}: the tones must be positive and distinct")
    if 2 * low <= high:
        raise MeasureError(f"--tones {text}: the lower product 2F1-F2 is not above 0 Hz")
    return low, high


def record_grid(table, spacing, highest):
    time = table.scale
    period = 1 / spacing
    length = time[-1] - time[0]

    # the tolerance only absorbs rounding in the period count
    count = math.floor(length / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(
            f"{table.path}: {length:.6g} s of data, shorter than one period of the tone spacing ({period:.6g} s)")
    span = count * period

    # uniform and periodic, so the endpoint is left out
    start = time[-1] - span
    points = max(int(np.count_nonzero(time >= start)), math.ceil(span * highest * POINTS_PER_PERIOD))
    return start + np.arange(points) * (span / points)


def amplitude(grid, time, values, frequency):
    samples = np.interp(grid, time, values)
    return float(abs(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))))


def measure(parser, argv):
    parser.add_argument("--tones", required=True, metavar="F1,F2")
    parser.add_argument("--source-ohms", type=finite_float, required=True)
    arguments = parser.parse_args(argv)
    low, high = parse_tones(arguments.tones)
    if arguments.source_ohms <= 0:
        raise MeasureError(f"--source-ohms must be positive, not {arguments.source_ohms:g}")
    folder = run_folder(arguments)

    table = read_table(folder, "twotone.data", "time")
    time = table.scale
    emf, vin, vout = (table.real(name) for name in ("emf", "vin", "vout"))
    products = (2 * low - high, 2 * high - low)
    grid = record_grid(table, high - low, products[1])

    # amplitudes at the exact tone and product frequencies
    levels = {}
    for name, values, frequencies in (("emf", emf, (low, high)), ("vin", vin, (low, high)),
                                      ("vout", vout, (low, high, *products))):
        for frequency in frequencies:
            level = amplitude(grid, time, values, frequency)
            if level == 0:
                raise MeasureError(f"{table.path}: {name} has nothing at {frequency:.6g} Hz")
            levels[name, frequency] = level

    # each product is set against its nearer tone
    figures = [("fund_low_v", levels["vout", low]), ("fund_high_v", levels["vout", high]),
               ("im3_low_v", levels["vout", products[0]]), ("im3_high_v", levels["vout", products[1]])]
    intercepts = []
    for side, tone, product in (("low", low, products[0]), ("high", high, products[1])):
        available = levels["emf", tone] ** 2 / (8 * arguments.source_ohms)
        tone_dbm = 10 * math.log10(available / 1e-3)
        intercept = tone_dbm + 10 * math.log10(levels["vout", tone] / levels["vout", product])
        figures.append((f"p_tone_{side}_dbm", tone_dbm))
        intercepts.append((f"iip3_{side}_dbm", intercept))
    figures += intercepts + [("iip3_dbm", min(value for _, value in intercepts))]
    for side, tone in (("low", low), ("high", high)):
        figures.append((f"gain_{side}_db", 20 * math.log10(levels["vout", tone] / levels["vin", tone])))
    return figures


if __name__ == "__main__":
    main("measure.twotone", measure)
