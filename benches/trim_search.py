#!/usr/bin/env python3
# ASHREF trim search bench
import argparse
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402
from measure.trim import (CODES, GRID, check_inside, check_live, check_settled, drift_terms,  # noqa: E402
                          movement, read_snapshot, sample_at, search, steps, sweep_drift, sweep_ranges)
from benches.common.command_deck import (check_gap, live_deck, preamble, signoff_paths, simulate,  # noqa: E402
                                         spiceinit, trim_sources)

EN_RISE = 1e-6             # s
START = 20e-6               # s, untrimmed start-up at midscale
FIRST_DWELL = 3e-6          # s, first code of a run, up to nine codes from midscale
EDGE = 1e-9                 # s
READ_BEFORE = 10e-9         # s, before each code change
SNAPSHOT_BEFORE = 200e-9    # s, two time steps before each code change
LIVE = (0.4, 0.95)          # V, a dead core or a railed buffer falls outside
MIDSCALE = 16
IP = "xbench.xdut.xip"
DROP = f"v({IP}.xcore.rtop)-v({IP}.rb)"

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


def deck(lines, order, dwell, name):
    """Start-up from EN at midscale, then each code of the run in turn, in one transient.

    The run stops shortly before each code change and writes every node voltage, so the code
    that the search picks can be swept in temperature from its own settled state.
    """
    times = code_times(order, dwell)
    end = times[order[-1]][1]
    control = [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save v(vref) v({IP}.xcore.rtop) v({IP}.rb)",
    ]
    for index, code in enumerate([MIDSCALE] + order):
        control += [
            f"stop when time > {times[code][1] - SNAPSHOT_BEFORE:.9g}",
            f"tran 100n {end:.9g}" if index == 0 else "resume",
            f"wrnodev {name}_code{code}.ic",
            "delete all",
        ]
    control += ["resume", f"wrdata {name}.txt v(vref) {DROP}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trimmed_circuit(header, netlist, code):
    lines = preamble("ASHREF trimmed part against temperature", header, netlist)
    return lines + [
        "",
        f"* supply, enable high, trim code {code}",
        "Vsupply SUPPLY 0 {vdd}",
        "Ven ENIN 0 DC {vdd}",
        "",
        "* IP with its drivers and loads",
        f"Xbench SUPPLY 0 ENIN {' '.join(trim_sources(code))} VREF ashref_testbed cload=6.3p",
    ]


def sweep_deck(lines, vr0_typ, ranges, name):
    """Operating point from the search's nodes at the code, then temperature sweeps if it is alive."""
    body = []
    for part, points in ranges.items():
        step = points[1] - points[0] if len(points) > 1 else 1
        body += [f"dc temp {points[0]:g} {points[-1]:g} {step:g}",
                 f"wrdata {name}_{part}.txt v(vref) {DROP}"]
    return live_deck(lines, IP, vr0_typ, body, nodesets=f"{name}.nodeset",
                     before=[f"save v(vref) v({IP}.xcore.rtop) v({IP}.rb)"])


def header_temp(header):
    """Temperature of the operating point, as the corner's header sets it."""
    found = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.M | re.I)
    if not found:
        raise MeasureError(f"{header} sets no temperature")
    try:
        return float(found.group(1))
    except ValueError as error:
        raise MeasureError(f"temperature {found.group(1)!r} in {header} is not a number") from error


def trimmed_drift(header, netlist, folder, code, snapshot, searched, vr0_typ, name="sweep"):
    """Box drift from -20 to 85 C at the code, on a part that stays alive at every point."""
    ranges = sweep_ranges(header_temp(header), GRID)
    path, begin, end = snapshot
    nodesets, instant = read_snapshot(path.read_text(), begin, end)
    (folder / f"{name}.nodeset").write_text(nodesets)
    print(f"sweeping code {code} from the search's nodes at {instant * 1e6:.3f} us, "
          f"{' and '.join(f'{points[0]:g} to {points[-1]:g} C' for points in ranges.values())}")

    # operating point at the code, then the sweeps from it
    lines = trimmed_circuit(header, netlist, code)
    log = simulate(folder, name, sweep_deck(lines, vr0_typ, ranges, name))
    check_gap(log, searched)

    # refuse a part that is dead at any temperature
    sweeps = [read_columns(folder / f"{name}_{part}.txt", 3, exact=True) for part in ranges]
    drift = sweep_drift(sweeps, vr0_typ, sum(len(points) for points in ranges.values()))
    temps = [point for sweep in sweeps for point in sweep[0]]
    vref = [value for sweep in sweeps for value in sweep[1]]
    drops = [value for sweep in sweeps for value in sweep[2]]
    coldest, hottest = temps.index(min(temps)), temps.index(max(temps))
    print(f"VREF {vref[coldest]:.5f} V at {temps[coldest]:g} C and {vref[hottest]:.5f} V at {temps[hottest]:g} C, "
          f"R0 drop {min(drops) * 1e3:.2f} to {max(drops) * 1e3:.2f} mV, alive at every point")

    # split the drift into its slope and its curvature
    linear, curvature, curved_box, residual = drift_terms(temps, vref)
    print(f"fit about 27 C: linear {linear:+.1f} ppm/C, curvature {curvature:+.3f} ppm/C^2 "
          f"({curved_box:.1f} ppm/C of box drift alone), largest residual {residual * 1e3:.3f} mV")
    return drift, linear, curvature


def neighbour_drifts(header, netlist, folder, code, snapshots, vrefs, vr0_typ, distance):
    """Drift at midscale and at codes either side of the chosen one, for the trimmed-drift analysis."""
    temp = f"{header_temp(header):g}"
    codes = sorted({MIDSCALE, max(code - distance, 0), min(code + distance, CODES - 1)} - {code})
    found = {}
    for other in codes:
        found[other] = trimmed_drift(header, netlist, folder, other, snapshots[other], vrefs[other], vr0_typ,
                                     name=f"sweep_code{other}")
        print(f"code {other}: VREF {vrefs[other]:.5f} V at {temp} C, drift {found[other][0]:.4g} ppm/C, "
              f"linear {found[other][1]:+.4g} ppm/C, curvature {found[other][2]:+.4g} ppm/C^2")
    low, high = max(code - distance, 0), min(code + distance, CODES - 1)
    if low != high:
        slope = (found[high][1] - found[low][1]) / ((vrefs[high] - vrefs[low]) * 1e3)
        print(f"linear term against VREF at {temp} C, codes {low} to {high}: {slope:+.3f} ppm/C per mV")


def main():
    options = argparse.ArgumentParser(description="trim search and the drift of the trimmed part")
    options.add_argument("--neighbours", type=int, default=0, metavar="N",
                         help="also sweep midscale and the codes N either side of the chosen one")
    options.add_argument("--drawn", action="store_true",
                         help="take the other drawn blocks from their extracted netlists")
    arguments = options.parse_args()
    try:
        header, netlist, folder = signoff_paths()

        # read the corner and the target
        values = read_params(header)
        vdd = param(values, "vdd")
        nominal_values = read_params(ROOT / "benches/common/nominal.param")
        nominal = param(nominal_values, "vref_nom")
        vr0_typ = param(nominal_values, "vr0_typ")
        print(f"trim search at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}, "
              f"{vdd:g} V supply, target {nominal:g} V")

        # start from EN at midscale, then step through each run's codes
        spiceinit(folder)
        began = time.monotonic()
        vrefs = [None] * CODES
        drops = [None] * CODES
        movements = [None] * CODES
        snapshots = {}
        for number, (order, dwell) in enumerate(RUNS):
            name = f"trim{number}"
            print(f"run {number}: codes {order[0]} to {order[-1]}, {dwell * 1e6:g} us each")
            simulate(folder, name, deck(circuit(header, netlist, order, dwell), order, dwell, name))
            times, vref, drop = read_columns(folder / f"{name}.txt", 3, exact=True)

            # read every code just before it changes, and how far it moved over its last 30%
            dwells = code_times(order, dwell)
            for code in [MIDSCALE] + order:
                begin, end = dwells[code]
                (value,) = sample_at(times, vref, [end - READ_BEFORE])
                (current,) = sample_at(times, drop, [end - READ_BEFORE])
                moved = movement(times, vref, begin, end - READ_BEFORE)
                if code == MIDSCALE:
                    check_live([value], [current], vr0_typ, *LIVE)
                    print(f"started at midscale, VREF {value:.5f} V, R0 drop {current * 1e3:.2f} mV, "
                          f"moving {moved * 1e3:.3f} mV")
                    movements[MIDSCALE] = max(moved, movements[MIDSCALE] or 0.0)
                    if vrefs[MIDSCALE] is not None:
                        continue
                else:
                    movements[code] = moved
                vrefs[code], drops[code] = value, current
                snapshots[code] = (folder / f"{name}_code{code}.ic", begin, end)
        searched = time.monotonic() - began

        # refuse a dead code, whatever its VREF
        check_live(vrefs, drops, vr0_typ, *LIVE)
        for code, (value, current, moved) in enumerate(zip(vrefs, drops, movements)):
            print(f"code {code:2d}  VREF {value:.5f} V  R0 drop {current * 1e3:6.2f} mV  "
                  f"moved {moved * 1e3:.3f} mV at the end of its dwell")
        differences = steps(vrefs)
        print(f"steps from {min(differences) * 1e3:.2f} to {max(differences) * 1e3:.2f} mV, "
              f"the largest {max(differences) / nominal * 100:.3f}% of nominal")

        # refuse codes read before they settled
        worst, limit = check_settled(movements, vrefs)
        print(f"every dwell settled: largest movement {worst * 1e3:.3f} mV, limit {limit * 1e3:.3f} mV")

        # choose the code
        code, error = search(vrefs, nominal)
        print(f"chosen code {code}, VREF {vrefs[code]:.5f} V")
        check_inside(code)
        print(f"error_pct = {error:.4f}")

        # sweep the part trimmed to that code
        began = time.monotonic()
        drift, linear, curvature = trimmed_drift(header, netlist, folder, code, snapshots[code], vrefs[code], vr0_typ)
        swept = time.monotonic() - began
        if arguments.neighbours:
            neighbour_drifts(header, netlist, folder, code, snapshots, vrefs, vr0_typ, arguments.neighbours)
    except MeasureError as problem:
        print(f"trim search failed: {problem}", file=sys.stderr)
        return 1

    print(f"search {searched:.0f} s, temperature sweep {swept:.1f} s")
    print(f"trimmed_code = {code}")
    print(f"drift_linear_ppm = {linear:.4g}")
    print(f"drift_curvature_ppm = {curvature:.4g}")
    print(f"drift_ppm = {drift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
