# ------------------------------------------------------------------------------
# test_loop_metrics.py   settling, count and sign figures
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

import loop_metrics as metrics

# Log lines

def test_parse_log_reads_every_field():
    rows = metrics.parse_log("noise\nKFC n=5 k=0 phv=100 phr=102 e=3 tw=65536 code=16\n")
    assert rows == [dict(n=5, k=0, phv=100, phr=102, e=3, tw=65536, code=16)]


def test_parse_log_reads_a_line_behind_progress_output():
    rows = metrics.parse_log(" Reference value :  1.1e-08KFC n=4 k=-1 phv=0 phr=0 e=0 tw=67584 code=16\n")
    assert rows[0]["n"] == 4 and rows[0]["tw"] == 67584


def test_parse_log_refuses_a_garbled_line():
    with pytest.raises(metrics.MetricsError):
        metrics.parse_log("KFC n=5 k=0 phv=100 phr=1O2 e=3 tw=65536 code=16\n")
    with pytest.raises(metrics.MetricsError):
        metrics.parse_log("no lines at all\n")


def test_wrap_takes_the_short_way():
    assert metrics.wrap(65535) == -1
    assert metrics.wrap(3) == 3

# Settling

def test_settle_counts_the_last_excursion():
    error = [1.25, 1.1, 0.9, 1.05, 0.6, 0.2, -0.1, 0.1]
    assert metrics.settle_cycles(error, 1.0) == 4
    assert metrics.settle_cycles(error, 0.25) == 5


def test_settle_is_order_sensitive():
    error = [0.1, -0.1, 0.2, 0.6, 1.05, 0.9, 1.1, 1.25]
    assert metrics.settle_cycles(error, 1.0) == len(error) + 1


def test_settle_needs_both_signs():
    error = [1.25, 1.0, 0.9, 0.8, 0.8, 0.8]
    signs = [3, 1, 1, 1, 1, 1]
    assert metrics.settle_cycles(error, 1.0) == 1
    assert metrics.settle_cycles(error, 1.0, signs) == len(error) + 1
    assert metrics.settle_cycles(error, 1.0, [3, 1, -1, 1, -1, 1]) == 1


def test_settle_refuses_bad_input():
    with pytest.raises(metrics.MetricsError):
        metrics.settle_cycles([], 1.0)
    with pytest.raises(metrics.MetricsError):
        metrics.settle_cycles([0.1, np.nan], 1.0)
    with pytest.raises(metrics.MetricsError):
        metrics.settle_cycles([0.1], 0.0)

# Decoded count

def test_count_errors_accepts_the_waveform_slot():
    waveform = np.array([10.5, 20.3, 31.6, 40.5])
    assert metrics.count_errors([10, 20, 31, 40], waveform) == 0


def test_count_errors_catches_a_decoder_one_step_late_or_early():
    waveform = np.array([10.5, 20.3, 31.6, 40.5])
    assert metrics.count_errors([11, 21, 32, 41], waveform) == 4
    assert metrics.count_errors([9, 19, 30, 39], waveform) == 4
    assert metrics.count_errors([10, 28, 31, 40], waveform) == 1


def test_count_errors_allows_either_side_within_the_guard_only():
    assert metrics.count_errors([19, 20], [20.2, 19.8]) == 0
    assert metrics.count_errors([19, 20], [20.3, 19.7]) == 2
    assert metrics.count_errors([20, 19], [20.3, 19.7]) == 0
    assert metrics.count_errors([19, 20], [20.3, 19.7], guard=0.35) == 0


def test_count_errors_refuses_unequal_or_garbled_series():
    with pytest.raises(metrics.MetricsError):
        metrics.count_errors([1, 2], [1.5])
    with pytest.raises(metrics.MetricsError):
        metrics.count_errors([], [])
    with pytest.raises(metrics.MetricsError):
        metrics.count_errors([1, 2], [1.5, np.nan])
    with pytest.raises(metrics.MetricsError):
        metrics.count_errors([1], [1.5], guard=0.5)


def test_delay_offside_beyond_a_quarter_step_either_way():
    step = 31.25e-12
    assert not metrics.delay_offside(10.1e-12, 7.65e-12, step)
    assert not metrics.delay_offside(7.65e-12 - 7.7e-12, 7.65e-12, step)
    assert metrics.delay_offside(7.65e-12 + 7.9e-12, 7.65e-12, step)
    assert metrics.delay_offside(7.65e-12 - 7.9e-12, 7.65e-12, step)
    assert metrics.delay_offside(7.65e-12 + step, 7.65e-12, step)
    assert metrics.delay_offside(7.65e-12 - step, 7.65e-12, step)


def test_delay_offside_refuses_garbled_input():
    with pytest.raises(metrics.MetricsError):
        metrics.delay_offside(np.nan, 7.65e-12, 31.25e-12)
    with pytest.raises(metrics.MetricsError):
        metrics.delay_offside(8e-12, 7.65e-12, 0.0)

# Filter arithmetic

def test_filter_errors_accepts_the_right_filter():
    alpha, rho, preset = 0.25, 1 / 256, 16.5
    errors = np.array([3, 3, 1, 1, -1, 1, -1])
    integrator = preset - rho * np.cumsum(errors)
    tune = integrator - alpha * errors
    assert metrics.filter_errors(errors, tune, alpha, rho, preset) == 0


def test_filter_errors_catches_sign_truncation_and_factor_two():
    alpha, rho, preset = 0.25, 1 / 256, 16.5
    errors = np.array([3, 3, 1, 1, -1, 1, -1])
    integrator = preset - rho * np.cumsum(errors)
    reversed_sign = integrator + alpha * errors
    truncated = integrator
    doubled = integrator - 2 * alpha * errors
    assert metrics.filter_errors(errors, reversed_sign, alpha, rho, preset) == 7
    assert metrics.filter_errors(errors, truncated, alpha, rho, preset) == 7
    assert metrics.filter_errors(errors, doubled, alpha, rho, preset) == 7

def test_filter_errors_holds_the_clamp():
    # the integrator runs into 28 codes and waits there, as in the logic
    alpha, rho, preset = 0.25, 0.05, 27.8
    errors = np.array([-3, -3, -3, -3, -3, 1, 1, 1])
    held, clamped = preset, []
    for error in errors:
        held = min(held - rho * error, 28.0)
        clamped.append(min(held - alpha * error, 28.0))
    assert metrics.filter_errors(errors, np.array(clamped), alpha, rho, preset) == 0
    free = preset - rho * np.cumsum(errors) - alpha * errors
    assert metrics.filter_errors(errors, free, alpha, rho, preset) >= 5


# Ring response to a phase error

MOVE, DELAY, PERIOD, RING = 5, 2.85, 4e-9, 4.0e9


def answering_ring(answer=1.0, lag=0.0, wobble=0.05, cycles=22, event=MOVE, settle=30e-9, seed=5):
    """Cycle frequencies and lengths of a ring in lock that answers a reference move one step late.

    From DELAY + lag cycles after the event the ring loses answer steps of
    phase (gains them if negative), with the time constant settle. The lock's
    own phase wobble of wobble steps rms rides on top.
    """
    durations = np.full(cycles, PERIOD)
    if event > 0:
        durations[event - 1] += 1 / (8 * RING)
    edges = np.concatenate([[0.0], np.cumsum(durations)])
    start = edges[event] + (DELAY + lag) * PERIOD
    lost = answer / 8 * (1 - np.exp(-np.clip(edges - start, 0.0, None) / settle))
    phase = RING * edges - lost + np.random.default_rng(seed).normal(0.0, wobble / 8, edges.size)
    return np.diff(phase) / durations, durations


def test_response_accepts_a_ring_that_slows_after_a_late_reference():
    result = metrics.response(*answering_ring(), -1, MOVE, DELAY)
    assert result["errors"] == 0 and result["judged"]
    assert result["before_hz"] == pytest.approx(RING, abs=0.3e6)
    assert result["change_hz"] == pytest.approx(-1.85e6, abs=0.4e6)
    assert result["noise_steps"] == pytest.approx(0.05, rel=0.6)
    assert result["cycles"] == (7, 14, 7)


def test_response_catches_a_reversed_ring():
    result = metrics.response(*answering_ring(answer=-1.0), -1, MOVE, DELAY)
    assert result["judged"] and result["change_hz"] > 0 and result["errors"] == 1
    # the same ring is right where the reference moved the other way
    assert metrics.response(*answering_ring(answer=-1.0), 1, MOVE, DELAY)["errors"] == 0


def test_response_catches_a_dead_ring():
    result = metrics.response(*answering_ring(answer=0.0), -1, MOVE, DELAY)
    assert not result["judged"] and result["errors"] == 1
    still = metrics.response(*answering_ring(answer=0.0, wobble=0.0), -1, MOVE, DELAY)
    assert not still["judged"] and still["errors"] == 1


def test_response_too_small_to_judge_fails():
    result = metrics.response(*answering_ring(answer=0.1), -1, MOVE, DELAY)
    assert not result["judged"] and result["errors"] == 1
    assert abs(result["change_hz"]) < result["floor_hz"]


def test_response_accepts_a_late_answer():
    assert metrics.response(*answering_ring(lag=3.0), -1, MOVE, DELAY)["errors"] == 0


def test_response_needs_enough_cycles():
    short = metrics.response(*answering_ring(cycles=10), -1, MOVE, DELAY)
    assert short["errors"] == 1 and short["cycles"][1] == 2
    early = metrics.response(*answering_ring(event=0), -1, 0, DELAY)
    assert early["errors"] == 1 and early["cycles"][0] == 2


def test_response_to_a_start_with_the_noise_from_the_lock():
    # a start 1.4 steps late, judged over eight cycles, the noise from the last sixteen
    frequency, durations = answering_ring(answer=-1.4, event=2, cycles=50, settle=20e-9)
    result = metrics.response(frequency, durations, 1, 2, DELAY, after=8, quiet=slice(-16, None))
    assert result["errors"] == 0 and result["cycles"] == (4, 8, 16)
    assert metrics.response(frequency, durations, -1, 2, DELAY, after=8, quiet=slice(-16, None))["errors"] == 1


def test_response_refuses_garbled_input():
    frequency, durations = answering_ring()
    with pytest.raises(metrics.MetricsError):
        metrics.response(frequency[:-1], durations, -1, MOVE, DELAY)
    with pytest.raises(metrics.MetricsError):
        metrics.response(np.where(np.arange(frequency.size) == 3, np.nan, frequency), durations, -1, MOVE, DELAY)
    with pytest.raises(metrics.MetricsError):
        metrics.response(frequency, -durations, -1, MOVE, DELAY)
    with pytest.raises(metrics.MetricsError):
        metrics.response(frequency, durations, 0, MOVE, DELAY)
    with pytest.raises(metrics.MetricsError):
        metrics.response(frequency, durations, -1, 40, DELAY)

# Dither taken out of the ring

def test_undithered_leaves_a_following_ring_at_its_word():
    kfine, preset = 7.0e6, 13.625
    tune = np.array([13.75, 13.75, 13.75, 14.0, 13.75, 13.75, 13.75, 13.75])
    dither = np.array([0.2, -0.3, 0.5, -0.1, -0.4, 0.3, 0.0, -0.2])
    # words reach the bank 2.85 cycles after their sample
    words = np.array([preset, preset, 0.85 * preset + 0.15 * 13.75, 13.75, 13.75, 0.85 * 13.75 + 0.15 * 14.0,
                      0.85 * 14.0 + 0.15 * 13.75, 13.75])
    code = words + dither
    ring = 4.0e9 - kfine * (code - preset)
    assert metrics.undithered(ring, code, tune, preset, kfine, 2.85) == \
        pytest.approx(4.0e9 - kfine * (words - preset), abs=1.0)
    # a dead ring gains the dither, a reversed one doubles it
    dead = metrics.undithered(np.full(8, 4.0e9), code, tune, preset, kfine, 2.85)
    assert dead - 4.0e9 == pytest.approx(kfine * dither, abs=1.0)
    reversed_ring = metrics.undithered(8.0e9 - ring, code, tune, preset, kfine, 2.85)
    assert reversed_ring - 4.0e9 == pytest.approx(kfine * (words - preset + 2 * dither), abs=1.0)


def test_undithered_refuses_garbled_input():
    with pytest.raises(metrics.MetricsError):
        metrics.undithered([4e9, 4e9], [13.0], [13.0, 13.0], 13.0, 7e6, 2.85)
    with pytest.raises(metrics.MetricsError):
        metrics.undithered([4e9, np.nan], [13.0, 13.0], [13.0, 13.0], 13.0, 7e6, 2.85)
    with pytest.raises(metrics.MetricsError):
        metrics.undithered([4e9, 4e9], [13.0, 13.0], [13.0, 13.0], 13.0, -7e6, 2.85)

# Answer to the reference move in the transistor run at slow

SLOW = json.loads((Path(__file__).parent / "cases" / "loop_move_slow.json").read_text())


def slow_response(frequency):
    cycles = SLOW["cycles"]
    ring = metrics.undithered(frequency, cycles["applied_code"], cycles["tune"], SLOW["preset"], SLOW["kfine_hz"],
                              DELAY)
    return metrics.response(ring, cycles["period"], -1, MOVE, DELAY, first=3, after=14)


def test_slow_run_answers_the_move():
    result = slow_response(SLOW["cycles"]["frequency"])
    assert result["errors"] == 0 and result["judged"]
    assert result["change_hz"] == pytest.approx(-226e3, abs=5e3)
    assert result["floor_hz"] == pytest.approx(64e3, abs=5e3)


def test_slow_run_with_a_dead_reversed_or_weak_ring_fails():
    frequency = np.array(SLOW["cycles"]["frequency"])
    for ring in (np.full(frequency.size, frequency.mean()), 8.0e9 - frequency,
                 4.0e9 + 0.1 * (frequency - 4.0e9), 4.0e9 + 0.5 * (frequency - 4.0e9)):
        result = slow_response(ring)
        assert result["errors"] == 1 and not result["judged"]

# Applied code from the bank inputs

def bank_record(counts, period=4e-9, sample=5e-12, rise=10e-12):
    """Thermometer bank levels holding counts[i] cells for each half of successive periods."""
    time = np.arange(0.0, period * len(counts) / 2 + sample / 2, sample)
    held = np.asarray(counts)[np.minimum((time // (period / 2)).astype(int), len(counts) - 1)]
    levels = np.array([(held > cell).astype(float) for cell in range(32)]) * VDD_BANK
    # finite edges through mid-rail
    kernel = np.ones(int(rise / sample)) / int(rise / sample)
    levels = np.array([np.convolve(row, kernel, mode="same") for row in levels])
    levels[:, :len(kernel)] = levels[:, len(kernel):len(kernel) + 1]
    return time, levels


VDD_BANK = 0.7


def test_applied_codes_averages_each_interval():
    time, levels = bank_record([22, 21, 23, 23, 20, 24])
    codes = metrics.applied_codes(time, levels, VDD_BANK, [0.0, 4e-9, 8e-9, 12e-9])
    assert codes == pytest.approx([21.5, 23.0, 22.0], abs=0.01)
    # intervals of unequal halves weight by time
    codes = metrics.applied_codes(time, levels, VDD_BANK, [1e-9, 4e-9])
    assert codes == pytest.approx([(22 * 1 + 21 * 2) / 3], abs=0.01)


def test_applied_codes_refuses_a_garbled_or_missing_record():
    time, levels = bank_record([22, 21, 23, 23])
    edges = [0.0, 4e-9, 8e-9]
    stuck = levels.copy()
    stuck[5, 100:400] = VDD_BANK / 2
    with pytest.raises(metrics.MetricsError):
        metrics.applied_codes(time, stuck, VDD_BANK, edges)
    spiked = levels.copy()
    spiked[3, 50] = 2 * VDD_BANK
    with pytest.raises(metrics.MetricsError):
        metrics.applied_codes(time, spiked, VDD_BANK, edges)
    broken = levels.copy()
    broken[7, 10] = np.nan
    with pytest.raises(metrics.MetricsError):
        metrics.applied_codes(time, broken, VDD_BANK, edges)
    with pytest.raises(metrics.MetricsError):
        metrics.applied_codes(time, [row for row in levels[:31]] + [levels[31][:-5]], VDD_BANK, edges)
    with pytest.raises(metrics.MetricsError):
        metrics.applied_codes(time, np.empty((0, time.size)), VDD_BANK, edges)
    with pytest.raises(metrics.MetricsError):
        metrics.applied_codes(time, levels, VDD_BANK, [0.0, 9e-9])

# Sign of e

def logged(phv, phr, e):
    return dict(n=0, k=0, phv=phv, phr=phr, e=e, tw=0, code=0)


def test_error_formula_accepts_half_steps_and_saturation():
    rows = [logged(100, 102, 3), logged(100, 100, -1), logged(65535, 1, 3), logged(0, 200, 127)]
    assert metrics.error_formula_errors(rows) == 0


def test_error_formula_catches_an_inverted_or_whole_step_error():
    rows = [logged(100, 102, -3), logged(100, 101, 1), logged(100, 101, 2)]
    assert metrics.error_formula_errors(rows) == 2
    with pytest.raises(metrics.MetricsError):
        metrics.error_formula_errors([])


# Ring frequency over a window

def test_window_frequency_of_a_known_ring():
    boundaries = np.arange(400) * (1 / 4.0e9 / 8)
    assert metrics.window_frequency(boundaries, 5e-9, 20e-9) == pytest.approx(4.0e9, rel=1e-9)


def test_window_frequency_moves_with_one_fine_code():
    # one code of 4.04 MHz from 4 GHz is 1010 ppm
    slow = np.arange(400) * (1 / (4.0e9 - 4.04e6) / 8)
    found = metrics.window_frequency(slow, 5e-9, 20e-9)
    assert (found / 4.0e9 - 1) * 1e6 == pytest.approx(-1010, abs=1)


def test_window_frequency_refuses_a_short_window():
    boundaries = np.arange(400) * (1 / 4.0e9 / 8)
    with pytest.raises(metrics.MetricsError):
        metrics.window_frequency(boundaries, 5e-9, 5.3e-9)
    with pytest.raises(metrics.MetricsError):
        metrics.window_frequency(boundaries[::-1], 5e-9, 20e-9)

# TDC sampling instant

def test_sampling_offset_recovers_a_known_delay():
    # reference edges dither across the slot edge, as in lock
    slot = 31.25e-12
    boundaries = np.arange(600) * slot
    dither = np.array([-0.04, 0.03, -0.02, 0.05, -0.03, 0.02, 0.04, -0.05])
    for delay in (12e-12, -7e-12):
        edges = (40 + 64 * np.arange(8) + dither) * slot - delay
        decoded = np.floor((edges + delay) / slot) + 16
        found, misses = metrics.sampling_offset(boundaries, 0, edges, decoded)
        assert misses == 0
        assert found == pytest.approx(delay, abs=1.0e-12)


def test_sampling_offset_refuses_unequal_input():
    with pytest.raises(metrics.MetricsError):
        metrics.sampling_offset(np.arange(10) * 1e-12, 0, [1e-12, 2e-12], [1])


# ------------------------------------------------------------------------------
# MASH state from the bank code
# ------------------------------------------------------------------------------

def test_mash_offsets_hold_the_fraction_with_third_order_shaping():
    assert metrics.mash_offsets(2048, 8) == [0, 2, -1, 1, 0, 2, -1, 1]
    assert metrics.mash_offsets(0, 16) == [0] * 16
    for fraction in (1, 1000, 2573, 4095):
        offsets = np.array(metrics.mash_offsets(fraction, 4096))
        assert offsets.mean() == pytest.approx(fraction / 4096, abs=4 / 4096)
        assert offsets.min() >= -3 and offsets.max() <= 4
        # the running sum of the error is a second difference of the last stage's error
        error = np.cumsum(offsets - fraction / 4096)
        assert np.max(np.abs(error)) < 4 and np.max(np.abs(np.cumsum(error))) < 2
    # a first-order modulator's error sum grows without bound on its double sum
    first = np.floor((np.arange(1, 4097) * 1000) / 4096) - np.floor((np.arange(4096) * 1000) / 4096)
    assert np.max(np.abs(np.cumsum(np.cumsum(first - 1000 / 4096)))) > 2
    with pytest.raises(metrics.MetricsError):
        metrics.mash_offsets(4096, 4)


def mash_record(word, release, edge_place=5, delay=60e-12, stop=24e-9, garble=None):
    """Bank code and slot edges of a 4 GHz ring whose MASH starts two divided edges after release."""
    time = np.arange(0.0, stop, 1e-12)
    boundaries = 0.1e-9 + np.arange(0.0, stop - 0.2e-9, 31.25e-12)
    updates = boundaries[edge_place::64] + delay
    first = int(np.searchsorted(updates, release)) + 2
    offsets = metrics.mash_offsets(word & 4095, updates.size)
    code = np.full(time.size, float(word >> 12))
    for count, update in enumerate(updates[first:], start=1):
        code[time >= update] = (word >> 12) + offsets[count - 1]
    if garble is not None:
        code[(time > garble) & (time < garble + 0.3e-9)] += 0.5
    return time, code, boundaries, updates, first


def test_mash_updates_counts_the_modulator_from_its_release():
    word = 13 * 4096 + 2573
    for release, updates_before in ((1.0e-9, 5), (1.0e-9, 7), (2.3e-9, 4)):
        time, code, boundaries, updates, first = mash_record(word, release)
        instant = updates[first + updates_before - 1] + 0.7e-9
        assert metrics.mash_updates(time, code, boundaries, instant, word, release) == updates_before


def test_mash_candidates_keep_both_counts_that_a_held_code_allows():
    # a small fraction holds one code through the start, and release falls
    # within the guard of an update, so the counted one and the one before fit
    word = 11 * 4096 + 109
    time, code, boundaries, updates, first = mash_record(word, 1.0e-9)
    release = updates[first - 2] - 50e-12
    code[(time > updates[first + 6]) & (time < updates[first + 7])] += 1.0
    instant = updates[first + 4] + 0.7e-9
    counted = int(np.sum(updates[:np.searchsorted(updates, instant)] > release)) - 2
    assert metrics.mash_candidates(time, code, boundaries, instant, word, release) == [counted - 1, counted]
    with pytest.raises(metrics.MetricsError):
        metrics.mash_updates(time, code, boundaries, instant, word, release)
    # away from the guard only the counted one is left
    assert metrics.mash_candidates(time, code, boundaries, instant, word, release - 0.5e-9) == [counted]


def test_mash_updates_refuses_a_code_off_the_pattern_or_garbled():
    word = 13 * 4096 + 2573
    time, code, boundaries, updates, first = mash_record(word, 1.0e-9)
    instant = updates[first + 4] + 0.7e-9
    # the same record read with another fraction, or one update later in the pattern
    with pytest.raises(metrics.MetricsError):
        metrics.mash_updates(time, code, boundaries, instant, word + 700, 1.0e-9)
    with pytest.raises(metrics.MetricsError):
        metrics.mash_updates(time, code, boundaries, instant, word, 1.0e-9 - 2e-9)
    mid = (updates[first + 2] + updates[first + 3]) / 2 - 0.15e-9
    time, garbled, boundaries, updates, first = mash_record(word, 1.0e-9, garble=mid)
    with pytest.raises(metrics.MetricsError):
        metrics.mash_updates(time, garbled, boundaries, instant, word, 1.0e-9)
    with pytest.raises(metrics.MetricsError):
        metrics.mash_updates(time, np.full(time.size, 13.0), boundaries, instant, word, 1.0e-9)


# Sample to bank delay

SLOT = 31.25e-12
REF_PERIOD = 4e-9


def delayed_bank(delay_cycles, words, preset=21 * 4096 + 2827, first_edge=7.0e-9, place=5, update_lag=60e-12,
                 stop=40e-9, idle=0):
    """Bank code of a run whose words reach the bank at the first update delay_cycles after their edge.

    The modulator makes its first update on the bank's update idle, and the
    preset's integer code holds before. Returns the record, the edges and the
    delay of the first word, and the modulator's updates before the first edge.
    """
    boundaries = np.arange(0.0, stop, SLOT)
    updates = boundaries[place::64] + update_lag
    edges = first_edge + REF_PERIOD * np.arange(len(words))
    latest = np.searchsorted(edges + delay_cycles * REF_PERIOD, updates, side="right") - 1
    codes = metrics.mash_codes([preset if k < 0 else words[k] for k in latest[idle:]], preset, 0)
    time = np.arange(0.0, stop, 2e-12)
    code = np.full(time.size, float(preset >> 12))
    for instant, value in zip(updates[idle:], codes):
        code[time >= instant] = value
    arrival = updates[np.searchsorted(updates, edges[0] + delay_cycles * REF_PERIOD)]
    return time, code, boundaries, edges, arrival - edges[0], int(np.sum(updates[idle:] <= edges[0]))


def toggling_words(count=16, preset=21 * 4096 + 2827):
    return [preset + (-1) ** k * 1500 - 90 * k for k in range(count)]


@pytest.mark.parametrize("delay", [2.85, 3.85, 1.9 * 2])
def test_word_delay_finds_the_update_that_applies_each_word(delay):
    words = toggling_words()
    time, code, boundaries, edges, first, warmup = delayed_bank(delay, words)
    low, high = metrics.word_delay(time, code, boundaries, edges, words, 21 * 4096 + 2827, warmup, REF_PERIOD)
    # within the 2 ps grid on which the record finds its update instants
    assert high == pytest.approx(first / REF_PERIOD, abs=1e-3)
    assert high - low == pytest.approx(0.5, abs=1e-6)
    assert low < delay <= high


def test_word_delay_tells_a_word_one_cycle_late_or_words_out_of_order():
    words = toggling_words()
    time, code, boundaries, edges, first, warmup = delayed_bank(3.85, words)
    # the same bank against edges a cycle early; two more updates then fall after the first edge
    _, high = metrics.word_delay(time, code, boundaries, edges - REF_PERIOD, words, 21 * 4096 + 2827, warmup - 2,
                                 REF_PERIOD)
    assert high == pytest.approx(first / REF_PERIOD + 1, abs=1e-3)
    with pytest.raises(metrics.MetricsError):
        metrics.word_delay(time, code, boundaries, edges, words[::-1], 21 * 4096 + 2827, warmup, REF_PERIOD)


def test_word_delay_refuses_a_bank_that_does_not_follow_or_garbled_input():
    words = toggling_words()
    preset = 21 * 4096 + 2827
    time, code, boundaries, edges, _, warmup = delayed_bank(3.85, words)
    # held words tell no delay
    _, still, _, _, _, _ = delayed_bank(3.85, [preset] * 16)
    with pytest.raises(metrics.MetricsError):
        metrics.word_delay(time, still, boundaries, edges, [preset] * 16, preset, warmup, REF_PERIOD)
    # wrong modulator state
    with pytest.raises(metrics.MetricsError):
        metrics.word_delay(time, code, boundaries, edges, words, preset, warmup - 3, REF_PERIOD)
    with pytest.raises(metrics.MetricsError):
        metrics.word_delay(time, code, boundaries, edges, words[:-1], preset, warmup, REF_PERIOD)
    with pytest.raises(metrics.MetricsError):
        metrics.word_delay(time, code[:-5], boundaries, edges, words, preset, warmup, REF_PERIOD)
    for garble in (1.0, 0.5):
        flipped = code.copy()
        flipped[(time > 28e-9) & (time < 34e-9)] += garble
        with pytest.raises(metrics.MetricsError):
            metrics.word_delay(time, flipped, boundaries, edges, words, preset, warmup, REF_PERIOD)


def test_mash_codes_follow_the_held_offsets():
    word = 21 * 4096 + 2048
    assert metrics.mash_codes([word] * 8, word, 0) == [21 + offset for offset in [0, 2, -1, 1, 0, 2, -1, 1]]
    assert metrics.mash_codes([word] * 4, word, 4) == [21 + offset for offset in [0, 2, -1, 1]]
    assert metrics.mash_codes([31 * 4096 + 4000] * 3, 0, 0)[1] == 32
    with pytest.raises(metrics.MetricsError):
        metrics.mash_codes([2 ** 18], 0, 0)
