"""Settling time and the start-up kick."""

import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.params import param, read_params
from measure.settle import is_alive, kick_percent, overshoot_percent, settle_time, startup_figures, worst
from measure.sweep import MeasureError
from tests.traces import printed, run_post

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


# trimmed part, judged by its core current and a floor on VREF
def test_alive_trimmed_part_below_the_window():
    print("trimmed part ending at 0.526 V with 98 mV on R0, settled near 10.3 us")
    vref = first_order(1e-6, 5.7e-6, final=0.526)
    vr0 = [0.098] * len(TIMES)
    expected = 5.7e-6 + 1e-6 * math.log(100)
    figure, alive = startup_figures(TIMES, vref, vr0, 0.130, midscale=False)
    assert alive
    assert figure == pytest.approx(expected, abs=0.05e-6)
    figure, alive = startup_figures(TIMES, vref, vr0, 0.130, midscale=True)
    assert not alive and figure == pytest.approx(60e-6)


def test_dead_trimmed_part():
    print("trimmed part stuck near zero, and one with VREF up but R0 starved")
    dead = [2e-3] * len(TIMES)
    figure, alive = startup_figures(TIMES, dead, [1e-4] * len(TIMES), 0.130, midscale=False)
    assert not alive and figure == pytest.approx(60e-6)
    starved = first_order(1e-6, 5.7e-6, final=0.526)
    figure, alive = startup_figures(TIMES, starved, [0.030] * len(TIMES), 0.130, midscale=False)
    assert not alive and figure == pytest.approx(60e-6)


def test_trimmed_floor_and_quarter_current_edges():
    print("VREF floor 0.3 V and R0 drop above a quarter of 0.130 V, from both sides")
    assert is_alive(0.301, 0.098, 0.130, midscale=False)
    assert not is_alive(0.299, 0.098, 0.130, midscale=False)
    assert is_alive(0.526, 0.0326, 0.130, midscale=False)
    assert not is_alive(0.526, 0.0324, 0.130, midscale=False)
    assert is_alive(0.549 + 0.002, 0.098, 0.130, midscale=True)
    assert not is_alive(0.549, 0.098, 0.130, midscale=True)
    assert not is_alive(0.751, 0.098, 0.130, midscale=True)


# post-script on both parts


def write_part(path, vref, vr0, vsu):
    with open(path, "w") as handle:
        for time, value in zip(TIMES, vref):
            handle.write(f" {time:.8e} {value:.8e} {vr0:.8e} {vsu:.8e}\n")


def test_post_keeps_a_trimmed_part_at_0526(tmp_path):
    print("midscale part settles at 12 us, trimmed part at 0.526 V settles at 10.3 us")
    write_part(tmp_path / "startup_mid.txt", first_order(1.2e-6, 6.5e-6), 0.130, 1e-4)
    write_part(tmp_path / "startup_trimmed.txt", first_order(1e-6, 5.7e-6, final=0.526), 0.098, 1e-4)
    result = run_post("startup_post.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = printed(result.stdout)
    assert found["settle_us"] == pytest.approx(6.5 + 1.2 * math.log(100), abs=0.05)
    nominal = read_params(Path(__file__).resolve().parents[1] / "benches" / "common" / "nominal.param")
    lengths = param(nominal, "r0_len") / param(nominal, "rsu_len")
    assert found["kick_pct"] == pytest.approx(1e-4 / 0.098 * lengths * 100, rel=1e-3)
    assert found["vr0_end_mv"] == pytest.approx(98.0)


def test_overshoot_is_read_against_the_final_value():
    print("a rise to 0.8 V that settles at 0.64 V, and one that never passes its final value")
    spike = first_order(1e-6, 5e-6)
    spike[100] = 0.8
    assert overshoot_percent(spike) == pytest.approx(25, rel=1e-3)
    assert overshoot_percent(first_order(1e-6, 5e-6)) == 0
    with pytest.raises(MeasureError):
        overshoot_percent([0.1, 0.0])


def test_post_prints_the_larger_overshoot_of_the_two_parts(tmp_path):
    print("the midscale part peaks at 0.8 V before it settles at 0.64 V, the trimmed part at 0.55 V")
    spike = first_order(1.2e-6, 6.5e-6)
    spike[120] = 0.8
    write_part(tmp_path / "startup_mid.txt", spike, 0.130, 1e-4)
    trimmed = first_order(1e-6, 5.7e-6, final=0.526)
    trimmed[120] = 0.55
    write_part(tmp_path / "startup_trimmed.txt", trimmed, 0.098, 1e-4)
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0
    assert printed(result.stdout)["overshoot_pct"] == pytest.approx(25, rel=1e-3)


def test_post_prints_the_smaller_r0_drop_in_both_orders(tmp_path):
    print("live parts with R0 drops of 130 and 98 mV, then swapped")
    for first, second in ((0.130, 0.098), (0.098, 0.130)):
        write_part(tmp_path / "startup_mid.txt", first_order(1.2e-6, 6.5e-6), first, 1e-4)
        write_part(tmp_path / "startup_trimmed.txt", first_order(1e-6, 5.7e-6, final=0.526), second, 1e-4)
        result = run_post("startup_post.py", tmp_path)
        assert result.returncode == 0
        assert printed(result.stdout)["vr0_end_mv"] == pytest.approx(98.0)


def test_post_reports_a_dead_trimmed_part(tmp_path):
    print("trimmed part dead: run length and no kick")
    write_part(tmp_path / "startup_mid.txt", first_order(1.2e-6, 6.5e-6), 0.130, 1e-4)
    write_part(tmp_path / "startup_trimmed.txt", [2e-3] * len(TIMES), 1e-4, 0.0)
    result = run_post("startup_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    found = printed(result.stdout)
    assert found["settle_us"] == pytest.approx(60.0)
    assert "kick_pct" not in found
    assert "overshoot_pct" not in found
    assert found["vr0_end_mv"] == pytest.approx(0.1)


def test_post_without_files_fails(tmp_path):
    print("no waveform files")
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
