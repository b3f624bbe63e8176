import numpy as np

from measure.common import MeasureError, main, mode_windows, read_table, run_folder, time_mean

MODES = ("hg", "lg")


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))

    table = read_table(folder, "power.data", "time")
    time = table.scale
    vdd, ivdd, iref, vdsp, vdsn, vpin = (
        table.real(name) for name in ("vdd", "ivdd", "iref", "vdsp", "vdsn", "vpin"))
    found = mode_windows(table)
    for mode in MODES:
        if all(window_mode != mode for _, window_mode in found):
            raise MeasureError(f"{table.path}: no {mode} window")

    # means per window
    power = {mode: [] for mode in MODES}
    current = {mode: [] for mode in MODES}
    core_per_iref = {mode: [] for mode in MODES}
    vds_min = np.inf
    headroom = np.inf
    for number, (window, mode) in enumerate(found, start=1):
        span = time[window]
        core = time_mean(span, ivdd[window])
        reference = time_mean(span, iref[window])
        if core <= 0 or reference <= 0:
            raise MeasureError(
                f"{table.path}: window {number} draws ivdd {core:.6g} A and iref {reference:.6g} A, not both positive")
        power[mode].append(time_mean(span, vdd[window] * (ivdd[window] + iref[window])))
        current[mode].append(core + reference)
        core_per_iref[mode].append(core / reference / 2)
        vds_min = min(vds_min, np.min(vdsp[window]), np.min(vdsn[window]))
        headroom = min(headroom, np.min(vdd[window] - vpin[window]))

    # a mode with several windows reports its worst one
    return [
        ("power_hg_mw", 1e3 * max(power["hg"])),
        ("power_lg_mw", 1e3 * max(power["lg"])),
        ("current_ratio", max(current["lg"]) / min(current["hg"])),
        ("vds_m1_min_v", vds_min),
        ("core_per_iref_hg", max(core_per_iref["hg"])),
        ("core_per_iref_lg", max(core_per_iref["lg"])),
        ("iref_headroom_v", headroom),
    ]


if __name__ == "__main__":
    main("measure.power", measure)
