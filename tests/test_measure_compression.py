import csv
import math

import numpy as np
import pytest

FREQUENCY = 2e9
HOLD = 100e-9
RAMP = 2e-9
OPTIONS = ["--frequency", "2e9", "--source-ohms", "100", "--reference", "-30", "--hold", "100e-9"]
BIAS = ["--bias", "vx,vcas"]
SWEEP = [-14, -13, -12, -11, -10, -9]
GAIN = 5.0


def emf_amplitude(dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


def sample_times(stop):
    # steps of 4 and 6 ps in turn, so the samples are not uniform
    steps = np.tile([4e-12, 6e-12], int(stop / 10e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop * (1 + 1e-12)]


def level_spans(levels, holds):
    """Start and stop of each level's plateau. The first level has no ramp before it."""
    spans, start = [], 0.0
    for index, hold in enumerate(holds):
        begin = start if index == 0 else start + RAMP
        spans.append((begin, begin + hold))
        start = begin + hold
    return spans


def write_compression(write_wrdata, folder, output, levels=(-30, *SWEEP), holds=None, bias=None, drop=()):
    holds = holds or [HOLD] * len(levels)
    spans = level_spans(levels, holds)
    time = sample_times(spans[-1][1])
    knots = [point for begin, end in spans for point in (begin, end)]
    amplitudes = [emf_amplitude(level) for level in levels for _ in (0, 1)]
    envelope = np.interp(time, knots, amplitudes)
    emf = envelope * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    vectors = {"envelope": envelope, "emf": emf, "vout": output(emf / 2, time)}
    for name, shape in (bias or {}).items():
        vectors[name] = shape(time)
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "compression.data", "time", time, vectors)


def cubic(a1, a3):
    return lambda vin, time: a1 * vin - a3 * vin ** 3


def linear(vin, time):
    return GAIN * vin


def flat(volts):
    return lambda time: np.full_like(time, volts)


def cubic_p1db(a1, a3):
    """The fundamental of a1 x - a3 x^3 at amplitude a is a1 a (1 - 3 a3 a^2 / (4 a1)). The drop is
    taken from the gain at the -30 dBm reference, and the amplitude a is half the emf."""
    k = 3 * a3 / (4 * a1)
    reference = 1 - k * (emf_amplitude(-30) / 2) ** 2
    amplitude = math.sqrt((1 - 10 ** (-1 / 20) * reference) / k)
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)


def a3_for(p1db_dbm, a1=GAIN):
    # the cubic that compresses by 1 dB at about p1db_dbm, the reference's own compression left out
    return 4 * a1 * (1 - 10 ** (-1 / 20)) / (3 * (emf_amplitude(p1db_dbm) / 2) ** 2)


@pytest.mark.parametrize("p1db", [-11.5, -11.0, -10.2], ids=["between", "on_a_level", "near_a_level"])
def test_cubic(tmp_path, write_wrdata, run_measure, p1db):
    a3 = a3_for(p1db)
    expected = cubic_p1db(GAIN, a3)
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3))
    figures = run_measure("compression", tmp_path, *OPTIONS).figures
    assert list(figures) == ["gain_db", "p1db_dbm", "gain_drift_db", "level_count", "lowest_dbm", "highest_dbm"]
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.05)
    small = GAIN * (1 - 0.75 * a3 / GAIN * (emf_amplitude(-30) / 2) ** 2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(small), abs=0.005)
    assert figures["gain_drift_db"] == pytest.approx(0, abs=0.005)
    assert figures["level_count"] == 7
    assert figures["lowest_dbm"] == pytest.approx(-14, abs=0.01)
    assert figures["highest_dbm"] == pytest.approx(-9, abs=0.01)


def test_expansion_before_compression(tmp_path, write_wrdata, run_measure):
    # a1 x + a3 x^3 - a5 x^5 first rises by about 0.8 dB, then falls. Its fundamental at amplitude a is
    # a1 a + 3/4 a3 a^3 - 5/8 a5 a^5, so the 1 dB point solves a quadratic in a^2
    a1, a3, a5 = GAIN, 78.7, 2800.0
    sweep = list(range(-14, -4))

    def output(vin, time):
        return a1 * vin + a3 * vin ** 3 - a5 * vin ** 5

    def ratio(amplitude):
        return 1 + 0.75 * a3 / a1 * amplitude ** 2 - 0.625 * a5 / a1 * amplitude ** 4

    target = 10 ** (-1 / 20) * ratio(emf_amplitude(-30) / 2)
    square = max(root.real for root in np.roots([-0.625 * a5 / a1, 0.75 * a3 / a1, 1 - target])
                 if abs(root.imag) < 1e-12 and root.real > 0)
    expected = 10 * math.log10((2 * math.sqrt(square)) ** 2 / (8 * 100) / 1e-3)
    assert max(ratio(emf_amplitude(level) / 2) for level in sweep) > 1.05

    write_compression(write_wrdata, tmp_path, output, levels=(-30, *sweep))
    figures = run_measure("compression", tmp_path, *OPTIONS).figures
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.05)


def test_levels_in_either_order(tmp_path, write_wrdata, run_measure):
    a3 = a3_for(-11.5)
    up, down = tmp_path / "up", tmp_path / "down"
    up.mkdir()
    down.mkdir()
    write_compression(write_wrdata, up, cubic(GAIN, a3))
    write_compression(write_wrdata, down, cubic(GAIN, a3), levels=(-30, *reversed(SWEEP)))
    rising = run_measure("compression", up, *OPTIONS).figures
    falling = run_measure("compression", down, *OPTIONS).figures
    assert falling["p1db_dbm"] == pytest.approx(rising["p1db_dbm"], abs=0.005)
    assert falling["gain_db"] == pytest.approx(rising["gain_db"], abs=0.005)
    assert falling["lowest_dbm"] == pytest.approx(-14, abs=0.01)
    assert falling["highest_dbm"] == pytest.approx(-9, abs=0.01)


def test_inverted_output(tmp_path, write_wrdata, run_measure):
    a3 = a3_for(-11.5)
    write_compression(write_wrdata, tmp_path, lambda vin, time: -cubic(GAIN, a3)(vin, time))
    assert run_measure("compression", tmp_path, *OPTIONS).figures["p1db_dbm"] == pytest.approx(-11.5, abs=0.05)


def test_level_record(tmp_path, write_wrdata, run_measure):
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), bias={"vx": flat(0.4), "vcas": flat(0.9)})
    run_measure("compression", tmp_path, *OPTIONS, *BIAS).figures
    with open(tmp_path / "levels.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [round(float(row["power_dbm"]), 2) for row in rows] == [-30, *SWEEP]
    assert float(rows[0]["compression_db"]) == 0
    assert float(rows[-1]["compression_db"]) < -1
    assert all(float(row["vx_v"]) == pytest.approx(0.4) and float(row["vcas_v"]) == pytest.approx(0.9) for row in rows)
    spans = level_spans([-30, *SWEEP], [HOLD] * 7)
    for row, (begin, end) in zip(rows, spans):
        assert float(row["start_s"]) == pytest.approx(begin, abs=10e-12)
        assert float(row["stop_s"]) == pytest.approx(end, abs=10e-12)


def test_linear_record_fails(tmp_path, write_wrdata, run_measure):
    write_compression(write_wrdata, tmp_path, linear)
    assert "never falls 1 dB" in run_measure("compression", tmp_path, *OPTIONS).reason


def test_compressed_at_the_lowest_level_fails(tmp_path, write_wrdata, run_measure):
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-16)))
    assert "already" in run_measure("compression", tmp_path, *OPTIONS).reason


def test_short_level_fails(tmp_path, write_wrdata, run_measure):
    holds = [HOLD] * 7
    holds[3] = 90e-9
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), holds=holds)
    reason = run_measure("compression", tmp_path, *OPTIONS).reason
    assert "shorter than 100 ns" in reason


def test_short_last_level_fails(tmp_path, write_wrdata, run_measure):
    holds = [HOLD] * 7
    holds[-1] = 60e-9
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), holds=holds)
    assert "shorter than 100 ns" in run_measure("compression", tmp_path, *OPTIONS).reason


def test_missing_level_fails(tmp_path, write_wrdata, run_measure):
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), levels=(-30, -14, -13, -11, -10, -9))
    assert "no level between -13 and -11 dBm" in run_measure("compression", tmp_path, *OPTIONS).reason


def test_missing_reference_fails(tmp_path, write_wrdata, run_measure):
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), levels=(-29, *SWEEP))
    assert "0 levels at -30 dBm" in run_measure("compression", tmp_path, *OPTIONS).reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "compression.data: file missing" in run_measure("compression", tmp_path, *OPTIONS).reason


@pytest.mark.parametrize("name", ["envelope", "emf", "vout"])
def test_missing_vector_fails(tmp_path, write_wrdata, run_measure, name):
    write_compression(write_wrdata, tmp_path, linear, drop=(name,))
    assert f"vector {name} missing" in run_measure("compression", tmp_path, *OPTIONS).reason


def test_missing_bias_vector_fails(tmp_path, write_wrdata, run_measure):
    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), bias={"vx": flat(0.4)})
    assert "vector vcas missing" in run_measure("compression", tmp_path, *OPTIONS, *BIAS).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)))
    garble(path, 40000, lambda line: line.replace("e-", "x-", 1))
    assert "compression.data:40001" in run_measure("compression", tmp_path, *OPTIONS).reason


@pytest.mark.parametrize("option, value", [("--source-ohms", "0"), ("--hold", "-1e-9"), ("--frequency", "nan")])
def test_bad_option_fails(tmp_path, write_wrdata, run_measure, option, value):
    write_compression(write_wrdata, tmp_path, linear)
    options = list(OPTIONS)
    options[options.index(option) + 1] = value
    assert option in run_measure("compression", tmp_path, *options).reason


# settling: the late window is the last 20 ns of a level, the early one the 20 ns that end at its middle

def test_bias_drift(tmp_path, write_wrdata, run_measure):
    # vcas ramps by 1 mV/ns through the fourth level only, so the means of the two windows are half
    # the plateau apart
    begin, end = level_spans([-30, *SWEEP], [HOLD] * 7)[3]

    def vcas(time):
        return 0.9 + 1e6 * np.clip(time - begin, 0, end - begin)

    write_compression(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), bias={"vx": flat(0.4), "vcas": vcas})
    figures = run_measure("compression", tmp_path, *OPTIONS, *BIAS).figures
    assert figures["bias_drift_mv"] == pytest.approx(1e6 * (end - begin) / 2 * 1e3, rel=0.01)
    assert figures["gain_drift_db"] == pytest.approx(0, abs=0.005)


@pytest.mark.parametrize("late", [0.5, -0.5], ids=["rising", "falling"])
def test_gain_drift(tmp_path, write_wrdata, run_measure, late):
    # the gain of the fifth level steps by late dB after 70 ns, between its two windows
    begin, end = level_spans([-30, *SWEEP], [HOLD] * 7)[4]

    def output(vin, time):
        step = np.where((time > begin + 70e-9) & (time <= end), 10 ** (late / 20), 1.0)
        return step * cubic(GAIN, a3_for(-11.5))(vin, time)

    write_compression(write_wrdata, tmp_path, output, bias={"vx": flat(0.4), "vcas": flat(0.9)})
    figures = run_measure("compression", tmp_path, *OPTIONS, *BIAS).figures
    assert figures["gain_drift_db"] == pytest.approx(late, abs=0.01)
    assert figures["bias_drift_mv"] == pytest.approx(0, abs=1e-6)


# segments of one plan, each after its own reference level and one lead-in level

LEAD_IN = ["--lead-in", "1"]


def write_segments(write_wrdata, folder, output, parts):
    folders = []
    for number, levels in enumerate(parts, start=1):
        part = folder / f"part{number}"
        part.mkdir()
        write_compression(write_wrdata, part, output, levels=(-30, *levels))
        folders.append(part)
    return folders


def test_segments(tmp_path, write_wrdata, run_measure):
    a3 = a3_for(-11.5)
    whole = tmp_path / "whole"
    whole.mkdir()
    write_compression(write_wrdata, whole, cubic(GAIN, a3))
    first, second = write_segments(write_wrdata, tmp_path, cubic(GAIN, a3), [(-15, -14, -13, -12), (-12, -11, -10, -9)])
    figures = run_measure("compression", first, *OPTIONS, *LEAD_IN, "--segment", str(second)).figures
    expected = run_measure("compression", whole, *OPTIONS).figures
    assert figures["p1db_dbm"] == pytest.approx(expected["p1db_dbm"], abs=0.005)
    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db(GAIN, a3), abs=0.05)
    assert (figures["level_count"], figures["lowest_dbm"], figures["highest_dbm"]) == (7, -14, -9)


def test_record_only(tmp_path, write_wrdata, run_measure):
    first, = write_segments(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), [(-15, -14, -13, -12)])
    figures = run_measure("compression", first, *OPTIONS, *LEAD_IN, "--record-only").figures
    assert list(figures) == ["gain_db", "gain_drift_db", "level_count", "lowest_dbm", "highest_dbm"]
    assert (figures["level_count"], figures["lowest_dbm"], figures["highest_dbm"]) == (4, -14, -12)
    with open(first / "levels.csv", newline="") as stream:
        assert [row["role"] for row in csv.DictReader(stream)] == ["reference", "lead-in", "sweep", "sweep", "sweep"]


def test_a_segment_without_its_lead_in_fails(tmp_path, write_wrdata, run_measure):
    first, second = write_segments(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)),
                                   [(-15, -14, -13, -12), (-12, -11, -10, -9)])
    assert "two levels at -12 dBm" in run_measure("compression", first, *OPTIONS, "--segment", str(second)).reason


def test_segments_that_disagree_fail(tmp_path, write_wrdata, run_measure):
    first, = write_segments(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), [(-15, -14, -13, -12)])
    second = tmp_path / "other"
    second.mkdir()
    write_compression(write_wrdata, second, cubic(1.1 * GAIN, a3_for(-11.5)), levels=(-30, -12, -11, -10, -9))
    reason = run_measure("compression", first, *OPTIONS, *LEAD_IN, "--segment", str(second)).reason
    assert "the gain at the reference level" in reason


def test_missing_segment_fails(tmp_path, write_wrdata, run_measure):
    first, = write_segments(write_wrdata, tmp_path, cubic(GAIN, a3_for(-11.5)), [(-15, -14, -13, -12)])
    reason = run_measure("compression", first, *OPTIONS, *LEAD_IN, "--segment", str(tmp_path / "none")).reason
    assert "none: not a folder" in reason
