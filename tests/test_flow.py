# Flow figure tests
import pathlib
import shutil

import pytest

from measure.flow import FlowError, read_klayout, read_route, read_run, read_timing, run_paths, worst

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# a KLayout DRC database of the decoder, written by hand in the deck's format
DRC_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: ashref_trimdec</description>
 <top-cell>ashref_trimdec</top-cell>
 <categories>
  <category>
   <name>AFil.g2/g3</name>
   <description>Activ coverage ratio for any 800 x 800 µm² chip area [%] = 25.00 .. 65.00</description>
  </category>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
  </category>
  <category>
   <name>M1.j/k</name>
   <description>Global Metal1 density [%] = 35.0 .. 60.0</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>ashref_trimdec</name>
  </cell>
 </cells>
 <items>
  <item>
   <category>'M1.j/k'</category>
   <cell>ashref_trimdec</cell>
   <multiplicity>1</multiplicity>
  </item>
  <item>
   <category>'AFil.g2/g3'</category>
   <cell>ashref_trimdec</cell>
   <multiplicity>1</multiplicity>
  </item>
 </items>
</report-database>
"""


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# routed timing reports of the decoder at each corner
def test_known_slow_report():
    slacks = read_timing(case("flow_timing_slow.rpt"), "slow")
    print(f"slow: {slacks}")
    assert slacks["setup"] == pytest.approx(6.7823, abs=1e-4)
    assert slacks["hold"] == pytest.approx(1.4620, abs=1e-4)


def test_known_fast_report():
    slacks = read_timing(case("flow_timing_fast.rpt"), "fast")
    print(f"fast: {slacks}")
    assert slacks["setup"] == pytest.approx(7.4948, abs=1e-4)
    assert slacks["hold"] == pytest.approx(1.1928, abs=1e-4)


def test_violated_slack_is_negative():
    text = replaced(case("flow_timing_slow.rpt"), "6.7823   slack (MET)", "-0.2177   slack (VIOLATED)")
    assert read_timing(text, "slow")["setup"] == pytest.approx(-0.2177, abs=1e-4)


def test_violation_printed_as_zero_stays_negative():
    text = replaced(case("flow_timing_slow.rpt"), "1.4620   slack (MET)", "-0.0000   slack (VIOLATED)")
    assert read_timing(text, "slow")["hold"] < 0


@pytest.mark.parametrize("old, new", [
    ("6.7823   slack (MET)", "-6.7823   slack (MET)"),
    ("== corner slow", "== corner fast"),
    (" time 1ns", " time 1ps"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers."),
    ("== setup\n", "== setup\nWarning: There are 4 unconstrained endpoints.\n"),
    ("== constraints\n", "== constraints\nWarning: There are 5 input ports missing set_input_delay.\n"),
    ("== end", "Error: read_spef failed"),
])
def test_bad_timing_report_fails(old, new):
    text = replaced(case("flow_timing_slow.rpt"), old, new)
    with pytest.raises(FlowError) as error:
        read_timing(text, "slow")
    print(error.value)


def test_constraint_listing_fails():
    text = replaced(case("flow_timing_slow.rpt"), "== setup\n", "  SEL[3]\n== setup\n")
    with pytest.raises(FlowError, match="constraint check"):
        read_timing(text, "slow")


def test_no_paths_fails():
    text = case("flow_timing_fast.rpt")
    hold = text.index("== hold")
    text = text[:hold] + "== hold\nNo paths found.\n\n== end\n"
    with pytest.raises(FlowError, match="no hold path"):
        read_timing(text, "fast")


def test_truncated_report_fails():
    text = case("flow_timing_slow.rpt")
    with pytest.raises(FlowError):
        read_timing(text[:text.index("== hold")], "slow")
    with pytest.raises(FlowError):
        read_timing("", "slow")


# the worse corner for each check
@pytest.mark.parametrize("slow, fast, setup_corner, hold_corner", [
    ((2.0, 0.9), (3.0, 0.4), "slow", "fast"),
    ((3.0, 0.4), (2.0, 0.9), "fast", "slow"),
])
def test_worst_corner_in_both_orders(slow, fast, setup_corner, hold_corner):
    timings = {"slow": dict(zip(("setup", "hold"), slow)), "fast": dict(zip(("setup", "hold"), fast))}
    result = worst(timings)
    print(result)
    assert result["setup"] == (2.0, setup_corner)
    assert result["hold"] == (0.4, hold_corner)


def test_worst_keeps_a_negative_slack():
    result = worst({"slow": {"setup": -0.3, "hold": 0.2}, "fast": {"setup": 0.3, "hold": -0.2}})
    assert result["setup"] == (-0.3, "slow")
    assert result["hold"] == (-0.2, "fast")


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        worst({"slow": {"setup": 1.0, "hold": 1.0}})


# detailed route and antenna counts
def test_clean_route():
    # the log's first iteration counts 9 violations, the last one none
    route = read_route(case("flow_route.log"), case("flow_route_drc.rpt"))
    assert route == {"router": 0, "antenna": 0}


def test_route_with_violations():
    # a detailed route stopped after its first iteration
    route = read_route(case("flow_route_first_iteration.log"), case("flow_route_first_iteration_drc.rpt"))
    assert route == {"router": 9, "antenna": 0}


def test_last_antenna_check_counts():
    log = case("flow_route.log")
    last = log.rindex("[INFO ANT-0002] Found 0 net violations.")
    log = log[:last] + log[last:].replace("Found 0 net", "Found 2 net", 1)
    assert read_route(log, case("flow_route_drc.rpt"))["antenna"] == 2


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.", ""),
    ("Number of violations = 0.", "Number of violations = many."),
    ("[INFO ANT-0002]", "[INFO ANT-0099]"),
])
def test_bad_route_log_fails(old, new):
    log = case("flow_route.log").replace(old, new)
    with pytest.raises(FlowError):
        read_route(log, case("flow_route_drc.rpt"))


def test_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError, match="its report lists 9"):
        read_route(case("flow_route.log"), case("flow_route_first_iteration_drc.rpt"))


# KLayout DRC database
def test_density_rules_are_left_out():
    result = read_klayout(DRC_DATABASE)
    print(result)
    assert result["klayout"] == 0
    assert result["density_rules"] == ["AFil.g2/g3", "M1.j/k"]


def test_spacing_items_count():
    item = ("  <item>\n   <category>'M1.b'</category>\n   <cell>ashref_trimdec</cell>\n"
            "   <multiplicity>2</multiplicity>\n  </item>\n")
    text = replaced(DRC_DATABASE, " <items>\n", " <items>\n" + item)
    assert read_klayout(text)["klayout"] == 2


@pytest.mark.parametrize("old, new", [
    ("</report-database>", ""),
    ("<top-cell>ashref_trimdec</top-cell>", "<top-cell>nokit_cell</top-cell>"),
    ("<category>'M1.j/k'</category>", "<category>'M9.z'</category>"),
    ("<multiplicity>1</multiplicity>", "<multiplicity>one</multiplicity>"),
])
def test_bad_drc_database_fails(old, new):
    text = replaced(DRC_DATABASE, old, new)
    with pytest.raises(FlowError):
        read_klayout(text)


# a whole run folder
def run_folder(tmp_path):
    paths = run_paths(tmp_path)
    sources = {"route_log": "flow_route.log", "route_drc": "flow_route_drc.rpt",
               "timing_slow": "flow_timing_slow.rpt", "timing_fast": "flow_timing_fast.rpt"}
    for key, name in sources.items():
        paths[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, paths[key])
    paths["klayout_drc"].parent.mkdir(parents=True, exist_ok=True)
    paths["klayout_drc"].write_text(DRC_DATABASE)
    return paths


def test_run_folder(tmp_path):
    run_folder(tmp_path)
    figures = read_run(tmp_path)
    assert figures["worst"]["setup"] == (pytest.approx(6.7823), "slow")
    assert figures["worst"]["hold"] == (pytest.approx(1.1928), "fast")
    assert figures["violations"] == 0


def test_run_folder_sums_violations(tmp_path):
    paths = run_folder(tmp_path)
    shutil.copy(CASES / "flow_route_first_iteration.log", paths["route_log"])
    shutil.copy(CASES / "flow_route_first_iteration_drc.rpt", paths["route_drc"])
    assert read_run(tmp_path)["violations"] == 9


@pytest.mark.parametrize("key", ["route_log", "route_drc", "klayout_drc", "timing_slow", "timing_fast"])
def test_missing_report_fails(tmp_path, key):
    paths = run_folder(tmp_path)
    paths[key].unlink()
    with pytest.raises(FlowError):
        read_run(tmp_path)
