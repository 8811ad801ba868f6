"""Phase margin of a stability run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.phase import PhaseError, read_loop_gain, unity_crossings

LOOP_FILE = "loop_gain.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PhaseError("SIGNOFF_DIR is not set")
    path = Path(folder) / LOOP_FILE
    freqs, reals, imags = read_loop_gain(path)
    print(f"stability: {len(freqs)} frequencies, {freqs[0]:g} to {freqs[-1]:g} Hz")

    # report the first crossing, and list any later one
    crossings = unity_crossings(freqs, reals, imags)
    if not crossings:
        raise PhaseError("loop gain never crosses unity")
    frequency, margin = crossings[0]
    for later, later_margin in crossings[1:]:
        print(f"note: loop gain crosses unity again at {later:.4g} Hz, margin {later_margin:.1f} deg")
    print(f"unity-gain frequency {frequency:.4g} Hz")
    print(f"pm_deg = {margin:.4g}")


if __name__ == "__main__":
    try:
        main()
    except PhaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
