import numpy as np
import pytest

OMEGA = 2 * np.pi * 2e9
INPUT_AMPLITUDE = 0.01
LIMITS = ["--limit", "hg=14", "--limit", "lg=8"]
HG_LG_HG = [(2e-9, 12e-9, "hg"), (14e-9, 24e-9, "lg"), (26e-9, 36e-9, "hg")]


def write_function(write_wrdata, folder, windows, gains, stop=38e-9, output_share=(0.5, 0.5), drop=()):
    # steps of 10 and 15 ps in turn, so the samples are not uniform
    steps = np.tile([10e-12, 15e-12], int(stop / 25e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop * (1 + 1e-12)]

    gate = np.zeros_like(time)
    hg = np.full_like(time, 1.2)
    vin = np.full_like(time, 0.2)

    # outside the windows the output carries a large unrelated tone
    vout = 0.4 * np.sin(0.7 * OMEGA * time)
    for (start, end, mode), gain in zip(windows, gains):
        inside = (time >= start) & (time <= end)
        gate[inside] = 1.0
        if mode == "lg":
            hg[(time > start - 1e-9) & (time < end + 1e-9)] = 0.0
        vin[inside] += INPUT_AMPLITUDE * np.sin(OMEGA * time[inside] + 0.3)
        vout[inside] = INPUT_AMPLITUDE * 10 ** (gain / 20) * np.sin(OMEGA * time[inside] + 2.1) - 0.01

    vectors = {
        "vin": vin,
        "vout": vout,
        "outp": 1.15 + output_share[0] * vout,
        "outn": 1.15 - output_share[1] * vout,
        "hg": hg,
        "gate": gate,
    }
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "function.data", "time", time, vectors)


@pytest.mark.parametrize("gains, margin", [
    ((14.5, 11.0, 20.0), 0.5),
    ((20.0, 11.0, 14.5), 0.5),
    ((20.0, 8.3, 17.0), 0.3),
], ids=["worst_first", "worst_last", "worst_lg"])
def test_known_gains(tmp_path, write_wrdata, run_measure, gains, margin):
    write_function(write_wrdata, tmp_path, HG_LG_HG, gains)
    figures = run_measure("function", tmp_path, *LIMITS).figures

    assert list(figures) == ["gain_w1_db", "gain_w2_db", "gain_w3_db", "margin_db", "swing_max_v"]
    for number, gain in enumerate(gains, start=1):
        assert figures[f"gain_w{number}_db"] == pytest.approx(gain, abs=0.01)
    assert figures["margin_db"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("output_share", [(0.7, 0.5), (0.5, 0.7)], ids=["outp", "outn"])
def test_swing(tmp_path, write_wrdata, run_measure, output_share):
    # 20 dB in window 1 is 0.1 V at vout, so the larger share sees 0.07 V peak
    write_function(write_wrdata, tmp_path, HG_LG_HG, (20.0, 11.0, 14.5), output_share=output_share)
    figures = run_measure("function", tmp_path, *LIMITS, "--frequency", "2e9").figures
    assert figures["swing_max_v"] == pytest.approx(0.07, rel=0.01)


def test_short_window_fails(tmp_path, write_wrdata, run_measure):
    windows = [(2e-9, 12e-9, "hg"), (14e-9, 18.5e-9, "lg")]
    write_function(write_wrdata, tmp_path, windows, (20.0, 11.0), stop=20e-9)
    assert "fewer than 10" in run_measure("function", tmp_path, *LIMITS).reason


def test_window_without_limit_fails(tmp_path, write_wrdata, run_measure):
    write_function(write_wrdata, tmp_path, HG_LG_HG, (20.0, 11.0, 20.0))
    assert "window 2 is in lg mode" in run_measure("function", tmp_path, "--limit", "hg=14").reason


def test_limit_without_window_fails(tmp_path, write_wrdata, run_measure):
    windows = [(2e-9, 12e-9, "hg"), (14e-9, 24e-9, "hg")]
    write_function(write_wrdata, tmp_path, windows, (20.0, 20.0), stop=26e-9)
    assert "no lg window" in run_measure("function", tmp_path, *LIMITS).reason


def test_no_window_fails(tmp_path, write_wrdata, run_measure):
    write_function(write_wrdata, tmp_path, [], ())
    assert "no window" in run_measure("function", tmp_path, *LIMITS).reason


def test_bad_limit_fails(tmp_path, write_wrdata, run_measure):
    write_function(write_wrdata, tmp_path, HG_LG_HG, (20.0, 11.0, 20.0))
    assert "hg14" in run_measure("function", tmp_path, "--limit", "hg14", "--limit", "lg=8").reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "function.data" in run_measure("function", tmp_path, *LIMITS).reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_function(write_wrdata, tmp_path, HG_LG_HG, (20.0, 11.0, 20.0), drop=("outn",))
    assert "outn" in run_measure("function", tmp_path, *LIMITS).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_function(write_wrdata, tmp_path, HG_LG_HG, (20.0, 11.0, 20.0))
    garble(path, 900, lambda line: line + " 1.0")
    assert "function.data:901" in run_measure("function", tmp_path, *LIMITS).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_function(write_wrdata, tmp_path, HG_LG_HG, (20.0, 11.0, 20.0))
    garble(path, 1200, lambda line: " ".join(line.split()[:2] + ["nan"] + line.split()[3:]))
    assert "vout is nan" in run_measure("function", tmp_path, *LIMITS).reason
