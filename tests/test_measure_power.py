import numpy as np
import pytest

HG_LG = [(5e-6, 15e-6, "hg", 7.0e-3), (20e-6, 30e-6, "lg", 3.4e-3)]
IREF = 0.1e-3


def write_power(write_wrdata, folder, windows, stop=40e-6, dips=(), sign=1.0, drop=(), headrooms=()):
    # samples crowd the first fifth of each window, where the ramp is low, so that a
    # plain average of samples reads about 7 % under the time-weighted mean
    time = [np.arange(0, stop + 1e-12, 0.5e-6)]
    for start, end, _, _ in windows:
        time.append(np.linspace(start, start + 0.2 * (end - start), 200))
        time.append(np.array([end]))
    time = np.unique(np.concatenate(time))

    gate = np.zeros_like(time)
    hg = np.full_like(time, 1.2)
    vdd = np.minimum(time / 2e-6, 1.0) * 1.2
    ivdd = np.full_like(time, 20e-3)
    iref = np.zeros_like(time)
    vdsp = np.zeros_like(time)
    vdsn = np.zeros_like(time)

    # the iref pin sits at the supply outside the windows, where its headroom must not count
    vpin = vdd.copy()
    for start, end, mode, core in windows:
        inside = (time >= start) & (time <= end)
        gate[inside] = 1.0
        if mode == "lg":
            hg[(time > start - 2e-6) & (time < end + 2e-6)] = 0.0
        ivdd[inside] = sign * core * (0.9 + 0.2 * (time[inside] - start) / (end - start))
        iref[inside] = IREF
        vdsp[inside] = 0.35
        vdsn[inside] = 0.36
        vpin[inside] = 0.45

    # dips as (vector, window index, level)
    for name, index, level in dips:
        start, end = windows[index][:2]
        vector = vdsp if name == "vdsp" else vdsn
        vector[np.argmin(np.abs(time - 0.5 * (start + end)))] = level

    # headrooms as (window index, vdd - vpin at its middle)
    for index, headroom in headrooms:
        start, end = windows[index][:2]
        middle = np.argmin(np.abs(time - 0.5 * (start + end)))
        vpin[middle] = vdd[middle] - headroom

    vectors = {"vdd": vdd, "ivdd": ivdd, "iref": iref, "hg": hg, "gate": gate, "vdsp": vdsp, "vdsn": vdsn,
               "vpin": vpin}
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "power.data", "time", time, vectors)


def test_known_means(tmp_path, write_wrdata, run_measure):
    write_power(write_wrdata, tmp_path, HG_LG)
    figures = run_measure("power", tmp_path).figures

    # 1.2 V times 7.1 mA and 3.5 mA
    assert list(figures) == [
        "power_hg_mw", "power_lg_mw", "current_ratio", "vds_m1_min_v", "core_per_iref_hg", "core_per_iref_lg",
        "iref_headroom_v"]
    assert figures["power_hg_mw"] == pytest.approx(8.52, rel=1e-4)
    assert figures["power_lg_mw"] == pytest.approx(4.2, rel=1e-4)
    assert figures["current_ratio"] == pytest.approx(0.492958, rel=1e-4)
    assert figures["vds_m1_min_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["core_per_iref_hg"] == pytest.approx(35.0, rel=1e-4)
    assert figures["core_per_iref_lg"] == pytest.approx(17.0, rel=1e-4)


@pytest.mark.parametrize("cores", [(7.0e-3, 3.4e-3, 7.5e-3, 3.9e-3), (7.5e-3, 3.9e-3, 7.0e-3, 3.4e-3)],
                         ids=["worst_last", "worst_first"])
def test_several_windows_per_mode(tmp_path, write_wrdata, run_measure, cores):
    spans = [(3e-6, 9e-6), (12e-6, 18e-6), (21e-6, 27e-6), (30e-6, 36e-6)]
    modes = ["hg", "lg", "hg", "lg"]
    windows = [(start, end, mode, core) for (start, end), mode, core in zip(spans, modes, cores)]
    write_power(write_wrdata, tmp_path, windows)
    figures = run_measure("power", tmp_path).figures

    # largest power per mode, and the largest low-current draw over the least high-gain draw
    assert figures["power_hg_mw"] == pytest.approx(9.12, rel=1e-4)
    assert figures["power_lg_mw"] == pytest.approx(4.8, rel=1e-4)
    assert figures["current_ratio"] == pytest.approx(0.563380, rel=1e-4)
    assert figures["core_per_iref_hg"] == pytest.approx(37.5, rel=1e-4)
    assert figures["core_per_iref_lg"] == pytest.approx(19.5, rel=1e-4)


@pytest.mark.parametrize("dips", [
    (("vdsp", 0, 0.25), ("vdsn", 1, 0.28)),
    (("vdsp", 0, 0.28), ("vdsn", 1, 0.25)),
], ids=["vdsp_first", "vdsn_last"])
def test_least_vds(tmp_path, write_wrdata, run_measure, dips):
    write_power(write_wrdata, tmp_path, HG_LG, dips=dips)
    assert run_measure("power", tmp_path).figures["vds_m1_min_v"] == pytest.approx(0.25, abs=1e-6)


def test_iref_headroom(tmp_path, write_wrdata, run_measure):
    # 1.2 V less 0.45 V inside the windows, none outside them
    write_power(write_wrdata, tmp_path, HG_LG)
    assert run_measure("power", tmp_path).figures["iref_headroom_v"] == pytest.approx(0.75, abs=1e-6)


@pytest.mark.parametrize("headrooms", [((0, 0.58), (1, 0.62)), ((0, 0.62), (1, 0.58))], ids=["hg_least", "lg_least"])
def test_least_iref_headroom(tmp_path, write_wrdata, run_measure, headrooms):
    write_power(write_wrdata, tmp_path, HG_LG, headrooms=headrooms)
    assert run_measure("power", tmp_path).figures["iref_headroom_v"] == pytest.approx(0.58, abs=1e-6)


def test_missing_mode_fails(tmp_path, write_wrdata, run_measure):
    write_power(write_wrdata, tmp_path, [HG_LG[0]])
    assert "no lg window" in run_measure("power", tmp_path).reason


def test_negative_current_fails(tmp_path, write_wrdata, run_measure):
    write_power(write_wrdata, tmp_path, HG_LG, sign=-1.0)
    assert "not both positive" in run_measure("power", tmp_path).reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "power.data" in run_measure("power", tmp_path).reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_power(write_wrdata, tmp_path, HG_LG, drop=("iref",))
    assert "iref" in run_measure("power", tmp_path).reason


def test_missing_vpin_fails(tmp_path, write_wrdata, run_measure):
    write_power(write_wrdata, tmp_path, HG_LG, drop=("vpin",))
    assert "vector vpin missing" in run_measure("power", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_power(write_wrdata, tmp_path, HG_LG)
    garble(path, 50, lambda line: line.replace(" ", ",", 3))
    assert "power.data:51" in run_measure("power", tmp_path).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_power(write_wrdata, tmp_path, HG_LG)
    garble(path, 300, lambda line: " ".join(line.split()[:3] + ["-nan"] + line.split()[4:]))
    assert "iref is -nan" in run_measure("power", tmp_path).reason
