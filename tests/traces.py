"""Traces that the measurement tests write into their temporary folders, and the figures read back."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

KICK_STEP = 10e-9           # s, as the kick bench's maximum step
KICK_POINTS = 671           # 0 to 6.7 us
KICK_ZERO = 0.3e-6          # s, kick from VSS
KICK_VDD = 3.7e-6           # s, kick from VDD
RING_ZERO = [-0.05, 0.03, -0.018, 0.011, -0.006]     # V, turning points after the kick from VSS
RING_VDD = [0.04, -0.025, 0.015, -0.009, 0.005]      # V, turning points after the kick from VDD
RING_HALF = 100e-9          # s between turning points
PSRR_FREQUENCIES = [10 ** (1 + index / 20) for index in range(141)]   # 10 Hz to 100 MHz, 20 a decade


def write_rows(path, rows, digits=8):
    """Rows of numbers in the column layout of ngspice's wrdata."""
    path.write_text("".join(" " + "  ".join(f"{value:.{digits}e}" for value in row) + " \n" for row in rows))
    return path


def kick_trace(path, case="recovers"):
    """VREF and the R0 drop around a kick of -50 mV (tau 0.2 us) and one of +40 mV (tau 0.3 us).

    never_returns leaves 5 mV after the second kick, not_settled still falls by 2 mV/us until the
    first kick, and dead_core sits at 0.678 V with no drop across R0. ringing replaces each decay
    by straight lines through the RING_ turning points, the first of them 10 ns after the kick.
    """
    rows = []
    for index in range(KICK_POINTS):
        time = index * KICK_STEP
        if case == "dead_core":
            rows.append((time, 0.678, 0.0004))
            continue
        vref = 0.647
        if case == "ringing":
            rows.append((time, vref + ring(time, KICK_ZERO, RING_ZERO) + ring(time, KICK_VDD, RING_VDD), 0.1))
            continue
        if time >= KICK_ZERO:
            vref -= 0.05 * math.exp(-(time - KICK_ZERO) / 0.2e-6)
        elif case == "not_settled":
            vref = 0.6476 - 2e3 * time
        if time > KICK_VDD + 1e-12:
            vref += 0.04 * math.exp(-(time - KICK_VDD) / 0.3e-6)
            if case == "never_returns":
                vref += 0.005
        rows.append((time, vref, 0.1))
    return write_rows(path, rows)


def ring(time, start, turns):
    """Offset on straight lines from zero at start through each turning point and back to zero."""
    points = [(start, 0.0), (start + KICK_STEP, turns[0])]
    points += [(start + KICK_STEP + RING_HALF * index, turn) for index, turn in enumerate(turns[1:], 1)]
    points.append((points[-1][0] + RING_HALF, 0.0))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return 0.0


def psrr_trace(path, case="single_scale"):
    """VREF's transfer 0.01 (1 + jf/10 kHz) and VGN's -45 dB with a pole at 1 MHz, 10 Hz to 100 MHz.

    six_columns repeats the frequency before each transfer, as wrdata does without wr_singlescale,
    dead gives zero transfers, garbled cuts its eleventh line short, and to_10meg stops at 10 MHz.
    """
    vgn = 10 ** (-45 / 20)
    rows = []
    for frequency in PSRR_FREQUENCIES:
        pole = frequency / 1e6
        vref = (0.01, 0.01 * frequency / 1e4)
        core = (vgn / (1 + pole ** 2), -vgn * pole / (1 + pole ** 2))
        if case == "dead":
            rows.append((frequency, 0.0, 0.0, 0.0, 0.0))
        elif case == "six_columns":
            rows.append((frequency, *vref, frequency, *core))
        else:
            rows.append((frequency, *vref, *core))
    if case == "to_10meg":
        rows = rows[:121]
    if case == "garbled":
        rows = [(frequency, 0.01, 0.0, 0.0056, 0.0) for frequency in PSRR_FREQUENCIES[:10]]
        rows.append((PSRR_FREQUENCIES[10], 0.01, 0.0))
    return write_rows(path, rows)


def trimmed_sweeps(folder, dead=False):
    """Sweeps outwards from 27 C of a part drifting 100 ppm/C, the cold one dead below 0 C if asked."""
    hot = [27.5 + 2.5 * index for index in range(24)]
    cold = [25 - 2.5 * index for index in range(19)]

    def row(temp):
        if dead and temp <= 0:
            return (temp, 0.678, 0.002)
        return (temp, 0.647 * (1 + 100e-6 * (temp - 27)), 0.08 + 0.00016 * (temp - 27))

    return (write_rows(folder / "trimmed_hot.txt", [row(temp) for temp in hot]),
            write_rows(folder / "trimmed_cold.txt", [row(temp) for temp in cold]))


def run_post(script, folder):
    """Run a post-script of benches/post on a run folder, as signoff does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / script)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(output):
    """The figures printed as "name = number", as numbers."""
    found = {}
    for line in output.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name] = float(value)
    return found
