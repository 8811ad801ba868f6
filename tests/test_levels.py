"""EN's input levels from a slow sweep, and a logic cell's own levels."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.levels import levels, split_sweep, unity_gain_points
from measure.sweep import MeasureError

VDD = 1.2
STEP = 0.001


def triangle(hold=50):
    """EN at VSS, up to VDD in 1 mV steps, held, and back down, with VSS before and after."""
    ramp = [index * STEP for index in range(int(round(VDD / STEP)) + 1)]
    return [0.0] * 20 + ramp + [VDD] * hold + ramp[::-1] + [0.0] * 20


def part(en, turn_on=0.85, turn_off=0.68, leak_from=0.4):
    """A part with hysteresis: on above turn_on going up, off below turn_off going down."""
    vref, idd, on = [], [], False
    for value in en:
        on = value >= turn_on if not on else value >= turn_off
        if on:
            # VREF comes within 0.1% of 0.64 V only above 0.9405 V
            vref.append(0.64 * (1 - 0.01 * max(0.0, 0.9505 - value) / 0.1))
            idd.append(70e-6)
        else:
            vref.append(0.0)
            idd.append(0.1e-6 if value < leak_from else 20e-6)
    return vref, idd


def test_levels_of_a_part_with_hysteresis():
    print("off below 0.4 V, on at 0.85 V going up, off at 0.68 V going down, within 0.1% from 0.941 V")
    en = triangle()
    vref, idd = part(en)
    found = levels(en, vref, idd)
    print(found)
    assert found["off_rise"] == pytest.approx(0.399, abs=1e-9)
    assert found["off_fall"] == pytest.approx(0.399, abs=1e-9)
    assert found["on_rise"] == pytest.approx(0.941, abs=1e-9)
    assert found["on_fall"] == pytest.approx(0.941, abs=1e-9)
    assert found["vref_on"] == pytest.approx(0.64)
    assert found["idd_on"] == pytest.approx(70e-6)
    assert found["start_rise"] == pytest.approx(0.85, abs=1e-9)
    assert found["stop_fall"] == pytest.approx(0.679, abs=1e-9)
    assert found["peak_rise"] == pytest.approx(0.64)
    assert found["idd_peak_rise"] == pytest.approx(70e-6)
    assert found["idd_peak_fall"] == pytest.approx(70e-6)


def test_split_finds_both_ramps():
    en = triangle(hold=7)
    rise, top, fall = split_sweep(en)
    assert en[rise[0]] == 0.0 and en[rise[1]] > 0
    assert en[rise[-1]] == pytest.approx(VDD) and en[rise[-2]] < VDD
    assert en[top] == pytest.approx(VDD) and en[top + 1] < VDD
    assert fall[0] == top and fall[-1] == len(en) - 1


def test_a_part_that_never_turns_on_gives_no_levels():
    en = triangle()
    vref, idd = part(en, turn_on=2.0)
    with pytest.raises(MeasureError, match="not positive with EN at VDD"):
        levels(en, vref, idd)


def test_a_part_that_does_not_turn_off_gives_no_levels():
    en = triangle()
    vref, idd = part(en, turn_off=-1.0)
    with pytest.raises(MeasureError, match="not off at the end"):
        levels(en, vref, idd)


def test_a_part_on_at_vss_gives_no_levels():
    en = triangle()
    vref, idd = part(en)
    idd = [5e-6] * 21 + idd[21:]
    with pytest.raises(MeasureError, match="not off with EN at VSS"):
        levels(en, vref, idd)


def test_a_sweep_that_does_not_come_back_down_is_refused():
    en = triangle()[:-400]
    vref, idd = part(en)
    with pytest.raises(MeasureError, match="end at VSS"):
        levels(en, vref, idd)


def test_unity_gain_points_of_a_piecewise_inverter():
    print("output VDD below 0.5 V, a slope of -4 from 0.5 to 0.8 V, VSS above")
    en = triangle()
    out = [VDD if value <= 0.5 else max(0.0, VDD - 4 * (value - 0.5)) for value in en]
    rise, _, _ = split_sweep(en)
    vil, vih = unity_gain_points(en, out, rise)
    print(vil, vih)
    # the five-sample window smears each corner over 10 mV
    assert vil == pytest.approx(0.5, abs=0.006)
    assert vih == pytest.approx(0.8, abs=0.006)


def test_a_cell_without_gain_is_refused():
    en = triangle()
    out = [VDD - 0.5 * value for value in en]
    rise, _, _ = split_sweep(en)
    with pytest.raises(MeasureError, match="never reaches one"):
        unity_gain_points(en, out, rise)


def test_a_start_that_falls_back_does_not_count():
    print("VREF reaches 50 mV at 0.6 V on the way up and falls back before the part starts at 0.85 V")
    en = triangle()
    vref, idd = part(en)
    blip = next(index for index, value in enumerate(en) if value >= 0.6)
    vref[blip] = 0.05
    assert levels(en, vref, idd)["start_rise"] == pytest.approx(0.85, abs=1e-9)
