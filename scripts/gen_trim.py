#!/usr/bin/env python3
# ASHREF trim ladder generator
import bisect
import os
import re
import sys

# trim rules
CODES = 32
MIDSCALE = 16
STEP_MAX = 0.012            # fraction of nominal, for a 0.6% residual
SIGMAS = 3                  # mismatch that every corner must still reach

# kit rppd, typical sheet and contact heads
WIDTH = 1e-6                # m, as R0
RSH = 260.0                 # ohm/sq
WIDTH_BIAS = 12e-9          # m, effective width over drawn
HEAD = 35e-6                # ohm m, each end
LENGTH_MIN = 0.5e-6         # m, Rppd.e
GRID = 10e-9                # m

# tap switches
SWITCH_L = 0.13e-6          # shortest channel, least leakage when hot
SWITCH_NW = 2.4e-6          # NMOS, 380 ohm at ss 1.08 V (1% of R)
SWITCH_NG = 2
SWITCH_PW = 0.5e-6          # PMOS never conducts below 0.2 V
RON_NMOS = 702e-6           # ohm m, sg13_lv_nmos L = 0.13 um, tt 1.2 V 27 C

# gate inverter, drives one PMOS gate
INVERTER_NW = 0.5e-6
INVERTER_PW = 1e-6

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "spice", "ashref_trim.spice")
CURVES = os.path.join(ROOT, "runs", "core_curves.txt")


class Curves:
    """VGN of the core at 27 C against the length of one rppd below RB, at each corner."""

    def __init__(self, path=None):
        path = path or CURVES
        self.values = {}
        self.points = {}
        with open(path, encoding="utf-8") as handle:
            for number, line in enumerate(handle, 1):
                line = line.split("#")[0].split()
                if not line:
                    continue
                try:
                    if line[0] == "curve" and len(line) == 4:
                        self.points.setdefault(line[1], []).append((float(line[2]) * 1e-6, float(line[3])))
                    elif len(line) == 2:
                        self.values[line[0]] = float(line[1])
                    else:
                        raise ValueError(line)
                except ValueError:
                    raise SystemExit(f"error: {path}:{number} can't be read")
        for key in ("r0_um", "rtmid_um", "mismatch_sigma_pct"):
            if key not in self.values:
                raise SystemExit(f"error: {path} gives no {key}")
        if "typical" not in self.points:
            raise SystemExit(f"error: {path} gives no typical curve")
        for corner, points in self.points.items():
            points.sort()
            if len(points) < 3:
                raise SystemExit(f"error: {path} has fewer than 3 points at {corner}")
            if any(later[1] >= earlier[1] for earlier, later in zip(points, points[1:])):
                raise SystemExit(f"error: VGN does not fall with the ladder length at {corner}")
        self.r0 = self.values["r0_um"] * 1e-6
        self.rtmid = self.values["rtmid_um"] * 1e-6
        self.sigma = self.values["mismatch_sigma_pct"] / 100

    def vgn(self, corner, length):
        """Linear in 1 / (R0 + ladder), which is nearly how the overdrive goes."""
        xs = [1 / (self.r0 + point) for point, _ in self.points[corner]][::-1]
        vs = [value for _, value in self.points[corner]][::-1]
        x = 1 / (self.r0 + length)
        index = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
        x0, x1, v0, v1 = xs[index - 1], xs[index], vs[index - 1], vs[index]
        return v0 + (v1 - v0) * (x - x0) / (x1 - x0)

    def length_at(self, corner, value):
        """Ladder length that gives VGN = value, by bisection."""
        low, high = 0.0, 1e-3
        for _ in range(80):
            middle = (low + high) / 2
            if self.vgn(corner, middle) > value:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def resistor(length, width=WIDTH):
    return RSH * length / (width + WIDTH_BIAS) + 2 * HEAD / width


def length_of(resistance, width=WIDTH):
    return (resistance - 2 * HEAD / width) * (width + WIDTH_BIAS) / RSH


def switch_resistance():
    return RON_NMOS / SWITCH_NW


def design(curves):
    """Ladder resistance below RB at every code, for equal steps at typical on each side of midscale."""
    nominal = curves.vgn("typical", curves.rtmid)
    margin = SIGMAS * curves.sigma * nominal

    # top code is the switch alone, midscale the core's own ladder length
    top = curves.vgn("typical", length_of(switch_resistance()))

    # bottom code brings the highest corner down past nominal and its mismatch
    bottom_length = max(curves.length_at(corner, nominal - margin) for corner in curves.points)
    bottom = curves.vgn("typical", bottom_length)

    targets = [bottom + (nominal - bottom) * code / MIDSCALE for code in range(MIDSCALE)]
    targets += [nominal + (top - nominal) * (code - MIDSCALE) / (CODES - 1 - MIDSCALE)
                for code in range(MIDSCALE, CODES)]
    totals = [resistor(curves.length_at("typical", target)) for target in targets]
    totals[-1] = switch_resistance()
    return totals


def segments(totals):
    """Resistance of segment k, between ladder nodes k + 1 and k."""
    return [totals[code] - totals[code + 1] for code in range(CODES - 1)]


def layout(resistance):
    """Length and parallel count of one segment, on the grid."""
    copies = 1
    while length_of(resistance * copies) < LENGTH_MIN:
        copies += 1
    length = round(length_of(resistance * copies) / GRID) * GRID
    return length, copies


def drawn(totals):
    """Resistance below RB at every code, from the segments as drawn."""
    below = [switch_resistance()]
    for resistance in reversed(segments(totals)):
        length, copies = layout(resistance)
        below.insert(0, below[0] + resistor(length) / copies)
    return below


def check(curves, totals):
    """Span and largest step at every corner, from the drawn segments."""
    nominal = curves.vgn("typical", curves.rtmid)
    margin = SIGMAS * curves.sigma * nominal
    lengths = [length_of(total) for total in drawn(totals)]
    failures = []
    print(f"corner        code 0 (V)  midscale (V)  code 31 (V)  largest step (% of {nominal:.4f} V)")
    for corner in curves.points:
        values = [curves.vgn(corner, length) for length in lengths]
        step = max(later - earlier for earlier, later in zip(values, values[1:])) / nominal
        print(f"{corner:12s}  {values[0]:10.4f}  {values[MIDSCALE]:12.4f}  {values[-1]:11.4f}  {step * 100:6.2f}")
        if values[0] > nominal - margin + 1e-5:
            failures.append(f"code 0 leaves {corner} at {values[0]:.4f} V, above {nominal - margin:.4f} V")
        if values[-1] < nominal + margin - 1e-5:
            failures.append(f"code 31 leaves {corner} at {values[-1]:.4f} V, below {nominal + margin:.4f} V")
        if step > STEP_MAX:
            failures.append(f"a step at {corner} is {step * 100:.2f}% of nominal, above {STEP_MAX * 100:.1f}%")
    return failures


def netlist(totals):
    lines = [
        "* ASHREF trim ladder",
        "* generated by scripts/gen_trim.py from runs/core_curves.txt, edit those and rerun it",
        "* layout/ashref_trim.py draws each device below as written",
        "",
        ".subckt ashref_trim RB VSS VDD " + " ".join(f"SEL{code}" for code in range(CODES)),
        "",
        f"* rppd ladder, {WIDTH * 1e6:g} um wide as R0, graded for equal VREF steps at typical",
    ]
    for index, resistance in enumerate(segments(totals)):
        top = "RB" if index == CODES - 2 else f"N{index + 1}"
        length, copies = layout(resistance)
        for copy in range(copies):
            suffix = "" if copies == 1 else chr(ord("a") + copy)
            lines.append(f"XR{index}{suffix} {top} N{index} VSS rppd "
                         f"w={WIDTH * 1e6:.3g}u l={length * 1e6:.3f}u")

    lines += ["", "* taps, NMOS about 1% of R at ss and shortest L for least hot leakage,",
              "* PMOS half idle because every tap sits below 0.2 V"]
    for code in range(CODES):
        node = "RB" if code == CODES - 1 else f"N{code}"
        lines += [
            f"XMN{code} {node} SEL{code} VSS VSS sg13_lv_nmos "
            f"w={SWITCH_NW * 1e6:g}u l={SWITCH_L * 1e6:g}u ng={SWITCH_NG}",
            f"XMP{code} {node} SELB{code} VSS VDD sg13_lv_pmos "
            f"w={SWITCH_PW * 1e6:g}u l={SWITCH_L * 1e6:g}u",
        ]

    lines += ["", "* gate inverters for the PMOS halves"]
    for code in range(CODES):
        lines += [
            f"XMIN{code} SELB{code} SEL{code} VSS VSS sg13_lv_nmos "
            f"w={INVERTER_NW * 1e6:g}u l={SWITCH_L * 1e6:g}u",
            f"XMIP{code} SELB{code} SEL{code} VDD VDD sg13_lv_pmos "
            f"w={INVERTER_PW * 1e6:g}u l={SWITCH_L * 1e6:g}u",
        ]
    lines += ["", ".ends ashref_trim", ""]
    return "\n".join(lines)


def main():
    curves = Curves()
    print(f"core curves from {os.path.relpath(CURVES, ROOT)}: R0 {curves.r0 * 1e6:g} um, "
          f"midscale ladder {curves.rtmid * 1e6:g} um, mismatch sigma {curves.sigma * 100:g}%")
    totals = design(curves)
    failures = check(curves, totals)

    # write the netlist, then list the segments
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    with open(output, "w") as handle:
        handle.write(netlist(totals))
    print(f"wrote {output}")
    print(" seg  ohm      l/um   copies")
    for index, resistance in enumerate(segments(totals)):
        length, copies = layout(resistance)
        print(f"{index:4d}  {resistance:8.0f}  {length * 1e6:7.3f}  {copies}")
    for failure in failures:
        print("error:", failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
