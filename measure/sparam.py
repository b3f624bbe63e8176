import numpy as np

from measure.common import MeasureError, band, main, read_table, run_folder

MODES = ("hg", "lg")
MATCH_BAND = (1.9e9, 2.1e9)
STABILITY_BAND = (0.1e9, 10e9)

# port numbers of inp, inn, outp and outn in sparam4_M.data
BENCH_ORDER = (1, 2, 3, 4)

# mixed-mode waves: differential input and output, then common-mode input and output
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)

# a mixed-mode entry this far below the sum of the single-ended entries that form it is taken as zero
RESOLUTION = 1e-6


def reorder(single, order):
    count = single.shape[-1]
    if len(order) != 4 or len(set(order)) != 4 or not all(1 <= port <= count for port in order):
        raise MeasureError(f"port order {tuple(order)} is not four distinct ports of {count}")
    picked = [port - 1 for port in order]
    return single[:, picked][:, :, picked]


def mixed_mode(single, order):
    """Smm = M S M^-1 of an (points, N, N) single-ended S, order naming the ports of inp, inn, outp and outn."""
    return MIXED @ reorder(single, order) @ MIXED.T


def read_single_ended(table, count):
    rows = [[table.complex(f"s_{i}_{j}") for j in range(1, count + 1)] for i in range(1, count + 1)]
    return np.moveaxis(np.array(rows), -1, 0)


def stability(matrix, frequency, where, terms=None):
    s11, s12, s21, s22 = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    floor = 0 if terms is None else RESOLUTION ** 2 * terms[:, 0, 1] * terms[:, 1, 0]
    if np.any(loop <= floor):
        at = frequency[np.argmax(loop <= floor)]
        raise MeasureError(f"{where} is zero at {at:.6g} Hz, K undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))

    figures = []
    for mode in MODES:
        table = read_table(folder, f"sparam_{mode}.data", "frequency")
        frequency = table.scale
        s11, s21, s12, s22 = (table.complex(name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"))

        # input match
        match = band(frequency, *MATCH_BAND, table.path)
        s11_db = 20 * np.log10(np.max(np.abs(s11[match])))

        # differential stability
        span = band(frequency, *STABILITY_BAND, table.path)
        two_port = np.moveaxis(np.array([[s11, s12], [s21, s22]]), -1, 0)[span]
        k, delta = stability(two_port, frequency[span], f"{table.path}: |S12 S21|")

        # mixed-mode stability
        table = read_table(folder, f"sparam4_{mode}.data", "frequency")
        span = band(table.scale, *STABILITY_BAND, table.path)
        single = read_single_ended(table, 4)[span]
        mixed = mixed_mode(single, BENCH_ORDER)

        # a transmission that cancels in the conversion leaves only the file's rounding, and must not pass for K
        terms = np.abs(MIXED) @ np.abs(reorder(single, BENCH_ORDER)) @ np.abs(MIXED.T)
        frequency = table.scale[span]
        k_cm, delta_cm = stability(mixed[:, 2:, 2:], frequency, f"{table.path}: |Scc12 Scc21|", terms[:, 2:, 2:])
        k_dd, _ = stability(mixed[:, :2, :2], frequency, f"{table.path}: |Sdd12 Sdd21|", terms[:, :2, :2])

        # common-mode reflections, above 1 where a port has negative resistance
        scc11 = np.abs(mixed[:, 2, 2])
        scc22 = np.abs(mixed[:, 3, 3])

        figures += [
            (f"s11_{mode}_db", s11_db),
            (f"k_min_{mode}", np.min(k)),
            (f"delta_max_{mode}", np.max(delta)),
            (f"k_cm_min_{mode}", np.min(k_cm)),
            (f"delta_cm_max_{mode}", np.max(delta_cm)),
            (f"k_dd_min_{mode}", np.min(k_dd)),
            (f"scc11_max_{mode}", np.max(scc11)),
            (f"scc22_max_{mode}", np.max(scc22)),
        ]
    return figures


if __name__ == "__main__":
    main("measure.sparam", measure)
