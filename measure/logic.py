"""Logic bench logs: counts, flagged lines and the gate netlist without supply pins."""

import re

from measure.sweep import MeasureError

POWER_PIN = re.compile(r"\.(VDD|VSS)\(\s*\w+\s*\)")
UNKNOWN_OUTPUTS = re.compile(r": (\d+) outputs unknown")


def read_count(text, name):
    """The one count printed as 'name = N', refusing a missing, repeated or garbled line."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = []
    for line in text.splitlines():
        found = pattern.match(line)
        if not found:
            continue
        value = found.group(1).strip()
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"garbled count: {line.strip()!r}")
        values.append(int(value))
    if not values:
        raise MeasureError(f"no line gives {name}")
    if len(values) > 1:
        raise MeasureError(f"{name} is printed {len(values)} times")
    return values[0]


def flagged(text, tag):
    """Lines that a testbench began with the tag."""
    return [line.strip() for line in text.splitlines() if line.startswith(tag + " ")]


def read_bench(text):
    """Checks run, failures and the failure lines of the Verilator bench's log."""
    checks = read_count(text, "checks")
    failures = read_count(text, "failures")
    lines = flagged(text, "FAIL")
    if checks == 0:
        raise MeasureError("the bench ran no checks")
    if failures != len(lines):
        raise MeasureError(f"{failures} failures counted, {len(lines)} reported")
    if failures > checks:
        raise MeasureError(f"{failures} failures in {checks} checks")
    return checks, failures, lines


def outputs_in(lines):
    """Sum of the unknown outputs that flagged lines name."""
    total = 0
    for line in lines:
        found = UNKNOWN_OUTPUTS.search(line)
        if not found:
            raise MeasureError(f"no output count in {line!r}")
        total += int(found.group(1))
    return total


def read_reset(text):
    """Steps, unknown outputs, wrong steps and the flagged lines of one reset test's log."""
    steps = read_count(text, "steps")
    unknown = read_count(text, "unknown_outputs")
    wrong = read_count(text, "wrong_steps")
    unknown_lines = flagged(text, "UNKNOWN")
    wrong_lines = flagged(text, "WRONG")
    if steps == 0:
        raise MeasureError("the reset test took no steps")
    if unknown != outputs_in(unknown_lines):
        raise MeasureError(f"{unknown} unknown outputs counted, {outputs_in(unknown_lines)} reported")
    if wrong != len(wrong_lines):
        raise MeasureError(f"{wrong} wrong steps counted, {len(wrong_lines)} reported")
    if wrong > steps:
        raise MeasureError(f"{wrong} wrong steps in {steps}")
    info = flagged(text, "INFO")
    if not info:
        raise MeasureError("no power-up line")
    return steps, unknown, wrong, unknown_lines + wrong_lines, info


def without_supplies(netlist):
    """The gate netlist with its cells' VDD and VSS pins left out, for the kit's powerless models."""
    count = len(POWER_PIN.findall(netlist))
    if count == 0:
        raise MeasureError("no supply pins in the gate netlist")
    text = re.sub(r"\s*" + POWER_PIN.pattern + r"\s*,", "", netlist)
    text = re.sub(r",\s*" + POWER_PIN.pattern, "", text)
    if POWER_PIN.search(text):
        raise MeasureError("supply pins left in the gate netlist")
    return text, count
