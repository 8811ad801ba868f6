"""Helpers of the output-limit and supply-path design runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.design import output_limits, psrr_paths
from measure.sweep import MeasureError


def test_limit_interpolates_the_band_edge():
    print("VREF falls 0.1 mV per uA, band 0.6 mV")
    currents = [step * 1e-6 for step in range(20)]
    vref = [0.647 - 100 * current for current in currents]
    assert output_limits.limit(currents, vref, 0.6e-3) == pytest.approx(6e-6)


def test_limit_beyond_the_sweep_is_none():
    print("VREF that never leaves the band")
    currents = [step * 1e-6 for step in range(20)]
    assert output_limits.limit(currents, [0.647] * 20, 0.6e-3) is None


def test_sweep_must_start_at_zero():
    print("a sweep from 1 uA")
    with pytest.raises(MeasureError):
        output_limits.limit([1e-6, 2e-6], [0.647, 0.646], 0.6e-3)


def test_includes_follow_the_folder(tmp_path):
    print("header and netlist of a run moved to another folder")
    text = ('.include "/elsewhere/run/header.spice"\n.include "/elsewhere/run/cells.spice"\n'
            '.include "/x/nominal.param"\n')
    moved = output_limits.own_files(tmp_path, text)
    assert f'"{tmp_path}/header.spice"' in moved and f'"{tmp_path}/cells.spice"' in moved
    assert '"/x/nominal.param"' in moved


def test_drive_gets_its_own_supply():
    print("the buffer's drive moved to vdrive")
    text = (ROOT / "spice/ashref_buffer.spice").read_text()
    split = psrr_paths.split_buffer(text)
    assert "XMdrive OUT STAGE1 vdrive vdrive" in split
    with pytest.raises(MeasureError):
        psrr_paths.split_buffer(text.replace("XMdrive", "XMother"))
