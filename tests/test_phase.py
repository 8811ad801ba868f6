"""Tests of the phase-margin measurement."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.phase import PhaseError, phase_margin, read_loop_gain, unity_crossings

CASES = ROOT / "tests" / "cases"


def log_frequencies(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def split(values):
    return [value.real for value in values], [value.imag for value in values]


def two_pole_loop(gain, pole1, pole2, freqs):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]


def from_polar(gains_db, phases_deg):
    return [10 ** (db / 20) * cmath.exp(1j * math.radians(deg)) for db, deg in zip(gains_db, phases_deg)]


def write_loop(path, freqs, values):
    with open(path, "w") as handle:
        for f, value in zip(freqs, values):
            handle.write(f" {f:.8e}  {value.real:.8e}  {value.imag:.8e} \n")


def test_two_pole_margin():
    # solve |T| = 1 for a gain of 1000 and poles at 1 kHz and 1 MHz
    gain, pole1, pole2 = 1000.0, 1e3, 1e6
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(unity / pole1)) - math.degrees(math.atan(unity / pole2))
    print(f"analytic: {unity:.5g} Hz, {expected:.3f} deg")

    freqs = log_frequencies(1.0, 1e9, 50)
    margin, frequency = phase_margin(freqs, *split(two_pole_loop(gain, pole1, pole2, freqs)))
    print(f"measured: {frequency:.5g} Hz, {margin:.3f} deg")
    assert margin == pytest.approx(expected, abs=0.2)
    assert frequency == pytest.approx(unity, rel=0.01)


def test_crossing_between_samples():
    # an integrator is a straight line in log frequency, so two samples place its crossing exactly
    unity = 12345.0
    freqs = [1e3, 1e5]
    values = [unity / (1j * f) for f in freqs]
    margin, frequency = phase_margin(freqs, *split(values))
    print(f"integrator: {frequency:.6g} Hz, {margin:.4f} deg")
    assert frequency == pytest.approx(unity, rel=1e-9)
    assert margin == pytest.approx(90.0, abs=1e-9)


def two_crossings(first, second):
    # the gain falls through unity, rises and falls again, with unequal margins at each
    freqs = [1e2, 1e3, 1e4, 1e5, 1e6]
    gains_db = [20.0, -20.0, 20.0, -20.0, -40.0]
    phases = [0.0, first - 180, 0.0, second - 180, second - 180]
    return freqs, from_polar(gains_db, phases)


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_of_two_crossings(first, second):
    freqs, values = two_crossings(first, second)
    margin, frequency = phase_margin(freqs, *split(values))
    crossings = unity_crossings(freqs, *split(values))
    print(f"margins {first} then {second}: measured {margin:.3f} deg at {frequency:.4g} Hz")
    worse = min(first, second)
    assert margin == pytest.approx(90 + worse / 2, abs=1e-9)
    where = math.sqrt(1e2 * 1e3) if first < second else math.sqrt(1e4 * 1e5)
    assert frequency == pytest.approx(where, rel=1e-9)
    assert [round(m, 6) for _, m in crossings] == [round(90 + first / 2, 6), round(90 + second / 2, 6)]


def test_phase_unwrapped_past_minus_180():
    # three poles carry the phase below -180 before the crossing, a negative margin
    freqs = log_frequencies(1.0, 1e8, 50)
    values = [1e4 / (1 + 1j * f / 10) ** 3 for f in freqs]
    unity = 10 * math.sqrt((1e4) ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(unity / 10))
    margin, frequency = phase_margin(freqs, *split(values))
    print(f"three poles: {margin:.3f} deg, expected {expected:.3f}")
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.2)


def test_file_round_trip(tmp_path):
    freqs = log_frequencies(10.0, 1e8, 20)
    values = two_pole_loop(500.0, 2e3, 3e6, freqs)
    path = tmp_path / "loop_gain.txt"
    write_loop(path, freqs, values)
    read = read_loop_gain(path)
    assert phase_margin(*read) == pytest.approx(phase_margin(freqs, *split(values)), rel=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(PhaseError):
        read_loop_gain(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["loop_gain_garbled.txt", "loop_gain_two_columns.txt"])
def test_garbled_file(name):
    with pytest.raises(PhaseError):
        read_loop_gain(CASES / name)


def test_empty_file(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text("\n")
    with pytest.raises(PhaseError):
        read_loop_gain(path)


def test_never_crosses_unity():
    freqs = log_frequencies(1.0, 1e3, 10)
    values = two_pole_loop(1000.0, 1e6, 1e7, freqs)
    with pytest.raises(PhaseError, match="never crosses"):
        phase_margin(freqs, *split(values))


@pytest.mark.parametrize("case", ["short", "unequal", "decreasing", "nan", "below", "positive"])
def test_bad_loop(case):
    freqs = log_frequencies(1.0, 1e9, 10)
    values = two_pole_loop(1000.0, 1e3, 1e6, freqs)
    reals, imags = split(values)
    if case == "short":
        freqs, reals, imags = freqs[:1], reals[:1], imags[:1]
    elif case == "unequal":
        imags = imags[:-1]
    elif case == "decreasing":
        freqs = freqs[::-1]
    elif case == "nan":
        reals[5] = float("nan")
    elif case == "below":
        reals, imags = [r / 1e4 for r in reals], [i / 1e4 for i in imags]
    elif case == "positive":
        reals, imags = [-r for r in reals], [-i for i in imags]
    with pytest.raises(PhaseError):
        phase_margin(freqs, reals, imags)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stability_post.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_margin(tmp_path):
    freqs = log_frequencies(1.0, 1e9, 50)
    write_loop(tmp_path / "loop_gain.txt", freqs, two_pole_loop(1000.0, 1e3, 1e6, freqs))
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("pm_deg = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(51.8, abs=0.5)


@pytest.mark.parametrize("content", [None, "garbled", "flat"])
def test_post_fails_without_figure(tmp_path, content):
    path = tmp_path / "loop_gain.txt"
    if content == "garbled":
        path.write_text((CASES / "loop_gain_garbled.txt").read_text())
    elif content == "flat":
        freqs = log_frequencies(1.0, 1e3, 10)
        write_loop(path, freqs, two_pole_loop(1000.0, 1e6, 1e7, freqs))
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_post_prints_the_worst_crossing(tmp_path, first, second):
    freqs, values = two_crossings(first, second)
    write_loop(tmp_path / "loop_gain.txt", freqs, values)
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("pm_deg = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(90 + min(first, second) / 2, abs=0.01)
