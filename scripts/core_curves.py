#!/usr/bin/env python3
# ASHREF core curves for the trim ladder
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "runs/crossings.toml"
CORNERS = ["typical", "slow", "fast", "ss_bcs_cold", "ff_low_hot", "ff_wcs_hot", "sf_cold", "fs_cold"]
LENGTHS = [0.5, 5, 10, 15, 20, 30, 43.7, 55, 70, 90, 110, 130, 160, 200]
MISMATCH = "runs/results/mismatch-vref-slow.txt"
OUTPUT = "runs/core_curves.txt"


def r0_length(path="spice/ashref_core.spice"):
    """Drawn length of R0, the sum of its segments."""
    text = open(os.path.join(ROOT, path), encoding="utf-8").read()
    lengths = re.findall(r"^XR0_\d+ .* rppd w=1u l=([0-9.]+)u", text, re.M)
    if not lengths:
        raise SystemExit(f"error: no R0 segments in {path}")
    return sum(float(length) for length in lengths)


def midscale_length(path="benches/design/core_ztc.sp"):
    text = open(os.path.join(ROOT, path), encoding="utf-8").read()
    match = re.search(r"^\.param rtmid_len = ([0-9.]+)u", text, re.M)
    if not match:
        raise SystemExit(f"error: no rtmid_len in {path}")
    return float(match.group(1))


def mismatch_sigma(path=MISMATCH):
    """Sigma of dev_pct in the slow-corner mismatch run, and its sample count."""
    text = open(os.path.join(ROOT, path), encoding="utf-8").read()
    match = re.search(r"^vref slow mismatch: .*dev_pct=[-0-9.e]+\.\.[-0-9.e]+\(sigma ([0-9.e-]+)\)", text, re.M)
    command = re.search(r"^command (.*)$", text, re.M)
    if not match or not command:
        raise SystemExit(f"error: {path} gives no sigma of dev_pct")
    return float(match.group(1)), command.group(1)


def run_corner(corner, jobs):
    """VGN at 27 C for every ladder length at one corner."""
    lengths = ",".join(f"{length:g}u" for length in LENGTHS)
    command = ["signoff", "sim", CONFIG, "core_ztc", "--corner", corner, "--samples", "0",
               "--at", f"rtmid_len={lengths}", "-j", str(jobs), "--out", f"build/core_curves/{corner}"]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for match in re.finditer(r"^core_ztc \S+ rtmid_len=([0-9.]+)u: .*vgn_27=([0-9.e-]+)", result.stdout, re.M):
        found[float(match.group(1))] = float(match.group(2))
    missing = [length for length in LENGTHS if length not in found]
    if missing:
        sys.stdout.write(result.stdout[-3000:])
        raise SystemExit(f"error: no vgn_27 at {corner} for ladder lengths {missing}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sigma-only", action="store_true",
                        help="keep the curves of the present file and take a new mismatch sigma")
    arguments = parser.parse_args()

    sigma, sigma_command = mismatch_sigma()
    lines = [
        "# ASHREF core curves for the trim ladder",
        "# Written by scripts/core_curves.py (make core-curves), which runs the core_ztc bench on the",
        f"# extracted core with {CONFIG} at every corner below; scripts/gen_trim.py reads this file.",
        "# Each curve line gives the corner, the length of the 1 um rppd below RB (um) and VGN at 27 C (V).",
        f"# The mismatch sigma is the dev_pct sigma of {MISMATCH}, made by: {sigma_command}",
        f"r0_um {r0_length():g}",
        f"rtmid_um {midscale_length():g}",
        f"mismatch_sigma_pct {sigma:g}",
    ]
    # keep the curves as run, or run every corner again
    if arguments.sigma_only:
        kept = open(os.path.join(ROOT, OUTPUT), encoding="utf-8").read()
        curves = [line for line in kept.splitlines() if line.startswith("curve ")]
        if not curves:
            raise SystemExit(f"error: {OUTPUT} holds no curves to keep")
        lines += curves
    else:
        for corner in CORNERS:
            for length, value in sorted(run_corner(corner, arguments.jobs).items()):
                lines.append(f"curve {corner} {length:g} {value:.5f}")
    with open(os.path.join(ROOT, OUTPUT), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
