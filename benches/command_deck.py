"""Shared parts of the command benches: cells, .spiceinit and one ngspice run."""

import os
import pathlib
import re
import subprocess
import tomllib

from measure.sweep import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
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


def leaf_cells(netlist, config=ROOT / "signoff/ashref.toml"):
    """Schematics of the listed cells that the netlist signoff passed does not define."""
    settings = tomllib.loads(config.read_text())
    library = settings["library"]
    paths = {cell: library["schematic"].format(cell=cell) for cell in library["cells"]}
    for entry in settings.get("cell", []):
        if entry["name"] in paths and "schematic" in entry:
            paths[entry["name"]] = entry["schematic"]
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    missing = []
    for cell, path in paths.items():
        if cell.lower() not in defined:
            if not (ROOT / path).exists():
                raise MeasureError(f"no schematic for {cell} at {path}")
            missing.append(ROOT / path)
    return missing


def preamble(title, header, netlist):
    """Title and includes: corner, cells, kit standard cells, nominal values, fixtures and top cell."""
    includes = [header, netlist] + leaf_cells(netlist)
    if STDCELLS not in header.read_text():
        includes.append(STDCELLS)
    includes += [ROOT / "benches/nominal.param", ROOT / "benches/fixtures.inc", ROOT / "spice/ashref.spice"]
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
