import pytest

from conftest import CASES
from measure.common import MeasureError
from measure.crosscouple import Netlist, cascode_devices, cascode_share, comparison, coupling_capacitors, grounded

SCHEMATIC = (CASES / "measure_crosscouple_schematic.spice").read_text()
EXTRACTED = (CASES / "measure_crosscouple_extracted.spice").read_text()

NOISE = """onoise_total = 1.0000000000e-05
onoise_total_n.xdut.xcore.xinput.xm1p.nsg13_lv_nmos = 5.0000000000e-06
onoise_total_n.xdut.xcore.xcascode.xm3ap.nsg13_lv_nmos = 2.0000000000e-06
onoise_total_n.xdut.xcore.xcascode.xm3ap.nsg13_lv_nmos_idid = 1.9000000000e-06
onoise_total_n.xdut.xcore.xcascode.xm3an.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xcore.xcascode.xm3bp.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xcore.xcascode.xm3bn.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xcore.x2.nsg13_lv_nmos = 2.0000000000e-06
onoise_total_n.xdut.xcore.x3.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xcore.x4.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xcore.x5.nsg13_lv_nmos = 1.0000000000e-06
onoise_total_n.xdut.xcore.x20.nsg13_lv_nmos = 9.0000000000e-06
"""


def pairs(text):
    return sorted((statement.name, gate, node) for _, statement, gate, node in coupling_capacitors(Netlist(text)))


# coupling capacitors

def test_schematic_capacitors():
    assert pairs(SCHEMATIC) == [
        ("xccan", "gap", "xn"), ("xccap", "gan", "xp"), ("xccbn", "gbp", "xn"), ("xccbp", "gbn", "xp")]


def test_schematic_capacitors_node_x_first():
    text = SCHEMATIC
    for line in ("xccap gan xp", "xccan gap xn", "xccbp gbn xp", "xccbn gbp xn"):
        name, gate, node = line.split()
        text = text.replace(line, f"{name} {node} {gate}")
    assert pairs(text) == pairs(SCHEMATIC)


def test_extracted_capacitors():
    # x6 and x8 are written node x first, x8 over two lines, and c0 is a wiring capacitance
    assert pairs(EXTRACTED) == [
        ("x6", "xcascode_gan", "xp"), ("x7", "xcascode_gap", "xn"),
        ("x8", "xcascode_gbn", "xp"), ("x9", "xcascode_gbp", "xn")]


def test_grounded_schematic():
    text = grounded(SCHEMATIC)
    changed = [(old, new) for old, new in zip(SCHEMATIC.split("\n"), text.split("\n"), strict=True) if old != new]
    assert changed == [
        ("xccap gan xp cap_cmim w=45u l=45u", "xccap gan vss cap_cmim w=45u l=45u"),
        ("xccan gap xn cap_cmim w=45u l=45u", "xccan gap vss cap_cmim w=45u l=45u"),
        ("xccbp gbn xp cap_cmim w=45u l=45u", "xccbp gbn vss cap_cmim w=45u l=45u"),
        ("xccbn gbp xn cap_cmim w=45u l=45u", "xccbn gbp vss cap_cmim w=45u l=45u"),
    ]
    with pytest.raises(MeasureError, match="0 coupling capacitors"):
        coupling_capacitors(Netlist(text))


def test_grounded_extracted():
    lines = grounded(EXTRACTED).split("\n")
    assert len(lines) == len(EXTRACTED.split("\n")) - 1
    assert "x6 vss xcascode_gan cap_cmim w=45u l=45u" in lines
    assert "x7 xcascode_gap vss cap_cmim w=45u l=45u" in lines
    assert "x8 vss xcascode_gbn cap_cmim w=45u l=45u" in lines
    assert "x9 xcascode_gbp vss cap_cmim w=45u l=45u" in lines
    assert "C0 xcascode_gap xn 1.52f" in lines
    assert "X14 outp vdd cap_cmim w=26u l=26u" in lines


@pytest.mark.parametrize("text, words", [
    (SCHEMATIC.replace("xccbn gbp xn cap_cmim w=45u l=45u\n", ""), "3 coupling capacitors"),
    (SCHEMATIC.replace(".ends cascode_pair", "xccx xn gap cap_cmim w=9u l=9u\n.ends cascode_pair"),
     "5 coupling capacitors"),
    (EXTRACTED.replace("X9 xcascode_gbp xn cap_cmim w=45u l=45u\n", ""), "3 coupling capacitors"),
    (EXTRACTED.replace(".ends", "C2 xp xcascode_gbn cap_cmim w=9u l=9u\n.ends"), "5 coupling capacitors"),
    (SCHEMATIC.replace("xccbp gbn xp", "xccbp gan xp"), "on gates gan gan gap gbp"),
    (SCHEMATIC.replace("xccap gan xp", "xccap gap xp").replace("xccan gap xn", "xccan gan xn"),
     "couples xp to gap on its own side"),
    (EXTRACTED.replace("X7 xcascode_gap xn", "X7 xcascode_gap xp").replace("X6 xp xcascode_gan", "X6 xn xcascode_gan"),
     "couples xn to xcascode_gan on its own side"),
    (SCHEMATIC.replace("lna_core", "lna_top"), "no .subckt lna_core"),
], ids=["schematic_three", "schematic_five", "extracted_three", "extracted_five", "gate_twice",
        "schematic_same_side", "extracted_same_side", "no_cell"])
def test_bad_coupling_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        grounded(text)


def test_grounded_without_ground_net_fails():
    text = EXTRACTED.replace(" vss", " gnd")
    with pytest.raises(MeasureError, match="no net vss"):
        grounded(text)


# cascode noise share

def test_cascode_devices():
    assert cascode_devices(Netlist(SCHEMATIC)) == ["xcascode.xm3ap", "xcascode.xm3an", "xcascode.xm3bp", "xcascode.xm3bn"]
    assert cascode_devices(Netlist(EXTRACTED)) == ["x2", "x3", "x4", "x5"]


def test_no_cascode_device_fails():
    text = EXTRACTED.replace("X2 outp", "X2 vdd").replace("outn vss sg13", "vdd vss sg13")
    text = text.replace("X4 outp", "X4 vdd").replace("X5 outn", "X5 vdd")
    with pytest.raises(MeasureError, match="no cascode device"):
        cascode_devices(Netlist(text))


@pytest.mark.parametrize("text", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
def test_cascode_share(text):
    # (4 + 1 + 1 + 1) e-12 over 1e-10, with the idid part and the larger x20 left out
    assert cascode_share(NOISE, cascode_devices(Netlist(text))) == pytest.approx(0.07, abs=1e-9)


@pytest.mark.parametrize("text, listing, words", [
    (SCHEMATIC, NOISE.replace("xcascode.xm3bn.", "xcascode.xm3bq."), "0 noise entries for cascode device xcascode.xm3bn"),
    (EXTRACTED, NOISE.replace("xcore.x4.", "xcore.x40."), "0 noise entries for cascode device x4"),
    (EXTRACTED, NOISE + "onoise_total_n.xdut.xcore.x3.nsg13_lv_pmos = 1.0e-09\n", "2 noise entries for cascode device x3"),
], ids=["schematic_missing", "extracted_missing", "ambiguous"])
def test_cascode_entry_fails(text, listing, words):
    with pytest.raises(MeasureError, match=words):
        cascode_share(listing, cascode_devices(Netlist(text)))


def test_cascode_share_ignores_bench_cells():
    # the hg driver's devices count from x0 as the extracted core's do
    listing = NOISE + "onoise_total_n.xdrive.x3.nsg13_lv_nmos = 1.0e-09\n"
    assert cascode_share(listing, cascode_devices(Netlist(EXTRACTED))) == pytest.approx(
        cascode_share(NOISE, cascode_devices(Netlist(EXTRACTED))), rel=1e-12)


# figures

@pytest.mark.parametrize("coupled, ground, lift, ratio", [
    ((17.9, 2.25, 2.6), (18.7, 2.26, 2.0), -0.8, 1.3),
    ((18.7, 2.26, 2.0), (17.9, 2.25, 2.6), 0.8, 0.769231),
], ids=["coupling_costs_gain", "coupling_lifts_gain"])
def test_lift_and_ratio(coupled, ground, lift, ratio):
    figures = dict(comparison(coupled, ground))
    assert [name for name, _ in comparison(coupled, ground)] == [
        "gain_lift_db", "m3_share_ratio", "gain_coupled_db", "nf_coupled_db", "m3_share_coupled_pct",
        "gain_grounded_db", "nf_grounded_db", "m3_share_grounded_pct"]
    assert figures["gain_lift_db"] == pytest.approx(lift, abs=1e-9)
    assert figures["m3_share_ratio"] == pytest.approx(ratio, abs=1e-6)
    assert figures["gain_coupled_db"] == coupled[0]
    assert figures["m3_share_grounded_pct"] == ground[2]


def test_zero_grounded_share_fails():
    with pytest.raises(MeasureError, match="no ratio"):
        comparison((17.9, 2.25, 2.6), (18.7, 2.26, 0.0))


def test_command_without_environment_fails(tmp_path, run_measure, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert "SIGNOFF_HEADER not set" in run_measure("crosscouple", tmp_path).reason
