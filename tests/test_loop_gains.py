# ------------------------------------------------------------------------------
# test_loop_gains.py   loop response and gain choice
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_gains  # noqa: E402


def test_first_order_bandwidth():
    # H = K / (z - 1 + K) has its -3 dB point near K * fref / (2 pi) for small K
    fref, kd, alpha = 250e6, 0.128, 0.2
    gain = 2 * kd * alpha
    bandwidth, peaking = loop_gains.response(alpha, 0.0, kd, 0.0, fref)
    assert bandwidth == pytest.approx(gain * fref / (2 * np.pi), rel=0.03)
    assert peaking < 0.05


def test_bandwidth_doubles_with_gain():
    first, _ = loop_gains.response(0.1, 0.0, 0.128, 0.0, 250e6)
    second, _ = loop_gains.response(0.2, 0.0, 0.128, 0.0, 250e6)
    assert second / first == pytest.approx(2.0, rel=0.05)


def test_delay_raises_peaking():
    _, short = loop_gains.response(0.3, 0.004, 0.128, 0.0, 250e6)
    _, long = loop_gains.response(0.3, 0.004, 0.128, 8.0, 250e6)
    assert long > short + 0.1


def test_design_meets_the_bandwidth():
    result = loop_gains.design(4e6, 250e6, 3.3)
    assert 2.8e6 < result["bandwidth_hz"] < 4.2e6
    assert result["peaking_db"] < 2.0
    assert result["alpha"] == result["alpha_mant"] * 2.0 ** -result["alpha_shift"]


def test_design_follows_kfine():
    low = loop_gains.design(2e6, 250e6, 3.3)
    high = loop_gains.design(4e6, 250e6, 3.3)
    assert low["alpha"] / high["alpha"] == pytest.approx(2.0, rel=0.2)


def test_quantise_both_ways():
    assert loop_gains.quantise(0.25) in ((1, 2), (2, 3), (4, 4))
    mantissa, shift = loop_gains.quantise(0.3)
    assert mantissa * 2.0 ** -shift == pytest.approx(0.3, rel=0.08)
    with pytest.raises(ValueError):
        loop_gains.quantise(0.0)
    with pytest.raises(ValueError):
        loop_gains.response(-0.1, 0.0, 0.128, 0.0, 250e6)
