# ------------------------------------------------------------------------------
# test_iqbuf_sweep.py   duty cycle, trim steps and run checks of the I/Q sweep
# ------------------------------------------------------------------------------

import struct

import numpy as np
import pytest

import iqbuf_sweep
import spice

PERIOD = 1 / 4.5e9


def clock(duty, period=PERIOD, cycles=8, delay=13e-12, points=400, edge=4e-12):
    """A trapezoid clock of the given duty fraction, sampled finely."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) % period) / period
    value = np.zeros_like(time)
    rise = edge / period
    value[phase < rise] = phase[phase < rise] / rise
    value[(phase >= rise) & (phase < duty)] = 1.0
    falling = (phase >= duty) & (phase < duty + rise)
    value[falling] = 1 - (phase[falling] - duty) / rise
    return time, 0.7 * value


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def test_known_duty():
    time, value = clock(0.42)
    assert iqbuf_sweep.duty_pct(time, value, PERIOD) == pytest.approx(42.0, abs=0.02)


def test_inverted_clock_reads_the_complement():
    # a swapped edge would read the low time as the high time
    time, value = clock(0.42)
    assert iqbuf_sweep.duty_pct(time, 0.7 - value, PERIOD) == pytest.approx(58.0, abs=0.02)


def test_wrong_period_fails():
    time, value = clock(0.5, period=2 * PERIOD, cycles=4)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.duty_pct(time, value, PERIOD)
    time, value = clock(0.5, period=PERIOD / 2, cycles=16)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.duty_pct(time, value, PERIOD)


def test_flat_or_broken_waveform_fails():
    time, value = clock(0.5)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.duty_pct(time, np.full_like(value, 0.35), PERIOD)
    value[100] = np.nan
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.duty_pct(time, value, PERIOD)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.duty_pct(time[: len(time) // 4], value[: len(time) // 4], PERIOD)


def test_missing_fall_in_a_cycle_fails():
    time, value = clock(0.5)
    value[(time > 3 * PERIOD) & (time < 4.2 * PERIOD)] = 0.7
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.duty_pct(time, value, PERIOD)


# ------------------------------------------------------------------------------
# Trim steps
# ------------------------------------------------------------------------------

def test_known_steps_and_range():
    codes = np.arange(64)
    duties = 38.0 + 0.4 * codes
    result = iqbuf_sweep.trim_summary(codes, duties)
    assert result["steps"] == pytest.approx(np.full(63, 0.4))
    assert result["all_mean_step_pct"] == pytest.approx(0.4)
    assert result["all_linearity"] == pytest.approx(0.0, abs=1e-9)
    assert result["range_low_pct"] == pytest.approx(-12.8)
    assert result["range_high_pct"] == pytest.approx(12.4)


def test_duty_falling_with_code_has_negative_steps():
    codes = np.arange(64)
    result = iqbuf_sweep.trim_summary(codes, 60.0 - 0.3 * codes)
    assert result["all_mean_step_pct"] == pytest.approx(-0.3)
    assert result["range_low_pct"] == pytest.approx(9.6)


@pytest.mark.parametrize("where", [5, 50])
def test_worst_step_found_either_way(where):
    codes = np.arange(64)
    steps = np.full(63, 0.3)
    steps[where] = 0.6
    steps[62 - where] = 0.2
    duties = np.concatenate([[40.0], 40.0 + np.cumsum(steps)])
    result = iqbuf_sweep.trim_summary(codes, duties)
    assert result["all_worst_step_code"] == where
    assert result["all_worst_step_pct"] == pytest.approx(0.6)
    assert result["all_linearity"] == pytest.approx(0.6 / np.mean(steps) - 1)


@pytest.mark.parametrize("where", [5, 50])
def test_small_step_is_the_worst_when_furthest(where):
    codes = np.arange(64)
    steps = np.full(63, 0.3)
    steps[where] = 0.05
    steps[62 - where] = 0.4
    duties = np.concatenate([[40.0], 40.0 + np.cumsum(steps)])
    result = iqbuf_sweep.trim_summary(codes, duties)
    assert result["all_worst_step_code"] == where
    assert result["all_linearity"] < -0.8


def test_window_leaves_out_the_ends():
    codes = np.arange(64)
    steps = np.full(63, 0.5)
    steps[0] = 2.0
    duties = np.concatenate([[30.0], 30.0 + np.cumsum(steps)])
    result = iqbuf_sweep.trim_summary(codes, duties, window_pct=12.0)
    assert result["all_worst_step_code"] == 0
    assert result["window_linearity"] == pytest.approx(0.0, abs=1e-9)
    assert result["window_low_pct"] >= -12.0


def test_bad_sweeps_fail():
    codes = np.arange(64)
    duties = 38.0 + 0.4 * codes
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.trim_summary(codes[:-1], duties)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.trim_summary(codes[::-1], duties)
    broken = duties.copy()
    broken[7] = np.nan
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.trim_summary(codes, broken)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.trim_summary(codes, np.full(64, 50.0))
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.trim_summary(np.arange(40, 64), duties[40:])


def test_worst_signed_spacing():
    assert iqbuf_sweep.worst_signed(0.5, -1.2) == -1.2
    assert iqbuf_sweep.worst_signed(-0.4, 0.3) == -0.4
    assert iqbuf_sweep.worst_signed(2.0, -1.0) == 2.0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_duties_read_from_raw(tmp_path):
    time, clk_i = clock(0.45)
    _, clk_q = clock(0.55, delay=13e-12 + PERIOD / 4)
    write_raw(tmp_path / iqbuf_sweep.RAW, {"time": time, "v(clk_i)": clk_i, "v(clk_q)": clk_q})
    duty_i, duty_q = iqbuf_sweep.read_duties(tmp_path, PERIOD)
    assert duty_i == pytest.approx(45.0, abs=0.02)
    assert duty_q == pytest.approx(55.0, abs=0.02)


def test_missing_raw_or_vector_fails(tmp_path):
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.read_duties(tmp_path, PERIOD)
    time, clk_i = clock(0.45)
    write_raw(tmp_path / iqbuf_sweep.RAW, {"time": time, "v(clk_i)": clk_i})
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.read_duties(tmp_path, PERIOD)


def test_truncated_raw_fails(tmp_path):
    time, clk_i = clock(0.45)
    write_raw(tmp_path / iqbuf_sweep.RAW, {"time": time, "v(clk_i)": clk_i, "v(clk_q)": clk_i})
    data = (tmp_path / iqbuf_sweep.RAW).read_bytes()
    (tmp_path / iqbuf_sweep.RAW).write_bytes(data[: len(data) - struct.calcsize("<d") * 50])
    with pytest.raises(spice.SimulationError):
        iqbuf_sweep.read_duties(tmp_path, PERIOD)


def test_log_without_figures_fails():
    log = "iq.spacing_rise_ps = 1.2\niq.spacing_fall_ps = failed\n"
    with pytest.raises(spice.SimulationError):
        spice.measures(log, iqbuf_sweep.SPACING)


def test_deck_takes_header_netlist_and_codes():
    deck = iqbuf_sweep.build_deck("* corner header\n.param vdd=0.7", ".subckt kfc_iqbuf\n.ends",
                                  3.5, 5, 58)
    assert "* corner header" in deck
    assert ".include" not in deck
    assert ".param codei = 5" in deck
    assert ".param codeq = 58" in deck
    assert ".param freq  = 3.5g" in deck


def test_deck_without_a_line_to_fill_fails(monkeypatch, tmp_path):
    deck = tmp_path / "iqbuf_dev.sp"
    deck.write_text("title\n.include corners/tt.sp\n.param freq = 4.5g\n.end\n")
    monkeypatch.setattr(iqbuf_sweep, "DECK", deck)
    with pytest.raises(iqbuf_sweep.SweepError):
        iqbuf_sweep.build_deck("* header", "* netlist", 4.5, 32, 32)


# ------------------------------------------------------------------------------
# Search to 50% duty
# ------------------------------------------------------------------------------

def test_search_keeps_a_bit_only_while_duty_is_low():
    codes = iqbuf_sweep.search_step([(32, 32)], [(49.2, 50.8)], 5)
    assert codes == [(32, 0)]
    codes = iqbuf_sweep.search_step([(48, 16)], [(51.0, 47.0)], 4)
    assert codes == [(32, 16)]


def test_search_finds_a_known_code():
    # duty 40% at code 0 rising 0.3% a code crosses 50% between codes 33 and 34
    codes = [(0, 0)]
    for bit in range(5, -1, -1):
        trial = [(code_i | 1 << bit, code_q | 1 << bit) for code_i, code_q in codes]
        duties = [(40 + 0.3 * code_i, 40 + 0.3 * (63 - code_q)) for code_i, code_q in trial]
        codes = iqbuf_sweep.search_step(trial, duties, bit)
    assert codes[0][0] == 33
    # the second chain sees the opposite slope, so the search runs to the top
    assert codes[0][1] == 63
