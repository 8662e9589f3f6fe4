# ------------------------------------------------------------------------------
# test_noise_multirate.py   multi-rate loop model against known answers
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_gains  # noqa: E402
import noise_budget  # noqa: E402
import quantized_loop  # noqa: E402


def design_loop(fcw, delay, divide=8, kfine=7e6):
    return {"fref_hz": 250e6, "fcw": fcw, "detector": 16.0, "alpha": 0.125, "rho": 0.0017,
            "integrator_delay": 0, "kdco": kfine / (250e6 * fcw), "delay": delay, "mash_divide": divide}


@pytest.mark.parametrize("delay", [0.0, 3.0])
def test_images_sum_to_the_reference_rate_loop(delay):
    # down-sampling the held, integrated word gives the reference-rate loop exactly
    loop = design_loop(14, delay)
    frequency = np.logspace(4, np.log10(120e6), 50)
    gain = noise_budget.open_gain(noise_budget.images(frequency, loop), loop).sum(axis=1) / 14
    kd = loop_gains.step_gain(7e6, 250e6)
    expected = loop_gains.open_loop(frequency, 0.125, 0.0017, kd, delay, 250e6)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_dco_density_known_answer():
    density = noise_budget.dco_density(-90.0, 1e6, None, 4e9)
    level = noise_budget.to_dbc(density(np.array([1e6, 10e6])))
    assert level[0] == pytest.approx(-90.0 + 10 * np.log10(2.0), abs=0.05)
    assert level[1] == pytest.approx(-110.0 + 10 * np.log10(1.1), abs=0.05)


@pytest.mark.parametrize("fcw, delay", [(16, 3.25), (14, 3 + 2 / 14)])
def test_mash_model_matches_its_run(fcw, delay):
    # With the DCO quiet the MASH sets the spectrum. At FCW 16 every second image
    # carries the same modulator error, so these add coherently.
    loop = design_loop(fcw, delay)
    rate = 250e6 * fcw
    phase = noise_budget.simulate(loop, 65536, 3, -110.0, mash=True)[4096 * fcw:]
    frequency, measured = quantized_loop.psd(phase, rate, 131072)
    keep = (frequency > 0) & (frequency < 2e8)
    frequency, measured = frequency[keep], measured[keep]
    dco, dco_lti = noise_budget.dco_term(frequency, loop, noise_budget.dco_density(-110.0, 0.0, None, rate))
    mash, mash_lti = noise_budget.mash_term(frequency, loop)
    _, (run_db, model_db, lti_db) = noise_budget.bands(frequency, (measured, dco + mash, dco_lti + mash_lti),
                                                       1e5, 1.25e8, per_decade=5)
    assert np.max(np.abs(model_db - run_db)) < 2.0
    assert np.max(np.abs(lti_db - run_db)) > 6.0


def test_garbled_loop_fails():
    loop = design_loop(14, 0.0)
    for key, value in (("fcw", 14.5), ("alpha", -0.1), ("mash_divide", 0), ("kdco", float("nan"))):
        broken = dict(loop, **{key: value})
        with pytest.raises(noise_budget.BudgetError):
            noise_budget.dco_term(np.array([1e6, 2e6]), broken, noise_budget.dco_density(-90, 0, None, 3.5e9))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.mash_term(np.array([1e6]), {k: v for k, v in loop.items() if k != "rho"})
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.simulate(dict(loop, delay=0.01), 128, 1, -90.0)
