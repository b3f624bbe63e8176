import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest
from matplotlib.image import imread

from conftest import ROOT
from measure.common import BOLTZMANN, T0, MeasureError

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)
STABILITY = plots.stability

MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
EXTRACTED = "* The cells of bench B\n* lna_core, extracted by Magic\n.subckt lna_core gp gn\n.ends\n"
SCHEMATIC = "* The cells of bench B\n.subckt lna_core gp gn\nx1 gp gn input_pair\n.ends\n"
LIMITS = """
[[spec]]
name = "gain_hg"
min = 14

[[spec]]
name = "nf_hg"
max = 4.0
"""


def fake_run(root, write_wrdata, cells=EXTRACTED):
    folders = {}
    for bench in ("ac", "noise", "sparam"):
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        folders[bench] = folder

    frequency = np.linspace(1.8e9, 2.2e9, 41)
    for mode, peak in (("hg", 6.0), ("lg", 3.0)):
        vout = peak * (1 - ((frequency - 2.05e9) / 1e9) ** 2) * np.exp(1j * frequency / 1e9)
        write_wrdata(folders["ac"] / f"ac_{mode}.data", "frequency", frequency,
                     {"vin": np.full(41, 0.5 + 0.1j), "vout": vout})

    frequency = np.linspace(1.9e9, 2.1e9, 21)
    write_wrdata(folders["noise"] / "noise.data", "frequency", frequency,
                 {"inoise_spectrum": 1.6e-9 + 1e-10 * (frequency - 1.9e9) / 0.2e9})

    frequency = np.linspace(0.1e9, 10e9, 100)
    ramp = frequency / 10e9
    for mode, match in (("hg", 0.1), ("lg", 0.2)):
        differential = {
            "s_1_1": match + 0.5 * (ramp - 0.2) ** 2 + 0.05j, "s_2_1": 2.0 - ramp + 0.5j,
            "s_1_2": 0.001 + 0.002j * ramp, "s_2_2": -0.3 + 0.4j * ramp}
        write_wrdata(folders["sparam"] / f"sparam_{mode}.data", "frequency", frequency, differential)
        write_wrdata(folders["sparam"] / f"sparam4_{mode}.data", "frequency", frequency,
                     single_ended(differential))

    # the model bench's curves, and a two-tone record on the schematic beside its comparison
    folder = root / "spec" / "model" / "tt"
    (folder / "model").mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    folders["model"] = folder
    frequency = np.linspace(1.5e9, 2.5e9, 51)
    for mode, peak in (("hg", 15.5), ("lg", 9.5)):
        rows = [f"{at:.6g},{peak - ((at - 2.05e9) / 1e9) ** 2:.6g},{2.0 + (at - 2e9) / 1e9:.6g}" for at in frequency]
        (folder / "model" / f"curves_{mode}.csv").write_text("frequency,gain_db,nf_db\n" + "\n".join(rows) + "\n")

    folder = root / "twotone" / "spec" / "twotone" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(SCHEMATIC)
    time = np.linspace(0, 20e-9, 10001)
    tones = sum(np.cos(2 * np.pi * tone * time) for tone in (1.95e9, 2.05e9))
    products = sum(np.cos(2 * np.pi * tone * time) for tone in (1.85e9, 2.15e9))
    write_wrdata(folder / "twotone.data", "time", time,
                 {"emf": 0.0283 * tones, "vin": 0.02 * tones, "vout": 0.1 * tones + 1e-5 * products})
    (root / "comparison.csv").write_text(
        "view,corner,spacing,mode,transient_dbm,model_dbm,difference_db,outcome\n"
        "extracted,tt,wide,hg,5.2,5.5,+0.3,agrees\nextracted,tt,wide,lg,6.2,6.5,+0.3,agrees\n")
    folders["twotone"] = folder
    return folders


def plot_fake(root, output):
    return plots.plot_run(root, output, twotone_run=root / "twotone" / "spec" / "twotone" / "tt",
                          comparison=root / "comparison.csv")


def single_ended(differential):
    # the same network in both modes, in the port order inp, inn, outp, outn
    two_port = np.moveaxis(np.array([[differential["s_1_1"], differential["s_1_2"]],
                                     [differential["s_2_1"], differential["s_2_2"]]]), -1, 0)
    mixed = np.zeros((len(two_port), 4, 4), dtype=complex)
    mixed[:, :2, :2] = two_port
    mixed[:, 2:, 2:] = 0.5 * two_port
    single = MIXED.T @ mixed @ MIXED
    return {f"s_{row + 1}_{column + 1}": single[:, row, column] for column in range(4) for row in range(4)}


# curves

def test_gain_known():
    gain = plots.gain_db(np.array([0.5, 1j]), np.array([-2j, 0.25]))
    assert gain == pytest.approx([12.0412, -12.0412], abs=1e-4)


@pytest.mark.parametrize("source_ohms, expected", [(100, 3.0103), (50, 6.0206)])
def test_noise_figure_known(source_ohms, expected):
    # twice the 100 ohm source's own noise
    density = np.sqrt(2 * 4 * BOLTZMANN * T0 * 100)
    assert plots.noise_figure_db(density, source_ohms) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("parameters, k, delta", [
    ((0.2, 0.4, 0.4, -0.2), 3.0, 0.2),
    ((0.5, 0.5j, 0.5j, 0.5), 1.5, 0.5),
    ((0.3, 4.0, 0.01, -0.1j), 11.28125, 0.05),
    ((-0.1j, 0.01, 4.0, 0.3), 11.28125, 0.05),
])
def test_stability_known(parameters, k, delta):
    found_k, found_delta = plots.stability(*(np.array([value], dtype=complex) for value in parameters))
    assert found_k[0] == pytest.approx(k, rel=1e-9)
    assert found_delta[0] == pytest.approx(delta, rel=1e-9)


# run

def test_pictures_from_run(tmp_path, write_wrdata):
    fake_run(tmp_path / "run", write_wrdata)
    paths = plot_fake(tmp_path / "run", tmp_path)
    assert [path.name for path in paths] == ["lna_gain.png", "lna_noise_figure.png", "lna_s11.png", "lna_stability.png",
                                             "lna_twotone.png"]
    for path in paths:
        assert imread(path).shape[:2] == (400, 640)
        assert path.stat().st_size < 60000


@pytest.mark.parametrize("name, replacement, figure", [
    ("gain_db", lambda vin, vout: 40 * np.log10(np.abs(vout) / np.abs(vin)), "gain_hg_db"),
    ("noise_figure_db", lambda density, ohms: 10 * np.log10(density ** 2 / (2 * BOLTZMANN * T0 * ohms)),
     "nf_hg_db"),
    ("magnitude_db", lambda values: 10 * np.log10(np.abs(values)), "s11_hg_db"),
    ("stability", lambda *parameters: (2 * STABILITY(*parameters)[0], STABILITY(*parameters)[1]), "k_min_hg"),
    ("stability", lambda *parameters: (STABILITY(*parameters)[0], 2 * STABILITY(*parameters)[1]), "delta_max_hg"),
])
def test_curve_unlike_measure_fails(tmp_path, write_wrdata, monkeypatch, name, replacement, figure):
    fake_run(tmp_path / "run", write_wrdata)
    monkeypatch.setattr(plots, name, replacement)
    with pytest.raises(MeasureError, match=figure):
        plot_fake(tmp_path / "run", tmp_path)
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("bench, filename", [("noise", "noise.data"), ("sparam", "sparam_lg.data"),
                                             ("ac", "ac_hg.data")])
def test_missing_file_fails(tmp_path, write_wrdata, bench, filename):
    folders = fake_run(tmp_path / "run", write_wrdata)
    (folders[bench] / filename).unlink()
    with pytest.raises(MeasureError, match=f"{filename}: file missing"):
        plot_fake(tmp_path / "run", tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_garbled_file_fails(tmp_path, write_wrdata, garble):
    folders = fake_run(tmp_path / "run", write_wrdata)
    garble(folders["sparam"] / "sparam_lg.data", 30, lambda line: line.replace("e-01", "e-0l", 1))
    with pytest.raises(MeasureError, match="sparam_lg.data:31"):
        plot_fake(tmp_path / "run", tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_missing_bench_fails(tmp_path, write_wrdata):
    folders = fake_run(tmp_path / "run", write_wrdata)
    for path in folders["noise"].iterdir():
        path.unlink()
    folders["noise"].rmdir()
    with pytest.raises(MeasureError, match="run folder missing"):
        plot_fake(tmp_path / "run", tmp_path)


def test_schematic_run_fails(tmp_path, write_wrdata):
    fake_run(tmp_path / "run", write_wrdata, cells=SCHEMATIC)
    with pytest.raises(MeasureError, match="schematic"):
        plot_fake(tmp_path / "run", tmp_path)


def test_one_picture_from_run(tmp_path, write_wrdata):
    # the noise figure needs the noise and model benches only, and no two-tone record
    fake_run(tmp_path / "run", write_wrdata)
    for bench in ("ac", "sparam"):
        for path in sorted((tmp_path / "run" / "spec" / bench / "tt").iterdir()):
            path.unlink()
    paths = plots.plot_run(tmp_path / "run", tmp_path, twotone_run=tmp_path / "none", comparison=tmp_path / "none.csv",
                           only=("noise",))
    assert [path.name for path in paths] == ["lna_noise_figure.png"]
    assert imread(paths[0]).shape[:2] == (400, 640)


@pytest.mark.parametrize("only, reason", [(("noise", "bode"), "pictures bode"), ((), "pictures [(]none[)]")])
def test_unknown_picture_fails(tmp_path, write_wrdata, only, reason):
    fake_run(tmp_path / "run", write_wrdata)
    with pytest.raises(MeasureError, match=reason):
        plots.plot_run(tmp_path / "run", tmp_path, only=only)


@pytest.mark.parametrize("only, benches", [
    (("noise",), ["noise", "model"]),
    (("noise", "gain"), ["ac", "noise", "model"]),
    (("gain", "noise"), ["ac", "noise", "model"]),
    (("stability", "s11"), ["sparam"]),
    (("twotone",), []),
])
def test_benches_for_pictures(only, benches):
    assert plots.benches_for(only) == benches


def test_command_from_missing_run_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(tmp_path / "none"),
                                "--only", "noise"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.splitlines() == [f"doc/plots.py: {tmp_path / 'none' / 'spec' / 'noise' / 'tt'}: run folder missing"]


def test_command_with_unknown_picture_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(tmp_path), "--only", "bode"],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "invalid choice: 'bode'" in completed.stderr


# titles

def test_title_names_the_run(tmp_path, write_wrdata):
    folders = fake_run(tmp_path / "run", write_wrdata)
    assert plots.run_title(folders["ac"]) == "extracted layout, tt, signoff sim ac"
    (folders["noise"] / "cells.spice").write_text(SCHEMATIC)
    assert plots.run_title(folders["noise"]) == "schematic, tt, signoff sim noise"
    # a sign-off run leaves its report beside spec/
    (tmp_path / "run" / "report.json").write_text("{}")
    assert plots.run_title(folders["ac"]) == "extracted layout, tt, signoff run ac"


@pytest.mark.parametrize("cells, reason", [
    (None, "cells.spice: file missing"),
    ("* lna_core, extracted by Magic\n.subckt input_pair a b\n.ends\n", "lna_core is not defined"),
])
def test_title_without_core_fails(tmp_path, cells, reason):
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    with pytest.raises(MeasureError, match=reason):
        plots.run_title(folder)


def test_title_outside_run_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(MeasureError, match="not a run folder"):
        plots.run_title(tmp_path)


# limits

def test_limits_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    limits = plots.read_limits(path)
    assert plots.limit(limits, "gain_hg", "min") == 14
    assert plots.limit(limits, "nf_hg", "max") == 4.0
    with pytest.raises(MeasureError, match="row nf_hg has no min"):
        plots.limit(limits, "nf_hg", "min")
    with pytest.raises(MeasureError, match="row gain_lg missing"):
        plots.limit(limits, "gain_lg", "min")


def test_limits_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace("min = 14", "min = = 14"))
    with pytest.raises(MeasureError, match="limits.toml"):
        plots.read_limits(path)
    with pytest.raises(MeasureError, match="file missing"):
        plots.read_limits(tmp_path / "none.toml")


def test_project_limits_present():
    limits = plots.read_limits()
    for name, bound in (("gain_hg", "min"), ("gain_lg", "min"), ("nf_hg", "max"), ("s11_hg", "max"),
                        ("s11_lg", "max"), ("k_hg", "min"), ("k_lg", "min"), ("delta_hg", "max"),
                        ("delta_lg", "max")):
        plots.limit(limits, name, bound)


def test_command_without_signoff_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    completed = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py")], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.splitlines() == ["doc/plots.py: signoff is not on the path"]


# two-tone spectrum

def write_spectrum(write_wrdata, folder, levels, name="vout"):
    # 10 MHz bins from 1.7 to 2.3 GHz at -100 dBV, with the given lines
    frequency = np.linspace(1.7e9, 2.3e9, 61)
    amplitude = np.full(61, 1e-5)
    for at, volts in levels.items():
        amplitude[np.argmin(np.abs(frequency - at))] = volts
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    return write_wrdata(folder / "spectrum.data", "frequency", frequency, {name: amplitude + 0j})


def write_figures(path, text="name,value\niip3_dbm,-9.5\ngain_low_db,15.1\n"):
    path.write_text(text)
    return path


def test_third_order_known():
    assert plots.third_order(1.95e9, 2.05e9) == pytest.approx((1.85e9, 2.15e9))


@pytest.mark.parametrize("louder", [1.95e9, 2.05e9])
def test_tones_found_either_louder(tmp_path, write_wrdata, louder):
    quieter = 4.0e9 - louder
    path = write_spectrum(write_wrdata, tmp_path, {louder: 0.2, quieter: 0.1, 1.85e9: 1e-3, 2.15e9: 2e-3})
    table = plots.read_table(tmp_path, path.name, "frequency")
    level = plots.spectrum_dbv(table)
    assert plots.find_tones(table.scale, level, path) == pytest.approx((1.95e9, 2.05e9))
    assert plots.level_at(table.scale, level, louder, path)[1] == pytest.approx(-13.9794, abs=1e-4)
    assert plots.level_at(table.scale, level, 2.15e9, path)[1] == pytest.approx(-53.9794, abs=1e-4)


def test_twotone_picture(tmp_path, write_wrdata):
    spectrum = write_spectrum(write_wrdata, tmp_path / "spec" / "twotone" / "tt",
                              {1.95e9: 0.2, 2.05e9: 0.19, 1.85e9: 1e-3, 2.15e9: 2e-3})
    path = plots.plot_twotone(write_figures(tmp_path / "figures.csv"), spectrum, -10.2, tmp_path / "twotone.png")
    assert imread(path).shape[:2] == (400, 640)


def test_twotone_products_above_tones_fail(tmp_path, write_wrdata):
    spectrum = write_spectrum(write_wrdata, tmp_path / "spec" / "twotone" / "tt",
                              {1.95e9: 0.2, 2.05e9: 0.19, 1.85e9: 0.3})
    with pytest.raises(MeasureError, match="not below the tones"):
        plots.plot_twotone(write_figures(tmp_path / "figures.csv"), spectrum, -10.2, tmp_path / "twotone.png")


def test_twotone_product_outside_spectrum_fails(tmp_path, write_wrdata):
    spectrum = write_spectrum(write_wrdata, tmp_path / "spec" / "twotone" / "tt",
                              {1.75e9: 0.2, 1.85e9: 0.19})
    with pytest.raises(MeasureError, match="outside the spectrum"):
        plots.plot_twotone(write_figures(tmp_path / "figures.csv"), spectrum, -10.2, tmp_path / "twotone.png")


@pytest.mark.parametrize("text, reason", [
    (None, "file missing"),
    ("figure,value\niip3_dbm,-9.5\n", "no header"),
    ("name,value\niip3_dbm,-9.5x\n", "figures.csv:2: unparsed value"),
    ("name,value\niip3_dbm,nan\n", "iip3_dbm is nan"),
    ("name,value\niip3_dbm,-9.5\niip3_dbm,-9.6\n", "given twice"),
    ("name,value\ngain_low_db,15.1\n", "iip3_dbm missing"),
])
def test_twotone_bad_figures_fail(tmp_path, write_wrdata, text, reason):
    spectrum = write_spectrum(write_wrdata, tmp_path / "spec" / "twotone" / "tt",
                              {1.95e9: 0.2, 2.05e9: 0.19, 1.85e9: 1e-3, 2.15e9: 2e-3})
    figures = tmp_path / "figures.csv"
    if text is not None:
        figures.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        plots.plot_twotone(figures, spectrum, -10.2, tmp_path / "twotone.png")


def test_twotone_spectrum_of_two_vectors_fails(tmp_path, write_wrdata):
    folder = tmp_path / "spec" / "twotone" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    frequency = np.linspace(1.7e9, 2.3e9, 61)
    write_wrdata(folder / "spectrum.data", "frequency", frequency, {"vout": np.ones(61), "vin": np.ones(61)})
    with pytest.raises(MeasureError, match="one vector expected"):
        plots.plot_twotone(write_figures(tmp_path / "figures.csv"), folder / "spectrum.data", -10.2,
                           tmp_path / "twotone.png")


@pytest.mark.parametrize("damage, reason", [
    (lambda path: path.unlink(), "curves_lg.csv: file missing"),
    (lambda path: path.write_text(path.read_text().replace("gain_db", "gain")), "header"),
    (lambda path: path.write_text(path.read_text().replace("2e+09", "2x", 1)), "unparsed value"),
])
def test_garbled_model_curves_fail(tmp_path, write_wrdata, damage, reason):
    folders = fake_run(tmp_path / "run", write_wrdata)
    damage(folders["model"] / "model" / "curves_lg.csv")
    with pytest.raises(MeasureError, match=reason):
        plot_fake(tmp_path / "run", tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_two_tone_without_its_comparison_fails(tmp_path, write_wrdata):
    fake_run(tmp_path / "run", write_wrdata)
    (tmp_path / "run" / "comparison.csv").unlink()
    with pytest.raises(MeasureError, match="run make twotone first"):
        plot_fake(tmp_path / "run", tmp_path)


def test_two_tone_spectrum_holds_the_record(tmp_path, write_wrdata):
    folders = fake_run(tmp_path / "run", write_wrdata)
    figures, spectrum, model = plots.twotone_record(folders["twotone"], tmp_path / "run" / "comparison.csv")
    assert model == pytest.approx(6.5)
    table = plots.read_table(spectrum.parent, spectrum.name, "frequency")
    level = dict(zip(np.round(table.scale / 1e6), table.real("vout")))
    assert level[1950] == pytest.approx(0.1, rel=1e-3) and level[2150] == pytest.approx(1e-5, rel=0.1)
    assert "iip3_dbm" in plots.read_figures(figures)


def test_two_tone_comparison_without_its_case_fails(tmp_path, write_wrdata):
    fake_run(tmp_path / "run", write_wrdata)
    comparison = tmp_path / "run" / "comparison.csv"
    comparison.write_text(comparison.read_text().replace("extracted,tt,wide,lg", "extracted,tt,close,lg"))
    with pytest.raises(MeasureError, match="no model figure for extracted tt wide lg"):
        plot_fake(tmp_path / "run", tmp_path)


@pytest.mark.parametrize("name, shown", [
    ("tt", "tt"),
    ("slow_cold", "slow_cold"),
    ("tt_high_2050000000.0_highgain_0.0_low_1950000000.0_maxstep_1e-12_stop_60n", "tt highgain=0 maxstep=1e-12"),
    ("fast_cold_highgain_1.0_maxstep_5e-13", "fast_cold highgain=1 maxstep=5e-13"),
])
def test_a_title_names_the_corner_and_its_settings(name, shown):
    assert plots.corner_settings(name) == shown
