"""Figure of a drift or line sweep, rejected where the core is not alive."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.params import param, read_params
from measure.sweep import MeasureError, box_drift_ppm, check_alive, line_mv, read_columns


def main(kind):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nominal = read_params(ROOT / "benches" / "common" / "nominal.param")
    sweep, vref, vr0 = read_columns(folder / f"{kind}.txt", 3)
    print(f"{kind}: {len(sweep)} points from {sweep[0]:g} to {sweep[-1]:g}")

    # refuse a sweep that sits in the zero-current state anywhere
    check_alive(sweep, vref, vr0, param(nominal, "vr0_typ"))

    if kind == "drift":
        print(f"ppm = {box_drift_ppm(sweep, vref):.4g}")
    else:
        print(f"dv_mv = {line_mv(sweep, vref):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
