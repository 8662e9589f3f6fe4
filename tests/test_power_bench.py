# ------------------------------------------------------------------------------
# test_power_bench.py   averaging, frequency, shares and search of the power bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic power run
# ------------------------------------------------------------------------------

VDD     = 0.7
RING    = 4.53e9
STEP    = 1e-12
START   = power.WINDOW_START
STOP    = START + power.WINDOW_PERIODS * power.REF_PERIOD
CMP     = START + power.REF_PERIOD / 4 + power.REF_PERIOD + 65e-12
CURRENT = {"dco": 5.6e-3, "div8": 18e-6, "tdc": 33e-6, "iqbuf": 86e-6, "dcd": 11e-6}
RSUP    = 1.0


def phases(time, frequency=RING):
    return [VDD / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (frequency * time - k / 8)))) for k in range(8)]


def step(time, at, rising=True):
    level = np.clip((time - at) / 15e-12, 0, 1)
    return VDD * (level if rising else 1 - level)


def run(frequency=RING, missing=None, drop=None, end=STOP + 50e-12):
    """A power run whose blocks draw CURRENT, the DCO's with a ripple of whole cycles in the
    window, behind RSUP.

    missing names a block whose branch reads zero although the board still
    feeds it, drop a saved vector that is left out.
    """
    time = np.arange(0, end, STEP)
    ripple = 1 + 0.5 * np.sin(2 * np.pi * 4.5e9 * time)
    branches = {name: np.full(time.size, value) for name, value in CURRENT.items()}
    branches["dco"] = CURRENT["dco"] * ripple
    board = sum(branches.values())
    vdd = VDD - RSUP * board
    if missing:
        branches[missing] = np.zeros(time.size)
    data = {"time": time, "v(vdd)": vdd, "v(vboard)": np.full(time.size, VDD), "i(vboard)": -board,
            "v(vddl)": np.full(time.size, VDD), "i(vddl)": np.full(time.size, -0.1e-6),
            "v(vdd_ref)": np.full(time.size, VDD), "i(vrefsup)": np.full(time.size, -1.3e-6),
            "v(cmp_clk)": np.minimum(step(time, CMP), step(time, CMP + power.REF_PERIOD, rising=False)),
            "v(chop)": step(time, CMP + power.REF_PERIOD)}
    for name, branch in power.BLOCKS.items():
        data[branch] = branches[name]
    for k, phase in enumerate(phases(time, frequency)):
        data[f"v(ph{k})"] = phase
    if drop:
        del data[drop]
    return data


def measured(data):
    return power.figures(data, START, STOP, VDD, 50e-12)


# ------------------------------------------------------------------------------
# Averaging over whole cycles
# ------------------------------------------------------------------------------

def ringing(period=1 / RING, amplitude=1e-3, end=10e-9):
    """A current of amplitude * (1 + cos)^2, whose mean over whole periods is 1.5 * amplitude."""
    time = np.arange(0, end, period / 200)
    return time, amplitude * (1 + np.cos(2 * np.pi * time / period)) ** 2


def test_whole_cycles_give_the_known_mean():
    period = 1 / RING
    time, current = ringing(period)
    for cycles in (1, 7, 20):
        mean = power.window_mean(time, current, period / 3, period / 3 + cycles * period)
        assert mean == pytest.approx(1.5e-3, rel=1e-6)


def test_a_window_of_part_cycles_gives_another_mean():
    period = 1 / RING
    time, current = ringing(period)
    mean = power.window_mean(time, current, 0.0, 1.25 * period)
    assert mean == pytest.approx(1.5e-3 + 1e-3 / (1.25 * np.pi), rel=1e-4)
    assert mean > 1.15 * 1.5e-3


def test_delivered_power_is_positive_for_a_source_that_feeds():
    time = np.linspace(0, 4e-9, 401)
    voltage, current = np.full(time.size, VDD), np.full(time.size, -6e-3)
    assert power.delivered(time, voltage, current, 1e-9, 3e-9) == pytest.approx(4.2e-3)
    assert power.delivered(time, voltage, -current, 1e-9, 3e-9) == pytest.approx(-4.2e-3)


def test_window_is_whole_ref_periods():
    assert power.window_bounds(1e-9, 4, 4e-9) == (1e-9, pytest.approx(17e-9))
    for periods in (0, 2.5, -1):
        with pytest.raises(power.MeasurementError):
            power.window_bounds(1e-9, periods, 4e-9)
    with pytest.raises(power.MeasurementError):
        power.window_bounds(1e-9, 4, float("nan"))


def test_window_outside_the_run_fails():
    time, current = ringing()
    with pytest.raises(power.MeasurementError):
        power.window_mean(time, current, 5e-9, 12e-9)
    with pytest.raises(power.MeasurementError):
        power.window_mean(time, current, 5e-9, 5e-9)


@pytest.mark.parametrize("frequency, offset", [(4.5e9, 0.0), (4.55e9, 0.8), (4.45e9, 0.8),
                                               (4.6e9, 1.6)])
def test_divider_cycles_in_the_window(frequency, offset):
    assert power.divider_offset(frequency, 16e-9) == pytest.approx(offset, abs=1e-6)


def test_divider_check():
    power.check_divider(0.8)
    for offset in (1.6, float("nan")):
        with pytest.raises(power.MeasurementError):
            power.check_divider(offset)
    with pytest.raises(power.MeasurementError):
        power.divider_offset(0.0, 16e-9)

# ------------------------------------------------------------------------------
# Ring frequency
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("frequency", [4.51e9, 4.59e9])
def test_ring_frequency_in_a_window(frequency):
    time = np.arange(0, 3e-9, 0.5e-12)
    found = power.ring_frequency(time, phases(time, frequency), 1e-9, 3e-9)
    assert found == pytest.approx(frequency, rel=1e-5)


def test_ring_frequency_of_swapped_phases_fails():
    time = np.arange(0, 3e-9, 0.5e-12)
    swapped = phases(time)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(power.MeasurementError):
        power.ring_frequency(time, swapped, 1e-9, 3e-9)


def test_ring_frequency_needs_a_period_in_the_window():
    time = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(power.MeasurementError):
        power.ring_frequency(time, phases(time), 1e-9, 1.1e-9)


def test_ring_frequency_needs_eight_whole_phases():
    time = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(power.MeasurementError):
        power.ring_frequency(time, phases(time)[:7], 1e-9, 3e-9)
    short = phases(time)
    short[3] = short[3][:-10]
    with pytest.raises(power.MeasurementError):
        power.ring_frequency(time, short, 1e-9, 3e-9)


@pytest.mark.parametrize("frequency", [4.5e9, 4.53e9, 4.6e9])
def test_frequency_inside_the_band_passes(frequency):
    power.check_frequency(frequency)


@pytest.mark.parametrize("frequency", [4.49e9, 4.61e9, 2.265e9, 9.06e9, float("nan")])
def test_frequency_outside_the_band_fails(frequency):
    with pytest.raises(power.MeasurementError):
        power.check_frequency(frequency)

# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------


def test_shares_that_add_up_pass():
    percent, error = power.shares(5.0, {"dco": 4.0, "div8": 0.5, "tdc": 0.45}, 0.05)
    assert percent == {"dco": pytest.approx(80), "div8": pytest.approx(10), "tdc": pytest.approx(9)}
    assert error == pytest.approx(0, abs=1e-9)
    power.check_shares(error)


@pytest.mark.parametrize("network, error", [(0.0, -1.0), (0.12, 1.4)])
def test_shares_within_two_percent_pass(network, error):
    found = power.shares(5.0, {"dco": 4.0, "div8": 0.5, "tdc": 0.45}, network)[1]
    assert found == pytest.approx(error)
    power.check_shares(found)


@pytest.mark.parametrize("blocks", [{"dco": 4.0, "div8": 0.5}, {"dco": 4.0, "div8": 0.5, "tdc": 0.7}])
def test_shares_off_by_more_than_two_percent_fail(blocks):
    _, error = power.shares(5.0, blocks, 0.05)
    assert abs(error) > 2
    with pytest.raises(power.MeasurementError):
        power.check_shares(error)


@pytest.mark.parametrize("total, blocks, network", [
    (0.0, {"dco": 1.0}, 0.0),
    (-5.0, {"dco": 4.0}, 0.0),
    (float("nan"), {"dco": 4.0}, 0.0),
    (5.0, {"dco": float("nan")}, 0.0),
    (5.0, {"dco": 4.0}, float("inf")),
])
def test_garbled_shares_fail(total, blocks, network):
    with pytest.raises(power.MeasurementError):
        power.shares(total, blocks, network)


def test_check_shares_fails_on_nan():
    with pytest.raises(power.MeasurementError):
        power.check_shares(float("nan"))

# ------------------------------------------------------------------------------
# A whole run
# ------------------------------------------------------------------------------


def test_figures_of_a_known_run():
    found = measured(run())
    whole = sum(CURRENT.values())
    assert found["total_mw"] == pytest.approx(VDD * whole * 1e3, rel=1e-4)
    assert found["f_ghz"] == pytest.approx(RING / 1e9, rel=1e-5)
    assert found["dcd_mw"] == pytest.approx((VDD - RSUP * whole) * CURRENT["dcd"] * 1e3, rel=1e-3)
    assert found["dco_pct"] > found["iqbuf_pct"] > found["tdc_pct"] > found["div8_pct"] > found["dcd_pct"]
    assert found["resistor_mw"] > 0
    assert found["share_error_pct"] == pytest.approx(0, abs=0.01)
    assert found["bank_drivers_mw"] == pytest.approx(0.07e-3)
    assert found["ref_driver_mw"] == pytest.approx(0.91e-3)
    assert found["divider_cycles"] == pytest.approx(16e-9 * RING / 8)
    assert found["window_ns"] == pytest.approx(16)
    assert found["ref_period_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_a_run_still_settling_spreads_its_ref_periods():
    data = run()
    tail = 0.4e-3 * np.exp(-data["time"] / 3e-9)
    data["i(vboard)"] = data["i(vboard)"] - tail
    data["i(vidco)"] = data["i(vidco)"] + tail
    found = measured(data)
    assert found["ref_period_spread_pct"] > 1
    assert found["share_error_pct"] == pytest.approx(0, abs=0.05)


def test_a_block_missing_from_its_branch_breaks_the_shares():
    found = measured(run(missing="iqbuf"))
    assert found["share_error_pct"] < -1
    found = measured(run(missing="dco"))
    with pytest.raises(power.MeasurementError):
        power.check_shares(found["share_error_pct"])


@pytest.mark.parametrize("drop", ["i(vidcd)", "v(vdd)", "i(vboard)", "v(ph5)", "v(cmp_clk)", "i(vddl)"])
def test_a_vector_missing_from_the_run_fails(drop):
    with pytest.raises(power.MeasurementError):
        measured(run(drop=drop))


def test_a_run_that_stops_early_fails():
    with pytest.raises(power.MeasurementError):
        measured(run(end=12e-9))


def test_a_window_without_one_decision_fails():
    data = run()
    data["v(cmp_clk)"] = np.zeros(data["time"].size)
    with pytest.raises(power.MeasurementError):
        measured(data)
    data = run()
    data["v(chop)"] = np.zeros(data["time"].size)
    with pytest.raises(power.MeasurementError):
        measured(data)

# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------


def ring_model(period_zero, per_coarse, per_fine):
    """A ring whose period rises linearly with both codes."""
    return lambda code: 1 / (period_zero + per_coarse * code[0] + per_fine * code[1])


class FakeRuns:
    """Probes of a ring model in place of ngspice."""

    def __init__(self, model):
        self.model, self.codes = model, []

    def stepped(self, name, values):
        code = (int(values["coarse"]), int(values["fine"]))
        self.codes.append(code)
        time = np.arange(0, power.PROBE_STOP + 1e-12, 0.5e-12)
        data = {"time": time}
        for k, phase in enumerate(phases(time, self.model(code))):
            data[f"v(ph{k})"] = phase
        return data, 3


@pytest.mark.parametrize("corner, model", [
    ("tt", ring_model(148e-12, 2.76e-12, 0.25e-12)),
    ("slow", ring_model(150e-12, 3.97e-12, 0.44e-12)),
    ("fast", ring_model(120e-12, 1.59e-12, 0.13e-12)),
    ("tt", ring_model(100e-12, 2.0e-12, 0.20e-12)),
])
def test_search_lands_in_the_accepted_band(corner, model, capsys):
    runs = FakeRuns(model)
    (code, frequency), probes = power.search(runs, corner)
    assert power.F_ACCEPT[0] <= frequency <= power.F_ACCEPT[1]
    assert frequency == pytest.approx(model(code), rel=1e-4)
    assert len(probes) <= power.MAX_PROBES
    assert power.FINE_LOW <= code[1] <= power.FINE_HIGH


def test_next_code_moves_toward_the_target_from_either_side():
    fast = power.next_code([((24, 16), 4.8e9)], 0.25e-12)
    slow = power.next_code([((24, 16), 4.3e9)], 0.25e-12)
    assert power.code_units(fast) > power.code_units((24, 16)) > power.code_units(slow)


def test_next_code_takes_the_slope_of_two_probes():
    model = ring_model(148e-12, 2.76e-12, 0.25e-12)
    probes = [((20, 16), model((20, 16))), ((30, 16), model((30, 16)))]
    code = power.next_code(probes, 1e-12)
    assert model(code) == pytest.approx(power.F_TARGET, rel=2e-3)


def test_next_code_fails_without_probes_or_on_a_garbled_one():
    with pytest.raises(power.MeasurementError):
        power.next_code([], 0.25e-12)
    with pytest.raises(power.MeasurementError):
        power.next_code([((24, 16), float("nan"))], 0.25e-12)
    with pytest.raises(power.MeasurementError):
        power.next_code([((24, 16), 4.4e9)], -0.25e-12)


def test_chosen_code_prefers_the_band_then_the_nearest_above():
    probes = [((20, 16), 4.70e9), ((24, 16), 4.52e9), ((25, 16), 4.49e9), ((23, 16), 4.545e9)]
    assert power.chosen_code(probes) == ((24, 16), 4.52e9)
    assert power.chosen_code(probes[::-1]) == ((24, 16), 4.52e9)
    probes = [((20, 16), 4.70e9), ((22, 16), 4.58e9), ((25, 16), 4.49e9)]
    assert power.chosen_code(probes) == ((22, 16), 4.58e9)
    assert power.chosen_code(probes[::-1]) == ((22, 16), 4.58e9)
    with pytest.raises(power.MeasurementError):
        power.chosen_code([((40, 16), 4.2e9)])


def test_unit_code_keeps_the_codes_in_range():
    assert power.unit_code(-50) == (0, power.FINE_LOW)
    assert power.unit_code(10_000) == (power.COARSE_MAX, power.FINE_HIGH)
    assert power.unit_code(power.code_units((24, 16))) == (24, 16)

# ------------------------------------------------------------------------------
# Deck and inputs
# ------------------------------------------------------------------------------


def test_deck_is_filled_with_the_corner_and_the_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = power.fill_deck(power.DECK.read_text(), header, [netlist], {"coarse": 30, "fine": 9})
    assert f".include {header}" in text and f".include {netlist}" in text
    assert "../analog" not in text and "corners/tt.sp" not in text
    assert ".param coarse = 30" in text.replace("coarse       =", "coarse =")
    assert f".include {power.HERE / 'supply.sp'}" in text


def test_deck_without_a_netlist_line_fails(tmp_path):
    template = power.DECK.read_text().replace(power.NETLIST_LINES[2] + "\n", "")
    with pytest.raises(spice.SimulationError):
        power.fill_deck(template, tmp_path / "h", [tmp_path / "n"], {})


def test_deck_with_an_unknown_param_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        power.fill_deck(power.DECK.read_text(), tmp_path / "h", [tmp_path / "n"], {"nokit": 1})


def test_header_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.param vdd=0.665\n.param cspread=1.15\n")
    assert power.header_param(header, "vdd") == pytest.approx(0.665)
    assert power.header_param(header, "cspread") == pytest.approx(1.15)
    header.write_text("* slow\n.param vdd=\n")
    with pytest.raises(spice.SimulationError):
        power.header_param(header, "vdd")


def test_missing_signoff_inputs_fail_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setattr(sys, "argv", ["power.py", "--dir", str(tmp_path / "run")])
    assert power.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_logged_iterations(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nTotal iterations = 27024\n")
    assert power.logged_iterations(log) == 27024
    log.write_text("Circuit: x\ntimestep too small\n")
    assert power.logged_iterations(log) == 0
    assert power.logged_iterations(tmp_path / "none.log") == 0


def test_report_stops_on_a_figure_that_is_not_a_number(capsys):
    with pytest.raises(power.MeasurementError):
        power.report({"total_mw": 4.08, "dcd_mw": math.nan})
    assert capsys.readouterr().out == "total_mw = 4.08\n"


def test_report_prints_counts_whole_and_figures_to_six_digits(capsys):
    power.report({"device_iterations": 24235520, "time_points": 6099.0, "f_ghz": 4.530312345})
    assert capsys.readouterr().out == "device_iterations = 24235520\ntime_points = 6099\nf_ghz = 4.53031\n"


def bench(tmp_path, monkeypatch, frequency):
    """main() on a header and netlist in tmp_path, with runs of a ring at frequency."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n.param rspread=1.0\n.param cspread=1.0\n")
    netlist.write_text("* cells\n")

    def stepped(self, name, values):
        self.count += 1
        if "window" in values:
            return run(frequency=frequency), 3
        time = np.arange(0, power.PROBE_STOP + 1e-12, 0.5e-12)
        return {"time": time, **{f"v(ph{k})": phase for k, phase in enumerate(phases(time, frequency))}}, 3

    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(power.kitcell, "write_kit_cells", lambda folder: None)
    monkeypatch.setattr(power.Runs, "stepped", stepped)
    monkeypatch.setattr(sys, "argv", ["power.py", "--dir", str(tmp_path / "run"), "--corner", "tt"])
    return power.main()


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_bench_prints_its_figures_and_passes(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, RING) == 0
    found = printed(capsys.readouterr().out)
    assert found["f_ghz"] == pytest.approx(RING / 1e9, rel=1e-5)
    assert found["total_mw"] == pytest.approx(VDD * sum(CURRENT.values()) * 1e3, rel=1e-4)
    assert found["runs"] == 2 and found["probes"] == 1
    for name in ("device_iterations", "time_points", "cpu_s", "bank_drivers_mw", "ref_driver_mw",
                 "dco_pct", "div8_pct", "tdc_pct", "iqbuf_pct", "dcd_pct"):
        assert name in found


def test_bench_fails_on_a_ring_outside_the_band_after_printing(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, 4.62e9) == 1
    output = capsys.readouterr()
    assert printed(output.out)["f_ghz"] == pytest.approx(4.62, rel=1e-5)
    assert "outside 4.5 to 4.6 GHz" in output.err
    assert "divider cycles" in output.err
