import re

import numpy as np

from measure.common import MeasureError, main, one_window, read_transient, run_folder, time_mean

KINDS = ("vdd", "gp", "gn", "iref", "ivdd")
CASE_VECTOR = re.compile(rf"({'|'.join(KINDS)})_(.+)")

# the supply arrives when it first reaches this share of its settled value
ARRIVAL = 0.05

# a current peak of 10 ns must hold several samples
LARGEST_STEP = 2.5e-9


def arrival(table, case, vdd, rail):
    if rail <= 0:
        raise MeasureError(f"{table.path}: case {case} has a settled supply of {rail:.6g} V")
    index = int(np.argmax(vdd >= ARRIVAL * rail))
    if index == 0:
        raise MeasureError(f"{table.path}: case {case} has its supply up from the first sample")
    return index


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))

    table = read_transient(folder, "startup.data", LARGEST_STEP)
    time = table.scale
    gate = table.real("gate")
    check = one_window(table, gate, "check", lambda value: 0.5 <= value < 1.5)
    final = one_window(table, gate, "final", lambda value: value >= 1.5)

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
    peaks = {}
    pins = {}
    for case in cases:
        vdd, gp, gn, iref, ivdd = (table.real(f"{kind}_{case}") for kind in KINDS)
        rail = time_mean(time[final], vdd[final])
        overshoot = max(overshoot, float(np.max(np.maximum.reduce([gp, gn, iref]) - rail)))

        settled = time_mean(time[final], ivdd[final])
        if settled <= 0:
            raise MeasureError(f"{table.path}: case {case} draws {settled:.6g} A in the final window")
        early = time_mean(time[check], ivdd[check])
        settle_error = max(settle_error, abs(early - settled) / settled)

        # peak after the supply arrives, pin before it
        pin = time_mean(time[final], iref[final])
        if pin <= 0:
            raise MeasureError(f"{table.path}: case {case} has its pin at {pin:.6g} V in the final window")
        start = arrival(table, case, vdd, rail)
        peaks[case] = float(np.max(ivdd[start:])) / settled
        pins[case] = float(np.max(iref[:start])) - pin

    figures = [
        ("overshoot_mv", 1e3 * overshoot),
        ("settle_error_pct", 100 * settle_error),
        ("peak_ratio", max(peaks.values())),
        ("pin_rise_mv", 1e3 * max(0.0, max(pins.values()))),
    ]
    for case in cases:
        figures += [(f"peak_ratio_{case}", peaks[case]), (f"pin_rise_{case}_mv", 1e3 * pins[case])]
    return figures


if __name__ == "__main__":
    main("measure.startup", measure)
