# ------------------------------------------------------------------------------
# test_bringup_reach_fit.py   slowed fit of the band-search failure cases
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sw"))

import bringup  # noqa: E402

FIT = """\
# bit model only
dco_t0_ps                100.0
dco_fine_ps              0.25
dco_period_scale         1.5
dco_coarse_ps_0          3.0
"""


def scale_of(text):
    return bringup.fit_values(text)["dco_period_scale"]


def test_bit_model_period_is_scaled_to_the_reach_frequency():
    text, factor = bringup.slow_ring_fit(FIT, "fit_test.txt")
    # 1.5 * (100 + 4 * 0.25) = 151.5 ps, and 3.15 GHz is 317.46 ps
    assert factor == pytest.approx(317.4603 / 151.5, rel=1e-5)
    assert scale_of(text) == pytest.approx(317.4603 / 101.0, rel=1e-5)
    assert bringup.fit_values(text)["dco_t0_ps"] == 100.0


def test_a_measured_band_0_row_is_used():
    fit = FIT + "dco_band_ps_0            200.0\ndco_band_fine_ps_0       0.5\n"
    text, factor = bringup.slow_ring_fit(fit, "fit_test.txt")
    assert factor == pytest.approx(317.4603 / (1.5 * 202.0), rel=1e-5)
    assert scale_of(text) == pytest.approx(317.4603 / 202.0, rel=1e-5)


def test_a_faster_fit_is_slowed_more():
    fast = FIT.replace("dco_period_scale         1.5", "dco_period_scale         0.75")
    _, slow_factor = bringup.slow_ring_fit(FIT, "a")
    _, fast_factor = bringup.slow_ring_fit(fast, "b")
    assert fast_factor == pytest.approx(2.0 * slow_factor)


@pytest.mark.parametrize("fit", [
    FIT.replace("dco_t0_ps                100.0\n", ""),
    FIT.replace("dco_period_scale         1.5\n", ""),
    FIT.replace("100.0", "fast"),
    FIT + "dco_fine_ps 0.25 0.5\n",
    FIT.replace("100.0", "-1.0"),
])
def test_missing_or_garbled_fit_fails(fit):
    with pytest.raises(bringup.BringupError):
        bringup.slow_ring_fit(fit, "fit_test.txt")
