# ------------------------------------------------------------------------------
# test_bringup_run.py   C bring-up runner on the tt fit
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sw"))

import bringup  # noqa: E402


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return bringup.build(tmp_path_factory.mktemp("sw"))


def test_every_case_passes_at_tt(runner):
    result = bringup.run(runner, ROOT / "tests" / "cases" / "fit_tt.txt")
    assert result["cases"] >= 4
    assert result["failures"] == 0, result["verdicts"]


def test_band_search_fails_on_a_slow_ring(runner):
    result = bringup.run(runner, ROOT / "tests" / "cases" / "fit_tt.txt")
    reach = [(ok, detail) for ok, name, detail in result["verdicts"] if name.startswith("ring too slow")]
    assert len(reach) == 2
    assert all(ok and "gave -1 (band above)" in detail for ok, detail in reach), reach


def test_missing_fit_fails(runner, tmp_path):
    with pytest.raises(bringup.BringupError):
        bringup.run(runner, tmp_path / "fit_nokit.txt")


def test_garbled_fit_fails(runner, tmp_path):
    fit = tmp_path / "fit_garbled.txt"
    fit.write_text("dco_t0_ps fast\n")
    with pytest.raises(bringup.BringupError):
        bringup.run(runner, fit)
