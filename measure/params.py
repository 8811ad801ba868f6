"""Values from the nominal .param file."""

import re

from measure.sweep import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")
LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix (5u, 0.64, 12meg)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_params(path):
    """Every plain `.param name = number` line of a file."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        match = LINE.match(line.strip())
        if match:
            values[match.group(1).lower()] = spice_number(match.group(2))
    return values


def param(values, name):
    if name not in values:
        raise MeasureError(f"no .param {name} in the nominal file")
    return values[name]
