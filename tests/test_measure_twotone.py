import math

import numpy as np
import pytest

LOW, HIGH = 1.95e9, 2.05e9
OPTIONS = ["--tones", "1.95e9,2.05e9", "--source-ohms", "100"]
SWAPPED = ["--tones", "2.05e9,1.95e9", "--source-ohms", "100"]
EMF = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10))
GAIN = 5.0


def sample_times(stop):
    # steps of 2 and 3 ps in turn, so the samples are not uniform
    steps = np.tile([2e-12, 3e-12], int(stop / 5e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop * (1 + 1e-12)]


def write_twotone(write_wrdata, folder, output, stop=23e-9, settle=3e-9, drop=(), bias=None):
    time = sample_times(stop)
    emf = EMF * (np.cos(2 * np.pi * LOW * time + 0.4) + np.cos(2 * np.pi * HIGH * time + 1.1))
    vin = emf / 2
    vout = output(vin, time)

    # before the record the output carries a large tone on the lower product
    early = time < settle - 0.1e-9
    vout[early] += 0.3 * np.sin(2 * np.pi * (2 * LOW - HIGH) * time[early])

    vectors = {"emf": emf, "vin": vin, "vout": vout}
    for name, shape in (bias or {}).items():
        vectors[name] = shape(time)
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "twotone.data", "time", time, vectors)


def cubic(a1, a3):
    return lambda vin, time: a1 * vin + a3 * vin ** 3


def products(low_amplitude, high_amplitude):
    def output(vin, time):
        return (GAIN * vin + low_amplitude * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 0.2)
                + high_amplitude * np.cos(2 * np.pi * (2 * HIGH - LOW) * time + 0.9))
    return output


@pytest.mark.parametrize("a3", [-40.0, 40.0], ids=["compressive", "expansive"])
def test_cubic(tmp_path, write_wrdata, run_measure, a3):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, a3))
    figures = run_measure("twotone", tmp_path, *OPTIONS).figures

    # vin is half the emf, as from a matched source, so the intercept emf is twice that at the cubic
    intercept_v = math.sqrt(4 / 3 * abs(GAIN / a3))
    intercept_dbm = 10 * math.log10((2 * intercept_v) ** 2 / (8 * 100) / 1e-3)
    assert list(figures) == ["fund_low_v", "fund_high_v", "im3_low_v", "im3_high_v", "p_tone_low_dbm",
                             "p_tone_high_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm", "gain_low_db",
                             "gain_high_db"]
    for side in ("low", "high"):
        assert figures[f"p_tone_{side}_dbm"] == pytest.approx(-30, abs=0.01)
        assert figures[f"fund_{side}_v"] == pytest.approx(GAIN * EMF / 2, rel=0.01)
        assert figures[f"im3_{side}_v"] == pytest.approx(0.75 * abs(a3) * (EMF / 2) ** 3, rel=0.01)
        assert figures[f"iip3_{side}_dbm"] == pytest.approx(intercept_dbm, abs=0.1)
        assert figures[f"gain_{side}_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm, abs=0.1)


def test_tone_order(tmp_path, write_wrdata, run_measure):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0))
    assert run_measure("twotone", tmp_path, *SWAPPED).figures == run_measure("twotone", tmp_path, *OPTIONS).figures


@pytest.mark.parametrize("low_amplitude, high_amplitude, worse", [
    (2e-5, 8e-5, "high"),
    (8e-5, 2e-5, "low"),
], ids=["upper_larger", "lower_larger"])
@pytest.mark.parametrize("options", [OPTIONS, SWAPPED], ids=["tones_up", "tones_down"])
def test_worse_product(tmp_path, write_wrdata, run_measure, low_amplitude, high_amplitude, worse, options):
    write_twotone(write_wrdata, tmp_path, products(low_amplitude, high_amplitude))
    figures = run_measure("twotone", tmp_path, *options).figures

    fundamental = GAIN * EMF / 2
    expected = {side: -30 + 10 * math.log10(fundamental / amplitude)
                for side, amplitude in (("low", low_amplitude), ("high", high_amplitude))}
    assert figures["im3_low_v"] == pytest.approx(low_amplitude, rel=0.01)
    assert figures["im3_high_v"] == pytest.approx(high_amplitude, rel=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(expected["low"], abs=0.05)
    assert figures["iip3_high_dbm"] == pytest.approx(expected["high"], abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(expected[worse], abs=0.05)


def test_signoff_dir(tmp_path, write_wrdata, run_measure):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0))
    assert run_measure("twotone", None, *OPTIONS, signoff_dir=tmp_path).figures == \
        run_measure("twotone", tmp_path, *OPTIONS).figures


def test_short_record_fails(tmp_path, write_wrdata, run_measure):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0), stop=9e-9, settle=0)
    assert "shorter than one period" in run_measure("twotone", tmp_path, *OPTIONS).reason


@pytest.mark.parametrize("tones", ["2e9", "2e9,2e9", "1.95e9,2.05e9,2.15e9", "1e9,2.05e9", "1.95e9,x"])
def test_bad_tones_fail(tmp_path, write_wrdata, run_measure, tones):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0))
    assert "--tones" in run_measure("twotone", tmp_path, "--tones", tones, "--source-ohms", "100").reason


def test_bad_source_fails(tmp_path, write_wrdata, run_measure):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0))
    assert "--source-ohms" in run_measure("twotone", tmp_path, "--tones", "1.95e9,2.05e9", "--source-ohms", "0").reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "twotone.data" in run_measure("twotone", tmp_path, *OPTIONS).reason


@pytest.mark.parametrize("name", ["emf", "vin", "vout"])
def test_missing_vector_fails(tmp_path, write_wrdata, run_measure, name):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0), drop=(name,))
    assert f"vector {name} missing" in run_measure("twotone", tmp_path, *OPTIONS).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0))
    garble(path, 5000, lambda line: line.replace("e-", "x-", 1))
    assert "twotone.data:5001" in run_measure("twotone", tmp_path, *OPTIONS).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0))
    garble(path, 7000, lambda line: " ".join(line.split()[:3] + ["nan"]))
    assert "vout is nan" in run_measure("twotone", tmp_path, *OPTIONS).reason


# settling: the record holds two periods of the 100 MHz spacing, 3 to 13 ns and 13 to 23 ns
BIAS = ["--bias", "vx,vcas"]
SPLIT = 13e-9


def ramp(volts_per_second):
    return lambda time: 0.6 + volts_per_second * time


@pytest.mark.parametrize("first, second", [(1e6, -3e6), (-3e6, 1e6)], ids=["larger_second", "larger_first"])
def test_bias_drift(tmp_path, write_wrdata, run_measure, first, second):
    # a ramp moves the mean by its slope times one period, 10 ns: 10 mV and 30 mV
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0), bias={"vx": ramp(first), "vcas": ramp(second)})
    figures = run_measure("twotone", tmp_path, *OPTIONS, *BIAS).figures
    assert figures["bias_drift_mv"] == pytest.approx(30.0, rel=0.01)
    # one period on samples 2 and 3 ps apart resolves the intercept to a few hundredths of a dB
    assert figures["iip3_drift_db"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("early, late", [(2e-5, 4e-5), (4e-5, 2e-5)], ids=["growing", "shrinking"])
def test_iip3_drift(tmp_path, write_wrdata, run_measure, early, late):
    # the lower product steps at the boundary of the two periods, the upper stays far below it
    def output(vin, time):
        amplitude = np.where(time < SPLIT, early, late)
        return (GAIN * vin + amplitude * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 0.2)
                + 1e-6 * np.cos(2 * np.pi * (2 * HIGH - LOW) * time + 0.9))

    write_twotone(write_wrdata, tmp_path, output, bias={"vx": ramp(0.0), "vcas": ramp(0.0)})
    figures = run_measure("twotone", tmp_path, *OPTIONS, *BIAS).figures
    assert figures["iip3_drift_db"] == pytest.approx(10 * math.log10(early / late), abs=0.05)
    assert figures["bias_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_even_order_products_do_not_leak_into_one_period(tmp_path, write_wrdata, run_measure):
    # one period of the spacing holds half cycles of the even-order products against the third-order
    # ones, so a plain transform there would read these as a change of the intercept
    def output(vin, time):
        even = 2e-3 + 1e-3 * np.cos(2 * np.pi * (HIGH - LOW) * time + 0.3) \
            + 5e-4 * np.cos(2 * np.pi * (LOW + HIGH) * time + 1.3)
        return cubic(GAIN, -40.0)(vin, time) + even

    write_twotone(write_wrdata, tmp_path, output, bias={"vx": ramp(0.0), "vcas": ramp(0.0)})
    figures = run_measure("twotone", tmp_path, *OPTIONS, *BIAS).figures
    assert figures["iip3_drift_db"] == pytest.approx(0.0, abs=0.05)


def test_one_period_fails_settling(tmp_path, write_wrdata, run_measure):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0), stop=16e-9, settle=3e-9,
                  bias={"vx": ramp(0.0), "vcas": ramp(0.0)})
    assert "two are needed" in run_measure("twotone", tmp_path, *OPTIONS, *BIAS).reason


def test_missing_bias_vector_fails(tmp_path, write_wrdata, run_measure):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0), bias={"vx": ramp(0.0)})
    assert "vector vcas missing" in run_measure("twotone", tmp_path, *OPTIONS, *BIAS).reason


@pytest.mark.parametrize("text", ["vx,,vcas", "vx,vx", ""])
def test_bad_bias_fails(tmp_path, write_wrdata, run_measure, text):
    write_twotone(write_wrdata, tmp_path, cubic(GAIN, -40.0), bias={"vx": ramp(0.0), "vcas": ramp(0.0)})
    assert "--bias" in run_measure("twotone", tmp_path, *OPTIONS, "--bias", text).reason
