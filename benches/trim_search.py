#!/usr/bin/env python3
# ASHREF trim search bench
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError, read_columns  # noqa: E402
from measure.trim import CODES, check_inside, check_values, sample_at, search, steps  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = [f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]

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


def leaf_cells(netlist, config=ROOT / "signoff/ashref.toml"):
    """Schematics of the listed cells that the netlist signoff passed does not define."""
    settings = tomllib.loads(config.read_text())
    library = settings["library"]
    paths = {cell: library["schematic"].format(cell=cell) for cell in library["cells"]}
    for entry in settings.get("cell", []):
        if entry["name"] in paths and "schematic" in entry:
            paths[entry["name"]] = entry["schematic"]
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I))
    missing = []
    for cell, path in paths.items():
        if cell.lower() not in {name.lower() for name in defined}:
            if not (ROOT / path).exists():
                raise MeasureError(f"no schematic for {cell} at {path}")
            missing.append(ROOT / path)
    return missing


def circuit(header, netlist, order):
    includes = [header, netlist] + leaf_cells(netlist)
    if STDCELLS not in header.read_text():
        includes.append(STDCELLS)
    includes += [ROOT / "benches/nominal.param", ROOT / "benches/fixtures.inc", ROOT / "spice/ashref.spice"]
    lines = ["ASHREF trim search"] + [f'.include "{path}"' for path in includes]
    lines += [
        "",
        "* supply through 1 ohm, logic from its own rail",
        "Vsupply SUPPLY 0 {vdd}",
        "Rsupply SUPPLY VDD 1",
        "Vlogic VDDL 0 {vdd}",
        "",
        "* enable and trim through kit buffers",
        f"Ven ENIN 0 PWL(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:.9g} {{vdd}})",
        "Xen ENIN EN VDDL 0 logic_drive",
    ]
    for bit in range(5):
        lines += [f"Vtrim{bit} TRIMIN{bit} 0 {bit_source(bit, order)}",
                  f"Xtrim{bit} TRIMIN{bit} TRIM{bit} VDDL 0 logic_drive"]
    lines += [
        "",
        "* IP with its loads",
        "Xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IB0 IB1 IB2 IB3 ashref",
        "Xramp VREF 0 ramp_input cload=6.3p",
    ] + [f"Xsink{index} VDD IB{index} 0 sink_load" for index in range(4)]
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


def spiceinit(folder):
    lines = [f"osdi '{path}'" for path in OSDI] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line or "source stepping failed" in line.lower()]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice {name} run failed (exit {done.returncode}): {'; '.join(bad[:3])}")
    return log


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        print(f"trim search: {missing} is not set", file=sys.stderr)
        return 2

    try:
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
