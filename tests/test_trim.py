# Trim search and ladder tests
import importlib.util
import pathlib

import pytest

from measure.sweep import MeasureError, read_columns
from measure.trim import (by_code, check_inside, check_values, error_pct, read_points, read_start,
                          sample_at, search, steps)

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
def test_read_start():
    assert read_start("note\nstartpoint 0.646512\ntrimpoint\n") == pytest.approx(0.646512)


def test_read_start_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        read_start("no start here\n")
    with pytest.raises(MeasureError):
        read_start("startpoint 0.6x\n")
    with pytest.raises(MeasureError):
        read_start("startpoint\n")
    with pytest.raises(MeasureError):
        read_start("startpoint 0.6\nstartpoint 0.6\n")


def test_read_points_in_run_order():
    text = "trimpoint 16 0.6466\nnoise\ntrimpoint 0 0.5357\ntrimpoint 31 0.7516\n"
    codes, values = read_points(text)
    assert codes == [16.0, 0.0, 31.0]
    assert values == pytest.approx([0.6466, 0.5357, 0.7516])


def test_read_points_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        read_points("nothing\n")
    with pytest.raises(MeasureError):
        read_points("trimpoint 3 0.6x\n")
    with pytest.raises(MeasureError):
        read_points("trimpoint 3\n")
    with pytest.raises(MeasureError):
        read_points("trimpoint 3.5 0.6\n")


def test_by_code_from_a_downward_sweep():
    codes = [float(code) for code in range(31, -1, -1)]
    values = [0.5 + 0.01 * code for code in range(31, -1, -1)]
    table = by_code(codes, values)
    assert table[0] == pytest.approx(0.5)
    assert table[31] == pytest.approx(0.81)


def test_by_code_missing_repeated_or_odd_points_fail():
    codes = [float(code) for code in range(32)]
    values = [0.6] * 32
    with pytest.raises(MeasureError):
        by_code(codes[:-1], values[:-1])
    with pytest.raises(MeasureError):
        by_code(codes[:-1] + [30.0], values)
    with pytest.raises(MeasureError):
        by_code(codes[:-1] + [30.5], values)
    with pytest.raises(MeasureError):
        by_code(codes, values[:-1])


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


# generated ladder
def test_ladder_gives_equal_steps():
    generator = load_generator()
    totals, step = generator.design()
    total_mid = totals[generator.MIDSCALE]
    vrefs = [generator.vref_model(total, total_mid) for total in totals]
    assert vrefs[generator.MIDSCALE] == pytest.approx(generator.VREF_NOM)
    assert steps(vrefs) == pytest.approx([step] * 31, rel=1e-9)
    assert all(later < earlier for earlier, later in zip(totals, totals[1:]))


def test_drawn_segments_keep_steps_equal():
    generator = load_generator()
    totals, step = generator.design()
    fixed = totals[-1]
    drawn = [fixed]
    for resistance in reversed(generator.segments(totals)):
        length, copies = generator.layout(resistance)
        assert length >= generator.LENGTH_MIN
        drawn.insert(0, drawn[0] + generator.resistor(length) / copies)
    vrefs = [generator.vref_model(total, totals[generator.MIDSCALE]) for total in drawn]
    assert steps(vrefs) == pytest.approx([step] * 31, rel=0.02)


def test_span_reaches_both_crossings():
    generator = load_generator()
    _, step = generator.design()
    up, down = generator.required_span()
    assert 15 * step >= up - 1e-4
    assert 16 * step >= down
    assert up >= generator.SPAN_MIN * generator.VREF_NOM
    assert down >= generator.SPAN_MIN * generator.VREF_NOM


def test_midscale_matches_the_core():
    generator = load_generator()
    totals, _ = generator.design()
    assert totals[generator.MIDSCALE] == pytest.approx(generator.R0 + generator.R_TMID)
    assert totals[-1] == pytest.approx(generator.R0 + generator.switch_resistance())
