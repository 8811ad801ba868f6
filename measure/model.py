"""Real-number model parameters from block runs, and the model's agreement with the transistors."""

import math
import re

from measure.netlist import instance, spice_number, subcircuits
from measure.sweep import MeasureError

KELVIN = 273.15
T_REF = 27.0
T_REF_K = T_REF + KELVIN
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FAILURES = re.compile(r"^failures\s*=\s*(\d+)\s*$", re.M)


def least_squares(rows, values):
    """Coefficients that best fit values = rows . coefficients, from the normal equations."""
    if not rows or len(rows) != len(values):
        raise MeasureError("no points to fit, or rows and values differ in number")
    width = len(rows[0])
    if len(rows) < width:
        raise MeasureError(f"{len(rows)} points can't fix {width} coefficients")
    for row, value in zip(rows, values):
        if len(row) != width or not all(math.isfinite(item) for item in list(row) + [value]):
            raise MeasureError("a fit point is ragged or not finite")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(width)]
              + [sum(row[i] * value for row, value in zip(rows, values))] for i in range(width)]

    # solve by Gauss-Jordan elimination with partial pivoting
    for column in range(width):
        pivot = max(range(column, width), key=lambda index: abs(matrix[index][column]))
        scale = max(abs(item) for item in matrix[pivot][:width])
        if scale == 0 or abs(matrix[pivot][column]) < 1e-12 * scale:
            raise MeasureError("fit is singular: the points don't fix every coefficient")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for index in range(width):
            if index != column:
                factor = matrix[index][column] / matrix[column][column]
                matrix[index] = [a - factor * b for a, b in zip(matrix[index], matrix[column])]
    return [matrix[index][width] / matrix[index][index] for index in range(width)]


def polynomial(xs, ys, degree):
    """Polynomial coefficients, constant first."""
    return least_squares([[x ** power for power in range(degree + 1)] for x in xs], list(ys))


def core_point(vgn, current, resistance, k):
    """Square-law threshold and current factor of M1 from one live point of the beta multiplier."""
    if not current > 0 or not resistance > 0:
        raise MeasureError(f"core point with current {current!r} A and resistance {resistance!r} Ohm")
    if not k > 1:
        raise MeasureError(f"K must exceed 1, got {k!r}")
    delta = 1 - 1 / math.sqrt(k)
    return vgn - resistance * current / delta, 2 * delta ** 2 / (resistance ** 2 * current)


def threshold_fit(temps, thresholds):
    """V_TN at 27 C, its slope in V/K and its curvature in V/K^2."""
    return tuple(polynomial([t - T_REF for t in temps], thresholds, 2))


def mobility_fit(temps, betas):
    """beta at 27 C and the exponents of beta = beta_27 * (T/T0)^-(exponent + curve * ln(T/T0))."""
    if any(not beta > 0 for beta in betas):
        raise MeasureError("current factor is not positive")
    logs = [math.log((t + KELVIN) / T_REF_K) for t in temps]
    constant, linear, square = polynomial(logs, [math.log(beta) for beta in betas], 2)
    return math.exp(constant), -linear, -square


def relative_tc(temps, values):
    """Value at 27 C with its first and second temperature coefficients (1/K, 1/K^2)."""
    constant, linear, square = polynomial([t - T_REF for t in temps], values, 2)
    if not constant > 0:
        raise MeasureError("value at 27 C is not positive")
    return constant, linear / constant, square / constant


def linear_tc(temps, values):
    """Value at 27 C and its first temperature coefficient (1/K)."""
    constant, linear = polynomial([t - T_REF for t in temps], values, 1)
    if not constant > 0:
        raise MeasureError("value at 27 C is not positive")
    return constant, linear / constant


def offset_fit(points):
    """Offset at 27 C and its slope in V/K from (temperature, offset) points of either sign."""
    temps, values = zip(*points)
    constant, linear = polynomial([t - T_REF for t in temps], list(values), 1)
    return constant, linear


def body_tc(temps, totals, body_27, heads_27, head_tc, switch_27, switch_tc):
    """Scale at 27 C and TC1, TC2 of the body, from whole resistances less their heads and switch."""
    if not body_27 > 0:
        raise MeasureError("body resistance at 27 C is not positive")
    shares = [(total - heads_27 * (1 + head_tc * (t - T_REF)) - switch_27 * (1 + switch_tc * (t - T_REF))) / body_27
              for t, total in zip(temps, totals)]
    return relative_tc(temps, shares)


def slope(xs, ys):
    return polynomial(xs, ys, 1)[1]


def ladder_fit(lengths, heads, resistances):
    """Ohm per um of length, Ohm per segment and the closed tap's Ohm, with the worst residual."""
    rows = [[length, head, 1.0] for length, head in zip(lengths, heads)]
    coefficients = least_squares(rows, list(resistances))
    worst = max(abs(sum(a * b for a, b in zip(row, coefficients)) - value)
                for row, value in zip(rows, resistances))
    return (*coefficients, worst)


def ladder_length(segments, code):
    """Ladder length in series with R0 for a code, the tap shorting every segment below it."""
    if not 0 <= code <= len(segments):
        raise MeasureError(f"code {code} outside 0 to {len(segments)}")
    return sum(segments[code:]), len(segments) - code


def inversion_fit(points):
    """Moderate-inversion terms from (temp, x, threshold shift, ln of the current factor ratio).

    x is ln(R_mid / R). The threshold shift scales with absolute temperature, as a thermal
    voltage does, and the current factor's does not.
    """
    if len(points) < 2:
        raise MeasureError("too few codes away from midscale")
    scaled = [(t + KELVIN) / T_REF_K for t, _, _, _ in points]
    vtn = least_squares([[s * x, s * x * x] for s, (_, x, _, _) in zip(scaled, points)],
                        [shift for _, _, shift, _ in points])
    beta = least_squares([[x, x * x] for _, x, _, _ in points], [ratio for _, _, _, ratio in points])
    return vtn[0], vtn[1], beta[0], beta[1]


def supply_floor(supplies, values, reference, band=0.01):
    """Lowest supply reached from the reference supply, going down, with values within band."""
    pairs = sorted(zip(supplies, values), reverse=True)
    if len(pairs) < 2 or any(b[0] >= a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("supply sweep too short or repeats a point")
    above = [pair for pair in pairs if pair[0] >= reference - 1e-9]
    if not above or pairs[-1][0] >= reference:
        raise MeasureError(f"supply sweep does not reach below {reference:g} V")
    target = above[-1][1]
    floor = above[-1][0]
    for supply, value in pairs[len(above):]:
        if abs(value - target) > band * abs(target):
            return floor
        floor = supply
    raise MeasureError(f"value stays within {band:.0%} down to {floor:g} V, the sweep's end")


def parse_points(text):
    """Model bench lines 'point TEMP VDD CODE VREF ICORE' as tuples of floats, code as int."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("point"):
            continue
        found = POINT.match(line.strip())
        if not found:
            raise MeasureError(f"line {number}: garbled point {line.strip()!r}")
        try:
            temp, vdd, code, vref, icore = (float(field) for field in found.groups())
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from error
        if not all(math.isfinite(value) for value in (temp, vdd, vref, icore)) or code != int(code):
            raise MeasureError(f"line {number}: point is not finite or its code is not whole")
        points.append((temp, vdd, int(code), vref, icore))
    if not points:
        raise MeasureError("the model printed no points")
    return points


def parse_failures(text):
    """The testbench's own failure count; exactly one such line must be there."""
    found = FAILURES.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} failure counts in the model's output, expected 1")
    return int(found[0])


def matched(reference, model):
    """Pairs of (temperature, reference value, model value); every temperature must appear in both."""
    if not reference or not model:
        raise MeasureError("nothing to compare")
    tables = {}
    for name, points in (("reference", reference), ("model", model)):
        table = {}
        for temp, value in points:
            key = round(temp, 6)
            if key in table:
                raise MeasureError(f"{name} has {temp:g} C twice")
            if not math.isfinite(value):
                raise MeasureError(f"{name} at {temp:g} C is not finite")
            table[key] = value
        tables[name] = table
    if set(tables["reference"]) != set(tables["model"]):
        missing = sorted(set(tables["reference"]) ^ set(tables["model"]))
        raise MeasureError(f"temperatures differ between model and transistors: {missing[:4]}")
    return [(key, tables["reference"][key], tables["model"][key]) for key in sorted(tables["reference"])]


def largest_error(reference, model):
    """Largest |model - reference| over matching temperatures, and the temperature where it falls."""
    temp, wanted, got = max(matched(reference, model), key=lambda item: abs(item[2] - item[1]))
    return abs(got - wanted), temp


def largest_relative(reference, model):
    """Largest |model / reference - 1| over matching temperatures."""
    pairs = matched(reference, model)
    if any(wanted == 0 for _, wanted, _ in pairs):
        raise MeasureError("reference is zero")
    return max(abs(got / wanted - 1) for _, wanted, got in pairs)


def ladder_segments(text, cell="ashref_trim"):
    """Segment lengths of the ladder in um, by index, and their common width in um."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    segments = {}
    widths = set()
    for number, line in cells[cell]:
        name, _, model, parameters = instance(line)
        if model != "rppd":
            continue
        found = re.match(r"^xr(\d+)$", name, re.I)
        if not found or "l" not in parameters or "w" not in parameters:
            raise MeasureError(f"line {number}: ladder resistor {name} has no index, l or w")
        segments[int(found.group(1))] = spice_number(parameters["l"]) * 1e6
        widths.add(round(spice_number(parameters["w"]) * 1e6, 6))
    if not segments or sorted(segments) != list(range(len(segments))):
        raise MeasureError(f"ladder segments are not numbered 0 to N: {sorted(segments)[:5]}")
    if len(widths) != 1:
        raise MeasureError(f"ladder segments have {len(widths)} widths")
    return [segments[index] for index in range(len(segments))], widths.pop()


def unit_ratio(text, cell="ashref_core", unit="ashref_unit"):
    """K as drawn: units with drain at VGP over diode units at VGN, both gated by VGN."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    first = second = 0
    for _, line in cells[cell]:
        name, nodes, child, _ = instance(line)
        if child != unit:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{name} has {len(nodes)} nodes, a unit has 4")
        drain, gate = nodes[0].lower(), nodes[1].lower()
        if gate == "vgn" and drain == "vgn":
            first += 1
        elif gate == "vgn" and drain == "vgp":
            second += 1
    if not first or not second:
        raise MeasureError(f"{first} diode units and {second} mirror units found in {cell}")
    return second / first


def resistor_chain(text, cell, start, end, model="rppd"):
    """Number and drawn length (um) of the resistors in series from net start to net end."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    links = []
    for _, line in cells[cell.lower()]:
        name, nodes, child, parameters = instance(line)
        if child == model:
            if "l" not in parameters:
                raise MeasureError(f"{name} gives no length")
            links.append((nodes[0].lower(), nodes[1].lower(), spice_number(parameters["l"]) * 1e6))
    here, count, length, used = start.lower(), 0, 0.0, set()
    while here != end.lower():
        steps = [(index, link) for index, link in enumerate(links) if index not in used and here in link[:2]]
        if len(steps) != 1:
            raise MeasureError(f"{len(steps)} resistors leave net {here} on the way to {end}")
        index, (first, second, size) = steps[0]
        used.add(index)
        here = second if here == first else first
        count += 1
        length += size
    if count == 0:
        raise MeasureError(f"no resistor between {start} and {end}")
    return count, length
