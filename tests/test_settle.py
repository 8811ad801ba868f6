"""Settling time and the start-up kick."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.settle import kick_percent, settle_time, startup_figures, worst
from measure.sweep import MeasureError

TIMES = [step * 0.1e-6 for step in range(601)]


def first_order(tau, start, final=0.64):
    return [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in TIMES]


def test_first_order_settles_at_known_time():
    print("exponential from 12 us with tau 2 us")
    expected = 12e-6 + 2e-6 * math.log(100)
    vref = first_order(2e-6, 12e-6)
    assert settle_time(TIMES, vref) == pytest.approx(expected, abs=0.05e-6)


def test_overshoot_counts_its_last_exit():
    print("ringing that leaves the band at 30 us")
    vref = [0.64 + (0.02 if 25e-6 <= t < 30e-6 else 0.0) for t in TIMES]
    assert settle_time(TIMES, vref) == pytest.approx(30e-6, abs=0.11e-6)
    below = [0.64 - (0.02 if 25e-6 <= t < 30e-6 else 0.0) for t in TIMES]
    assert settle_time(TIMES, below) == pytest.approx(30e-6, abs=0.11e-6)


def test_slower_run_is_later():
    print("tau 1 us against tau 3 us")
    fast = settle_time(TIMES, first_order(1e-6, 10e-6))
    slow = settle_time(TIMES, first_order(3e-6, 10e-6))
    assert fast == pytest.approx(10e-6 + 1e-6 * math.log(100), abs=0.05e-6)
    assert slow == pytest.approx(10e-6 + 3e-6 * math.log(100), abs=0.05e-6)


def test_dead_core_prints_run_length():
    print("a run stuck at zero gives its own length")
    dead = [1e-5] * len(TIMES)
    figure, alive = startup_figures(TIMES, dead, [0.0] * len(TIMES), 0.1)
    assert not alive
    assert figure == pytest.approx(60e-6)


def test_live_vref_with_starved_core_fails():
    print("VREF in its window but the core current under a quarter")
    vref = first_order(1e-6, 10e-6)
    figure, alive = startup_figures(TIMES, vref, [0.02] * len(TIMES), 0.1)
    assert not alive and figure == pytest.approx(60e-6)
    figure, alive = startup_figures(TIMES, vref, [0.1] * len(TIMES), 0.1)
    assert alive and figure < 20e-6


def test_kick_is_absolute_and_scaled_by_length():
    print("equal-width resistors: current goes as drop over length")
    assert kick_percent(0.001, 10, 0.1, 10) == pytest.approx(1.0)
    assert kick_percent(-0.001, 10, 0.1, 10) == pytest.approx(1.0)
    assert kick_percent(0.001, 20, 0.1, 10) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        kick_percent(0.001, 10, 0.0, 10)


def test_unequal_lengths_fail():
    print("columns of unequal length")
    with pytest.raises(MeasureError):
        settle_time(TIMES, [0.64] * 10)
    with pytest.raises(MeasureError):
        startup_figures(TIMES, [0.64] * len(TIMES), [0.1] * 5, 0.1)


def test_worst_of_two_parts_in_both_orders():
    print("worse settling and kick, whichever part comes first")
    assert worst([(12e-6, 0.1), (15e-6, 0.05)]) == (15e-6, 0.1)
    assert worst([(15e-6, 0.05), (12e-6, 0.1)]) == (15e-6, 0.1)


def test_dead_part_removes_the_kick():
    print("one dead part leaves no kick figure")
    assert worst([(12e-6, 0.1), (60e-6, None)]) == (60e-6, None)
    with pytest.raises(MeasureError):
        worst([])
