import importlib.util
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lna_core.py"


@pytest.fixture(scope="module")
def script(tmp_path_factory):
    # the kit's pcell library writes modules of fixed names into the temporary folder as it loads,
    # so the import gets a folder of its own
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tempfile, "tempdir", str(tmp_path_factory.mktemp("kit")))
        patch.syspath_prepend(str(SCRIPT.parent))
        spec = importlib.util.spec_from_file_location("lna_core", SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    return module


def small_block(labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    boxes = [((10, 0), (-10, 0, -6, 2)), ((10, 0), (-2, 0, 2, 2)), ((134, 0), (-10, 6, 10, 10)),
             ((8, 0), (-4, -3, 4, -1))]
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return layout, cell


LABELS = [((10, 25), "gp", -8, 1), ((134, 25), "vss", 0, 8), ((8, 25), "xp", 0, -2)]


def sections(path):
    """{PIN name or OBS: {layer: [rectangles]}}, and the macro's other statements"""
    found, statements, owner, layer = {}, {}, None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(owner, {}).setdefault(layer, []).append(tuple(float(word) for word in words[1:]))
        elif words[:1] in (["ORIGIN"], ["SIZE"], ["DIRECTION"], ["USE"]):
            statements[(owner, words[0])] = " ".join(words[1:])
    return found, statements


def test_pins_on_their_labelled_metal(script, tmp_path):
    layout, cell = small_block(LABELS)
    path = tmp_path / "block.lef"
    script.write_lef(layout, cell, ["gp", "vss"], path)
    found, statements = sections(path)

    assert found["gp"] == {"Metal2": [(-10, 0, -6, 2)]}
    assert found["vss"] == {"TopMetal2": [(-10, 6, 10, 10)]}
    assert "xp" not in found
    assert statements[("gp", "DIRECTION")] == "INPUT" and statements[("gp", "USE")] == "SIGNAL"
    assert statements[("vss", "USE")] == "GROUND"


def test_other_metal_is_obstruction(script, tmp_path):
    layout, cell = small_block(LABELS)
    path = tmp_path / "block.lef"
    script.write_lef(layout, cell, ["gp", "vss"], path)
    found, statements = sections(path)

    # metal2 holds a pin, so only its other shape is covered; metal1 holds none and is covered whole
    assert found["OBS"] == {"Metal2": [(-2, 0, 2, 2)], "Metal1": [(-10, -3, 10, 10)]}
    assert statements[(None, "ORIGIN")] == "10 3"
    assert statements[(None, "SIZE")] == "20 BY 13"


@pytest.mark.parametrize("labels, message", [
    (LABELS[1:], "no label on metal for port gp"),
    ([((10, 25), "gp", 0, 4), *LABELS[1:]], "the label gp at \\(0, 4\\) is on no metal2"),
])
def test_port_without_metal_is_refused(script, tmp_path, labels, message):
    layout, cell = small_block(labels)
    path = tmp_path / "block.lef"
    with pytest.raises(ValueError, match=message):
        script.write_lef(layout, cell, ["gp", "vss"], path)
    assert not path.exists()
