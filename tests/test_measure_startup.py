import numpy as np
import pytest

TIME = np.linspace(0, 4e-6, 4001)
CHECK = (TIME >= 2.0e-6) & (TIME <= 2.5e-6)
FINAL = TIME >= 3.5e-6


def write_startup(write_wrdata, folder, errors=None, bumps=(), gate=None, drop=(), pins=None, peaks=None,
                  time=TIME):
    errors = {"early": 0.0, "late": 0.0} if errors is None else errors
    pins = pins or {}
    peaks = peaks or {}
    check = (time >= 2.0e-6) & (time <= 2.5e-6)
    final = time >= 3.5e-6
    vectors = {"gate": np.where(check, 1.0, np.where(final, 2.0, 0.0)) if gate is None else gate}
    for case, error in errors.items():
        vdd = 1.2 * np.clip((time - 1.0e-6) / 0.5e-6, 0, 1)
        vectors[f"vdd_{case}"] = vdd
        vectors[f"gp_{case}"] = 0.7 * vdd
        vectors[f"gn_{case}"] = 0.7 * vdd
        # pin held above its settled 0.9 V before the supply, a 10 ns current peak after it
        vectors[f"iref_{case}"] = np.where((time >= 0.2e-6) & (time < 1.0e-6) & (case in pins),
                                           0.9 + pins.get(case, 0.0), 0.75 * vdd)
        ivdd = np.where(check, 7e-3 * (1 + error), 7e-3 * np.clip((time - 1e-6) / 0.5e-6, 0, 1))
        vectors[f"ivdd_{case}"] = np.where((time >= 1.6e-6) & (time < 1.61e-6) & (case in peaks),
                                           7e-3 * peaks.get(case, 1.0), ivdd)

    # bumps as (vector, height above the settled rail at 1.1 us, while vdd still ramps)
    point = np.argmin(np.abs(time - 1.1e-6))
    for name, height in bumps:
        vectors[name][point] = 1.2 + height

    for name in drop:
        del vectors[name]
    return write_wrdata(folder / "startup.data", "time", time, vectors)


@pytest.mark.parametrize("bumps", [
    (("gp_early", 0.040), ("iref_late", 0.025)),
    (("gn_early", 0.025), ("iref_late", 0.040)),
], ids=["early", "late"])
def test_overshoot(tmp_path, write_wrdata, run_measure, bumps):
    write_startup(write_wrdata, tmp_path, bumps=bumps)
    figures = run_measure("startup", tmp_path).figures
    assert list(figures)[:4] == ["overshoot_mv", "settle_error_pct", "peak_ratio", "pin_rise_mv"]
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


@pytest.mark.parametrize("peaks", [
    {"early": 2.0, "late": 1.5},
    {"early": 1.5, "late": 2.0},
], ids=["early", "late"])
def test_peak_ratio(tmp_path, write_wrdata, run_measure, peaks):
    write_startup(write_wrdata, tmp_path, peaks=peaks)
    figures = run_measure("startup", tmp_path).figures
    assert figures["peak_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert figures["peak_ratio_early"] == pytest.approx(peaks["early"], rel=1e-6)
    assert figures["peak_ratio_late"] == pytest.approx(peaks["late"], rel=1e-6)


def test_settled_current_reads_one(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path)
    assert run_measure("startup", tmp_path).figures["peak_ratio"] == pytest.approx(1.0, rel=1e-6)


def set_sample(path, name, at, value):
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    row = 1 + int(np.argmin(np.abs(TIME - at)))
    fields = lines[row].split()
    fields[column] = f"{value:.8e}"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_current_before_the_supply_is_no_peak(tmp_path, write_wrdata, run_measure):
    path = write_startup(write_wrdata, tmp_path)
    set_sample(path, "ivdd_early", 0.5e-6, 50e-3)
    assert run_measure("startup", tmp_path).figures["peak_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("pins", [
    {"early": 0.030, "late": 0.012},
    {"early": 0.012, "late": 0.030},
], ids=["early", "late"])
def test_pin_rise(tmp_path, write_wrdata, run_measure, pins):
    write_startup(write_wrdata, tmp_path, pins=pins)
    figures = run_measure("startup", tmp_path).figures
    assert figures["pin_rise_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["pin_rise_early_mv"] == pytest.approx(1e3 * pins["early"], abs=1e-3)
    assert figures["pin_rise_late_mv"] == pytest.approx(1e3 * pins["late"], abs=1e-3)


def test_pin_below_settled_reads_zero(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, pins={"early": -0.1, "late": -0.2})
    figures = run_measure("startup", tmp_path).figures
    assert figures["pin_rise_mv"] == 0.0
    assert figures["pin_rise_early_mv"] == pytest.approx(-100.0, abs=1e-3)


def test_pin_after_the_supply_is_not_counted(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, bumps=(("iref_early", -0.15),))
    assert run_measure("startup", tmp_path).figures["pin_rise_mv"] == 0.0


def test_coarse_time_step_fails(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, time=np.linspace(0, 4e-6, 1001))
    assert "time step of 4e-09 s" in run_measure("startup", tmp_path).reason


def test_supply_up_from_the_start_fails(tmp_path, write_wrdata, run_measure):
    path = write_startup(write_wrdata, tmp_path)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    row = lines[1].split()
    row[header.index("vdd_late")] = "1.2"
    lines[1] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    assert "case late has its supply up from the first sample" in run_measure("startup", tmp_path).reason


def test_pin_not_settled_fails(tmp_path, write_wrdata, run_measure):
    path = write_startup(write_wrdata, tmp_path)
    for at in TIME[FINAL]:
        set_sample(path, "iref_late", at, 0.0)
    assert "case late has its pin at 0 V in the final window" in run_measure("startup", tmp_path).reason


def test_missing_current_vector_fails(tmp_path, write_wrdata, run_measure):
    write_startup(write_wrdata, tmp_path, drop=("ivdd_early",))
    assert "case early lacks ivdd_early" in run_measure("startup", tmp_path).reason


def test_garbled_current_fails(tmp_path, write_wrdata, run_measure, garble):
    path = write_startup(write_wrdata, tmp_path)
    column = path.read_text().splitlines()[0].split().index("ivdd_early")
    garble(path, 1601, lambda line: " ".join(field if index != column else "7.0e-0x3"
                                             for index, field in enumerate(line.split())))
    assert "startup.data:1602: unparsed field '7.0e-0x3'" in run_measure("startup", tmp_path).reason
