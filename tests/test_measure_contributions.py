import pytest

from measure.common import MeasureError
from measure.contributions import share

LOG = """onoise_total = 2.0000000000e-06
onoise_total_n.xdut.xm3a.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xm3a.nsg13_lv_nmos_idid = 0.9000000000e-06
onoise_total_n.xdut.xm1.nsg13_lv_nmos = 1.4142135624e-06
onoise_total_rsource = 1.0000000000e-09
onoise_total_rsource_thermal = 1.0000000000e-09
"""


def test_divider_from_ngspice(tmp_path, run_ngspice):
    log = run_ngspice("measure_divider_noise.sp", tmp_path).stdout
    assert share(log, r"^rupper$") == pytest.approx(0.75, abs=1e-6)
    assert share(log, r"^rlower$") == pytest.approx(0.25, abs=1e-6)


def test_parts_are_not_counted_twice():
    assert share(LOG, r"xm3a") == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("text, words", [
    (LOG.replace("onoise_total = 2.0000000000e-06\n", ""), "0 lines onoise_total"),
    (LOG.replace("1.4142135624e-06", "nan"), "is nan"),
    (LOG.replace("1.0000000000e-06\n", "garbled\n", 1), "not a number"),
    (LOG, "no noise source matches"),
], ids=["no_total", "nan", "garbled", "no_match"])
def test_bad_input_fails(text, words):
    pattern = r"xm9" if words.startswith("no noise") else r"xm"
    with pytest.raises(MeasureError, match=words):
        share(text, pattern)
