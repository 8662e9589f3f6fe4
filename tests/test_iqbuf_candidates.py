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
