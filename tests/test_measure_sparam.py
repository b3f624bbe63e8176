import numpy as np
import pytest

from measure.common import MeasureError, read_table
from measure.sparam import mixed_mode, read_single_ended

FREQUENCY = np.linspace(0.1e9, 10e9, 100)

# differential K = 3 and |Delta| = 0.2, common-mode K = 2.0952 and |Delta| = 0.26
DIFFERENTIAL = [[0.2, 0.4], [0.4, -0.2]]
COMMON = [[0.1, 0.5], [0.5, -0.1]]


def write_mode(write_wrdata, folder, mode, frequency=FREQUENCY, s11=0.1, s21=0.5, s12=0.5, s22=-0.1, real=(),
               fourport=True):
    count = len(frequency)
    vectors = {}
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22)):
        values = np.broadcast_to(np.asarray(value, dtype=complex), (count,))
        vectors[name] = values.real if name in real else values
    if fourport:
        write_fourport(write_wrdata, folder, mode)
    return write_wrdata(folder / f"sparam_{mode}.data", "frequency", frequency, vectors)


def single_ended(differential, common, count):
    # a symmetric network: each line sees the mean of the two modes, and the other line half their difference
    differential = np.broadcast_to(np.asarray(differential, dtype=complex), (count, 2, 2))
    common = np.broadcast_to(np.asarray(common, dtype=complex), (count, 2, 2))
    s = np.zeros((count, 4, 4), dtype=complex)
    positive, negative = (0, 2), (1, 3)
    for row in (0, 1):
        for column in (0, 1):
            same = (differential[:, row, column] + common[:, row, column]) / 2
            other = (common[:, row, column] - differential[:, row, column]) / 2
            s[:, positive[row], positive[column]] = s[:, negative[row], negative[column]] = same
            s[:, positive[row], negative[column]] = s[:, negative[row], positive[column]] = other
    return s


def write_fourport(write_wrdata, folder, mode, frequency=FREQUENCY, differential=DIFFERENTIAL, common=COMMON,
                   drop=()):
    s = single_ended(differential, common, len(frequency))
    vectors = {f"s_{i}_{j}": s[:, i - 1, j - 1] for j in range(1, 5) for i in range(1, 5)}
    for name in drop:
        del vectors[name]
    return write_wrdata(folder / f"sparam4_{mode}.data", "frequency", frequency, vectors)


def test_pads_from_ngspice(tmp_path, run_ngspice, run_measure):
    run_ngspice("measure_sparam_pad.sp", tmp_path)
    run_ngspice("measure_sparam4_pad.sp", tmp_path)
    figures = run_measure("sparam", tmp_path).figures

    # hg pad: S11 = 1/5, S22 = -1/5, S21 = S12 = 2/5, Delta = -1/5, K = 3
    # lg pad: S11 = 1/13, S22 = -1/13, S21 = S12 = 8/13, Delta = -5/13, K = 3/2
    assert list(figures) == [
        "s11_hg_db", "k_min_hg", "delta_max_hg", "k_cm_min_hg", "delta_cm_max_hg", "k_dd_min_hg",
        "scc11_max_hg", "scc22_max_hg",
        "s11_lg_db", "k_min_lg", "delta_max_lg", "k_cm_min_lg", "delta_cm_max_lg", "k_dd_min_lg",
        "scc11_max_lg", "scc22_max_lg"]
    assert figures["s11_hg_db"] == pytest.approx(-13.9794, abs=1e-3)
    assert figures["k_min_hg"] == pytest.approx(3.0, abs=1e-4)
    assert figures["delta_max_hg"] == pytest.approx(0.2, abs=1e-5)
    assert figures["s11_lg_db"] == pytest.approx(-22.2789, abs=1e-3)
    assert figures["k_min_lg"] == pytest.approx(1.5, abs=1e-4)
    assert figures["delta_max_lg"] == pytest.approx(0.384615, abs=1e-5)

    # four-port pads, differential in both: Sdd11 = 0, Sdd22 = -1/4, Sdd21 = 1/2, Delta = -1/4, K = 2
    # hg common mode: Scc11 = 1/21, Scc22 = -1/7, Scc21 = 4/7, Delta = -1/3, K = 5/3
    # lg common mode: Scc11 = 3/23, Scc22 = 1/23, Scc21 = 16/23, Delta = -11/23, K = 5/4
    assert figures["k_cm_min_hg"] == pytest.approx(5 / 3, abs=1e-4)
    assert figures["delta_cm_max_hg"] == pytest.approx(1 / 3, abs=1e-5)
    assert figures["k_dd_min_hg"] == pytest.approx(2.0, abs=1e-4)
    assert figures["k_cm_min_lg"] == pytest.approx(1.25, abs=1e-4)
    assert figures["delta_cm_max_lg"] == pytest.approx(11 / 23, abs=1e-5)
    assert figures["k_dd_min_lg"] == pytest.approx(2.0, abs=1e-4)
    assert figures["scc11_max_hg"] == pytest.approx(1 / 21, abs=1e-5)
    assert figures["scc22_max_hg"] == pytest.approx(1 / 7, abs=1e-5)
    assert figures["scc11_max_lg"] == pytest.approx(3 / 23, abs=1e-5)
    assert figures["scc22_max_lg"] == pytest.approx(1 / 23, abs=1e-5)


PAD_DIFFERENTIAL = [[0, 1 / 2], [1 / 2, -1 / 4]]
PAD_COMMON = {"hg": [[1 / 21, 4 / 7], [4 / 7, -1 / 7]], "lg": [[3 / 23, 16 / 23], [16 / 23, 1 / 23]]}
PAD_ORDERS = {"measure_sparam4_pad.sp": (1, 2, 3, 4), "measure_sparam4_pad_reordered.sp": (2, 4, 3, 1)}


@pytest.mark.parametrize("deck", list(PAD_ORDERS))
def test_pad_mixed_mode_in_both_port_orders(tmp_path, run_ngspice, deck):
    run_ngspice(deck, tmp_path)
    order = PAD_ORDERS[deck]
    other = next(value for key, value in PAD_ORDERS.items() if key != deck)

    # the pad is symmetric, so it converts no mode into the other
    for mode in ("hg", "lg"):
        single = read_single_ended(read_table(tmp_path, f"sparam4_{mode}.data", "frequency"), 4)
        expected = np.zeros((4, 4))
        expected[:2, :2] = PAD_DIFFERENTIAL
        expected[2:, 2:] = PAD_COMMON[mode]
        mixed = mixed_mode(single, order)
        assert np.allclose(mixed, expected, rtol=0, atol=1e-6), mixed[0].real
        assert not np.allclose(mixed_mode(single, other), expected, rtol=0, atol=1e-2)


def test_mixed_mode_known_answer_in_two_port_orders():
    # no symmetry, so that every entry of the single-ended matrix counts
    single = np.array([[1 + 2j, 3, 5j, -7],
                       [11, 13 - 1j, 17, 19j],
                       [-23, 29, 31 + 3j, 37],
                       [41j, -43, 47, 53 - 5j]])[np.newaxis]
    s = single[0]
    mixed = mixed_mode(single, (1, 2, 3, 4))[0]
    assert mixed[0, 0] == pytest.approx((s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2)
    assert mixed[1, 0] == pytest.approx((s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2)
    assert mixed[3, 2] == pytest.approx((s[2, 0] + s[2, 1] + s[3, 0] + s[3, 1]) / 2)
    assert mixed[3, 3] == pytest.approx((s[2, 2] + s[2, 3] + s[3, 2] + s[3, 3]) / 2)
    assert mixed[0, 3] == pytest.approx((s[0, 2] + s[0, 3] - s[1, 2] - s[1, 3]) / 2)
    assert mixed[2, 0] == pytest.approx((s[0, 0] - s[0, 1] + s[1, 0] - s[1, 1]) / 2)

    # the same network with ports 1 to 4 on outn, inp, outp and inn
    moved = [1, 3, 2, 0]
    renumbered = np.empty_like(single)
    for i in range(4):
        for j in range(4):
            renumbered[0, moved[i], moved[j]] = single[0, i, j]
    assert np.allclose(mixed_mode(renumbered, (2, 4, 3, 1))[0], mixed, rtol=0, atol=1e-12)
    assert not np.allclose(mixed_mode(renumbered, (1, 2, 3, 4))[0], mixed, rtol=0, atol=1)


@pytest.mark.parametrize("order", [(1, 2, 3, 3), (1, 2, 3), (0, 1, 2, 3), (1, 2, 3, 5)])
def test_bad_port_order_fails(order):
    with pytest.raises(MeasureError, match="port order"):
        mixed_mode(np.zeros((1, 4, 4), dtype=complex), order)


@pytest.mark.parametrize("edge", [1.9e9, 2.1e9])
def test_s11_worst_at_either_band_edge(tmp_path, write_wrdata, run_measure, edge):
    frequency = np.array([0.1e9, 1.8e9, 1.9e9, 2.0e9, 2.1e9, 2.2e9, 10e9])
    s11 = np.array([0.9, 0.9, 0.1, 0.1, 0.1, 0.9, 0.9], dtype=complex)

    # the edge point is placed in quadrature to catch a real part taken for the magnitude
    s11[frequency == edge] = 0.3j
    write_mode(write_wrdata, tmp_path, "hg", frequency, s11=s11)
    write_mode(write_wrdata, tmp_path, "lg", frequency, s11=0.05)
    figures = run_measure("sparam", tmp_path).figures

    assert figures["s11_hg_db"] == pytest.approx(-10.4576, abs=1e-3)
    assert figures["s11_lg_db"] == pytest.approx(-26.0206, abs=1e-3)


@pytest.mark.parametrize("low_k_first", [True, False])
def test_k_and_delta_worst_at_either_end(tmp_path, write_wrdata, run_measure, low_k_first):
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    s11 = np.full(len(frequency), 0.1, dtype=complex)
    s22 = np.full(len(frequency), -0.1, dtype=complex)

    # outside the span: K below zero at 0.05 GHz, |Delta| = 1.06 at 12 GHz
    s11[0], s22[0] = 0.9, 0.9
    s11[-1], s22[-1] = 0.9, -0.9

    # inside: K = 1 with Delta = 0 at one end, |Delta| = 0.61 with K = 1.3042 at the other
    low_k, high_delta = (1, -2) if low_k_first else (-2, 1)
    s11[low_k], s22[low_k] = 0.5, 0.5
    s11[high_delta], s22[high_delta] = 0.6, -0.6
    write_mode(write_wrdata, tmp_path, "hg", frequency, s11=s11, s22=s22)
    write_mode(write_wrdata, tmp_path, "lg", frequency)
    figures = run_measure("sparam", tmp_path).figures

    assert figures["k_min_hg"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_max_hg"] == pytest.approx(0.61, abs=1e-6)
    assert figures["k_min_lg"] == pytest.approx(2.0952, abs=1e-6)
    assert figures["delta_max_lg"] == pytest.approx(0.26, abs=1e-6)


def test_k_uses_magnitude_of_delta(tmp_path, write_wrdata, run_measure):
    # S21 = 0.5j and S12 = 0.5j give S12 S21 = -0.25 and Delta = 0.25 + 0.25 = 0.5
    write_mode(write_wrdata, tmp_path, "hg", s11=0.5, s22=0.5, s21=0.5j, s12=0.5j)
    write_mode(write_wrdata, tmp_path, "lg")
    figures = run_measure("sparam", tmp_path).figures

    assert figures["k_min_hg"] == pytest.approx(1.5, abs=1e-6)
    assert figures["delta_max_hg"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("frequency", [
    np.linspace(0.1e9, 5e9, 50),
    np.linspace(0.2e9, 10e9, 50),
    np.array([0.1e9, 1.8e9, 2.2e9, 10e9]),
], ids=["stops_early", "starts_late", "no_point_in_band"])
def test_band_not_covered_fails(tmp_path, write_wrdata, run_measure, frequency):
    write_mode(write_wrdata, tmp_path, "hg", frequency)
    write_mode(write_wrdata, tmp_path, "lg")
    assert "sparam_hg.data" in run_measure("sparam", tmp_path).reason


def test_missing_mode_file_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    assert "sparam_lg.data" in run_measure("sparam", tmp_path).reason


def test_missing_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_wrdata(tmp_path / "sparam_lg.data", "frequency", FREQUENCY,
                 {name: np.full(len(FREQUENCY), 0.5 + 0j) for name in ("s_1_1", "s_2_1", "s_1_2")})
    assert "s_2_2" in run_measure("sparam", tmp_path).reason


def test_real_vector_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg", real=("s_2_1",))
    write_mode(write_wrdata, tmp_path, "lg")
    assert "s_2_1" in run_measure("sparam", tmp_path).reason


def test_garbled_line_fails(tmp_path, write_wrdata, run_measure, garble):
    write_mode(write_wrdata, tmp_path, "hg")
    path = write_mode(write_wrdata, tmp_path, "lg")
    garble(path, 40, lambda line: line.replace("e-01", "e-0l", 1))
    assert "sparam_lg.data:41" in run_measure("sparam", tmp_path).reason


def test_nan_fails(tmp_path, write_wrdata, run_measure):
    s21 = np.full(len(FREQUENCY), 0.5 + 0j)
    s21[30] = complex(np.nan, 0)
    write_mode(write_wrdata, tmp_path, "hg", s21=s21)
    write_mode(write_wrdata, tmp_path, "lg")
    assert "nan" in run_measure("sparam", tmp_path).reason


def test_zero_reverse_gain_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", s12=0)
    assert "K undefined" in run_measure("sparam", tmp_path).reason


@pytest.mark.parametrize("low_k_first", [True, False])
def test_mixed_mode_k_and_delta_worst_at_either_end(tmp_path, write_wrdata, run_measure, low_k_first):
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    differential = np.tile(np.array(DIFFERENTIAL, dtype=complex), (len(frequency), 1, 1))
    common = np.tile(np.array(COMMON, dtype=complex), (len(frequency), 1, 1))

    # outside the span: K below zero at 0.05 GHz, |Delta| = 1.06 at 12 GHz, in both modes
    for matrix in (differential, common):
        matrix[0] = [[0.9, 0.5], [0.5, 0.9]]
        matrix[-1] = [[0.9, 0.5], [0.5, -0.9]]

    # inside: common-mode K = 1 with Delta = 0 at one end, |Delta| = 0.61 with K = 1.3042 at the other,
    # and differential K = 1.24014 at the second end as well
    low_k, high_delta = (1, -2) if low_k_first else (-2, 1)
    common[low_k] = [[0.5, 0.5], [0.5, 0.5]]
    common[high_delta] = [[0.6, 0.5], [0.5, -0.6]]
    differential[high_delta] = [[0.3, 0.6], [0.6, 0.3]]
    write_mode(write_wrdata, tmp_path, "hg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "hg", frequency, differential, common)
    write_mode(write_wrdata, tmp_path, "lg")
    figures = run_measure("sparam", tmp_path).figures

    assert figures["k_cm_min_hg"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_cm_max_hg"] == pytest.approx(0.61, abs=1e-6)
    assert figures["k_dd_min_hg"] == pytest.approx(1.240139, abs=1e-6)
    assert figures["k_cm_min_lg"] == pytest.approx(2.0952, abs=1e-6)
    assert figures["delta_cm_max_lg"] == pytest.approx(0.26, abs=1e-6)
    assert figures["k_dd_min_lg"] == pytest.approx(3.0, abs=1e-6)

    # the two-port figures are not taken from the four-port file
    assert figures["k_min_hg"] == pytest.approx(2.0952, abs=1e-6)


@pytest.mark.parametrize("peak_first", [True, False])
def test_common_mode_reflections_worst_at_either_end(tmp_path, write_wrdata, run_measure, peak_first):
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    common = np.tile(np.array(COMMON, dtype=complex), (len(frequency), 1, 1))

    # outside the span each reflection is larger still
    common[0] = [[1.2, 0.5], [0.5, 0.3]]
    common[-1] = [[0.3, 0.5], [0.5, 1.2]]

    # inside: |Scc11| = 1.0009 at one end, in quadrature so that a real part taken for the magnitude
    # fails, and |Scc22| = 0.61 at the other
    first, last = (1, -2) if peak_first else (-2, 1)
    common[first, 0, 0] = 1.0009j
    common[last, 1, 1] = -0.61
    write_mode(write_wrdata, tmp_path, "hg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "hg", frequency, DIFFERENTIAL, common)

    # lg: unequal reflections that neither mode's differential entries share
    write_mode(write_wrdata, tmp_path, "lg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "lg", common=[[0.35 - 0.05j, 0.5], [0.5, 0.15j]])
    figures = run_measure("sparam", tmp_path).figures

    assert figures["scc11_max_hg"] == pytest.approx(1.0009, abs=1e-6)
    assert figures["scc22_max_hg"] == pytest.approx(0.61, abs=1e-6)
    assert figures["scc11_max_lg"] == pytest.approx(0.353553, abs=1e-6)
    assert figures["scc22_max_lg"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_missing_fourport_file_fails(tmp_path, write_wrdata, run_measure, mode):
    for each in ("hg", "lg"):
        write_mode(write_wrdata, tmp_path, each, fourport=each != mode)
    assert f"sparam4_{mode}.data" in run_measure("sparam", tmp_path).reason


def test_garbled_fourport_line_fails(tmp_path, write_wrdata, run_measure, garble):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    garble(tmp_path / "sparam4_hg.data", 60, lambda line: line.replace("e-01", "e-O1", 1))
    assert "sparam4_hg.data:61" in run_measure("sparam", tmp_path).reason


@pytest.mark.parametrize("vector", ["s_4_3", "s_3_3", "s_4_4"])
def test_missing_fourport_vector_fails(tmp_path, write_wrdata, run_measure, vector):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "lg", drop=(vector,))
    assert vector in run_measure("sparam", tmp_path).reason


def test_fourport_band_not_covered_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "hg", np.linspace(0.1e9, 5e9, 50))
    write_mode(write_wrdata, tmp_path, "lg")
    assert "sparam4_hg.data" in run_measure("sparam", tmp_path).reason


def test_zero_common_mode_reverse_gain_fails(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "lg", common=[[0.1, 0], [0.5, -0.1]])
    reason = run_measure("sparam", tmp_path).reason
    assert "sparam4_lg.data" in reason and "Scc12 Scc21" in reason and "K undefined" in reason


def test_small_common_mode_reverse_gain_is_kept(tmp_path, write_wrdata, run_measure):
    # Scc12 = 1e-4 is 1/4000 of the sum of its single-ended terms: Delta = -0.01005, K = 9801.01
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg", fourport=False)
    write_fourport(write_wrdata, tmp_path, "lg", common=[[0.1, 1e-4], [0.5, -0.1]])
    figures = run_measure("sparam", tmp_path).figures

    assert figures["k_cm_min_lg"] == pytest.approx(9801.01, rel=1e-6)
    assert figures["delta_cm_max_lg"] == pytest.approx(0.01005, abs=1e-8)


def test_run_folder_from_environment(tmp_path, write_wrdata, run_measure):
    write_mode(write_wrdata, tmp_path, "hg")
    write_mode(write_wrdata, tmp_path, "lg")
    assert run_measure("sparam", signoff_dir=tmp_path).figures["k_min_lg"] == pytest.approx(2.0952, abs=1e-6)
    assert "SIGNOFF_DIR" in run_measure("sparam").reason
