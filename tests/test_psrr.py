"""Supply rejection read from an AC run."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import psrr_run
from measure.psrr import at_frequency, read_transfers, rejection_db, worst, worst_between
from measure.sweep import MeasureError
from tests.traces import printed, psrr_trace


def known(folder):
    return read_transfers(psrr_trace(folder / "rejection.txt"), 2)


def test_zero_at_10k_from_40_db(tmp_path):
    print("VREF's transfer 0.01 (1 + jf/10 kHz)")
    freqs, (vref, _) = known(tmp_path)
    rejection = rejection_db(vref)
    assert at_frequency(freqs, rejection, 1e3) == pytest.approx(40 - 10 * math.log10(1.01), abs=0.01)
    assert at_frequency(freqs, rejection, 1e4) == pytest.approx(40 - 10 * math.log10(2), abs=0.01)
    assert at_frequency(freqs, rejection, 1e6) == pytest.approx(0, abs=0.01)


def test_core_transfer_with_pole_at_1meg(tmp_path):
    print("VGN's transfer -45 dB with a pole at 1 MHz")
    freqs, (_, vgn) = known(tmp_path)
    rejection = rejection_db(vgn)
    assert at_frequency(freqs, rejection, 1e3) == pytest.approx(45, abs=0.01)
    assert at_frequency(freqs, rejection, 1e6) == pytest.approx(45 + 10 * math.log10(2), abs=0.01)


def test_worst_in_band_is_its_upper_end(tmp_path):
    print("rejection falls with frequency, so the worst lies at the band's top")
    freqs, (vref, _) = known(tmp_path)
    rejection = rejection_db(vref)
    assert worst_between(freqs, rejection, 10, 1e4) == pytest.approx(40 - 10 * math.log10(2), abs=0.01)
    assert worst_between(freqs, rejection, 10, 1e7) == pytest.approx(40 - 10 * math.log10(1e6 + 1), abs=0.01)


def test_worst_over_the_sweep_is_its_last_point(tmp_path):
    print("rejection still falling at 100 MHz")
    freqs, (vref, _) = known(tmp_path)
    lowest, frequency = worst(freqs, rejection_db(vref))
    assert lowest == pytest.approx(40 - 10 * math.log10(1 + 1e8), abs=0.01)
    assert frequency == pytest.approx(1e8)


def test_worst_over_the_sweep_finds_a_dip():
    print("a resonance at 3.16 MHz that recovers by 100 MHz")
    freqs = [10 ** (1 + index / 20) for index in range(141)]
    values = [30 - 25 / (1 + (20 * math.log10(f / 10 ** 6.5)) ** 2) for f in freqs]
    lowest, frequency = worst(freqs, values)
    assert lowest == pytest.approx(5)
    assert frequency == pytest.approx(10 ** 6.5)


def test_bench_prints_the_worst_with_its_frequency(tmp_path, capsys):
    print("the bench's figures from a sweep of 10 Hz to 100 MHz")
    psrr_trace(tmp_path / "rejection.txt")
    psrr_run.rejection_figures(tmp_path)
    figures = printed(capsys.readouterr().out)
    assert figures["psrr_worst_db"] == pytest.approx(-40, abs=0.01)
    assert figures["psrr_worst_hz"] == pytest.approx(1e8, rel=1e-3)
    assert figures["psrr_low_db"] == pytest.approx(40 - 10 * math.log10(2), abs=0.01)
    assert figures["psrr_1meg_db"] == pytest.approx(0, abs=0.01)
    assert figures["vgn_1meg_db"] == pytest.approx(45 + 10 * math.log10(2), abs=0.01)


def test_bench_refuses_a_sweep_that_stops_at_10meg(tmp_path, capsys):
    print("a rejection.txt from the old sweep, which ended at 10 MHz")
    psrr_trace(tmp_path / "rejection.txt", "to_10meg")
    with pytest.raises(MeasureError, match="misses"):
        psrr_run.rejection_figures(tmp_path)
    assert "psrr_" not in capsys.readouterr().out


def test_between_points_interpolates_in_log_frequency():
    print("a value between two points of the sweep")
    freqs = [1e3, 1e4]
    assert at_frequency(freqs, [40.0, 20.0], 10 ** 3.5) == pytest.approx(30.0)


def test_dead_part_fails(tmp_path):
    print("a transfer of zero, as from a part whose output does not move")
    freqs, (vref, _) = read_transfers(psrr_trace(tmp_path / "rejection.txt", "dead"), 2)
    with pytest.raises(MeasureError):
        rejection_db(vref)


def test_file_without_single_scale_is_refused(tmp_path):
    print("six columns where five are expected")
    with pytest.raises(MeasureError):
        read_transfers(psrr_trace(tmp_path / "rejection.txt", "six_columns"), 2)


def test_garbled_file_is_refused(tmp_path):
    print("a line cut short")
    with pytest.raises(MeasureError):
        read_transfers(psrr_trace(tmp_path / "rejection.txt", "garbled"), 2)


def test_missing_file_is_refused(tmp_path):
    print("no rejection.txt")
    with pytest.raises(MeasureError):
        read_transfers(tmp_path / "rejection.txt", 2)


def test_frequency_outside_the_sweep_is_refused():
    print("10 MHz asked of a sweep that ends at 1 MHz")
    with pytest.raises(MeasureError):
        at_frequency([1e3, 1e6], [40.0, 20.0], 1e7)
    with pytest.raises(MeasureError):
        worst_between([1e3, 1e6], [40.0, 20.0], 1e4, 1e3)
    with pytest.raises(MeasureError):
        worst([], [])


def test_frequency_that_does_not_rise_is_refused(tmp_path):
    print("a frequency column that goes back")
    path = tmp_path / "rejection.txt"
    path.write_text(" 1e3 1e-2 0 1e-2 0\n 1e2 1e-2 0 1e-2 0\n")
    with pytest.raises(MeasureError):
        read_transfers(path, 2)
