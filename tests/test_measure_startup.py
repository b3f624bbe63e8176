import numpy as np
import pytest

TIME = np.linspace(0, 4e-6, 801)
CHECK = (TIME >= 2.0e-6) & (TIME <= 2.5e-6)
FINAL = TIME >= 3.5e-6


def write_startup(write_wrdata, folder, errors=None, bumps=(), gate=None, drop=()):
    errors = {"early": 0.0, "late": 0.0} if errors is None else errors
    vectors = {"gate": np.where(CHECK, 1.0, np.where(FINAL, 2.0, 0.0)) if gate is None else gate}
    for case, error in errors.items():
        vdd = 1.2 * np.clip((TIME - 1.0e-6) / 0.5e-6, 0, 1)
        vectors[f"vdd_{case}"] = vdd
        vectors[f"gp_{case}"] = 0.7 * vdd
        vectors[f"gn_{case}"] = 0.7 * vdd
        vectors[f"iref_{case}"] = 0.75 * vdd
        vectors[f"ivdd_{case}"] = np.where(CHECK, 7e-3 * (1 + error), 7e-3 * np.clip((TIME - 1e-6) / 0.5e-6, 0, 1))

    # bumps as (vector, height above the settled rail at 1.1 us, while vdd still ramps)
    point = np.argmin(np.abs(TIME - 1.1e-6))
    for name, height in bumps:
        vectors[name][point] = 1.2 + height

    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "startup.data", "time", TIME, vectors)


@pytest.mark.parametrize("bumps", [
    (("gp_early", 0.040), ("iref_late", 0.025)),
    (("gn_early", 0.025), ("iref_late", 0.040)),
], ids=["early", "late"])
def test_overshoot(tmp_path, write_wrdata, run_measure, bumps):
    write_startup(write_wrdata, tmp_path, bumps=bumps)
    figures = run_measure("startup", tmp_path).figures
    assert list(figures) == ["overshoot_mv", "settle_error_pct"]
    assert figures["overshoot_mv"] == pytest.approx(40.0, abs=1e-3)


def test_bias_above_ramping_supply_is_no_overshoot(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, bumps=(("iref_early", -0.3),))
    assert run_measure("startup", tmp_path).figures["overshoot_mv"] == 0.0


def test_edge_sample_joins_final_window(tmp_path, write_wrdata, run_measure):
    gate = np.where(CHECK, 1.0, np.where(FINAL, 2.0, 0.0))
    gate[np.argmax(FINAL)] = 1.0
    write_startup(write_wrdata, tmp_path, gate=gate)
    assert run_measure("startup", tmp_path).figures["settle_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_no_overshoot_reads_zero(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path)
    assert run_measure("startup", tmp_path).figures["overshoot_mv"] == 0.0


@pytest.mark.parametrize("errors", [
    {"early": 0.01, "late": -0.002},
    {"early": 0.002, "late": -0.01},
], ids=["early", "late"])
def test_settle_error(tmp_path, write_wrdata, run_measure, errors):
    write_startup(write_wrdata, tmp_path, errors=errors)
    assert run_measure("startup", tmp_path).figures["settle_error_pct"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("gate, words", [
    (np.where(CHECK, 1.0, 0.0), "0 final windows"),
    (np.where(FINAL, 2.0, 0.0), "0 check windows"),
    (np.where(CHECK & (TIME < 2.2e-6) | CHECK & (TIME > 2.3e-6), 1.0, np.where(FINAL, 2.0, 0.0)), "2 check windows"),
], ids=["no_final", "no_check", "two_checks"])
def test_window_count_fails(tmp_path, write_wrdata, run_measure, gate, words):
    write_startup(write_wrdata, tmp_path, gate=gate)
    assert words in run_measure("startup", tmp_path).reason


def test_case_lacking_vector_fails(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, drop=("iref_late",))
    assert "case late lacks iref_late" in run_measure("startup", tmp_path).reason


def test_no_case_fails(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, errors={})
    assert "no case" in run_measure("startup", tmp_path).reason


def test_missing_file_fails(tmp_path, run_measure):
    assert "startup.data" in run_measure("startup", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_startup(write_wrdata, tmp_path)
    garble(path, 400, lambda line: line[:40])
    assert "startup.data:401" in run_measure("startup", tmp_path).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_startup(write_wrdata, tmp_path)
    garble(path, 700, lambda line: line.replace(line.split()[5], "nan", 1))
    assert "is nan" in run_measure("startup", tmp_path).reason
