"""Sweep figures: box-method drift and line regulation."""

import math


class MeasureError(ValueError):
    """A sweep that can't give a figure."""


def read_columns(path, count, exact=False):
    """Read a wrdata file into `count` columns of floats, refusing more where exact."""
    columns = [[] for _ in range(count)]
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < count or (exact and len(fields) != count):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {count}")
            try:
                values = [float(field) for field in fields[:count]]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            for column, value in zip(columns, values):
                column.append(value)
    if not columns[0]:
        raise MeasureError(f"{path}: no data")
    return columns


def check_alive(sweep, vref, vr0, vr0_typ, vref_low=0.3):
    """Raise at the first sweep point where the core sits in its zero-current state."""
    if not len(sweep) == len(vref) == len(vr0):
        raise MeasureError("columns differ in length")
    for point, out, resistor in zip(sweep, vref, vr0):
        if out < vref_low or resistor < 0.25 * vr0_typ:
            raise MeasureError(
                f"core not alive at {point:g}: VREF {out:.4f} V, "
                f"R0 drop {resistor * 1e3:.2f} mV against {vr0_typ * 1e3:.2f} mV typical")


def interpolate(xs, ys, x):
    """Linear interpolation of ys at x, inside the range of an increasing xs."""
    if x < xs[0] or x > xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            span = xs[index] - xs[index - 1]
            if span <= 0:
                raise MeasureError("sweep is not increasing")
            share = (x - xs[index - 1]) / span
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def ordered(sweep, values):
    """Sort a sweep that may run downwards, refusing repeated points."""
    pairs = sorted(zip(sweep, values))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("sweep repeats a point")
    return [p[0] for p in pairs], [p[1] for p in pairs]


def box_drift_ppm(temps, vref, t_low=-20.0, t_high=85.0, t_ref=27.0):
    """Box-method drift in ppm/C over t_low to t_high, against VREF at t_ref."""
    if len(temps) < 3 or len(temps) != len(vref):
        raise MeasureError("too few or unequal sweep points")
    temps, vref = ordered(temps, vref)
    if temps[0] > t_low + 1e-6 or temps[-1] < t_high - 1e-6:
        raise MeasureError(f"sweep {temps[0]:g} to {temps[-1]:g} C misses {t_low:g} to {t_high:g} C")
    inside = [v for t, v in zip(temps, vref) if t_low - 1e-6 <= t <= t_high + 1e-6]
    reference = interpolate(temps, vref, t_ref)
    if reference <= 0:
        raise MeasureError("reference value is not positive")
    return (max(inside) - min(inside)) / (reference * (t_high - t_low)) * 1e6


def line_mv(supplies, vref, v_low=1.08, v_high=1.32):
    """Peak-to-peak VREF in mV over the supply range."""
    if len(supplies) < 2 or len(supplies) != len(vref):
        raise MeasureError("too few or unequal sweep points")
    if min(supplies) > v_low + 1e-6 or max(supplies) < v_high - 1e-6:
        raise MeasureError(f"sweep misses {v_low:g} to {v_high:g} V")
    inside = [v for s, v in zip(supplies, vref) if v_low - 1e-6 <= s <= v_high + 1e-6]
    return (max(inside) - min(inside)) * 1e3
