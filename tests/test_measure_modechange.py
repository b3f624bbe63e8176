import math

import numpy as np
import pytest

STEP = 5e-9
INDEX = np.arange(2001)
TIME = INDEX * STEP
HIGH, LOW = 7.0e-3, 3.4e-3
DELAY = 10


def at(time):
    return round(time / STEP)


def write_mode(write_wrdata, folder, edges=(2e-6, 6e-6), overshoot=0.7e-3, undershoot=0.17e-3,
               taus=(0.25e-6, 0.25e-6), levels=(LOW, HIGH), stop=None, sign=1.0, drop=()):
    # hg ramps over 2 ns centred on each edge, and the current moves one sample later when it
    # rises and 50 ns later when it falls
    count = len(INDEX) if stop is None else at(stop) + 1
    index, time = INDEX[:count], TIME[:count]
    hg = np.zeros(count)
    ivdd = np.full(count, levels[0])
    for number, edge in enumerate(edges):
        high = number % 2 == 0
        start = at(edge)
        after = index >= start
        hg[after] = 1.2 if high else 0.0
        hg[start] = 0.6
        old, new = (levels[0], levels[1]) if high else (levels[1], levels[0])
        rising = new > old
        lag = 1 if rising else DELAY
        jump = overshoot if rising else -undershoot
        tau = taus[0] if rising else taus[1]
        moved = index >= start + lag
        ivdd[after] = old
        ivdd[moved] = new + jump * np.exp(-(time[moved] - time[start + lag]) / tau)
    vectors = {"hg": hg, "ivdd": sign * ivdd}
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "mode.data", "time", time, vectors)


def test_known_answers(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path)
    figures = run_measure("modechange", tmp_path).figures

    # 0.7 mA over 7 mA and 0.17 mA below 3.4 mA, decaying with 0.25 us for 0.995 us or 0.95 us
    assert list(figures) == ["mode_overshoot_pct", "mode_settle_error_pct", "overshoot_rise_pct",
                             "settle_rise_pct", "overshoot_fall_pct", "settle_fall_pct"]
    assert figures["overshoot_rise_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["settle_rise_pct"] == pytest.approx(10.0 * math.exp(-3.98), abs=1e-4)
    assert figures["overshoot_fall_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["settle_fall_pct"] == pytest.approx(5.0 * math.exp(-3.8), abs=1e-4)
    assert figures["mode_overshoot_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["mode_settle_error_pct"] == pytest.approx(10.0 * math.exp(-3.98), abs=1e-4)


def test_settle_option(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path)
    figures = run_measure("modechange", tmp_path, "--settle", "0.5e-6").figures
    assert figures["settle_rise_pct"] == pytest.approx(10.0 * math.exp(-1.98), abs=1e-4)
    assert figures["settle_fall_pct"] == pytest.approx(5.0 * math.exp(-1.8), abs=1e-4)


def test_old_current_after_falling_edge_is_no_overshoot(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, undershoot=0.0)
    figures = run_measure("modechange", tmp_path).figures
    assert figures["overshoot_fall_pct"] == 0.0
    assert figures["settle_fall_pct"] == pytest.approx(0.0, abs=1e-9)


def test_direction_from_currents(tmp_path, write_wrdata, run_measure):
    # hg rising lowers the current here, so the rise is judged below its new 3.4 mA
    write_mode(write_wrdata, tmp_path, levels=(HIGH, LOW))
    figures = run_measure("modechange", tmp_path).figures
    assert figures["overshoot_rise_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["overshoot_fall_pct"] == pytest.approx(10.0, abs=1e-4)


@pytest.mark.parametrize("overshoot, undershoot, taus, worst", [
    (0.7e-3, 0.085e-3, (0.3e-6, 0.2e-6), (10.0, 10.0 * math.exp(-0.995 / 0.3))),
    (0.35e-3, 0.34e-3, (0.2e-6, 0.3e-6), (10.0, 10.0 * math.exp(-0.95 / 0.3))),
], ids=["rise_worse", "fall_worse"])
def test_worst_edge(tmp_path, write_wrdata, run_measure, overshoot, undershoot, taus, worst):
    write_mode(write_wrdata, tmp_path, overshoot=overshoot, undershoot=undershoot, taus=taus)
    figures = run_measure("modechange", tmp_path).figures
    assert figures["mode_overshoot_pct"] == pytest.approx(worst[0], abs=1e-4)
    assert figures["mode_settle_error_pct"] == pytest.approx(worst[1], abs=1e-4)


def test_several_edges(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, edges=(1e-6, 3e-6, 5.5e-6, 7.5e-6), taus=(0.1e-6, 0.1e-6))
    figures = run_measure("modechange", tmp_path).figures
    assert figures["overshoot_rise_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["overshoot_fall_pct"] == pytest.approx(5.0, abs=1e-4)


@pytest.mark.parametrize("edges, stop, words", [
    ((2e-6, 3.1e-6), None, "rise edge at 2e-06 s leaves 1.1e-06 s"),
    ((2e-6, 6e-6), 7.1e-6, "fall edge at 6e-06 s leaves 1.1e-06 s"),
    ((0.15e-6, 6e-6), None, "less than 0.2 us of data before it"),
    ((2e-6,), None, "no falling edge"),
    ((), None, "hg never rises"),
], ids=["edges_close", "end_close", "first_edge_early", "no_fall", "no_edge"])
def test_timing_fails(tmp_path, write_wrdata, run_measure, edges, stop, words):
    write_mode(write_wrdata, tmp_path, edges=edges, stop=stop)
    assert words in run_measure("modechange", tmp_path).reason


def test_no_rising_edge_fails(tmp_path, write_wrdata, run_measure):
    hg = np.where(TIME < 5e-6, 1.2, 0.0)
    write_wrdata(tmp_path / "mode.data", "time", TIME, {"hg": hg, "ivdd": np.full(len(TIME), LOW)})
    assert "no rising edge" in run_measure("modechange", tmp_path).reason


def test_negative_current_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, sign=-1.0)
    assert "not positive" in run_measure("modechange", tmp_path).reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "mode.data: file missing" in run_measure("modechange", tmp_path).reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, drop=("ivdd",))
    assert "vector ivdd missing" in run_measure("modechange", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_mode(write_wrdata, tmp_path)
    garble(path, 900, lambda line: line.replace("e-0", "e-O", 1))
    assert "mode.data:901" in run_measure("modechange", tmp_path).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_mode(write_wrdata, tmp_path)
    garble(path, 1300, lambda line: line.replace(line.split()[2], "nan", 1))
    assert "ivdd is nan" in run_measure("modechange", tmp_path).reason
