# ------------------------------------------------------------------------------
# test_div8_order.py   ripple order of the divider fit
# ------------------------------------------------------------------------------

import math

import pytest

import div8_order

IN_ORDER = {"div_st0_ps": 29.85, "div_st1_ps": 45.36, "div_st2_ps": 47.30}
ST1_LATE = {"div_st0_ps": 29.85, "div_st1_ps": 46.93, "div_st2_ps": 46.77}


# Header supply

def test_supply_is_read_from_the_header():
    assert div8_order.header_vdd("* slow\n.temp 110\n.param vdd=0.665\n.param rspread=1.15\n") == 0.665


@pytest.mark.parametrize("text", [".temp 25\n", ".param vdd=0.7\n.param vdd=0.665\n", ".param vdd=high\n"])
def test_header_without_one_supply_fails(text):
    with pytest.raises(div8_order.OrderError):
        div8_order.header_vdd(text)


# Margins

def test_margins_of_an_ordered_ripple():
    first, second = div8_order.ripple_margins(IN_ORDER)
    assert first == pytest.approx(15.51)
    assert second == pytest.approx(1.94)


def test_st1_after_st2_gives_a_negative_margin():
    _, second = div8_order.ripple_margins(ST1_LATE)
    assert second == pytest.approx(-0.16)


def test_st0_after_st1_gives_a_negative_margin():
    first, second = div8_order.ripple_margins({"div_st0_ps": 40.0, "div_st1_ps": 30.0, "div_st2_ps": 50.0})
    assert first == pytest.approx(-10.0)
    assert second == pytest.approx(20.0)


@pytest.mark.parametrize("delays", [
    {"div_st0_ps": 29.85, "div_st2_ps": 47.30},
    {"div_st0_ps": 29.85, "div_st1_ps": math.nan, "div_st2_ps": 47.30},
    {"div_st0_ps": 0.0, "div_st1_ps": 45.36, "div_st2_ps": 47.30},
])
def test_missing_or_garbled_delay_fails(delays):
    with pytest.raises(div8_order.OrderError):
        div8_order.ripple_margins(delays)


# Verdict

@pytest.mark.parametrize("delays, code", [(IN_ORDER, 0), (ST1_LATE, 1)])
def test_exit_code_follows_the_order(monkeypatch, tmp_path, capsys, delays, code):
    monkeypatch.setattr(div8_order, "measure", lambda *args: dict(delays))
    assert div8_order.main(["--corner", "slow", "--out", str(tmp_path)]) == code
    printed = capsys.readouterr().out
    assert "div8.st2_after_st1_ps" in printed
