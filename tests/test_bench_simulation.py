import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))
import simulation  # noqa: E402
import twotone  # noqa: E402


def test_summary_figures_keep_every_item():
    assert simulation.summary_figures("gain_hg_db=17.6, tilt_hg_db=0.7") == {"gain_hg_db": "17.6", "tilt_hg_db": "0.7"}


@pytest.mark.parametrize("summary", ["gain_hg_db=17.6, fault: ngspice failed", "gain_hg_db=nan", "gain_hg_db=x"])
def test_a_fault_in_place_of_a_figure_is_no_figure(summary):
    assert simulation.summary_figures(summary) is None


def test_two_tone_script_reads_the_model_and_the_transient():
    model = twotone.read("model tt: iip3_lg_dbm=6.46, iip3_hg_dbm=5.75\n", "model", "tt")
    assert model["figures"]["iip3_lg_dbm"] == pytest.approx(6.46)
    transient = twotone.read("twotone tt_highgain_0.0_maxstep_1e-12: iip3_dbm=6.22\n", "twotone", "tt")
    assert transient["figures"]["iip3_dbm"] == pytest.approx(6.22)
    assert "no iip3_hg_dbm" in twotone.read("model tt: iip3_lg_dbm=6.46\n", "model", "tt")["fault"]
    assert twotone.read("nothing\n", "model", "tt") is None
