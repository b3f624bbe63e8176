import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "rules_lna_core.spice"

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
FIGURES = ["lu_b_violations", "m1_wide_space_violations", "mx_wide_space_violations",
           "topmetal2_wide_space_violations", "unlabelled_ports"]

PORTS = ["gp", "gn", "sp", "sn", "outp", "outn", "hg", "iref", "vdd", "vss"]
METAL1_TEXT = (8, 25)
LABELS = [(METAL1_TEXT, name) for name in PORTS + ["xp", "xn", "gap"]]


def write_gds(path, shapes, cell_names=("lna_core",), labels=LABELS):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in cell_names]
    for layer, (left, bottom, right, top) in shapes:
        index = layout.layer(*layer)
        cells[0].shapes(index).insert(db.DBox(left, bottom, right, top))
    for step, (layer, text) in enumerate(labels):
        cells[0].shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(0.5 * step, 0.0)))
    layout.write(str(path))
    return path


def run_rules(*arguments, netlist=NETLIST, environment=None):
    # the caller's own SIGNOFF_NETLIST must not leak into a case
    variables = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    variables.update(environment or {})
    options = [] if netlist is None else ["--netlist", netlist]
    completed = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments), *map(str, options)],
        cwd=ROOT, capture_output=True, text=True, timeout=120, env=variables)
    return completed


def figures_of(path, cell="lna_core", **options):
    completed = run_rules(path, "--cell", cell, **options)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES, completed.stdout
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in lines}


def failure_of(*arguments, **options):
    completed = run_rules(*arguments, **options)
    assert completed.returncode == 1, completed.stdout
    assert completed.stdout == ""
    assert len(completed.stderr.splitlines()) == 1, completed.stderr
    return completed.stderr


# substrate ties

def n_active(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (NSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def tie(left, bottom, right, top, contact=True):
    shapes = [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]
    if contact:
        middle_x = (left + right) / 2
        middle_y = (top + bottom) / 2
        shapes += [(CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)),
                   (METAL1, (left, bottom, right, top))]
    return shapes


@pytest.mark.parametrize("reach, count", [(19.9, 0), (20.1, 1)])
def test_tie_reach(tmp_path, reach, count):
    # the far edge of the n+ area is at the given distance from the tie
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + n_active(reach - 2.0, 0.0, reach, 2.0)
    assert figures_of(write_gds(tmp_path / "tie.gds", shapes))["lu_b_violations"] == count


@pytest.mark.parametrize("offset, count", [(14.0, 0), (14.3, 1)])
def test_tie_reach_diagonal(tmp_path, offset, count):
    # corner to corner, 19.80 um and 20.22 um apart
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + n_active(offset - 1.0, offset - 1.0, offset, offset)
    assert figures_of(write_gds(tmp_path / "diagonal.gds", shapes))["lu_b_violations"] == count


def test_long_n_active_near_tie(tmp_path):
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + n_active(1.0, 0.0, 25.0, 2.0)
    assert figures_of(write_gds(tmp_path / "long.gds", shapes))["lu_b_violations"] == 1


def test_tie_on_both_sides(tmp_path):
    shapes = tie(-1.0, 0.0, 0.0, 2.0) + n_active(1.0, 0.0, 37.0, 2.0) + tie(38.0, 0.0, 39.0, 2.0)
    assert figures_of(write_gds(tmp_path / "both.gds", shapes))["lu_b_violations"] == 0


def test_two_areas_without_tie(tmp_path):
    shapes = n_active(0.0, 0.0, 2.0, 2.0) + n_active(10.0, 0.0, 12.0, 2.0)
    assert figures_of(write_gds(tmp_path / "untied.gds", shapes))["lu_b_violations"] == 2


def test_tie_without_contact(tmp_path):
    shapes = tie(-1.0, 0.0, 0.0, 2.0, contact=False) + n_active(3.0, 0.0, 5.0, 2.0)
    assert figures_of(write_gds(tmp_path / "open.gds", shapes))["lu_b_violations"] == 1


def test_n_active_in_nwell(tmp_path):
    shapes = n_active(0.0, 0.0, 2.0, 2.0) + [(NWELL, (-1.0, -1.0, 3.0, 3.0))]
    assert figures_of(write_gds(tmp_path / "ntap.gds", shapes))["lu_b_violations"] == 0


def test_tie_ring_around(tmp_path):
    # a 60 um ring of ties, with n+ areas 10 um and 30 um in
    ring = (tie(0.0, 0.0, 60.0, 1.0) + tie(0.0, 59.0, 60.0, 60.0)
            + tie(0.0, 0.0, 1.0, 60.0) + tie(59.0, 0.0, 60.0, 60.0))
    shapes = ring + n_active(10.0, 10.0, 12.0, 12.0) + n_active(29.0, 29.0, 31.0, 31.0)
    assert figures_of(write_gds(tmp_path / "ring.gds", shapes))["lu_b_violations"] == 1


# wide lines

def pair(layer, wide, narrow, space, run, wide_first=True, wide_length=None):
    # vertical lines side by side, both starting at y = 0
    wide_length = run if wide_length is None else wide_length
    if wide_first:
        return [(layer, (0.0, 0.0, wide, wide_length)), (layer, (wide + space, 0.0, wide + space + narrow, run))]
    return [(layer, (0.0, 0.0, narrow, run)), (layer, (narrow + space, 0.0, narrow + space + wide, wide_length))]


SPACE_CASES = [
    ("m1_wide_space_violations", METAL1, 0.31, 0.16, 0.22, 2.0, 0),
    ("m1_wide_space_violations", METAL1, 0.31, 0.16, 0.21, 2.0, 1),
    ("m1_wide_space_violations", METAL1, 0.30, 0.16, 0.21, 2.0, 0),
    ("m1_wide_space_violations", METAL1, 10.1, 0.16, 0.60, 10.1, 0),
    ("m1_wide_space_violations", METAL1, 10.1, 0.16, 0.59, 10.1, 1),
    ("mx_wide_space_violations", METAL3, 0.40, 0.20, 0.24, 2.0, 0),
    ("mx_wide_space_violations", METAL3, 0.40, 0.20, 0.23, 2.0, 1),
    ("mx_wide_space_violations", METAL3, 0.39, 0.20, 0.23, 2.0, 0),
    ("mx_wide_space_violations", METAL3, 10.1, 0.20, 0.60, 10.1, 0),
    ("mx_wide_space_violations", METAL3, 10.1, 0.20, 0.59, 10.1, 1),
    ("mx_wide_space_violations", METAL3, 10.1, 0.20, 0.59, 9.9, 0),
    ("mx_wide_space_violations", METAL3, 9.9, 0.20, 0.59, 10.1, 0),
    ("topmetal2_wide_space_violations", TOPMETAL2, 5.1, 2.0, 5.0, 51.0, 0),
    ("topmetal2_wide_space_violations", TOPMETAL2, 5.1, 2.0, 4.9, 51.0, 1),
    ("topmetal2_wide_space_violations", TOPMETAL2, 5.0, 2.0, 4.9, 51.0, 0),
    ("topmetal2_wide_space_violations", TOPMETAL2, 5.1, 2.0, 4.9, 49.9, 0),
]


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_narrow", "narrow_wide"])
@pytest.mark.parametrize("name, layer, wide, narrow, space, run, count", SPACE_CASES)
def test_wide_space(tmp_path, name, layer, wide, narrow, space, run, count, wide_first):
    shapes = pair(layer, wide, narrow, space, run, wide_first)
    figures = figures_of(write_gds(tmp_path / "pair.gds", shapes))
    assert figures[name] == count
    assert sum(figures.values()) == count


@pytest.mark.parametrize("layer, run, count", [
    (METAL1, 0.99, 0), (METAL1, 1.0, 0), (METAL1, 1.01, 1),
    (METAL2, 0.99, 0), (METAL2, 1.01, 1),
])
def test_run_length(tmp_path, layer, run, count):
    # a short narrow line beside a long wide one, 0.2 um apart
    shapes = pair(layer, 0.5, 0.2, 0.2, run, wide_length=5.0)
    figures = figures_of(write_gds(tmp_path / "run.gds", shapes))
    assert sum(figures.values()) == count


@pytest.mark.parametrize("run, count", [(9.99, 0), (10.01, 1)])
def test_run_length_wider_than_10(tmp_path, run, count):
    shapes = pair(METAL5, 12.0, 0.2, 0.5, run, wide_length=20.0)
    assert figures_of(write_gds(tmp_path / "run.gds", shapes))["mx_wide_space_violations"] == count


def test_two_wide_lines_count_once(tmp_path):
    shapes = pair(METAL1, 0.5, 0.5, 0.2, 3.0)
    assert figures_of(write_gds(tmp_path / "wide.gds", shapes))["m1_wide_space_violations"] == 1


def test_wide_line_between_two(tmp_path):
    shapes = pair(METAL4, 0.5, 0.2, 0.22, 3.0) + [(METAL4, (-0.42, 0.0, -0.22, 3.0))]
    assert figures_of(write_gds(tmp_path / "between.gds", shapes))["mx_wide_space_violations"] == 2


def test_every_inner_metal_counts(tmp_path):
    shapes = []
    for step, layer in enumerate([METAL2, METAL3, METAL4, METAL5]):
        shapes += pair(layer, 0.5, 0.2, 0.22 + 0.001 * step, 2.0)
    figures = figures_of(write_gds(tmp_path / "inner.gds", shapes))
    assert figures["mx_wide_space_violations"] == 4
    assert figures["m1_wide_space_violations"] == 0


def test_inductor_line_left_out(tmp_path):
    shapes = pair(TOPMETAL2, 5.1, 2.0, 4.9, 51.0) + [(IND, (-1.0, -1.0, 6.0, 52.0))]
    assert figures_of(write_gds(tmp_path / "inductor.gds", shapes))["topmetal2_wide_space_violations"] == 0


def test_metal_only_layout(tmp_path):
    shapes = [(METAL2, (0.0, 0.0, 1.0, 1.0))]
    assert figures_of(write_gds(tmp_path / "metal.gds", shapes)) == dict.fromkeys(FIGURES, 0)


def test_top_cell_found(tmp_path):
    path = write_gds(tmp_path / "top.gds", pair(METAL1, 0.5, 0.2, 0.2, 2.0))
    completed = run_rules(path)
    assert completed.returncode == 0, completed.stderr
    assert "m1_wide_space_violations = 1" in completed.stdout.splitlines()


# inputs that must fail

def test_missing_file_fails(tmp_path):
    assert "cannot read" in failure_of(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert "cannot read" in failure_of(path, "--cell", "lna_core")


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", n_active(0.0, 0.0, 2.0, 2.0) + tie(-1.0, 0.0, 0.0, 2.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:-60])
    failure_of(cut, "--cell", "lna_core")


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", [(METAL1, (0.0, 0.0, 1.0, 1.0))], cell_names=("other",))
    assert "no cell lna_core" in failure_of(path, "--cell", "lna_core")


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", [], labels=[])
    assert "empty" in failure_of(path, "--cell", "lna_core")


def test_foreign_layers_fail(tmp_path):
    path = write_gds(tmp_path / "nokit.gds", [((68, 20), (0.0, 0.0, 1.0, 1.0))])
    failure_of(path, "--cell", "lna_core")


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", [(METAL1, (0.0, 0.0, 1.0, 1.0))], cell_names=("lna_core", "spare"))
    assert "--cell" in failure_of(path)


# port labels

METAL = [(METAL1, (0.0, 0.0, 6.0, 1.0))]


def labels_without(*names):
    return [(layer, text) for layer, text in LABELS if text not in names]


def test_every_port_labelled(tmp_path):
    assert figures_of(write_gds(tmp_path / "ports.gds", METAL))["unlabelled_ports"] == 0


@pytest.mark.parametrize("absent, count", [(["hg"], 1), (["hg", "vss"], 2), (PORTS, 10)])
def test_port_without_label(tmp_path, absent, count):
    path = write_gds(tmp_path / "ports.gds", METAL, labels=labels_without(*absent))
    assert figures_of(path)["unlabelled_ports"] == count


def test_inner_labels_ignored(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL, labels=labels_without("xp", "xn", "gap"))
    assert figures_of(path)["unlabelled_ports"] == 0


def test_every_text_layer_counts(tmp_path):
    layers = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25), (8, 2), (67, 2), (134, 2)]
    path = write_gds(tmp_path / "layers.gds", METAL, labels=list(zip(layers, PORTS)))
    assert figures_of(path)["unlabelled_ports"] == 0


def test_label_off_text_layers(tmp_path):
    # hg as text on drawn Metal1 and iref on a layer of no metal
    labels = labels_without("hg", "iref") + [(METAL1, "hg"), ((68, 25), "iref")]
    path = write_gds(tmp_path / "off.gds", METAL, labels=labels)
    assert figures_of(path)["unlabelled_ports"] == 2


def test_label_in_subcell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    child = layout.create_cell("input_pair")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 6.0, 1.0))
    for layer, text in labels_without("gp"):
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans()))
    child.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("gp", db.DTrans()))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    assert figures_of(path)["unlabelled_ports"] == 1


def test_label_case_folded(tmp_path):
    labels = [(layer, text.upper()) for layer, text in LABELS]
    assert figures_of(write_gds(tmp_path / "upper.gds", METAL, labels=labels))["unlabelled_ports"] == 0


@pytest.mark.parametrize("absent, count", [([], 0), (["iref", "vss"], 2), (["outp"], 1)])
def test_ports_on_continuation_lines(tmp_path, absent, count):
    path = write_gds(tmp_path / "ports.gds", METAL, labels=labels_without(*absent))
    figures = figures_of(path, netlist=CASES / "rules_continued.spice")
    assert figures["unlabelled_ports"] == count


def test_subckt_of_named_cell(tmp_path):
    labels = [(METAL1_TEXT, name) for name in ["iref", "vdd", "vss"]]
    path = write_gds(tmp_path / "bias.gds", METAL, cell_names=("lna_core_bias",), labels=labels)
    figures = figures_of(path, cell="lna_core_bias", netlist=CASES / "rules_continued.spice")
    assert figures["unlabelled_ports"] == 1


def test_netlist_from_environment(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL, labels=labels_without("hg"))
    completed = run_rules(path, "--cell", "lna_core", netlist=None, environment={"SIGNOFF_NETLIST": str(NETLIST)})
    assert completed.returncode == 0, completed.stderr
    assert "unlabelled_ports = 1" in completed.stdout.splitlines()


def test_netlist_option_over_environment(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    environment = {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    assert figures_of(path, environment=environment)["unlabelled_ports"] == 0


# netlists that must fail

def test_netlist_without_subckt_fails(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    assert "no .subckt lna_core" in failure_of(path, "--cell", "lna_core", netlist=CASES / "rules_other_cell.spice")


def test_subckt_without_ports_fails(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    assert "no ports" in failure_of(path, "--cell", "lna_core", netlist=CASES / "rules_no_ports.spice")


def test_missing_netlist_fails(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    assert "cannot read netlist" in failure_of(path, "--cell", "lna_core", netlist=tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    netlist = tmp_path / "garbled.spice"
    netlist.write_bytes(random.Random(7).randbytes(4096))
    assert "cannot read netlist" in failure_of(path, "--cell", "lna_core", netlist=netlist)


def test_missing_netlist_from_environment_fails(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    environment = {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    assert "cannot read netlist" in failure_of(path, "--cell", "lna_core", netlist=None, environment=environment)


def test_no_netlist_fails(tmp_path):
    path = write_gds(tmp_path / "ports.gds", METAL)
    assert "SIGNOFF_NETLIST" in failure_of(path, "--cell", "lna_core", netlist=None)
