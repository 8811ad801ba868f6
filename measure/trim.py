"""Trim search: the code whose VREF lies closest to nominal."""

import bisect
import math

from measure.sweep import MeasureError

CODES = 32


def read_start(text):
    """VREF at the end of the start-up run, from the bench's startpoint line."""
    found = [line.split() for line in text.splitlines() if line.startswith("startpoint")]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} start points in the log, expected 1")
    try:
        (value,) = found[0][1:]
        return float(value)
    except ValueError as error:
        raise MeasureError(f"garbled start point: {' '.join(found[0])!r}") from error


def sample_at(times, values, instants):
    """Linear interpolation of a waveform at each instant."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time runs backwards")
    samples = []
    for instant in instants:
        if not times[0] <= instant <= times[-1]:
            raise MeasureError(f"no waveform at {instant:g} s (run ends at {times[-1]:g} s)")
        index = min(bisect.bisect_right(times, instant), len(times) - 1) - 1
        span = times[index + 1] - times[index]
        weight = (instant - times[index]) / span if span > 0 else 1.0
        samples.append(values[index] + weight * (values[index + 1] - values[index]))
    return samples


def read_points(text):
    """Codes and VREF values from the bench's trimpoint lines, in the order run."""
    codes, values = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "trimpoint":
            continue
        try:
            code, value = fields[1:]
            codes.append(float(int(code)))
            values.append(float(value))
        except ValueError as error:
            raise MeasureError(f"garbled trim point: {line.strip()!r}") from error
    if not codes:
        raise MeasureError("no trim points in the log")
    return codes, values


def by_code(codes, values, count=CODES):
    """VREF indexed by code, from a sweep of the code in any order."""
    if len(codes) != len(values):
        raise MeasureError("codes and values differ in length")
    table = [None] * count
    for code, value in zip(codes, values):
        index = round(code)
        if abs(code - index) > 1e-3 or not 0 <= index < count:
            raise MeasureError(f"sweep point {code!r} is not a code")
        if table[index] is not None:
            raise MeasureError(f"code {index} read twice")
        table[index] = value
    missing = [code for code, value in enumerate(table) if value is None]
    if missing:
        raise MeasureError(f"no VREF for codes {missing}")
    return table


def check_values(values, low, high, codes=CODES):
    """Every code must have a finite VREF inside the live range."""
    if len(values) != codes:
        raise MeasureError(f"{len(values)} values, expected {codes}")
    for code, value in enumerate(values):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"code {code}: VREF missing or not a number ({value!r})")
        if not low <= value <= high:
            raise MeasureError(f"code {code}: VREF {value:.4f} V outside {low} to {high} V")
    return values


def error_pct(value, nominal):
    if not nominal > 0:
        raise MeasureError(f"nominal must be positive, got {nominal!r}")
    return abs(value - nominal) / nominal * 100


def search(values, nominal):
    """Closest code to nominal over every code, the lower code on a tie."""
    if not values:
        raise MeasureError("no values to search")
    best = None
    for code, value in enumerate(values):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"code {code}: VREF missing or not a number")
        distance = abs(value - nominal)
        if best is None or distance < best[1]:
            best = (code, distance)
    return best[0], error_pct(values[best[0]], nominal)


def check_inside(code, codes=CODES):
    """An end code means the ladder is too short for this part."""
    if code in (0, codes - 1):
        raise MeasureError(f"chosen code {code} is an end of the ladder, the span is too short")
    return code


def steps(values):
    """VREF change from each code to the next."""
    return [later - earlier for earlier, later in zip(values, values[1:])]
