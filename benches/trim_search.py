#!/usr/bin/env python3
# ASHREF trim search bench
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402
from measure.trim import (CODES, check_inside, check_settled, check_values, movement, sample_at,  # noqa: E402
                          search, steps)
from benches.command_deck import preamble, signoff_paths, simulate, spiceinit  # noqa: E402

EN_RISE = 1e-6             # s
START = 20e-6               # s, untrimmed start-up at midscale
FIRST_DWELL = 3e-6          # s, first code of a run, up to nine codes from midscale
EDGE = 1e-9                 # s
READ_BEFORE = 10e-9         # s, before each code change
LIVE = (0.4, 0.95)          # V, a dead core or a railed buffer falls outside
MIDSCALE = 16

# Codes run outwards from midscale in four runs of at most eight codes each, so that most
# changes move few bits. Codes below midscale starve the core and settle slowest, so they
# dwell longest: at 1 us each, the lag built up down the run 15 to 8 left code 8 moving
# 0.48 to 0.61 mV at slow against a limit of about 0.47 mV.
RUNS = [(list(range(17, 25)), 1e-6), (list(range(25, 32)), 1e-6),
        (list(range(15, 7, -1)), 2e-6), (list(range(7, -1, -1)), 2e-6)]


def code_times(order, dwell):
    """Start and end of each code's dwell, midscale being the start-up from EN."""
    times = {MIDSCALE: (0.0, START)}
    begin = START
    for index, code in enumerate(order):
        length = FIRST_DWELL if index == 0 else dwell
        times[code] = (begin, begin + length)
        begin += length
    return times


def bit_source(bit, order, dwell):
    """PWL source for one TRIM bit over the whole run."""
    sequence = sorted(code_times(order, dwell).items(), key=lambda item: item[1])
    level = (MIDSCALE >> bit) & 1
    points = [f"0 {{{level}*vdd}}"]
    for code, (begin, _) in sequence[1:]:
        new = (code >> bit) & 1
        if new != level:
            points.append(f"{begin:.9g} {{{level}*vdd}} {begin + EDGE:.9g} {{{new}*vdd}}")
            level = new
    return "PWL(" + " ".join(points) + ")"


def circuit(header, netlist, order, dwell):
    lines = preamble("ASHREF trim search", header, netlist)
    lines += [
        "",
        "* supply, enable rising at 1 us, trim bits stepping through the run's codes",
        "Vsupply SUPPLY 0 {vdd}",
        f"Ven ENIN 0 PWL(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:.9g} {{vdd}})",
    ]
    lines += [f"Vtrim{bit} TRIMIN{bit} 0 {bit_source(bit, order, dwell)}" for bit in range(5)]
    lines += [
        "",
        "* IP with its drivers and loads",
        "Xbench SUPPLY 0 ENIN TRIMIN0 TRIMIN1 TRIMIN2 TRIMIN3 TRIMIN4 VREF ashref_testbed cload=6.3p",
    ]
    return lines


def deck(lines, order, dwell):
    """Start-up from EN at midscale, then each code of the run in turn, in one transient."""
    end = code_times(order, dwell)[order[-1]][1]
    return "\n".join(lines + [
        "",
        ".control",
        "set num_threads=1",
        "save v(vref)",
        f"tran 100n {end:.9g}",
        "wrdata vref.txt v(vref)",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    try:
        header, netlist, folder = signoff_paths()

        # read the corner and the target
        values = read_params(header)
        vdd = param(values, "vdd")
        nominal = param(read_params(ROOT / "benches/nominal.param"), "vref_nom")
        print(f"trim search at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}, "
              f"{vdd:g} V supply, target {nominal:g} V")

        # start from EN at midscale, then step through each run's codes
        spiceinit(folder)
        vrefs = [None] * CODES
        movements = [None] * CODES
        for number, (order, dwell) in enumerate(RUNS):
            name = f"trim{number}"
            print(f"run {number}: codes {order[0]} to {order[-1]}, {dwell * 1e6:g} us each")
            text = deck(circuit(header, netlist, order, dwell), order, dwell)
            simulate(folder, name, text.replace("vref.txt", f"{name}.txt"))
            times, vref = read_columns(folder / f"{name}.txt", 2)

            # read every code just before it changes, and how far it moved over its last 30%
            dwells = code_times(order, dwell)
            for code in [MIDSCALE] + order:
                begin, end = dwells[code]
                (value,) = sample_at(times, vref, [end - READ_BEFORE])
                moved = movement(times, vref, begin, end - READ_BEFORE)
                if code == MIDSCALE:
                    check_values([value], *LIVE, codes=1)
                    print(f"started at midscale, VREF {value:.5f} V, moving {moved * 1e3:.3f} mV")
                    if vrefs[MIDSCALE] is None:
                        vrefs[MIDSCALE] = value
                    movements[MIDSCALE] = max(moved, movements[MIDSCALE] or 0.0)
                else:
                    vrefs[code], movements[code] = value, moved

        # read each code
        check_values(vrefs, *LIVE)
        for code, (value, moved) in enumerate(zip(vrefs, movements)):
            print(f"code {code:2d}  VREF {value:.5f} V  moved {moved * 1e3:.3f} mV at the end of its dwell")
        differences = steps(vrefs)
        print(f"steps from {min(differences) * 1e3:.2f} to {max(differences) * 1e3:.2f} mV")

        # refuse codes read before they settled
        worst, limit = check_settled(movements, vrefs)
        print(f"every dwell settled: largest movement {worst * 1e3:.3f} mV, limit {limit * 1e3:.3f} mV")

        # choose the code
        code, error = search(vrefs, nominal)
        print(f"chosen code {code}, VREF {vrefs[code]:.5f} V")
        check_inside(code)
    except MeasureError as problem:
        print(f"trim search failed: {problem}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
