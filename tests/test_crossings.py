# Crossings results collector
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load()
MET = "row mismatch, met on the schematic: 0.56 % (at most 1.5) at slow, sigma of 4 samples"
OTHER = "row bias_typical, missed on the schematic: 21.8 % (at most 10) at slow"


def test_case_rows_decide_the_verdict():
    print("the case's own row met, another bench row missed")
    state, note = crossings.verdict({"status": "1", "rows": "mismatch"}, [MET, OTHER])
    assert state == "pass"
    assert "bias_typical not met" in note


def test_row_met_on_an_extracted_netlist_passes():
    print("signoff writes 'met:' without 'on the schematic' for extracted and configured netlists")
    said = "row trim_accuracy, met: 0.2725 % (at most 0.6) at ss_bcs_cold temp=27"
    assert crossings.verdict({"status": "0", "rows": "trim_accuracy"}, [said])[0] == "pass"
    missed = "row trim_accuracy, missed: 0.71 % (at most 0.6) at ss_bcs_cold temp=27"
    assert crossings.verdict({"status": "1", "rows": "trim_accuracy"}, [missed])[0] == "fail"


def test_missed_or_absent_row_fails():
    print("the case's row missed, or never printed")
    missed = MET.replace(", met ", ", missed ")
    assert crossings.verdict({"status": "1", "rows": "mismatch"}, [missed])[0] == "fail"
    assert crossings.verdict({"status": "2", "rows": "mismatch"}, ["Traceback"])[0] == "fail"
    assert crossings.verdict({"status": "0", "rows": "mismatch"}, [])[0] == "fail"


def test_case_without_a_row_needs_a_clean_exit():
    print("threshold case: recorded on a clean exit, failed otherwise")
    printed = ["threshold slow m1_dvt=0.01: vref_base=0.6901, dvref_mv=17.16"]
    assert crossings.verdict({"status": "0", "rows": "none"}, printed)[0] == "recorded"
    assert crossings.verdict({"status": "1", "rows": "none"}, printed)[0] == "fail"


def test_results_file_round_trip(tmp_path):
    print("a results file read back with nominal and sampled runs apart")
    path = tmp_path / "case.txt"
    path.write_text("\n".join([
        "case mismatch-vref-slow", "set mismatch", "rows mismatch", "status 1", "seconds 54", "",
        "# signoff", MET, "", "# runs",
        "vref/slow: vref=0.6901", "vref/slow_sample_1: vref=0.6882", "vref/slow_sample_2: vref=0.697", ""]))
    fields, signoff, runs = crossings.read_result(path)
    assert fields["case"] == "mismatch-vref-slow" and signoff == [MET]
    assert crossings.spread(runs, "vref") == "0.6901, 2 samples 0.6882 (slow_sample_1) to 0.697 (slow_sample_2)"
    path.write_text(path.read_text().replace("vref=0.697", "vref=0.69x"))
    with pytest.raises(ValueError):
        crossings.read_result(path)


def test_every_case_names_a_configured_corner():
    print("cases use only corners that the configurations define")
    text = (ROOT / "runs/crossings.toml").read_text() + (ROOT / "signoff/ashref.limits.toml").read_text()
    for name, (_, _, corner, _, _) in crossings.cases().items():
        assert f'name = "{corner}"' in text, name


def test_netlists_from_the_closing_line():
    print("the blocks that signoff names as schematics decide the netlist column")
    drawn = "Not a sign-off. Schematic of ashref_trimdec, sg13g2_buf_1; runs in build/crossings/x/spec"
    assert crossings.netlist_source([drawn]) == "extracted blocks"
    core = ("Not a sign-off. Schematic of ashref_trim, ashref_trimdec, ashref_buffer, ashref_biasout, "
            "sg13g2_buf_1; runs in build/crossings/x/spec")
    assert crossings.netlist_source([core]) == "extracted core"
    schematic = "Not a sign-off. Schematic of ashref_core, ashref_trim; runs in build/crossings/x/spec"
    assert crossings.netlist_source([schematic]) == "schematic"


def test_command_bench_with_extracted_blocks(tmp_path):
    print("a command bench whose decks include the extracted blocks ran on every drawn block")
    closing = ["Not a sign-off. Configured netlists; runs in build/crossings/x/spec"]
    (tmp_path / "run").mkdir()
    deck = tmp_path / "run" / "trim0.sp"
    deck.write_text('.include "/work/spice/ashref_trim.spice"\n')
    assert crossings.netlists_used(tmp_path, closing) == "extracted core"
    deck.write_text('.include "/work/build/extracted/ashref_trim.spice"\n')
    assert crossings.netlists_used(tmp_path, closing) == "extracted blocks"
