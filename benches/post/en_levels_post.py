"""EN's input levels from a slow sweep of the pin, beside those of the kit's inverter."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.levels import levels, split_sweep, unity_gain_points
from measure.sweep import MeasureError, interpolate, read_columns

OFF_CURRENT = 1e-6          # A, the IP's supply current when off
OFF_VREF = 10e-3            # V, |VREF| when off
BAND = 1e-3                 # VREF within 0.1% of its value with EN at VDD


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, en, vref, idd, cell = read_columns(folder / "en_levels.txt", 5)
    print(f"en_levels: {len(time)} points to {time[-1] * 1e6:.1f} us, EN up to {max(en):.4f} V")
    found = levels(en, vref, idd, OFF_CURRENT, OFF_VREF, BAND)
    rise, _, _ = split_sweep(en)
    vil, vih = unity_gain_points(en, cell, rise)

    # the IP's response at the inverter's own levels, on the rising ramp
    ramp_en = [en[index] for index in rise]
    idd_at_vil = interpolate(ramp_en, [idd[index] for index in rise], vil)
    vref_at_vih = interpolate(ramp_en, [vref[index] for index in rise], vih)

    print(f"en_off_rise_v = {found['off_rise']:.4f}")
    print(f"en_on_rise_v = {found['on_rise']:.4f}")
    print(f"en_on_fall_v = {found['on_fall']:.4f}")
    print(f"en_off_fall_v = {found['off_fall']:.4f}")
    print(f"en_low_v = {min(found['off_rise'], found['off_fall']):.4f}")
    print(f"en_high_v = {max(found['on_rise'], found['on_fall']):.4f}")
    print(f"en_start_rise_v = {found['start_rise']:.4f}")
    print(f"en_stop_fall_v = {found['stop_fall']:.4f}")
    print(f"vref_peak_rise_v = {found['peak_rise']:.4f}")
    print(f"idd_peak_rise_ua = {found['idd_peak_rise'] * 1e6:.4g}")
    print(f"idd_peak_fall_ua = {found['idd_peak_fall'] * 1e6:.4g}")
    print(f"vref_on_v = {found['vref_on']:.5f}")
    print(f"idd_on_ua = {found['idd_on'] * 1e6:.3f}")
    print(f"cell_vil_v = {vil:.4f}")
    print(f"cell_vih_v = {vih:.4f}")
    print(f"idd_at_cell_vil_ua = {idd_at_vil * 1e6:.3f}")
    print(f"vref_err_at_cell_vih_pct = {(vref_at_vih - found['vref_on']) / found['vref_on'] * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
