#!/usr/bin/env python3
# ASHREF threshold shift on M1
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import (check_shift, delvto_shift, leaf_cells, preamble, signoff_paths,  # noqa: E402
                                         simulate, spiceinit)
from measure.netlist import device_paths  # noqa: E402
from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402

END = 40e-6                 # s, EN rises at 1 us
SHIFT = 0.010               # V, unless m1_dvt is set
GROUP = "xm1"               # M1's instances in ashref_core, single devices or unit stacks
TOP = "Xbench"
LIVE = 0.3                  # V
CORE = "xbench.xdut.xip"


def circuit(header, netlist):
    return preamble("ASHREF threshold shift on M1", header, netlist) + [
        "",
        "* supply, enable rising at 1 us, midscale trim (10000)",
        "Vsupply SUPPLY 0 {vdd}",
        "Ven ENIN 0 PWL(0 0 1u 0 1.001u {vdd})",
        f"{TOP} SUPPLY 0 ENIN 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p",
    ]


def deck(lines, devices, shift, name):
    """One transient from EN, with every M1 device's delvto raised by shift on top of its own."""
    control = [".control", "set num_threads=1", *delvto_shift(devices, shift)]
    control += [
        f"save v(vref) v({CORE}.xcore.rtop) v({CORE}.rb)",
        f"tran 100n {END:g}",
        f"wrdata {name}.txt v(vref) v({CORE}.xcore.rtop)-v({CORE}.rb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + [""] + control) + "\n"


def settled(folder, name, vr0_typ):
    """VREF at the end of a run, refusing a core that did not come up."""
    _, vref, _, vr0 = read_columns(folder / f"{name}.txt", 4)
    if vref[-1] < LIVE or vr0[-1] < 0.25 * vr0_typ:
        raise MeasureError(f"{name}: core not alive, VREF {vref[-1]:.4f} V, R0 drop {vr0[-1] * 1e3:.1f} mV")
    return vref[-1]


def main():
    header, netlist, folder = signoff_paths()
    shift = float(os.environ.get("SIGNOFF_M1_DVT", SHIFT))
    vr0_typ = param(read_params(ROOT / "benches/common/nominal.param"), "vr0_typ")
    lines = circuit(header, netlist)
    print(f"threshold shift of {shift * 1e3:g} mV on M1 at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}")

    # find every device of M1 below the bench's top instance
    sources = leaf_cells(netlist) + [ROOT / "benches/common/fixtures.inc", ROOT / "spice/ashref.spice"]
    sources = [netlist] + sources
    text = "\n".join(path.read_text() for path in sources) + "\n" + lines[-1] + "\n"
    devices = device_paths(text, TOP, GROUP)
    if not devices:
        raise MeasureError(f"no sg13_lv_nmos below {GROUP} in ashref_core")
    print(f"{len(devices)} devices in M1, first {devices[0]}")

    # run the part as it is, then with M1 shifted
    spiceinit(folder)
    simulate(folder, "base", deck(lines, devices, 0.0, "base"))
    log = simulate(folder, "shifted", deck(lines, devices, shift, "shifted"))
    check_shift(log, shift)

    # compare the two
    base = settled(folder, "base", vr0_typ)
    moved = settled(folder, "shifted", vr0_typ)
    print(f"VREF {base:.5f} V as drawn, {moved:.5f} V with M1 shifted")
    print(f"vref_base = {base:.6g}")
    print(f"vref_shifted = {moved:.6g}")
    print(f"dvref_mv = {(moved - base) * 1e3:.4g}")
    print(f"gain = {(moved - base) / shift:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, OSError) as error:
        print(f"threshold run failed: {error}", file=sys.stderr)
        sys.exit(1)
