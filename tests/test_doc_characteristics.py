import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characteristics)

CONFIG = """
[[spec]]
name = "gain_hg"
figure = "ac.gain_hg_db"
min = 14
unit = "dB"
about = "gain"

[[spec]]
name = "iip3_lg"
figure = "model.iip3_lg_dbm"
min = -14
unit = "dBm"

[[spec]]
name = "power_hg_mismatch"
figure = "power.power_hg_mw"
max = 10
samples = 16

[[spec]]
name = "power_hg_3sigma"
figure = "power.power_hg_mw"
max = 10
samples = 16
statistic = "3sigma"
stretch = true
"""

RECORD = ("gain_hg,tt,17.6,dB,extracted\ngain_hg,fast_cold,17.2,dB,extracted\ngain_hg,slow_cold,17.9,dB,extracted\n"
          "iip3_lg,tt,6.05,dBm,extracted\n"
          "power_hg_mismatch,tt sample 1,8.0,mW,extracted\npower_hg_mismatch,tt sample 2,9.0,mW,extracted\n"
          "power_hg_mismatch,tt sample 3,8.5,mW,extracted\n"
          'power_hg_3sigma,"tt, 3sigma of 16 samples",7.57,mW,extracted\n'
          'power_hg_3sigma,"tt, 3sigma of 16 samples",9.6,mW,extracted\n')


def point(where, value, netlist="extracted"):
    return characteristics.Point(where, value, netlist)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_least_typical_and_greatest_in_either_order(order):
    points = [point("slow_cold", 17.9), point("tt", 17.6), point("fast_cold", 17.2)][::order]
    assert characteristics.spread(points) == (17.2, 17.6, 17.9)


def test_samples_are_averaged_for_typical():
    points = [point("tt sample 1", 8.0), point("tt sample 2", 9.0), point("tt sample 3", 8.5)]
    assert characteristics.spread(points) == (8.0, pytest.approx(8.5), 9.0)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_without_tt_have_no_typical(order):
    points = [point("slow_hot", 0.033), point("fast_cold", 0.069)][::order]
    assert characteristics.spread(points) == (0.033, None, 0.069)
    assert characteristics.taken_over({"name": "down_current_leaky"}, points).endswith("no typical")


def test_one_corner_other_than_tt_has_no_typical():
    assert characteristics.spread([point("slow_cold", 0.37)]) == (0.37, None, 0.37)


def write(tmp_path, values):
    config = tmp_path / "lna.toml"
    config.write_text(CONFIG)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + values)
    return config, path


def entry(text, name):
    """The cells of one row of the generated list table."""
    lines = text.split(f"   * - {name}\n", 1)[1].split("\n   * - ", 1)[0].splitlines()
    return [line.removeprefix("     - ") for line in lines]


def test_table_names_the_run_and_the_model(tmp_path):
    config, path = write(tmp_path, RECORD)
    text = characteristics.table(config, path, "signoff run at a commit")
    assert "Run: signoff run at a commit." in text
    assert entry(text, "gain_hg")[2:] == ["17.2", "17.6", "17.9", "dB", "extracted layout", "3 corners, typical at tt"]
    assert entry(text, "iip3_lg")[1:] == ["at least -14", "6.05", "6.05", "6.05", "dBm",
                                          "model, from the extracted layout's devices", "tt only"]


def test_mismatch_rows_say_what_was_run_and_what_each_column_is(tmp_path):
    config, path = write(tmp_path, RECORD)
    text = characteristics.table(config, path, "run")
    assert entry(text, "power_hg_mismatch")[2:5] == ["8", "8.5", "9"]
    assert entry(text, "power_hg_mismatch")[-1] == (
        "3 mismatch samples at tt, minimum and maximum the least and greatest sample, typical the mean")
    assert entry(text, "power_hg_3sigma")[1:5] == ["at most 10 (3sigma) (stretch)", "7.57", "8.585", "9.6"]
    assert entry(text, "power_hg_3sigma")[-1] == (
        "16 mismatch samples at tt, minimum and maximum the mean less and plus three sigma, typical the mean")


def test_configured_netlists_are_extracted_where_every_cell_has_a_layout(tmp_path):
    config, path = write(tmp_path, RECORD.replace("extracted", "configured"))
    config.write_text('[[cell]]\nname = "lna_core"\nlayout = "core.gds"\n' + config.read_text())
    text = characteristics.table(config, path, "run")
    assert entry(text, "gain_hg")[6] == "extracted layout"
    assert entry(text, "iip3_lg")[6] == "model, from the extracted layout's devices"


def test_configured_netlists_with_a_cell_without_layout_fail(tmp_path):
    config, path = write(tmp_path, RECORD.replace("extracted", "configured"))
    config.write_text('[[cell]]\nname = "lna_core"\nlayout = "core.gds"\n\n[[cell]]\nname = "inv"\n'
                      + config.read_text())
    with pytest.raises(characteristics.TableError, match="inv has no layout"):
        characteristics.table(config, path, "run")


def test_a_schematic_record_says_so(tmp_path):
    config, path = write(tmp_path, RECORD.replace("extracted", "schematic"))
    text = characteristics.table(config, path, "run")
    assert entry(text, "gain_hg")[6] == "schematic"
    assert entry(text, "iip3_lg")[6] == "model, from the schematic's devices"


@pytest.mark.parametrize("values, reason", [
    (RECORD.replace("17.6,", "17.6x,"), "unparsed value"),
    (RECORD.replace("17.6,", "nan,"), "is nan"),
    (RECORD.replace("iip3_lg,", "iip3_hg,"), "no value for row iip3_lg"),
    (RECORD.replace("fast_cold,17.2,dB,extracted", "fast_cold,17.2,dB,layout"), "netlist 'layout'"),
    (RECORD.replace("fast_cold,17.2,dB,extracted", "fast_cold,17.2,dB,configured"), "both configured and extracted"),
    (RECORD.replace("fast_cold,17.2,dB,extracted", "fast_cold,17.2,dB,schematic"), "both extracted and schematic"),
    (RECORD.replace("3sigma of 16 samples", "3sigma"), "no sample count"),
    (RECORD.replace("tt sample 2", "tt"), "mixed with corners"),
])
def test_a_garbled_or_short_record_fails(tmp_path, values, reason):
    config, path = write(tmp_path, values)
    with pytest.raises(characteristics.TableError, match=reason):
        characteristics.table(config, path, "run")


def test_a_missing_record_fails(tmp_path):
    config, path = write(tmp_path, "")
    path.unlink()
    with pytest.raises(characteristics.TableError, match="file missing"):
        characteristics.table(config, path, "run")


def test_markup_in_a_condition_is_escaped(tmp_path):
    config, path = write(tmp_path, RECORD)
    config.write_text(CONFIG.replace('about = "gain"', 'about = "largest |S11 S22 - S12 S21|, gain_hg *"'))
    text = characteristics.table(config, path, "run")
    assert entry(text, "gain_hg")[0] == r"largest \|S11 S22 - S12 S21\|, gain\_hg \*"
