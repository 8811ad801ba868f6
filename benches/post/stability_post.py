"""Phase margin, gain margin and peaking of a stability run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.phase import (PhaseError, gain_margin, loop_peaking, margin_lines, phase_margin,  # noqa: E402
                           read_loop_gain, unity_crossings)

LOOP_FILE = "loop_gain.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PhaseError("SIGNOFF_DIR is not set")
    path = Path(folder) / LOOP_FILE
    freqs, reals, imags = read_loop_gain(path)
    print(f"stability: {len(freqs)} frequencies, {freqs[0]:g} to {freqs[-1]:g} Hz")

    # judge the worst of every downward crossing
    crossings = unity_crossings(freqs, reals, imags)
    if not crossings:
        raise PhaseError("loop gain never crosses unity")
    for frequency, margin in crossings:
        print(f"loop gain crosses unity at {frequency:.4g} Hz, margin {margin:.1f} deg")
    margin, frequency = phase_margin(freqs, reals, imags)

    # read the gain margin and the peaking before printing any figure
    gain, gain_frequency, bound = gain_margin(freqs, reals, imags)
    peaking, peaking_frequency = loop_peaking(freqs, reals, imags)

    print(f"worst of {len(crossings)} crossings at {frequency:.4g} Hz")
    print(f"pm_deg = {margin:.4g}")
    if bound:
        print(f"sweep ends at {freqs[-1]:g} Hz")
    print("\n".join(margin_lines("", gain, gain_frequency, bound, peaking, peaking_frequency)))


if __name__ == "__main__":
    try:
        main()
    except PhaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
