#!/usr/bin/env python3
# ASHREF trim search bench
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402
from measure.trim import CODES, check_inside, check_values, sample_at, search, steps  # noqa: E402
from benches.command_deck import preamble, signoff_paths, simulate, spiceinit  # noqa: E402

EN_RISE = 1e-6             # s
START = 20e-6               # s, untrimmed start-up at midscale
DWELL = 1e-6                # s per code, settles to 0.1 mV in 0.5 us at typical
FIRST_DWELL = 3e-6          # s, first code of a run, up to nine codes from midscale
EDGE = 1e-9                 # s
LIVE = (0.4, 0.95)          # V, a dead core or a railed buffer falls outside
MIDSCALE = 16

# Codes run outwards from midscale in four runs of at most eight codes each, so that most
# changes move few bits and no run exceeds 30 s. Each code change costs about a second.
RUNS = [list(range(17, 25)), list(range(25, 32)), list(range(15, 7, -1)), list(range(7, -1, -1))]


def code_times(order):
    """Start of each code's dwell."""
    times = {MIDSCALE: 0.0}
    for index, code in enumerate(order):
        times[code] = START + (FIRST_DWELL - DWELL if index else 0.0) + index * DWELL
    return times


def bit_source(bit, order):
    """PWL source for one TRIM bit over the whole run."""
    sequence = sorted(code_times(order).items(), key=lambda item: item[1])
    level = (MIDSCALE >> bit) & 1
    points = [f"0 {{{level}*vdd}}"]
    for code, begin in sequence[1:]:
        new = (code >> bit) & 1
        if new != level:
            points.append(f"{begin:.9g} {{{level}*vdd}} {begin + EDGE:.9g} {{{new}*vdd}}")
            level = new
    return "PWL(" + " ".join(points) + ")"


def circuit(header, netlist, order):
    lines = preamble("ASHREF trim search", header, netlist)
    lines += [
        "",
        "* supply, enable rising at 1 us, trim bits stepping through the run's codes",
        "Vsupply SUPPLY 0 {vdd}",
        f"Ven ENIN 0 PWL(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:.9g} {{vdd}})",
    ]
    lines += [f"Vtrim{bit} TRIMIN{bit} 0 {bit_source(bit, order)}" for bit in range(5)]
    lines += [
        "",
        "* IP with its drivers and loads",
        "Xbench SUPPLY 0 ENIN TRIMIN0 TRIMIN1 TRIMIN2 TRIMIN3 TRIMIN4 VREF ashref_testbed cload=6.3p",
    ]
    return lines


def deck(lines, order):
    """Start-up from EN at midscale, then each code of the run in turn, in one transient."""
    end = START + FIRST_DWELL + (len(order) - 1) * DWELL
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
        drift = 0.0
        for number, order in enumerate(RUNS):
            name = f"trim{number}"
            print(f"run {number}: codes {order[0]} to {order[-1]}")
            simulate(folder, name, deck(circuit(header, netlist, order), order).replace("vref.txt", f"{name}.txt"))
            times, vref = read_columns(folder / f"{name}.txt", 2)

            # read every code at the end of its dwell, and once earlier to see it settled
            begins = code_times(order)
            codes = [MIDSCALE] + order
            ends = [begins[order[0]] if code == MIDSCALE
                    else begins[code] + (FIRST_DWELL if code == order[0] else DWELL) for code in codes]
            late = sample_at(times, vref, [end - 10e-9 for end in ends])
            early = sample_at(times, vref, [end - 0.3 * DWELL for end in ends])
            check_values([late[0]], *LIVE, codes=1)
            print(f"started at midscale, VREF {late[0]:.5f} V")
            drift = max([drift] + [abs(a - b) for a, b in zip(late, early)])
            for code, value in zip(codes, late):
                if code != MIDSCALE or vrefs[MIDSCALE] is None:
                    vrefs[code] = value
        print(f"largest change over the last 30% of a dwell: {drift * 1e3:.3f} mV")

        # read each code
        check_values(vrefs, *LIVE)
        for code, value in enumerate(vrefs):
            print(f"code {code:2d}  VREF {value:.5f} V")
        differences = steps(vrefs)
        print(f"steps from {min(differences) * 1e3:.2f} to {max(differences) * 1e3:.2f} mV")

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
