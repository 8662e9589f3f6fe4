# ------------------------------------------------------------------------------
# test_tdc_bench.py   known answers of the TDC bench's measures
# ------------------------------------------------------------------------------

import inspect
import shutil

import numpy as np
import pytest

import tdc

VDD = 0.7
PERIOD = 250e-12
SLOT = PERIOD / 8

# ------------------------------------------------------------------------------
# Synthetic ring and divider
# ------------------------------------------------------------------------------


def regular_ring(periods=40, start=1e-9, first_state=0):
    """Slot boundaries of an even ring from start, and the divider bits counting from first_state."""
    boundaries = start + SLOT * np.arange(8 * periods)
    index = np.arange(8 * periods) % 8
    time = np.arange(0, boundaries[-1] + PERIOD, 0.5e-12)
    state = first_state + np.floor((time - start) / PERIOD).astype(int)
    state = np.where(time < start, first_state - 1, state) % 8
    bits = [np.where((state >> k) & 1, VDD, 0.0) for k in range(3)]
    return time, boundaries, index, bits


def ramp(time, start, end, low, high):
    return np.interp(time, [start, end], [low, high])


# ------------------------------------------------------------------------------
# Phase truth and counts
# ------------------------------------------------------------------------------

def test_period_states_count_the_divider():
    time, boundaries, index, bits = regular_ring(first_state=5)
    starts, states = tdc.period_states(time, bits, boundaries, index, VDD / 2)
    assert starts[0] == pytest.approx(1e-9)
    assert list(states[:5]) == [5, 6, 7, 0, 1]
    assert np.all(np.diff(starts) == pytest.approx(PERIOD))


def test_period_states_reject_a_skipped_state_and_missing_bits():
    time, boundaries, index, bits = regular_ring()
    fourth = (time >= 1e-9 + 3 * PERIOD) & (time < 1e-9 + 4 * PERIOD)
    bits[2] = np.where(fourth, VDD - bits[2], bits[2])
    with pytest.raises(tdc.MeasurementError, match="divider went"):
        tdc.period_states(time, bits, boundaries, index, VDD / 2)
    with pytest.raises(tdc.MeasurementError, match="three state bits"):
        tdc.period_states(time, bits[:2], boundaries, index, VDD / 2)


def test_true_phase_counts_cycles_states_slots_and_the_fraction():
    time, boundaries, index, bits = regular_ring(first_state=5)
    starts, states = tdc.period_states(time, bits, boundaries, index, VDD / 2)
    origin = starts[0] + 10e-12

    # state 7, slot 3, a quarter in: no state-0 period yet after the origin
    instant = starts[2] + 3.25 * SLOT
    assert tdc.true_phase(instant, boundaries, index, starts, states, origin) == pytest.approx(8 * 7 + 3.25)

    # the next period opens the first divided cycle
    instant = starts[3] + 0.5 * SLOT
    assert tdc.true_phase(instant, boundaries, index, starts, states, origin) == pytest.approx(64 + 0.5)

    # the carry adds 64 - 56 - 7 = one step from slot 7 of state 7
    before = tdc.true_phase(starts[3] - 1e-15, boundaries, index, starts, states, origin)
    after = tdc.true_phase(starts[3] + 1e-15, boundaries, index, starts, states, origin)
    assert after - before == pytest.approx(0, abs=1e-3)

    # eleven periods on: state 0 again, second cycle
    instant = starts[11] + 6.75 * SLOT
    assert tdc.true_phase(instant, boundaries, index, starts, states, origin) == pytest.approx(128 + 6.75)

    with pytest.raises(tdc.MeasurementError, match="outside"):
        tdc.true_phase(boundaries[-1] + 1e-12, boundaries, index, starts, states, origin)


def test_counts_follow_the_cycle_counter():
    rises = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
    falls = np.array([2.0, 4.0, 6.0]) * 1e-9
    origin = 1.05e-9

    # after the release and before any fall the copy holds all ones
    assert tdc.counts(rises, falls, origin, 1.5e-9) == (0, 1023)
    assert tdc.counts(rises, falls, origin, 2.5e-9) == (0, 0)
    assert tdc.counts(rises, falls, origin, 3.5e-9) == (1, 0)
    assert tdc.counts(rises, falls, origin, 4.5e-9) == (1, 1)
    assert tdc.counts(rises, falls, origin, 7.5e-9) == (3, 2)

    # rises and falls swapped read differently
    assert tdc.counts(falls, rises, origin, 4.5e-9) != (1, 1)

    with pytest.raises(tdc.MeasurementError, match="before the count origin"):
        tdc.counts(rises, falls, origin, 1.0e-9)


def test_decode_errors_count_beyond_one_step_and_pick_the_worst_either_way():
    truth = [10.2, 20.9, 30.5, 40.0, 50.5]
    assert tdc.decode_errors([10, 21, 30, 40, 50], truth) == (0, pytest.approx(-0.5))

    # a slot two steps low and a state one period high
    errors, worst = tdc.decode_errors([10, 19, 30, 48, 50], truth)
    assert (errors, worst) == (2, pytest.approx(8.0))
    errors, worst = tdc.decode_errors([10, 12, 30, 41, 50], truth)
    assert (errors, worst) == (1, pytest.approx(-8.9))

    # a count one cycle off
    assert tdc.decode_errors([74], [10.0])[0] == 1

    # across the decoder's 16-bit wrap
    assert tdc.decode_errors([1], [65535.5]) == (1, pytest.approx(1.5))
    assert tdc.decode_errors([0], [65535.5]) == (0, pytest.approx(0.5))
    assert tdc.decode_errors([2], [65535.5])[0] == 1

    with pytest.raises(tdc.MeasurementError):
        tdc.decode_errors([], [])
    with pytest.raises(tdc.MeasurementError):
        tdc.decode_errors([1, 2], [1.0])
    with pytest.raises(tdc.MeasurementError):
        tdc.decode_errors([1], [float("nan")])


# ------------------------------------------------------------------------------
# Sampler decisions
# ------------------------------------------------------------------------------

def test_settle_reads_the_decision_and_the_last_entry_into_its_band():
    time = np.arange(0, 1.2e-9, 1e-12)
    start, end = 0.1e-9, 1.1e-9

    # a rise from 0 crossing 0.9 VDD 60 ps after start
    rising = ramp(time, start, start + 66.667e-12, 0, VDD * 0.99)
    decision, delay = tdc.settle(time, rising, start, end, VDD)
    assert decision == 1 and delay == pytest.approx(60.6e-12, abs=0.1e-12)

    # a fall crossing 0.1 VDD 30 ps after start
    falling = ramp(time, start, start + 33.75e-12, VDD, 0.0)
    decision, delay = tdc.settle(time, falling, start, end, VDD)
    assert decision == 0 and delay == pytest.approx(30.375e-12, abs=0.1e-12)

    # a held output with a kick that stays inside its band
    held = np.full(time.size, VDD) - 0.05 * VDD * np.exp(-((time - 0.2e-9) / 10e-12) ** 2)
    assert tdc.settle(time, held, start, end, VDD) == (1, 0.0)

    # a kick out of the band and back 200 ps after start
    kicked = np.where((time > start + 150e-12) & (time < start + 200e-12), 0.5 * VDD, VDD)
    decision, delay = tdc.settle(time, kicked, start, end, VDD)
    assert decision == 1 and delay == pytest.approx(200e-12, abs=1.1e-12)

    # still between the bands at the end
    assert tdc.settle(time, np.full(time.size, 0.5 * VDD), start, end, VDD) == (None, pytest.approx(end - start))

    with pytest.raises(tdc.MeasurementError, match="outside the run"):
        tdc.settle(time, rising, start, 2e-9, VDD)


def test_flip_gives_the_threshold_and_aperture_of_a_clean_flip():
    positions = np.arange(-8, 9, 2) * 1e-12
    decisions = [0, 0, 0, 1, 1, 1, 1, 1, 1]
    threshold, aperture, early, late = tdc.flip(positions, decisions)
    assert threshold == pytest.approx(-3e-12)
    assert aperture == pytest.approx(2e-12)
    assert (early, late) == (0, 1)

    # the positions in any order
    order = [4, 0, 8, 2, 6, 1, 3, 7, 5]
    assert tdc.flip(positions[order], [decisions[i] for i in order])[:2] == (pytest.approx(-3e-12),
                                                                          pytest.approx(2e-12))

    # a falling flip
    threshold, aperture, early, late = tdc.flip(positions, [1, 1, 1, 1, 1, 0, 0, 0, 0])
    assert (threshold, aperture, early, late) == (pytest.approx(1e-12), pytest.approx(2e-12), 1, 0)


def test_flip_widens_the_aperture_over_unsettled_or_returning_decisions():
    positions = np.arange(-8, 9, 2) * 1e-12
    threshold, aperture, _, _ = tdc.flip(positions, [0, 0, 0, None, 1, 1, 1, 1, 1])
    assert (threshold, aperture) == (pytest.approx(-2e-12), pytest.approx(4e-12))
    threshold, aperture, _, _ = tdc.flip(positions, [0, 0, 1, 0, 0, 1, 1, 1, 1])
    assert (threshold, aperture) == (pytest.approx(-2e-12), pytest.approx(8e-12))


def test_flip_rejects_a_window_that_does_not_cross_or_garbled_decisions():
    positions = np.arange(-8, 9, 2) * 1e-12
    with pytest.raises(tdc.MeasurementError, match="do not change"):
        tdc.flip(positions, [1] * 9)
    with pytest.raises(tdc.MeasurementError, match="do not change"):
        tdc.flip(positions, [None, 0, 0, 1, 1, 1, 1, 1, 1])
    with pytest.raises(tdc.MeasurementError, match="not a decision"):
        tdc.flip(positions, [0, 0, 0, 2, 1, 1, 1, 1, 1])
    with pytest.raises(tdc.MeasurementError):
        tdc.flip(positions, [0, 1])
    with pytest.raises(tdc.MeasurementError):
        tdc.flip([0.0, float("nan")], [0, 1])


def test_crossed_needs_both_samplers_of_the_slot_edge_to_flip():
    def rows(first, second):
        return [dict(position=x * 1e-12, decisions=[a if k == 3 else b if k == 7 else 0 for k in range(14)])
                for x, a, b in zip((-8, 0, 8), first, second)]

    assert tdc.crossed(rows([0, 1, 1], [1, 0, 0]), 3)
    assert tdc.crossed(rows([1, 0, 0], [0, 1, 1]), 3)
    assert not tdc.crossed(rows([1, 1, 1], [0, 0, 0]), 3)
    assert not tdc.crossed(rows([0, 1, None], [1, 0, 0]), 3)
    assert not tdc.crossed([], 3)


def test_worst_picks_the_largest_in_either_order():
    assert tdc.worst([0.2, 0.9, 0.5]) == (0.9, 1)
    assert tdc.worst([0.5, 0.9, 0.2][::-1]) == (0.9, 1)
    assert tdc.worst([3.0, 1.0]) == (3.0, 0)
    assert tdc.worst([1.0, 3.0]) == (3.0, 1)
    with pytest.raises(tdc.MeasurementError):
        tdc.worst([])
    with pytest.raises(tdc.MeasurementError):
        tdc.worst([1.0, float("nan")])


def test_slot_position_and_its_range():
    boundaries = 1e-9 + SLOT * np.arange(64)
    index = np.arange(64) % 8
    assert tdc.slot_position(boundaries[10] - 11e-12, boundaries, index, 2) == pytest.approx(-11e-12)
    assert tdc.slot_position(boundaries[19] + 5e-12, boundaries, index, 3) == pytest.approx(5e-12)
    assert tdc.slot_position(boundaries[9] + 3e-12, boundaries, index, 2) == pytest.approx(-SLOT + 3e-12)
    with pytest.raises(tdc.MeasurementError, match="more than a slot"):
        tdc.slot_position(boundaries[12] + 1e-12, boundaries, index, 2)


# ------------------------------------------------------------------------------
# Aim
# ------------------------------------------------------------------------------

def phase_waves(time, start=1e-9):
    phase = np.clip(time - start, 0, None) / PERIOD
    return [VDD / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (phase - k / 8)))) for k in range(8)]


def sampled_rows(time, phases, rises, delay, inverted=()):
    rows = []
    for rise in rises:
        decisions = []
        for k in range(8):
            value = np.interp(rise + delay, time, phases[k] - phases[(k + 4) % 8]) > 0
            decisions.append(int(value != (k in inverted)))
        rows.append(dict(rise=rise, decisions=decisions + [0] * 6))
    return rows


def test_sampling_delay_is_found_from_the_decisions():
    time = np.arange(0, 12e-9, 0.5e-12)
    phases = phase_waves(time)
    rises = 2e-9 + np.arange(12) * 0.7713e-9

    def found(delay, inverted=()):
        rows = sampled_rows(time, phases, rises, delay, inverted)
        return tdc.sampling_delay([tdc.agreement(time, phases, row) for row in rows])

    centre, span = found(12e-12)
    assert abs(centre - 12e-12) <= span / 2 + 0.25e-12
    assert span < 8e-12

    # an earlier instant moves it, and one inverted sampler does not
    centre, _ = found(4e-12, inverted=(2,))
    assert centre == pytest.approx(4e-12, abs=3e-12)
    centre, _ = found(-6e-12)
    assert centre == pytest.approx(-6e-12, abs=3e-12)

    with pytest.raises(tdc.MeasurementError):
        tdc.sampling_delay([])
    with pytest.raises(tdc.MeasurementError):
        tdc.sampling_delay([np.zeros(481, dtype=int)])


def test_stepped_targets_land_on_the_slot_edge_of_each_carry_period():
    time, boundaries, index, bits = regular_ring(periods=100, first_state=0)
    starts, states = tdc.period_states(time, bits, boundaries, index, VDD / 2)
    carries = tdc.carry_periods(starts, states, 1.5e-9)
    assert carries[0] == pytest.approx(1e-9 + 8 * PERIOD)
    assert np.all(np.diff(carries) == pytest.approx(8 * PERIOD))
    targets = tdc.stepped_targets(boundaries, index, carries, 3, 12e-12)
    expected = carries[:9] + 3 * SLOT - 12e-12 + tdc.OFFSETS
    assert targets == pytest.approx(expected)
    with pytest.raises(tdc.MeasurementError, match="carry periods"):
        tdc.stepped_targets(boundaries, index, carries[:4], 3, 12e-12)


def test_pulse_source_places_each_mid_rail_crossing():
    text = tdc.pulse_source([1e-9, 3e-9], [0.5e-9, 1.1e-9], VDD)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1:5] == pytest.approx([0.99e-9, 1.01e-9, 1.49e-9, 1.51e-9])
    assert levels[1:5] == [0, VDD, VDD, 0]
    assert times[5:9] == pytest.approx([2.99e-9, 3.01e-9, 4.09e-9, 4.11e-9])
    with pytest.raises(tdc.MeasurementError, match="overlap"):
        tdc.pulse_source([1e-9, 1.2e-9], [0.5e-9, 0.5e-9], VDD)


# ------------------------------------------------------------------------------
# REF-state split
# ------------------------------------------------------------------------------

REF_FIRST = 0.5e-9
REF_PERIOD = 4e-9
STOP = 30.7e-9


def split_ring(split_ppm, kfine=4e6, code=16, noise_ppm=0.0, seed=1, inverted=False, step=1e-12):
    """Eight phases at a static code; the ring runs split_ppm faster while REF is high.

    The code sets the frequency through kfine, and noise_ppm draws a frequency
    offset for each REF half.
    """
    time = np.arange(0, STOP, step)
    into = np.mod(time - REF_FIRST, REF_PERIOD)
    high = (time >= REF_FIRST) & (into < REF_PERIOD / 2)
    half = np.floor((time - REF_FIRST) / (REF_PERIOD / 2)).astype(int)
    draws = np.random.default_rng(seed).normal(0, noise_ppm, int(STOP / (REF_PERIOD / 2)) + 3)
    base = 4.1e9 - kfine * code
    frequency = base * (1 + (np.where(high, split_ppm, 0.0) + draws[np.clip(half, 0, None)]) * 1e-6)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    phases = [VDD / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (phase - k / 8)))) for k in range(8)]
    ref = np.where(high != inverted, VDD, 0.0)
    return time, phases, ref


def test_load_split_reads_a_known_split_and_its_sign():
    found = tdc.load_split(*split_ring(20.0), VDD / 2)
    assert found["split_ppm"] == pytest.approx(20.0, abs=0.5)
    assert found["halves"] >= 5
    found = tdc.load_split(*split_ring(-40.0), VDD / 2)
    assert found["split_ppm"] == pytest.approx(-40.0, abs=0.5)

    # REF inverted swaps the halves and the sign
    found = tdc.load_split(*split_ring(20.0, inverted=True), VDD / 2)
    assert found["split_ppm"] == pytest.approx(-20.0, abs=0.5)


def test_load_split_holds_within_its_error_with_kfine_scaled():
    # the measure takes no tuning gain at all
    assert not any("fine" in name.lower() for name in inspect.signature(tdc.load_split).parameters)

    for scale in (0.95, 1.0, 1.05):
        found = tdc.load_split(*split_ring(20.0, kfine=4e6 * scale, noise_ppm=3.0, seed=7), VDD / 2)
        assert abs(found["split_ppm"] - 20.0) <= 2.5 * found["error_ppm"]
        assert 0.5 < found["error_ppm"] < 10


def test_load_split_error_matches_the_scatter_of_the_figure():
    figures, errors = [], []
    for seed in range(24):
        found = tdc.load_split(*split_ring(10.0, noise_ppm=4.0, seed=seed, step=2e-12), VDD / 2)
        figures.append(found["split_ppm"])
        errors.append(found["error_ppm"])
    ratio = np.std(figures, ddof=1) / np.sqrt(np.mean(np.square(errors)))
    assert 0.6 < ratio < 1.6
    assert abs(np.mean(figures) - 10.0) < 3 * np.std(figures, ddof=1) / np.sqrt(len(figures))


def test_load_split_rejects_short_or_missing_input():
    time, phases, ref = split_ring(20.0)
    with pytest.raises(tdc.MeasurementError, match="eight phases"):
        tdc.load_split(time, phases[:7], ref, VDD / 2)
    keep = time < 12e-9
    with pytest.raises(tdc.MeasurementError, match="settled REF halves"):
        tdc.load_split(time[keep], [p[keep] for p in phases], ref[keep], VDD / 2)


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

def test_parse_decoded_reads_the_testbench_and_rejects_the_rest():
    text = "decoded 0 67 0\ndecoded 1 379 1\nwords 2\n- tb.sv:66: Verilog $finish\n"
    assert tdc.parse_decoded(text, 2) == [(67, 0), (379, 1)]
    with pytest.raises(tdc.MeasurementError, match="gave 2 phases for 3"):
        tdc.parse_decoded(text, 3)
    with pytest.raises(tdc.MeasurementError, match="unexpected"):
        tdc.parse_decoded(text.replace("379", "x79"), 2)
    with pytest.raises(tdc.MeasurementError, match="out of order"):
        tdc.parse_decoded(text.replace("decoded 1", "decoded 2"), 2)
    with pytest.raises(tdc.MeasurementError):
        tdc.parse_decoded("decoded 0 67 0\n", 1)


def thermometer(slot):
    return sum(1 << k for k in range(8) if (slot - k) % 8 < 4)


@pytest.fixture(scope="module")
def decoder(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    return tdc.build_decoder(tmp_path_factory.mktemp("decoder"))


def test_rtl_decoder_gives_the_phase_of_known_words(decoder, tmp_path):
    rows, expected = [], []
    for slot in range(8):
        for state, cycles in ((0, 5), (3, 5), (7, 5)):
            # counts as the counter holds them in each state: the rise of a
            # divided cycle comes at state 4, its copy at the next state 0
            rise = cycles if state >= 4 else cycles - 1
            fall = cycles - 1
            # settled state, and the state retimed on ph4, one behind in slots 0 to 3
            retimed = (state - 1) % 8 if slot < 4 else state
            word = thermometer(slot) | (state << 8) | (retimed << 11)
            rows.append((word, rise, fall))
            expected.append(64 * cycles + 8 * state + slot)
    found = tdc.decode(decoder, rows, tmp_path)
    assert [phase for phase, _ in found] == expected
    assert not any(bubble for _, bubble in found)

    # one sampler read inverted gives a bubble and, in slot 2, the slot below
    word = thermometer(2) ^ (1 << 2) | (3 << 8) | (2 << 11)
    (phase, bubble), = tdc.decode(decoder, [(word, 4, 4)], tmp_path)
    assert bubble == 1 and phase == 64 * 5 + 8 * 3 + 1


def test_rtl_decoder_run_stops_on_a_garbled_word(decoder, tmp_path):
    with pytest.raises(tdc.MeasurementError, match="stopped"):
        tdc.decode(decoder, [(0x000f, -1, 1)], tmp_path)
    with pytest.raises(tdc.MeasurementError, match="stopped"):
        tdc.decode(decoder, [(0x4000, 1, 1)], tmp_path)
