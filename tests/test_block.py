# ==============================================================================
# test_block.py   block bench folders and their kit includes
# ==============================================================================

import pathlib
import re

import pytest

from ampquadlo.runs import block, spice

DECKS = sorted((spice.ROOT / "benches" / "blocks").glob("*.sp"))


def test_prepare_takes_the_kit_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/elsewhere/kits")
    block.prepare(tmp_path / "run", "slow")
    include = (tmp_path / "run" / "stdcells.spice").read_text().strip()
    assert include == ('.include "/elsewhere/kits/ihp-sg13g2/libs.ref/sg13g2_stdcell/'
                       'spice/sg13g2_stdcell.spice"')
    header = (tmp_path / "run" / "corner.spice").read_text()
    assert "/elsewhere/kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in header


def test_prepare_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        block.prepare(tmp_path, "typical")


def test_block_decks_name_no_kit_path():
    assert DECKS
    for deck in DECKS:
        text = deck.read_text()
        assert "/opt/pdk" not in text and "$PDK_ROOT" not in text, deck.name
        uses_cells = re.search(r"^\s*X\S*\s.*\bsg13g2_\w+\s*$", text, re.MULTILINE)
        includes = re.search(r"^\.include\s+stdcells\.spice\s*$", text, re.MULTILINE)
        assert bool(uses_cells) == bool(includes), deck.name
