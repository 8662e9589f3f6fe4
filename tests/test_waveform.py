# ------------------------------------------------------------------------------
# test_waveform.py   edge, frequency and phase measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import waveform

# Known signals

def sine(frequency, delay=0.0, points=20001, stop=4e-9):
    time = np.linspace(0.0, stop, points)
    return time, 0.35 - 0.35 * np.cos(2 * np.pi * frequency * (time - delay))


def eight_phases(frequency, stop=3e-9, points=30001, order=range(8)):
    time = np.linspace(0.0, stop, points)
    phases = [0.35 + 0.35 * np.sin(2 * np.pi * frequency * time - 2 * np.pi * k / 8) for k in order]
    return time, phases


def test_crossings_rise_and_fall():
    time, value = sine(1e9)
    rises = waveform.crossings(time, value, 0.35, "rise")
    falls = waveform.crossings(time, value, 0.35, "fall")
    assert rises[0] == pytest.approx(0.25e-9, abs=1e-14)
    assert falls[0] == pytest.approx(0.75e-9, abs=1e-14)


def test_crossings_sees_a_delay():
    time, value = sine(1e9, delay=37e-12)
    assert waveform.crossings(time, value, 0.35, "rise")[0] == pytest.approx(0.287e-9, abs=1e-14)


def test_frequency_catches_a_factor_of_two():
    for frequency in (2e9, 4e9):
        time, value = sine(frequency)
        assert waveform.frequency(waveform.crossings(time, value, 0.35)) == pytest.approx(frequency, rel=1e-6)


def test_cycle_phase_interpolates():
    edges = np.array([0.0, 1.0, 2.0, 4.0])
    assert waveform.cycle_phase(edges, [0.5, 1.25, 3.0]) == pytest.approx([0.5, 1.25, 2.5])


def test_slot_edges_order_and_phase():
    time, phases = eight_phases(4e9)
    boundaries, index = waveform.slot_edges(time, phases)
    assert np.all(np.diff(boundaries) == pytest.approx(1 / 32e9, rel=1e-4))
    phase = waveform.step_phase(boundaries, index[0], [boundaries[3] + 0.75 / 32e9])
    assert phase[0] == pytest.approx(index[0] + 3.75, abs=1e-3)


def test_slot_edges_refuses_swapped_phases():
    time, phases = eight_phases(4e9, order=[0, 1, 3, 2, 4, 5, 7, 6])
    with pytest.raises(waveform.WaveformError):
        waveform.slot_edges(time, phases)


def test_slot_edges_refuses_reversed_ring():
    time, phases = eight_phases(4e9, order=[0, 7, 6, 5, 4, 3, 2, 1])
    with pytest.raises(waveform.WaveformError):
        waveform.slot_edges(time, phases)


def test_garbled_input_fails():
    time, value = sine(1e9)
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(time[:-1], value, 0.35)
    value[10] = np.nan
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(time, value, 0.35)
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(time, value, 0.35, "both")
    with pytest.raises(waveform.WaveformError):
        waveform.frequency([1e-9])
    with pytest.raises(waveform.WaveformError):
        waveform.cycle_phase([0.0, 1.0], [1.5])


def test_time_average_of_a_ramp_and_a_step():
    time = np.linspace(0.0, 10.0, 101)
    assert waveform.time_average(time, time, 2.0, 4.0) == pytest.approx(3.0)
    step = (time >= 5.0).astype(float)
    assert waveform.time_average(time, step, 0.0, 10.0) == pytest.approx(0.5, abs=0.01)
    assert waveform.time_average(time, step, 5.0, 10.0) == pytest.approx(1.0)
    with pytest.raises(waveform.WaveformError):
        waveform.time_average(time, time, 4.0, 2.0)
    with pytest.raises(waveform.WaveformError):
        waveform.time_average(time, time, -1.0, 2.0)


def test_half_periods_alternate_in_either_start():
    rows = waveform.half_periods([1.0, 3.0], [2.0, 4.0])
    assert rows == [(1.0, 2.0, True), (2.0, 3.0, False), (3.0, 4.0, True)]
    rows = waveform.half_periods([2.0, 4.0], [1.0, 3.0])
    assert [row[2] for row in rows] == [False, True, False]
    assert waveform.half_periods([1.0, 3.0], [2.0, 4.0], start=2.0)[0] == (2.0, 3.0, False)
    with pytest.raises(waveform.WaveformError):
        waveform.half_periods([1.0, 2.0], [3.0])
