#!/usr/bin/env python3
# ASHREF kick recovery
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common.command_deck import (EN_HIGH, EN_RISING, check_gap, live_deck, preamble, settle,  # noqa: E402
                                         signoff_paths, simulate, spiceinit, trim_code, trim_sources)
from benches.post.kick_post import BAND, TIMES, kick_figures  # noqa: E402
from measure.params import param, read_params  # noqa: E402
from measure.sweep import MeasureError  # noqa: E402

IP = "xbench.xdut.xip"
EDGE = 1e-9                 # s, control edges
MAX_STEP = 10e-9            # s, while VREF recovers

# sampling capacitor of the ramp generator and its switch
SWITCH = """
.subckt kick_switch SUPPLY VSS VREF LOW HIGHB KICK KICKB
* holds the plate at VSS while LOW is high
XMlow PLATE LOW VSS VSS sg13_lv_nmos w=2u l=0.13u
* holds the plate at VDD while HIGHB is low
XMhigh PLATE HIGHB SUPPLY SUPPLY sg13_lv_pmos w=4u l=0.13u
* transmission gate of about 20 Ohm in 10 um fingers
XMkickn SWITCHED KICK PLATE VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMkickp SWITCHED KICKB PLATE SUPPLY sg13_lv_pmos w=40u l=0.13u ng=4
* 80 Ohm of rppd brings the path to about 100 Ohm
XRkick SWITCHED VREF VSS rppd w=4u l=1.2u
* 2 pF of MIM
XCkick PLATE VSS cap_cmim w=36.5u l=36.5u
.ends kick_switch
"""


def control(name, initial, changes):
    """PWL source that starts high or low and toggles at each time, with 1 ns edges."""
    levels = ["0", "{vdd}"]
    state = int(initial)
    if not changes:
        return f"V{name} {name.upper()}IN 0 {levels[state]}"
    points = [f"0 {levels[state]}"]
    for at in changes:
        points.append(f"{at:.6g} {levels[state]}")
        state = 1 - state
        points.append(f"{at + EDGE:.6g} {levels[state]}")
    return f"V{name} {name.upper()}IN 0 PWL({' '.join(points)})"


def circuit(header, netlist, cload, code, kicking):
    """The IP with its kick switch; the controls stay at their idle levels unless kicking."""
    trim = " ".join(trim_sources(code))
    if kicking:
        enable = EN_HIGH
        switch = [TIMES["zero"], TIMES["open"], TIMES["vdd"]]
        controls = [control("low", True, [TIMES["release"]]),
                    control("highb", True, [TIMES["hold"], TIMES["release_high"]]),
                    control("kick", False, switch),
                    control("kickb", True, switch)]
    else:
        enable = EN_RISING
        controls = [control("low", True, []), control("highb", True, []),
                    control("kick", False, []), control("kickb", True, [])]
    return preamble("ASHREF kick recovery", header, netlist) + [
        SWITCH,
        f"* supply, enable, trim code {code}",
        "Vsupply SUPPLY 0 {vdd}",
        enable,
        f"Xbench SUPPLY 0 ENIN {trim} VREF ashref_testbed cload={cload}",
        "",
        "* switch controls through kit buffers",
        *controls,
        "Xdrive_low LOWIN LOW SUPPLY 0 logic_drive",
        "Xdrive_highb HIGHBIN HIGHB SUPPLY 0 logic_drive",
        "Xdrive_kick KICKIN KICK SUPPLY 0 logic_drive",
        "Xdrive_kickb KICKBIN KICKB SUPPLY 0 logic_drive",
        "Xkick SUPPLY 0 VREF LOW HIGHB KICK KICKB kick_switch",
    ]


def kick_deck(lines, vr0_typ, idd_min, length):
    """Operating point from the settled nodes, then both kicks if the core is alive."""
    return live_deck(lines, IP, vr0_typ, [
        f"save v(vref) v({IP}.xcore.rtop) v({IP}.rb)",
        f"tran {MAX_STEP:g} {length:g} 0 {MAX_STEP:g}",
        f"wrdata kick.txt v(vref) v({IP}.xcore.rtop)-v({IP}.rb)",
    ], supply="vsupply", idd_min=idd_min)


def main():
    header, netlist, folder = signoff_paths()
    cload = os.environ.get("SIGNOFF_CLOAD", "6.3p")
    code = trim_code()
    nominal = read_params(ROOT / "benches/common/nominal.param")
    vr0_typ = param(nominal, "vr0_typ")
    print(f"kick recovery at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')} with {cload} on VREF, "
          f"code {code}, band {BAND * 1e3:g} mV")

    # start the part from EN and keep its settled state
    spiceinit(folder)
    begun = time.monotonic()
    settled = settle(folder, circuit(header, netlist, cload, code, kicking=False))
    print(f"settle run took {time.monotonic() - begun:.1f} s")

    # kick the settled part from the operating point
    begun = time.monotonic()
    length = TIMES["end"]
    lines = circuit(header, netlist, cload, code, kicking=True)
    log = simulate(folder, "kick", kick_deck(lines, vr0_typ, param(nominal, "icore_typ"), length))
    print(f"kick run took {time.monotonic() - begun:.1f} s")
    check_gap(log, settled)
    kick_figures(folder / "kick.txt", vr0_typ)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"kick recovery failed: {error}", file=sys.stderr)
        sys.exit(1)
