# Finger widths of the schematics and the netlist reader
import pathlib

import pytest

from measure.netlist import device_paths, kit_mos, spice_number, wide_fingers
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
