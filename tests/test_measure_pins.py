import math

import numpy as np
import pytest

STEP = 2e-9
TIME = np.arange(4001) * STEP
VDD = 1.2
HIGH, LOW = 7.0e-3, 3.4e-3

# en crosses half its level exactly at this sample
EDGE = 5.002e-6


def write_pins(write_wrdata, folder, down=(0.3e-6, 0.5e-6), wakes=((0.10, 0.2e-6), (-1.0, 0.1e-6)), open_hg=0.005,
               open_en=(0.2e-6, 0.1e-6, 0.05e-6), pulldowns=None, time=TIME, gate=None, drop=()):
    on = (time >= 1.6e-6) & (time <= 1.95e-6)
    powered_down = (time >= 4.5e-6) & (time <= 4.95e-6)
    final = time >= 7.6e-6
    pulldowns = pulldowns or {}
    vectors = {"gate": np.select([on, powered_down, final], [1.0, 2.0, 3.0], 0.0) if gate is None else gate}

    # en low from 2 us, back up over 4 ns from 5 us
    en = np.where(time < 2e-6, VDD, VDD * np.clip((time - 5e-6) / 4e-9, 0, 1))

    # a wakes into 7 mA and b into 3.4 mA, each as settled (1 + amplitude exp(-t / tau)) from the edge
    for case, before, settled, level, (amplitude, tau) in zip("ab", (LOW, HIGH), (HIGH, LOW), down, wakes):
        after = settled * (1 + amplitude * np.exp(-np.clip(time - EDGE, 0, None) / tau))
        vectors[f"ivdd_{case}"] = np.where(time < 2e-6, before, np.where(time < EDGE, level, after))
    vectors["ivdd_c"] = np.full(len(time), LOW * (1 + open_hg))

    # a power-up peak on d outside every window
    vectors["ivdd_d"] = np.select([time < 0.3e-6, on, powered_down, final], [1e-3, *open_en], 0.02e-6)

    vectors["iref_a"] = np.where((time >= 2e-6) & (time < 5e-6), 100e-6, 95e-6)
    levels = {
        "hg_a": np.where(time >= 2.5e-6, VDD, 0.0),
        "en_a": en,
        "hg_b": np.where(time >= 2.5e-6, 0.0, VDD),
        "en_b": en,
        "en_c": np.full(len(time), VDD),
        "hg_d": np.full(len(time), VDD),
    }

    # a low pin's 3 uA must not count
    for pin, voltage in levels.items():
        vectors[pin] = voltage
        vectors[f"i{pin}"] = np.where(voltage > 0.5 * VDD, pulldowns.get(pin, 0.6e-6), 3e-6)

    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "pins.data", "time", time, vectors)


def test_known_answers(tmp_path, write_wrdata, run_measure):
    write_pins(write_wrdata, tmp_path)
    figures = run_measure("pins", tmp_path).figures
    assert list(figures) == ["down_ua", "down_iref_ua", "wake_hg_us", "wake_lg_us", "wake_overshoot_pct",
                             "open_hg_error_pct", "open_en_ua", "pulldown_ua", "down_hg_ua", "down_lg_ua",
                             "overshoot_hg_pct", "overshoot_lg_pct"]
    assert figures["down_ua"] == pytest.approx(0.5, abs=1e-6)
    assert figures["down_iref_ua"] == pytest.approx(100.0, abs=1e-4)

    # 10 % decaying with 0.2 us and a rise from 0 with 0.1 us, each to 2 %
    assert figures["wake_hg_us"] == pytest.approx(0.2 * math.log(5), rel=1e-4)
    assert figures["wake_lg_us"] == pytest.approx(0.1 * math.log(50), rel=1e-4)
    assert figures["wake_overshoot_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["overshoot_hg_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["overshoot_lg_pct"] == 0.0

    assert figures["open_hg_error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["open_en_ua"] == pytest.approx(0.2, abs=1e-6)
    assert figures["pulldown_ua"] == pytest.approx(0.6, abs=1e-6)
    assert figures["down_hg_ua"] == pytest.approx(0.3, abs=1e-6)
    assert figures["down_lg_ua"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("down", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)], ids=["b", "a"])
def test_power_down_takes_the_worse_case(tmp_path, write_wrdata, run_measure, down):
    write_pins(write_wrdata, tmp_path, down=down)
    figures = run_measure("pins", tmp_path).figures
    assert figures["down_ua"] == pytest.approx(0.5, abs=1e-6)
    assert figures["down_hg_ua"] == pytest.approx(1e6 * down[0], abs=1e-6)
    assert figures["down_lg_ua"] == pytest.approx(1e6 * down[1], abs=1e-6)


@pytest.mark.parametrize("wakes", [
    ((0.10, 0.2e-6), (0.04, 0.1e-6)),
    ((0.04, 0.2e-6), (0.10, 0.1e-6)),
], ids=["a", "b"])
def test_overshoot_takes_the_worse_case(tmp_path, write_wrdata, run_measure, wakes):
    write_pins(write_wrdata, tmp_path, wakes=wakes)
    figures = run_measure("pins", tmp_path).figures
    assert figures["wake_overshoot_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["overshoot_hg_pct"] == pytest.approx(100 * wakes[0][0], abs=1e-4)
    assert figures["overshoot_lg_pct"] == pytest.approx(100 * wakes[1][0], abs=1e-4)
    assert figures["wake_hg_us"] == pytest.approx(0.2 * math.log(50 * wakes[0][0]), rel=1e-4)
    assert figures["wake_lg_us"] == pytest.approx(0.1 * math.log(50 * wakes[1][0]), rel=1e-4)


def test_current_inside_the_band_wakes_at_the_edge(tmp_path, write_wrdata, run_measure):
    write_pins(write_wrdata, tmp_path, wakes=((0.01, 0.2e-6), (-0.015, 0.1e-6)))
    figures = run_measure("pins", tmp_path).figures
    assert figures["wake_hg_us"] == pytest.approx(0.0, abs=1e-6)
    assert figures["wake_lg_us"] == pytest.approx(0.0, abs=1e-6)


def test_late_excursion_counts(tmp_path, write_wrdata, run_measure, garble):
    path = write_pins(write_wrdata, tmp_path)
    column = path.read_text().splitlines()[0].split().index("ivdd_b")
    garble(path, 3751, lambda line: " ".join(field if index != column else f"{1.05 * LOW:.8e}"
                                             for index, field in enumerate(line.split())))
    # 5 % at 7.5 us falls through 2 % 0.6 of a step later
    assert run_measure("pins", tmp_path).figures["wake_lg_us"] == pytest.approx(7.5012 - 5.002, abs=1e-6)


@pytest.mark.parametrize("open_hg", [0.005, -0.005], ids=["above", "below"])
def test_open_hg_error_either_side(tmp_path, write_wrdata, run_measure, open_hg):
    write_pins(write_wrdata, tmp_path, open_hg=open_hg)
    assert run_measure("pins", tmp_path).figures["open_hg_error_pct"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("open_en", [(0.2e-6, 0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6, 0.2e-6)], ids=["on", "final"])
def test_open_en_takes_the_worst_window(tmp_path, write_wrdata, run_measure, open_en):
    write_pins(write_wrdata, tmp_path, open_en=open_en)
    assert run_measure("pins", tmp_path).figures["open_en_ua"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("pulldowns", [
    {"hg_a": 0.9e-6, "en_c": 0.7e-6},
    {"hg_a": 0.7e-6, "en_c": 0.9e-6},
    {"hg_b": 0.9e-6, "hg_d": 0.7e-6},
], ids=["hg_a", "en_c", "hg_b"])
def test_pulldown_takes_the_worst_pin(tmp_path, write_wrdata, run_measure, pulldowns):
    write_pins(write_wrdata, tmp_path, pulldowns=pulldowns)
    assert run_measure("pins", tmp_path).figures["pulldown_ua"] == pytest.approx(0.9, abs=1e-6)


def test_missing_file_fails(tmp_path, run_measure):
    assert "pins.data: file missing" in run_measure("pins", tmp_path).reason


@pytest.mark.parametrize("name", ["ivdd_c", "iref_a", "en_b", "ihg_d"])
def test_missing_vector_fails(tmp_path, write_wrdata, run_measure, name):
    write_pins(write_wrdata, tmp_path, drop=(name,))
    assert f"vector {name} missing" in run_measure("pins", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_pins(write_wrdata, tmp_path)
    column = path.read_text().splitlines()[0].split().index("ivdd_a")
    garble(path, 2600, lambda line: " ".join(field if index != column else "6.8e-0x3"
                                             for index, field in enumerate(line.split())))
    assert "pins.data:2601: unparsed field '6.8e-0x3'" in run_measure("pins", tmp_path).reason


def test_cut_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_pins(write_wrdata, tmp_path)
    garble(path, 1200, lambda line: line[:60])
    assert "pins.data:1201" in run_measure("pins", tmp_path).reason


def test_coarse_time_step_fails(tmp_path, write_wrdata, run_measure):
    write_pins(write_wrdata, tmp_path, time=np.linspace(0, 8e-6, 2001))
    assert "time step of 4e-09 s" in run_measure("pins", tmp_path).reason


def test_missing_window_fails(tmp_path, write_wrdata, run_measure):
    gate = np.select([(TIME >= 1.6e-6) & (TIME <= 1.95e-6), TIME >= 7.6e-6], [1.0, 3.0], 0.0)
    write_pins(write_wrdata, tmp_path, gate=gate)
    assert "0 down windows" in run_measure("pins", tmp_path).reason


def rewrite(path, name, value):
    """Set vector name of a written table to value(time, old value) on every row."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    for row in range(1, len(lines)):
        fields = lines[row].split()
        fields[column] = f"{value(float(fields[0]), float(fields[column])):.8e}"
        lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_en_high_in_power_down_fails(tmp_path, write_wrdata, run_measure):
    path = write_pins(write_wrdata, tmp_path)
    rewrite(path, "en_b", lambda time, old: VDD)
    assert "en_b is not low in the power-down window" in run_measure("pins", tmp_path).reason


def test_en_not_rising_fails(tmp_path, write_wrdata, run_measure):
    path = write_pins(write_wrdata, tmp_path)
    rewrite(path, "en_a", lambda time, old: 0.0 if time >= 2e-6 else old)
    assert "en_a is not above 0 in the final window" in run_measure("pins", tmp_path).reason
