import numpy as np
import pytest


def write_spectrum(write_wrdata, folder, frequency=(1e9, 3e9), spectrum=(2e-9, 4e-9), name="inoise_spectrum"):
    return write_wrdata(folder / "noise.data", "frequency", np.array(frequency), {name: np.array(spectrum)})


def test_matched_pad_from_ngspice(tmp_path, run_ngspice, run_measure):
    run_ngspice("measure_noise_pad.sp", tmp_path)

    # a matched 6 dB pad with every resistor at 290 K has NF = 6 dB
    figures = run_measure("noise", tmp_path, "--source-ohms", "100").figures
    assert list(figures) == ["nf_hg_db"]
    assert figures["nf_hg_db"] == pytest.approx(6.0, abs=0.005)

    figures = run_measure("noise", tmp_path, "--source-ohms", "100", "--at", "1e9", "--name", "nf_pad_db").figures
    assert figures == {"nf_pad_db": pytest.approx(6.0, abs=0.005)}


@pytest.mark.parametrize("source_ohms, at, expected", [
    ("100", "2e9", 7.4970),
    ("50", "2e9", 10.5073),
    ("100", "1e9", 3.9752),
    ("100", "3e9", 9.9958),
])
def test_known_figure(tmp_path, write_wrdata, run_measure, source_ohms, at, expected):
    # 2 and 4 nV/sqrt(Hz) at 1 and 3 GHz, 3 nV/sqrt(Hz) between them
    write_spectrum(write_wrdata, tmp_path)
    figures = run_measure("noise", tmp_path, "--source-ohms", source_ohms, "--at", at).figures
    assert figures["nf_hg_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("at", ["0.999e9", "3.001e9"])
def test_frequency_outside_data_fails(tmp_path, write_wrdata, run_measure, at):
    write_spectrum(write_wrdata, tmp_path)
    assert "outside the data" in run_measure("noise", tmp_path, "--source-ohms", "100", "--at", at).reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "noise.data" in run_measure("noise", tmp_path, "--source-ohms", "100").reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_spectrum(write_wrdata, tmp_path, name="onoise_spectrum")
    assert "inoise_spectrum" in run_measure("noise", tmp_path, "--source-ohms", "100").reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_spectrum(write_wrdata, tmp_path, frequency=(1e9, 2e9, 3e9), spectrum=(2e-9, 3e-9, 4e-9))
    garble(path, 2, lambda line: line.replace("e-09", "e-O9"))
    assert "noise.data:3" in run_measure("noise", tmp_path, "--source-ohms", "100").reason


def test_nan_fails(tmp_path, write_wrdata, run_measure):
    write_spectrum(write_wrdata, tmp_path, frequency=(1e9, 2e9, 3e9), spectrum=(2e-9, np.nan, 4e-9))
    assert "nan" in run_measure("noise", tmp_path, "--source-ohms", "100").reason


def test_missing_source_ohms_fails(tmp_path, write_wrdata, run_measure):
    write_spectrum(write_wrdata, tmp_path)
    assert "source-ohms" in run_measure("noise", tmp_path).reason
