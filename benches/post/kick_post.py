"""Excursions, ringing and recovery of VREF after a charged capacitor is switched onto it."""

from measure.settle import excursions, recovery, steady
from measure.sweep import MeasureError, interpolate, read_columns

BAND = 0.6e-3               # V, one step of a 10-bit ramp of 0.6 V
RING_BAND = 10e-3           # V, exits from this band count the ringing

# kick run, from the settled operating point
TIMES = {
    "release": 0.2e-6,      # plate let go of VSS
    "zero": 0.3e-6,         # switch closed on the plate from VSS
    "open": 3.3e-6,         # switch opened
    "hold": 3.4e-6,         # plate pulled to VDD
    "release_high": 3.6e-6,
    "vdd": 3.7e-6,          # switch closed on the plate from VDD
    "end": 6.7e-6,
}
QUIET = 20e-9               # s, the reference is taken this long before the first kick
WINDOWS = {"zero": ("zero", "open"), "vdd": ("vdd", "end")}


def until(times, values, stop):
    """Samples up to stop, included."""
    pairs = [(time, value) for time, value in zip(times, values) if time <= stop]
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def kick_figures(path, vr0_typ):
    """Print each kick's excursions, ringing and time back within the band; return the longer time."""
    times, vref, vr0 = read_columns(path, 3)
    if times[-1] < TIMES["end"] * (1 - 1e-6):
        raise MeasureError(f"{path.name} ends at {times[-1] * 1e6:.3g} us, before {TIMES['end'] * 1e6:g} us")

    # judge the core alive before each kick and at each window's end; a kick may dip it for a moment
    for name in ("zero", "open", "vdd", "end"):
        drop = interpolate(times, vr0, min(TIMES[name], times[-1]))
        if drop < 0.25 * vr0_typ:
            raise MeasureError(f"R0 drop is {drop * 1e3:.2f} mV at {TIMES[name] * 1e6:g} us, "
                               f"below a quarter of typical: the core died")
    print(f"R0 drop {vr0[0] * 1e3:.2f} mV before the kicks, {min(vr0) * 1e3:.2f} mV at its lowest")

    # take VREF before the first kick as the reference, and check it holds still there
    quiet = TIMES["zero"] - QUIET
    steady(times, vref, 0, quiet, BAND / 3)
    reference = interpolate(times, vref, quiet)
    print(f"VREF {reference:.5f} V before the kicks")

    longest = 0.0
    for name, (start, stop) in WINDOWS.items():
        part_times, part_vref = until(times, vref, TIMES[stop])
        offset = interpolate(times, vref, TIMES[start]) - reference
        excursion, back = recovery(part_times, part_vref, TIMES[start], reference, BAND)
        above, below, exits = excursions(part_times, part_vref, TIMES[start], reference, RING_BAND)
        print(f"plate from {name}: {offset * 1e3:+.3f} mV at the kick, {excursion * 1e3:.4g} mV away, "
              f"back within {BAND * 1e3:g} mV in {back * 1e6:.4g} us, "
              f"{exits} exits from {RING_BAND * 1e3:g} mV")
        print(f"kick_{name}_mv = {excursion * 1e3:.4g}")
        print(f"kick_{name}_above_mv = {above * 1e3:.4g}")
        print(f"kick_{name}_below_mv = {below * 1e3:.4g}")
        print(f"kick_{name}_exits = {exits}")
        print(f"recovery_{name}_us = {back * 1e6:.4g}")
        longest = max(longest, back)
    print(f"recovery_us = {longest * 1e6:.4g}")
    return longest
