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


def record_span(table, spacing):
    """Start and length of the whole periods of the tone spacing that end at the record's last point."""
    time = table.scale
    period = 1 / spacing
    length = time[-1] - time[0]

    # the tolerance only absorbs rounding in the period count
    count = math.floor(length / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(
            f"{table.path}: {length:.6g} s of data, shorter than one period of the tone spacing ({period:.6g} s)")
    return time[-1] - count * period, count


def record_grid(table, tones):
    """The grid over the record's whole periods of the tone spacing, fine enough for the upper product."""
    low, high = tones
    start, count = record_span(table, high - low)
    return period_grid(table, start, count / (high - low), 2 * high - low)


def period_grid(table, start, span, highest):
    # uniform and periodic, so the endpoint is left out
    time = table.scale
    inside = np.count_nonzero((time >= start) & (time < start + span))
    points = max(int(inside), math.ceil(span * highest * POINTS_PER_PERIOD))
    return start + np.arange(points) * (span / points)


def amplitude(grid, time, values, frequency):
    samples = np.interp(grid, time, values)
    return float(abs(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))))


# mixing products up to this order are fitted together when a window is too short to hold whole cycles
# of all of them
FIT_ORDER = 5


def mixing_frequencies(tones):
    """Every frequency m low + n high above 0 Hz with |m| + |n| up to FIT_ORDER."""
    low, high = tones
    found = set()
    for m in range(-FIT_ORDER, FIT_ORDER + 1):
        for n in range(-FIT_ORDER, FIT_ORDER + 1):
            frequency = m * low + n * high
            if abs(m) + abs(n) <= FIT_ORDER and frequency > 0:
                found.add(round(frequency, 3))
    return sorted(found)


def fitted_amplitudes(grid, time, values, frequencies, tones):
    """Amplitudes at the given frequencies from one least-squares fit of DC and every mixing product
    at once. One period of the tone spacing holds whole cycles of the tones and the odd-order
    products, but half cycles of the even-order ones against them, so a plain transform there would
    let the even-order products leak into the third-order ones."""
    samples = np.interp(grid, time, values)
    fitted = mixing_frequencies(tones)
    columns = [np.ones_like(grid)]
    for at in fitted:
        columns += [np.cos(2 * math.pi * at * grid), np.sin(2 * math.pi * at * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    found = []
    for frequency in frequencies:
        index = fitted.index(round(frequency, 3))
        found.append(float(math.hypot(solution[1 + 2 * index], solution[2 + 2 * index])))
    return found


def intercepts(table, grid, tones, source_ohms, fit=False):
    """Amplitudes, tone powers, the intercept at each product and the gain, on one grid: by a plain
    transform, or with fit by a least-squares fit of every mixing product."""
    low, high = tones
    time = table.scale
    products = (2 * low - high, 2 * high - low)

    # amplitudes at the exact tone and product frequencies
    levels = {}
    for name, frequencies in (("emf", (low, high)), ("vin", (low, high)), ("vout", (low, high, *products))):
        values = table.real(name)
        if fit:
            amplitudes = fitted_amplitudes(grid, time, values, frequencies, tones)
        else:
            amplitudes = [amplitude(grid, time, values, frequency) for frequency in frequencies]
        for frequency, level in zip(frequencies, amplitudes):
            if level == 0:
                raise MeasureError(f"{table.path}: {name} has nothing at {frequency:.6g} Hz")
            levels[name, frequency] = level

    # each product is set against its nearer tone
    figures = [("fund_low_v", levels["vout", low]), ("fund_high_v", levels["vout", high]),
               ("im3_low_v", levels["vout", products[0]]), ("im3_high_v", levels["vout", products[1]])]
    found = []
    for side, tone, product in (("low", low, products[0]), ("high", high, products[1])):
        available = levels["emf", tone] ** 2 / (8 * source_ohms)
        tone_dbm = 10 * math.log10(available / 1e-3)
        intercept = tone_dbm + 10 * math.log10(levels["vout", tone] / levels["vout", product])
        figures.append((f"p_tone_{side}_dbm", tone_dbm))
        found.append((f"iip3_{side}_dbm", intercept))
    figures += found + [("iip3_dbm", min(value for _, value in found))]
    for side, tone in (("low", low), ("high", high)):
        figures.append((f"gain_{side}_db", 20 * math.log10(levels["vout", tone] / levels["vin", tone])))
    return figures


def settling(table, tones, source_ohms, bias):
    """How far the record is from settled: the change of the IIP3 and of each bias vector's mean
    from the first whole period of the tone spacing to the last."""
    low, high = tones
    start, count = record_span(table, high - low)
    if count < 2:
        raise MeasureError(f"{table.path}: {count} period of the tone spacing in the record, "
                           f"two are needed to show it settled")
    period = 1 / (high - low)
    highest = 2 * high - low
    first = period_grid(table, start, period, highest)
    last = period_grid(table, start + (count - 1) * period, period, highest)
    early = dict(intercepts(table, first, tones, source_ohms, fit=True))["iip3_dbm"]
    late = dict(intercepts(table, last, tones, source_ohms, fit=True))["iip3_dbm"]
    time = table.scale
    drift = max(abs(np.mean(np.interp(last, time, values)) - np.mean(np.interp(first, time, values)))
                for values in (table.real(name) for name in bias))
    return [("iip3_drift_db", late - early), ("bias_drift_mv", 1e3 * float(drift))]


def parse_bias(text):
    names = [name.strip().lower() for name in text.split(",")]
    if not all(names) or len(set(names)) != len(names):
        raise MeasureError(f"--bias {text}: distinct vector names with commas between them are needed")
    return names


def measure(parser, argv):
    parser.add_argument("--tones", required=True, metavar="F1,F2")
    parser.add_argument("--source-ohms", type=finite_float, required=True)
    parser.add_argument("--bias", metavar="V1,V2", help="bias vectors whose drift over the record is printed")
    arguments = parser.parse_args(argv)
    tones = parse_tones(arguments.tones)
    if arguments.source_ohms <= 0:
        raise MeasureError(f"--source-ohms must be positive, not {arguments.source_ohms:g}")
    bias = parse_bias(arguments.bias) if arguments.bias is not None else None
    folder = run_folder(arguments)

    table = read_table(folder, "twotone.data", "time")
    figures = intercepts(table, record_grid(table, tones), tones, arguments.source_ohms)
    if bias is not None:
        figures += settling(table, tones, arguments.source_ohms, bias)
    return figures


if __name__ == "__main__":
    main("measure.twotone", measure)
