import numpy as np
import pytest

from measure.common import read_table

FREQUENCY = np.linspace(1.8e9, 2.2e9, 41)
KNOTS = [1.8e9, 1.9e9, 1.96e9, 2.0e9, 2.1e9, 2.2e9]


def write_mode(write_wrdata, folder, mode, frequency=FREQUENCY, gain_db=None, real=(), drop=()):
    gain_db = np.full(len(frequency), 10.0) if gain_db is None else gain_db

    # both vectors turn with frequency to catch a real part taken for the magnitude
    vin = 0.5 * np.exp(1j * (0.7 + frequency / 1e9))
    vout = vin * 10 ** (gain_db / 20) * np.exp(-2j * frequency / 1e9)
    vectors = {"vin": vin, "vout": vout}
    for name in real:
        vectors[name] = vectors[name].real
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / f"ac_{mode}.data", "frequency", frequency, vectors)


def test_networks_from_ngspice(tmp_path, run_ngspice, run_measure):
    run_ngspice("measure_ac_networks.sp", tmp_path)
    figures = run_measure("ac", tmp_path).figures

    # hg: |1 / (1 - w^2 L C + j w R C)| in dB, read on the sweep points
    # lg: 20 log10 |1 / (2 + j w 100 ohm 0.5 pF)|, interpolated between points 40 MHz apart
    assert list(figures) == ["gain_hg_db", "tilt_hg_db", "peak_hg_ghz", "gain_lg_db", "tilt_lg_db", "peak_lg_ghz"]
    assert figures["gain_hg_db"] == pytest.approx(13.7265, abs=1e-3)
    assert figures["tilt_hg_db"] == pytest.approx(1.7409, abs=1e-3)
    assert figures["peak_hg_ghz"] == pytest.approx(1.95, abs=1e-6)
    assert figures["gain_lg_db"] == pytest.approx(-6.4294, abs=1e-3)
    assert figures["tilt_lg_db"] == pytest.approx(0.03980, abs=2e-4)
    assert figures["peak_lg_ghz"] == pytest.approx(1.83, abs=1e-6)


def test_swapped_vectors_read_negative(tmp_path, run_ngspice, run_measure, write_wrdata):
    simulated = tmp_path / "simulated"
    swapped = tmp_path / "swapped"
    simulated.mkdir()
    swapped.mkdir()
    run_ngspice("measure_ac_networks.sp", simulated)
    for mode in ("hg", "lg"):
        table = read_table(simulated, f"ac_{mode}.data", "frequency")
        write_wrdata(swapped / f"ac_{mode}.data", "frequency", table.scale,
                     {"vin": table.complex("vout"), "vout": table.complex("vin")})
    figures = run_measure("ac", swapped).figures

    assert figures["gain_hg_db"] == pytest.approx(-13.7265, abs=1e-3)
    assert figures["tilt_hg_db"] == pytest.approx(1.7409, abs=1e-3)
    assert figures["peak_hg_ghz"] == pytest.approx(2.2, abs=1e-6)
    assert figures["gain_lg_db"] == pytest.approx(6.4294, abs=1e-3)


@pytest.mark.parametrize("low, high", [(9.2, 10.5), (10.5, 9.2)], ids=["low_edge_worse", "high_edge_worse"])
def test_tilt_worst_at_either_edge(tmp_path, write_wrdata, run_measure, low, high):
    write_mode(write_wrdata, tmp_path, "hg", gain_db=np.interp(FREQUENCY, KNOTS, [8, low, 11, 10, high, 8]))
    write_mode(write_wrdata, tmp_path, "lg", gain_db=np.interp(FREQUENCY, KNOTS, [3, 4.3, 4, 4, 3.9, 3]))
    figures = run_measure("ac", tmp_path).figures

    assert figures["gain_hg_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["tilt_hg_db"] == pytest.approx(0.8, abs=1e-6)
    assert figures["peak_hg_ghz"] == pytest.approx(1.96, abs=1e-6)
    assert figures["gain_lg_db"] == pytest.approx(4.0, abs=1e-6)
    assert figures["tilt_lg_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["peak_lg_ghz"] == pytest.approx(1.9, abs=1e-6)


@pytest.mark.parametrize("frequency, words", [
    (np.linspace(1.95e9, 2.2e9, 26), "1.9e+09 Hz outside the data"),
    (np.linspace(1.8e9, 2.05e9, 26), "2.1e+09 Hz outside the data"),
    (np.linspace(2.05e9, 2.2e9, 16), "2e+09 Hz outside the data"),
], ids=["starts_late", "stops_early", "misses_center"])
def test_frequency_outside_data_fails(tmp_path, write_wrdata, run_measure, frequency, words):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", frequency)
    reason = run_measure("ac", tmp_path).reason
    assert "ac_lg.data" in reason and words in reason


def test_missing_file_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    assert "ac_lg.data: file missing" in run_measure("ac", tmp_path).reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg", drop=("vout",))
    write_mode(write_wrdata, tmp_path, "lg")
    assert "vector vout missing" in run_measure("ac", tmp_path).reason


def test_real_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", real=("vin",))
    assert "vin is real" in run_measure("ac", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    garble(path, 12, lambda line: line.replace("e-01", "e-0l", 1))
    assert "ac_hg.data:13" in run_measure("ac", tmp_path).reason


def test_zero_input_fails(tmp_path, write_wrdata, run_measure):
    path = write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    table = read_table(tmp_path, "ac_hg.data", "frequency")
    vin = table.complex("vin")
    vin[20] = 0
    write_wrdata(path, "frequency", FREQUENCY, {"vin": vin, "vout": table.complex("vout")})
    assert "zero at 2e+09 Hz" in run_measure("ac", tmp_path).reason
