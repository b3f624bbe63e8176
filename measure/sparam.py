import numpy as np

from measure.common import MeasureError, band, main, read_table, run_folder

MODES = ("hg", "lg")
MATCH_BAND = (1.9e9, 2.1e9)
STABILITY_BAND = (0.1e9, 10e9)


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

        # stability
        span = band(frequency, *STABILITY_BAND, table.path)
        delta = s11[span] * s22[span] - s12[span] * s21[span]
        loop = np.abs(s12[span] * s21[span])
        if np.any(loop == 0):
            where = frequency[span][np.argmax(loop == 0)]
            raise MeasureError(f"{table.path}: |S12 S21| is zero at {where:.6g} Hz, K undefined")
        k = (1 - np.abs(s11[span]) ** 2 - np.abs(s22[span]) ** 2 + np.abs(delta) ** 2) / (2 * loop)

        figures += [
            (f"s11_{mode}_db", s11_db),
            (f"k_min_{mode}", np.min(k)),
            (f"delta_max_{mode}", np.max(np.abs(delta))),
        ]
    return figures


if __name__ == "__main__":
    main("measure.sparam", measure)
