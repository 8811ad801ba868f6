"""Tests of the phase-margin, gain-margin and peaking measurements."""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.phase import (PhaseError, gain_margin, loop_peaking, phase_margin, read_loop_gain,
                           unity_crossings)
from tests.traces import printed, run_post

CASES = ROOT / "tests" / "cases"


def log_frequencies(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def split(values):
    return [value.real for value in values], [value.imag for value in values]


def two_pole_loop(gain, pole1, pole2, freqs):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]


def equal_poles(gain, pole, count, freqs):
    return [gain / (1 + 1j * f / pole) ** count for f in freqs]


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


def test_gain_margin_of_three_equal_poles():
    # three equal poles reach -180 deg at sqrt(3) times the pole, where a gain of 4 falls to 0.5
    pole = 1e5
    freqs = log_frequencies(1.0, 1e9, 50)
    margin, frequency, bound = gain_margin(freqs, *split(equal_poles(4.0, pole, 3, freqs)))
    print(f"three poles: {margin:.4f} dB at {frequency:.5g} Hz, expected 6.0206 dB at {pole * 3 ** 0.5:.5g}")
    assert not bound
    assert margin == pytest.approx(20 * math.log10(2), abs=0.01)
    assert frequency == pytest.approx(pole * math.sqrt(3), rel=1e-3)


def test_gain_margin_between_samples():
    # gain and phase are straight lines in log frequency, so the crossing at 10^3.5 Hz is exact
    freqs = [1e2, 1e3, 1e4, 1e5]
    values = from_polar([20.0, -2.0, -10.0, -30.0], [0.0, -150.0, -210.0, -240.0])
    margin, frequency, bound = gain_margin(freqs, *split(values))
    print(f"straight lines: {margin:.6f} dB at {frequency:.6g} Hz")
    assert not bound
    assert margin == pytest.approx(6.0, abs=1e-9)
    assert frequency == pytest.approx(10 ** 3.5, rel=1e-9)


def test_gain_margin_takes_the_first_phase_crossing():
    # the phase dips through -180 deg at 2 dB of gain, comes back, and falls through it again far below unity
    freqs = [1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
    values = from_polar([40.0, 6.0, -2.0, -20.0, -30.0, -40.0], [0.0, -170.0, -190.0, -150.0, -190.0, -210.0])
    margin, frequency, bound = gain_margin(freqs, *split(values))
    print(f"two phase crossings: {margin:.4f} dB at {frequency:.5g} Hz")
    assert not bound
    assert margin == pytest.approx(-2.0, abs=1e-9)
    assert frequency == pytest.approx(math.sqrt(1e3 * 1e4), rel=1e-9)


def two_pole_bound(gain, pole, freqs):
    # the gain falls from the crossing on, so its highest value above it is at the next sample
    unity = pole * math.sqrt(gain - 1)
    first = min(f for f in freqs if f > unity)
    return 20 * math.log10((1 + (first / pole) ** 2) / gain), first


def test_gain_margin_bound_of_two_poles():
    # two equal poles never reach -180 deg, so the margin falls back on the first sample above unity
    gain, pole = 12.0, 1e5 / math.sqrt(15)
    freqs = log_frequencies(1.0, 1e9, 50)
    expected, first = two_pole_bound(gain, pole, freqs)
    margin, frequency, bound = gain_margin(freqs, *split(equal_poles(gain, pole, 2, freqs)))
    print(f"two poles: bound {margin:.4f} dB at {frequency:.5g} Hz, expected {expected:.4f} dB")
    assert bound
    assert frequency == pytest.approx(first, rel=1e-12)
    assert margin == pytest.approx(expected, abs=1e-9)
    assert 0 < margin < 0.4


def test_gain_margin_bound_over_a_plateau():
    # past the crossing the gain flattens near -10 dB with a bump to -8 dB, and the phase stays above -180 deg
    freqs = [1e2, 1e3, 1e4, 1e5, 1e6]
    values = from_polar([20.0, -10.0, -8.0, -10.0, -30.0], [0.0, -90.0, -120.0, -150.0, -170.0])
    margin, frequency, bound = gain_margin(freqs, *split(values))
    print(f"plateau: bound {margin:.4f} dB at {frequency:.5g} Hz")
    assert bound
    assert margin == pytest.approx(8.0, abs=1e-9)
    assert frequency == pytest.approx(1e4)


def test_gain_margin_without_crossings_fails():
    freqs = log_frequencies(1.0, 1e3, 10)
    with pytest.raises(PhaseError, match="never"):
        gain_margin(freqs, *split(two_pole_loop(1000.0, 1e6, 1e7, freqs)))


def test_peaking_of_two_equal_poles():
    # 1/|1+T| of A/(1+s/p)^2 peaks at sqrt(A+4)/2 where f = p sqrt(A+3), so 2 at 100 kHz for A = 12
    gain, pole = 12.0, 1e5 / math.sqrt(15)
    freqs = log_frequencies(1.0, 1e9, 50)
    peak, frequency = loop_peaking(freqs, *split(equal_poles(gain, pole, 2, freqs)))
    print(f"two poles: peaking {peak:.6f} at {frequency:.6g} Hz")
    assert peak == pytest.approx(math.sqrt(gain + 4) / 2, rel=1e-9)
    assert frequency == pytest.approx(1e5, rel=1e-9)


def test_peaking_of_an_integrator_approaches_one():
    # 1/|1 + fc/jf| = f / sqrt(f^2 + fc^2) rises towards 1, so the last sample holds the peak
    unity = 1e4
    freqs = log_frequencies(10.0, 1e7, 20)
    peak, frequency = loop_peaking(freqs, *split([unity / (1j * f) for f in freqs]))
    assert frequency == pytest.approx(1e7)
    assert peak == pytest.approx(1e7 / math.hypot(1e7, unity), rel=1e-12)


@pytest.mark.parametrize("measure", [gain_margin, loop_peaking])
def test_positive_feedback_is_refused(measure):
    # a loop written with the wrong sign starts near 180 deg
    freqs = log_frequencies(1.0, 1e9, 50)
    values = [-value for value in equal_poles(4.0, 1e5, 3, freqs)]
    with pytest.raises(PhaseError, match="not negative"):
        measure(freqs, *split(values))


@pytest.mark.parametrize("measure", [gain_margin, loop_peaking])
def test_loop_below_unity_is_refused(measure):
    freqs = log_frequencies(1.0, 1e9, 50)
    with pytest.raises(PhaseError, match="not above unity"):
        measure(freqs, *split(equal_poles(0.5, 1e5, 3, freqs)))


def test_file_round_trip(tmp_path):
    freqs = log_frequencies(10.0, 1e8, 20)
    values = two_pole_loop(500.0, 2e3, 3e6, freqs)
    path = tmp_path / "loop_gain.txt"
    write_loop(path, freqs, values)
    read = read_loop_gain(path)
    assert phase_margin(*read) == pytest.approx(phase_margin(freqs, *split(values)), rel=1e-6)
    assert loop_peaking(*read) == pytest.approx(loop_peaking(freqs, *split(values)), rel=1e-6)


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


@pytest.mark.parametrize("measure", [phase_margin, gain_margin, loop_peaking])
@pytest.mark.parametrize("case", ["short", "unequal", "decreasing", "nan", "below", "positive"])
def test_bad_loop(case, measure):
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
        measure(freqs, reals, imags)


def test_post_prints_margin(tmp_path):
    freqs = log_frequencies(1.0, 1e9, 50)
    write_loop(tmp_path / "loop_gain.txt", freqs, two_pole_loop(1000.0, 1e3, 1e6, freqs))
    result = run_post("stability_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("pm_deg = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(51.8, abs=0.5)


def test_post_prints_gain_margin_and_peaking(tmp_path):
    freqs = log_frequencies(1.0, 1e9, 50)
    write_loop(tmp_path / "loop_gain.txt", freqs, equal_poles(4.0, 1e5, 3, freqs))
    result = run_post("stability_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = printed(result.stdout)
    assert float(figures["gain_margin_db"]) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert float(figures["gain_margin_hz"]) == pytest.approx(1e5 * math.sqrt(3), rel=1e-3)
    assert float(figures["loop_peaking"]) > 1
    assert "bound" not in result.stdout


def test_post_says_when_the_gain_margin_is_a_bound(tmp_path):
    gain, pole = 12.0, 1e5 / math.sqrt(15)
    freqs = log_frequencies(1.0, 1e9, 50)
    write_loop(tmp_path / "loop_gain.txt", freqs, equal_poles(gain, pole, 2, freqs))
    result = run_post("stability_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = printed(result.stdout)
    expected, first = two_pole_bound(gain, pole, freqs)
    assert "never reaches -180 deg" in result.stdout
    assert float(figures["gain_margin_db"]) == pytest.approx(expected, rel=1e-3)
    assert float(figures["gain_margin_hz"]) == pytest.approx(first, rel=1e-3)
    assert float(figures["loop_peaking"]) == pytest.approx(2, rel=1e-3)
    assert float(figures["loop_peaking_hz"]) == pytest.approx(1e5, rel=1e-3)


@pytest.mark.parametrize("content", [None, "garbled", "flat"])
def test_post_fails_without_figure(tmp_path, content):
    path = tmp_path / "loop_gain.txt"
    if content == "garbled":
        path.write_text((CASES / "loop_gain_garbled.txt").read_text())
    elif content == "flat":
        freqs = log_frequencies(1.0, 1e3, 10)
        write_loop(path, freqs, two_pole_loop(1000.0, 1e6, 1e7, freqs))
    result = run_post("stability_post.py", tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_post_prints_the_worst_crossing(tmp_path, first, second):
    freqs, values = two_crossings(first, second)
    write_loop(tmp_path / "loop_gain.txt", freqs, values)
    result = run_post("stability_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("pm_deg = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(90 + min(first, second) / 2, abs=0.01)


BUFFER_CASES = ["n2", "n6", "n20", "l2", "l6", "l20", "h2", "h6", "h20"]


def test_buffer_post_prints_every_copy(tmp_path):
    # each copy is three equal poles, its gain from 3 to 5 so that its margin is known
    freqs = log_frequencies(100.0, 1e9, 50)
    gains = {case: 3 + index / 4 for index, case in enumerate(BUFFER_CASES)}
    for case, gain in gains.items():
        write_loop(tmp_path / f"loop_gain_{case}.txt", freqs, equal_poles(gain, 1e6, 3, freqs))
    result = run_post("buffer_ac_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = printed(result.stdout)
    for case, gain in gains.items():
        assert float(figures[f"gain_margin_db_{case}"]) == pytest.approx(20 * math.log10(8 / gain), abs=0.01)
        assert float(figures[f"gain_margin_hz_{case}"]) == pytest.approx(1e6 * math.sqrt(3), rel=1e-3)
        assert float(figures[f"loop_peaking_{case}"]) > 1
        assert f"loop_peaking_hz_{case}" in figures
    assert float(figures["gain_margin_db"]) == pytest.approx(20 * math.log10(8 / 5), abs=0.01)
    peaks = [float(figures[f"loop_peaking_{case}"]) for case in BUFFER_CASES]
    assert float(figures["loop_peaking"]) == max(peaks)
    assert not any(name.startswith("pm_deg") for name in figures)


@pytest.mark.parametrize("fault", ["missing", "positive"])
def test_buffer_post_fails_without_figure(tmp_path, fault):
    freqs = log_frequencies(100.0, 1e9, 50)
    for case in BUFFER_CASES:
        write_loop(tmp_path / f"loop_gain_{case}.txt", freqs, equal_poles(4.0, 1e6, 3, freqs))
    if fault == "missing":
        (tmp_path / "loop_gain_h20.txt").unlink()
    else:
        values = [-value for value in equal_poles(4.0, 1e6, 3, freqs)]
        write_loop(tmp_path / "loop_gain_l6.txt", freqs, values)
    result = run_post("buffer_ac_post.py", tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout
