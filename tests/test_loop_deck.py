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


MODEL = dict(f_nominal=3.99999e9, f_base=4.00277e9, step=4.02e6, base=21, threshold=8.25e-12, clk_q=38e-12,
             delays=dict(st0=15e-12, st1=23e-12, st2=31e-12, sr=15e-12, div_clk=18e-12))


def test_settle_deck_fills_the_fitted_model():
    text = loop.settle_deck("corner.sp", 0.7, MODEL, 200e-9, 7.01e-9, 1e-9, saves=["ref"] + loop.SETTLE_PHASES)
    assert "@" not in text
    assert text.startswith("* kelforwardclock settling run")
    assert ".include corner.sp" in text and "kfc_analog" not in text
    assert ".param fbase     = 4.002770000e+09" in text
    assert ".param basecode  = 21" in text
    # thresholds and delays go in as cycles of the nominal ring
    assert f".param tdcoff    = {8.25e-12 * 3.99999e9:.6e}" in text
    assert f".param dst2      = {31e-12 * 3.99999e9:.6e}" in text
    assert "clk_delay=3.8000e-11" in text
    assert "write run.raw time v(ref) v(ph0)" in text


def test_deck_takes_a_pulse_train_for_the_reference():
    source = loop.pulse_train([1e-9, 1.25e-9], 110e-12, 0.7)
    text = loop.deck("corner.sp", "cells.sp", 0.7, 1, 2e-9, edges=source, saves=loop.PHASES)
    assert f"Vrefsrc refsrc 0 {source}\n" in text
