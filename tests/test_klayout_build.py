"""Tests of the KLayout layout build."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import klayout_build  # noqa: E402



def run(case, gds, tmp_root):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "klayout_build.py"), str(CASES / case), str(gds),
                           "-rd", f"out={gds}", "--tmp-root", str(tmp_root)], capture_output=True, text=True)


def test_problem_lines():
    output = "drawing\nFileNotFoundError: [Errno 2] ntap1_code_pre.py\nERROR: no such cell\nwrote it\n"
    assert klayout_build.problems(output) == ["FileNotFoundError: [Errno 2] ntap1_code_pre.py",
                                              "ERROR: no such cell"]
    assert klayout_build.problems("units: 2 of M1\nwrote build/layout/ashref_core.gds\n") == []


def test_missing_tool_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot run"):
        klayout_build.build(CASES / "klayout_writes.py", tmp_path / "a.gds", tmp_root=tmp_path / "tmp",
                            klayout=str(tmp_path / "no-such-klayout"))


def test_written_layout_passes_with_own_tmpdir(tmp_path):
    gds = tmp_path / "a.gds"
    done = run("klayout_writes.py", gds, tmp_path / "tmp")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert gds.stat().st_size > 0
    assert f"TMPDIR {tmp_path / 'tmp'}/klayout-" in done.stdout
    assert list((tmp_path / "tmp").iterdir()) == []


def test_reported_error_fails_though_gds_is_written(tmp_path):
    gds = tmp_path / "a.gds"
    done = run("klayout_lost_module.py", gds, tmp_path / "tmp")
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "FileNotFoundError" in done.stderr
    assert gds.exists()


def test_no_new_gds_fails_and_old_one_is_removed(tmp_path):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"an old layout")
    done = run("klayout_writes_nothing.py", gds, tmp_path / "tmp")
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "no GDS written" in done.stderr
    assert not gds.exists()
