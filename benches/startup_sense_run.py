#!/usr/bin/env python3
# ASHREF start-up with a low sense threshold
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import (check_shift, delvto_shift, preamble, signoff_paths, simulate,  # noqa: E402
                                         spiceinit)
from benches.post import startup_post  # noqa: E402
from measure.netlist import flat_devices, gate_area, series_chain  # noqa: E402
from measure.sweep import MeasureError  # noqa: E402

DECK = ROOT / "benches/startup.sp"
MISMATCH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SIGMAS = -3.4               # threshold shift in sigma of the sense device, unless sense_sigmas is set
CORE = "xdut.xip.xcore"
PARTS = ("xmid", "xtrimmed")

# the sense device: NMOS from startgate to VSS, gated by the core's VGN
SENSE = ("startgate", "VSS", "VGN")


def delvto_coefficient(path=MISMATCH, model="sg13g2_lv_nmos"):
    """The kit's threshold mismatch coefficient in V um."""
    if not path.is_file():
        raise MeasureError(f"no mismatch library at {path}")
    found = re.search(rf"^\.param\s+{model}_delvto_mm\s*=\s*(\S+)", path.read_text(), re.M | re.I)
    if not found:
        raise MeasureError(f"{path} gives no {model}_delvto_mm")
    return float(found.group(1))


def chain_sigma(chain, coefficient):
    """Threshold sigma of a series chain, from the gate area of all its devices."""
    if not chain:
        raise MeasureError("no sense device")
    return coefficient / sum(gate_area(device) for device in chain) ** 0.5


def sense_deck(lines, devices, shift):
    """The start-up deck with every sense device's delvto moved by shift, and startgate saved."""
    body = DECK.read_text().splitlines()
    if not body or not body[0].strip():
        raise MeasureError(f"{DECK} has no title line")
    body = [line for line in body[1:] if not line.lower().startswith(".include")]
    try:
        run = next(index for index, line in enumerate(body) if line.startswith("tran "))
    except StopIteration:
        raise MeasureError(f"{DECK} runs no transient") from None

    # shift each sense device on top of its own value, and save startgate and VGP
    alters = delvto_shift(devices, shift)
    nodes = " ".join(f"v({part}.{CORE}.startgate) v({part}.{CORE}.vgp)" for part in PARTS)
    alters.append(f"save {nodes}")
    written = [f"wrdata startup_sense_nodes.txt {nodes}"]
    return "\n".join(lines + body[:run] + alters + body[run:run + 1] + written + body[run + 1:]) + "\n"


def main():
    header, netlist, folder = signoff_paths()
    sigmas = float(os.environ.get("SIGNOFF_SENSE_SIGMAS", SIGMAS))

    # find the sense chain in the core that signoff passed
    chain = series_chain(flat_devices(netlist.read_text(), "ashref_core"), *SENSE)
    sigma = chain_sigma(chain, delvto_coefficient())
    shift = sigmas * sigma
    print(f"sense device: {len(chain)} NMOS in series from {SENSE[0]} to {SENSE[1]}, "
          f"{sum(gate_area(device) for device in chain):.4g} um2 of gate, threshold sigma {sigma * 1e3:.3f} mV")
    print(f"threshold shift {sigmas:g} sigma, {shift * 1e3:.2f} mV on every sense device "
          f"at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}")

    # run the start-up deck with the shift in both parts
    devices = [f"n.{part}.{CORE}.{device[0]}.n{device[1]}" for part in PARTS for device in chain]
    spiceinit(folder)
    lines = preamble("ASHREF start-up with a low sense threshold", header, netlist)
    log = simulate(folder, "startup", sense_deck(lines, devices, shift))
    check_shift(log, shift)
    print(f"sense_shift_mv = {shift * 1e3:.4g}")

    # settling time and leftover start-up current, as the startup row reads them
    startup_post.main()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, OSError) as error:
        print(f"start-up sense run failed: {error}", file=sys.stderr)
        sys.exit(1)
