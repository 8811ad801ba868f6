"""Trim search: the code whose VREF lies closest to nominal."""

import bisect
import math
import re

from measure.sweep import MeasureError, box_drift_ppm, check_alive, ordered

CODES = 32
GRID = [85 - 2.5 * step for step in range(43)]   # C, the drift bench's points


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


def check_live(values, drops, vr0_typ, low, high):
    """Every code must sit inside the VREF window with current in R0.

    A core held in its zero-current state can end inside the window (0.678 V was seen at slow),
    so VREF alone can't tell it from a live part.
    """
    check_values(values, low, high, codes=len(drops))
    check_alive(list(range(len(values))), values, drops, vr0_typ)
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


def sweep_ranges(temp, grid):
    """Split the temperature points into sweeps that run outwards from the operating point."""
    if not grid or temp < min(grid) - 1e-9 or temp > max(grid) + 1e-9:
        raise MeasureError(f"operating point at {temp:g} C lies outside the sweep")
    hot = sorted(point for point in grid if point >= temp - 1e-9)
    cold = sorted((point for point in grid if point < temp - 1e-9), reverse=True)
    return {name: points for name, points in (("hot", hot), ("cold", cold)) if points}


def sweep_drift(sweeps, vr0_typ, points):
    """Box drift of VREF over the joined sweeps of (temperature, VREF, R0 drop), every point alive."""
    temps, vref, vr0 = [], [], []
    for sweep in sweeps:
        if len(sweep) != 3 or not len(sweep[0]) == len(sweep[1]) == len(sweep[2]):
            raise MeasureError("a sweep needs equal columns of temperature, VREF and R0 drop")
        temps += list(sweep[0])
        vref += list(sweep[1])
        vr0 += list(sweep[2])
    if len(temps) != points:
        raise MeasureError(f"{len(temps)} sweep points, expected {points}")
    check_alive(temps, vref, vr0, vr0_typ)
    return box_drift_ppm(temps, vref)


def read_snapshot(text, begin, end):
    """Node voltages that wrnodev wrote inside one dwell, as nodesets."""
    found = re.search(r"Recorded at simulation time:\s*(\S+)", text)
    if not found:
        raise MeasureError("the node file does not say when it was recorded")
    try:
        instant = float(found.group(1))
    except ValueError as error:
        raise MeasureError(f"recording time {found.group(1)!r} is not a number") from error
    if not begin < instant < end:
        raise MeasureError(f"nodes recorded at {instant:g} s, outside the dwell from {begin:g} to {end:g} s")
    nodesets = re.sub(r"^\.ic\b", ".nodeset", text, flags=re.M)
    if not re.search(r"^\.nodeset\s+v\(", nodesets, re.M):
        raise MeasureError("the node file holds no node voltage")
    return nodesets, instant


def drift_terms(temps, vref, t_ref=27.0, t_low=-20.0, t_high=85.0):
    """Least-squares fit V = V0 + b (T - t_ref) + c (T - t_ref)^2 over the box.

    Returns the linear term b / V0 in ppm/C, the curvature c / V0 in ppm/C^2, the box drift of the
    quadratic part alone in ppm/C and the largest residual of the fit in V.
    """
    if len(temps) != len(vref):
        raise MeasureError("temperature and VREF columns differ in length")
    temps, vref = ordered(temps, vref)
    points = [(t - t_ref, v) for t, v in zip(temps, vref) if t_low - 1e-6 <= t <= t_high + 1e-6]
    if len(points) < 4:
        raise MeasureError(f"{len(points)} points inside {t_low:g} to {t_high:g} C, too few for a fit")

    # solve the normal equations of the quadratic
    sums = [sum(x ** power for x, _ in points) for power in range(5)]
    moments = [sum(v * x ** power for x, v in points) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    v0, slope, curvature = solve3(matrix, moments)
    if not v0 > 0:
        raise MeasureError("fitted VREF at the reference temperature is not positive")

    span = max((t_high - t_ref) ** 2, (t_low - t_ref) ** 2)
    residual = max(abs(v - (v0 + slope * x + curvature * x * x)) for x, v in points)
    return (slope / v0 * 1e6, curvature / v0 * 1e6,
            abs(curvature) * span / (v0 * (t_high - t_low)) * 1e6, residual)


def solve3(matrix, right):
    """Cramer's rule for three equations."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(matrix)
    if abs(whole) < 1e-300:
        raise MeasureError("the fit is singular")
    answer = []
    for column in range(3):
        replaced = [row[:column] + [value] + row[column + 1:] for row, value in zip(matrix, right)]
        answer.append(determinant(replaced) / whole)
    return answer
