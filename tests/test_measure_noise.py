import math
import re
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
SOURCE = re.compile(r"^rsource\s+\S+\s+\S+\s+(\S+)(.*)$", re.MULTILINE)
HOLD = re.compile(r"\b(rsource|source_dtemp)\b")
# the benches that drive the LNA from a 100 ohm source resistor
SOURCED = sorted(path.stem for path in BENCH.glob("*.sp") if SOURCE.search(path.read_text()))
PAD_LOSS = 10 ** 0.6


def write_spectrum(write_wrdata, folder, frequency=(1e9, 3e9), spectrum=(2e-9, 4e-9), name="inoise_spectrum"):
    return write_wrdata(folder / "noise.data", "frequency", np.array(frequency), {name: np.array(spectrum)})


def source_holding(bench):
    """A testbench's source statement moved onto the nodes src and inp, and the lines that refer to it
    elsewhere in the deck, which hold its temperature."""
    text = (BENCH / f"{bench}.sp").read_text()
    statements = SOURCE.findall(text)
    assert len(statements) == 1, f"{bench}.sp: {len(statements)} rsource statements"
    value, parameters = statements[0]
    assert value == "100", f"{bench}.sp: rsource is {value}, not 100 ohm"
    hold = [line for line in text.splitlines() if HOLD.search(line) and not line.startswith(("rsource", "*"))]
    return f"rsource src inp 100{parameters}", "\n".join(hold)


def test_noise_bench_has_a_source():
    assert "noise" in SOURCED


@pytest.mark.parametrize("bench", SOURCED)
@pytest.mark.parametrize("celsius", [-20.0, 27.0, 85.0])
def test_matched_pad_from_bench_source(tmp_path, run_ngspice, run_measure, bench, celsius):
    # a matched pad of loss L at T has F = 1 + (L - 1) T / 290 K when its source is at 290 K; at the
    # corners' temperatures a source at 317 K reads 0.1 dB high
    statement, hold = source_holding(bench)
    deck = (Path(__file__).parent / "cases" / "measure_noise_pad_source.sp").read_text()
    deck = deck.replace("@TEMP@", f"{celsius:g}").replace("@SOURCE@", statement).replace("@HOLD@", hold)
    run_ngspice("measure_noise_pad_source.sp", tmp_path, text=deck)

    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * (celsius + 273.15) / 290)
    figures = run_measure("noise", tmp_path, "--source-ohms", "100").figures
    assert figures["nf_hg_db"] == pytest.approx(expected, abs=0.005)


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
