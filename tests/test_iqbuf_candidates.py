# ------------------------------------------------------------------------------
# test_iqbuf_candidates.py   trim candidate netlists of the I/Q buffer
# ------------------------------------------------------------------------------

import re

import pytest

import iqbuf_candidates
import spice

PORTS = ("vdd vss ph0 ph2 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 clk_i clk_q").split()


@pytest.mark.parametrize("name, devices", [("offset-binary", 72), ("one-sided", 188)])
def test_candidate_keeps_the_ports_and_counts_its_devices(name, devices):
    text = iqbuf_candidates.CANDIDATES[name]()
    header = re.search(r"^\.subckt kfc_iqbuf (.*)$", text, re.MULTILINE)
    assert header.group(1).split() == PORTS
    assert spice.transistor_count(text, "kfc_iqbuf") == devices


def test_weights_are_binary():
    text = iqbuf_candidates.offset_binary()
    for kind, switch in (("RISE", "NMRISE"), ("FALL", "NPFALL")):
        fins = [int(re.search(rf"^{switch}{index}\s.*nfin=(\d+)", text, re.MULTILINE).group(1))
                for index in range(6)]
        assert fins == [1, 2, 4, 8, 16, 32]
        assert not re.search(rf"^C{kind}0\s", text, re.MULTILINE)
        assert re.search(rf"^C{kind}5\s+\S+\s+vss\s+\{{31\*0\.15f", text, re.MULTILINE)


@pytest.mark.parametrize("name, devices", [("series-ladder", 40), ("split-node", 104)])
def test_later_candidates_keep_the_ports_and_count_their_devices(name, devices):
    text = iqbuf_candidates.CANDIDATES[name]()
    header = re.search(r"^\.subckt kfc_iqbuf (.*)$", text, re.MULTILINE)
    assert header.group(1).split() == PORTS
    assert spice.transistor_count(text, "kfc_iqbuf") == devices


def test_ladder_weights_are_binary_and_a_one_shorts_only_the_pull_down():
    text = iqbuf_candidates.series_ladder(unit_k=0.5)
    for side, switch, model in (("N", "NMSW", "nmos"), ("P", "NPSW", "pmos")):
        values = [float(re.search(rf"^R{side}LAD{index}\s+\S+\s+\S+\s+\{{([\d.]+)k",
                                  text, re.MULTILINE).group(1)) for index in range(6)]
        assert values == [0.5, 1, 2, 4, 8, 16]
        for index in range(6):
            line = re.search(rf"^{switch}{index}\s.*$", text, re.MULTILINE).group(0)
            assert line.split()[2] == f"t{index}"
            assert f"{model}_lvt" in line


def test_split_node_places_c_units_on_rise_and_the_rest_on_fall():
    text = iqbuf_candidates.split_node(unit_f=0.5)
    for index in range(6):
        for kind in ("RISE", "FALL"):
            value = re.search(rf"^C{kind}{index}\s+\S+\s+vss\s+\{{([\d.]+)f", text,
                              re.MULTILINE).group(1)
            assert float(value) == 0.5 * 2 ** index
        gates = {name: re.search(rf"^{name}{index}\s+\S+\s+(\S+)", text, re.MULTILINE).group(1)
                 for name in ("NMRISE", "NPRISE", "NMFALL", "NPFALL")}
        assert gates == {"NMRISE": f"t{index}", "NPRISE": f"tn{index}",
                         "NMFALL": f"tn{index}", "NPFALL": f"t{index}"}
