import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402
import simulation  # noqa: E402
import twotone  # noqa: E402

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_sim_power_values.csv"
HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, text):
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


# values.csv of a signoff sim run

def power_run(tmp_path):
    (tmp_path / "spec").mkdir(parents=True)
    shutil.copy(FIXTURE, tmp_path / "spec" / "values.csv")
    return tmp_path


def test_a_power_run_gives_its_rows_at_tt(tmp_path):
    figures = simulation.corner_figures(power_run(tmp_path), ["power_hg", "power_lg", "iref_headroom"], "tt")
    assert figures["power_hg"].value == pytest.approx(8.30152)
    assert figures["power_lg"].value == pytest.approx(4.18555)
    assert figures["power_hg"].unit == "mW" and figures["iref_headroom"].netlist == "schematic"


def test_mismatch_and_statistic_values_are_not_taken_for_a_corner(tmp_path):
    values = simulation.read_values(FIXTURE)
    assert [where for where, _ in values["power_hg_3sigma"]] == ["tt, 3sigma of 3 samples"] * 2
    folder = power_run(tmp_path)
    with pytest.raises(simulation.SimulationError, match="no value for row power_hg_3sigma at tt"):
        simulation.corner_figures(folder, ["power_hg_3sigma"], "tt")
    with pytest.raises(simulation.SimulationError, match="3 values for row power_hg_mismatch at tt"):
        simulation.corner_figures(folder, ["power_hg_mismatch"], "tt")


def test_settings_after_the_corner_belong_to_it(tmp_path):
    folder = run_folder(tmp_path, HEADER + "record_twotone_iip3,tt highgain=0.0 maxstep=5e-13,6.24,dBm,schematic\n"
                                           "record_twotone_iip3,slow_cold highgain=0.0,-0.46,dBm,schematic\n")
    assert simulation.corner_figures(folder, ["record_twotone_iip3"], "tt")["record_twotone_iip3"].value == 6.24
    assert simulation.corner_figures(folder, ["record_twotone_iip3"], "slow_cold")["record_twotone_iip3"].value \
        == -0.46


@pytest.mark.parametrize("text, reason", [
    (HEADER + "gain_hg,tt,16.8,dB,schematic\n", "no value for row gain_lg at tt"),
    (HEADER + "gain_hg,fast_cold,16.8,dB,schematic\ngain_lg,tt,14.6,dB,schematic\n", "no value for row gain_hg"),
    (HEADER + "gain_hg,tt,16.8,dB,schematic\ngain_hg,tt,16.9,dB,schematic\ngain_lg,tt,14.6,dB,schematic\n",
     "2 values for row gain_hg"),
    (HEADER + "gain_hg,tt,16.8x,dB,schematic\ngain_lg,tt,14.6,dB,schematic\n", "unparsed value"),
    (HEADER + "gain_hg,tt,nan,dB,schematic\ngain_lg,tt,14.6,dB,schematic\n", "gain_hg is nan"),
    (HEADER + "gain_hg,tt,16.8\ngain_lg,tt,14.6,dB,schematic\n", "wrong number of fields"),
    ("gain_hg,tt,16.8,dB,schematic\n", "header"),
    ("", "header"),
])
def test_a_short_or_garbled_record_fails(tmp_path, text, reason):
    folder = run_folder(tmp_path, text)
    with pytest.raises(simulation.SimulationError, match=reason):
        simulation.corner_figures(folder, ["gain_hg", "gain_lg"], "tt")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(simulation.SimulationError, match="file missing"):
        simulation.corner_figures(tmp_path, ["gain_hg"], "tt")


# rows of the configurations

def test_rows_come_from_the_configuration_and_its_includes():
    rows = simulation.config_rows(ROOT, "bench/twotone.toml")
    names = [row["name"] for row in rows]
    assert "gain_hg" in names and "iip3_lg" in names and "record_twotone_iip3" in names
    assert simulation.row_for(rows, "model.iip3_lg_dbm") == "iip3_lg"
    assert simulation.row_for(rows, "power.power_hg_mw") == "power_hg"
    with pytest.raises(simulation.SimulationError, match="no row holds"):
        simulation.row_for(rows, "model.none")


def test_a_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(simulation.SimulationError, match="file missing"):
        simulation.config_rows(tmp_path, "none.toml")
    (tmp_path / "broken.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(simulation.SimulationError, match="broken.toml"):
        simulation.config_rows(tmp_path, "broken.toml")


def test_crossing_rows_leave_out_mismatch_and_other_corners():
    rows = simulation.config_rows(ROOT, crossings.CONFIG)
    power = crossings.bench_rows(rows, "power", "fast_hot_low")
    assert "vds_m1_min" in power and "iref_headroom" in power and "current_ratio" in power
    assert "power_hg_mismatch" not in power and "power_hg_3sigma" not in power and "power_hg" not in power
    assert "power_hg" in crossings.bench_rows(rows, "power", "tt")
    assert "gain_hg" in crossings.bench_rows(rows, "ac", "ss_rc_bcs")


# the two-tone script

def test_two_tone_script_reads_the_model_and_the_transient(tmp_path):
    model = run_folder(tmp_path / "model", HEADER + "iip3_lg,tt,6.46,dBm,schematic\n"
                                                    "record_model_iip3_hg,tt,5.75,dBm,schematic\n"
                                                    "model_gain_hg,tt,0.05,dB,schematic\n")
    assert twotone.read(model, "model", "tt")["figures"] == {"iip3_lg_dbm": 6.46, "iip3_hg_dbm": 5.75}
    transient = run_folder(tmp_path / "transient",
                           HEADER + "record_twotone_iip3,tt highgain=0.0 maxstep=1e-12,6.22,dBm,schematic\n")
    assert twotone.read(transient, "twotone", "tt")["figures"] == {"iip3_dbm": 6.22}


def test_two_tone_script_fails_on_a_missing_row(tmp_path):
    model = run_folder(tmp_path, HEADER + "iip3_lg,tt,6.46,dBm,schematic\n")
    assert "no value for row record_model_iip3_hg at tt" in twotone.read(model, "model", "tt")["fault"]
    assert "no value for row iip3_lg at slow_cold" in twotone.read(model, "model", "slow_cold")["fault"]
    assert "file missing" in twotone.read(tmp_path / "none", "twotone", "tt")["fault"]
