# ------------------------------------------------------------------------------
# test_loop_full.py   figures of the whole transistor loop run
# ------------------------------------------------------------------------------

import json

import pytest

import loop_full

ROWS = {"lock_tt": "settle_cycles", "lock": "settle_cycles", "count": "count_errors",
        "model_agreement": "step_error_pct"}
FIGURES = {"settle_cycles": 8, "count_errors": 0}


def log(lock="met", count="met"):
    return "\n".join([
        "loop tt: settle_cycles=8, count_errors=0",
        f"row lock_tt, {lock} on the schematic: 8 (at most 40) at tt",
        f"row lock, {lock}: 8 (at most 40) at tt",
        f"row count, {count}: 0 (at most 0) at tt",
        "row model_agreement, failed: no figure at tt",
    ])


def test_rows_of_the_configuration_judge_loop_figures():
    rows = loop_full.loop_rows()
    assert rows["lock_tt"] == "settle_cycles"
    assert rows["correction_sign"] == "sign_errors"
    assert "jitter" not in rows


def test_fed_rows_take_signoff_verdicts_and_unfed_rows_stand_apart():
    fed, unfed = loop_full.summary(log(), FIGURES, ROWS)
    assert fed["count"][0] == "met"
    assert unfed == ["model_agreement"]


def test_met_on_the_schematic_is_met():
    assert loop_full.met("met") and loop_full.met("met on the schematic")
    assert not loop_full.met("failed") and not loop_full.met("not measured") and not loop_full.met("metre")


def test_a_missed_row_is_not_met():
    fed, _ = loop_full.summary(log(count="failed"), FIGURES, ROWS)
    assert fed["count"][0] == "failed"
    assert fed["lock"][0] == "met"


def test_a_fed_row_without_a_verdict_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("row count"))
    with pytest.raises(loop_full.ReportError):
        loop_full.summary(text, FIGURES, ROWS)


def test_a_log_without_the_run_fails():
    with pytest.raises(loop_full.ReportError):
        loop_full.summary("SIGNOFF ERROR: no bench", FIGURES, ROWS)


def write_run(tmp_path, full=True, figures=None):
    path = tmp_path / "loop_cycles.json"
    path.write_text(json.dumps({"full": full, "figures": figures or {"settle_cycles": 8}}))
    return path


def test_main_refuses_the_two_runs_and_a_missing_file(tmp_path):
    text = tmp_path / "sim.log"
    text.write_text(log())
    with pytest.raises(loop_full.ReportError):
        loop_full.main(text, write_run(tmp_path, full=False))
    with pytest.raises(loop_full.ReportError):
        loop_full.main(text, tmp_path / "absent.json")
    with pytest.raises(loop_full.ReportError):
        loop_full.main(tmp_path / "absent.log", write_run(tmp_path))


def test_main_fails_on_a_garbled_file(tmp_path):
    text = tmp_path / "sim.log"
    text.write_text(log())
    path = tmp_path / "loop_cycles.json"
    path.write_text("{not json")
    with pytest.raises(ValueError):
        loop_full.main(text, path)


def test_main_exit_follows_the_fed_rows(tmp_path, capsys):
    text = tmp_path / "sim.log"
    figures = {"settle_cycles": 8, "count_errors": 0}
    text.write_text(log())
    assert loop_full.main(text, write_run(tmp_path, figures=figures)) == 0
    text.write_text(log(lock="failed"))
    assert loop_full.main(text, write_run(tmp_path, figures=figures)) == 1
    assert "lock_tt, lock not met" in capsys.readouterr().out
