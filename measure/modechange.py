import numpy as np

from measure.common import MeasureError, finite_float, main, read_table, run_folder, time_mean

SETTLED_SPAN = 0.2e-6


def edges(time, hg, path):
    """Times at which hg crosses half of its largest value, each with its direction."""
    half = 0.5 * np.max(hg)
    if half <= 0:
        raise MeasureError(f"{path}: hg never rises above 0")
    above = hg >= half
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (half - hg[index]) / (hg[index + 1] - hg[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(crossing), "rise" if above[index + 1] else "fall"))
    return found


def segment(time, values, start, stop):
    # the span is cut at its ends by interpolation, so that it needs no sample there
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate([[start], time[inside], [stop]]), np.concatenate([[ends[0]], values[inside], [ends[1]]])


def settled(time, ivdd, stop, path):
    current = time_mean(*segment(time, ivdd, stop - SETTLED_SPAN, stop))
    if current <= 0:
        raise MeasureError(f"{path}: settled ivdd is {current:.6g} A before {stop:.6g} s, not positive")
    return current


def measure(parser, argv):
    parser.add_argument("--settle", type=finite_float, default=1e-6)
    arguments = parser.parse_args(argv)
    if arguments.settle < 0:
        raise MeasureError(f"--settle must not be negative, not {arguments.settle:g}")
    folder = run_folder(arguments)

    table = read_table(folder, "mode.data", "time")
    time = table.scale
    hg, ivdd = table.real("hg"), table.real("ivdd")
    found = edges(time, hg, table.path)
    for direction in ("rise", "fall"):
        if all(kind != direction for _, kind in found):
            raise MeasureError(f"{table.path}: no {'rising' if direction == 'rise' else 'falling'} edge of hg")
    if found[0][0] - time[0] < SETTLED_SPAN:
        raise MeasureError(f"{table.path}: first edge at {found[0][0]:.6g} s, less than 0.2 us of data before it")

    # each edge is judged up to the next edge, the last one up to the end of the file
    overshoot = {"rise": 0.0, "fall": 0.0}
    settle_error = {"rise": 0.0, "fall": 0.0}
    before = settled(time, ivdd, found[0][0], table.path)
    stops = [edge for edge, _ in found[1:]] + [float(time[-1])]
    for (edge, direction), stop in zip(found, stops):
        if stop - edge < arguments.settle + SETTLED_SPAN:
            raise MeasureError(
                f"{table.path}: {direction} edge at {edge:.6g} s leaves {stop - edge:.6g} s, "
                f"less than --settle and 0.2 us")
        after = settled(time, ivdd, stop, table.path)
        if after == before:
            raise MeasureError(f"{table.path}: settled ivdd does not change at the edge at {edge:.6g} s")

        # overshoot only counts beyond the new current in the direction of the step
        window_start = stop - SETTLED_SPAN
        _, current = segment(time, ivdd, edge, window_start)
        excursion = np.max(current - after) if after > before else np.max(after - current)
        overshoot[direction] = max(overshoot[direction], 100 * max(0.0, float(excursion)) / after)

        _, current = segment(time, ivdd, edge + arguments.settle, window_start)
        settle_error[direction] = max(settle_error[direction], 100 * float(np.max(np.abs(current - after))) / after)
        before = after

    return [
        ("mode_overshoot_pct", max(overshoot.values())),
        ("mode_settle_error_pct", max(settle_error.values())),
        ("overshoot_rise_pct", overshoot["rise"]),
        ("settle_rise_pct", settle_error["rise"]),
        ("overshoot_fall_pct", overshoot["fall"]),
        ("settle_fall_pct", settle_error["fall"]),
    ]


if __name__ == "__main__":
    main("measure.modechange", measure)
