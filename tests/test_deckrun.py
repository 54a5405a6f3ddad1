import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from deckrun import render  # noqa: E402
from ringsim import ROOT  # noqa: E402

from corcdc import MeasurementError  # noqa: E402

BLOCKS = """title
.include ../circuits/cdc_ring.spice
.include ../circuits/cdc_ref_trim.spice
.include fixture.spice
.param csens=4p
.model counter_cosim d_cosim sim_args=["$ROOT/build/rtl/cdc_counter_cosim.vvp"]
.end
"""


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.param vdd=1.0\n.param csens=1e-11\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cdc_core vdd vss\nxsns vdd vss cdc_ring\n.ends cdc_core\n")
    return header, netlist


def test_blocks_come_from_the_netlist_once(files):
    header, netlist = files
    lines = render(BLOCKS, header, netlist, 0.8).splitlines()
    assert lines.count(f".include {netlist}") == 1
    assert not any("../circuits/" in line for line in lines)
    assert f'sim_args=["{ROOT}/build/rtl/cdc_counter_cosim.vvp"]' in "\n".join(lines)
    assert lines[-3:] == [".param csens=1e-11", ".param ceiling_scale=0.8", ".end"]


def test_core_deck_keeps_the_schematic_blocks_before_the_netlist(files):
    header, netlist = files
    deck = "title\n.include ../circuits/cdc_core.spice\n.include fixture.spice\n.end\n"
    lines = render(deck, header, netlist, 1.0).splitlines()
    blocks = [line for line in lines if line.startswith(f".include {ROOT / 'circuits'}")]
    assert blocks and lines.index(blocks[-1]) < lines.index(f".include {netlist}")


@pytest.mark.parametrize("deck", [
    "title\n.include fixture.spice\n.end\n",
    "title\n.include ../circuits/cdc_core.spice\n.include ../circuits/cdc_ring.spice\n.include fixture.spice\n.end\n",
    "title\n.include ../circuits/cdc_ring.spice\n.end\n",
])
def test_a_deck_without_its_netlist_lines_is_refused(files, deck):
    header, netlist = files
    with pytest.raises(MeasurementError):
        render(deck, header, netlist, 1.0)
