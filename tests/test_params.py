"""Reading the nominal .param file."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.params import param, read_params, spice_number
from measure.sweep import MeasureError


def test_suffixes_scale():
    print("SPICE scale suffixes")
    assert spice_number("5u") == pytest.approx(5e-6)
    assert spice_number("0.64") == pytest.approx(0.64)
    assert spice_number("12meg") == pytest.approx(12e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("1.5e-3") == pytest.approx(1.5e-3)
    assert spice_number("2.5um") == pytest.approx(2.5e-6)


def test_garbled_number_fails():
    print("a value that is no number")
    with pytest.raises(MeasureError):
        spice_number("{vdd}")
    with pytest.raises(MeasureError):
        spice_number("abc")


def test_file_values_and_missing_name(tmp_path):
    print("plain .param lines, .csparam ignored, a missing name fails")
    path = tmp_path / "nominal.param"
    path.write_text("* nominal\n.param vref_nom = 0.64\n.csparam vref_nom = {vref_nom}\n.param r0_len=40u\n")
    values = read_params(path)
    assert param(values, "vref_nom") == pytest.approx(0.64)
    assert param(values, "r0_len") == pytest.approx(40e-6)
    with pytest.raises(MeasureError):
        param(values, "rsu_len")
    with pytest.raises(MeasureError):
        read_params(tmp_path / "absent.param")
