# ------------------------------------------------------------------------------
# test_bringup_parse.py   reading the bring-up runner's output
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sw"))

import bringup  # noqa: E402

GOOD = """\
PASS lock at FCW 16: kfc_bringup(16) gave 0 (ok) after 1324 ns, expected 0 (ok)
FAIL FCW 13 ends in band below: kfc_bringup(13) gave -5 (time-out) after 8000 ns, expected -2 (band below)
PASS stopped reference raises loss of lock and reference lost: kfc_check -4 (reference lost)
bringup_failures = 1
bringup_cases = 3
kfc_dco_model: 12 coarse changes outside the fitted table ran on the bit model
"""


def test_good_output_is_read():
    result = bringup.parse(GOOD)
    assert result["failures"] == 1
    assert result["cases"] == 3
    assert [ok for ok, _, _ in result["verdicts"]] == [True, False, True]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("bringup_failures = 1\n", ""),
    GOOD.replace("bringup_cases = 3\n", ""),
    GOOD.replace("bringup_cases = 3", "bringup_cases = three"),
    GOOD.replace("bringup_cases = 3", "bringup_cases = 4"),
    GOOD.replace("bringup_failures = 1", "bringup_failures = 0"),
    GOOD + "bringup_cases = 3\n",
    "bringup_failures = 0\nbringup_cases = 0\n",
])
def test_broken_output_fails(text):
    with pytest.raises(bringup.BringupError):
        bringup.parse(text)
