# Logic bench log and netlist tests
import pathlib

import pytest

from measure.logic import read_bench, read_count, read_reset, without_supplies
from measure.sweep import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# counts
def test_count_read_exactly():
    assert read_count("checks = 552\nfailures = 17\n", "failures") == 17
    assert read_count("failures = 17\nchecks = 552\n", "checks") == 552


def test_count_missing_garbled_or_repeated_fails():
    with pytest.raises(MeasureError):
        read_count("checks = 552\n", "failures")
    for garbled in ("failures = \n", "failures = 3x\n", "failures = -2\n", "failures = 1.5\n"):
        with pytest.raises(MeasureError):
            read_count(garbled, "failures")
    with pytest.raises(MeasureError):
        read_count("failures = 0\nfailures = 0\n", "failures")


def test_count_name_is_whole():
    assert read_count("wrong_failures = 9\nfailures = 2\n", "failures") == 2


# Verilator bench
def test_bench_pass():
    checks, failures, lines = read_bench(case("logic_tb_pass.log"))
    assert (checks, failures, lines) == (552, 0, [])


def test_bench_failures_listed():
    checks, failures, lines = read_bench(case("logic_tb_three_failures.log"))
    assert (checks, failures) == (552, 3)
    assert lines[2].startswith("FAIL at 270357000 ps: 27 C, TRIM 31")


def test_bench_cut_short_fails():
    text = case("logic_tb_pass.log")
    with pytest.raises(MeasureError):
        read_bench(text.replace("failures = 0\n", ""))
    with pytest.raises(MeasureError):
        read_bench(text.split("EN rising")[0])
    with pytest.raises(MeasureError):
        read_bench("")


def test_bench_count_must_match_lines():
    text = case("logic_tb_three_failures.log")
    with pytest.raises(MeasureError):
        read_bench(text.replace("failures = 3", "failures = 0"))
    with pytest.raises(MeasureError):
        read_bench(text.replace("failures = 3", "failures = 6"))
    with pytest.raises(MeasureError):
        read_bench(case("logic_tb_pass.log").replace("checks = 552", "checks = 0"))


# reset test
def test_reset_pass():
    steps, unknown, wrong, lines, info = read_reset(case("reset_gates_pass.log"))
    assert (steps, unknown, wrong, lines) == (67, 0, 0, [])
    assert "32 of 32 outputs unknown" in info[0]


def test_reset_sums_unknown_outputs():
    steps, unknown, wrong, lines, _ = read_reset(case("reset_unknown_and_wrong.log"))
    assert (steps, unknown, wrong) == (67, 8, 1)
    assert len(lines) == 3


def test_reset_count_must_match_lines():
    text = case("reset_unknown_and_wrong.log")
    with pytest.raises(MeasureError):
        read_reset(text.replace("unknown_outputs = 8", "unknown_outputs = 0"))
    with pytest.raises(MeasureError):
        read_reset(text.replace("unknown_outputs = 8", "unknown_outputs = 16"))
    with pytest.raises(MeasureError):
        read_reset(text.replace("wrong_steps = 1", "wrong_steps = 0"))
    with pytest.raises(MeasureError):
        read_reset(text.replace(": 3 outputs unknown", ": some outputs unknown"))


def test_reset_garbled_or_missing_fails():
    text = case("reset_gates_pass.log")
    with pytest.raises(MeasureError):
        read_reset(text.replace("unknown_outputs = 0\n", ""))
    with pytest.raises(MeasureError):
        read_reset(text.replace("unknown_outputs = 0", "unknown_outputs = x"))
    with pytest.raises(MeasureError):
        read_reset(text.replace("steps = 67", "steps = 0"))
    with pytest.raises(MeasureError):
        read_reset(text.split("\n", 1)[1])
    with pytest.raises(MeasureError):
        read_reset("")


# gate netlist
def test_supply_pins_removed():
    text, count = without_supplies(case("trimdec_two_cells.v"))
    assert count == 4
    assert ".VDD(" not in text and ".VSS(" not in text
    assert ".A(EN),\n    .Y(_0_)" in text
    assert "(.A(_0_), .B(TRIM0), .Y(SEL0))" in text
    assert "module ashref_trimdec(EN, TRIM0, SEL0, VDD, VSS);" in text


def test_netlist_without_supply_pins_fails():
    with pytest.raises(MeasureError):
        without_supplies("module ashref_trimdec(EN);\n  input EN;\nendmodule\n")
    with pytest.raises(MeasureError):
        without_supplies("")
