# ------------------------------------------------------------------------------
# test_step_twin.py   step twin on the fitted models
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import step_twin  # noqa: E402

FIT_MEASURED = ROOT / "tests" / "cases" / "fit_tt.txt"
GAINS = dict(alpha_mant=7, alpha_shift=5, rho_mant=3, rho_shift=10)
OPEN = dict(alpha_mant=0, alpha_shift=0, rho_mant=0, rho_shift=0)
TUNE = 21.69


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("twin")


# The loop bench pins the fitted ring to the transistor ring at its preset
# codes. Here the measured tt fit is pinned to 4 GHz at coarse 34, tune 21.69.
@pytest.fixture(scope="module")
def pinned(tmp_path_factory):
    path = tmp_path_factory.mktemp("fit") / "fit_tt_pinned.txt"
    values = fit.pin_frequency(fit.read_fit(FIT_MEASURED), 34, TUNE, 4.0e9)
    fit.write_fit(path, values, ["tt fit pinned to 4 GHz at coarse 34, tune 21.69"])
    return path


def twin(workdir, gains, fit_path, start=0.5, offset=1, move=1.0, move_cycle=5, cycles=22):
    return step_twin.run_twin(fit_path, 16, 34, TUNE, gains, offset, start, move, move_cycle,
                              cycles, workdir)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_slow_ring_falls_behind_at_its_offset(workdir, tmp_path):
    # 100 ppm slow at FCW 16 is 8 * 16 * 1e-4 = 0.0128 steps a cycle, late
    values = fit.pin_frequency(fit.read_fit(FIT_MEASURED), 34, TUNE, 4.0e9 * (1 - 100e-6))
    fit.write_fit(tmp_path / "slow.txt", values, ["tt fit, 100 ppm slow at the preset"])
    errors = twin(workdir, OPEN, tmp_path / "slow.txt", move=0.0, cycles=120)
    slope = np.polyfit(np.arange(len(errors)), errors, 1)[0]
    assert slope == pytest.approx(0.0128, rel=0.1)


def test_start_and_move_land_where_asked(workdir, pinned):
    errors = twin(workdir, OPEN, pinned, start=1.25, offset=2, move=1.0, move_cycle=8, cycles=12)
    assert errors[0] == pytest.approx(1.25, abs=0.02)
    assert errors[8] - errors[7] == pytest.approx(1.0, abs=0.1)
    errors = twin(workdir, OPEN, pinned, start=0.5, offset=1, move=-2.0, move_cycle=8, cycles=12)
    assert errors[8] - errors[7] == pytest.approx(-2.0, abs=0.1)


# ------------------------------------------------------------------------------
# Agreement can fail
# ------------------------------------------------------------------------------

def test_half_and_twice_the_gain_leave_the_nominal_trajectory(workdir, pinned):
    nominal = twin(workdir, GAINS, pinned)
    again = twin(workdir, GAINS, pinned)
    half = twin(workdir, dict(GAINS, alpha_shift=6, rho_shift=11), pinned)
    twice = twin(workdir, dict(GAINS, alpha_shift=4, rho_shift=9), pinned)
    assert step_twin.largest_gap(nominal, again, 1.0) == 0.0
    assert step_twin.largest_gap(nominal, half, 1.0) > 0.2
    assert step_twin.largest_gap(nominal, twice, 1.0) > 0.2
    # the loop pulls the moved phase back
    assert max(nominal[5:]) > 1.2
    assert nominal[-1] < max(nominal[5:]) - 0.5


def test_mash_state_and_place_reach_the_twin(workdir, pinned):
    def placed(updates, place, start=0.5):
        return step_twin.run_twin(pinned, 16, 34, TUNE, OPEN, 1, start, 0.0, 5, 10, workdir,
                                  mash_updates=updates, place=place)

    base = placed(5, 4)
    assert base == placed(5, 4)
    assert base[0] == pytest.approx(0.5, abs=0.02)
    assert step_twin.start_place((workdir / "twin.log").read_text()) == 4
    assert placed(5, 37)[0] == pytest.approx(0.5, abs=0.02)
    assert step_twin.start_place((workdir / "twin.log").read_text()) == 37
    # with the gains open the phase follows the dither alone, so another
    # modulator state or place gives another trajectory
    assert step_twin.largest_gap(base, placed(6, 4), 1.0) > 0.02
    assert step_twin.largest_gap(base, placed(5, 36), 1.0) > 0.02
    with pytest.raises(step_twin.TwinError):
        step_twin.run_twin(pinned, 16, 34, TUNE, OPEN, 1, 0.5, 0.0, 5, 10, workdir, mash_updates=5)
    with pytest.raises(step_twin.TwinError):
        placed(5, 64)
    with pytest.raises(step_twin.TwinError):
        step_twin.start_place("TWIN_START place=3\nTWIN_START place=4\n")


def test_largest_gap_takes_the_worst_cycle_in_either_order():
    first, second = [0.0, 0.5, 1.0], [0.0, 0.2, 1.4]
    assert step_twin.largest_gap(first, second, 2.0) == pytest.approx(0.2)
    assert step_twin.largest_gap(second, first, 2.0) == pytest.approx(0.2)
    with pytest.raises(step_twin.TwinError):
        step_twin.largest_gap(first, second[:2], 1.0)
    with pytest.raises(step_twin.TwinError):
        step_twin.largest_gap(first, second, 0.0)


# ------------------------------------------------------------------------------
# Bad inputs fail
# ------------------------------------------------------------------------------

def test_garbled_or_missing_fit_fails(workdir, tmp_path):
    bad = tmp_path / "bad.txt"
    text = FIT_MEASURED.read_text()
    garbled = re.sub(r"^(tdc_clk_q_ps\s+\d+)\.", r"\1z", text, count=1, flags=re.MULTILINE)
    assert garbled != text
    bad.write_text(garbled)
    with pytest.raises(step_twin.TwinError):
        twin(workdir, GAINS, bad)
    short = tmp_path / "short.txt"
    short.write_text(text.replace("div_st2_ps", "# div_st2_ps"))
    with pytest.raises(step_twin.TwinError):
        twin(workdir, GAINS, short)
    with pytest.raises(step_twin.TwinError):
        twin(workdir, GAINS, tmp_path / "none.txt")


def test_bad_arguments_fail(workdir, pinned):
    with pytest.raises(step_twin.TwinError):
        twin(workdir, GAINS, pinned, start=1.25, offset=1)
    with pytest.raises(step_twin.TwinError):
        twin(workdir, {"alpha_mant": 7}, pinned)
    with pytest.raises(step_twin.TwinError):
        step_twin.run_twin(pinned, 20, 34, TUNE, GAINS, 1, 0.5, 1.0, 5, 22, workdir)


def test_garbled_log_fails():
    good = "TWIN 0 0.5 1 100\nTWIN 1 0.4 1 100\nTWIN_DONE decode_errors=0 bubbles=0 aperture_hits=0\n"
    assert step_twin.parse(good, 2) == [0.5, 0.4]
    for text in (good.replace("TWIN 1", "TWIN 2"), good.replace("0.4", "nan"),
                 good.replace("TWIN_DONE", "TWIN_END"), good.replace("decode_errors=0", "decode_errors=3"),
                 "\n".join(good.splitlines()[:2])):
        with pytest.raises(step_twin.TwinError):
            step_twin.parse(text, 2)
    with pytest.raises(step_twin.TwinError):
        step_twin.parse(good, 3)
