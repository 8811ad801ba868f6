#!/usr/bin/env python3
# ASHREF supply paths of the buffer
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import simulate  # noqa: E402
from benches.design.output_limits import own_files  # noqa: E402
from measure.psrr import at_frequency, read_transfers, rejection_db  # noqa: E402
from measure.sweep import MeasureError  # noqa: E402

IP = "xbench.xdut.xip"
POINTS = (1e3, 1e4, 1e5, 1e6)

# which supplies carry AC: the rest of the IP, the buffer less its drive, the drive
CASES = [
    ("all", "every block on VDD", (True, True, True)),
    ("clean_buffer", "buffer on a clean supply", (True, False, False)),
    ("buffer", "only the buffer on VDD", (False, True, True)),
    ("drive", "only the buffer's drive on VDD", (False, False, True)),
    ("no_drive", "the buffer less its drive on VDD", (False, True, False)),
]


def split_buffer(text):
    """The buffer on its own supply node, its drive on another."""
    drive, count = re.subn(r"^(XMdrive\s+OUT\s+STAGE1)\s+VDD\s+VDD", r"\1 vdrive vdrive", text, flags=re.M | re.I)
    if count != 1:
        raise MeasureError("no drive device XMdrive OUT STAGE1 VDD VDD in the buffer")
    return drive


def deck(folder, name, buffer, supplies):
    """The psrr run's AC deck with the buffer and its drive fed from their own sources."""
    text = own_files(folder, (folder / "rejection.sp").read_text())
    top = (ROOT / "spice/ashref.spice").read_text()
    top, count = re.subn(r"^(Xbuffer)\s+VDD\s", r"\1 vbuffer ", top, flags=re.M | re.I)
    if count != 1:
        raise MeasureError("no Xbuffer instance on VDD in the top cell")
    (folder / "paths_top.spice").write_text(top)
    (folder / "paths_buffer.spice").write_text(split_buffer(buffer.read_text()))

    # replace the buffer and the top cell with the split copies
    text = re.sub(r'^\.include ".*ashref_buffer\.spice"\n', "", text, flags=re.M)
    if ".subckt ashref_buffer" in (folder / "cells.spice").read_text().lower():
        raise MeasureError("this run's netlist holds the buffer; use a run of a bench on the core's netlist")
    text, count = re.subn(r'^\.include ".*/spice/ashref\.spice"$',
                          f'.include "{folder}/paths_buffer.spice"\n.include "{folder}/paths_top.spice"\n'
                          ".global vbuffer vdrive", text, flags=re.M)
    if count != 1:
        raise MeasureError("the run's deck does not include the top cell")

    # feed each part from its own source, AC 1 where asked
    rest, buffer_ac, drive_ac = (" AC 1" if on else "" for on in supplies)
    sources = (f"Vsupply SUPPLY 0 DC {{vdd}}{rest}\n"
               f"Vbuffer vbuffer 0 DC {{vdd}}{buffer_ac}\n"
               f"Vdrive vdrive 0 DC {{vdd}}{drive_ac}")
    text, count = re.subn(r"^Vsupply SUPPLY 0 DC \{vdd\} AC 1$", sources, text, flags=re.M)
    if count != 1:
        raise MeasureError("the run's deck has no supply source at AC 1")
    text = text.replace("let idd_op = -i(vsupply)", "let idd_op = -i(vsupply) - i(vbuffer) - i(vdrive)")
    text = text.replace(f"wrdata rejection.txt v(vref) v({IP}.vgn)",
                        f"wrdata paths_{name}.txt v(vref) v({IP}.vgn) v({IP}.xbuffer.stage1)")
    return text


def main():
    if len(sys.argv) not in (2, 3):
        raise MeasureError("usage: psrr_paths.py PSRR_RUN_FOLDER [BUFFER_NETLIST], for example "
                           "build/signoff/ashref.sim.psrr/spec/psrr/typical_cload_20p")
    folder = pathlib.Path(sys.argv[1]).resolve()
    buffer = pathlib.Path(sys.argv[2] if len(sys.argv) == 3 else ROOT / "spice/ashref_buffer.spice").resolve()
    print(f"supply paths from the settled state in {folder}, buffer {buffer}")
    print(f"{'rejection in dB at':44s}" + "".join(f"{point / 1e3:>7g} kHz" for point in POINTS))

    for name, words, supplies in CASES:
        log = simulate(folder, f"paths_{name}", deck(folder, name, buffer, supplies))
        if "the core is not alive at the operating point" in log:
            raise MeasureError(f"{name}: the core is not alive at the operating point")
        freqs, (vref, vgn, stage1) = read_transfers(folder / f"paths_{name}.txt", 3)
        rows = [(f"VDD to VREF, {words}", vref)]
        if name == "all":
            rows += [("VDD to VGN", vgn), ("VDD to STAGE1", stage1),
                     ("VDD to the drive's V_SG", [1 - value for value in stage1])]
        for label, transfer in rows:
            rejection = rejection_db(transfer)
            print(f"{label:44s}" + "".join(f"{at_frequency(freqs, rejection, point):11.1f}" for point in POINTS))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"supply paths failed: {error}", file=sys.stderr)
        sys.exit(1)
