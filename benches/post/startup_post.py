"""Settling time and leftover start-up current of a start-up run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.params import param, read_params
from measure.settle import kick_percent, overshoot_percent, startup_figures, worst
from measure.sweep import MeasureError, interpolate, read_columns

KICK_TIME = 50e-6
PARTS = {"mid": True, "trimmed": False}


def part_figures(path, nominal, midscale):
    """Settling time, kick, final R0 drop and overshoot of one part, the kick and overshoot None
    when the part is dead."""
    times, vref, vr0, vsu = read_columns(path, 4)
    print(f"{path.stem}: {len(times)} samples to {times[-1] * 1e6:g} us, VREF ends at {vref[-1]:.4f} V")
    settle, alive = startup_figures(times, vref, vr0, param(nominal, "vr0_typ"), midscale)
    if not alive:
        print(f"{path.stem}: the part did not come up, its settle time is the run's length")
        return settle, None, vr0[-1], None

    # highest VREF on the way up against its final value
    rise = overshoot_percent(vref)
    print(f"{path.stem}: VREF peaks at {max(vref):.4f} V, {rise:.3g} % above its final value")

    # leftover start-up current 40 us after the ramp
    kick = kick_percent(interpolate(times, vsu, KICK_TIME), param(nominal, "rsu_len"),
                        interpolate(times, vr0, KICK_TIME), param(nominal, "r0_len"))
    print(f"{path.stem}: settles in {settle * 1e6:.3f} us, kick {kick:.3g} %")
    return settle, kick, vr0[-1], rise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nominal = read_params(ROOT / "benches" / "common" / "nominal.param")
    parts = [part_figures(folder / f"startup_{part}.txt", nominal, midscale) for part, midscale in PARTS.items()]
    settle, kick = worst([part[:2] for part in parts])
    print(f"settle_us = {settle * 1e6:.4g}")

    # Print the smaller final R0 drop as well, so that runs of dead parts, whose settle time
    # is always the run's length, still show their mismatch.
    print(f"vr0_end_mv = {min(part[2] for part in parts) * 1e3:.4g}")
    if kick is None:
        print("no kick or overshoot figure, because a part did not come up")
    else:
        print(f"kick_pct = {kick:.4g}")
        print(f"overshoot_pct = {max(part[3] for part in parts):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
