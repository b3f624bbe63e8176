import re

import numpy as np

from measure.common import MeasureError, main, read_table, run_folder, time_mean, windows

KINDS = ("vdd", "gp", "gn", "iref", "ivdd")
CASE_VECTOR = re.compile(rf"({'|'.join(KINDS)})_(.+)")


def single_window(table, gate, low, high, name):
    # a window's kind is its gate level at the middle, so a sample on the edge joins its window
    found = [window for window in windows(gate, 0.5) if low <= gate[(window.start + window.stop - 1) // 2] < high]
    if len(found) != 1:
        raise MeasureError(f"{table.path}: {len(found)} {name} windows, exactly one expected")
    return found[0]


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))

    table = read_table(folder, "startup.data", "time")
    time = table.scale
    gate = table.real("gate")
    check = single_window(table, gate, 0.5, 1.5, "check")
    final = single_window(table, gate, 1.5, np.inf, "final")

    # cases from vector suffixes
    cases = sorted({match.group(2) for match in map(CASE_VECTOR.fullmatch, table.names()) if match})
    if not cases:
        raise MeasureError(f"{table.path}: no case vectors such as vdd_early")
    for case in cases:
        for kind in KINDS:
            if f"{kind}_{case}" not in table.names():
                raise MeasureError(f"{table.path}: case {case} lacks {kind}_{case}")

    overshoot = 0.0
    settle_error = 0.0
    for case in cases:
        vdd, gp, gn, iref, ivdd = (table.real(f"{kind}_{case}") for kind in KINDS)
        rail = time_mean(time[final], vdd[final])
        overshoot = max(overshoot, float(np.max(np.maximum.reduce([gp, gn, iref]) - rail)))

        settled = time_mean(time[final], ivdd[final])
        if settled <= 0:
            raise MeasureError(f"{table.path}: case {case} draws {settled:.6g} A in the final window")
        early = time_mean(time[check], ivdd[check])
        settle_error = max(settle_error, abs(early - settled) / settled)

    return [("overshoot_mv", 1e3 * overshoot), ("settle_error_pct", 100 * settle_error)]


if __name__ == "__main__":
    main("measure.startup", measure)
