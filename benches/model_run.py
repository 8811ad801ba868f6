#!/usr/bin/env python3
# ASHREF model bench
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import leaf_cells, preamble, signoff_paths, simulate, spiceinit  # noqa: E402
from measure.model import (body_tc, core_point, inversion_fit, ladder_fit, ladder_length,  # noqa: E402
                           ladder_segments, largest_error, largest_relative, linear_tc, mobility_fit, offset_fit,
                           parse_failures, parse_points, relative_tc, resistor_chain, slope, supply_floor,
                           threshold_fit, unit_ratio)
from measure.params import param, read_params  # noqa: E402
from measure.settle import settle_time  # noqa: E402
from measure.sweep import MeasureError, box_drift_ppm, check_alive, interpolate, ordered, read_columns  # noqa: E402

MIDSCALE = 16
CODES = (16, 8, 0, 24, 31)      # each code starts from the solution of the one before it
PREVIOUS = {8: 16, 0: 8, 24: 16, 31: 24}
BLOCK_TEMPS = "85 -20 -26.25"   # 85, 58.75, 32.5, 6.25 and -20 C
BLOCK_SWEEP = (-20.0, 85.0, 26.25)
SWEEP = (-20.0, 85.0, 2.5)      # C, the whole IP and the model
SUPPLY = (1.08, 1.32)           # V, the specified range
FLOOR_SWEEP = "1.32 0.6 -0.01"
EN_RISE = 1e-6                  # s
STARTUP_RUN = 20e-6             # s
SETTLED_GAP = 2e-3              # V, end of the start-up run against the DC sweep
SETTLE_BAND = 0.01
PARAMS = "model.params"
INCLUDE = "model_params.svh"
MODEL = ROOT / "model/ashref_vref.sv"
TESTBENCH = ROOT / "model/tb/model_tb.sv"


def sel_nodes(code):
    return " ".join("VDD" if tap == code else "0" for tap in range(32))


def core_circuit(header, netlist, code):
    """Core with its ladder at one code, the branch current read at RB."""
    return preamble("ASHREF core and ladder", header, netlist) + [
        "",
        "* supply, enable high in DC and rising at 1 us in the transient",
        "Vsupply VDD 0 {vdd}",
        f"Ven EN 0 DC {{vdd}} PWL(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:.9g} {{vdd}})",
        "",
        "* core, its ladder with one tap closed, the mirror's copies into VSS",
        "Xcore VDD 0 EN VGN 0 0 RB ashref_core",
        "Vsense RB LADDER 0",
        f"Xtrim LADDER 0 VDD {sel_nodes(code)} ashref_trim",
    ]


def control(lines, body):
    return "\n".join(lines + ["", ".control", "set num_threads=1", "set wr_singlescale"] + body
                     + [".endc", ".end"]) + "\n"


def nodeset_from(folder, source, target):
    """Turn the node voltages that wrnodev wrote into a .nodeset file."""
    text = (folder / source).read_text()
    nodesets = re.sub(r"^\.ic\b", ".nodeset", text, flags=re.M)
    if ".nodeset" not in nodesets:
        raise MeasureError(f"{source} holds no node voltages")
    (folder / target).write_text(nodesets)


def core_runs(header, netlist, folder, vr0_typ):
    """VGN, branch current, and total and R0 resistance at each code and temperature."""
    print("core: start-up transient at midscale for the first guess")
    simulate(folder, "core_start", control(core_circuit(header, netlist, MIDSCALE), [
        "save v(vgn)", f"tran 50n {STARTUP_RUN:g}", "wrnodev core_start.ic"]))
    nodeset_from(folder, "core_start.ic", "core_16.nodeset")

    columns = "v(vgn) i(vsense) v(xcore.rtop) v(rb)"
    runs = {}
    for code in CODES:
        start = PREVIOUS.get(code, MIDSCALE)
        lines = core_circuit(header, netlist, code) + [f".include core_{start}.nodeset"]
        simulate(folder, f"core_{code}", control(lines, [
            f"dc temp {BLOCK_TEMPS}", f"wrdata core_{code}.txt {columns}", f"wrnodev core_{code}.ic"]))
        nodeset_from(folder, f"core_{code}.ic", f"core_{code}.nodeset")
        temps, vgn, current, top, bottom = read_columns(folder / f"core_{code}.txt", 5, exact=True)
        check_alive(temps, vgn, [a - b for a, b in zip(top, bottom)], vr0_typ)
        runs[code] = [dict(temp=t, vgn=v, current=i, total=r / i, r0=(r - b) / i)
                      for t, v, i, r, b in zip(temps, vgn, current, top, bottom)]
        middle = runs[code][len(temps) // 2]
        print(f"core code {code:2d}: live at {len(temps)} temperatures, at {middle['temp']:g} C "
              f"VGN {middle['vgn']:.5f} V, {middle['current'] * 1e6:.3f} uA, R {middle['total'] / 1e3:.3f} kOhm")
    return runs


def core_line(header, netlist, folder):
    """VGN against the supply at the corner's temperature, from the live state down to 0.6 V."""
    lines = core_circuit(header, netlist, MIDSCALE) + [".include core_16.nodeset"]
    simulate(folder, "core_line", control(lines, [f"dc vsupply {FLOOR_SWEEP}", "wrdata core_line.txt v(vgn)"]))
    return read_columns(folder / "core_line.txt", 2, exact=True)


def ladder_run(header, netlist, folder, current):
    """Every code of the ladder alone, fed with the core's current, at the block temperatures."""
    lines = preamble("ASHREF trim ladder", header, netlist) + ["", "* one ladder for each code", "Vsupply VDD 0 {vdd}"]
    for code in range(32):
        lines += [f"Iforce{code} 0 RB{code} {current:.6g}", f"Xtrim{code} RB{code} 0 VDD {sel_nodes(code)} ashref_trim"]
    columns = " ".join(f"v(rb{code})" for code in range(32))
    simulate(folder, "ladder", control(lines, [f"dc temp {BLOCK_TEMPS}", f"wrdata ladder.txt {columns}"]))
    table = read_columns(folder / "ladder.txt", 33, exact=True)
    return table[0], [[value / current for value in column] for column in table[1:]]


def pwl_of_temper(points):
    pairs = sorted(points)
    return "pwl(temper, " + ", ".join(f"{t:g}, {v:.9g}" for t, v in pairs) + ")"


def buffer_circuit(header, netlist, midscale):
    """Buffer and bias outputs fed from the core's VGN and its copied currents at each temperature."""
    vgn = pwl_of_temper([(point["temp"], point["vgn"]) for point in midscale])
    iref = pwl_of_temper([(point["temp"], point["current"]) for point in midscale])
    ibuf = pwl_of_temper([(point["temp"], point["current"] / 2) for point in midscale])
    return preamble("ASHREF buffer and bias outputs", header, netlist) + [
        "",
        "* supply, enable, and the core's VGN and copies as they were in the core run",
        "* The sinks' copy has the branch's fingers and the buffer's half of them.",
        "Vsupply VDD 0 {vdd}",
        "Ven EN 0 {vdd}",
        f"Binp INP 0 V = {vgn}",
        f"Biref VDD IREF I = {iref}",
        f"Bibuf VDD IBUF I = {ibuf}",
        "",
        "* bias outputs with their sink loads, buffer in unity gain into the ramp input",
        "Xbias VDD 0 EN IREF IB0 IB1 IB2 IB3 ENI ashref_biasout",
        "Xbuffer VDD 0 ENI INP OUT OUT IBUF ashref_buffer",
        "Xramp OUT 0 ramp_input cload=6.3p",
        "Xsink0 VDD IB0 0 sink_load",
        "Xsink1 VDD IB1 0 sink_load",
        "Xsink2 VDD IB2 0 sink_load",
        "Xsink3 VDD IB3 0 sink_load",
        ".nodeset v(out)=" + f"{midscale[0]['vgn']:.4f}",
    ]


def buffer_runs(header, netlist, folder, midscale):
    """Offset at the block temperatures, then against the supply at the corner's temperature."""
    lines = buffer_circuit(header, netlist, midscale)
    low, high = SUPPLY
    simulate(folder, "buffer", control(lines, [
        f"dc temp {BLOCK_TEMPS}", "wrdata buffer_temp.txt v(out)-v(inp)",
        f"dc vsupply {low} {high} 0.01", "wrdata buffer_line.txt v(out)-v(inp)"]))
    temps, offsets = read_columns(folder / "buffer_temp.txt", 2, exact=True)
    supplies, line = read_columns(folder / "buffer_line.txt", 2, exact=True)
    return list(zip(temps, offsets)), supplies, line


def ip_lines(header, netlist, title):
    return preamble(title, header, netlist) + [
        "",
        "* IP with its drivers and loads, midscale trim (10000)",
    ]


def ip_sweep(header, netlist, folder, vr0_typ):
    """VREF of the whole IP against temperature at midscale, from the live state."""
    low, high, step = SWEEP
    lines = ip_lines(header, netlist, "ASHREF output against temperature") + [
        "Vsupply SUPPLY 0 {vdd}",
        "Xbench SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p",
        ".nodeset v(xbench.xdut.xip.vgn)={vref_nom} v(xbench.xdut.xip.xcore.vgp)={vdd - 0.55}",
    ]
    simulate(folder, "ip_sweep", control(lines, [
        "save v(vref) v(xbench.xdut.xip.xcore.rtop) v(xbench.xdut.xip.rb)",
        f"dc temp {high:g} {low:g} {-step:g}",
        "wrdata ip_sweep.txt v(vref) v(xbench.xdut.xip.xcore.rtop)-v(xbench.xdut.xip.rb)"]))
    temps, vref, vr0 = read_columns(folder / "ip_sweep.txt", 3, exact=True)
    check_alive(temps, vref, vr0, vr0_typ)
    expected = round((high - low) / step) + 1
    if len(temps) != expected:
        raise MeasureError(f"IP sweep has {len(temps)} points, expected {expected}")
    return ordered(temps, vref)


def startup_run(header, netlist, folder):
    """VREF of the whole IP after EN rises at midscale."""
    lines = ip_lines(header, netlist, "ASHREF start-up from enable") + [
        "Vsupply SUPPLY 0 {vdd}",
        f"Ven ENIN 0 PWL(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:.9g} {{vdd}})",
        "Xbench SUPPLY 0 ENIN 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p",
    ]
    simulate(folder, "startup", control(lines, [
        "save v(vref)", f"tran 50n {STARTUP_RUN:g}", "wrdata startup.txt v(vref)"]))
    return read_columns(folder / "startup.txt", 2, exact=True)


def fit(runs, design, ladder, offsets, line, floor, startup_ns, vdd):
    """Model parameters from the block runs."""
    midscale = runs[MIDSCALE]
    temps = [point["temp"] for point in midscale]
    k, segments, width, r0_segments = design["k"], design["segments"], design["width"], design["r0_segments"]

    # ladder: length, heads and switch at each temperature, then their temperature terms
    ladder_temps, resistances = ladder
    lengths, heads = zip(*(ladder_length(segments, code) for code in range(32)))
    per_um, per_head, switch, worst = [], [], [], 0.0
    for index in range(len(ladder_temps)):
        a, b, s, residual = ladder_fit(lengths, heads, [column[index] for column in resistances])
        per_um.append(a)
        per_head.append(b)
        switch.append(s)
        worst = max(worst, residual)
    sheet_per_um, _, _ = relative_tc(ladder_temps, per_um)
    head, head_tc = linear_tc(ladder_temps, per_head)
    switch_27, switch_tc = linear_tc(ladder_temps, switch)
    print(f"ladder: {sheet_per_um:.2f} Ohm/um, heads {head:.1f} Ohm, switch {switch_27:.0f} Ohm, "
          f"worst code off the fit by {worst:.2f} Ohm")

    # R0 at 27 C, as a length of the ladder's rppd
    r0_27, _, _ = relative_tc(temps, [point["r0"] for point in midscale])
    r0_um = (r0_27 - r0_segments * head) / sheet_per_um

    # body temperature terms from R0 and the midscale ladder, each measured whole
    # The per-temperature split of the ladder bends at the hot, fast corner, where the open
    # taps leak, so the body's terms come from the resistance that the core sees at midscale.
    if any(abs(a - b) > 1e-6 for a, b in zip(ladder_temps, temps)):
        raise MeasureError("ladder and core ran at different temperatures")
    length, count = ladder_length(segments, MIDSCALE)
    totals = [point["r0"] + resistances[MIDSCALE][index] for index, point in enumerate(midscale)]
    scale, tc1, tc2 = body_tc(temps, totals, sheet_per_um * (r0_um + length), head * (r0_segments + count),
                              head_tc, switch_27, switch_tc)
    print(f"R0 {r0_27 / 1e3:.4f} kOhm at 27 C, {r0_um:.3f} um of the ladder's rppd; "
          f"R0 and ladder at midscale {(scale - 1) * 100:+.3f}% off their split at 27 C")

    # square law at midscale
    points = [core_point(p["vgn"], p["current"], p["total"], k) for p in midscale]
    vtn_27, vtn_slope, vtn_curve = threshold_fit(temps, [vtn for vtn, _ in points])
    beta_27, mobility_exp, mobility_curve = mobility_fit(temps, [beta for _, beta in points])

    # moderate inversion at the other codes, against the midscale at the same temperature
    shifts = []
    for code in CODES:
        if code == MIDSCALE:
            continue
        for point, middle, (vtn_mid, beta_mid) in zip(runs[code], midscale, points):
            if abs(point["temp"] - middle["temp"]) > 1e-6:
                raise MeasureError(f"code {code} and midscale ran at different temperatures")
            vtn, beta = core_point(point["vgn"], point["current"], point["total"], k)
            shifts.append((point["temp"], math.log(middle["total"] / point["total"]),
                           vtn - vtn_mid, math.log(beta / beta_mid)))
    vtn_inversion, vtn_inversion2, beta_inversion, beta_inversion2 = inversion_fit(shifts)

    # buffer offset and the line slope of core and buffer
    offset_27, offset_tc = offset_fit(offsets)
    core_slope = slope(*line["core"])
    buffer_slope = slope(*line["buffer"])

    return {
        "VTN_27": vtn_27, "VTN_SLOPE": vtn_slope, "VTN_CURVE": vtn_curve,
        "BETA_27": beta_27, "MOBILITY_EXP": mobility_exp, "MOBILITY_CURVE": mobility_curve,
        "VTN_INVERSION": vtn_inversion, "VTN_INVERSION2": vtn_inversion2,
        "BETA_INVERSION": beta_inversion, "BETA_INVERSION2": beta_inversion2,
        "K": k,
        "SHEET_27": sheet_per_um * width, "WIDTH_UM": width, "HEAD_27": head,
        "TC1": tc1, "TC2": tc2, "HEAD_TC": head_tc, "SWITCH": switch_27, "SWITCH_TC": switch_tc,
        "R0_UM": r0_um, "R0_SEGMENTS": r0_segments, "SEGMENT_UM": segments, "MIDSCALE": MIDSCALE,
        "OFFSET": offset_27, "OFFSET_TC": offset_tc, "LINE": core_slope + buffer_slope,
        "VDD_REF": vdd, "VDD_FLOOR": floor, "STARTUP_NS": startup_ns,
    }, {"r0_ohm": r0_27, "current": relative_tc(temps, [point["current"] for point in midscale])[0]}


def sv_value(value):
    if isinstance(value, int):
        return str(value)
    if isinstance(value, list):
        return "'{" + ", ".join(f"{item:.6g}" for item in value) + "}"
    return f"{value:.9g}"


def write_params(folder, params, corner):
    """The parameters as text and as the model's parameter list."""
    text = [f"# model parameters at {corner}, from this run's block simulations"]
    text += [f"{name} = {' '.join(f'{v:.6g}' for v in value) if isinstance(value, list) else sv_value(value)}"
             for name, value in params.items()]
    (folder / PARAMS).write_text("\n".join(text) + "\n")
    overrides = [f"    .{name}({sv_value(value)})" for name, value in params.items()]
    (folder / INCLUDE).write_text("// generated by benches/model_run.py from this run's block simulations\n"
                                  + ",\n".join(overrides) + "\n")


def build_model(folder):
    """Compile the model and its testbench with the run's parameters."""
    build = folder / "model_build"
    if build.exists():
        shutil.rmtree(build)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "model_tb",
               "--Mdir", str(build), f"-I{folder}", "-o", "model_tb", str(MODEL), str(TESTBENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_build.log").write_text(done.stdout + done.stderr)
    binary = build / "model_tb"
    if done.returncode != 0 or not binary.exists():
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "%Error" in line]
        raise MeasureError(f"verilator failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    return binary


def run_model(binary, folder, name, vdd, temps, supplies, codes):
    """Run the compiled testbench over a sweep, refusing any failed self-check."""
    arguments = [f"+vdd={vdd:g}", f"+t_low={temps[0]:g}", f"+t_high={temps[1]:g}", f"+t_step={temps[2]:g}",
                 f"+vdd_low={supplies[0]:g}", f"+vdd_high={supplies[1]:g}", f"+vdd_step={supplies[2]:g}",
                 f"+code_low={codes[0]}", f"+code_high={codes[1]}"]
    done = subprocess.run([str(binary)] + arguments, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise MeasureError(f"model run {name} failed (exit {done.returncode})")
    failures = parse_failures(output)
    if failures:
        checks = [line for line in output.splitlines() if line.startswith("check failed")]
        raise MeasureError(f"model testbench: {failures} failed checks: {'; '.join(checks[:3])}")
    return parse_points(output)


def main():
    header, netlist, folder = signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    vdd = param(read_params(header), "vdd")
    nominal = read_params(ROOT / "benches/common/nominal.param")
    vr0_typ = param(nominal, "vr0_typ")
    print(f"model bench at {corner}, {vdd:g} V")
    spiceinit(folder)

    # design data: ladder segments and the R0 chain in the core that signoff passed
    trim_path = [path for path in leaf_cells(netlist, drawn=False) if path.name == "ashref_trim.spice"]
    if len(trim_path) != 1:
        raise MeasureError("no schematic of the trim ladder")
    segments, width = ladder_segments(trim_path[0].read_text())
    r0_segments, r0_drawn = resistor_chain(netlist.read_text(), "ashref_core", "rtop", "RB")
    core_schematic = ROOT / "spice/ashref_core.spice"
    k = unit_ratio(core_schematic.read_text())
    print(f"ladder: {len(segments)} segments {width:g} um wide; R0: {r0_segments} segments, "
          f"{r0_drawn:.2f} um drawn; K = {k:g} from {core_schematic.relative_to(ROOT)}")
    design = {"k": k, "segments": segments, "width": width, "r0_segments": r0_segments}

    # block runs
    runs = core_runs(header, netlist, folder, vr0_typ)
    supplies, vgn_line = core_line(header, netlist, folder)
    floor = supply_floor(supplies, vgn_line, vdd)
    inside = [(s, v) for s, v in zip(supplies, vgn_line) if SUPPLY[0] - 1e-9 <= s <= SUPPLY[1] + 1e-9]
    print(f"core line: VGN holds within 1% down to {floor:.3f} V")
    middle = min(runs[MIDSCALE], key=lambda point: abs(point["temp"] - 27.0))
    ladder = ladder_run(header, netlist, folder, middle["current"])
    offsets, buffer_supplies, buffer_line = buffer_runs(header, netlist, folder, runs[MIDSCALE])
    print("buffer offset: " + ", ".join(f"{o * 1e3:.3f} mV at {t:g} C" for t, o in offsets))

    # whole IP: temperature sweep and start-up
    temps, vref = ip_sweep(header, netlist, folder, vr0_typ)
    print(f"IP sweep: live at {len(temps)} temperatures, VREF {min(vref):.5f} to {max(vref):.5f} V")
    times, startup = startup_run(header, netlist, folder)
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(corner_temp):
        raise MeasureError("SIGNOFF_TEMP is not set")
    dc_value = interpolate(temps, vref, corner_temp)
    if abs(startup[-1] - dc_value) > SETTLED_GAP:
        raise MeasureError(f"start-up run ends at {startup[-1]:.5f} V, {dc_value:.5f} V in DC: not settled")
    startup_s = settle_time(times, startup, SETTLE_BAND) - EN_RISE
    print(f"start-up: within 1% {startup_s * 1e6:.3f} us after EN, ends {(startup[-1] - dc_value) * 1e3:.3f} mV "
          f"from the DC sweep")

    # parameters
    line = {"core": tuple(zip(*inside)), "buffer": (buffer_supplies, buffer_line)}
    params, extra = fit(runs, design, ladder, offsets, line, floor, startup_s * 1e9, vdd)
    write_params(folder, params, corner)
    print(f"parameters written to {folder / PARAMS}")

    # model at the same temperatures, and at the block runs' codes
    binary = build_model(folder)
    low, high, step = SWEEP
    points = run_model(binary, folder, "model_sweep", vdd, (low, high, step), (vdd, vdd, 1.0), (MIDSCALE, MIDSCALE))
    error, where = largest_error(list(zip(temps, vref)), [(p[0], p[3]) for p in points])
    print(f"model against transistors: worst at {where:g} C")

    # codes: the model's VGN and current against the core runs
    code_error = 0.0
    current_error = 0.0
    for code in CODES:
        modelled = run_model(binary, folder, f"model_code{code}", vdd, BLOCK_SWEEP, (vdd, vdd, 1.0), (code, code))
        offset = [(p[0], p[3] - params["OFFSET"] - params["OFFSET_TC"] * (p[0] - 27.0)) for p in modelled]
        code_error = max(code_error, largest_error([(p["temp"], p["vgn"]) for p in runs[code]], offset)[0])
        ratio = [(p[0], p[4]) for p in modelled]
        current_error = max(current_error, largest_relative([(p["temp"], p["current"]) for p in runs[code]], ratio))
    print(f"model against the core runs at codes {', '.join(map(str, CODES))}: "
          f"VGN within {code_error * 1e3:.3f} mV, current within {current_error * 100:.2f}%")

    print(f"r0_kohm = {extra['r0_ohm'] / 1e3:.4f}")
    print(f"icore_ua = {extra['current'] * 1e6:.4f}")
    print(f"vtn27_mv = {params['VTN_27'] * 1e3:.3f}")
    print(f"offset_mv = {params['OFFSET'] * 1e3:.4f}")
    print(f"startup_us = {startup_s * 1e6:.4f}")
    print(f"code_err_mv = {code_error * 1e3:.4f}")
    print(f"err_mv = {error * 1e3:.4f}")


def table(path, title, rows, columns, cells, fmt):
    """A text table with its origin in the first lines."""
    lines = [f"# {title}", "# generated by benches/model_run.py records; rerun `make model-records` to renew it",
             " ".join([rows[0]] + [str(column) for column in columns])]
    for key, values in cells:
        lines.append(" ".join([f"{key:g}"] + [fmt.format(value) for value in values]))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def records(corner, run, out):
    """VREF and core current over every code, temperature and supply, from a model bench run's parameters."""
    if not (run / INCLUDE).exists():
        raise MeasureError(f"no {INCLUDE} in {run}: run the model bench there first")
    values = {}
    for line in (run / PARAMS).read_text().splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=", 1)
            values[name.strip()] = value.split()
    vdd = float(values["VDD_REF"][0])
    out.mkdir(parents=True, exist_ok=True)
    work = out / f".build_{corner}"
    work.mkdir(exist_ok=True)
    shutil.copy(run / INCLUDE, work / INCLUDE)
    source = f"parameters from the model bench at {corner} ({run})"
    print(f"records at {corner}, {vdd:g} V, {source}")
    binary = build_model(work)

    # every code at every temperature, at the corner's supply
    low, high = -20.0, 85.0
    temps = [low + 5.0 * step for step in range(22)]
    points = run_model(binary, work, "codes", vdd, (low, high, 5.0), (vdd, vdd, 1.0), (0, 31))
    by_code = {(round(p[0], 3), p[2]): p for p in points}
    if len(by_code) != 22 * 32:
        raise MeasureError(f"{len(by_code)} code and temperature points, expected {22 * 32}")
    codes = list(range(32))
    table(out / f"vref_{corner}.txt", f"VREF (V) of the model at {corner}, {vdd:g} V, code across, {source}",
          ["temp_c"], codes, [(t, [by_code[(round(t, 3), c)][3] for c in codes]) for t in temps], "{:.5f}")
    table(out / f"icore_{corner}.txt", f"core branch current (uA) of the model at {corner}, {vdd:g} V, code across, "
          f"{source}", ["temp_c"], codes, [(t, [by_code[(round(t, 3), c)][4] * 1e6 for c in codes]) for t in temps],
          "{:.4f}")

    # supply at midscale
    supplies = [SUPPLY[0] + 0.04 * step for step in range(7)]
    points = run_model(binary, work, "supply", vdd, (low, high, 5.0), (SUPPLY[0], SUPPLY[1], 0.04), (16, 16))
    grid = {(round(p[0], 3), round(p[1], 3)): p[3] for p in points}
    if len(grid) != 22 * 7:
        raise MeasureError(f"{len(grid)} supply and temperature points, expected {22 * 7}")
    table(out / f"supply_{corner}.txt", f"VREF (V) of the model at {corner}, midscale, supply across (V), {source}",
          ["temp_c"], [f"{s:.2f}" for s in supplies],
          [(t, [grid[(round(t, 3), round(s, 3))] for s in supplies]) for t in temps], "{:.5f}")

    # parameters behind the tables
    (out / f"params_{corner}.txt").write_text(
        f"# model parameters at {corner}, copied by benches/model_run.py records from {run / PARAMS}\n"
        + "".join(line + "\n" for line in (run / PARAMS).read_text().splitlines() if not line.startswith("#")))

    # each code at 27 C and its drift
    at27 = {p[2]: p for p in run_model(binary, work, "codes27", vdd, (27.0, 27.0, 1.0), (vdd, vdd, 1.0), (0, 31))}
    summary = []
    for code in codes:
        drift = box_drift_ppm(temps, [by_code[(round(t, 3), code)][3] for t in temps])
        summary.append((code, [at27[code][3], at27[code][4] * 1e6, drift]))
    table(out / f"summary_{corner}.txt", f"each code at {corner}, {vdd:g} V: VREF and core current at 27 C, "
          f"box drift over -20 to 85 C, {source}", ["code"], ["vref_v", "icore_ua", "drift_ppm_per_c"],
          summary, "{:.5f}")
    shutil.rmtree(work)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["records"]:
            parser = argparse.ArgumentParser(description="model records from a model bench run")
            parser.add_argument("records")
            parser.add_argument("corner")
            parser.add_argument("run", type=pathlib.Path, help="run folder of the model bench at that corner")
            parser.add_argument("out", type=pathlib.Path)
            arguments = parser.parse_args()
            records(arguments.corner, arguments.run, arguments.out)
        else:
            main()
    except (MeasureError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
