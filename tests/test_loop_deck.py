# ------------------------------------------------------------------------------
# test_loop_deck.py   filling of the closed-loop deck
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402


def test_deck_fills_every_field():
    text = loop.deck("corner.sp", "cells.sp", 0.7, 2, 5e-9, ref_first=7e-9, release=1e-9,
                     saves=["ref"] + loop.PHASES)
    assert "@" not in text
    assert ".include corner.sp" in text and ".include cells.sp" in text
    assert ".param wire=2" in text
    assert "in_low=0.3500" in text and "out_high=0.7000" in text
    assert "PULSE(0 {vdd} 6.990000e-09" in text
    assert "write run.raw time v(ref) v(xa.ph0)" in text


def test_deck_holds_the_reference_low_without_edges():
    text = loop.deck("corner.sp", "cells.sp", 0.7, 1, 5e-9, saves=loop.PHASES)
    assert "Vrefsrc refsrc 0 0\n" in text
    assert "Vrstn   rstn   0 0\n" in text


def test_deck_refuses_an_unknown_field(tmp_path, monkeypatch):
    template = tmp_path / "loop.sp"
    template.write_text(loop.DECK.read_text() + "* @SEED@\n")
    monkeypatch.setattr(loop, "DECK", template)
    with pytest.raises(loop.BenchError):
        loop.deck("corner.sp", "cells.sp", 0.7, 1, 5e-9)
