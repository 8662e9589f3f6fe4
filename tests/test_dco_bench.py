# ------------------------------------------------------------------------------
# test_dco_bench.py   band, drift and dither measures of the kfc_dco bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic bands
# ------------------------------------------------------------------------------

LOW, HIGH = 4.45, 4.52

# f(c, 4) and f(c, 28) in GHz. Bands 9 and 13 lie just outside LOW..HIGH, and
# the worst overlap (10%) is at the low end in BANDS and at the high end in FLIPPED.
BANDS = {
    9:  (4.66, 4.56),
    10: (4.60, 4.50),
    11: (4.55, 4.45),
    12: (4.48, 4.38),
    13: (4.39, 4.29),
}
FLIPPED = {
    9:  (4.70, 4.60),
    10: (4.61, 4.51),
    11: (4.54, 4.44),
    12: (4.49, 4.39),
    13: (4.43, 4.33),
}


def table_of(bands):
    points = {}
    for coarse, (top, bottom) in bands.items():
        points[(coarse, dco.FINE_LOW)] = top
        points[(coarse, dco.FINE_HIGH)] = bottom
    return dco.band_table(points)


# ------------------------------------------------------------------------------
# Overlap and coarse step
# ------------------------------------------------------------------------------

def test_touching_bands_and_pairs():
    table = table_of(BANDS)
    assert dco.touching_bands(table, LOW, HIGH) == [10, 11, 12]
    assert dco.band_pairs(table, LOW, HIGH) == [(9, 10), (10, 11), (11, 12), (12, 13)]


def test_overlap_of_each_pair():
    table = table_of(BANDS)
    assert dco.overlap(table, 9) == pytest.approx(0.40)
    assert dco.overlap(table, 10) == pytest.approx(0.50)
    assert dco.overlap(table, 11) == pytest.approx(0.30)
    assert dco.overlap(table, 12) == pytest.approx(0.10)


def test_overlap_min_picks_the_worst_pair_in_both_orders():
    assert dco.overlap_min_pct(table_of(BANDS), LOW, HIGH) == pytest.approx(10.0)
    flipped = table_of(FLIPPED)
    assert [dco.overlap(flipped, c) for c in (9, 10, 11, 12)] == pytest.approx([0.10, 0.30, 0.50, 0.40])
    assert dco.overlap_min_pct(flipped, LOW, HIGH) == pytest.approx(10.0)


def test_step_max_in_fine_codes_in_both_orders():
    # step = 24 * (1 - overlap) for bands of equal span
    assert dco.coarse_step_codes(table_of(BANDS), 10) == pytest.approx(12.0)
    assert dco.step_max_codes(table_of(BANDS), LOW, HIGH) == pytest.approx(21.6)
    assert dco.step_max_codes(table_of(FLIPPED), LOW, HIGH) == pytest.approx(21.6)
    assert dco.coarse_step_codes(table_of(FLIPPED), 11) == pytest.approx(12.0)


def test_step_uses_the_band_of_its_own_span():
    bands = dict(BANDS)
    bands[11] = (4.55, 4.35)
    table = table_of(bands)
    assert dco.coarse_step_codes(table, 11) == pytest.approx(24 * 0.07 / 0.20)
    assert dco.overlap(table, 11) == pytest.approx(0.13 / 0.20)


def test_window_without_the_neighbour_band_raises():
    bands = dict(BANDS)
    del bands[13]
    with pytest.raises(dco.MeasurementError):
        dco.overlap_min_pct(table_of(bands), LOW, HIGH)


def test_window_that_no_band_reaches_raises():
    with pytest.raises(dco.MeasurementError):
        dco.touching_bands(table_of(BANDS), 3.5, 3.9)


# ------------------------------------------------------------------------------
# KFINE
# ------------------------------------------------------------------------------

def test_kfine_at_the_band_nearest_4_ghz():
    bands = {
        40: (4.10, 4.004),
        41: (4.05, 3.906),
        42: (3.97, 3.802),
    }
    # centres 4.052, 3.978 and 3.886 GHz; band 41 is nearest
    assert dco.kfine_mhz(table_of(bands)) == pytest.approx(6.0)
    bands[41] = (4.09, 3.994)
    assert dco.kfine_mhz(table_of(bands)) == pytest.approx(4.0)


def test_swapped_fine_codes_raise():
    with pytest.raises(dco.MeasurementError):
        dco.kfine_mhz(table_of({40: (3.95, 4.05)}))
    with pytest.raises(dco.MeasurementError):
        dco.overlap_min_pct(table_of({c: (b, a) for c, (a, b) in BANDS.items()}), LOW, HIGH)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    {(10, 4): float("nan"), (10, 28): 4.0},
    {(10, 4): -4.1, (10, 28): 4.0},
    {(10, 4): "4.1", (10, 28): 4.0},
    {(128, 4): 4.1, (128, 28): 4.0},
    {(10, 33): 4.1, (10, 28): 4.0},
    {10: 4.1},
])
def test_garbled_table_raises(points):
    with pytest.raises(dco.MeasurementError):
        dco.band_table(points)


def test_band_missing_a_fine_code_raises():
    with pytest.raises(dco.MeasurementError):
        dco.kfine_mhz(dco.band_table({(10, 4): 4.1, (11, 4): 4.05, (11, 28): 3.95}))


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def linear_search(codes=(0, 32, 64, 96, 127)):
    # period linear in the code: 7 GHz at code 0 and 4 GHz at code 32
    slope = (1 / 4.0 - 1 / 7.0) / 32
    return {c: 1 / (1 / 7.0 + slope * c) for c in codes}


def test_select_bands_covers_the_window_with_margin():
    # 4.5 GHz falls at code 23.7 and 3.5 GHz at code 42.7
    assert dco.select_bands(linear_search(), margin=3) == list(range(21, 46))
    assert dco.select_bands(linear_search(), margin=0) == list(range(24, 43))


def test_select_bands_clips_at_the_code_ends():
    # 4.5 GHz falls at code 1.9 and 3.5 GHz at code 125.4
    slope = (1 / 3.49 - 1 / 4.52) / 127
    search = {c: 1 / (1 / 4.52 + slope * c) for c in (0, 64, 127)}
    assert dco.select_bands(search, margin=3) == list(range(0, 128))
    assert dco.select_bands(search, margin=1) == list(range(1, 127))


def test_select_bands_rejects_rising_or_short_searches():
    search = linear_search()
    search[64], search[96] = search[96], search[64]
    with pytest.raises(dco.MeasurementError):
        dco.select_bands(search)
    with pytest.raises(dco.MeasurementError):
        dco.select_bands({0: 5.0})
    with pytest.raises(dco.MeasurementError):
        dco.select_bands({0: 3.0, 127: 2.0})


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def eight_phases(period=0.25e-9, order=range(8), cycles=6):
    return [np.array([(n + slot / 8) * period for n in range(cycles)])
            for slot in order]


def test_phase_spacing_of_an_eight_phase_ring():
    edges = eight_phases()
    spacing = dco.phase_spacing(edges, edges[0][-1] + 1e-12)
    assert spacing == pytest.approx([1.0] * 8)


def test_phase_spacing_catches_swapped_phases():
    order = [0, 2, 1, 3, 4, 5, 6, 7]
    edges = eight_phases(order=order)
    spacing = dco.phase_spacing(edges, edges[0][-1] + 1e-12)
    assert spacing[1] == pytest.approx(2.0)
    assert spacing[2] == pytest.approx(7.0)
    assert not all(math.isclose(s, 1.0, abs_tol=dco.SPACING_TOL) for s in spacing)


def test_phase_spacing_needs_edges_on_every_phase():
    edges = eight_phases()
    edges[5] = edges[5][:1]
    with pytest.raises(dco.MeasurementError):
        dco.phase_spacing(edges, 10e-9)


# ------------------------------------------------------------------------------
# Drift after a start
# ------------------------------------------------------------------------------

def edge_train(pieces, offset=0.37, stop=70e-9):
    """Rising edges of a ring whose frequency is constant between the times in pieces.

    pieces is a list of (from_time, frequency in Hz). The first edge falls at
    phase offset, so that no edge sits on a window bound.
    """
    edges, phase, time = [], offset, 0.0
    bounds = [t for t, _ in pieces[1:]] + [stop]
    for (start, frequency), end in zip(pieces, bounds):
        n = math.ceil(phase)
        while start + (n - phase) / frequency < end:
            edges.append(start + (n - phase) / frequency)
            n += 1
        phase += (end - start) * frequency
    return np.array(edges)


@pytest.mark.parametrize("ppm", [37.0, -37.0, 2.5])
def test_drift_of_a_known_step(ppm):
    edges = edge_train([(0.0, 4.0e9), (40e-9, 4.0e9 * (1 + ppm * 1e-6))])
    drift, early, late = dco.drift_ppm(edges, 0.0)
    assert drift == pytest.approx(ppm, abs=0.05)
    assert early == pytest.approx(4.0, rel=1e-9)
    assert late == pytest.approx(4.0 * (1 + ppm * 1e-6), rel=1e-9)


def test_drift_is_timed_from_the_start():
    # a step at 62 ns lies between the windows when they start at 32 ns, after both at 0
    edges = edge_train([(0.0, 3.9e9), (62e-9, 3.9e9 * (1 + 15e-6))], stop=100e-9)
    assert dco.drift_ppm(edges, 32e-9)[0] == pytest.approx(15.0, abs=0.05)
    assert dco.drift_ppm(edges, 0.0)[0] == pytest.approx(0.0, abs=0.05)


def test_window_times_whole_periods():
    edges = edge_train([(0.0, 4.0e9)], offset=0.9)
    assert dco.window_frequency(edges, 20e-9) == pytest.approx(4.0e9, rel=1e-12)


def test_drift_with_too_few_edges_raises():
    with pytest.raises(dco.MeasurementError):
        dco.drift_ppm(edge_train([(0.0, 4.0e9)], stop=52e-9), 0.0)
    with pytest.raises(dco.MeasurementError):
        dco.drift_ppm(edge_train([(0.0, 0.5e9)]), 0.0)


@pytest.mark.parametrize("edges, start", [
    (None, 0.0),
    ([], 0.0),
    (np.array([1e-9, float("nan"), 3e-9]), 0.0),
    (edge_train([(0.0, 4.0e9)])[::-1], 0.0),
    (edge_train([(0.0, 4.0e9)]), float("nan")),
    (edge_train([(0.0, 4.0e9)]), None),
])
def test_drift_of_missing_or_garbled_edges_raises(edges, start):
    with pytest.raises(dco.MeasurementError):
        dco.drift_ppm(edges, start)


def test_worst_drift_in_both_orders():
    assert dco.worst_drift_ppm(3.0, -12.5) == pytest.approx(12.5)
    assert dco.worst_drift_ppm(-12.5, 3.0) == pytest.approx(12.5)
    assert dco.worst_drift_ppm(14.0, 2.0) == pytest.approx(14.0)
    assert dco.worst_drift_ppm(2.0, 14.0) == pytest.approx(14.0)


@pytest.mark.parametrize("ramp, msb", [
    (None, 3.0),
    (3.0, None),
    (float("nan"), 3.0),
    (3.0, float("inf")),
    ("3.0", 1.0),
])
def test_worst_drift_of_a_missing_figure_raises(ramp, msb):
    with pytest.raises(dco.MeasurementError):
        dco.worst_drift_ppm(ramp, msb)


def test_drift_code_is_the_band_nearest_4_ghz():
    assert dco.nearest_code(linear_search()) == 32
    assert dco.nearest_code(linear_search(), target=5.0) == 17


# ------------------------------------------------------------------------------
# Dithered fine step
# ------------------------------------------------------------------------------

def dithered_train(mean, swing, update=2e-9, stop=40e-9):
    """Edges of a ring whose frequency is mean*(1 + swing) and mean*(1 - swing) in turn."""
    pieces = [(t, mean * (1 + swing if k % 2 == 0 else 1 - swing))
              for k, t in enumerate(np.arange(0.0, stop, update))]
    return edge_train(pieces, stop=stop)


def test_phase_frequency_over_whole_dither_periods():
    # bounds in the middle of an update, where the phase between edges is linear
    edges = dithered_train(4.0e9, 1e-3)
    assert dco.phase_frequency(edges, 9e-9, 17e-9) == pytest.approx(4.0, rel=1e-9)
    assert dco.phase_frequency(edges, 13e-9, 37e-9) == pytest.approx(4.0, rel=1e-9)
    edges = dithered_train(4.02e9, 1e-3)
    assert dco.phase_frequency(edges, 9e-9, 17e-9) == pytest.approx(4.02, rel=1e-9)


def test_fine_step_of_known_segments():
    # static 4.040 and 4.008 GHz, dithered 4.0396 and 4.0084 GHz, codes 12 and 20
    assert dco.fine_step_mhz(4.040, 4.008) == pytest.approx(4.0)
    assert dco.fine_step_mhz(4.0396, 4.0084) == pytest.approx(3.9)
    assert dco.fine_step_mhz(4.008, 4.040) == pytest.approx(-4.0)
    assert dco.fine_step_mhz(4.040, 4.024, codes=(12, 16)) == pytest.approx(4.0)


def test_dithered_fine_step_from_edges():
    low = dithered_train(4.040e9, 1e-3)
    high = dithered_train(4.008e9, 1e-3)
    step = dco.fine_step_mhz(dco.phase_frequency(low, 9e-9, 17e-9),
                             dco.phase_frequency(high, 9e-9, 17e-9))
    assert step == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("f_low, f_high", [
    (float("nan"), 4.0),
    (4.0, None),
    (0.0, 4.0),
    (4.0, -4.0),
])
def test_fine_step_of_a_bad_frequency_raises(f_low, f_high):
    with pytest.raises(dco.MeasurementError):
        dco.fine_step_mhz(f_low, f_high)


def test_phase_frequency_with_too_few_edges_raises():
    edges = dithered_train(4.0e9, 1e-3)
    with pytest.raises(dco.MeasurementError):
        dco.phase_frequency(edges, 8e-9, 9e-9)
    with pytest.raises(dco.MeasurementError):
        dco.phase_frequency(edges, 30e-9, 50e-9)
    with pytest.raises(dco.MeasurementError):
        dco.phase_frequency(None, 8e-9, 16e-9)


# ------------------------------------------------------------------------------
# Deck filling
# ------------------------------------------------------------------------------

TEMPLATE = """* title
.include corners/tt.sp
.include ../analog/kfc_dco.sp
.param wire    = 1
.param coarse  = 34
.param coarse2 = 3
"""


def test_fill_deck_sets_includes_and_values():
    text = dco.fill_deck(TEMPLATE, "/h/slow.sp", "/n/kfc_dco.sp", {"wire": 2, "coarse": 9})
    assert ".include /h/slow.sp" in text
    assert ".include /n/kfc_dco.sp" in text
    assert ".param wire    = 2" in text
    assert ".param coarse  = 9" in text
    assert ".param coarse2 = 3" in text


def test_fill_deck_without_a_value_raises():
    with pytest.raises(dco.spice.SimulationError):
        dco.fill_deck(TEMPLATE, "/h", "/n", {"fine": 16})
    with pytest.raises(dco.spice.SimulationError):
        dco.fill_deck(TEMPLATE.replace("corners/tt.sp", "tt.sp"), "/h", "/n", {})


@pytest.mark.parametrize("deck, values", [
    (dco.DRIFT_DECK, {"wire": 1, "coarse": 34, "fine": 16, "toggled": 1}),
    (dco.DITHER_DECK, {"wire": 1, "coarse": 34, "low": 12, "high": 20}),
])
def test_bench_decks_take_every_value(deck, values):
    text = dco.fill_deck(deck.read_text(), "/h", "/n", values)
    assert text.count(".include /h") == 1 and text.count(".include /n") == 1


# ------------------------------------------------------------------------------
# TDC stand-in load
# ------------------------------------------------------------------------------

def phase_loads(text):
    """Gate nodes of the transistors whose gate is a phase, and of those whose gate is a TDC inverter output."""
    on_phase, on_inverter = [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("N"):
            continue
        gate = words[2]
        if gate.startswith("ph") and gate[2:].isdigit():
            on_phase.append((words[0], words[1], words[5]))
        if gate.startswith("tdc"):
            on_inverter.append((words[0], words[5]))
    return on_phase, on_inverter


@pytest.mark.parametrize("text", [dco.deck("h.sp", "n.sp", 1, [(34, 16, 1e-9)])[0],
                                  dco.DRIFT_DECK.read_text(), dco.DITHER_DECK.read_text()])
def test_every_phase_drives_a_tdc_input_inverter(text):
    on_phase, on_inverter = phase_loads(text)
    inverters = [(name, drain) for name, drain, _ in on_phase if drain.startswith("tdc")]
    # one pmos and one nmos on each phase, and two sampler gates behind each
    assert sorted(drain for _, drain in inverters) == sorted([f"tdc{k}" for k in range(8)] * 2)
    assert not [name for name, drain, _ in on_phase if drain == "0"]
    assert len(on_inverter) == 16


def test_load_check_sees_a_bare_sampler_gate():
    text = dco.deck("h.sp", "n.sp", 1, [(34, 16, 1e-9)])[0] + "\nNSXa 0 ph3 0 0 nmos_lvt l=20n nfin=2\n"
    on_phase, _ = phase_loads(text)
    assert [name for name, drain, _ in on_phase if drain == "0"] == ["NSXa"]
