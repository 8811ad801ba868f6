"""Which netlist a command bench takes for each block it is not handed"""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import command_deck  # noqa: E402
from measure.sweep import MeasureError  # noqa: E402

CONFIG = """
[library]
cells = ["block_a", "block_b", "block_c"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "block_b"
layout = "build/layout/block_b.gds"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(command_deck, "ROOT", tmp_path)
    for folder in ("spice", "build/layout", "build/extracted", "signoff"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "signoff/ashref.toml").write_text(CONFIG)
    for cell in ("block_a", "block_b", "block_c"):
        (tmp_path / f"spice/{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    (tmp_path / "build/layout/block_b.gds").write_bytes(b"gds")
    (tmp_path / "build/extracted/block_b.spice").write_text(".subckt block_b a\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt block_a a\n.ends\n")
    return tmp_path, netlist


def age(path, seconds):
    stamp = path.stat().st_mtime - seconds
    os.utime(path, (stamp, stamp))


def test_schematics_without_the_flag(project):
    root, netlist = project
    found = command_deck.leaf_cells(netlist, root / "signoff/ashref.toml", drawn=False)
    assert found == [root / "spice/block_b.spice", root / "spice/block_c.spice"]


def test_drawn_block_from_its_extraction(project):
    root, netlist = project
    for source in ("build/layout/block_b.gds", "spice/block_b.spice"):
        age(root / source, 10)
    found = command_deck.leaf_cells(netlist, root / "signoff/ashref.toml", drawn=True)
    assert found == [root / "build/extracted/block_b.spice", root / "spice/block_c.spice"]


def test_stale_extraction_is_refused(project):
    root, netlist = project
    age(root / "build/extracted/block_b.spice", 10)
    with pytest.raises(MeasureError, match="older than"):
        command_deck.leaf_cells(netlist, root / "signoff/ashref.toml", drawn=True)


def test_missing_extraction_is_refused(project):
    root, netlist = project
    (root / "build/extracted/block_b.spice").unlink()
    with pytest.raises(MeasureError, match="no extracted netlist"):
        command_deck.leaf_cells(netlist, root / "signoff/ashref.toml", drawn=True)
