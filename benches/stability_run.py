#!/usr/bin/env python3
# ASHREF buffer loop gain
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import stability_post  # noqa: E402
from benches.command_deck import preamble, signoff_paths, simulate, spiceinit  # noqa: E402
from measure.params import param, read_params  # noqa: E402
from measure.phase import PhaseError  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402

SETTLE = 20e-6              # s, EN rises at 1 us
GAP_MAX = 5e-3              # V, operating point against the transient's end
LIVE = (0.3, 0.95)          # V, a dead core or a railed buffer falls outside


def circuit(header, netlist, cload):
    return preamble("ASHREF buffer loop gain", header, netlist) + [
        "",
        "* supply, enable high in DC and rising at 1 us in the transient, midscale trim (10000)",
        "Vsupply SUPPLY 0 {vdd}",
        "Ven ENIN 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})",
        f"Xbench SUPPLY 0 ENIN 0 0 0 0 SUPPLY VREF INN ashref_loopbed cload={cload}",
        "",
        "* loop broken at the buffer's inverting input, a MOS gate",
        "Vloop INN VREF DC 0 AC 1",
    ]


def settle_deck(lines):
    """Bring the part up from EN and write every node at the end."""
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        "save v(vref)",
        f"tran 100n {SETTLE:g}",
        "wrdata settle.txt v(vref)",
        "wrnodev settled.ic",
        ".endc",
        ".end",
    ]) + "\n"


def loop_deck(lines, vr0_typ):
    """Operating point from the settled nodes, then the loop gain if the core is alive."""
    return "\n".join(lines + [
        ".include settled.nodeset",
        ".control",
        "set num_threads=1",
        "op",
        "let vref_op = v(vref)",
        "let vr0_op = v(xbench.xdut.xcore.rtop) - v(xbench.xdut.rb)",
        "echo operating point VREF $&vref_op V, R0 drop $&vr0_op V",
        f"if (vref_op < {LIVE[0]}) | (vr0_op < {0.25 * vr0_typ:.6g})",
        "  echo the core is not alive at the operating point, no loop gain written",
        "else",
        "  ac dec 50 10 1g",
        "  let loop = -v(vref) / v(inn)",
        "  wrdata loop_gain.txt loop",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    header, netlist, folder = signoff_paths()
    cload = os.environ.get("SIGNOFF_CLOAD", "6.3p")
    nominal = read_params(ROOT / "benches/nominal.param")
    lines = circuit(header, netlist, cload)
    print(f"loop gain at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')} with {cload} on VREF")

    # start the part from EN and keep its settled state
    spiceinit(folder)
    simulate(folder, "settle", settle_deck(lines))
    _, vref = read_columns(folder / "settle.txt", 2)
    if not LIVE[0] < vref[-1] < LIVE[1]:
        raise MeasureError(f"VREF is {vref[-1]:.4f} V after {SETTLE * 1e6:g} us, the part did not come up")
    print(f"settled at VREF {vref[-1]:.5f} V")

    # use the settled state as the operating point's starting guess
    settled = (folder / "settled.ic").read_text()
    nodesets = re.sub(r"^\.ic\b", ".nodeset", settled, flags=re.M)
    if ".nodeset" not in nodesets:
        raise MeasureError("no node voltages were written after the transient")
    (folder / "settled.nodeset").write_text(nodesets)

    # solve the operating point and the loop gain
    log = simulate(folder, "loop", loop_deck(lines, param(nominal, "vr0_typ")))
    found = re.search(r"operating point VREF (\S+) V", log)
    if not found:
        raise MeasureError("the loop run printed no operating point")
    gap = abs(float(found.group(1)) - vref[-1])
    print(f"operating point {gap * 1e3:.3f} mV from the settled VREF")
    if gap > GAP_MAX:
        raise MeasureError(f"operating point is {gap * 1e3:.1f} mV from the settled state")

    # read the margin
    os.environ["SIGNOFF_DIR"] = str(folder)
    stability_post.main()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, PhaseError) as error:
        print(f"loop gain failed: {error}", file=sys.stderr)
        sys.exit(1)
