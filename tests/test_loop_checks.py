# ------------------------------------------------------------------------------
# test_loop_checks.py   count and sign checks of the transistor run
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

import loop
import loop_metrics as metrics
from test_loop_runs import RING, SAMPLE, VDD, ring_run

THRESHOLD = 8e-12 - SAMPLE / 2
FITTED = dict(tune=21.5, step=4.0e6)
HELD = dict(alpha=0.0, rho=0.0)
CYCLES = loop.MOVE_CYCLE + loop.MOVE_AFTER

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------


def moved_errors(answer=1.0, lag=0.0, wobble=0.03, settle=7.5):
    """Waveform phase error of a run in lock whose reference comes one step late from MOVE_CYCLE.

    The lock wobbles by wobble steps from cycle to cycle. From the loop delay
    plus lag cycles after the move the ring wins back answer steps, with a time
    constant of settle cycles; a negative answer runs the wrong way.
    """
    k = np.arange(CYCLES)
    error = wobble * np.where(k % 2 == 0, 1.0, -1.0)
    error[k >= loop.MOVE_CYCLE] -= 1.0
    start = loop.MOVE_CYCLE + loop.LOOP_DELAY + lag
    return error + answer * (1 - np.exp(-np.clip(k - start, 0.0, None) / settle))


def with_bank(data, cells=21):
    return data | {f"v(f{cell})": np.full(data["time"].size, VDD if cell < cells else 0.0) for cell in range(32)}


def moved_run(errors, **options):
    log, data = ring_run(errors, move_edge=loop.SYNC_EDGES + loop.MOVE_CYCLE, **options)
    return loop.trace(log, with_bank(data), VDD, errors.size, loop.SETTLE_PHASES, threshold=THRESHOLD, bank=True)


def whole_run(errors):
    log, data = ring_run(errors)
    return loop.trace(log, with_bank(data), VDD, errors.size, loop.SETTLE_PHASES, threshold=THRESHOLD, bank=True)


def whole_errors(start=1.4, answer=1.4, cycles=40, wobble=0.03, settle=5.0):
    """Waveform phase error of a run started start steps late, the ring winning back answer steps."""
    k = np.arange(cycles)
    error = start + wobble * np.where(k % 2 == 0, 1.0, -1.0)
    return error - answer * (1 - np.exp(-np.clip(k - loop.LOOP_DELAY, 0.0, None) / settle))

# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------


def test_count_accepts_the_right_decoder():
    run = moved_run(moved_errors())
    figures = loop.checks(run, FITTED, HELD)
    assert figures["count_errors"] == 0
    assert figures["tdc_delay_ps"] == pytest.approx(THRESHOLD * 1e12, abs=2.0)
    assert figures["tdc_threshold_ps"] == pytest.approx(THRESHOLD * 1e12)


@pytest.mark.parametrize("shift", [1, -1])
def test_count_catches_a_decoder_one_step_late_or_early(shift):
    run = moved_run(moved_errors(), decoder_shift=shift)
    figures = loop.checks(run, FITTED, HELD)
    assert figures["count_errors"] >= CYCLES // 2
    assert abs(figures["tdc_delay_ps"] - figures["tdc_threshold_ps"]) > 31.25 / 4


def test_count_catches_a_fitted_delay_beyond_a_quarter_step():
    run = moved_run(moved_errors())
    step = 1e12 / (8 * RING)
    for offset, errors in ((0.24, 0), (0.26, 1), (-0.24, 0), (-0.26, 1)):
        shifted = dict(run, delay=THRESHOLD + offset * step * 1e-12)
        assert loop.checks(shifted, FITTED, HELD)["count_errors"] == errors


def test_phase_error_is_taken_where_the_decoder_sampled():
    errors = moved_errors()
    log, data = ring_run(errors, move_edge=loop.SYNC_EDGES + loop.MOVE_CYCLE)
    early = 5e-12
    run = loop.trace(log, with_bank(data), VDD, CYCLES, loop.SETTLE_PHASES, threshold=THRESHOLD - early, bank=True)
    assert run["error_steps"] == pytest.approx(errors, abs=0.04)
    seen_error = run["rows"][0]["phr"] + 8 * 16 * np.arange(CYCLES) - run["seen"]
    assert seen_error - errors == pytest.approx(np.full(CYCLES, early * 8 * RING), abs=0.04)


def test_trace_needs_a_threshold():
    log, data = ring_run(moved_errors(), move_edge=loop.SYNC_EDGES + loop.MOVE_CYCLE)
    with pytest.raises(loop.BenchError):
        loop.trace(log, data, VDD, CYCLES, loop.SETTLE_PHASES)
    with pytest.raises(loop.BenchError):
        loop.trace(log, data, VDD, CYCLES, loop.SETTLE_PHASES, threshold=float("nan"))

# ------------------------------------------------------------------------------
# Correction sign
# ------------------------------------------------------------------------------


def test_sign_accepts_a_ring_that_slows_after_the_move():
    figures = loop.checks(moved_run(moved_errors()), FITTED, HELD)
    assert figures["response_errors"] == 0 and figures["sign_errors"] == 0
    assert figures["response_direction"] == -1
    # the bank holds 21 cells under a word of 21.5, which refers the ring half
    # a code (2 MHz) lower, and the lock's wobble moves a window by 270 kHz
    assert figures["response_before_ghz"] == pytest.approx((RING - 2.0e6) / 1e9, abs=0.3e-3)
    assert figures["response_change_khz"] < -figures["response_floor_khz"]


def test_sign_accepts_a_late_answer():
    figures = loop.checks(moved_run(moved_errors(lag=2.0)), FITTED, HELD)
    assert figures["response_errors"] == 0


@pytest.mark.parametrize("answer", [-1.0, 0.0, 0.1])
def test_sign_catches_a_reversed_dead_or_faint_ring(answer):
    figures = loop.checks(moved_run(moved_errors(answer=answer)), FITTED, HELD)
    assert figures["response_errors"] == 1 and figures["sign_errors"] >= 1


def test_sign_needs_the_planned_move_and_the_bank():
    with pytest.raises(loop.BenchError):
        loop.checks(whole_run(moved_errors()), FITTED, HELD)
    log, data = ring_run(moved_errors(), move_edge=loop.SYNC_EDGES + loop.MOVE_CYCLE)
    run = loop.trace(log, data, VDD, CYCLES, loop.SETTLE_PHASES, threshold=THRESHOLD)
    with pytest.raises(loop.BenchError):
        loop.checks(run, FITTED, HELD)


def test_whole_run_judges_the_answer_to_its_start():
    figures = loop.checks(whole_run(whole_errors()), FITTED, HELD, whole=True)
    assert figures["response_errors"] == 0 and figures["response_direction"] == 1
    assert figures["response_change_khz"] > figures["response_floor_khz"]
    for answer in (-1.0, 0.0):
        assert loop.checks(whole_run(whole_errors(answer=answer)), FITTED, HELD, whole=True)["response_errors"] == 1

# ------------------------------------------------------------------------------
# Replay of a finished run
# ------------------------------------------------------------------------------


def run_folder(tmp_path, monkeypatch, errors, printed=None):
    """A finished run folder whose raw files are handed over in memory."""
    log, data = ring_run(errors, move_edge=loop.SYNC_EDGES + loop.MOVE_CYCLE)
    data = with_bank({key.replace("v(ph", "v(xa.ph"): value for key, value in data.items()})
    (tmp_path / "transistor").mkdir()
    (tmp_path / "sweep").mkdir()
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=0.7\n")
    (tmp_path / "fit.json").write_text(json.dumps(dict(FITTED, kfine=4.0e6)))
    (tmp_path / "transistor" / "loop.log").write_text(log)
    for name in ("transistor/run.raw", "sweep/run.raw"):
        (tmp_path / name).write_text("")
    if printed is not None:
        (tmp_path / "loop_cycles.json").write_text(json.dumps(dict(figures=dict(tdc_threshold_ps=printed))))
    slot = int(np.floor(1000 - errors[0])) % 8
    monkeypatch.setattr(loop.spice, "read_raw", lambda path: data if "transistor" in str(path) else {})

    def sweep(sweep_data, lock_slot, vdd):
        if lock_slot != slot or vdd != 0.7:
            raise loop.BenchError("the sweep did not cross this slot edge")
        return dict(threshold=THRESHOLD)

    monkeypatch.setattr(loop, "sweep_threshold", sweep)
    monkeypatch.setattr(loop.loop_gains, "design", lambda kfine, fref, delay: HELD)


def test_replay_reports_the_checks_of_a_saved_run(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch, moved_errors(), printed=THRESHOLD * 1e12)
    assert loop.replay(tmp_path) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["count_errors"] == "0" and lines["sign_errors"] == "0"
    assert float(lines["tdc_threshold_ps"]) == pytest.approx(THRESHOLD * 1e12, abs=1e-3)
    saved = json.loads((tmp_path / "replay_cycles.json").read_text())
    assert saved["figures"]["sign_errors"] == 0 and len(saved["cycles"]["period"]) == CYCLES


def test_replay_refuses_a_folder_that_is_short_or_disagrees(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, moved_errors(), printed=THRESHOLD * 1e12 + 0.5)
    with pytest.raises(loop.BenchError):
        loop.replay(tmp_path)
    (tmp_path / "loop_cycles.json").unlink()
    (tmp_path / "sweep" / "run.raw").unlink()
    with pytest.raises(loop.BenchError):
        loop.replay(tmp_path)
