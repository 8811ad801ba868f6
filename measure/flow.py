"""Trim decoder flow figures."""

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.sweep import MeasureError

DESIGN = "ashref_trimdec"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
NUMBER = r"(\d+)"


class FlowError(MeasureError):
    """A flow run or report that can't give a figure."""


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def sections(text):
    """Split a timing report at its '== NAME' markers."""
    parts = {}
    name = None
    for line in text.splitlines():
        if line.startswith("=="):
            words = line[2:].split()
            if not words:
                raise FlowError("unnamed section in the report")
            name = words[0]
            if name in parts:
                raise FlowError(f"section {name} appears twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return {key: "\n".join(lines) for key, lines in parts.items()}


def slack_of(section, check):
    found = SLACK.findall(section)
    if "No paths found" in section or not found:
        raise FlowError(f"no {check} path in the report")
    if len(found) != 1:
        raise FlowError(f"{len(found)} {check} slacks in the report, expected one")
    value, verdict = found[0]
    if value.startswith("-") != (verdict == "VIOLATED"):
        raise FlowError(f"{check} slack {value} is marked {verdict}")

    # Give a violation printed as -0.0000 the report's last digit, so that it can't pass as zero.
    if verdict == "VIOLATED":
        return min(float(value), -1e-4)
    return float(value)


def read_timing(text, corner):
    """Setup and hold slack in ns from the routed timing report of one corner."""
    for line in text.splitlines():
        if line.startswith(("Error", "[ERROR")):
            raise FlowError(f"timing run failed: {line.strip()}")
        if line.startswith(("Warning", "[WARNING")):
            raise FlowError(f"timing run warned: {line.strip()}")
    parts = sections(text)
    for name in ("corner", "parasitics", "constraints", "setup", "hold", "end"):
        if name not in parts:
            raise FlowError(f"timing report has no {name} section")

    # check the corner, the units and the parasitics
    header = re.search(r"^== corner (\S+)\s*$", text, re.M)
    named = header.group(1) if header else "unnamed"
    if named != corner:
        raise FlowError(f"report is of the {named} corner, expected {corner}")
    if not re.search(r"^\s*time 1ns\s*$", parts["corner"], re.M):
        raise FlowError("report does not give its times in ns")
    for kind in ("unannotated", "partially unannotated"):
        count = re.search(rf"^Found {NUMBER} {kind} drivers\.$", parts["parasitics"], re.M)
        if not count:
            raise FlowError(f"no count of {kind} drivers, so the parasitics are unread")
        if int(count.group(1)):
            raise FlowError(f"{count.group(1)} {kind} drivers, so the parasitics are incomplete")

    # refuse anything that check_setup lists
    if parts["constraints"].strip():
        raise FlowError(f"constraint check at {corner}: {parts['constraints'].strip().splitlines()[0]}")

    return {"setup": slack_of(parts["setup"], "setup"), "hold": slack_of(parts["hold"], "hold")}


def worst(timings):
    """Worst setup and hold slack over the corners, each with the corner it came from."""
    missing = [corner for corner in CORNERS if corner not in timings]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    result = {}
    for check in ("setup", "hold"):
        corner = min(CORNERS, key=lambda name: timings[name][check])
        result[check] = (timings[corner][check], corner)
    return result


def read_route(log, drc_report):
    """Violations of the final detailed route and antenna nets left after it."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed route did not complete")
    counts = re.findall(rf"^\[INFO DRT-0199\]\s+Number of violations = {NUMBER}\.$", log, re.M)
    if not counts:
        raise FlowError("the route log has no count of violations")
    router = int(counts[-1])

    # The report holds the last iteration's violations, so it must agree with the log.
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != router:
        raise FlowError(f"the route log counts {router} violations and its report lists {listed}")

    # take the last antenna check, run after any repair
    antennas = re.findall(rf"^\[INFO ANT-0002\] Found {NUMBER} net violations\.$", log, re.M)
    if not antennas:
        raise FlowError("the route log has no antenna check")
    return {"router": router, "antenna": int(antennas[-1])}


def read_klayout(text):
    """Violations in the KLayout DRC database, less the global density rules.

    The density and coverage rules are judged over the whole chip, whose own fill meets them,
    so they are returned apart and not counted.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC database is not XML: {error}") from error
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise FlowError("DRC database has no categories or items")
    if root.findtext("top-cell") != DESIGN:
        raise FlowError(f"DRC database is of cell {root.findtext('top-cell')}, expected {DESIGN}")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            descriptions[name] = category.findtext("description") or ""

    counted, density = 0, set()
    for item in root.find("items"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"DRC item of unknown rule {name!r}")
        try:
            multiplicity = int(item.findtext("multiplicity") or 1)
        except ValueError as error:
            raise FlowError(f"DRC item of {name} has a garbled multiplicity") from error
        if re.search(r"\bdensity\b|\bcoverage ratio\b", descriptions[name], re.I):
            density.add(name)
        else:
            counted += multiplicity
    return {"klayout": counted, "density_rules": sorted(density)}


def run_paths(folder):
    folder = Path(folder)
    stage = f"ihp-sg13g2/{DESIGN}/base"
    return {
        "route_log": folder / "logs" / stage / "5_2_route.log",
        "route_drc": folder / "reports" / stage / "5_route_drc.rpt",
        "klayout_drc": folder / "reports" / stage / "6_drc.lyrdb",
        **{f"timing_{corner}": folder / f"timing_{corner}.rpt" for corner in CORNERS},
    }


def read_run(folder):
    """Every figure of one run of scripts/flow.sh."""
    paths = run_paths(folder)
    timings = {corner: read_timing(read_text(paths[f"timing_{corner}"]), corner) for corner in CORNERS}
    route = read_route(read_text(paths["route_log"]), read_text(paths["route_drc"]))
    klayout = read_klayout(read_text(paths["klayout_drc"]))
    return {
        "timings": timings,
        "worst": worst(timings),
        "route": route,
        "klayout": klayout,
        "violations": route["router"] + route["antenna"] + klayout["klayout"],
    }
