# ------------------------------------------------------------------------------
# test_model_lock.py   lock time and its steps from the model's state trace
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

TIMEOUT_US = 10.0

# A cold start with seven steps of unequal length, times in ps
TRACE = """kfc_dco_model: white FM of -94.90 dBc/Hz at 1 MHz from 4 GHz, seed 2
STATE 18400.0 1
STATE 86400.0 2
STATE 582400.0 3
STATE 662400.0 4
STATE 666400.0 5
STATE 1014400.0 6
STATE 1042400.0 7
LOCKRUN 1082400.0
LOCKRUN 1090400.0
LOCK 1218400.0
GAIN 12983 LOCKCFG 513
FCW 18
KFINE 209
DONE untimed=5 mixed=0 aperture=8 loss=0
STATE 1218400.0 8
"""

KNOWN_STEPS = {"start": 0.0864, "search": 0.496, "nearer band": 0.084, "KFINE": 0.348,
               "calculation": 0.028, "acquisition": 0.048, "lock count": 0.128}


# ------------------------------------------------------------------------------
# Steps of one run
# ------------------------------------------------------------------------------

def test_steps_of_a_known_trace():
    steps = model.step_times(TRACE, TIMEOUT_US)
    for name, value in KNOWN_STEPS.items():
        assert steps[name] == pytest.approx(value, abs=1e-9), name
    assert steps["failed"] == 0 and steps["reference lost"] == 0
    assert sum(steps.values()) == pytest.approx(model.lock_time_us(TRACE))


def test_a_second_acquisition_keeps_only_its_own_lock_count():
    text = TRACE.replace("LOCK 1218400.0", "STATE 2060400.0 2\nSTATE 2400400.0 7\nLOCKRUN 2500400.0\n"
                                           "LOCK 2628400.0").replace("STATE 1218400.0 8", "STATE 2628400.0 8")
    steps = model.step_times(text, TIMEOUT_US)
    assert steps["lock count"] == pytest.approx(0.128)
    assert steps["search"] == pytest.approx(0.496 + 0.340)
    assert steps["acquisition"] == pytest.approx(1.018 + 0.100)
    assert sum(steps.values()) == pytest.approx(2.6284)


def test_a_run_without_lock_runs_to_the_time_out():
    text = ("STATE 18400.0 1\nSTATE 86400.0 2\nSTATE 582400.0 3\nSTATE 666400.0 5\nSTATE 900400.0 11\n"
            "NOLOCK\nDONE x\n")
    steps = model.step_times(text, TIMEOUT_US)
    assert steps["failed"] == pytest.approx(TIMEOUT_US - 0.9004)
    assert steps["KFINE"] == pytest.approx(0.234)
    assert steps["lock count"] == 0
    assert sum(steps.values()) == pytest.approx(TIMEOUT_US)


@pytest.mark.parametrize("text", [
    TRACE.replace("STATE", "STATUS"),
    TRACE.replace("STATE 582400.0 3", "STATE 5824OO.0 3"),
    TRACE.replace("STATE 662400.0 4", "STATE 662400.0"),
    TRACE.replace("LOCKRUN 1090400.0", "LOCKRUN 1090400.0 7"),
    TRACE.replace("STATE 666400.0 5", "STATE 566400.0 5"),
    TRACE.replace("LOCKRUN 1082400.0\nLOCKRUN 1090400.0\n", ""),
    TRACE.replace("LOCK 1218400.0\n", ""),
    TRACE.replace("STATE 1042400.0 7", "STATE 1042400.0 9"),
    TRACE.replace("STATE 1042400.0 7", "STATE 1042400.0 8"),
    "",
], ids=["no trace", "garbled time", "no state", "state on a count", "back in time", "no lock count",
        "no lock line", "hop before lock", "locked before the flag", "empty"])
def test_a_missing_or_garbled_trace_fails(text):
    with pytest.raises(model.BenchError):
        model.step_times(text, TIMEOUT_US)


# ------------------------------------------------------------------------------
# Worst over FCW and seeds
# ------------------------------------------------------------------------------

def runs(*rows):
    return [{"fcw": fcw, "seed": seed, "lock_us": lock, "steps": dict(KNOWN_STEPS)} for fcw, seed, lock in rows]


def test_the_worst_is_picked_in_either_order():
    rows = runs((14, 1, 1.21), (18, 7, 1.43), (16, 3, 1.30))
    for order in (rows, rows[::-1]):
        lock, worst = model.worst_lock(order, TIMEOUT_US)
        assert lock == pytest.approx(1.43)
        assert (worst["fcw"], worst["seed"]) == (18, 7)


def test_a_run_without_lock_counts_as_the_time_out():
    rows = runs((14, 1, 1.21), (15, 20, None), (18, 7, 9.9))
    for order in (rows, rows[::-1]):
        lock, worst = model.worst_lock(order, TIMEOUT_US)
        assert lock == TIMEOUT_US
        assert (worst["fcw"], worst["seed"]) == (15, 20)


def test_a_tie_goes_to_the_same_run_in_either_order():
    rows = runs((17, 4, 1.25), (15, 9, 1.25), (15, 2, 1.25))
    for order in (rows, rows[::-1]):
        _, worst = model.worst_lock(order, TIMEOUT_US)
        assert (worst["fcw"], worst["seed"]) == (15, 2)


def test_no_runs_fail():
    with pytest.raises(model.BenchError):
        model.worst_lock([], TIMEOUT_US)


def test_report_lists_every_run_and_the_worst_steps():
    report = model.lock_report(runs((14, 1, 1.21), (18, 7, 1.43), (16, 3, None)), TIMEOUT_US)
    assert "FCW 16 seed 3, 10.0000 us (no lock, time-out)" in report
    assert "   16     3  no lock" in report
    assert "   18     7  1.4300" in report
    assert "search           0.4960" in report
    assert "failed" not in report


def test_the_bench_names_twenty_seeds():
    assert len(set(model.LOCK_SEEDS)) >= 20
    assert model.FCWS == (14, 15, 16, 17, 18)


# ------------------------------------------------------------------------------
# A traced cold start on the model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    return model.build_model(tmp_path_factory.mktemp("model_tb"))


def test_traced_cold_start_adds_up_to_its_lock_time(model_binary, tmp_path):
    run = model.cold_start(model_binary, ROOT / "tests" / "cases" / "fit_slow.txt", tmp_path, 14, 5)
    assert (tmp_path / "cold_fcw14_seed5.log").exists()
    assert run["lock_us"] is not None
    steps = run["steps"]
    assert sum(steps.values()) == pytest.approx(run["lock_us"], abs=1e-6)
    # LOCKCFG's count of 32 cycles at 4 ns
    assert steps["lock count"] == pytest.approx(0.128, abs=1e-6)
    for name in ("start", "search", "nearer band", "KFINE", "calculation", "acquisition"):
        assert steps[name] > 0, name
