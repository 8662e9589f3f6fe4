# ------------------------------------------------------------------------------
# test_div8_low.py   divider lowest working frequency sweep
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import div8_low
from test_div8_check import divider

TEMPLATE = div8_low.DECK.read_text()


# Count of one run

def test_clean_count_has_no_errors():
    errors, checked = div8_low.judge(divider(cycles=27))
    assert errors == 0
    assert checked == 18


def test_skipped_count_is_counted():
    codes = (5 + np.arange(28)) % 8
    codes[20:] = (codes[20:] + 1) % 8
    errors, _ = div8_low.judge(divider(cycles=27, codes=codes))
    assert 1 <= errors <= 4


def test_drooped_bit_fails_every_cycle_it_is_high():
    waves = divider(cycles=27)
    waves["v(st2)"] = np.where(waves["v(st2)"] > 0.35, 0.5 * waves["v(st2)"], waves["v(st2)"])
    errors, checked = div8_low.judge(waves)
    assert errors >= checked // 2


def test_short_run_cannot_be_judged():
    with pytest.raises(div8_low.SweepError):
        div8_low.judge(divider(cycles=20))


def test_missing_waveform_cannot_be_judged():
    with pytest.raises(div8_low.SweepError):
        div8_low.judge(divider(cycles=27, drop=["v(sr1)"]))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(div8_low.SweepError):
        div8_low.judge_raw(tmp_path / "div8_low.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "div8_low.raw"
    path.write_bytes(b"Title: div8_low\nNo. Variables: 3\nNo. Points: 100\nBinary:\n" + bytes(40))
    with pytest.raises(div8_low.SweepError):
        div8_low.judge_raw(path)


# Lowest working frequency

def test_failure_in_the_middle_gives_the_frequency_above():
    results = {2.5: 0, 2.0: 0, 1.5: 3, 1.0: 0, 0.5: 0}
    assert div8_low.lowest_working_ghz(results) == 2.0


def test_either_order_gives_the_same_answer():
    falling = [(2.5, 0), (2.0, 0), (1.5, 0), (1.0, 7), (0.5, 0)]
    assert div8_low.lowest_working_ghz(dict(falling)) == 1.5
    assert div8_low.lowest_working_ghz(dict(reversed(falling))) == 1.5


def test_clean_list_gives_its_bottom():
    assert div8_low.lowest_working_ghz({0.75: 0, 4.5: 0, 0.5: 0, 2.0: 0}) == 0.5


def test_failure_at_the_top_fails():
    with pytest.raises(div8_low.SweepError):
        div8_low.lowest_working_ghz({2.5: 1, 2.0: 0, 1.0: 0})


@pytest.mark.parametrize("results", [
    {},
    {2.5: 0, 2.0: None},
    {2.5: 0, 2.0: float("nan")},
    {2.5: 0, 2.0: -1},
    {2.5: 0, 2.0: True},
    {float("nan"): 0},
])
def test_garbled_results_fail(results):
    with pytest.raises(div8_low.SweepError):
        div8_low.lowest_working_ghz(results)


# Sweep

def test_sweep_runs_from_the_top_down():
    order = []

    def run(freq):
        order.append(freq)
        return 0, 17

    div8_low.sweep(run, [0.5, 2.5, 1.0])
    assert order == [2.5, 1.0, 0.5]


def test_sweep_stops_at_a_run_that_fails():
    def run(freq):
        if freq == 1.0:
            raise div8_low.SweepError("no waveforms")
        return 0, 17

    with pytest.raises(div8_low.SweepError):
        div8_low.sweep(run, [2.5, 1.0, 0.5])


def test_sweep_rejects_a_short_count():
    with pytest.raises(div8_low.SweepError):
        div8_low.sweep(lambda freq: (0, 15), [2.5])


# Deck

def test_deck_takes_header_netlist_and_frequency():
    text = div8_low.fill_deck(TEMPLATE, "/kit/ff.sp", "/cells/div.sp", 0.75)
    assert ".include /kit/ff.sp" in text
    assert ".include /cells/div.sp" in text
    assert ".param freq   = 0.75g" in text
    assert div8_low.HEADER_LINE not in text


def test_deck_without_a_header_line_fails():
    with pytest.raises(div8_low.SweepError):
        div8_low.fill_deck(TEMPLATE.replace(div8_low.HEADER_LINE, ""), "h.sp", "n.sp", 1.0)


def test_deck_rejects_a_frequency_that_is_not_one():
    with pytest.raises(div8_low.SweepError):
        div8_low.fill_deck(TEMPLATE, "h.sp", "n.sp", 0)
