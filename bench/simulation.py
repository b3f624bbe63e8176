import math
import os
import re
import signal
import subprocess
from pathlib import Path


def signoff_sim(root, arguments, folder, minutes):
    """One signoff sim run into its own folder, its log kept there. A run that takes longer than
    minutes is killed with the ngspice below it. Returns stdout, stderr, the exit status and a fault."""
    command = ["signoff", "sim", *arguments, "--out", str(folder)]
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except OSError as error:
        return "", "", None, str(error)
    try:
        stdout, stderr = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return "", "", None, f"no result within {minutes} min"
    (Path(root) / folder).mkdir(parents=True, exist_ok=True)
    (Path(root) / folder / "sim.log").write_text(stdout + stderr)
    return stdout, stderr, process.returncode, None


def summary_figures(summary):
    """The figures of a summary line (name=value, name=value), or None when an item is not a finite number.
    signoff prints a fault or a note in place of the figures, so every item must parse."""
    figures = {}
    for item in summary.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            return None
        figures[match[1]] = match[2]
    return figures


def last_words(stdout, stderr, returncode):
    words = (stderr or stdout).strip().splitlines()
    return words[-1] if words else f"signoff sim exited with {returncode} and printed nothing"
