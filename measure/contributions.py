import re

from measure.common import MeasureError

TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$", re.MULTILINE)
ENTRY = re.compile(r"^onoise_total_(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def noise_sources(text):
    """The integrated output noise and each device's own part of it, from ngspice's 'print all' of the noise2 plot.

    Only a device's own total is kept, not the parts (idid, rgate, ...) listed after it."""
    totals = TOTAL.findall(text)
    if len(totals) != 1:
        raise MeasureError(f"{len(totals)} lines onoise_total, exactly one expected")
    total = _number(totals[0], "onoise_total")
    if total <= 0:
        raise MeasureError(f"onoise_total is {total:g}")
    entries = dict(ENTRY.findall(text))
    return total, {name: _number(word, name) for name, word in entries.items() if not _is_part(name, entries)}


def share(text, pattern):
    """Share of the integrated output noise power from the devices whose names match pattern."""
    total, devices = noise_sources(text)
    chosen = [name for name in devices if re.search(pattern, name)]
    if not chosen:
        raise MeasureError(f"no noise source matches {pattern}")
    return sum(devices[name] ** 2 for name in chosen) / total ** 2


def _is_part(name, entries):
    stem, _, part = name.rpartition("_")
    return bool(stem) and stem in entries and part.isalnum()


def _number(word, name):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{name} = {word} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{name} is {word}")
    return value
