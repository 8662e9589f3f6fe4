# ------------------------------------------------------------------------------
# test_dcd_offset.py   threshold search of the kfc_dcd offset bench
# ------------------------------------------------------------------------------

import pytest

import dcd_offset
import spice

RESOLUTION = (dcd_offset.HIGH - dcd_offset.LOW) / 2 ** dcd_offset.STEPS


def comparator(thresholds, calls=None):
    """A lane model whose cmp follows the duty against a fixed threshold per chop state."""
    def decide(chop, duties):
        if calls is not None:
            calls.append(chop)
        decisions = {}
        for lane, duty in duties.items():
            above = duty > thresholds[lane, chop]
            decisions[lane] = int(above != bool(chop))
        return decisions
    return decide


def log_text(decide_i=1, decide_q=0, margin=0.98):
    return "\n".join([
        f"offset.decide_i = {decide_i}",
        f"offset.decide_q = {decide_q}",
        f"offset.margin_i = {margin}",
        f"offset.margin_q = {margin}",
        "offset.duty_i_pct = 50.61",
        "offset.duty_q_pct = 49.87",
        "offset.input_i_mv = 3.1",
        "offset.input_q_mv = -2.4",
        "offset.drift_i_mv = 0.02",
        "offset.drift_q_mv = -0.01",
    ])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_known_thresholds_found_within_resolution():
    truth = {("i", 0): 0.512, ("i", 1): 0.491, ("q", 0): 0.473, ("q", 1): 0.5205}
    calls = []
    found = dcd_offset.search(comparator(truth, calls))
    for key, value in truth.items():
        assert found[key] == pytest.approx(value, abs=RESOLUTION / 2 + 1e-12)
    assert calls == [0, 1] * dcd_offset.STEPS


def test_errors_of_known_thresholds():
    truth = {("i", 0): 0.512, ("i", 1): 0.491, ("q", 0): 0.473, ("q", 1): 0.5205}
    errors = dcd_offset.lane_errors(dcd_offset.search(comparator(truth)))
    assert errors["i"]["residual"] == pytest.approx(0.15, abs=0.1)
    assert errors["i"]["offset"] == pytest.approx(1.05, abs=0.1)
    assert errors["q"]["residual"] == pytest.approx(-0.325, abs=0.1)
    assert errors["q"]["offset"] == pytest.approx(-2.375, abs=0.1)


def test_errors_catch_factor_of_two_and_sign():
    errors = dcd_offset.lane_errors({("i", 0): 0.52, ("i", 1): 0.49, ("q", 0): 0.49, ("q", 1): 0.52})
    assert errors["i"]["offset"] == pytest.approx(1.5, abs=1e-9)
    assert errors["q"]["offset"] == pytest.approx(-1.5, abs=1e-9)
    assert errors["i"]["residual"] == pytest.approx(0.5, abs=1e-9)
    assert errors["q"]["residual"] == pytest.approx(0.5, abs=1e-9)


def test_duty_above_reads_swapped_decisions_inverted():
    assert dcd_offset.duty_above(1, 0) is True
    assert dcd_offset.duty_above(0, 0) is False
    assert dcd_offset.duty_above(1, 1) is False
    assert dcd_offset.duty_above(0, 1) is True


def test_swapped_sign_runs_out_of_range():
    truth = {("i", 0): 0.51, ("i", 1): 0.49, ("q", 0): 0.5, ("q", 1): 0.5}

    def inverted(chop, duties):
        return {lane: 1 - value for lane, value in comparator(truth)(chop, duties).items()}

    with pytest.raises(dcd_offset.MeasurementError, match="outside"):
        dcd_offset.search(inverted)


def test_threshold_outside_range_fails():
    truth = {("i", 0): 0.56, ("i", 1): 0.49, ("q", 0): 0.5, ("q", 1): 0.5}
    with pytest.raises(dcd_offset.MeasurementError, match="lane i chop 0"):
        dcd_offset.search(comparator(truth))


def test_missing_lane_fails():
    with pytest.raises(dcd_offset.MeasurementError, match="lanes"):
        dcd_offset.search(lambda chop, duties: {"i": 1})


def test_threshold_moved_to_pins_by_interpolated_shift():
    samples = [(0.476, 0.4820), (0.500, 0.5060), (0.4775, 0.4835), (0.488, 0.4940)]
    assert dcd_offset.at_pins(0.47675, samples) == pytest.approx(0.48275, abs=1e-9)
    uneven = [(0.48, 0.486), (0.49, 0.494)]
    assert dcd_offset.at_pins(0.4825, uneven) == pytest.approx(0.4825 + 0.0055, abs=1e-9)


def test_threshold_shift_sign_kept():
    samples = [(0.50, 0.497), (0.51, 0.507)]
    assert dcd_offset.at_pins(0.505, samples) == pytest.approx(0.502, abs=1e-9)


def test_threshold_without_run_on_one_side_fails():
    with pytest.raises(dcd_offset.MeasurementError, match="both sides"):
        dcd_offset.at_pins(0.52, [(0.48, 0.486), (0.50, 0.506)])


def test_threshold_with_garbled_pin_duty_fails():
    with pytest.raises(dcd_offset.MeasurementError, match="not a measured duty"):
        dcd_offset.at_pins(0.49, [(0.48, 48.6), (0.50, 0.506)])
    with pytest.raises(dcd_offset.MeasurementError, match="not a measured duty"):
        dcd_offset.at_pins(0.49, [(0.48, float("nan")), (0.50, 0.506)])


# ------------------------------------------------------------------------------
# Worst and sigma
# ------------------------------------------------------------------------------

def test_worst_keeps_sign_in_both_orders():
    assert dcd_offset.worst([0.2, -0.7, 0.5]) == -0.7
    assert dcd_offset.worst([0.5, -0.7, 0.2]) == -0.7
    assert dcd_offset.worst([0.9, -0.3]) == 0.9
    assert dcd_offset.worst([-0.3, 0.9]) == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(dcd_offset.MeasurementError):
        dcd_offset.worst([])


def test_sigma_known_answer():
    assert dcd_offset.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.1547, abs=1e-4)
    assert dcd_offset.sigma([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.3094, abs=1e-4)


def test_sigma_of_one_value_fails():
    with pytest.raises(dcd_offset.MeasurementError):
        dcd_offset.sigma([0.4])


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_decisions_read_from_log():
    decisions, found = dcd_offset.decisions_from(log_text(1, 0))
    assert decisions == {"i": 1, "q": 0}
    assert found["offset.input_q_mv"] == pytest.approx(-2.4)
    assert found["offset.duty_i_pct"] == pytest.approx(50.61)


def test_missing_decision_fails():
    text = log_text().replace("offset.decide_q = 0\n", "")
    with pytest.raises(spice.SimulationError, match="offset.decide_q"):
        dcd_offset.decisions_from(text)


def test_garbled_decision_fails():
    with pytest.raises(dcd_offset.MeasurementError, match="not 0 or 1"):
        dcd_offset.decisions_from(log_text(decide_i=0.5))


def test_mid_rail_output_fails():
    with pytest.raises(dcd_offset.MeasurementError, match="mid-rail"):
        dcd_offset.decisions_from(log_text(margin=0.3))


def test_empty_log_fails():
    with pytest.raises(spice.SimulationError):
        dcd_offset.decisions_from("")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_filled_once():
    template = dcd_offset.DECK.read_text()
    text = dcd_offset.fill_deck(template, "/run/header.sp", "/run/dcd.sp",
                                {"chop": 1, "duty_i": "0.512000", "duty_q": "0.480000"})
    assert ".include /run/header.sp" in text
    assert ".include /run/dcd.sp" in text
    assert ".param chop     = 1" not in template
    assert ".param chop = 1" in text or ".param chop     = 1" in text
    assert "corners/slow.sp" not in text


def test_deck_without_parameter_fails():
    template = dcd_offset.DECK.read_text()
    with pytest.raises(spice.SimulationError, match="duty_x"):
        dcd_offset.fill_deck(template, "h.sp", "n.sp", {"duty_x": 1})


# ------------------------------------------------------------------------------
# Stored runs
# ------------------------------------------------------------------------------

def test_stored_run_read_back(tmp_path):
    (tmp_path / "run00.sp").write_text("deck\n")
    (tmp_path / "run00.log").write_text(log_text(0, 1))
    log = dcd_offset.stored_run("deck\n", tmp_path, "run00")
    assert dcd_offset.decisions_from(log)[0] == {"i": 0, "q": 1}


def test_stored_run_with_other_deck_fails(tmp_path):
    (tmp_path / "run00.sp").write_text("deck with duty_i 0.48\n")
    (tmp_path / "run00.log").write_text(log_text())
    with pytest.raises(spice.SimulationError, match="differs"):
        dcd_offset.stored_run("deck with duty_i 0.49\n", tmp_path, "run00")


def test_stored_run_without_log_fails(tmp_path):
    (tmp_path / "run00.sp").write_text("deck\n")
    with pytest.raises(spice.SimulationError, match="not stored"):
        dcd_offset.stored_run("deck\n", tmp_path, "run00")


def test_stored_run_with_aborted_log_fails(tmp_path):
    (tmp_path / "run00.sp").write_text("deck\n")
    (tmp_path / "run00.log").write_text(log_text() + "\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        dcd_offset.stored_run("deck\n", tmp_path, "run00")


# ------------------------------------------------------------------------------
# Filter line
# ------------------------------------------------------------------------------

def line_points(gain=6.7, native=0.4978):
    duties = [0.490, 0.496, 0.502, 0.508, 0.514]
    return [(duty, gain * 100 * (duty - native)) for duty in duties]


def test_filter_line_known_answer():
    gain, native = dcd_offset.filter_line(line_points())
    assert gain == pytest.approx(6.7, rel=1e-6)
    assert native == pytest.approx(0.4978, abs=1e-9)


def test_filter_line_gain_doubled_and_sign():
    gain, _ = dcd_offset.filter_line(line_points(gain=13.4))
    assert gain == pytest.approx(13.4, rel=1e-6)
    with pytest.raises(dcd_offset.MeasurementError, match="not a settled"):
        dcd_offset.filter_line(line_points(gain=-6.7))


def test_filter_line_scatter_fails():
    points = line_points()
    points[2] = (points[2][0], points[2][1] + 1.0)
    with pytest.raises(dcd_offset.MeasurementError, match="scatter"):
        dcd_offset.filter_line(points)


def test_filter_line_too_few_or_garbled_fails():
    with pytest.raises(dcd_offset.MeasurementError):
        dcd_offset.filter_line(line_points()[:2])
    points = line_points()
    points[0] = (float("nan"), 1.0)
    with pytest.raises(dcd_offset.MeasurementError):
        dcd_offset.filter_line(points)


def test_comparator_thresholds_known_answer():
    straight, swapped = dcd_offset.comparator_thresholds((0.484, 0.508), 6.7, 0.498)
    assert straight == pytest.approx(-9.38, abs=1e-6)
    assert swapped == pytest.approx(-6.7, abs=1e-6)


def test_residual_split_known_answer():
    split = dcd_offset.residual_split(-1.729, -0.605)
    assert split["native"] == pytest.approx(-0.605)
    assert split["comparator"] == pytest.approx(-1.124)


def test_residual_split_keeps_signs():
    split = dcd_offset.residual_split(0.598, -0.314)
    assert split["comparator"] == pytest.approx(0.912)
    assert dcd_offset.residual_split(-0.314, 0.598)["comparator"] == pytest.approx(-0.912)


def test_residual_split_garbled_fails():
    with pytest.raises(dcd_offset.MeasurementError):
        dcd_offset.residual_split(float("nan"), -0.3)
    with pytest.raises(dcd_offset.MeasurementError):
        dcd_offset.residual_split(-0.3, float("inf"))
