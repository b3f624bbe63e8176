import numpy as np
import pytest

from measure.common import MeasureError, one_window, read_table, read_transient, tone_amplitude, windows


@pytest.fixture
def written(tmp_path, run_ngspice):
    run_ngspice("measure_wrdata_columns.sp", tmp_path)
    return tmp_path


def test_complex_vectors_take_two_columns(written):
    table = read_table(written, "mixed.data", "frequency")

    # an RC low pass at its corner, 1 MHz
    assert table.names() == ["gain", "v(b)", "v(a)"]
    assert table.scale == pytest.approx([0.5e6, 1e6, 1.5e6])
    assert table.complex("v(b)")[1] == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert np.abs(table.complex("v(b)")) == pytest.approx(table.real("gain"), rel=1e-6)
    assert table.complex("v(a)") == pytest.approx(np.ones(3))
    with pytest.raises(MeasureError, match="is real"):
        table.complex("gain")
    with pytest.raises(MeasureError, match="is complex"):
        table.real("v(b)")


def test_transient_vectors_take_one_column(written):
    table = read_table(written, "transient.data", "time")
    assert table.names() == ["v(a)", "v(b)"]
    assert np.iscomplexobj(table.real("v(a)")) is False
    assert np.max(table.real("v(a)")) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("name, words", [
    ("multiscale.data", "written more than once"),
    ("unnamed.data", "no header line"),
    ("transient.data", "scale is time"),
])
def test_other_layouts_fail(written, name, words):
    with pytest.raises(MeasureError, match=words):
        read_table(written, name, "frequency")


def test_windows_are_maximal_runs():
    gate = np.array([1, 1, 0, 0, 0.6, 0.4, 1, 1, 1, 0.49, 0.5])
    assert windows(gate) == [slice(0, 2), slice(4, 5), slice(6, 9), slice(10, 11)]
    assert windows(np.array([0, 1, 2, 2, 1, 0]), 0.5, 1.5) == [slice(1, 2), slice(4, 5)]


def test_tone_amplitude_ignores_offset_and_phase():
    time = np.sort(np.random.default_rng(7).uniform(0, 10e-9, 2000))
    values = 0.3 + 0.02 * np.cos(2 * np.pi * 2e9 * time - 1.0)
    assert tone_amplitude(time, values, 2e9) == pytest.approx(0.02, rel=5e-3)


@pytest.mark.parametrize("times, passes", [
    ("0 1e-9 3e-9", True),      # largest step 2 ns
    ("0 2e-9 5e-9", False),     # largest step 3 ns, at the end
    ("0 3e-9 5e-9", False),     # largest step 3 ns, at the start
    ("0", False),               # one point has no step
])
def test_transient_holds_its_largest_step(tmp_path, times, passes):
    rows = "".join(f" {time} 1.0\n" for time in times.split())
    (tmp_path / "step.data").write_text(" time v(a)\n" + rows)
    if passes:
        assert read_transient(tmp_path, "step.data", 2.5e-9).scale[-1] == pytest.approx(3e-9)
    else:
        with pytest.raises(MeasureError, match="time step of"):
            read_transient(tmp_path, "step.data", 2.5e-9)


class Named:
    path = "gate.data"


def test_one_window_is_found_by_its_level():
    gate = np.array([0, 1, 1, 1, 0, 2, 2, 0, 1, 3, 3, 3, 0], dtype=float)
    # the window from 8 to 12 starts with a sample of 1 on its edge and is a level-3 window by its middle
    assert one_window(Named, gate, "down", lambda value: value == 2) == slice(5, 7)
    assert one_window(Named, gate, "final", lambda value: value == 3) == slice(8, 12)
    with pytest.raises(MeasureError, match="gate.data: 0 late windows, exactly one expected"):
        one_window(Named, gate, "late", lambda value: value > 3)
    with pytest.raises(MeasureError, match="gate.data: 2 any windows, exactly one expected"):
        one_window(Named, gate, "any", lambda value: value < 3)
