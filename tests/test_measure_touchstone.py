import numpy as np
import pytest

from measure.common import read_table

FREQUENCY = np.linspace(0.1e9, 10e9, 12)
STEP = np.arange(len(FREQUENCY))


def write_mode(write_wrdata, folder, mode, offset=0.0, frequency=FREQUENCY, real=()):
    # four unequal parameters, each moving with frequency
    vectors = {
        "s_1_1": 0.11 + offset - 0.001 * STEP + 0.02j,
        "s_2_1": -3.3 + offset + 0.1 * STEP - 1.2j,
        "s_1_2": 0.00042 + offset + (-0.0007 + 1e-5 * STEP) * 1j,
        "s_2_2": -0.55 + offset + 0.31j - 0.01j * STEP,
    }
    vectors = {name: values.real if name in real else values for name, values in vectors.items()}
    return write_wrdata(folder / f"sparam_{mode}.data", "frequency", frequency, vectors)


def read_touchstone(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("!")]
    options = [line for line in lines if line.startswith("#")]
    rows = np.array([[float(field) for field in line.split()] for line in lines if line[:1] not in ("!", "#")])
    return comments, options, rows


def expected_rows(folder, mode):
    table = read_table(folder, f"sparam_{mode}.data", "frequency")
    columns = [table.scale]
    for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"):
        values = table.complex(name)
        columns += [values.real, values.imag]
    return np.column_stack(columns)


def test_round_trip_in_touchstone_order(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", offset=0.05)
    outdir = tmp_path / "out"
    run = run_measure("touchstone", tmp_path, outdir)
    assert run.returncode == 0, run.stderr
    assert run.stdout == ""

    for mode in ("hg", "lg"):
        comments, options, rows = read_touchstone(outdir / f"lna_{mode}.s2p")
        assert options == ["# Hz S RI R 100"]
        assert len(comments) == 1
        assert f"({mode})" in comments[0] and str(tmp_path) in comments[0]
        assert np.array_equal(rows, expected_rows(tmp_path, mode))

    # hz, then s11 s21 s12 s22 as re, im pairs
    _, _, rows = read_touchstone(outdir / "lna_hg.s2p")
    assert rows[0, 0] == 1e8 and rows[-1, 0] == 1e10
    assert rows[3].tolist()[1:] == [0.107, 0.02, -3.0, -1.2, 0.00042, -0.00067, -0.55, 0.28]
    _, _, rows = read_touchstone(outdir / "lna_lg.s2p")
    assert rows[0].tolist()[1:] == [0.16, 0.02, -3.25, -1.2, 0.05042, -0.0007, -0.5, 0.31]


def test_pads_from_ngspice(tmp_path, run_ngspice, run_measure):
    run_ngspice("measure_sparam_pad.sp", tmp_path)
    run = run_measure("touchstone", tmp_path, tmp_path)
    assert run.returncode == 0, run.stderr

    # hg pad: S11 = 1/5, S21 = S12 = 2/5, S22 = -1/5; lg pad: 1/13, 8/13, 8/13, -1/13
    for mode, expected in (("hg", [0.2, 0.4, 0.4, -0.2]), ("lg", [1 / 13, 8 / 13, 8 / 13, -1 / 13])):
        _, _, rows = read_touchstone(tmp_path / f"lna_{mode}.s2p")
        assert rows[:, 1::2] == pytest.approx(np.tile(expected, (len(rows), 1)), abs=1e-6)
        assert rows[:, 2::2] == pytest.approx(0, abs=1e-6)


def test_missing_mode_fails_and_writes_nothing(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    outdir = tmp_path / "out"
    assert "sparam_lg.data: file missing" in run_measure("touchstone", tmp_path, outdir).reason
    assert not (outdir / "lna_hg.s2p").exists()


def test_missing_folder_fails(tmp_path, run_measure):
    assert "not a folder" in run_measure("touchstone", tmp_path / "none", tmp_path).reason


def test_missing_outdir_argument_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    assert "outdir" in run_measure("touchstone", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    write_mode(write_wrdata, tmp_path, "hg")
    path = write_mode(write_wrdata, tmp_path, "lg")
    garble(path, 5, lambda line: line.replace("e-01", "e-0l", 1))
    assert "sparam_lg.data:6" in run_measure("touchstone", tmp_path, tmp_path / "out").reason


def test_short_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    garble(path, 2, lambda line: line.rsplit(None, 1)[0])
    assert "sparam_hg.data:3" in run_measure("touchstone", tmp_path, tmp_path / "out").reason


def test_real_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg", real=("s_1_2",))
    write_mode(write_wrdata, tmp_path, "lg")
    assert "s_1_2 is real" in run_measure("touchstone", tmp_path, tmp_path / "out").reason


def test_repeated_frequency_fails(tmp_path, write_wrdata, run_measure):
    frequency = FREQUENCY.copy()
    frequency[4] = frequency[3]
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", frequency=frequency)
    assert "frequency repeats" in run_measure("touchstone", tmp_path, tmp_path / "out").reason
