import numpy as np
import pytest

FREQUENCY = np.linspace(0.1e9, 10e9, 100)


def write_mode(write_wrdata, folder, mode, frequency=FREQUENCY, s11=0.1, s21=0.5, s12=0.5, s22=-0.1, real=()):
    count = len(frequency)
    vectors = {}
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22)):
        values = np.broadcast_to(np.asarray(value, dtype=complex), (count,))
        vectors[name] = values.real if name in real else values
    return write_wrdata(folder / f"sparam_{mode}.data", "frequency", frequency, vectors)


def test_pads_from_ngspice(tmp_path, run_ngspice, run_measure):
    run_ngspice("measure_sparam_pad.sp", tmp_path)
    figures = run_measure("sparam", tmp_path).figures

    # hg pad: S11 = 1/5, S22 = -1/5, S21 = S12 = 2/5, Delta = -1/5, K = 3
    # lg pad: S11 = 1/13, S22 = -1/13, S21 = S12 = 8/13, Delta = -5/13, K = 3/2
    assert list(figures) == ["s11_hg_db", "k_min_hg", "delta_max_hg", "s11_lg_db", "k_min_lg", "delta_max_lg"]
    assert figures["s11_hg_db"] == pytest.approx(-13.9794, abs=1e-3)
    assert figures["k_min_hg"] == pytest.approx(3.0, abs=1e-4)
    assert figures["delta_max_hg"] == pytest.approx(0.2, abs=1e-5)
    assert figures["s11_lg_db"] == pytest.approx(-22.2789, abs=1e-3)
    assert figures["k_min_lg"] == pytest.approx(1.5, abs=1e-4)
    assert figures["delta_max_lg"] == pytest.approx(0.384615, abs=1e-5)


@pytest.mark.parametrize("edge", [1.9e9, 2.1e9])
def test_s11_worst_at_either_band_edge(tmp_path, write_wrdata, run_measure, edge):
    frequency = np.array([0.1e9, 1.8e9, 1.9e9, 2.0e9, 2.1e9, 2.2e9, 10e9])
    s11 = np.array([0.9, 0.9, 0.1, 0.1, 0.1, 0.9, 0.9], dtype=complex)

    # the edge point is placed in quadrature to catch a real part taken for the magnitude
    s11[frequency == edge] = 0.3j
    write_mode(write_wrdata, tmp_path, "hg", frequency, s11=s11)
    write_mode(write_wrdata, tmp_path, "lg", frequency, s11=0.05)
    figures = run_measure("sparam", tmp_path).figures

    assert figures["s11_hg_db"] == pytest.approx(-10.4576, abs=1e-3)
    assert figures["s11_lg_db"] == pytest.approx(-26.0206, abs=1e-3)


@pytest.mark.parametrize("low_k_first", [True, False])
def test_k_and_delta_worst_at_either_end(tmp_path, write_wrdata, run_measure, low_k_first):
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    s11 = np.full(len(frequency), 0.1, dtype=complex)
    s22 = np.full(len(frequency), -0.1, dtype=complex)

    # outside the span: K below zero at 0.05 GHz, |Delta| = 1.06 at 12 GHz
    s11[0], s22[0] = 0.9, 0.9
    s11[-1], s22[-1] = 0.9, -0.9

    # inside: K = 1 with Delta = 0 at one end, |Delta| = 0.61 with K = 1.3042 at the other
    low_k, high_delta = (1, -2) if low_k_first else (-2, 1)
    s11[low_k], s22[low_k] = 0.5, 0.5
    s11[high_delta], s22[high_delta] = 0.6, -0.6
    write_mode(write_wrdata, tmp_path, "hg", frequency, s11=s11, s22=s22)
    write_mode(write_wrdata, tmp_path, "lg", frequency)
    figures = run_measure("sparam", tmp_path).figures

    assert figures["k_min_hg"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_max_hg"] == pytest.approx(0.61, abs=1e-6)
    assert figures["k_min_lg"] == pytest.approx(2.0952, abs=1e-6)
    assert figures["delta_max_lg"] == pytest.approx(0.26, abs=1e-6)


def test_k_uses_magnitude_of_delta(tmp_path, write_wrdata, run_measure):
    # S21 = 0.5j and S12 = 0.5j give S12 S21 = -0.25 and Delta = 0.25 + 0.25 = 0.5
    write_mode(write_wrdata, tmp_path, "hg", s11=0.5, s22=0.5, s21=0.5j, s12=0.5j)
    write_mode(write_wrdata, tmp_path, "lg")
    figures = run_measure("sparam", tmp_path).figures

    assert figures["k_min_hg"] == pytest.approx(1.5, abs=1e-6)
    assert figures["delta_max_hg"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("frequency", [
    np.linspace(0.1e9, 5e9, 50),
    np.linspace(0.2e9, 10e9, 50),
    np.array([0.1e9, 1.8e9, 2.2e9, 10e9]),
], ids=["stops_early", "starts_late", "no_point_in_band"])
def test_band_not_covered_fails(tmp_path, write_wrdata, run_measure, frequency):
    write_mode(write_wrdata, tmp_path, "hg", frequency)
    write_mode(write_wrdata, tmp_path, "lg")
    assert "sparam_hg.data" in run_measure("sparam", tmp_path).reason


def test_missing_mode_file_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    assert "sparam_lg.data" in run_measure("sparam", tmp_path).reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_wrdata(tmp_path / "sparam_lg.data", "frequency", FREQUENCY,
                 {name: np.full(len(FREQUENCY), 0.5 + 0j) for name in ("s_1_1", "s_2_1", "s_1_2")})
    assert "s_2_2" in run_measure("sparam", tmp_path).reason


def test_real_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg", real=("s_2_1",))
    write_mode(write_wrdata, tmp_path, "lg")
    assert "s_2_1" in run_measure("sparam", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    write_mode(write_wrdata, tmp_path, "hg")
    path = write_mode(write_wrdata, tmp_path, "lg")
    garble(path, 40, lambda line: line.replace("e-01", "e-0l", 1))
    assert "sparam_lg.data:41" in run_measure("sparam", tmp_path).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure):
    s21 = np.full(len(FREQUENCY), 0.5 + 0j)
    s21[30] = complex(np.nan, 0)
    write_mode(write_wrdata, tmp_path, "hg", s21=s21)
    write_mode(write_wrdata, tmp_path, "lg")
    assert "nan" in run_measure("sparam", tmp_path).reason


def test_zero_reverse_gain_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", s12=0)
    assert "K undefined" in run_measure("sparam", tmp_path).reason


def test_run_folder_from_environment(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    assert run_measure("sparam", signoff_dir=tmp_path).figures["k_min_lg"] == pytest.approx(2.0952, abs=1e-6)
    assert "SIGNOFF_DIR" in run_measure("sparam").reason
