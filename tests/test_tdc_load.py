# ------------------------------------------------------------------------------
# test_tdc_load.py   REF-state split of the ring frequency
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
import tdc_load  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic ring and reference
# ------------------------------------------------------------------------------

VDD        = 0.7
RING       = 4.0e9
REF_PERIOD = 4e-9
REF_FIRST  = 0.5e-9
STOP       = 30.7e-9
STEP       = 0.5e-12


def reference(time):
    into = np.mod(time - REF_FIRST, REF_PERIOD)
    return (time >= REF_FIRST) & (into < REF_PERIOD / 2)


def ring(split_ppm=0.0, drift_ppm_per_ns=0.0, inverted=False, halves=None, delay=0.0):
    """Eight phases whose frequency rises by split_ppm while REF is high.

    halves, when given, sets the split of each REF-high half in turn instead.
    delay is added to every phase edge while REF is high, with 20 ps ramps.
    """
    time = np.arange(0, STOP, STEP)
    high = reference(time)
    if halves is None:
        lift = np.where(high, split_ppm, 0.0)
    else:
        index = np.floor((time - REF_FIRST) / REF_PERIOD).astype(int)
        table = np.asarray(halves, dtype=float)
        lift = np.where(high, table[np.clip(index, 0, table.size - 1)], 0.0)
    frequency = RING * (1 + (lift + drift_ppm_per_ns * time * 1e9) * 1e-6)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)])
    into = np.mod(time - REF_FIRST, REF_PERIOD)
    ramp = np.clip(into / 20e-12, 0, 1) - np.clip((into - REF_PERIOD / 2) / 20e-12, 0, 1)
    phase = phase - np.where(time >= REF_FIRST, ramp, 0.0) * delay * RING
    phases = [VDD / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (phase - k / 8)))) for k in range(8)]
    ref = np.where(reference(time) != inverted, VDD, 0.0)
    return time, phases, ref


def measured(**options):
    time, phases, ref = ring(**options)
    return tdc_load.split(time, phases, ref, VDD / 2)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_split_of_a_faster_high_half():
    found = measured(split_ppm=500)
    assert found["split_ppm"] == pytest.approx(500, abs=5)
    assert found["frequency"] == pytest.approx(RING * (1 + 250e-6), rel=20e-6)
    assert found["halves"] >= 10


def test_split_of_a_slower_high_half():
    assert measured(split_ppm=-300)["split_ppm"] == pytest.approx(-300, abs=5)


def test_swapped_reference_reverses_the_sign():
    assert measured(split_ppm=500, inverted=True)["split_ppm"] == pytest.approx(-500, abs=5)


def test_linear_drift_cancels():
    found = measured(split_ppm=40, drift_ppm_per_ns=25)
    assert found["split_ppm"] == pytest.approx(40, abs=3)


def test_no_split_reads_zero():
    found = measured()
    assert abs(found["split_ppm"]) < 2
    assert abs(found["rise_step"]) < 2e-15 and abs(found["fall_step"]) < 2e-15


def test_delay_while_high_is_a_step_at_each_edge():
    found = measured(delay=0.5e-12)
    assert found["rise_step"] == pytest.approx(-0.5e-12, abs=0.01e-12)
    assert found["fall_step"] == pytest.approx(0.5e-12, abs=0.01e-12)
    assert abs(found["split_ppm"]) < 2


def test_delay_with_swapped_reference_swaps_the_steps():
    found = measured(delay=0.5e-12, inverted=True)
    assert found["rise_step"] == pytest.approx(0.5e-12, abs=0.01e-12)
    assert found["fall_step"] == pytest.approx(-0.5e-12, abs=0.01e-12)


def test_largest_and_smallest_in_both_orders():
    late = measured(halves=[0, 0, 100, 100, 100, 100, 300, 100])
    early = measured(halves=[0, 0, 300, 100, 100, 100, 100, 100])
    for found in (late, early):
        assert found["split_max_ppm"] == pytest.approx(300, abs=5)
        assert found["split_min_ppm"] == pytest.approx(100, abs=5)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_reference_that_never_toggles_fails():
    time, phases, _ = ring()
    with pytest.raises(tdc_load.MeasurementError):
        tdc_load.split(time, phases, np.zeros_like(time), VDD / 2)


def test_seven_phases_fail():
    time, phases, ref = ring()
    with pytest.raises(tdc_load.MeasurementError):
        tdc_load.split(time, phases[:7], ref, VDD / 2)


def test_short_run_fails():
    time, phases, ref = ring()
    keep = time < 14e-9
    with pytest.raises(tdc_load.MeasurementError):
        tdc_load.split(time[keep], [phase[keep] for phase in phases], ref[keep], VDD / 2)


def test_garbled_waveform_fails():
    time, phases, ref = ring()
    phases[3] = phases[3].copy()
    phases[3][5000] = np.nan
    with pytest.raises(waveform.WaveformError):
        tdc_load.split(time, phases, ref, VDD / 2)


def test_stopped_phase_fails():
    time, phases, ref = ring()
    phases[2] = np.full_like(time, VDD)
    with pytest.raises(tdc_load.MeasurementError):
        tdc_load.split(time, phases, ref, VDD / 2)


# ------------------------------------------------------------------------------
# Deck filling
# ------------------------------------------------------------------------------

def test_deck_filled_with_header_netlists_and_codes():
    text = tdc_load.fill_deck(tdc_load.DECK.read_text(), "/corner/head.sp", ["/net/a.sp", "/net/b.sp"],
                              {"coarse": 40, "fine": 9, "wire": "2"})
    assert ".include /corner/head.sp" in text
    assert ".include /net/a.sp\n.include /net/b.sp" in text
    assert "../analog" not in text and "corners/tt.sp" not in text
    for name, value in (("coarse", "40"), ("fine", "9"), ("wire", "2")):
        assert re.search(rf"^\.param {name}\s*= {value}$", text, re.MULTILINE)


def test_deck_without_header_line_fails():
    template = tdc_load.DECK.read_text().replace(tdc_load.HEADER_LINE, "")
    with pytest.raises(spice.SimulationError):
        tdc_load.fill_deck(template, "h.sp", ["n.sp"], {})


def test_parameter_missing_from_deck_fails():
    with pytest.raises(spice.SimulationError):
        tdc_load.fill_deck(tdc_load.DECK.read_text(), "h.sp", ["n.sp"], {"missing_code": 1})


def test_supply_read_from_each_corner_header():
    corners = Path(__file__).resolve().parents[1] / "benches" / "corners"
    assert tdc_load.supply(corners / "tt.sp") == pytest.approx(0.7)
    assert tdc_load.supply(corners / "slow.sp") == pytest.approx(0.665)
    assert tdc_load.supply(corners / "fast.sp") == pytest.approx(0.735)


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "nokit.sp"
    header.write_text("* nokit corner\n.param rspread=1.0\n")
    with pytest.raises(spice.SimulationError):
        tdc_load.supply(header)
