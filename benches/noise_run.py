#!/usr/bin/env python3
# ASHREF output noise
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import (EN_HIGH, EN_RISING, check_gap, live_deck, settle,  # noqa: E402
                                         signoff_paths, simulate, spiceinit, testbed)
from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError  # noqa: E402

IP = "xbench.xdut.xip"
TITLE = "ASHREF output noise"


def noise_deck(lines, vr0_typ, idd_min):
    """Operating point from the settled nodes, then the output noise from 10 Hz to 100 kHz if the core is alive."""
    return live_deck(lines, IP, vr0_typ, [
        "noise v(vref) Vsupply dec 20 10 100k",
        "setplot noise2",
        "let vn_uvrms = onoise_total * 1e6",
        "echo output noise $&vn_uvrms uV rms",
    ], supply="vsupply", idd_min=idd_min)


def main():
    header, netlist, folder = signoff_paths()
    nominal = read_params(ROOT / "benches/common/nominal.param")
    vr0_typ, idd_min = param(nominal, "vr0_typ"), param(nominal, "icore_typ")
    print(f"output noise at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}")

    # start the part from EN and keep its settled state
    spiceinit(folder)
    settled = settle(folder, testbed(TITLE, header, netlist, "Vsupply SUPPLY 0 {vdd}", EN_RISING))

    # solve the operating point and integrate the noise
    lines = testbed(TITLE, header, netlist, "Vsupply SUPPLY 0 DC {vdd} AC 1", EN_HIGH)
    log = simulate(folder, "noise", noise_deck(lines, vr0_typ, idd_min))
    check_gap(log, settled)
    found = re.findall(r"^output noise (\S+) uV rms", log, re.M)
    if len(found) != 1:
        raise MeasureError("the noise run printed no total")
    print(f"vn_uvrms = {float(found[0]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"output noise failed: {error}", file=sys.stderr)
        sys.exit(1)
