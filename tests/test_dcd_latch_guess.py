# ------------------------------------------------------------------------------
# test_dcd_latch_guess.py   loop deck guesses on the detector output latch
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402

NETLIST = Path(__file__).resolve().parents[1] / "analog" / "kfc_dcd.sp"


def lane_nodes():
    text = NETLIST.read_text()
    body = text[text.index(".subckt kfc_dcd_lane"):text.index(".ends kfc_dcd_lane")]
    nodes = set()
    for line in body.splitlines():
        if line and line[0] in "NC":
            nodes.update(line.split()[1:5] if line[0] == "N" else line.split()[1:3])
    return nodes


def guesses(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".nodeset"):
            for node, value in re.findall(r"v\((xa\.xdcd\.[^)]+)\)=(\S+)", line):
                found[node] = float(value)
    return found


def test_every_lane_latch_guessed_on_opposite_rails():
    found = guesses(loop.deck("corner.sp", "cells.sp", 0.7, 1, 5e-9, saves=["ref"]))
    for lane in ("xi", "xq"):
        assert found[f"xa.xdcd.{lane}.cmp"] == 0.0
        assert found[f"xa.xdcd.{lane}.cmp_b"] == 0.7


def test_guesses_name_nodes_of_the_lane():
    nodes = lane_nodes()
    found = guesses(loop.deck("corner.sp", "cells.sp", 0.7, 1, 5e-9, saves=["ref"]))
    assert len(found) == 4
    for node in found:
        assert node.split(".")[-1] in nodes

