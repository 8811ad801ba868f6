"""Threshold shift of the start-up sense device."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import startup_sense_run
from benches.common import command_deck
from measure.netlist import instance, subcircuits
from measure.sweep import MeasureError

SINGLE = [("xmsense", "sg13_lv_nmos", ("startgate", "vgn", "vss", "vss"), {"w": "0.3u", "l": "0.13u"})]
UNIT = [(f"xmsense.xm{k}", "sg13_lv_nmos", ("a", "vgn", "b", "vss"), {"w": "1.1u", "l": "0.19u"})
        for k in range(1, 18)]


def test_sigma_of_one_device_and_of_a_stack():
    print("3.9 mV um over 0.039 um2, and over 17 gates of 1.1 by 0.19 um")
    assert startup_sense_run.chain_sigma(SINGLE, 0.0039) == pytest.approx(19.748e-3, rel=1e-4)
    assert startup_sense_run.chain_sigma(UNIT, 0.0039) == pytest.approx(0.0039 / (17 * 1.1 * 0.19) ** 0.5)
    with pytest.raises(MeasureError):
        startup_sense_run.chain_sigma([], 0.0039)


def test_coefficient_from_the_kit():
    print("the kit's NMOS threshold coefficient")
    assert startup_sense_run.delvto_coefficient() == pytest.approx(0.0039)


def test_missing_or_garbled_library_fails(tmp_path):
    print("no file, then a file without the parameter")
    with pytest.raises(MeasureError):
        startup_sense_run.delvto_coefficient(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(".param sg13g2_lv_pmos_delvto_mm = 0.0022\n")
    with pytest.raises(MeasureError):
        startup_sense_run.delvto_coefficient(garbled)


def test_shift_goes_in_before_the_transient():
    print("two devices lowered by 67 mV, the start-up deck's own lines kept")
    devices = ["n.xmid.d1.nsg13_lv_nmos", "n.xtrimmed.d1.nsg13_lv_nmos"]
    deck = startup_sense_run.sense_deck(["title", ".include header"], devices, -0.0671).splitlines()
    run = next(index for index, line in enumerate(deck) if line.startswith("tran "))
    alters = [index for index, line in enumerate(deck) if line.startswith("alter ")]
    assert len(alters) == 2 and max(alters) < run
    assert deck[alters[1]] == "alter @n.xtrimmed.d1.nsg13_lv_nmos[delvto] = base1 + -0.0671"
    assert deck[0] == "title" and not any(line.startswith(".include benches") for line in deck)
    assert any(line.startswith("wrdata startup_mid.txt") for line in deck[run:])
    assert deck[-1] == ".end"


def test_deck_without_a_transient_fails(tmp_path, monkeypatch):
    print("a start-up deck whose tran line is missing")
    broken = tmp_path / "startup.sp"
    broken.write_text("title\n.control\n.endc\n.end\n")
    monkeypatch.setattr(startup_sense_run, "DECK", broken)
    with pytest.raises(MeasureError):
        startup_sense_run.sense_deck(["title"], ["n.x.nsg13_lv_nmos"], -0.01)


def test_shift_lines_and_their_check():
    print("two devices moved by -7.035 mV, the run's echo read back")
    lines = command_deck.delvto_shift(["n.a.nsg13_lv_nmos", "n.b.nsg13_lv_nmos"], -0.007035)
    assert lines[1] == "alter @n.a.nsg13_lv_nmos[delvto] = base0 + -0.007035"
    assert lines[-1].startswith(f"echo {command_deck.SHIFT_ECHO}")
    command_deck.check_shift(f"x\n{command_deck.SHIFT_ECHO} -0.007035 V\n", -0.007035)
    with pytest.raises(MeasureError):
        command_deck.delvto_shift([], -0.007)


@pytest.mark.parametrize("log", ["no echo", "{echo} -0.0035 V", "{echo} 0.007035 V", "{echo} V",
                                 "{echo} -0.007035 V\n{echo} -0.007035 V"])
def test_missing_wrong_or_doubled_shift_fails(log):
    print(f"run log {log!r} against -7.035 mV")
    with pytest.raises(MeasureError):
        command_deck.check_shift(log.format(echo=command_deck.SHIFT_ECHO), -0.007035)


def test_release_bench_holds_the_core_devices():
    print("M1's units, the sense unit and the pull-up of the release bench against the core's schematic")
    core = {name.lower(): (cell, parameters) for name, _, cell, parameters in
            (instance(line) for _, line in subcircuits((ROOT / "spice/ashref_core.spice").read_text())["ashref_core"])}
    bench = {name.lower(): (cell, parameters) for name, _, cell, parameters in
             (instance(line) for _, line in subcircuits((ROOT / "benches/design/startup_release.sp").read_text())[""])}
    for name in ("xm1_1", "xm1_2", "xmsense", "xmspull"):
        assert bench[name] == core[name], name
    assert sorted(name for name in core if name.startswith("xm1_")) == ["xm1_1", "xm1_2"]
