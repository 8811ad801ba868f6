"""Trim search: the code whose VREF lies closest to nominal."""

import bisect
import math

from measure.sweep import MeasureError

CODES = 32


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


def movement(times, values, begin, end, share=0.3):
    """Largest change of a waveform over the last share of the span from begin to end."""
    if not begin < end:
        raise MeasureError(f"dwell from {begin:g} to {end:g} s is empty")
    start = end - share * (end - begin)
    points = sample_at(times, values, [start, end])
    points += [value for time, value in zip(times, values) if start < time < end]
    for value in points:
        if not math.isfinite(value):
            raise MeasureError(f"waveform is not a number between {start:g} and {end:g} s")
    return max(points) - min(points)


def check_settled(movements, values, share=0.1):
    """Every dwell must move by at most share of the smallest step, else the codes were read too early."""
    if len(movements) != len(values) or len(values) < 2:
        raise MeasureError(f"{len(movements)} dwell movements for {len(values)} codes")
    for code, value in enumerate(list(movements) + list(values)):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"dwell movement or VREF missing at code {code % len(values)}")
    if min(movements) < 0:
        raise MeasureError("a dwell movement is negative")
    limit = share * min(abs(step) for step in steps(values))
    code = max(range(len(movements)), key=lambda index: movements[index])
    if movements[code] > limit:
        raise MeasureError(f"code {code} still moves {movements[code] * 1e3:.3f} mV over the end of its dwell, "
                           f"more than {limit * 1e3:.3f} mV ({share:g} of the smallest step)")
    return movements[code], limit
