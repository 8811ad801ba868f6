"""Recovery and ringing of VREF after a kick or a supply step, and the benches' refusals."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import psrr_run
from benches.common.command_deck import check_gap, live_check
from benches.post import kick_post
from measure.settle import excursions, recovery, steady
from measure.sweep import MeasureError, read_columns
from tests.traces import RING_VDD, RING_ZERO, kick_trace, printed, ring

TIMES = [step * 10e-9 for step in range(501)]


def decay(height, tau, start, reference=0.647):
    return [reference + (height * math.exp(-(t - start) / tau) if t >= start else 0.0) for t in TIMES]


def test_exponential_comes_back_at_known_time():
    print("50 mV decaying with tau 0.2 us from 1 us")
    excursion, back = recovery(TIMES, decay(0.05, 0.2e-6, 1e-6), 1e-6, 0.647, 0.6e-3)
    assert excursion == pytest.approx(0.05)
    assert back == pytest.approx(0.2e-6 * math.log(0.05 / 0.6e-3), abs=5e-9)


def test_undershoot_counts_its_last_exit():
    print("a kick down, then 2 mV above from 2 to 3 us")
    values = decay(-0.03, 0.1e-6, 1e-6)
    values = [v + (0.002 if 2e-6 <= t < 3e-6 else 0.0) for t, v in zip(TIMES, values)]
    excursion, back = recovery(TIMES, values, 1e-6, 0.647, 0.6e-3)
    assert excursion == pytest.approx(0.03)
    assert back == pytest.approx(2e-6, abs=11e-9)


def test_trace_inside_the_band_is_back_at_once():
    print("a kick smaller than the band")
    excursion, back = recovery(TIMES, decay(0.3e-3, 0.2e-6, 1e-6), 1e-6, 0.647, 0.6e-3)
    assert excursion == pytest.approx(0.3e-3)
    assert back == 0


def test_trace_that_never_returns_fails():
    print("a step of 5 mV that stays")
    values = [0.647 + (0.005 if t >= 1e-6 else 0.0) for t in TIMES]
    with pytest.raises(MeasureError, match="off at the end"):
        recovery(TIMES, values, 1e-6, 0.647, 0.6e-3)


@pytest.mark.parametrize("measure, band", [(recovery, 0.6e-3), (excursions, 10e-3)])
def test_bad_input_is_refused(measure, band):
    print(f"{measure.__name__}: unequal columns, time going back, a start outside the run, no band")
    values = decay(0.05, 0.2e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure(TIMES, values[:-1], 1e-6, 0.647, band)
    with pytest.raises(MeasureError):
        measure(list(reversed(TIMES)), values, 1e-6, 0.647, band)
    with pytest.raises(MeasureError):
        measure(TIMES, values, 6e-6, 0.647, band)
    with pytest.raises(MeasureError):
        measure(TIMES, values, 1e-6, 0.647, 0)


def test_steady_accepts_a_flat_trace_and_refuses_a_drifting_one():
    print("flat to 1 us, then a ramp of 1 mV per us")
    flat = [0.647] * len(TIMES)
    assert steady(TIMES, flat, 0, 1e-6, 0.2e-3) == 0
    ramp = [0.647 + 1e3 * t for t in TIMES]
    with pytest.raises(MeasureError, match="not settled"):
        steady(TIMES, ramp, 0, 1e-6, 0.2e-3)
    with pytest.raises(MeasureError):
        steady(TIMES, flat, 7e-6, 8e-6, 0.2e-3)


def test_ringing_gives_known_excursions_and_exits():
    print("turning points of -50, +30, -18, +11 and -6 mV from 1 us")
    values = [0.647 + ring(t, 1e-6, RING_ZERO) for t in TIMES]
    above, below, exits = excursions(TIMES, values, 1e-6, 0.647, 10e-3)
    assert above == pytest.approx(0.03, abs=1e-9)
    assert below == pytest.approx(0.05, abs=1e-9)
    assert exits == 4


def test_jump_across_the_band_counts_as_an_exit():
    print("-50 mV, then +30 mV at the next sample, then back to the reference")
    offsets = [0.0, -0.05, 0.03, 0.0, 0.0]
    above, below, exits = excursions(TIMES[:5], [0.647 + v for v in offsets], 0, 0.647, 10e-3)
    assert (above, below, exits) == (pytest.approx(0.03), pytest.approx(0.05), 2)


def test_kick_inside_the_band_has_no_exit():
    print("a kick of 9.9 mV that decays")
    values = decay(0.0099, 0.2e-6, 1e-6)
    assert excursions(TIMES, values, 1e-6, 0.647, 10e-3) == (pytest.approx(0.0099), 0.0, 0)


def test_kick_trace_gives_both_recoveries(tmp_path, capsys):
    print("kicks of -50 mV with tau 0.2 us and +40 mV with tau 0.3 us")
    longest = kick_post.kick_figures(kick_trace(tmp_path / "kick.txt"), 0.102)
    figures = printed(capsys.readouterr().out)
    assert figures["kick_zero_mv"] == pytest.approx(50, abs=2)
    assert figures["kick_vdd_mv"] == pytest.approx(40, abs=2)
    assert figures["recovery_zero_us"] == pytest.approx(0.2 * math.log(0.05 / 0.6e-3), abs=0.02)
    assert longest == pytest.approx(0.3e-6 * math.log(0.04 / 0.6e-3), abs=20e-9)
    assert figures["kick_zero_below_mv"] == pytest.approx(50, abs=0.01)
    assert figures["kick_zero_above_mv"] == 0
    assert figures["kick_vdd_above_mv"] == pytest.approx(40 * math.exp(-10e-9 / 0.3e-6), abs=0.01)
    assert figures["kick_vdd_below_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["kick_zero_exits"] == 1
    assert figures["kick_vdd_exits"] == 1


def test_ringing_kicks_give_their_excursions_and_exits(tmp_path, capsys):
    print("each kick rings through five turning points, 100 ns apart")
    kick_post.kick_figures(kick_trace(tmp_path / "kick.txt", "ringing"), 0.102)
    figures = printed(capsys.readouterr().out)
    assert figures["kick_zero_above_mv"] == pytest.approx(1e3 * max(RING_ZERO), abs=1e-3)
    assert figures["kick_zero_below_mv"] == pytest.approx(-1e3 * min(RING_ZERO), abs=1e-3)
    assert figures["kick_vdd_above_mv"] == pytest.approx(1e3 * max(RING_VDD), abs=1e-3)
    assert figures["kick_vdd_below_mv"] == pytest.approx(-1e3 * min(RING_VDD), abs=1e-3)
    assert figures["kick_zero_exits"] == 4
    assert figures["kick_vdd_exits"] == 3
    assert figures["kick_zero_mv"] == pytest.approx(50, abs=1e-3)

    # the last turning point decays linearly over 100 ns, inside 0.6 mV for its last tenth or so
    assert figures["recovery_zero_us"] == pytest.approx(0.01 + 0.4 + 0.1 * (1 - 0.6 / 6), abs=1e-3)
    assert figures["recovery_vdd_us"] == pytest.approx(0.01 + 0.4 + 0.1 * (1 - 0.6 / 5), abs=1e-3)


def test_kick_trace_that_never_returns_fails(tmp_path):
    print("the second kick leaves 5 mV behind")
    with pytest.raises(MeasureError, match="off at the end"):
        kick_post.kick_figures(kick_trace(tmp_path / "kick.txt", "never_returns"), 0.102)


def test_kick_on_a_dead_core_fails(tmp_path):
    print("VREF in its window but no drop across R0")
    with pytest.raises(MeasureError, match="core died"):
        kick_post.kick_figures(kick_trace(tmp_path / "kick.txt", "dead_core"), 0.102)


def test_kick_before_the_part_settled_fails(tmp_path):
    print("VREF still moving when the first kick comes")
    with pytest.raises(MeasureError, match="not settled"):
        kick_post.kick_figures(kick_trace(tmp_path / "kick.txt", "not_settled"), 0.102)


def test_kick_run_cut_short_fails(tmp_path):
    print("a trace that ends at 3 us")
    times, vref, vr0 = read_columns(kick_trace(tmp_path / "whole.txt"), 3)
    path = tmp_path / "kick.txt"
    path.write_text("".join(f"{t} {v} {r}\n" for t, v, r in zip(times, vref, vr0) if t <= 3e-6))
    with pytest.raises(MeasureError, match="ends at"):
        kick_post.kick_figures(path, 0.102)


def test_dead_core_at_the_operating_point_fails():
    print("a run whose live check found the zero-current state")
    log = ("operating point VREF 0.6781 V, R0 drop 0.0003 V\n"
           "operating point supply current 2.1e-07 A\n"
           "the core is not alive at the operating point\n")
    with pytest.raises(MeasureError, match="not alive"):
        check_gap(log, 0.678)
    with pytest.raises(MeasureError, match="no operating point"):
        check_gap("", 0.678)


def test_analyses_sit_behind_the_live_check():
    print("the AC run, the step and the kicks only in the live branch")
    lines = ["ASHREF test"]
    for deck in (psrr_run.ac_deck(lines, 0.102, 5.04e-6), psrr_run.step_deck(lines, 0.102, 5.04e-6)):
        text = deck.splitlines()
        check = next(index for index, line in enumerate(text) if line.startswith("if "))
        analysis = next(index for index, line in enumerate(text) if line.strip().startswith(("ac ", "tran ")))
        assert check < text.index("else") < analysis < text.index("end")
        assert "idd_op < 5.04e-06" in text[check]
    assert live_check("x", 0.102)[-2].startswith("if ")


def test_supply_step_stays_inside_the_range():
    print("down from 1.2 and 1.32 V, up from 1.08 V")
    assert psrr_run.step_target(1.2) == pytest.approx(1.1)
    assert psrr_run.step_target(1.32) == pytest.approx(1.22)
    assert psrr_run.step_target(1.08) == pytest.approx(1.18)


def write_step(folder, vr0):
    times = [step * 20e-9 for step in range(int(5.5e-6 / 20e-9) + 1)]
    lines = []
    for t in times:
        vref = 0.646 + 0.011 * math.exp(-(t - 0.52e-6) / 0.1e-6) if t > 0.51e-6 else 0.647
        lines.append(f"{t:.6e} {vref:.8e} {vr0:.6e}\n")
    (folder / "step.txt").write_text("".join(lines))


def test_supply_step_figures(tmp_path, capsys):
    print("11 mV above a final value 1 mV down, tau 0.1 us")
    write_step(tmp_path, 0.1)
    psrr_run.step_figures(tmp_path, 0.102)
    figures = printed(capsys.readouterr().out)
    assert figures["step_mv"] == pytest.approx(11, abs=0.1)
    assert figures["step_us"] == pytest.approx(0.02 + 0.1 * math.log(11 / 0.6), abs=0.02)


def test_supply_step_on_a_dead_core_fails(tmp_path):
    print("the same trace with no drop across R0")
    write_step(tmp_path, 0.001)
    with pytest.raises(MeasureError, match="core died"):
        psrr_run.step_figures(tmp_path, 0.102)
