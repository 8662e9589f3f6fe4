# ------------------------------------------------------------------------------
# test_div8_check.py   divider count check on synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import div8_check

SUPPLY = 0.7
PERIOD = 1 / 4.5e9
STEP = 0.5e-12
EDGE = 6e-12


# Synthetic divider

def ramp_to(levels, time, changes, edge=EDGE):
    """Piecewise-linear waveform that moves to each level at its change time."""
    wave = np.full(time.size, levels[0], dtype=float)
    for level, start, previous in zip(levels[1:], changes[1:], levels[:-1]):
        moving = np.clip((time - start) / edge, 0.0, 1.0)
        wave = np.where(time >= start, previous + (level - previous) * moving, wave)
    return wave


def divider(cycles=40, ripple=20e-12, retime=15e-12, codes=None, retime_slot=4, drop=()):
    """Waveforms of an ideal divider; codes overrides the state after each ph0 edge."""
    start = 100e-12
    time = np.arange(0.0, start + (cycles + 1) * PERIOD, STEP)
    edges = start + PERIOD * np.arange(cycles + 1)
    if codes is None:
        codes = (5 + np.arange(cycles + 1)) % 8

    clock = ((time - start) % PERIOD < PERIOD / 2) & (time >= start)
    waves = {
        "time": time,
        "v(ph0)": SUPPLY * clock,
        "v(ph4)": SUPPLY * (~clock & (time >= start)),
        "v(vdd_divider)": np.full(time.size, SUPPLY),
    }

    captures = edges + retime_slot * PERIOD / 8
    for bit in range(3):
        state = SUPPLY * ((np.asarray(codes) >> bit) & 1)
        waves[f"v(st{bit})"] = ramp_to(np.r_[state[0], state], time, np.r_[0.0, edges + ripple])
        waves[f"v(sr{bit})"] = ramp_to(np.r_[state[0], state], time, np.r_[0.0, captures + retime])
    waves["v(div_clk)"] = waves["v(sr2)"].copy()

    for name in drop:
        del waves[name]
    return waves


# Count check

def test_known_count_passes():
    errors, checked = div8_check.count_errors(divider())
    assert errors == 0
    assert checked >= 24


def test_skipped_count_fails():
    codes = (5 + np.arange(41)) % 8
    codes[20:] = (codes[20:] + 1) % 8
    errors, _ = div8_check.count_errors(divider(codes=codes))
    assert errors >= 1


def test_double_count_fails():
    codes = (5 + np.arange(41)) % 8
    codes[20:] = (codes[20:] - 1) % 8
    errors, _ = div8_check.count_errors(divider(codes=codes))
    assert errors >= 1


def test_swapped_edge_fails():
    # bit 1 toggling on the rising edge of bit 0 instead of its falling edge
    count = 5 + np.arange(41)
    codes = (count & 1) | (((count + 1) >> 1 & 1) << 1) | (count & 4)
    errors, _ = div8_check.count_errors(divider(codes=codes))
    assert errors >= 8


def test_retiming_on_ph0_fails():
    errors, _ = div8_check.count_errors(divider(retime_slot=0))
    assert errors >= 24


def test_late_ripple_fails():
    errors, _ = div8_check.count_errors(divider(ripple=3.5 * PERIOD / 8))
    assert errors >= 24


def test_missing_input_fails():
    with pytest.raises(div8_check.CheckError):
        div8_check.count_errors(divider(drop=["v(st1)"]))


def test_short_run_fails():
    with pytest.raises(div8_check.CheckError):
        div8_check.count_errors(divider(cycles=20))


def test_settle_reads_the_ripple():
    waves = divider(ripple=20e-12)
    assert div8_check.settle_ps(waves, div8_check.STATE, "ph0") == pytest.approx(23.0, abs=0.5)


def test_startup_counts_the_edges_before_a_clean_count():
    # the state holds 0 over the first four edges, so the fourth is the last miss
    codes = (5 + np.arange(41)) % 8
    codes[:3] = 0
    assert div8_check.startup_cycles(divider(codes=codes)) == 4
    assert div8_check.startup_cycles(divider()) == 0


def test_level_error_reads_a_droop():
    waves = divider()
    assert div8_check.level_error_pct(waves) == pytest.approx(0.0, abs=0.1)
    waves["v(st2)"] = np.where(waves["v(st2)"] > SUPPLY / 2, 0.9 * SUPPLY, waves["v(st2)"])
    assert div8_check.level_error_pct(waves) == pytest.approx(10.0, abs=0.1)
