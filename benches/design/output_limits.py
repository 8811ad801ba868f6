#!/usr/bin/env python3
# ASHREF output current limits
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import simulate  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402

LARGEST = 300e-6            # A, end of each sweep
STEP = 0.5e-6               # A
BANDS = {"1%": None, "0.6 mV": 0.6e-3}


def own_files(folder, text):
    """Point the run's includes of its header and netlist at the folder given, wherever the run was made."""
    return re.sub(r'^\.include ".*/(header|cells)\.spice"$',
                  lambda found: f'.include "{folder}/{found.group(1)}.spice"', text, flags=re.M)


def deck(folder):
    """The kick run's circuit, idle, with a current source on VREF in each direction."""
    text = own_files(folder, (folder / "kick.sp").read_text())
    head, found, _ = text.partition(".control")
    if not found:
        raise MeasureError("the kick run's deck has no control block")
    control = re.search(r"^\.control\n(.*?)^else$", text, flags=re.M | re.S)
    if not control:
        raise MeasureError("the kick run's deck has no live check")
    check = control.group(1)
    return head + "\n".join([
        "* current drawn from VREF, and current pushed into it",
        "Isource VREF 0 DC 0",
        "Isink 0 VREF DC 0",
        ".control",
        check.rstrip("\n"),
        "else",
        f"  dc Isource 0 {LARGEST:g} {STEP:g}",
        "  wrdata limits_source.txt v(vref)",
        f"  dc Isink 0 {LARGEST:g} {STEP:g}",
        "  wrdata limits_sink.txt v(vref)",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def limit(currents, vref, band):
    """Current at which VREF first leaves band of its unloaded value, interpolated; None if it never does."""
    if currents[0] != 0:
        raise MeasureError("the sweep does not start at zero current")
    for index in range(1, len(currents)):
        if abs(vref[index] - vref[0]) > band:
            earlier, later = abs(vref[index - 1] - vref[0]), abs(vref[index] - vref[0])
            share = (band - earlier) / (later - earlier)
            return currents[index - 1] + share * (currents[index] - currents[index - 1])
    return None


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: output_limits.py KICK_RUN_FOLDER, for example "
                           "build/signoff/ashref.sim.kick/spec/kick/slow_cload_20p_trimcode_0.0")
    folder = pathlib.Path(sys.argv[1]).resolve()
    log = simulate(folder, "limits", deck(folder))
    if "the core is not alive at the operating point" in log:
        raise MeasureError("the core is not alive at the operating point")
    print(f"output limits of the part in {folder.name}")
    for direction in ("source", "sink"):
        currents, vref = read_columns(folder / f"limits_{direction}.txt", 2)
        print(f"{direction}: VREF {vref[0]:.5f} V unloaded")
        for name, band in BANDS.items():
            found = limit(currents, vref, band if band else 0.01 * vref[0])
            text = f"{found * 1e6:.1f} uA" if found is not None else f"beyond {LARGEST * 1e6:g} uA"
            print(f"  {direction}_{name}: {text}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"output limits failed: {error}", file=sys.stderr)
        sys.exit(1)
