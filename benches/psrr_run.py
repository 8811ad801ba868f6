#!/usr/bin/env python3
# ASHREF supply rejection
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import (EN_HIGH, EN_RISING, check_gap, live_deck, settle,  # noqa: E402
                                         signoff_paths, simulate, spiceinit, testbed, trim_code)
from measure.params import param, read_params  # noqa: E402
from measure.psrr import at_frequency, read_transfers, rejection_db, worst, worst_between  # noqa: E402
from measure.settle import recovery, steady  # noqa: E402
from measure.sweep import MeasureError, interpolate, read_columns  # noqa: E402

IP = "xbench.xdut.xip"
POINTS = {"1k": 1e3, "10k": 1e4, "100k": 1e5, "1meg": 1e6}
SWEEP = (10, 100e6)         # Hz, 20 points a decade
STEP = 0.1                  # V, with 100 ns edges
STEP_AT = 0.5e-6            # s into the step run, which starts from the settled point
STEP_RUN = 5e-6             # s after the step
STEP_BAND = 0.6e-3          # V, one step of a 10-bit ramp of 0.6 V
STEP_HOLD = 2e-6            # s inside the band before the run ends
MAX_STEP = 20e-9            # s
SUPPLY_RANGE = (1.08, 1.32)


def circuit(header, netlist, cload, code, supply, enable):
    return testbed("ASHREF supply rejection", header, netlist, supply, enable, cload, code)


def ac_deck(lines, vr0_typ, idd_min):
    """Operating point from the settled nodes, then VREF and VGN against the supply if the core is alive."""
    return live_deck(lines, IP, vr0_typ, [
        f"ac dec 20 {SWEEP[0]:g} {SWEEP[1]:g}",
        f"wrdata rejection.txt v(vref) v({IP}.vgn)",
    ], supply="vsupply", idd_min=idd_min)


def step_deck(lines, vr0_typ, idd_min):
    """Operating point from the settled nodes, then the supply step if the core is alive."""
    return live_deck(lines, IP, vr0_typ, [
        f"save v(vref) v({IP}.xcore.rtop) v({IP}.rb)",
        f"tran {MAX_STEP:g} {STEP_AT + STEP_RUN:g} 0 {MAX_STEP:g}",
        f"wrdata step.txt v(vref) v({IP}.xcore.rtop)-v({IP}.rb)",
    ], supply="vsupply", idd_min=idd_min)


def step_target(vdd):
    """Supply after the step: down where the range allows it, else up."""
    down = vdd - STEP
    return down if down >= SUPPLY_RANGE[0] - 1e-9 else vdd + STEP


def rejection_figures(folder):
    freqs, (vref, vgn) = read_transfers(folder / "rejection.txt", 2)
    print(f"rejection: {len(freqs)} frequencies, {freqs[0]:g} to {freqs[-1]:g} Hz")
    if freqs[0] > SWEEP[0] * (1 + 1e-9) or freqs[-1] < SWEEP[1] * (1 - 1e-9):
        raise MeasureError(f"the sweep misses {SWEEP[0]:g} to {SWEEP[1]:g} Hz")
    out, core = rejection_db(vref), rejection_db(vgn)
    for name, frequency in POINTS.items():
        print(f"psrr_{name}_db = {at_frequency(freqs, out, frequency):.4g}")
    print(f"psrr_low_db = {worst_between(freqs, out, 10, 1e4):.4g}")
    lowest, frequency = worst(freqs, out)
    print(f"psrr_worst_db = {lowest:.4g}")
    print(f"psrr_worst_hz = {frequency:.4g}")
    for name, frequency in POINTS.items():
        print(f"vgn_{name}_db = {at_frequency(freqs, core, frequency):.4g}")


def step_figures(folder, vr0_typ):
    times, vref, vr0 = read_columns(folder / "step.txt", 3)
    if times[-1] < (STEP_AT + STEP_RUN) * (1 - 1e-6):
        raise MeasureError(f"the step run ends at {times[-1] * 1e6:.3g} us")
    for moment in (STEP_AT, times[-1]):
        drop = interpolate(times, vr0, moment)
        if drop < 0.25 * vr0_typ:
            raise MeasureError(f"R0 drop is {drop * 1e3:.2f} mV at {moment * 1e6:.3g} us in the step run, "
                               f"the core died")
    steady(times, vref, 0, STEP_AT, 0.2 * STEP_BAND)
    print(f"VREF moves {(vref[-1] - vref[0]) * 1e3:+.3f} mV from before the step to the run's end")
    excursion, back = recovery(times, vref, STEP_AT, vref[-1], STEP_BAND)
    if back > STEP_RUN - STEP_HOLD:
        raise MeasureError(f"VREF settles {back * 1e6:.3g} us after the step, too close to the run's end")
    print(f"step_mv = {excursion * 1e3:.4g}")
    print(f"step_us = {back * 1e6:.4g}")


def main():
    header, netlist, folder = signoff_paths()
    cload = os.environ.get("SIGNOFF_CLOAD", "6.3p")
    code = trim_code()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no supply voltage from signoff: {error}") from error
    nominal = read_params(ROOT / "benches/common/nominal.param")
    vr0_typ, idd_min = param(nominal, "vr0_typ"), param(nominal, "icore_typ")
    print(f"supply rejection at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')} with {cload} on VREF, "
          f"code {code}")

    # start the part from EN and keep its settled state
    spiceinit(folder)
    begun = time.monotonic()
    settled = settle(folder, circuit(header, netlist, cload, code, "Vsupply SUPPLY 0 {vdd}", EN_RISING))
    print(f"settle run took {time.monotonic() - begun:.1f} s")

    # solve the operating point and the supply's transfer to VREF and VGN
    begun = time.monotonic()
    lines = circuit(header, netlist, cload, code, "Vsupply SUPPLY 0 DC {vdd} AC 1", EN_HIGH)
    log = simulate(folder, "rejection", ac_deck(lines, vr0_typ, idd_min))
    print(f"rejection run took {time.monotonic() - begun:.1f} s")
    check_gap(log, settled)
    rejection_figures(folder)

    # step the supply from the settled point
    begun = time.monotonic()
    target = step_target(vdd)
    print(f"supply step from {vdd:g} V to {target:g} V at {STEP_AT * 1e6:g} us, 100 ns edge")
    supply = f"Vsupply SUPPLY 0 PWL(0 {{vdd}} {STEP_AT:g} {{vdd}} {STEP_AT + 100e-9:g} {target:g})"
    lines = circuit(header, netlist, cload, code, supply, EN_HIGH)
    log = simulate(folder, "step", step_deck(lines, vr0_typ, idd_min))
    print(f"step run took {time.monotonic() - begun:.1f} s")
    check_gap(log, settled)
    step_figures(folder, vr0_typ)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"supply rejection failed: {error}", file=sys.stderr)
        sys.exit(1)
