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
"""


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_least_typical_and_greatest_in_either_order(order):
    points = [("slow_cold", 17.9), ("tt", 17.6), ("fast_cold", 17.2)][::order]
    assert characteristics.spread(points) == (17.2, 17.6, 17.9)


def test_samples_are_averaged_for_typical():
    points = [("tt sample 1", 8.0), ("tt sample 2", 9.0), ("tt sample 3", 8.5)]
    assert characteristics.spread(points) == (8.0, pytest.approx(8.5), 9.0)


def write(tmp_path, values):
    config = tmp_path / "lna.toml"
    config.write_text(CONFIG)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + values)
    return config, path


def test_table_names_the_run_and_the_model(tmp_path):
    config, path = write(tmp_path, "gain_hg,tt,17.6,dB,configured\ngain_hg,fast_cold,17.2,dB,configured\n"
                                   "iip3_lg,tt,6.05,dBm,configured\n")
    text = characteristics.table(config, path, "signoff run at a commit")
    assert "Run: signoff run at a commit." in text
    assert "     - 17.2\n     - 17.6\n     - 17.6\n" in text
    assert "model, from the extracted layout's devices" in text and "at least -14" in text


@pytest.mark.parametrize("values, reason", [
    ("gain_hg,tt,17.6x,dB,configured\n", "unparsed value"),
    ("gain_hg,tt,nan,dB,configured\n", "is nan"),
    ("gain_hg,tt,17.6,dB,configured\n", "no value for row iip3_lg"),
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
