import numpy as np

from measure.common import MeasureError, main, one_window, read_transient, run_folder, time_mean

# the settled windows by gate level
LEVELS = {"on": 1, "down": 2, "final": 3}

# driven pins, each as its voltage and its current into the lna
DRIVEN = (("hg_a", "ihg_a"), ("en_a", "ien_a"), ("hg_b", "ihg_b"), ("en_b", "ien_b"), ("en_c", "ien_c"),
          ("hg_d", "ihg_d"))

# the wake-up ends when the supply current stays within this share of its settled value
BAND = 0.02

# a current peak of 10 ns after en must hold several samples
LARGEST_STEP = 2.5e-9


def mean(time, values, window):
    return time_mean(time[window], values[window])


def rising_edge(table, name, down, final):
    """Last upward crossing of half the pin's level in the final window, between the power-down and
    final windows."""
    time, values = table.scale, table.real(name)
    half = 0.5 * mean(time, values, final)
    if half <= 0:
        raise MeasureError(f"{table.path}: {name} is not above 0 in the final window")
    start, stop = down.stop - 1, final.start + 1
    above = values[start:stop] >= half
    if above[0]:
        raise MeasureError(f"{table.path}: {name} is high at the end of the power-down window")
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not rises.size:
        raise MeasureError(f"{table.path}: {name} does not rise between the power-down and final windows")
    index = start + int(rises[-1])
    fraction = (half - values[index]) / (values[index + 1] - values[index])
    return index, float(time[index] + fraction * (time[index + 1] - time[index]))


def wake(table, case, down, final):
    """Wake-up time and overshoot of one case, from en rising to the end of the run."""
    time, ivdd = table.scale, table.real(f"ivdd_{case}")
    settled = mean(time, ivdd, final)
    if settled <= 0:
        raise MeasureError(f"{table.path}: case {case} draws {settled:.6g} A in the final window")
    index, edge = rising_edge(table, f"en_{case}", down, final)

    # last excursion out of the band, its end interpolated
    error = np.abs(ivdd - settled) / settled
    outside = np.flatnonzero(error[index:] > BAND)
    if not outside.size:
        end = edge
    elif index + outside[-1] == len(time) - 1:
        end = float(time[-1])
    else:
        last = index + int(outside[-1])
        fraction = (error[last] - BAND) / (error[last] - error[last + 1])
        end = float(time[last] + fraction * (time[last + 1] - time[last]))

    overshoot = max(0.0, float(np.max(ivdd[index:]) - settled)) / settled
    return max(0.0, end - edge), overshoot, settled


def measure(parser, argv):
    folder = run_folder(parser.parse_args(argv))

    table = read_transient(folder, "pins.data", LARGEST_STEP)
    time = table.scale
    gate = table.real("gate")
    found = {name: one_window(table, gate, name, lambda value, level=level: abs(value - level) < 0.5)
             for name, level in LEVELS.items()}
    if not found["on"].stop <= found["down"].start < found["down"].stop <= found["final"].start:
        raise MeasureError(f"{table.path}: the on, power-down and final windows are out of order")

    # power-down, en low in a and b
    down = found["down"]
    currents = {}
    for case in ("a", "b"):
        en = table.real(f"en_{case}")
        if mean(time, en, down) >= 0.5 * np.max(en):
            raise MeasureError(f"{table.path}: en_{case} is not low in the power-down window")
        currents[case] = mean(time, table.real(f"ivdd_{case}"), down)
    reference = mean(time, table.real("iref_a"), down)

    # wake-up, a into high gain and b into low current
    wake_hg, overshoot_hg, _ = wake(table, "a", down, found["final"])
    wake_lg, overshoot_lg, low_current = wake(table, "b", down, found["final"])

    # open pins
    open_hg = mean(time, table.real("ivdd_c"), found["final"])
    ivdd_d = table.real("ivdd_d")
    open_en = max(mean(time, ivdd_d, window) for window in found.values())

    # pull-downs, from every window in which a driven pin is high
    pulldown = -np.inf
    for pin, current in DRIVEN:
        voltage, into = table.real(pin), table.real(current)
        half = 0.5 * float(np.max(voltage))
        high = [window for window in found.values() if half > 0 and mean(time, voltage, window) > half]
        if not high:
            raise MeasureError(f"{table.path}: {pin} is high in no window")
        pulldown = max(pulldown, *(mean(time, into, window) for window in high))

    return [
        ("down_ua", 1e6 * max(currents.values())),
        ("down_iref_ua", 1e6 * reference),
        ("wake_hg_us", 1e6 * wake_hg),
        ("wake_lg_us", 1e6 * wake_lg),
        ("wake_overshoot_pct", 100 * max(overshoot_hg, overshoot_lg)),
        ("open_hg_error_pct", 100 * abs(open_hg - low_current) / low_current),
        ("open_en_ua", 1e6 * open_en),
        ("pulldown_ua", 1e6 * pulldown),
        ("down_hg_ua", 1e6 * currents["a"]),
        ("down_lg_ua", 1e6 * currents["b"]),
        ("overshoot_hg_pct", 100 * overshoot_hg),
        ("overshoot_lg_pct", 100 * overshoot_lg),
    ]


if __name__ == "__main__":
    main("measure.pins", measure)
