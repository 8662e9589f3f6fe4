# ------------------------------------------------------------------------------
# test_noise_tracking.py   bandwidth and peaking of the quantized loop
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_gains  # noqa: E402
import noise_budget  # noqa: E402

# Slow corner: KFINE 6.98 MHz near 4 GHz (DCO bench), ring noise of -94.9 dBc/Hz
# white at 1 MHz from 4 GHz with a 76 kHz corner (model/dco_noise.py).
FREQUENCIES = np.logspace(np.log10(0.3e6), np.log10(60e6), 18)
LOCK_SHIFT = 0


def response(fcw, amplitude, shift):
    params = noise_budget.operating_point(fcw, 6.98e6, -94.9, 76e3)
    return noise_budget.tracking_response(params, amplitude, shift, FREQUENCIES)


@pytest.mark.parametrize("fcw", [14, 18])
@pytest.mark.parametrize("amplitude", [0.3, 0.6, 1.0, 1.5, 2.0, 3.0])
def test_lock_shift_meets_bandwidth_and_peaking(fcw, amplitude):
    bandwidth, peaking, _ = response(fcw, amplitude, LOCK_SHIFT)
    assert 2e6 <= bandwidth <= 12e6
    assert peaking < 2.0


def test_small_modulation_sees_the_sign_gain():
    small, _, ratio_small = response(16, 0.3, 0)
    large, _, ratio_large = response(16, 3.0, 0)
    assert ratio_small > 1.5 * ratio_large
    assert small > 1.4 * large


def test_halved_weight_misses_the_bandwidth_between_the_ends():
    # a weight of 1 holds 0.3 and 3 steps but not 0.6 and 1 step
    bandwidth, _, _ = response(14, 0.6, 1)
    assert bandwidth < 2e6


def test_deepest_shift_misses_the_bandwidth():
    bandwidth, _, _ = response(16, 0.3, 3)
    assert bandwidth < 2e6


def test_large_modulation_follows_the_linear_design():
    # at 3 steps the decoded error is mostly linear, so the run matches the designed loop
    params = noise_budget.operating_point(16, 6.98e6, -94.9, 76e3)
    kd = loop_gains.step_gain(params["kfine_hz"], params["fref_hz"])
    designed, _ = loop_gains.response(params["alpha"], params["rho"], kd, 3.3, params["fref_hz"])
    bandwidth, _, _ = response(16, 3.0, 0)
    assert bandwidth == pytest.approx(designed, rel=0.1)
