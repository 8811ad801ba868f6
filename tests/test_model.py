"""Model parameters from block runs, and the model's agreement."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.model import (body_tc, core_point, inversion_fit, ladder_fit, ladder_length, ladder_segments,
                           largest_error, largest_relative, least_squares, linear_tc, mobility_fit, offset_fit,
                           parse_failures, parse_points, relative_tc, resistor_chain, slope, supply_floor,
                           threshold_fit, unit_ratio)
from measure.sweep import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TEMPS = [85.0, 58.75, 32.5, 6.25, -20.0]
DELTA = 1 - 1 / math.sqrt(8)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_least_squares_line():
    print("y = 2 - 3x through four points")
    assert least_squares([[1, x] for x in (0, 1, 2, 3)], [2, -1, -4, -7]) == pytest.approx([2, -3])


def test_least_squares_refuses_singular_and_short():
    print("two equal columns, then fewer points than coefficients")
    with pytest.raises(MeasureError):
        least_squares([[1, 1], [2, 2], [3, 3]], [1, 2, 3])
    with pytest.raises(MeasureError):
        least_squares([[1, 0, 0], [0, 1, 0]], [1, 2])


def test_core_point_recovers_square_law():
    print("V_TN 0.40 V, beta 166 uA/V^2, R 31.6 kOhm, K 8")
    resistance, beta = 31.6e3, 166e-6
    current = 2 * DELTA ** 2 / (resistance ** 2 * beta)
    vgn = 0.40 + resistance * current / DELTA
    vtn, found = core_point(vgn, current, resistance, 8)
    assert vtn == pytest.approx(0.40, abs=1e-9)
    assert found == pytest.approx(beta, rel=1e-9)
    print("K taken as 4 moves the threshold well away")
    assert abs(core_point(vgn, current, resistance, 4)[0] - 0.40) > 0.05


def test_core_point_refuses_dead_core():
    print("zero current, negative resistance and K of 1")
    with pytest.raises(MeasureError):
        core_point(0.6, 0.0, 31e3, 8)
    with pytest.raises(MeasureError):
        core_point(0.6, 5e-6, -31e3, 8)
    with pytest.raises(MeasureError):
        core_point(0.6, 5e-6, 31e3, 1)


def test_threshold_fit_slope_sign_and_curve():
    print("0.40 V at 27 C, -0.6 mV/K, -0.3 uV/K^2")
    vtns = [0.40 - 0.6e-3 * (t - 27) - 0.3e-6 * (t - 27) ** 2 for t in TEMPS]
    assert threshold_fit(TEMPS, vtns) == pytest.approx((0.40, -0.6e-3, -0.3e-6), rel=1e-6)


def test_mobility_fit_exponents():
    print("beta falling as (T/T0)^-(0.75 + 0.7 ln(T/T0))")
    betas = []
    for t in TEMPS:
        scaled = (t + 273.15) / 300.15
        betas.append(166e-6 * scaled ** -(0.75 + 0.7 * math.log(scaled)))
    beta, exponent, curve = mobility_fit(TEMPS, betas)
    assert beta == pytest.approx(166e-6, rel=1e-6)
    assert exponent == pytest.approx(0.75, rel=1e-6)
    assert curve == pytest.approx(0.7, rel=1e-5)


def test_mobility_fit_refuses_negative_beta():
    print("one current factor below zero")
    with pytest.raises(MeasureError):
        mobility_fit(TEMPS, [1e-4, 1e-4, -1e-4, 1e-4, 1e-4])


def test_relative_and_linear_tc():
    print("rppd body, +170 ppm/K and 0.4 ppm/K^2; head, -700 ppm/K")
    body = [256.9 * (1 + 170e-6 * (t - 27) + 0.4e-6 * (t - 27) ** 2) for t in TEMPS]
    assert relative_tc(TEMPS, body) == pytest.approx((256.9, 170e-6, 0.4e-6), rel=1e-6)
    head = [70.0 * (1 - 700e-6 * (t - 27)) for t in TEMPS]
    assert linear_tc(TEMPS, head) == pytest.approx((70.0, -700e-6), rel=1e-6)
    with pytest.raises(MeasureError):
        linear_tc(TEMPS, [-1.0] * 5)


def test_offset_fit_keeps_sign():
    print("offset -0.1 mV at 27 C rising 4 uV/K")
    offsets = [(t, -0.1e-3 + 4e-6 * (t - 27)) for t in TEMPS]
    assert offset_fit(offsets) == pytest.approx((-0.1e-3, 4e-6), rel=1e-6)


def test_slope_both_orders():
    print("6 mV/V line, rising and falling supply order")
    supplies = [1.08 + 0.01 * step for step in range(25)]
    values = [0.64 + 6e-3 * (s - 1.2) for s in supplies]
    assert slope(supplies, values) == pytest.approx(6e-3, rel=1e-6)
    assert slope(supplies[::-1], values[::-1]) == pytest.approx(6e-3, rel=1e-6)


def test_ladder_fit_and_length():
    print("31 graded segments from 256.9 Ohm/um, 70 Ohm heads and a 290 Ohm switch")
    segments = [7.5 - 0.19 * index for index in range(31)]
    lengths, heads = zip(*(ladder_length(segments, code) for code in range(32)))
    resistances = [256.9 * length + 70 * head + 290 for length, head in zip(lengths, heads)]
    sheet, head, switch, worst = ladder_fit(lengths, heads, resistances)
    assert (sheet, head, switch) == pytest.approx((256.9, 70, 290), rel=1e-6)
    assert worst < 1e-6
    assert ladder_length(segments, 31) == (0, 0)
    assert ladder_length(segments, 30) == (pytest.approx(segments[30]), 1)
    with pytest.raises(MeasureError):
        ladder_length(segments, 32)


def test_body_tc_from_whole_resistances():
    print("R0 and ladder with body +150 ppm/K, heads -750 ppm/K and switch +0.17%/K")
    totals = [25000 * (1 + 150e-6 * (t - 27) + 0.5e-6 * (t - 27) ** 2) + 1330 * (1 - 750e-6 * (t - 27))
              + 290 * (1 + 1.7e-3 * (t - 27)) for t in TEMPS]
    scale, tc1, tc2 = body_tc(TEMPS, totals, 25000, 1330, -750e-6, 290, 1.7e-3)
    assert scale == pytest.approx(1.0, rel=1e-9)
    assert tc1 == pytest.approx(150e-6, rel=1e-6)
    assert tc2 == pytest.approx(0.5e-6, rel=1e-5)


def test_inversion_fit_recovers_terms():
    print("threshold shift 58 mV and 11 mV on x and x^2, scaled by T/T0; beta 0.45 and -0.1")
    points = []
    for t in TEMPS:
        for x in (-0.5, -0.23, 0.25, 0.43):
            scaled = (t + 273.15) / 300.15
            points.append((t, x, scaled * (0.058 * x + 0.011 * x * x), 0.45 * x - 0.1 * x * x))
    assert inversion_fit(points) == pytest.approx((0.058, 0.011, 0.45, -0.1), rel=1e-6)
    with pytest.raises(MeasureError):
        inversion_fit(points[:1])


def test_supply_floor_both_orders():
    print("VGN flat to 0.90 V, then falling 50 mV per 10 mV of supply")
    supplies = [round(1.32 - 0.01 * step, 2) for step in range(73)]
    values = [0.65 if s >= 0.90 else 0.65 - 5 * (0.90 - s) for s in supplies]
    assert supply_floor(supplies, values, 1.08) == pytest.approx(0.90)
    assert supply_floor(supplies[::-1], values[::-1], 1.08) == pytest.approx(0.90)


def test_supply_floor_refuses_short_sweeps():
    print("a sweep that never leaves its band, and one that stops above the reference")
    supplies = [1.32 - 0.01 * step for step in range(73)]
    with pytest.raises(MeasureError):
        supply_floor(supplies, [0.65] * 73, 1.08)
    with pytest.raises(MeasureError):
        supply_floor([1.32, 1.25, 1.2], [0.65, 0.65, 0.6], 1.08)


def test_parse_points_and_failures():
    print("three points and a failure count")
    text = case("model_points.txt")
    points = parse_points(text)
    assert [point[0] for point in points] == [-20.0, 27.5, 85.0]
    assert points[1] == (27.5, 1.2, 16, pytest.approx(0.6466), pytest.approx(5.05e-6))
    assert parse_failures(text) == 0
    assert parse_failures("failures = 3\n") == 3


def test_parse_refuses_garbled_and_missing():
    print("a point with a unit glued on, no points, no or two failure counts")
    with pytest.raises(MeasureError):
        parse_points(case("model_points_garbled.txt"))
    with pytest.raises(MeasureError):
        parse_points("failures = 0\n")
    with pytest.raises(MeasureError):
        parse_points("point 27 1.2 16.5 0.64 5e-6\n")
    with pytest.raises(MeasureError):
        parse_failures("point 27 1.2 16 0.64 5e-6\n")
    with pytest.raises(MeasureError):
        parse_failures("failures = 0\nfailures = 1\n")


def test_largest_error_both_orders_and_signs():
    print("model 0.3 mV high at -20 C and 1.2 mV low at 85 C, in both orders")
    reference = [(-20.0, 0.6500), (27.5, 0.6466), (85.0, 0.6504)]
    model = [(-20.0, 0.6503), (27.5, 0.6466), (85.0, 0.6492)]
    assert largest_error(reference, model) == (pytest.approx(1.2e-3), 85.0)
    assert largest_error(reference[::-1], model[::-1]) == (pytest.approx(1.2e-3), 85.0)
    swapped = [(-20.0, 0.6488), (27.5, 0.6466), (85.0, 0.6507)]
    assert largest_error(reference, swapped) == (pytest.approx(1.2e-3), -20.0)


def test_largest_error_refuses_mismatch():
    print("a temperature missing from the model, and one given twice")
    reference = [(-20.0, 0.65), (85.0, 0.65)]
    with pytest.raises(MeasureError):
        largest_error(reference, [(-20.0, 0.65)])
    with pytest.raises(MeasureError):
        largest_error(reference, [(-20.0, 0.65), (-20.0, 0.65), (85.0, 0.65)])
    with pytest.raises(MeasureError):
        largest_error(reference, [(-20.0, 0.65), (85.0, float("nan"))])


def test_largest_relative():
    print("currents 1% high and 2% low")
    reference = [(-20.0, 4e-6), (85.0, 6e-6)]
    assert largest_relative(reference, [(-20.0, 4.04e-6), (85.0, 5.88e-6)]) == pytest.approx(0.02)
    assert largest_relative(reference, [(-20.0, 3.92e-6), (85.0, 6.06e-6)]) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        largest_relative([(-20.0, 0.0)], [(-20.0, 1e-6)])


def test_ladder_segments_from_netlist():
    print("three segments in index order, 1 um wide")
    segments, width = ladder_segments(case("model_ladder.spice"))
    assert segments == pytest.approx([4.5, 3.0, 2.25])
    assert width == 1.0
    with pytest.raises(MeasureError):
        ladder_segments(case("model_ladder_widths.spice"))
    with pytest.raises(MeasureError):
        ladder_segments(case("model_ladder.spice"), cell="ashref_other")


def test_resistor_chain_follows_nets():
    print("R0 of three segments out of order beside a start-up resistor")
    assert resistor_chain(case("model_core_chain.spice"), "ashref_core", "rtop", "RB") == (3, pytest.approx(54.0))
    with pytest.raises(MeasureError):
        resistor_chain(case("model_core_branch.spice"), "ashref_core", "rtop", "RB")
    with pytest.raises(MeasureError):
        resistor_chain(case("model_core_chain.spice"), "ashref_core", "rtop", "nowhere")


def test_unit_ratio_counts_drawn_units():
    print("4 mirror units over 2 diode units, the bias copy and the dummy left out")
    assert unit_ratio(case("model_core_units.spice")) == pytest.approx(2.0)
    print("a core without diode units")
    with pytest.raises(MeasureError):
        unit_ratio(case("model_core_chain.spice"))
