import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")


class MeasureRun:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        assert self.returncode == 0, self.stderr
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE_LINE.fullmatch(line)
            assert match, f"stray output line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures

    @property
    def reason(self):
        assert self.returncode != 0, f"passed with {self.stdout!r}"
        assert self.stdout == ""
        lines = self.stderr.splitlines()
        assert len(lines) == 1, self.stderr
        return lines[0]


def wrdata_text(scale_name, scale, vectors):
    # same layout as ngspice's wrdata under wr_singlescale and wr_vecnames
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata():
    def write(path, scale_name, scale, vectors):
        Path(path).write_text(wrdata_text(scale_name, scale, vectors))
        return Path(path)
    return write


@pytest.fixture
def run_measure():
    def run(command, folder=None, *options, signoff_dir=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        arguments = [] if folder is None else [str(folder)]
        completed = subprocess.run(
            [sys.executable, "-m", f"measure.{command}", *arguments, *options],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        return MeasureRun(completed)
    return run


@pytest.fixture
def run_ngspice():
    def run(deck, folder, text=None):
        # a deck from tests/cases, or the given text written under its name
        if text is None:
            shutil.copy(CASES / deck, folder)
        else:
            (Path(folder) / deck).write_text(text)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        completed = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
        assert completed.returncode == 0, completed.stdout + completed.stderr
        log = completed.stdout + completed.stderr
        assert "error" not in log.lower(), log
        return completed
    return run


@pytest.fixture
def garble():
    def edit(path, row, text):
        lines = Path(path).read_text().splitlines()
        lines[row] = text(lines[row])
        Path(path).write_text("\n".join(lines) + "\n")
    return edit
