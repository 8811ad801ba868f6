"""Shared parts of the command benches: cells, .spiceinit and one ngspice run."""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

from measure.sweep import MeasureError, read_columns

ROOT = pathlib.Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = [f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return tuple(pathlib.Path(os.environ[name]).resolve()
                     for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from missing


# Run with this flag, a command bench takes every other drawn block from the netlist that
# `make extracted` wrote with signoff's own extraction, because signoff hands a command bench
# its one cell alone. Without it the other blocks come from their schematics.
DRAWN = "--drawn"


def leaf_cells(netlist, config=ROOT / "signoff/ashref.toml", drawn=None):
    """Netlists of the listed cells that the netlist signoff passed does not define: the
    extracted netlist of a drawn cell when drawn is set, otherwise the schematic."""
    if drawn is None:
        drawn = DRAWN in sys.argv[1:]
    settings = tomllib.loads(config.read_text())
    library = settings["library"]
    paths = {cell: library["schematic"].format(cell=cell) for cell in library["cells"]}
    layouts = {}
    for entry in settings.get("cell", []):
        if entry["name"] in paths and "schematic" in entry:
            paths[entry["name"]] = entry["schematic"]
        if entry["name"] in paths and entry.get("layout"):
            layouts[entry["name"]] = entry["layout"]
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    missing = []
    for cell, path in paths.items():
        if cell.lower() in defined:
            continue
        if not (ROOT / path).exists():
            raise MeasureError(f"no schematic for {cell} at {path}")
        if drawn and cell in layouts:
            missing.append(extracted_netlist(cell, ROOT / layouts[cell], ROOT / path))
        else:
            missing.append(ROOT / path)
    return missing


def extracted_netlist(cell, layout, schematic):
    """The extracted netlist of a drawn cell, refused when its layout or schematic is newer."""
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        raise MeasureError(f"no extracted netlist for {cell} at {extracted}; run make extracted")
    for source in (layout, schematic):
        if not source.is_file():
            raise MeasureError(f"no {source} for {cell}")
        if source.stat().st_mtime > extracted.stat().st_mtime:
            raise MeasureError(f"{extracted} is older than {source}; run make extracted")
    return extracted


def preamble(title, header, netlist):
    """Title and includes: corner, cells, kit standard cells, nominal values, fixtures and top cell."""
    includes = [header, netlist] + leaf_cells(netlist)
    if STDCELLS not in header.read_text():
        includes.append(STDCELLS)
    includes += [ROOT / "benches/common/nominal.param", ROOT / "benches/common/fixtures.inc",
                 ROOT / "spice/ashref.spice"]
    return [title] + [f'.include "{path}"' for path in includes]


def spiceinit(folder):
    lines = [f"osdi '{path}'" for path in OSDI] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text):
    """Run one deck in the folder, raising on any ngspice error."""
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


# threshold shifts on named devices, for the threshold and start-up sense benches
SHIFT_ECHO = "first device shifted by"


def delvto_shift(devices, shift):
    """Control lines that move every device's delvto by shift on top of its own, and print the first."""
    if not devices:
        raise MeasureError("no device to shift")
    lines = []
    for index, device in enumerate(devices):
        lines += [f"let base{index} = @{device}[delvto]",
                  f"alter @{device}[delvto] = base{index} + {shift:.6g}"]
    return lines + [f"let first = @{devices[0]}[delvto] - base0", f"echo {SHIFT_ECHO} $&first V"]


def check_shift(log, shift):
    """Raise unless the run printed the first device's shift once, within 1 uV of shift."""
    applied = [line for line in log.splitlines() if line.startswith(SHIFT_ECHO)]
    try:
        value = float(applied[0][len(SHIFT_ECHO):].split()[0]) if len(applied) == 1 else None
    except (IndexError, ValueError):
        value = None
    if value is None or abs(value - shift) > 1e-6:
        raise MeasureError(f"the shift of {shift:g} V did not reach the devices: {applied}")


# settled start, for analyses that the whole IP can't solve from scratch at the slow corner
SETTLE = 20e-6              # s, EN rises at 1 us
GAP_MAX = 5e-3              # V, operating point against the transient's end
LIVE = (0.3, 0.95)          # V, a dead core or a railed buffer falls outside


def trim_sources(code, high="SUPPLY", low="0"):
    """Nodes for the five trim inputs of a testbed, bit 0 first."""
    if not 0 <= code <= 31:
        raise MeasureError(f"trim code {code} is outside 0 to 31")
    return [high if code >> bit & 1 else low for bit in range(5)]


# EN rising at 1 us for the settling run, and held high for the analyses that start from its end
EN_RISING = "Ven ENIN 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})"
EN_HIGH = "Ven ENIN 0 {vdd}"


def testbed(title, header, netlist, supply, enable, cload="6.3p", code=16):
    """The IP in its testbed with its drivers and loads, fed by the given supply and enable sources."""
    trim = " ".join(trim_sources(code))
    return preamble(title, header, netlist) + [
        "",
        f"* supply, enable, trim code {code}",
        supply,
        enable,
        f"Xbench SUPPLY 0 ENIN {trim} VREF ashref_testbed cload={cload}",
    ]


def trim_code(default=16):
    """Trim code that signoff passes (--at trimcode=0), midscale otherwise."""
    text = os.environ.get("SIGNOFF_TRIMCODE", str(default))
    try:
        code = float(text)
    except ValueError as error:
        raise MeasureError(f"trim code {text!r} is not a number") from error
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"trim code {text!r} is not a whole number from 0 to 31")
    return int(code)


def settle_deck(lines, probe="v(vref)", length=SETTLE):
    """Bring the part up from EN and write every node at the end."""
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        f"save {probe}",
        f"tran 100n {length:g}",
        f"wrdata settle.txt {probe}",
        "wrnodev settled.ic",
        ".endc",
        ".end",
    ]) + "\n"


def settle(folder, lines, probe="v(vref)", length=SETTLE):
    """Run the start-up transient and turn its last state into settled.nodeset; return the final VREF."""
    simulate(folder, "settle", settle_deck(lines, probe, length))
    _, vref = read_columns(folder / "settle.txt", 2)
    if not LIVE[0] < vref[-1] < LIVE[1]:
        raise MeasureError(f"VREF is {vref[-1]:.4f} V after {length * 1e6:g} us, the part did not come up")
    print(f"settled at VREF {vref[-1]:.5f} V")

    # use the settled state as the operating point's starting guess
    settled = (folder / "settled.ic").read_text()
    nodesets = re.sub(r"^\.ic\b", ".nodeset", settled, flags=re.M)
    if ".nodeset" not in nodesets:
        raise MeasureError("no node voltages were written after the transient")
    (folder / "settled.nodeset").write_text(nodesets)
    return vref[-1]


def live_check(ip, vr0_typ, supply=None, idd_min=None):
    """Control lines that print the operating point and open an if block that holds only for a live core.

    The caller adds the analysis, then `else`, its message and `end`.
    """
    lines = [
        "op",
        "let vref_op = v(vref)",
        f"let vr0_op = v({ip}.xcore.rtop) - v({ip}.rb)",
        "echo operating point VREF $&vref_op V, R0 drop $&vr0_op V",
    ]
    dead = f"(vref_op < {LIVE[0]}) | (vref_op > {LIVE[1]}) | (vr0_op < {0.25 * vr0_typ:.6g})"
    if supply:
        lines += [f"let idd_op = -i({supply})",
                  "echo operating point supply current $&idd_op A"]
        dead += f" | (idd_op < {idd_min:.6g})"
    return lines + [f"if {dead}",
                    "  echo the core is not alive at the operating point"]


def live_deck(lines, ip, vr0_typ, analysis, nodesets="settled.nodeset", supply=None, idd_min=None,
              before=(), single_scale=True):
    """Deck that starts from the nodesets, proves the core live at the operating point, then runs the analysis."""
    return "\n".join(lines + [
        f".include {nodesets}",
        ".control",
        "set num_threads=1",
        *(["set wr_singlescale"] if single_scale else []),
        *before,
        *live_check(ip, vr0_typ, supply, idd_min),
        "else",
        *[f"  {line}" for line in analysis],
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def check_gap(log, settled):
    """VREF at the operating point against the settled transient, raising on a gap or a dead core."""
    if "the core is not alive at the operating point" in log:
        raise MeasureError("the core is not alive at the operating point, no figure")
    found = re.search(r"operating point VREF (\S+) V", log)
    if not found:
        raise MeasureError("the run printed no operating point")
    gap = abs(float(found.group(1)) - settled)
    print(f"operating point {gap * 1e3:.3f} mV from the settled VREF")
    if gap > GAP_MAX:
        raise MeasureError(f"operating point is {gap * 1e3:.1f} mV from the settled state")
    return float(found.group(1))
