"""Box drift, line regulation and the live check."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.sweep import MeasureError, box_drift_ppm, check_alive, line_mv, read_columns

TEMPS = [-20 + 5 * step for step in range(22)]


def test_linear_drift_has_known_ppm():
    print("linear slope of 100 ppm/C about 0.64 V at 27 C")
    vref = [0.64 * (1 + 100e-6 * (t - 27)) for t in TEMPS]
    assert box_drift_ppm(TEMPS, vref) == pytest.approx(100.0, rel=1e-6)


def test_parabola_uses_box_not_slope():
    print("parabola with its top at 32.5 C")
    vref = [0.64 - 2e-6 * (t - 32.5) ** 2 for t in TEMPS]
    expected = (max(vref) - min(vref)) / (0.64 - 2e-6 * 5.5 ** 2) / 105 * 1e6
    assert box_drift_ppm(TEMPS, vref) == pytest.approx(expected, rel=1e-4)


def test_drift_sign_does_not_matter():
    print("falling and rising slopes give one figure")
    rising = [0.64 + 20e-6 * (t - 27) for t in TEMPS]
    falling = [0.64 - 20e-6 * (t - 27) for t in TEMPS]
    assert box_drift_ppm(TEMPS, rising) == pytest.approx(box_drift_ppm(TEMPS, falling))
    assert box_drift_ppm(TEMPS, rising) > 0


def test_downward_sweep_gives_same_figure():
    print("sweep from 85 C down to -20 C")
    vref = [0.64 - 2e-6 * (t - 32.5) ** 2 for t in TEMPS]
    assert box_drift_ppm(TEMPS[::-1], vref[::-1]) == pytest.approx(box_drift_ppm(TEMPS, vref))


def test_repeated_point_fails():
    print("a sweep with one temperature twice")
    with pytest.raises(MeasureError):
        box_drift_ppm([-20, 0, 0, 85], [0.64] * 4)


def test_drift_needs_full_range():
    print("a sweep that stops at 80 C fails")
    with pytest.raises(MeasureError):
        box_drift_ppm(TEMPS[:-1], [0.64] * 21)


def test_line_is_peak_to_peak_in_mv():
    print("3 mV rise over 1.08 to 1.32 V, both orders")
    supplies = [1.08 + 0.01 * step for step in range(25)]
    rising = [0.64 + 0.003 * (s - 1.08) / 0.24 for s in supplies]
    assert line_mv(supplies, rising) == pytest.approx(3.0, rel=1e-6)
    assert line_mv(supplies, rising[::-1]) == pytest.approx(3.0, rel=1e-6)


def test_dead_point_fails():
    print("one sweep point in the zero-current state")
    vref = [0.64] * 22
    vr0 = [0.1] * 22
    check_alive(TEMPS, vref, vr0, 0.1)
    vref[7] = 0.01
    with pytest.raises(MeasureError):
        check_alive(TEMPS, vref, vr0, 0.1)
    vref[7] = 0.64
    vr0[3] = 0.02
    with pytest.raises(MeasureError):
        check_alive(TEMPS, vref, vr0, 0.1)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing, garbled, short and non-finite files")
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 0.64\n2 abc\n")
    with pytest.raises(MeasureError):
        read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1 0.64\n2\n")
    with pytest.raises(MeasureError):
        read_columns(short, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        read_columns(empty, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("1 nan\n")
    with pytest.raises(MeasureError):
        read_columns(nan, 2)
    good = tmp_path / "good.txt"
    good.write_text(" 1.0 0.64\n 2.0 0.65\n")
    assert read_columns(good, 2) == [[1.0, 2.0], [0.64, 0.65]]
    assert not math.isnan(read_columns(good, 2)[1][0])
