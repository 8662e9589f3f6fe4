# ------------------------------------------------------------------------------
# test_dcd_latch_guess.py   loop deck guesses on the detector output latch
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402

NETLIST = Path(__file__).resolve().parents[1] / "analog" / "kfc_dcd.sp"


def lane():
    text = NETLIST.read_text()
    body = text[text.index(".subckt kfc_dcd_lane"):text.index(".ends kfc_dcd_lane")]
    lines = body.splitlines()
    ports = set(lines[0].split()[2:])
    nodes = set()
    for line in lines[1:]:
        if line and line[0] == "N":
            nodes.update(line.split()[1:5])
        elif line and line[0] == "C":
            nodes.update(line.split()[1:3])
    return ports, nodes - ports


def guesses(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".nodeset"):
            for node, value in re.findall(r"v\(((?:xa\.xdcd\.[^)]+)|cmp_[iq])\)=(\S+)", line):
                found[node] = float(value)
    return found


def test_every_lane_latch_guessed_on_opposite_rails():
    found = guesses(loop.deck("corner.sp", "cells.sp", 0.7, 1, 5e-9, saves=["ref"]))
    assert found == {"cmp_i": 0.0, "xa.xdcd.xi.cmp_b": 0.7, "cmp_q": 0.0, "xa.xdcd.xq.cmp_b": 0.7}


def test_lane_guesses_name_internal_nodes():
    # ngspice knows a subcircuit port only by the net outside, so a guess
    # through the hierarchy on cmp would be dropped with a warning.
    ports, internal = lane()
    assert "cmp" in ports and "cmp_b" in internal
    found = guesses(loop.deck("corner.sp", "cells.sp", 0.7, 1, 5e-9, saves=["ref"]))
    for node in found:
        if node.startswith("xa.xdcd."):
            assert node.split(".")[-1] in internal
