# ------------------------------------------------------------------------------
# test_duty_dev.py   duty measurement and trim log of the duty deck
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import duty_dev

CASES = Path(__file__).resolve().parent / "cases"
LEVEL = 0.3325
VDD   = 0.665
FREQ  = 4.5e9
STEP  = 0.25e-12
EDGE  = 15e-12

# ------------------------------------------------------------------------------
# Synthetic clocks
# ------------------------------------------------------------------------------


def clock(duty, stop=4e-9, delay=0.1e-9):
    """Clock with 15 ps ramps whose mid-rail crossings give the duty exactly."""
    period = 1 / FREQ
    corners, levels = [0.0], [0.0]
    edge = delay
    while edge < stop:
        corners += [edge - EDGE / 2, edge + EDGE / 2, edge + duty * period - EDGE / 2, edge + duty * period + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
        edge += period
    time = np.arange(0, stop, STEP)
    return time, np.interp(time, corners, levels)


def run_data(duty_i, duty_q, code_i, code_q, stop=6e-9, done_at=1e-9):
    time, clk_i = clock(duty_i, stop)
    _, clk_q = clock(duty_q, stop, delay=0.1e-9 + 0.25 / FREQ)
    _, ph0 = clock(0.5, stop)
    data = {"time": time, "v(clk_i)": clk_i, "v(clk_q)": clk_q, "v(ph0)": ph0, "v(ph2)": ph0.copy(),
            "v(trimmed)": VDD * (time > done_at)}
    for lane, code in (("i", code_i), ("q", code_q)):
        for bit in range(6):
            data[f"v(t{lane}{bit})"] = np.full(time.size, VDD * ((code >> bit) & 1))
    return data

# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("duty", [0.25, 0.4983, 0.5, 0.531])
def test_duty_known(duty):
    time, wave = clock(duty)
    assert duty_dev.duty_cycle(time, wave, LEVEL, 0.5e-9) == pytest.approx(duty, abs=2e-4)


def test_duty_swapped_edges():
    time, wave = clock(0.47)
    assert duty_dev.duty_cycle(time, VDD - wave, LEVEL, 0.5e-9) == pytest.approx(0.53, abs=2e-4)


def test_duty_too_few_cycles():
    time, wave = clock(0.5, stop=1.5e-9)
    with pytest.raises(duty_dev.BenchError):
        duty_dev.duty_cycle(time, wave, LEVEL, 0.5e-9)


def test_duty_flat_clock():
    time = np.arange(0, 4e-9, STEP)
    with pytest.raises(duty_dev.BenchError):
        duty_dev.duty_cycle(time, np.full(time.size, VDD), LEVEL, 0.5e-9)

# ------------------------------------------------------------------------------
# Worst residual
# ------------------------------------------------------------------------------


def test_worst_both_orders():
    first = {1: {"i": 0.21, "q": -0.64}, 2: {"i": 0.52, "q": 0.10}}
    second = {2: {"q": 0.10, "i": 0.52}, 1: {"q": -0.64, "i": 0.21}}
    assert duty_dev.worst_residual(first) == (1, "q", -0.64)
    assert duty_dev.worst_residual(second) == (1, "q", -0.64)


def test_worst_positive_either_order():
    assert duty_dev.worst_residual({3: {"i": -0.3}, 4: {"i": 0.9}}) == (4, "i", 0.9)
    assert duty_dev.worst_residual({4: {"i": 0.9}, 3: {"i": -0.3}}) == (4, "i", 0.9)


def test_worst_empty_or_nan():
    with pytest.raises(duty_dev.BenchError):
        duty_dev.worst_residual({})
    with pytest.raises(duty_dev.BenchError):
        duty_dev.worst_residual({1: {"i": 0.2, "q": float("nan")}})

# ------------------------------------------------------------------------------
# Trim log
# ------------------------------------------------------------------------------


def test_log_read():
    decisions, codes = duty_dev.trim_log((CASES / "duty_dev_log.txt").read_text())
    assert len(decisions) == 12
    assert [entry["chop"] for entry in decisions] == [0, 1] * 6
    assert codes == dict(straight_i=33, swapped_i=27, straight_q=5, swapped_q=59,
                         result_i=30, result_q=32, failed=0)


def test_log_unfinished():
    text = (CASES / "duty_dev_log.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if "DUTY result" not in line)
    with pytest.raises(duty_dev.BenchError, match="never finished"):
        duty_dev.trim_log(cut)


def test_log_garbled():
    text = (CASES / "duty_dev_log.txt").read_text().replace("cmp_q=1 trial_i", "cmp_q=x trial_i", 1)
    with pytest.raises(duty_dev.BenchError):
        duty_dev.trim_log(text)


def test_log_empty():
    with pytest.raises(duty_dev.BenchError):
        duty_dev.trim_log("")

@pytest.mark.parametrize("line", [
    "Warning : IC on non-existent node - xdcd.xi.latch_minus, ignored",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node",
])
def test_log_voids_run(line):
    text = (CASES / "duty_dev_log.txt").read_text() + line + "\n"
    with pytest.raises(duty_dev.BenchError):
        duty_dev.check_log(text, "duty.log")
    duty_dev.check_log((CASES / "duty_dev_log.txt").read_text(), "duty.log")

# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------


def test_measure_known():
    data = run_data(0.4950, 0.5080, 32, 33)
    figures = duty_dev.measure(data, dict(result_i=32, result_q=33), LEVEL, 5.9e-9)
    assert figures["residual_i"] == pytest.approx(-0.50, abs=0.02)
    assert figures["residual_q"] == pytest.approx(0.80, abs=0.02)
    assert figures["native_0"] == pytest.approx(50.0, abs=0.02)


def test_measure_stopped_early():
    data = run_data(0.5, 0.5, 32, 32, stop=4e-9)
    with pytest.raises(duty_dev.BenchError, match="stopped"):
        duty_dev.measure(data, dict(result_i=32, result_q=32), LEVEL, 5.9e-9)


def test_measure_no_done():
    data = run_data(0.5, 0.5, 32, 32, done_at=10e-9)
    with pytest.raises(duty_dev.BenchError, match="done"):
        duty_dev.measure(data, dict(result_i=32, result_q=32), LEVEL, 5.9e-9)


def test_measure_wrong_code():
    data = run_data(0.5, 0.5, 32, 31)
    with pytest.raises(duty_dev.BenchError, match="code"):
        duty_dev.measure(data, dict(result_i=32, result_q=33), LEVEL, 5.9e-9)
