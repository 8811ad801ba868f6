#!/usr/bin/env python3
# ASHREF trim decoder flow
import argparse
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow import FlowError, read_run  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="run the decoder through the stock flow and print its figures")
    parser.add_argument("--read", metavar="FOLDER", help="only read the figures of an earlier run in FOLDER")
    return parser.parse_args()


def run_flow(folder):
    start = time.monotonic()
    status = subprocess.run([str(ROOT / "scripts/flow.sh"), str(folder)], cwd=ROOT).returncode
    if status:
        raise FlowError(f"scripts/flow.sh stopped with exit status {status}")
    print(f"flow finished in {time.monotonic() - start:.0f} s")


def main():
    options = arguments()
    if options.read:
        folder = pathlib.Path(options.read).resolve()
    else:
        if "SIGNOFF_DIR" not in os.environ:
            raise FlowError("SIGNOFF_DIR is not set")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        run_flow(folder)

    # read both corners and the layout checks
    figures = read_run(folder)
    for corner, slacks in figures["timings"].items():
        print(f"{corner} corner: setup slack {slacks['setup']:.4f} ns, hold slack {slacks['hold']:.4f} ns")
    route, klayout = figures["route"], figures["klayout"]
    print(f"detailed route {route['router']}, antenna nets {route['antenna']}, KLayout {klayout['klayout']}")
    if klayout["density_rules"]:
        print(f"left to the chip's fill: {' '.join(klayout['density_rules'])}")

    # print the figures
    (setup, setup_corner), (hold, hold_corner) = figures["worst"]["setup"], figures["worst"]["hold"]
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
