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

MODEL_ROWS = ("iip3_lg,tt,6.46,dBm,extracted layout\nrecord_model_iip3_hg,tt,5.75,dBm,extracted layout\n"
              "record_model_iip3_lg_close,tt,6.9,dBm,extracted layout\n"
              "record_model_iip3_hg_close,tt,5.5,dBm,extracted layout\nmodel_gain_hg,tt,0.05,dB,extracted layout\n")
TRANSIENT_ROWS = ("record_twotone_iip3,tt highgain=0.0 maxstep=1e-12,6.22,dBm,extracted layout\n"
                  "record_twotone_iip3_drift,tt highgain=0.0 maxstep=1e-12,0.02,dB,extracted layout\n"
                  "record_twotone_bias_drift,tt highgain=0.0 maxstep=1e-12,0.3,mV,extracted layout\n")


def test_two_tone_script_reads_the_model_and_the_transient(tmp_path):
    model = run_folder(tmp_path / "model", HEADER + MODEL_ROWS)
    assert twotone.read(model, "model", "tt")["figures"] == {"iip3_lg_dbm": 6.46, "iip3_hg_dbm": 5.75,
                                                             "iip3_lg_close_dbm": 6.9, "iip3_hg_close_dbm": 5.5}
    transient = run_folder(tmp_path / "transient", HEADER + TRANSIENT_ROWS)
    assert twotone.read(transient, "twotone", "tt")["figures"] == {"iip3_dbm": 6.22, "iip3_drift_db": 0.02,
                                                                   "bias_drift_mv": 0.3}
    close = run_folder(tmp_path / "close", HEADER + TRANSIENT_ROWS.replace("twotone", "twotone_close"))
    assert twotone.read(close, "twotone_close", "tt")["figures"]["iip3_dbm"] == 6.22


def test_two_tone_script_fails_on_a_missing_row(tmp_path):
    model = run_folder(tmp_path, HEADER + "iip3_lg,tt,6.46,dBm,schematic\n")
    assert "no value for row record_model_iip3_hg at tt" in twotone.read(model, "model", "tt")["fault"]
    assert "no value for row iip3_lg at slow_cold" in twotone.read(model, "model", "slow_cold")["fault"]
    assert "file missing" in twotone.read(tmp_path / "none", "twotone", "tt")["fault"]


def transient_result(iip3, drift=0.0, bias=0.0):
    return {"figures": {"iip3_dbm": iip3, "iip3_drift_db": drift, "bias_drift_mv": bias}}


def model_result(lg, hg):
    return {"figures": {"iip3_lg_dbm": lg, "iip3_hg_dbm": hg, "iip3_lg_close_dbm": lg, "iip3_hg_close_dbm": hg}}


def comparison(lg, hg, model_lg, model_hg, **settling):
    transients = {}
    for spacing in twotone.SPACINGS:
        transients[twotone.Run("extracted", "tt", "lg", spacing, 1.0)] = transient_result(lg, **settling)
        transients[twotone.Run("extracted", "tt", "hg", spacing, 1.0)] = transient_result(hg)
    return twotone.compare(transients, {("extracted", "tt"): model_result(model_lg, model_hg)})


def test_two_tone_comparison_gives_the_difference_and_the_step():
    rows, failures = comparison(6.0, 5.0, 6.5, 4.8)
    wide = {row[3]: row for row in rows if row[2] == "wide"}
    assert wide["lg"][4:] == [6.0, 6.5, pytest.approx(0.5), "agrees"]
    assert wide["hg"][4:] == [5.0, 4.8, pytest.approx(-0.2), "agrees"]
    assert wide["lg-hg"][4:] == [1.0, pytest.approx(1.7), pytest.approx(0.7), "apart"]
    assert [failure.split(":")[0] for failure in failures] == ["APART extracted tt wide lg-hg",
                                                               "APART extracted tt close lg-hg"]


@pytest.mark.parametrize("model_lg, model_hg, apart", [(7.2, 5.0, "lg"), (6.0, 3.8, "hg")])
def test_two_tone_comparison_fails_either_mode_apart(model_lg, model_hg, apart):
    _, failures = comparison(6.0, 5.0, model_lg, model_hg)
    assert f"APART extracted tt wide {apart}: the model is {'+1.20' if apart == 'lg' else '-1.20'} dB" \
        in "\n".join(failures)


@pytest.mark.parametrize("settling, word", [({"drift": -0.3}, "UNSETTLED"), ({"bias": 2.5}, "UNSETTLED")])
def test_two_tone_comparison_fails_an_unsettled_record(settling, word):
    _, failures = comparison(6.0, 5.0, 6.0, 5.0, **settling)
    assert len(failures) == 2 and all(failure.startswith(word) for failure in failures)


def test_two_tone_comparison_fails_a_step_that_moves_the_intercept():
    coarse, fine = twotone.Run("extracted", "tt", "lg", "wide", 1.0), twotone.Run("extracted", "tt", "lg", "wide", 0.5)
    for first, second in ((6.0, 6.7), (6.7, 6.0)):
        _, failures = twotone.compare({coarse: transient_result(first), fine: transient_result(second)}, {})
        assert len(failures) == 1 and failures[0].startswith("UNSTABLE extracted_tt_lg_wide_0.5ps")


def test_two_tone_comparison_fails_a_failed_run():
    run = twotone.Run("extracted", "tt", "lg", "wide", 1.0)
    _, failures = twotone.compare({run: {"fault": "no result within 150 min"}},
                                  {("extracted", "tt"): {"fault": "file missing"}})
    assert failures == ["FAILED extracted_tt_lg_wide_1ps: no result within 150 min",
                        "FAILED model extracted tt: file missing"]


BREAKDOWN = """device,drain,gate,source,part,kind,share,level_db
m1,x:p,g:p,s:p,own,channel,-2.9,9.4
m1,x:p,g:p,s:p,difference at x,channel,0.9,-0.8
m0,out:p,ga:p,x:p,difference at gate:m0,channel,0.7,6.7
m0,out:p,ga:p,x:p,sum at ga,channel,0.1,-20
m1,x:p,g:p,s:p,sum at gate:m1,charge,-0.25,-12
m1,x:p,g:p,s:p,sum at g,charge,0.05,-26
m2,sh:n,ac ground,sh:p,sum at sh,charge,0.002,-50
m3,out:p,gb:p,x:p,own,channel,0.003,-40
m4,vcasb,hgb,c:vss,own,channel,1e-9,-180
"""


def test_breakdown_sums_parts_by_device_and_node(tmp_path):
    path = tmp_path / "breakdown.csv"
    path.write_text(BREAKDOWN)
    totals = twotone.breakdown(path)
    assert totals[("M1", "own terms", "channel")] == pytest.approx(-2.9)
    assert totals[("M1", "difference at node x", "channel")] == pytest.approx(0.9)
    # a node behind a gate resistance counts as its device's gate
    assert totals[("M3 section A", "difference at cascode gates", "channel")] == pytest.approx(0.7)
    assert totals[("M3 section A", "sum at cascode gates", "channel")] == pytest.approx(0.1)
    assert totals[("M1", "sum at M1 gate", "charge")] == pytest.approx(-0.2)
    assert totals[("shunt switch", "sum at tank shunt", "charge")] == pytest.approx(0.002)
    assert totals[("M3 section B", "own terms", "channel")] == pytest.approx(0.003)
    assert totals[("bias switches", "own terms", "channel")] == pytest.approx(1e-9)


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("share,", "portion,"), "no header"),
    (lambda text: text.replace("0.9,-0.8", "0.9x,-0.8"), "unparsed share"),
    (lambda text: text.replace("difference at x", "product at x"), "unknown part"),
])
def test_a_garbled_breakdown_fails(tmp_path, damage, reason):
    path = tmp_path / "breakdown.csv"
    path.write_text(damage(BREAKDOWN))
    with pytest.raises(simulation.SimulationError, match=reason):
        twotone.breakdown(path)
    with pytest.raises(simulation.SimulationError, match="file missing"):
        twotone.breakdown(tmp_path / "none.csv")
