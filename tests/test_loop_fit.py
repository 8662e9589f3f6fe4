# ------------------------------------------------------------------------------
# test_loop_fit.py   preset fit, placement and run timing of the loop bench
# ------------------------------------------------------------------------------

import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402
import waveform  # noqa: E402

VDD = 0.7
RING = 4.0e9

# ------------------------------------------------------------------------------
# Fit deck
# ------------------------------------------------------------------------------


def context(**extra):
    return dict(header="corner.sp", netlist="cells.sp", dir=Path("."), vdd=VDD, wire=2.0, cpu={},
                cpu_lock=threading.Lock()) | extra


def test_fit_deck_fills_every_field(tmp_path):
    text = loop.fit_deck(context(), tmp_path, 9, 13, 20e-9, ref_first=4.7e-9, saves=["ref"] + loop.FIT_PHASES)
    assert "@" not in text
    assert text.startswith("* kelforwardclock DCO with the phase loads")
    assert ".include corner.sp" in text and ".include cells.sp" in text
    assert ".param wire=2\n" in text
    assert "in_low=0.3500" in text and "out_high=0.7000" in text
    assert "method=gear" in text
    # the logic in reset drives coarse 9 and fine 13 from its preset file
    words = (tmp_path / "kfc_preset.hex").read_text().split()
    assert int(words[1], 16) == 9 and int(words[2], 16) == 13 * 4096
    assert "PULSE(0 {vdd} 4.690000e-09" in text
    assert "save v(ref) v(ph0)" in text and "write run.raw time v(ref) v(ph0)" in text


def test_fit_deck_and_loop_deck_share_the_method(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "METHOD", "trap")
    assert "method=trap" in loop.fit_deck(context(), tmp_path, 9, 13, 2e-9, saves=loop.FIT_PHASES)
    assert "method=trap" in loop.deck("corner.sp", "cells.sp", VDD, 1, 2e-9, saves=loop.PHASES)


def test_fit_deck_idles_the_reference_and_holds_the_logic_in_reset(tmp_path):
    text = loop.fit_deck(context(), tmp_path, 9, 13, 2e-9, saves=loop.FIT_PHASES)
    assert "Vrefsrc refsrc 0 0\n" in text and "Vrstn   rstn   0 0\n" in text


def test_decks_refuse_a_run_that_saves_nothing(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.fit_deck(context(), tmp_path, 9, 13, 2e-9)
    with pytest.raises(loop.BenchError):
        loop.deck("corner.sp", "cells.sp", VDD, 1, 2e-9)


ANALOG = Path(__file__).resolve().parents[1] / "analog" / "kfc_analog.sp"


def wire_loads(text):
    """Node and value of every Cw_ capacitor and of the divider's logic input, keyed by name."""
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and (words[0].startswith("Cw_") or words[0] == "Cl_div_clk"):
            loads[words[0]] = (words[1], words[2], words[3])
    return loads


def test_fit_deck_mirrors_the_wire_loads_of_kfc_analog():
    analog = wire_loads(ANALOG.read_text())
    assert analog["Cw_ph3"] == ("ph3", "vss", "{1f*wire*cspread}")
    assert wire_loads(loop.FIT_DECK.read_text()) == analog


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Cw_ph6      ph6      vss {1f*", "Cw_ph6      ph6      vss {0.15f*"),
    lambda text: text.replace("Cw_st1 ", "* Cw_st1 "),
])
def test_mirror_check_sees_a_changed_or_missing_load(change):
    text = loop.FIT_DECK.read_text()
    assert change(text) != text
    assert wire_loads(change(text)) != wire_loads(ANALOG.read_text())

# ------------------------------------------------------------------------------
# Divider delays
# ------------------------------------------------------------------------------


def divider_run(delays):
    """Eight phases and a ripple count whose outputs follow ph0 (state) or ph4 (retimed)."""
    slot = 1 / RING / 8
    time = np.arange(0.0, 6e-9, 0.25e-12)
    phase = time / slot
    data = {"time": time}
    for k in range(8):
        data[f"v(ph{k})"] = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase / 8 - k / 8))
    for name, node, after, bit in (("st0", "st0", 0, 0), ("st1", "st1", 0, 1), ("st2", "st2", 0, 2),
                                   ("sr", "sr0", 4, 0), ("div_clk", "div_clk", 4, 2)):
        count = np.floor((time - delays[name]) * RING - after / 8)
        data[f"v({node})"] = ((count.astype(int) >> bit) & 1) * VDD
    return data


def test_divider_delays_recover_known_ripple():
    delays = dict(st0=12e-12, st1=24e-12, st2=27e-12, sr=5e-12, div_clk=16e-12)
    data = divider_run(delays)
    boundaries, index = loop.phase_slots(data, loop.FIT_PHASES)
    found = loop.divider_delays(data, boundaries, int(index[0]), VDD)
    for name, value in delays.items():
        assert found[name] == pytest.approx(value, abs=0.5e-12), name


def test_divider_delays_refuse_a_ripple_out_of_order():
    data = divider_run(dict(st0=30e-12, st1=24e-12, st2=27e-12, sr=5e-12, div_clk=16e-12))
    boundaries, index = loop.phase_slots(data, loop.FIT_PHASES)
    with pytest.raises(loop.BenchError):
        loop.divider_delays(data, boundaries, int(index[0]), VDD)


def test_divider_delays_need_the_states():
    data = divider_run(dict(st0=12e-12, st1=24e-12, st2=27e-12, sr=5e-12, div_clk=16e-12))
    del data["v(sr0)"]
    boundaries, index = loop.phase_slots(data, loop.FIT_PHASES)
    with pytest.raises(loop.BenchError):
        loop.divider_delays(data, boundaries, int(index[0]), VDD)

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------


def ring_edges(frequency, stop=2.5e-9, drift=0.0):
    """Slot boundaries of a ring whose frequency rises by drift (relative) per ns."""
    time = np.arange(0.4e-9, stop, 0.05e-12)
    phase = np.cumsum(8 * frequency * (1 + drift * time / 1e-9)) * 0.05e-12
    return dict(boundaries=np.interp(np.arange(np.ceil(phase[0]), phase[-1]), phase, time), first_index=0)


def test_paired_step_cancels_a_common_drift_in_both_orders():
    low, high = ring_edges(4.004e9, drift=100e-6), ring_edges(4.0e9, drift=100e-6)
    assert loop.paired_step(low, high, 1e-9, 2.5e-9) == pytest.approx(4.0e6, rel=0.01)
    assert loop.paired_step(high, low, 1e-9, 2.5e-9) == pytest.approx(-4.0e6, rel=0.01)


def test_paired_step_refuses_a_pair_that_drifts_apart():
    low, high = ring_edges(4.004e9, drift=100e-6), ring_edges(4.0e9, drift=-100e-6)
    with pytest.raises(loop.BenchError):
        loop.paired_step(low, high, 1e-9, 2.5e-9)
    with pytest.raises(loop.BenchError):
        loop.paired_step(low, ring_edges(4.0e9), 1e-9, 1.2e-9)


def model_ring(coarse, fine, late=0.0):
    """Ring of 3.05 ps a coarse code and 4 MHz a fine code; late is its relative rise by the preset window."""
    return (1 / (144.96e-12 + 3.05e-12 * coarse) - 4.0e6 * (fine - 16)) * (1 + late)


def fake_runs(monkeypatch, calls, late=150e-6):
    def free_run(context, coarse, fine, stop=loop.FIT_STOP, drift_limit=200e-6, name=None):
        calls.append(("short", coarse, fine, stop))
        frequency = model_ring(coarse, fine)
        return dict(frequency=frequency, data={}, **ring_edges(frequency))

    def anchor_run(context, coarse, fine):
        calls.append(("anchor", coarse, fine))
        frequency = model_ring(coarse, fine)
        return dict(frequency=frequency, window_frequency=model_ring(coarse, fine, late), data={}, driver=11e-12,
                    released=2.4e-9, dithered=6.4e-9, **ring_edges(frequency))

    monkeypatch.setattr(loop, "free_run", free_run)
    monkeypatch.setattr(loop, "anchor_run", anchor_run)
    monkeypatch.setattr(loop, "divider_delays", lambda *args: {})


def test_fit_takes_the_preset_from_the_anchor_in_the_preset_window(monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    fitted = loop.fit(context())
    assert fitted["coarse"] == 34 and fitted["base"] == 21
    # the ring is 150 ppm faster in the window than early on, and the preset follows it
    expected = 21 + (model_ring(34, 21, 150e-6) - 4.0e9) / 4.0e6
    assert fitted["tune"] == pytest.approx(expected, abs=0.003)
    assert fitted["kfine"] == pytest.approx(4.0e6, rel=0.01) and fitted["step"] == fitted["kfine"]
    assert fitted["f_base"] == pytest.approx(model_ring(34, 21, 150e-6), abs=10e3)
    assert fitted["aim"]["code"] in (21, 22)
    partner = 21 if fitted["aim"]["code"] == 22 else 22
    assert sorted(calls, key=str) == sorted([("short", 20, 16, loop.FIT_STOP), ("short", 60, 16, loop.PROBE_STOP),
                                             ("short", 33, 16, loop.FIT_STOP), ("short", 34, 16, loop.FIT_STOP),
                                             ("short", 35, 16, loop.FIT_STOP), ("anchor", 34, fitted["aim"]["code"]),
                                             ("short", 34, partner, loop.FIT_STOP)], key=str)


def test_fit_moves_the_anchor_when_the_first_code_misses(monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    # a KFINE guess 40% high puts the first anchor two codes short of the preset
    monkeypatch.setitem(loop.KFINE_GUESS, "tt", 5.6e6)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    fitted = loop.fit(context())
    anchors = [call[2] for call in calls if call[0] == "anchor"]
    assert len(anchors) == 2 and anchors[-1] == fitted["aim"]["code"]
    assert fitted["base"] <= fitted["aim"]["code"] <= fitted["base"] + 1
    assert fitted["tune"] == pytest.approx(21 + (model_ring(34, 21, 150e-6) - 4.0e9) / 4.0e6, abs=0.003)


def test_fit_refuses_a_preset_off_the_fine_bank(monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls, late=0.01)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(loop.BenchError):
        loop.fit(context())

# ------------------------------------------------------------------------------
# Reference placement and edges
# ------------------------------------------------------------------------------


def aim(frequency=RING, stop=22e-9, code=22, dithered=6.4e-9):
    edges = ring_edges(frequency, stop=stop)
    return dict(boundaries=edges["boundaries"].tolist(), first_index=0, code=code, driver=11e-12,
                released=2.4e-9, dithered=dithered)


def test_placement_puts_the_aligned_sample_at_its_slot_target():
    fitted = dict(aim=aim(), base=21, tune=22.0, step=4e6)
    ref_first, lock_slot, driver = loop.place_from_aim(fitted, 9e-12, 0.1)
    assert driver == 11e-12
    assert loop.REF_FIRST <= ref_first < loop.REF_FIRST + 1 / (8 * RING)
    instant = ref_first + loop.SYNC_EDGES * loop.TREF + driver + 9e-12
    # slot 0 of the anchor starts one step into the ring's phase; before the
    # logic dithers, the bank holds base, one code below the anchor, 4 MHz faster
    phase = 8 * RING * (instant - 0.4e-9) - 1 + 8 * 4e6 * fitted["aim"]["dithered"]
    assert phase % 1.0 == pytest.approx(0.1, abs=0.01)
    assert lock_slot == int(np.floor(phase)) % 8


def test_placement_takes_in_the_tune_after_the_dither_starts():
    # a tune 0.4 codes above the anchor slows the ring by 1.6 MHz from the dither's start
    fitted = dict(aim=aim(code=21), base=21, tune=21.4, step=4e6)
    ref_first, _, driver = loop.place_from_aim(fitted, 9e-12, 0.1)
    instant = ref_first + loop.SYNC_EDGES * loop.TREF + driver + 9e-12
    phase = 8 * RING * (instant - 0.4e-9) - 8 * 1.6e6 * (instant - fitted["aim"]["dithered"])
    assert phase % 1.0 == pytest.approx(0.1, abs=0.01)
    unshifted = loop.place_from_aim(dict(fitted, tune=21.0), 9e-12, 0.1)[0]
    assert ref_first - unshifted == pytest.approx(1.6e6 * (instant - fitted["aim"]["dithered"]) / RING, rel=0.05)


def test_placement_needs_the_anchor_past_the_aligned_edge():
    with pytest.raises(loop.BenchError):
        loop.place_from_aim(dict(aim=aim(stop=12e-9), base=21, tune=22.0, step=4e6), 9e-12, 0.1)


def test_transistor_edges_end_with_the_report_edges():
    edges, highs = loop.transistor_edges(4.7e-9, 22, 31e-12)
    last = loop.SYNC_EDGES + 22
    assert edges.size == last + loop.REPORT_LAG and highs.size == edges.size
    assert edges[last] == pytest.approx(4.7e-9 + last * loop.TREF + 31e-12)
    assert edges[loop.SYNC_EDGES + loop.MOVE_CYCLE - 1] == pytest.approx(
        4.7e-9 + (loop.SYNC_EDGES + loop.MOVE_CYCLE - 1) * loop.TREF)
    assert edges[-1] - edges[last] == pytest.approx(2 * loop.REPORT_PULSE * (loop.REPORT_LAG - 1))
    assert np.all(highs[:last] == loop.TREF / 2) and np.all(highs[last:] == loop.REPORT_PULSE)


def test_pulse_train_takes_a_high_time_for_each_pulse():
    source = loop.pulse_train([1e-9, 5e-9], [2e-9, 0.15e-9], VDD)
    assert "2.990000e-09 0.7 3.010000e-09 0" in source
    assert "5.140000e-09 0.7 5.160000e-09 0" in source


def test_preset_window_is_the_transistor_runs():
    start, stop = loop.preset_window(11e-12)
    assert start == pytest.approx(loop.REF_FIRST + 11e-12 + loop.TREF)
    assert stop == pytest.approx(loop.REF_FIRST + 11e-12 + (loop.SYNC_EDGES + int(loop.LOOP_DELAY)) * loop.TREF)


def div_clk_run(first_rise):
    time = np.arange(0.0, 12e-9, 1e-12)
    count = np.floor((time - first_rise) / 1e-9)
    return {"time": time, "v(div_clk)": np.where((time >= first_rise) & (count % 2 == 0), VDD, 0.0)}


def test_release_edges_count_div_clk_after_the_reset_release():
    first = loop.RESET_RELEASE + 0.5e-9
    released, dithered = loop.release_edges(div_clk_run(first), VDD)
    assert released == pytest.approx(first + 2e-9, abs=2e-12)
    assert dithered == pytest.approx(first + 6e-9, abs=2e-12)


def test_release_edges_refuse_a_release_near_the_first_reference_edge():
    with pytest.raises(loop.BenchError):
        loop.release_edges(div_clk_run(loop.REF_FIRST - 2.1e-9), VDD)

# ------------------------------------------------------------------------------
# Preset check
# ------------------------------------------------------------------------------


def test_preset_failure_holds_the_ring_within_40_ppm_of_either_sign():
    assert loop.preset_failure(39.9) is None and loop.preset_failure(-39.9) is None
    assert "+40.5 ppm" in loop.preset_failure(40.5)
    assert "-40.5 ppm" in loop.preset_failure(-40.5)
    assert loop.preset_failure(float("nan")) is not None
