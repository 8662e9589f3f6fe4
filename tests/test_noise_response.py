# ------------------------------------------------------------------------------
# test_noise_response.py   bandwidth and peaking from trajectories
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import quantized_loop  # noqa: E402

FREF = 250e6
ALPHA = 0.1


def low_pass(drive, alpha=ALPHA):
    output = np.zeros_like(drive)
    for k in range(1, drive.size):
        output[k] = output[k - 1] + alpha * (drive[k - 1] - output[k - 1])
    return output


def corner(alpha=ALPHA):
    # |H|^2 = a^2 / (1 + b^2 - 2 b cos w) with b = 1 - a
    b = 1.0 - alpha
    return np.arccos((1 + b * b - 2 * alpha * alpha) / (2 * b)) / (2 * np.pi) * FREF


def test_first_order_corner_from_tones():
    frequencies = np.logspace(np.log10(0.3e6), np.log10(40e6), 24)
    time = np.arange(8192)
    gains = []
    for frequency in frequencies:
        drive = 0.3 * np.sin(2 * np.pi * frequency / FREF * time)
        gains.append(quantized_loop.tone_gain(drive[1024:], low_pass(drive)[1024:], frequency, FREF))
    bandwidth, peaking = quantized_loop.bandwidth_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(corner(), rel=0.05)
    assert -0.2 < peaking < 0.1


def test_corner_follows_the_gain():
    frequencies = np.logspace(np.log10(0.3e6), np.log10(40e6), 24)
    time = np.arange(8192)
    gains = []
    for frequency in frequencies:
        drive = np.sin(2 * np.pi * frequency / FREF * time)
        gains.append(quantized_loop.tone_gain(drive[1024:], low_pass(drive, 0.05)[1024:], frequency, FREF))
    bandwidth, _ = quantized_loop.bandwidth_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(corner(0.05), rel=0.05)
    assert bandwidth < 0.6 * corner()


def test_first_order_corner_from_a_step():
    move, at = 1.0, 20
    reference = np.where(np.arange(400) >= at, move, 0.0)
    dco = low_pass(reference)
    error = reference - dco
    bandwidth, peaking = quantized_loop.step_response(error, move, at, FREF)
    assert bandwidth == pytest.approx(corner(), rel=0.05)
    assert peaking < 0.1

    # a move backwards gives the same response
    bandwidth, _ = quantized_loop.step_response(-error, -move, at, FREF)
    assert bandwidth == pytest.approx(corner(), rel=0.05)


def test_step_with_the_sign_swapped_fails():
    move, at = 1.0, 20
    reference = np.where(np.arange(400) >= at, move, 0.0)
    error = reference - low_pass(reference)
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.step_response(-error, move, at, FREF)


def test_peak_is_found_in_either_place():
    frequencies = np.array([1e6, 2e6, 4e6, 8e6, 16e6])
    first = quantized_loop.bandwidth_peaking(frequencies, [1.3, 1.0, 0.9, 0.5, 0.1])
    later = quantized_loop.bandwidth_peaking(frequencies, [1.0, 1.0, 1.3, 0.5, 0.1])
    assert first[1] == pytest.approx(20 * np.log10(1.3), abs=1e-6)
    assert later[1] == pytest.approx(20 * np.log10(1.3), abs=1e-6)
    assert first[0] < later[0]

    # the first crossing counts, not a later one
    dip = quantized_loop.bandwidth_peaking(frequencies, [1.0, 0.5, 0.9, 0.5, 0.1])
    assert 1e6 < dip[0] < 2e6


def test_garbled_inputs_fail():
    frequencies = np.array([1e6, 2e6, 4e6, 8e6])
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.bandwidth_peaking(frequencies, [1.0, np.nan, 0.5, 0.1])
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.bandwidth_peaking(frequencies[::-1], [1.0, 0.9, 0.5, 0.1])
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.bandwidth_peaking(frequencies, [1.0, 0.9, 0.8, 0.75])
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.bandwidth_peaking(frequencies, [1.0, 0.9, 0.5])
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.step_response(np.zeros(100), 0.0, 10, FREF)
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.step_response(np.zeros(12), 1.0, 10, FREF)
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.tone_gain(np.zeros(100), np.zeros(100), 1e6, FREF)
    with pytest.raises(quantized_loop.LoopError):
        quantized_loop.tone_gain(np.ones(100), np.ones(99), 1e6, FREF)
