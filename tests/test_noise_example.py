# ------------------------------------------------------------------------------
# test_noise_example.py   noise model on the published example
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise_budget  # noqa: E402


@pytest.fixture(scope="module")
def example():
    return noise_budget.example_check()


@pytest.mark.parametrize("case", ["dco", "total"])
def test_model_agrees_with_its_run(example, case):
    assert example[case]["model_error_db"] < 2.0


@pytest.mark.parametrize("case", ["dco", "total"])
def test_model_departs_from_lti_below_half_the_reference(example, case):
    assert example[case]["lti_gap_db"] > 2.0


@pytest.mark.parametrize("case", ["dco", "total"])
def test_lti_budget_fails_the_agreement(example, case):
    assert example[case]["lti_error_db"] > 2.0
