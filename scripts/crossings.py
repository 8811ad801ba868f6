#!/usr/bin/env python3
# ASHREF crossings and mismatch cases
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "runs/results"
RUNS = ROOT / "build/crossings"
NOTES = ROOT / "doc/notes/crossings.md"
BEGIN = "<!-- tables written by scripts/crossings.py table from runs/results, do not edit -->"
END = "<!-- end of tables -->"

CROSSINGS = ["ss_bcs_cold", "ff_low_hot", "ff_wcs_hot", "sf_cold", "fs_cold"]
SHORT = {  # bench: extra arguments and the rows that judge it
    "vref": ("--samples 0", ["vref_corners"]),
    "line": ("--samples 0", ["line_regulation"]),
    "startup": ("--samples 0", ["startup_crossings", "startup_off"]),
    "stability": ("--samples 0 --at cload=2p,20p", ["phase_margin", "gain_margin", "loop_peaking",
                                                   "gain_margin_codes", "loop_peaking_codes"]),
    "trim": ("--samples 0", ["trim_accuracy"]),
}


def cases(vref_samples=300, trim_samples=40, startup_samples=40):
    """Every case as name: (set, bench, corner, arguments, rows)."""
    table = {}
    for corner in CROSSINGS:
        for bench, (arguments, rows) in SHORT.items():
            table[f"{bench}-{corner}"] = ("crossings", bench, corner, arguments, rows)
    table["mismatch-vref-slow"] = ("mismatch", "vref", "slow", f"--samples {vref_samples}", ["mismatch"])
    # extraction renumbers the devices, so the shift on M1 runs on the core's schematic
    table["threshold-slow"] = ("mismatch", "threshold", "slow", "--samples 0 --schematic --at m1_dvt=0.01", [])
    for corner in ["slow", "fast", "ss_bcs_cold", "ff_wcs_hot"]:
        table[f"mismatch-trim-{corner}"] = ("mismatch", "trim", corner, f"--samples {trim_samples}",
                                            ["trim_samples"])
    table["mismatch-startup-slow"] = ("mismatch", "startup", "slow",
                                      f"--samples {startup_samples} --at trimcode=0,31",
                                      ["startup", "startup_off"])
    return table


def figures(text):
    """Figures printed as 'name = number', in order."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                continue
    return found


def run_figures(folder):
    """Figures of each run folder of a case, from its simulator, post and command logs."""
    runs = []
    for run in sorted(folder.glob("spec/*/*/"), key=lambda path: path.name):
        printed = []
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).exists():
                printed += figures((run / log).read_text(errors="replace"))
        if (run / "command.log").exists():
            chosen = re.findall(r"^chosen code (\d+)", (run / "command.log").read_text(), re.M)
            printed += [("code", float(code)) for code in chosen]
        runs.append((f"{run.parent.name}/{run.name}", printed))
    return runs


def record(name, status, seconds, command, sample_counts):
    """Plain results file of one case: command, time, signoff's lines and every run's figures."""
    group, bench, corner, _, rows = cases(*sample_counts)[name]
    log = (RUNS / f"{name}.log").read_text(errors="replace") if (RUNS / f"{name}.log").exists() else ""
    lines = [f"# written by scripts/crossings.py record for make runs/results/{name}.txt",
             f"case {name}", f"set {group}", f"bench {bench}", f"corner {corner}",
             f"rows {' '.join(rows) if rows else 'none'}", f"command {command}",
             f"status {status}", f"seconds {seconds}",
             f"netlists {netlists_used(RUNS / name, log.splitlines())}", "", "# signoff"]
    lines += [line for line in log.splitlines() if line.strip()]
    lines += ["", "# runs"]
    for run, printed in run_figures(RUNS / name):
        lines.append(f"{run}: " + " ".join(f"{key}={value:.6g}" for key, value in printed))
    return "\n".join(lines) + "\n"


def read_result(path):
    """Header fields, signoff lines and run figures of a results file."""
    fields, signoff, runs, part = {}, [], [], "header"
    for line in path.read_text().splitlines():
        if line == "# signoff":
            part = "signoff"
        elif line == "# runs":
            part = "runs"
        elif part == "header" and line and not line.startswith("#"):
            key, _, value = line.partition(" ")
            fields[key] = value
        elif part == "signoff" and line:
            signoff.append(line)
        elif part == "runs" and line:
            run, _, rest = line.partition(": ")
            runs.append((run, dict((key, float(value)) for key, value in
                                   (item.split("=") for item in rest.split()))))
    return fields, signoff, runs


# signoff writes "met:" for extracted and configured netlists, "met on the schematic:" otherwise
MET = re.compile(r"^row \w+, met[ :]")


def verdict(fields, signoff):
    """Pass only if signoff met every row of the case.

    signoff sim also judges rows of other cases that use the same bench, at the corner forced on
    them (bias_typical at slow, for one), and exits 1 when one of those misses. Such rows are named
    in the note but do not decide the case.
    """
    rows = [] if fields.get("rows") == "none" else fields.get("rows", "").split()
    notes = []
    for row in rows:
        said = [line for line in signoff if line.startswith(f"row {row},")]
        if not said:
            return "fail", f"no verdict for row {row}, signoff exited {fields.get('status')}"
        if not all(MET.match(line) for line in said):
            return "fail", said[0].split(":", 1)[-1].strip()
        notes.append(said[0].split(":", 1)[-1].strip())
    others = sorted({line.split(",")[0][4:] for line in signoff
                     if line.startswith("row ") and not MET.match(line) and line.split(",")[0][4:] not in rows})
    if others:
        notes.append(f"outside this case: {', '.join(others)} not met")
    if not rows:
        if fields.get("status") != "0" or not any(" = " in line or "=" in line for line in signoff):
            return "fail", f"signoff exited {fields.get('status')}"
        return "recorded", "; ".join(["no row judges this case"] + notes)
    return "pass", "; ".join(notes)


def spread(runs, name):
    """Nominal runs as a range, and mismatch samples as a range with the sample at each end."""
    text = []
    nominal = [printed[name] for run, printed in runs if name in printed and "_sample_" not in run]
    if nominal:
        text.append(f"{nominal[0]:.4g}" if len(nominal) == 1 else f"{min(nominal):.4g} to {max(nominal):.4g}")
    samples = [(printed[name], run.split("/")[-1]) for run, printed in runs
               if name in printed and "_sample_" in run]
    if samples:
        low, high = min(samples), max(samples)
        text.append(f"{len(samples)} samples {low[0]:.4g} ({low[1]}) to {high[0]:.4g} ({high[1]})")
    return ", ".join(text)


ANALOG = {"ashref_core", "ashref_buffer", "ashref_biasout", "ashref_trim"}


def netlist_source(signoff):
    """Which netlists a case simulated, from signoff's closing line."""
    for line in signoff:
        if not line.startswith("Not a sign-off."):
            continue
        if "Schematic of" in line:
            listed = set(line.split("Schematic of", 1)[1].split(";", 1)[0].replace(",", " ").split())
            if not listed & ANALOG:
                return "extracted blocks"
            # a command bench of the buffer alone took every other block from its schematic
            return "schematic" if "ashref_core" in listed or listed == {"ashref_buffer"} else "extracted core"
        if "xtracted" in line or "Configured netlists" in line:
            return "extracted core"
        return line
    return "unknown"


def netlists_used(folder, signoff):
    """The netlists of a case as it ran: a command bench that included the extracted blocks
    of make extracted ran on every drawn block."""
    source = netlist_source(signoff)
    if source == "extracted core" and any("/build/extracted/" in deck.read_text(errors="replace")
                                          for deck in folder.rglob("*.sp")):
        return "extracted blocks"
    return source


def table():
    """Tables of every results file, written between the markers of the crossings notes."""
    rows = {"crossings": [], "mismatch": []}
    for path in sorted(RESULTS.glob("*.txt")):
        fields, signoff, runs = read_result(path)
        state, note = verdict(fields, signoff)
        names = sorted({key for _, printed in runs for key in printed})
        shown = "<br>".join(f"{key}: {spread(runs, key)}" for key in names) or "none"
        source = fields.get("netlists") or netlist_source(signoff)
        rows.setdefault(fields["set"], []).append(
            f"| {fields['case']} | {len(runs)} | {shown} | {state}: {note} | {source} | {fields['seconds']} | "
            f"`{fields['command']}` |")
        print(f"{fields['case']}: {state}")
    head = ["| Case | Runs | Figures | Verdict | Netlist | Time (s) | Command |", "|---|---|---|---|---|---|---|"]
    text = [BEGIN, ""]
    for group, lines in rows.items():
        text += [f"### {group.capitalize()}", ""] + (head + lines if lines else ["No case has been run."]) + [""]
    text.append(END)
    notes = NOTES.read_text()
    if BEGIN not in notes or END not in notes:
        raise SystemExit(f"{NOTES} has no table markers")
    before, rest = notes.split(BEGIN, 1)
    after = rest.split(END, 1)[1]
    NOTES.write_text(before + "\n".join(text) + after)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["list", "arguments", "record", "table"])
    parser.add_argument("name", nargs="?")
    parser.add_argument("--status", default="")
    parser.add_argument("--seconds", default="")
    parser.add_argument("--command", default="")
    parser.add_argument("--samples", nargs=3, type=int, default=[300, 40, 40],
                        metavar=("VREF", "TRIM", "STARTUP"))
    options = parser.parse_args()
    known = cases(*options.samples)
    if options.action == "list":
        print(" ".join(name for name, case in known.items() if case[0] == options.name))
    elif options.action == "arguments":
        _, bench, corner, arguments, _ = known[options.name]
        print(f"{bench} --corner {corner} {arguments}")
    elif options.action == "record":
        sys.stdout.write(record(options.name, options.status, options.seconds, options.command,
                                options.samples))
    else:
        table()


if __name__ == "__main__":
    main()
