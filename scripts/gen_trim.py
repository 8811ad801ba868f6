#!/usr/bin/env python3
# ASHREF trim ladder generator
import math
import os
import re
import sys

# core values at typical, plan estimates until doc/notes/core.md gives them
R0 = 10.8e3                 # ohm, core resistor
R_TMID = 8.59e3             # ohm, RB to VSS at midscale, tap switch included
WIDTH = 0.5e-6              # m, rppd width of R0
OVERDRIVE = 0.150           # V, overdrive of M1 at midscale
EXPONENT = 1.0              # overdrive goes as R ** -EXPONENT, 1 in square law
VREF_NOM = 0.64             # V, benches/nominal.param where it gives vref_nom

# span, ff and ss with rppd crossed, 27 C, and 3 sigma of mismatch
# Each crossing is the midscale VREF off nominal and its step over the typical step.
FF_WCS_LOW = 0.0776         # V below nominal
FF_WCS_SCALE = 0.925
SS_BCS_HIGH = 0.0751        # V above nominal
SS_BCS_SCALE = 1.07
MISMATCH = 0.024            # fraction of nominal
SPAN_MIN = 0.13             # fraction of nominal, each way
STEP_MAX = 0.012            # fraction of nominal, for a 0.6% residual

# kit rppd, typical sheet and contact heads
RSH = 260.0                 # ohm/sq
WIDTH_BIAS = 12e-9          # m, effective width over drawn
HEAD = 35e-6                # ohm m, each end
LENGTH_MIN = 0.5e-6         # m, Rppd.e
GRID = 10e-9                # m

# tap switches
CODES = 32
MIDSCALE = 16
SWITCH_L = 0.13e-6          # shortest channel, least leakage when hot
SWITCH_NW = 2.4e-6          # NMOS, 380 ohm at ss 1.08 V (1% of R)
SWITCH_NG = 2
SWITCH_PW = 0.5e-6          # PMOS never conducts below 0.2 V
RON_NMOS = 702e-6           # ohm m, sg13_lv_nmos L = 0.13 um, tt 1.2 V 27 C
WIRE_C = 2e-15              # F, ladder node to its switch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "spice", "ashref_trim.spice")
CORE_NOTES = os.path.join(ROOT, "doc", "notes", "core.md")
NOMINAL = os.path.join(ROOT, "benches", "nominal.param")


def core_values(path=CORE_NOTES):
    """R0, R_TMID, WIDTH and OVERDRIVE from the core notes, where given."""
    found = {}
    if not os.path.exists(path):
        return found
    text = open(path, encoding="utf-8").read()

    # resistors, drawn as rppd of w by l in the sizes table
    for key, name in (("R0", "R0"), ("R_tmid", "R_TMID")):
        row = re.search(rf"^\|\s*{key}\s*\|\s*rppd, w = ([0-9.]+) µm, l = ([0-9.]+) µm", text, re.M)
        if row:
            width, length = float(row.group(1)) * 1e-6, float(row.group(2)) * 1e-6
            found[name] = resistor(length, width)
            found["WIDTH"] = width

    # overdrive law fitted to the core's own sweep of the ladder length
    sweep = re.search(r"lengths of ([0-9., and]+) µm, VGN is ([0-9., and]+) V", text)
    if sweep and "R0" in found:
        lengths = [float(value) * 1e-6 for value in re.findall(r"[0-9.]+", sweep.group(1))]
        vgn = [float(value) for value in re.findall(r"[0-9.]+", sweep.group(2).rstrip("."))]
        midscale = re.search(r"^\|\s*VGN at 27 °C \(V\)\s*\|\s*([0-9.]+)", text, re.M)
        if midscale and "R_TMID" in found:
            lengths.append(length_of(found["R_TMID"], found["WIDTH"]))
            vgn.append(float(midscale.group(1)))
        points = [(1 / (found["R0"] + resistor(length, found["WIDTH"])), value)
                  for length, value in zip(lengths, vgn)]
        exponent, slope = fit_law(points)
        found["EXPONENT"] = exponent
        found["OVERDRIVE"] = slope * (found["R0"] + found.get("R_TMID", 0)) ** -exponent
    return found


def length_of(resistance, width):
    return (resistance - 2 * HEAD / width) * (width + WIDTH_BIAS) / RSH


def fit_law(points):
    """Exponent and slope of V = V0 + slope * (1/R) ** exponent, least squares on a grid."""
    best = None
    for step in range(30, 151):
        exponent = step / 100
        xs = [inverse ** exponent for inverse, _ in points]
        vs = [value for _, value in points]
        mean_x, mean_v = sum(xs) / len(xs), sum(vs) / len(vs)
        slope = (sum((x - mean_x) * (v - mean_v) for x, v in zip(xs, vs))
                 / sum((x - mean_x) ** 2 for x in xs))
        error = sum((mean_v + slope * (x - mean_x) - v) ** 2 for x, v in zip(xs, vs))
        if best is None or error < best[0]:
            best = (error, exponent, slope)
    return best[1], best[2]


def nominal_vref(path=NOMINAL):
    if os.path.exists(path):
        match = re.search(r"^\.param\s+vref_nom\s*=\s*([0-9.]+)", open(path).read(), re.M)
        if match:
            return {"VREF_NOM": float(match.group(1))}
    return {}


def switch_resistance():
    return RON_NMOS / SWITCH_NW


def resistor(length, width=None):
    width = width or WIDTH
    return RSH * length / (width + WIDTH_BIAS) + 2 * HEAD / width


def length_for(resistance, width):
    return length_of(resistance, width)


def required_span():
    """VREF rise and fall at typical that the top and bottom codes must reach."""
    margin = MISMATCH * VREF_NOM
    up = max((FF_WCS_LOW + margin) / FF_WCS_SCALE, SPAN_MIN * VREF_NOM)
    down = max((SS_BCS_HIGH + margin) / SS_BCS_SCALE, SPAN_MIN * VREF_NOM)
    return up, down


def design():
    """Total resistance per code for equal VREF steps, and the step."""
    fixed = R0 + switch_resistance()
    total_mid = R0 + R_TMID
    step = OVERDRIVE * ((total_mid / fixed) ** EXPONENT - 1) / (CODES - 1 - MIDSCALE)
    levels = [1 + (code - MIDSCALE) * step / OVERDRIVE for code in range(CODES)]
    if min(levels) <= 0:
        raise ValueError("step too large, the bottom codes would need infinite resistance")
    return [total_mid * level ** (-1 / EXPONENT) for level in levels], step


def vref_model(total, total_mid):
    return VREF_NOM - OVERDRIVE + OVERDRIVE * (total_mid / total) ** EXPONENT


def segments(totals):
    """Resistance of segment k, between ladder nodes k + 1 and k."""
    return [totals[code] - totals[code + 1] for code in range(CODES - 1)]


def layout(resistance):
    """Length and parallel count of one segment, on the grid."""
    width = WIDTH
    copies = 1
    while length_for(resistance * copies, width) < LENGTH_MIN:
        copies += 1
    length = round(length_for(resistance * copies, width) / GRID) * GRID
    return length, copies


def netlist(totals):
    lines = [
        "* ASHREF trim ladder",
        "* generated by scripts/gen_trim.py, edit the script and rerun it",
        "",
        ".subckt ashref_trim RB VSS VDD " + " ".join(f"SEL{code}" for code in range(CODES)),
        "",
        f"* rppd ladder, {WIDTH * 1e6:g} um wide as R0, graded for equal VREF steps",
    ]
    for index, resistance in enumerate(segments(totals)):
        top = "RB" if index == CODES - 2 else f"N{index + 1}"
        length, copies = layout(resistance)
        for copy in range(copies):
            suffix = "" if copies == 1 else chr(ord("a") + copy)
            lines.append(f"XR{index}{suffix} {top} N{index} VSS rppd "
                         f"w={WIDTH * 1e6:.3g}u l={length * 1e6:.3f}u")

    lines += ["", "* taps, NMOS carries the current near VSS"]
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
            f"XMIN{code} SELB{code} SEL{code} VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
            f"XMIP{code} SELB{code} SEL{code} VDD VDD sg13_lv_pmos w=1u l=0.13u",
        ]

    lines += ["", "* estimated wire loads, ladder nodes to the switch row"]
    for code in range(CODES - 1):
        lines.append(f"CW{code} N{code} VSS {WIRE_C * 1e15:g}f")
    lines += ["", ".ends ashref_trim", ""]
    return "\n".join(lines)


# take the core's own values once its notes give them
CORE = core_values()
globals().update(CORE)
globals().update(nominal_vref())


def main():
    source = "doc/notes/core.md" if CORE else "plan estimates"
    print(f"core values from {source}: R0 {R0:.0f} ohm, R_tmid {R_TMID:.0f} ohm, "
          f"width {WIDTH * 1e6:g} um, overdrive {OVERDRIVE * 1e3:.1f} mV, exponent {EXPONENT:.2f}")

    totals, step = design()
    up_needed, down_needed = required_span()
    up, down = (CODES - 1 - MIDSCALE) * step, MIDSCALE * step
    print(f"switch {switch_resistance():.0f} ohm at typical")
    print(f"step {step * 1e3:.2f} mV ({step / VREF_NOM * 100:.2f}% of nominal), "
          f"residual {step / 2 / VREF_NOM * 100:.2f}%")
    print(f"span +{up / VREF_NOM * 100:.1f}% / -{down / VREF_NOM * 100:.1f}% of {VREF_NOM:g} V, "
          f"needed +{up_needed / VREF_NOM * 100:.1f}% / -{down_needed / VREF_NOM * 100:.1f}%")

    # check the span and the step
    failures = []
    if up < up_needed - 1e-4:
        level = 1 + up_needed / OVERDRIVE
        fixed = (R0 + R_TMID) * level ** (-1 / EXPONENT)
        failures.append(f"code 31 lifts VREF by {up * 1e3:.1f} mV, not {up_needed * 1e3:.1f}; "
                        f"R0 must fall to {fixed - switch_resistance():.0f} ohm at this R_tmid")
    if down < down_needed:
        failures.append(f"code 0 lowers VREF by {down * 1e3:.1f} mV, not {down_needed * 1e3:.1f}")
    if step / VREF_NOM > STEP_MAX:
        print(f"warning: step {step / VREF_NOM * 100:.2f}% exceeds {STEP_MAX * 100:.1f}%, "
              f"residual up to {step / 2 / VREF_NOM * 100:.2f}%")
    for failure in failures:
        print("error:", failure, file=sys.stderr)

    # write the netlist, then list the segments
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    with open(output, "w") as handle:
        handle.write(netlist(totals))
    print(f"wrote {output}")
    print(" seg  ohm      l/um   copies")
    for index, resistance in enumerate(segments(totals)):
        length, copies = layout(resistance)
        print(f"{index:4d}  {resistance:8.0f}  {length * 1e6:7.3f}  {copies}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
