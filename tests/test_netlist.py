# Finger widths of the schematics and the netlist reader
import pathlib

import pytest

from measure.netlist import (device_paths, flat_devices, gate_area, kit_mos, series_chain, spice_number,
                             wide_fingers)
from measure.sweep import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]


# every schematic as it will be drawn
def test_no_finger_wider_than_10um_in_the_schematics():
    wide = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        text = path.read_text()
        print(f"{path.name}: {len(kit_mos(text))} MOS instances")
        wide += [(path.name, cell, name, finger) for cell, name, finger in wide_fingers(text)]
    for name, cell, instance, finger in wide:
        print(f"{name}: {cell} {instance} has {finger * 1e6:g} um fingers")
    assert not wide, f"{len(wide)} MOS instances with fingers wider than 10 um"


# reader cases
def test_spice_numbers():
    assert spice_number("2.4u") == pytest.approx(2.4e-6)
    assert spice_number("10000n") == pytest.approx(10e-6)
    assert spice_number("0.02m") == pytest.approx(20e-6)
    assert spice_number("1.2e-5") == pytest.approx(12e-6)
    assert spice_number("1MEG") == pytest.approx(1e6)
    assert spice_number("3") == pytest.approx(3.0)
    for garbled in ("2.4x", "u2", "{wunit}", "", "2..4u", "1e"):
        with pytest.raises(MeasureError):
            spice_number(garbled)


def test_wide_finger_is_caught():
    print("one 16 um finger, one 2 um finger")
    text = ".subckt core a b\nXM2 a b a b sg13_lv_nmos w=16u l=0.2u\nXM1 a b a b sg13_lv_nmos w=2u l=0.2u\n.ends\n"
    assert wide_fingers(text) == [("core", "XM2", pytest.approx(16e-6))]


def test_fingers_divide_the_width():
    print("80 um in 8 fingers is 10 um, 26 um in 13 is 2 um, 20 um in 1 is too wide")
    text = "\n".join([
        ".subckt buffer a b",
        "XM5 a b a b sg13_lv_pmos w=80u l=0.5u ng=8",
        "XM6 a b a b sg13_lv_pmos w = 26u l=2u ng = 13",
        "XM7 a b a b sg13_lv_pmos w=20u l=1u",
        ".ends",
    ])
    assert [name for _, name, _ in wide_fingers(text)] == ["XM7"]
    assert wide_fingers(text.replace("w=20u", "w=20u ng=2")) == []
    assert [name for _, name, _ in wide_fingers(text.replace("ng=8", "ng=7"))] == ["XM5", "XM7"]


def test_continuation_comments_and_other_devices():
    print("w on a continuation line, a commented device, a wide resistor and an hv device")
    text = "\n".join([
        ".subckt top a b",
        "XM1 a b a b",
        "+ sg13_lv_nmos l=0.2u",
        "+ w=12u ng=1",
        "* XM2 a b a b sg13_lv_nmos w=20u l=0.2u",
        "XM3 a b a b sg13_lv_nmos w=4u l=0.2u ; w=40u",
        "XR0 a b b rppd w=20u l=98u",
        "XM4 a b a b sg13_hv_pmos w=0.012m l=0.45u",
        ".ends top",
    ])
    assert [name for _, name, _ in wide_fingers(text)] == ["XM1", "XM4"]
    assert len(kit_mos(text)) == 3


@pytest.mark.parametrize("size", ["w=2.4x", "w={wunit}", "w=", "l=0.2u", "w=16u ng=0", "w=16u ng=2.5"])
def test_garbled_size_fails(size):
    print(f"MOS with {size}")
    text = f".subckt core a b\nXM1 a b a b sg13_lv_nmos {size}\n.ends\n"
    with pytest.raises(MeasureError):
        wide_fingers(text)


# M1 devices for the threshold run
HIERARCHY = """
Xbench s 0 testbed
.subckt testbed s g
Xdut s g ashref
.ends
.subckt ashref s g
Xcore s g ashref_core
.ends
.subckt ashref_core s g
XM1_1 s s m1 g sg13_lv_nmos w=1u l=0.2u
XM1_2 m1 s g g ashref_unit
XM10 s s g g sg13_lv_nmos w=1u l=0.2u
XM2_1 s s g g ashref_unit
XMCB_1 s s g g sg13_lv_nmos w=1u l=0.2u
.ends
.subckt ashref_unit d g s b
XG1 d g n1 b sg13_lv_nmos w=1u l=0.2u
XG2 n1 g s b sg13_lv_nmos w=1u l=0.2u
.ends
"""


def test_m1_devices_at_any_depth():
    print("M1 as a direct device and as a unit of two gates, M2, XM10 and XMCB left out")
    assert device_paths(HIERARCHY, "Xbench", "xm1") == [
        "n.xbench.xdut.xcore.xm1_1.nsg13_lv_nmos",
        "n.xbench.xdut.xcore.xm1_2.xg1.nsg13_lv_nmos",
        "n.xbench.xdut.xcore.xm1_2.xg2.nsg13_lv_nmos",
    ]
    assert len(device_paths(HIERARCHY, "Xbench", "xm2")) == 2


def test_missing_top_or_cell_fails():
    with pytest.raises(MeasureError):
        device_paths(HIERARCHY, "Xother", "xm1")
    with pytest.raises(MeasureError):
        device_paths(HIERARCHY.replace(".subckt testbed", ".subckt testbed_old"), "Xbench", "xm1")


def test_m1_found_in_the_schematics():
    print("M1 of the present core, below the bench's testbed")
    sources = [ROOT / "spice" / name for name in ("ashref_core.spice", "ashref.spice")]
    text = "\n".join(path.read_text() for path in sources + [ROOT / "benches/common/fixtures.inc"])
    text += "\nXbench SUPPLY 0 ENIN 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p\n"
    devices = device_paths(text, "Xbench", "xm1")
    print(f"{len(devices)} devices, first {devices[0] if devices else None}")
    assert devices
    assert all(device.startswith("n.xbench.xdut.xip.xcore.xm1") for device in devices)


# sense chains for the start-up threshold case
CHAINS = """
.subckt ashref_core VDD VSS VGN startgate
XMSU sub startgate VGN VSS sg13_lv_nmos w=0.3u l=0.13u
XMSENSE startgate VGN VSS VSS ashref_unit
XMSOFF startgate enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMCB_1 VCP VGN VSS VSS ashref_unit
XMSPULL startgate enb VDD VDD sg13_lv_pmos w=0.15u l=30u
.ends
.subckt ashref_unit D G S B
XM1 D G n1 B sg13_lv_nmos w=1.1u l=0.19u
XM2 n1 G n2 B sg13_lv_nmos w=1.1u l=0.19u
XM3 n2 G S B sg13_lv_nmos w=1.1u l=0.19u
.ends
"""


def test_units_flatten_with_their_own_inner_nets():
    print("two units of three gates, a switch pair and a pull-up")
    devices = {path: nets for path, _, nets, _ in flat_devices(CHAINS, "ashref_core")}
    assert len(devices) == 9
    assert devices["xmsense.xm1"] == ("startgate", "vgn", "xmsense.n1", "vss")
    assert devices["xmsense.xm3"] == ("xmsense.n2", "vgn", "vss", "vss")
    assert devices["xmcb_1.xm2"] == ("xmcb_1.n1", "vgn", "xmcb_1.n2", "vss")
    assert devices["xmspull"] == ("startgate", "enb", "vdd", "vdd")


def test_sense_chain_through_a_unit_in_order():
    print("startgate to VSS through the three gates of XMSENSE, not XMSOFF or XMCB_1")
    chain = series_chain(flat_devices(CHAINS, "ashref_core"), "startgate", "VSS", "VGN")
    assert [device[0] for device in chain] == ["xmsense.xm1", "xmsense.xm2", "xmsense.xm3"]
    assert sum(gate_area(device) for device in chain) == pytest.approx(3 * 1.1 * 0.19)


def test_sense_chain_of_one_device_either_way_round():
    print("one device with drain on startgate, then with drain on VSS")
    single = CHAINS.replace("XMSENSE startgate VGN VSS VSS ashref_unit",
                            "XMSENSE startgate VGN VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    chain = series_chain(flat_devices(single, "ashref_core"), "startgate", "VSS", "VGN")
    assert [device[0] for device in chain] == ["xmsense"]
    assert gate_area(chain[0]) == pytest.approx(0.039)
    turned = single.replace("XMSENSE startgate VGN VSS VSS sg13_lv_nmos", "XMSENSE VSS VGN startgate VSS sg13_lv_nmos")
    assert [device[0] for device in series_chain(flat_devices(turned, "ashref_core"), "startgate", "VSS", "VGN")] == ["xmsense"]


@pytest.mark.parametrize("change", [
    ("XMSENSE startgate VGN VSS VSS ashref_unit", "* no sense"),
    ("XMSENSE startgate VGN VSS VSS ashref_unit", "XMSENSE startgate VGN VSS VSS ashref_unit\nXMSENSE2 startgate VGN VSS VSS ashref_unit"),
    ("XM3 n2 G S B", "XM3 n2 G n3 B"),
    ("XMSENSE startgate VGN VSS VSS ashref_unit", "XMSENSE startgate VGN VSS ashref_unit"),
])
def test_missing_forked_open_or_garbled_chain_fails(change):
    print(f"{change[0]!r} becomes {change[1]!r}")
    with pytest.raises(MeasureError):
        series_chain(flat_devices(CHAINS.replace(*change), "ashref_core"), "startgate", "VSS", "VGN")


def test_missing_cell_or_size_fails():
    with pytest.raises(MeasureError):
        flat_devices(CHAINS, "ashref_other")
    chain = series_chain(flat_devices(CHAINS.replace("l=0.19u", ""), "ashref_core"), "startgate", "VSS", "VGN")
    with pytest.raises(MeasureError):
        gate_area(chain[0])


def test_sense_chain_found_in_the_core_schematic():
    print("the sense chain of the present core")
    text = (ROOT / "spice" / "ashref_core.spice").read_text()
    chain = series_chain(flat_devices(text, "ashref_core"), "startgate", "VSS", "VGN")
    print(f"{len(chain)} devices, {sum(gate_area(device) for device in chain):.4g} um2 of gate")
    assert chain
