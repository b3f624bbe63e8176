import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, Parser, guarded, read_table
from measure.sparam import MODES

REFERENCE_OHMS = 100
MODE_NAMES = {"hg": "high-gain mode", "lg": "low-current mode"}

# Touchstone's 2-port order, which differs from the row order of larger networks
PARAMETERS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def read_mode(folder, mode):
    table = read_table(folder, f"sparam_{mode}.data", "frequency")
    frequency = table.scale
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table.path}: frequency repeats")
    if frequency[0] < 0:
        raise MeasureError(f"{table.path}: frequency below zero")
    return frequency, [table.complex(name) for name in PARAMETERS]


def touchstone_text(frequency, parameters, comment):
    lines = [f"! {comment}", f"# Hz S RI R {REFERENCE_OHMS}"]
    for row, point in enumerate(frequency):
        fields = [f"{point:.10e}"]
        for values in parameters:
            fields += [f"{values[row].real: .10e}", f"{values[row].imag: .10e}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def write(argv):
    parser = Parser(prog="measure.touchstone")
    parser.add_argument("folder", help="sparam run folder")
    parser.add_argument("outdir", help="folder for lna_hg.s2p and lna_lg.s2p")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not a folder")

    # both modes are read before either file is written
    texts = {}
    for mode in MODES:
        frequency, parameters = read_mode(folder, mode)
        comment = f"lna {MODE_NAMES[mode]} ({mode}), differential, from the sparam run in {folder}"
        texts[mode] = touchstone_text(frequency, parameters, comment)

    outdir = Path(arguments.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for mode, text in texts.items():
        (outdir / f"lna_{mode}.s2p").write_text(text)


def main():
    guarded("measure.touchstone", lambda: write(sys.argv[1:]), strict=False)


if __name__ == "__main__":
    main()
