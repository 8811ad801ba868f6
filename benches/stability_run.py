#!/usr/bin/env python3
# ASHREF buffer loop gain
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import (EN_RISING, check_gap, live_deck, preamble, settle,  # noqa: E402
                                         signoff_paths, simulate, spiceinit, trim_code, trim_sources)
from benches.post import stability_post  # noqa: E402
from measure.params import param, read_params  # noqa: E402
from measure.phase import PhaseError  # noqa: E402
from measure.sweep import MeasureError  # noqa: E402


def circuit(header, netlist, cload, code):
    trim = " ".join(trim_sources(code))
    return preamble("ASHREF buffer loop gain", header, netlist) + [
        "",
        f"* supply, enable high in DC and rising at 1 us in the transient, trim code {code}",
        "Vsupply SUPPLY 0 {vdd}",
        EN_RISING,
        f"Xbench SUPPLY 0 ENIN {trim} VREF INN ashref_loopbed cload={cload}",
        "",
        "* loop broken at the buffer's inverting input, a MOS gate",
        "Vloop INN VREF DC 0 AC 1",
    ]


def loop_deck(lines, vr0_typ):
    """Operating point from the settled nodes, then the loop gain if the core is alive."""
    return live_deck(lines, "xbench.xdut", vr0_typ, [
        "ac dec 50 10 1g",
        "let loop = -v(vref) / v(inn)",
        "wrdata loop_gain.txt loop",
    ], single_scale=False)


def main():
    header, netlist, folder = signoff_paths()
    cload = os.environ.get("SIGNOFF_CLOAD", "6.3p")
    code = trim_code()
    nominal = read_params(ROOT / "benches/common/nominal.param")
    lines = circuit(header, netlist, cload, code)
    print(f"loop gain at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')} with {cload} on VREF, code {code}")

    # start the part from EN and keep its settled state
    spiceinit(folder)
    settled = settle(folder, lines)

    # solve the operating point and the loop gain
    log = simulate(folder, "loop", loop_deck(lines, param(nominal, "vr0_typ")))
    check_gap(log, settled)

    # read the margin
    os.environ["SIGNOFF_DIR"] = str(folder)
    stability_post.main()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, PhaseError) as error:
        print(f"loop gain failed: {error}", file=sys.stderr)
        sys.exit(1)
