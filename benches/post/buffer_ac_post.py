"""Gain margin and peaking of the buffer copies."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.phase import PhaseError, gain_margin, loop_peaking, margin_lines, phase_margin, read_loop_gain

BIASES = {"n": "nominal", "l": "low", "h": "high"}
LOADS = {"2": "2p", "6": "6.3p", "20": "20p"}


def copy_figures(path):
    """Phase margin, gain margin and peaking of one copy, each with its frequency."""
    loop = read_loop_gain(path)
    margin, frequency = phase_margin(*loop)
    gain, gain_frequency, bound = gain_margin(*loop)
    peaking, peaking_frequency = loop_peaking(*loop)
    return margin, frequency, gain, gain_frequency, bound, peaking, peaking_frequency


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PhaseError("SIGNOFF_DIR is not set")

    # read every copy before printing any figure
    results = {}
    for bias in BIASES:
        for load in LOADS:
            case = f"{bias}{load}"
            results[case] = copy_figures(Path(folder) / f"loop_gain_{case}.txt")

    for case, (margin, frequency, gain, gain_frequency, bound, peaking, peaking_frequency) in results.items():
        print(f"{case}: {BIASES[case[0]]} bias, {LOADS[case[1:]]}, phase margin {margin:.1f} deg "
              f"at {frequency:.4g} Hz")
        print("\n".join(margin_lines(f"_{case}", gain, gain_frequency, bound, peaking, peaking_frequency)))

    # report the worst copy
    print(f"gain_margin_db = {min(result[2] for result in results.values()):.4g}")
    print(f"loop_peaking = {max(result[5] for result in results.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except PhaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
