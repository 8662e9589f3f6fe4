# ------------------------------------------------------------------------------
# test_noise_example.py   noise model on the published example
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise_budget  # noqa: E402


@pytest.fixture(scope="module")
def example():
    return noise_budget.example_check()


@pytest.mark.parametrize("case", ["dco", "total", "dither"])
def test_model_agrees_with_its_run(example, case):
    assert example[case]["model_error_db"] < 2.0


@pytest.mark.parametrize("case", ["dco", "total", "dither"])
def test_model_departs_from_lti_below_half_the_reference(example, case):
    assert example[case]["lti_gap_db"] > 2.0


@pytest.mark.parametrize("case", ["dco", "total", "dither"])
def test_lti_budget_fails_the_agreement(example, case):
    assert example[case]["lti_error_db"] > 2.0


def test_dither_alone_sees_the_aliasing_sum(example):
    # Without the folded images the dither-only model falls to the LTI shape.
    missing = noise_budget.example_check(cases=("dither",), aliasing=False)["dither"]
    assert missing["model_error_db"] > 2.0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_dither_alone_sees_a_factor_of_two(example, factor):
    case = example["dither"]
    scaled = case["model_db"] + 10.0 * np.log10(factor)
    assert np.max(np.abs(scaled - case["run_db"])) > 2.0


def test_unknown_case_fails():
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.example_check(cycles=64, cases=("nokit",))
