# Trim search and ladder tests
import importlib.util
import math
import pathlib

import pytest

from measure.sweep import MeasureError, read_columns
from measure.trim import (GRID, check_inside, check_live, check_settled, check_values, drift_terms, error_pct,
                          movement, read_snapshot, sample_at, search, steps, sweep_drift, sweep_ranges)
from tests import traces

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_trim", ROOT / "scripts" / "gen_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ladder(start=0.52, step=0.0077):
    return [start + step * code for code in range(32)]


# search with known answers
def test_linear_ladder_picks_nearest():
    values = ladder()
    code, error = search(values, 0.64)
    assert code == 16
    assert error == pytest.approx(abs(0.52 + 16 * 0.0077 - 0.64) / 0.64 * 100)
    assert error == pytest.approx(0.5, abs=1e-9)


def test_error_is_absolute_percent():
    assert error_pct(0.6336, 0.64) == pytest.approx(1.0)
    assert error_pct(0.6464, 0.64) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        error_pct(0.64, 0.0)


def test_tie_takes_lower_code():
    values = [0.25, 0.75] + [1.0] * 30
    assert search(values, 0.5) == (0, 50.0)
    values = [1.0] * 10 + [0.75, 0.25] + [1.0] * 20
    assert search(values, 0.5)[0] == 10


def test_unequal_values_in_both_orders():
    values = [0.60, 0.641, 0.637, 0.70]
    assert search(values, 0.64)[0] == 1
    assert search(list(reversed(values)), 0.64)[0] == 2
    values = [0.60, 0.643, 0.6385, 0.70]
    assert search(values, 0.64)[0] == 2
    assert search(list(reversed(values)), 0.64)[0] == 1


def test_descending_ladder():
    values = list(reversed(ladder()))
    code, _ = search(values, 0.64)
    assert code == 15


def test_non_monotonic_glitch_is_found():
    values = ladder(0.40, 0.001)
    values[7] = 0.6395
    code, error = search(values, 0.64)
    assert code == 7
    assert error == pytest.approx(0.078125)


def test_missing_or_garbled_values_fail():
    values = ladder()
    with pytest.raises(MeasureError):
        search([], 0.64)
    with pytest.raises(MeasureError):
        search(values[:5] + [float("nan")] + values[6:], 0.64)
    with pytest.raises(MeasureError):
        check_values(values[:31], 0.4, 0.95)
    with pytest.raises(MeasureError):
        check_values(values[:3] + [None] + values[4:], 0.4, 0.95)
    with pytest.raises(MeasureError):
        check_values(values[:3] + ["0.6x"] + values[4:], 0.4, 0.95)


def test_dead_core_fails_live_range():
    values = ladder()
    values[20] = 0.002
    with pytest.raises(MeasureError):
        check_values(values, 0.4, 0.95)
    assert check_values(ladder(), 0.4, 0.95) == ladder()


def test_end_codes_fail():
    assert check_inside(1) == 1
    assert check_inside(30) == 30
    with pytest.raises(MeasureError):
        check_inside(0)
    with pytest.raises(MeasureError):
        check_inside(31)


def test_steps_sign():
    assert steps([0.5, 0.6, 0.65]) == pytest.approx([0.1, 0.05])
    assert steps([0.65, 0.6]) == pytest.approx([-0.05])


# bench output

def test_sample_at_interpolates():
    times = [0.0, 1e-6, 3e-6]
    values = [0.0, 1.0, 0.0]
    assert sample_at(times, values, [0.5e-6, 2e-6, 3e-6]) == pytest.approx([0.5, 0.5, 0.0])


def test_sample_at_in_any_order():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    values = [0.1, 0.2, 0.4, 0.8]
    assert sample_at(times, values, [2.5e-6, 0.5e-6, 1.5e-6]) == pytest.approx([0.6, 0.15, 0.3])


def test_sample_at_repeated_time_takes_later_value():
    assert sample_at([0.0, 1e-6, 1e-6, 2e-6], [0.0, 0.2, 0.6, 0.6], [1e-6]) == pytest.approx([0.6])


def test_sample_at_outside_run_or_backwards_fails():
    with pytest.raises(MeasureError):
        sample_at([0.0, 1e-6], [0.0, 1.0], [2e-6])
    with pytest.raises(MeasureError):
        sample_at([0.0, 1e-6], [0.0], [0.5e-6])
    with pytest.raises(MeasureError):
        sample_at([0.0, 2e-6, 1e-6], [0.0, 1.0, 1.0], [0.5e-6])


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "vref.txt"
    path.write_text("0 0.1\n1e-6 0.6x\n")
    with pytest.raises(MeasureError):
        read_columns(path, 2)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 2)


# settling of each dwell
def exponential(amplitude, tau, begin=0.0, end=1e-6, count=2001):
    times = [begin + (end - begin) * index / (count - 1) for index in range(count)]
    return times, [0.6 + amplitude * math.exp(-(time - begin) / tau) for time in times]


def test_movement_of_an_exponential():
    print("1 mV decaying with tau 0.2 us, read over 0.7 to 1 us")
    times, values = exponential(1e-3, 0.2e-6)
    expected = 1e-3 * (math.exp(-3.5) - math.exp(-5.0))
    assert movement(times, values, 0.0, 1e-6) == pytest.approx(expected, rel=1e-3)
    falling = [1.2 - value for value in values]
    assert movement(times, falling, 0.0, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_movement_sees_a_late_bump_between_the_ends():
    print("flat ends with a 0.5 mV bump inside the window")
    times = [0.0, 0.5e-6, 0.8e-6, 0.85e-6, 0.9e-6, 1e-6]
    values = [0.6, 0.6, 0.6, 0.6005, 0.6, 0.6]
    assert movement(times, values, 0.0, 1e-6) == pytest.approx(0.5e-3)
    with pytest.raises(MeasureError):
        movement(times, values, 0.0, 2e-6)
    with pytest.raises(MeasureError):
        movement(times, values, 1e-6, 1e-6)


def test_settled_dwells_pass():
    print("0.1 mV of movement against 7.7 mV steps")
    values = ladder()
    movements = [0.1e-3] * 32
    worst, limit = check_settled(movements, values)
    assert worst == pytest.approx(0.1e-3)
    assert limit == pytest.approx(0.77e-3)


@pytest.mark.parametrize("code", [0, 31])
def test_unsettled_dwell_at_the_edge(code):
    print(f"one 6 mV step sets a 0.6 mV limit, the slow dwell at code {code}")
    values = ladder()
    for index in range(11, 32):
        values[index] -= 1.7e-3
    assert min(steps(values)) == pytest.approx(6.0e-3)
    movements = [0.05e-3] * 32
    movements[code] = 0.6e-3 * (1 - 1e-6)
    assert check_settled(movements, values)[0] == pytest.approx(0.6e-3)
    movements[code] = 0.6e-3 * (1 + 1e-6)
    with pytest.raises(MeasureError, match=f"code {code} "):
        check_settled(movements, values)
    movements[code] = -0.6e-3 * (1 - 1e-6)
    with pytest.raises(MeasureError, match="negative"):
        check_settled(movements, values)


def test_settle_check_with_missing_input_fails():
    print("missing, garbled or short movement lists")
    values = ladder()
    with pytest.raises(MeasureError):
        check_settled([], [])
    with pytest.raises(MeasureError):
        check_settled([0.1e-3] * 31, values)
    for bad in (None, float("nan"), "0.1m"):
        movements = [0.1e-3] * 32
        movements[7] = bad
        with pytest.raises(MeasureError):
            check_settled(movements, values)
    broken = values[:]
    broken[3] = None
    with pytest.raises(MeasureError):
        check_settled([0.1e-3] * 32, broken)


# a dead code inside the window
def test_dead_code_with_vref_in_the_window_fails():
    print("code 6 in the zero-current state at 0.678 V, R0 drop 2 mV")
    values = ladder()
    drops = [0.06 + 0.002 * code for code in range(32)]
    assert check_live(values, drops, 0.102, 0.4, 0.95) == values
    values[6], drops[6] = 0.678, 0.002
    check_values(values, 0.4, 0.95)
    with pytest.raises(MeasureError, match="not alive at 6"):
        check_live(values, drops, 0.102, 0.4, 0.95)


def test_live_check_takes_a_quarter_of_typical():
    print("R0 drop just above and just below 25.5 mV")
    values = ladder()
    drops = [0.06] * 32
    drops[31] = 0.0255 * (1 + 1e-6)
    check_live(values, drops, 0.102, 0.4, 0.95)
    drops[31] = 0.0255 * (1 - 1e-6)
    with pytest.raises(MeasureError, match="not alive at 31"):
        check_live(values, drops, 0.102, 0.4, 0.95)


def test_live_check_with_missing_drops_fails():
    print("a drop list one short, and a VREF outside the window")
    with pytest.raises(MeasureError):
        check_live(ladder(), [0.06] * 31, 0.102, 0.4, 0.95)
    values = ladder()
    values[3] = 0.2
    with pytest.raises(MeasureError):
        check_live(values, [0.06] * 32, 0.102, 0.4, 0.95)


# nodes written during the search
SNAPSHOT = """* Intermediate Transient Solution
* Circuit: ASHREF trim search
* Recorded at simulation time: 2.681e-05
.ic v(vref) = 0.64765
.ic v(xbench.xdut.xip.vgn) = 0.64771
"""


def test_snapshot_inside_its_dwell_becomes_nodesets():
    print("nodes at 26.81 us, dwell 26 to 27 us")
    nodesets, instant = read_snapshot(SNAPSHOT, 26e-6, 27e-6)
    assert instant == pytest.approx(26.81e-6)
    assert nodesets.count(".nodeset v(") == 2
    assert ".ic" not in nodesets
    assert ".nodeset v(vref) = 0.64765" in nodesets


def test_snapshot_outside_its_dwell_fails():
    print("the same nodes against the dwells before and after")
    with pytest.raises(MeasureError, match="outside the dwell"):
        read_snapshot(SNAPSHOT, 25e-6, 26e-6)
    with pytest.raises(MeasureError, match="outside the dwell"):
        read_snapshot(SNAPSHOT, 27e-6, 28e-6)


def test_garbled_snapshot_fails():
    print("no time, a garbled time and no node")
    with pytest.raises(MeasureError):
        read_snapshot(SNAPSHOT.replace("Recorded at", "Written at"), 26e-6, 27e-6)
    with pytest.raises(MeasureError):
        read_snapshot(SNAPSHOT.replace("2.681e-05", "2.6x1e-05"), 26e-6, 27e-6)
    with pytest.raises(MeasureError):
        read_snapshot(SNAPSHOT.split(".ic")[0], 26e-6, 27e-6)
    with pytest.raises(MeasureError):
        read_snapshot("", 26e-6, 27e-6)


# drift of the trimmed part
SWEEP_POINTS = 43


def trimmed_sweeps(folder, dead=False):
    return [read_columns(path, 3, exact=True) for path in traces.trimmed_sweeps(folder, dead)]


def test_trimmed_drift_of_a_known_slope(tmp_path):
    print("100 ppm/C slope over both sweeps, either order")
    sweeps = trimmed_sweeps(tmp_path)
    assert sweep_drift(sweeps, 0.102, SWEEP_POINTS) == pytest.approx(100.0, rel=1e-5)
    assert sweep_drift(sweeps[::-1], 0.102, SWEEP_POINTS) == pytest.approx(100.0, rel=1e-5)


def test_trimmed_drift_of_a_dead_part_fails(tmp_path):
    print("R0 drop collapses below 0 C while VREF stays inside the window")
    with pytest.raises(MeasureError, match="not alive at 0"):
        sweep_drift(trimmed_sweeps(tmp_path, dead=True), 0.102, SWEEP_POINTS)


def test_trimmed_drift_with_missing_points_fails(tmp_path):
    print("a lost sweep, a short column and a sweep that stops at 27 C")
    hot, cold = trimmed_sweeps(tmp_path)
    with pytest.raises(MeasureError):
        sweep_drift([hot], 0.102, SWEEP_POINTS)
    with pytest.raises(MeasureError):
        sweep_drift([hot, [cold[0], cold[1][:-1], cold[2]]], 0.102, SWEEP_POINTS)
    with pytest.raises(MeasureError):
        sweep_drift([hot, cold[:2]], 0.102, SWEEP_POINTS)
    with pytest.raises(MeasureError):
        sweep_drift([hot], 0.102, 24)


def test_sweeps_run_outwards_from_the_operating_point():
    print("operating point at 27, 85 and -20 C on the drift bench's 43 points")
    ranges = sweep_ranges(27, GRID)
    assert ranges["hot"][0] == 27.5 and ranges["hot"][-1] == 85 and len(ranges["hot"]) == 24
    assert ranges["cold"][0] == 25 and ranges["cold"][-1] == -20 and len(ranges["cold"]) == 19
    assert sweep_ranges(85, GRID)["hot"] == [85]
    assert sweep_ranges(85, GRID)["cold"][0] == 82.5
    assert list(sweep_ranges(-20, GRID)) == ["hot"]
    assert len(sweep_ranges(-20, GRID)["hot"]) == 43


def test_operating_point_outside_the_sweep_fails():
    print("operating point at 100 C and an empty grid")
    with pytest.raises(MeasureError):
        sweep_ranges(100, GRID)
    with pytest.raises(MeasureError):
        sweep_ranges(27, [])


def quadratic(slope, curvature, v27=0.62):
    temps = [85 - 2.5 * step for step in range(43)]
    return temps, [v27 * (1 + slope * 1e-6 * (t - 27) + curvature * 1e-6 * (t - 27) ** 2) for t in temps]


@pytest.mark.parametrize("slope, curvature", [(150.0, 2.0), (-150.0, 2.0), (40.0, -3.0), (-40.0, -3.0)])
def test_drift_terms_of_a_known_parabola(slope, curvature):
    print(f"{slope:+g} ppm/C and {curvature:+g} ppm/C^2 about 27 C")
    temps, vref = quadratic(slope, curvature)
    linear, curved, curved_box, residual = drift_terms(temps, vref)
    assert linear == pytest.approx(slope, rel=1e-6)
    assert curved == pytest.approx(curvature, rel=1e-6)
    assert curved_box == pytest.approx(abs(curvature) * 58 ** 2 / 105, rel=1e-6)
    assert residual < 1e-9
    reversed_linear = drift_terms(temps[::-1], vref[::-1])[0]
    assert reversed_linear == pytest.approx(slope, rel=1e-6)


def test_drift_terms_read_a_bump_as_residual():
    print("a 1 mV bump at 85 C on a straight line")
    temps, vref = quadratic(100.0, 0.0)
    vref[0] += 1e-3
    assert drift_terms(temps, vref)[3] > 0.5e-3


def test_drift_terms_with_too_few_points_fail():
    print("three points, a repeated point and unequal columns")
    temps, vref = quadratic(100.0, 1.0)
    with pytest.raises(MeasureError):
        drift_terms(temps[:3], vref[:3])
    with pytest.raises(MeasureError):
        drift_terms(temps + [85.0], vref + [vref[0]])
    with pytest.raises(MeasureError):
        drift_terms(temps, vref[:-1])


# generated ladder
def write_curves(path, corners=None, r0=78, rtmid=43.7, sigma=0.5):
    """Curves of the form VGN = base + scale / (R0 + length), like the core's."""
    corners = corners or {"typical": (0.4716, 21.3), "fast": (0.42, 22.5), "ss_bcs_cold": (0.54, 22.0)}
    lines = ["# test curves", f"r0_um {r0}", f"rtmid_um {rtmid}", f"mismatch_sigma_pct {sigma}"]
    for corner, (base, scale) in corners.items():
        for length in (0.5, 5, 10, 20, 30, 43.7, 60, 80, 110, 150, 200):
            lines.append(f"curve {corner} {length} {base + scale / (r0 + length):.6f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def typical_values(generator, curves, totals):
    return [curves.vgn("typical", generator.length_of(total)) for total in totals]


def test_ladder_gives_equal_steps_each_side(tmp_path):
    generator = load_generator()
    curves = generator.Curves(write_curves(tmp_path / "curves.txt"))
    totals = generator.design(curves)
    values = typical_values(generator, curves, totals)
    lower, upper = steps(values[:17]), steps(values[16:])
    assert lower == pytest.approx([lower[0]] * 16, rel=1e-6)
    assert upper == pytest.approx([upper[0]] * 15, rel=1e-6)
    assert all(later < earlier for earlier, later in zip(totals, totals[1:]))


def test_midscale_and_top_match_the_core(tmp_path):
    generator = load_generator()
    curves = generator.Curves(write_curves(tmp_path / "curves.txt"))
    totals = generator.design(curves)
    assert totals[generator.MIDSCALE] == pytest.approx(generator.resistor(43.7e-6), rel=1e-6)
    assert totals[-1] == pytest.approx(generator.switch_resistance())


def test_bottom_takes_the_highest_corner_past_its_mismatch(tmp_path):
    generator = load_generator()
    curves = generator.Curves(write_curves(tmp_path / "curves.txt"))
    totals = generator.design(curves)
    nominal = curves.vgn("typical", curves.rtmid)
    bottom = generator.length_of(totals[0])
    assert curves.vgn("ss_bcs_cold", bottom) == pytest.approx(nominal * (1 - 3 * 0.005), abs=1e-6)


def test_drawn_segments_keep_steps_close(tmp_path):
    generator = load_generator()
    curves = generator.Curves(write_curves(tmp_path / "curves.txt"))
    totals = generator.design(curves)
    drawn = generator.drawn(totals)
    for resistance in generator.segments(totals):
        assert generator.layout(resistance)[0] >= generator.LENGTH_MIN
    assert typical_values(generator, curves, drawn) == pytest.approx(
        typical_values(generator, curves, totals), abs=2e-4)


def test_check_passes_a_reachable_ladder(tmp_path):
    generator = load_generator()
    curves = generator.Curves(write_curves(tmp_path / "curves.txt"))
    assert generator.check(curves, generator.design(curves)) == []


def test_check_fails_a_corner_out_of_reach(tmp_path):
    print("a corner far below typical can't reach nominal at code 31")
    generator = load_generator()
    corners = {"typical": (0.4716, 21.3), "ff_wcs_hot": (0.38, 21.3)}
    curves = generator.Curves(write_curves(tmp_path / "curves.txt", corners))
    failures = generator.check(curves, generator.design(curves))
    assert any("code 31 leaves ff_wcs_hot" in failure for failure in failures)


def test_check_fails_a_step_above_the_limit(tmp_path):
    print("a corner with twice the slope has steps above 1.2% of nominal")
    generator = load_generator()
    corners = {"typical": (0.4716, 21.3), "fast": (0.15, 60.0)}
    curves = generator.Curves(write_curves(tmp_path / "curves.txt", corners))
    failures = generator.check(curves, generator.design(curves))
    assert any("a step at fast" in failure for failure in failures)


@pytest.mark.parametrize("bad", ["curve typical 5", "r0_um x", "mismatch_sigma_pct"])
def test_garbled_curves_fail(tmp_path, bad):
    generator = load_generator()
    path = write_curves(tmp_path / "curves.txt")
    path.write_text(path.read_text() + bad + "\n")
    with pytest.raises(SystemExit):
        generator.Curves(path)


def test_missing_key_or_rising_curve_fails(tmp_path):
    generator = load_generator()
    path = write_curves(tmp_path / "curves.txt")
    text = path.read_text()
    (tmp_path / "nosigma.txt").write_text(text.replace("mismatch_sigma_pct 0.5\n", ""))
    with pytest.raises(SystemExit):
        generator.Curves(tmp_path / "nosigma.txt")
    (tmp_path / "rising.txt").write_text(text + "curve typical 300 0.9\n")
    with pytest.raises(SystemExit):
        generator.Curves(tmp_path / "rising.txt")
