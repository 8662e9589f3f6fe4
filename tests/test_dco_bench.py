# ------------------------------------------------------------------------------
# test_dco_bench.py   band, drift and dither measures of the kfc_dco bench
# ------------------------------------------------------------------------------

import json
import math
import sys
import threading
import time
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


def test_window_fit_of_a_steady_ring():
    edges = edge_train([(0.0, 4.0e9)], offset=0.9)
    assert dco.window_frequency(edges, 20e-9) == pytest.approx(4.0e9, rel=1e-12)


def drifting_train(frequency, slope, offset=0.37, stop=70e-9):
    """Rising edges of a ring whose frequency rises by slope (relative, per second) from time zero.

    The phase is frequency * (t + slope * t**2 / 2), so edge n lies where it reaches n - offset.
    """
    count = np.arange(1, int(frequency * stop * (1 + slope * stop)) + 2)
    phase = count - offset
    if slope == 0:
        edges = phase / frequency
    else:
        edges = (np.sqrt(1 + 2 * slope * phase / frequency) - 1) / slope
    return edges[edges < stop]


@pytest.mark.parametrize("ppm_per_ns", [0.5, -0.5, 0.05])
def test_fit_follows_a_linear_drift(ppm_per_ns):
    # a line through a window of steadily drifting edges gives the frequency at its middle
    slope = ppm_per_ns * 1e-6 / 1e-9
    edges = drifting_train(4.0e9, slope)
    early = dco.window_frequency(edges, 20e-9)
    late = dco.window_frequency(edges, 50e-9)
    assert early == pytest.approx(4.0e9 * (1 + slope * 25e-9), rel=2e-8)
    assert late == pytest.approx(4.0e9 * (1 + slope * 55e-9), rel=2e-8)
    drift, _, _ = dco.drift_ppm(edges, 0.0)
    assert drift == pytest.approx(30 * ppm_per_ns, abs=0.02)


def test_fit_averages_the_error_of_each_edge():
    # Edge times jittered by up to 40 fs, as the crossings of a 4 ps step are,
    # would move a two-edge frequency by up to 8 ppm. The line holds the drift.
    rng = np.random.default_rng(11)
    edges = drifting_train(3.9e9, 0.2e-6 / 1e-9)
    noisy = edges + rng.uniform(-40e-15, 40e-15, edges.size)
    drift, _, _ = dco.drift_ppm(noisy, 0.0)
    assert drift == pytest.approx(6.0, abs=1.5)


def test_fit_weighs_one_late_edge_lightly():
    edges = edge_train([(0.0, 4.0e9)], offset=0.9)
    inside = np.nonzero((edges >= 20e-9) & (edges <= 30e-9))[0]
    moved = edges.copy()
    moved[inside[-1]] += 100e-15
    two_edge = 1e6 * (waveform_frequency(moved[inside]) / 4.0e9 - 1)
    fitted = 1e6 * (dco.window_frequency(moved, 20e-9) / 4.0e9 - 1)
    assert two_edge == pytest.approx(-10.26, abs=0.05)
    assert abs(fitted) < 2.0


def waveform_frequency(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


@pytest.mark.parametrize("change", ["drop", "double"])
def test_fit_rejects_a_lost_or_doubled_edge(change):
    edges = edge_train([(0.0, 4.0e9)])
    index = np.searchsorted(edges, 25e-9)
    if change == "drop":
        edges = np.delete(edges, index)
    else:
        edges = np.insert(edges, index, (edges[index - 1] + edges[index]) / 2)
    with pytest.raises(dco.MeasurementError):
        dco.window_frequency(edges, 20e-9)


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
.include kit_cells.sp
.include bank_drivers.sp
.param wire    = 1
.param coarse  = 34
.param coarse2 = 3
"""


def test_fill_deck_sets_includes_and_values():
    text = dco.fill_deck(TEMPLATE, "/h/slow.sp", "/n/kfc_dco.sp", "/r/kit_cells.sp", {"wire": 2, "coarse": 9})
    assert ".include /h/slow.sp" in text
    assert ".include /n/kfc_dco.sp" in text
    assert ".include /r/kit_cells.sp" in text
    assert f".include {dco.BANK_DRIVERS}" in text
    assert ".param wire    = 2" in text
    assert ".param coarse  = 9" in text
    assert ".param coarse2 = 3" in text


def test_fill_deck_without_a_value_raises():
    with pytest.raises(dco.spice.SimulationError):
        dco.fill_deck(TEMPLATE, "/h", "/n", "/k", {"fine": 16})
    with pytest.raises(dco.spice.SimulationError):
        dco.fill_deck(TEMPLATE.replace("corners/tt.sp", "tt.sp"), "/h", "/n", "/k", {})
    with pytest.raises(dco.spice.SimulationError):
        dco.fill_deck(TEMPLATE.replace(".include kit_cells.sp\n", ""), "/h", "/n", "/k", {})


@pytest.mark.parametrize("deck, values", [
    (dco.DRIFT_DECK, {"wire": 1, "coarse": 34, "fine": 16, "toggled": 1, "step": "4p", "t_msb": "20n"}),
    (dco.DITHER_DECK, {"wire": 1, "coarse": 34, "low": 12, "high": 20}),
])
def test_bench_decks_take_every_value(deck, values):
    text = dco.fill_deck(deck.read_text(), "/h", "/n", "/k", values)
    assert text.count(".include /h") == 1 and text.count(".include /n") == 1
    assert text.count(".include /k") == 1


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


# ------------------------------------------------------------------------------
# Phase routing
# ------------------------------------------------------------------------------

ROUTING = "{1f*wire*cspread}"
BENCHES = Path(dco.__file__).resolve().parent
ROUTED_DECKS = [dco.deck("h.sp", "n.sp", 1, [(34, 16, 1e-9)])[0],
                dco.DRIFT_DECK.read_text(), dco.DITHER_DECK.read_text(),
                (BENCHES / "dco_isf.sp").read_text(), (BENCHES / "model_dco.sp").read_text(),
                (BENCHES / "dco_duty_dev.sp").read_text()]


def phase_capacitors(text):
    """Values of the capacitors on each phase node, keyed by phase number."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        for node in words[1:3]:
            if node.startswith("ph") and node[2:].isdigit():
                found.setdefault(int(node[2:]), []).append(words[3])
    return found


@pytest.mark.parametrize("text", ROUTED_DECKS)
def test_every_phase_carries_its_routing(text):
    assert phase_capacitors(text) == {k: [ROUTING] for k in range(8)}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("CWP3 ", "* CWP3 "),
    lambda text: text.replace("CWP5 ph5 0 {1f*", "CWP5 ph5 0 {0.15f*"),
    lambda text: text + "\nCXP ph0 0 {1f*wire*cspread}\n",
])
def test_routing_check_sees_a_missing_small_or_doubled_load(change):
    assert phase_capacitors(change(ROUTED_DECKS[0])) != {k: [ROUTING] for k in range(8)}


# ------------------------------------------------------------------------------
# Bank drivers
# ------------------------------------------------------------------------------

COARSE_NODES = [f"c{i}" for i in range(dco.COARSE_BITS)]
FINE_NODES = [f"f{j}" for j in range(dco.FINE_CELLS)]
BANK_PORTS = (["vddl", "0"] + [f"cin{i}" for i in range(dco.COARSE_BITS)] +
              [f"fin{j}" for j in range(dco.FINE_CELLS)] + COARSE_NODES + FINE_NODES)
BANK_DECKS = [dco.deck("h.sp", "n.sp", 1, [(34, 16, 1e-9), (35, 4, 1e-9)])[0],
              dco.deck("h.sp", "n.sp", 1, [(0, 0, 1e-9)], startup=True)[0],
              dco.DRIFT_DECK.read_text(), dco.DITHER_DECK.read_text()]


def bank_wiring(text):
    """Port lists of the bank driver instances, and the top-level elements that touch a bank code node."""
    drivers, touching, inside = [], [], False
    for line in dco.spice.joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            inside = head == ".subckt"
            continue
        if inside or head.startswith("."):
            continue
        if words[-1] == "kfc_bank_drivers":
            drivers.append(words[1:-1])
        elif words[-1] != "kfc_dco" and set(words[1:]) & set(COARSE_NODES + FINE_NODES):
            touching.append(words[0])
    return drivers, touching


@pytest.mark.parametrize("text", BANK_DECKS)
def test_every_bank_bit_passes_a_buffer(text):
    drivers, touching = bank_wiring(text)
    assert drivers == [BANK_PORTS]
    assert touching == []
    assert any(line.split()[:4] == ["VDDL", "vddl", "0", "{vdd}"] for line in text.splitlines())


@pytest.mark.parametrize("change", [
    lambda text: text.replace(" cin3 100", " c3 100"),
    lambda text: text.replace(" fin31 c0 ", " f31 c0 "),
    lambda text: text + "\nXBANK2 vddl 0 " + " ".join(BANK_PORTS[2:]) + " kfc_bank_drivers\n",
])
def test_bank_check_sees_a_bit_driven_straight_or_twice(change):
    drivers, touching = bank_wiring(change(BANK_DECKS[0]))
    assert drivers != [BANK_PORTS] or touching


def test_timed_deck_includes_the_kit_buffer_and_the_drivers():
    text = dco.deck("h.sp", "n.sp", 1, [(34, 16, 1e-9)], kit_cells="/run/kit_cells.sp")[0]
    assert ".include /run/kit_cells.sp" in text.splitlines()
    assert f".include {dco.BANK_DRIVERS}" in text.splitlines()
    assert text.splitlines().count("rusage totiter tranpoints") == 1


# ------------------------------------------------------------------------------
# Slow-and-cold crossing header
# ------------------------------------------------------------------------------

SLOW_HEADER = """* slow
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 110
.param vdd=0.665
.param rspread=1.15
.param cspread=1.15
"""


def test_cold_header_is_the_slow_header_at_minus_40():
    cold = dco.cold_header(SLOW_HEADER)
    assert cold.splitlines() == [".temp -40" if line == ".temp 110" else line
                                 for line in SLOW_HEADER.splitlines()]


def test_cold_header_is_written_into_the_run_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SLOW_HEADER)
    path = dco.write_cold_header(header, tmp_path / "run")
    assert path == tmp_path / "run" / dco.COLD_HEADER
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*") and ".temp -40" in lines and ".temp 110" not in lines
    assert header.read_text() == SLOW_HEADER


@pytest.mark.parametrize("change", [
    lambda text: text.replace("7nm_SS.pm", "7nm_FF.pm"),
    lambda text: text.replace("7nm_SS.pm", "7nm_TT.pm"),
    lambda text: text.replace("/opt/pdk/asap7/models/ngspice/7nm_SS.pm", "/nokit/models/7nm_SS.pm")
                     .replace("7nm_SS.pm", "nokit_ss.pm"),
    lambda text: text.replace("vdd=0.665", "vdd=0.7"),
    lambda text: text.replace("vdd=0.665", "vdd=0.735").replace("7nm_SS", "7nm_FF"),
    lambda text: text.replace("rspread=1.15", "rspread=0.85"),
    lambda text: text.replace("cspread=1.15", "cspread=1.0"),
    lambda text: text.replace(".param cspread=1.15\n", ""),
    lambda text: text.replace(".temp 110\n", ""),
    lambda text: text + ".temp 27\n",
    lambda text: text.replace(".temp 110", ".temp hot"),
    lambda text: text.replace("vdd=0.665", "vdd=0.665v1"),
    lambda text: text + ".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n",
    lambda text: text + "R1 a 0 1k\n",
    lambda text: "",
])
def test_cold_header_of_another_corner_or_a_garbled_one_fails(change):
    with pytest.raises(dco.MeasurementError):
        dco.cold_header(change(SLOW_HEADER))


# ------------------------------------------------------------------------------
# Run usage
# ------------------------------------------------------------------------------

USAGE_LOG = """Circuit: * kfc_dco drift bench
No. of Data Rows : 15067
Total iterations = 61234

Transient timepoints = 15067
Note: Simulation executed from .control section
"""


def test_run_usage_reads_iterations_and_time_points():
    assert dco.run_usage(USAGE_LOG) == (61234, 15067)


@pytest.mark.parametrize("log", [
    USAGE_LOG.replace("Total iterations = 61234\n", ""),
    USAGE_LOG.replace("Transient timepoints = 15067\n", ""),
    USAGE_LOG + "Total iterations = 5\n",
    USAGE_LOG.replace("61234", "many"),
    USAGE_LOG.replace("61234", "0"),
    "",
])
def test_run_usage_of_a_log_without_one_total_each_fails(log):
    with pytest.raises(dco.spice.SimulationError):
        dco.run_usage(log)


def write_run(folder, name, log):
    """A deck of nine transistors, two buffers of four behind an include and one at the top, and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text(
        ".subckt buf a y vdd vss\nN1 m a vss vss nmos_rvt l=20n nfin=2\nN2 m a vdd vdd pmos_rvt l=20n nfin=2\n"
        "N3 y m vss vss nmos_rvt l=20n nfin=6\nN4 y m vdd vdd pmos_rvt l=20n nfin=6\n.ends buf\n")
    (folder / f"{name}.sp").write_text(
        "* run\n.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.include cells.sp\n"
        "X1 a b vdd 0 buf\nX2 b c vdd 0 buf\nNT c a 0 0 nmos_lvt l=20n nfin=2\nV1 vdd 0 0.7\n"
        ".control\nrun\nrusage totiter tranpoints\n.endc\n.end\n")
    if log is not None:
        (folder / f"{name}.log").write_text(log)


def test_count_run_multiplies_devices_and_iterations(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "USAGE", [])
    write_run(tmp_path / "a", "deck", USAGE_LOG)
    write_run(tmp_path / "b", "deck", USAGE_LOG.replace("61234", "1000").replace("15067", "300"))
    assert dco.count_run(tmp_path / "a", "deck", "first") == (9, 61234, 15067)
    assert dco.count_run(tmp_path / "b", "deck") == (9, 1000, 300)
    assert dco.USAGE == [("first", 9, 61234, 15067), ("deck", 9, 1000, 300)]
    assert dco.usage_totals() == (9 * 62234, 15367)


def test_count_run_without_its_log_or_its_total_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "USAGE", [])
    write_run(tmp_path / "a", "deck", None)
    with pytest.raises(dco.spice.SimulationError):
        dco.count_run(tmp_path / "a", "deck")
    write_run(tmp_path / "b", "deck", "Circuit: * run\n")
    with pytest.raises(dco.spice.SimulationError):
        dco.count_run(tmp_path / "b", "deck")
    assert dco.USAGE == []
    with pytest.raises(dco.MeasurementError):
        dco.usage_totals()


# ------------------------------------------------------------------------------
# Run order
# ------------------------------------------------------------------------------

class Recorder:
    """Jobs that log their start and end and count the ones running at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.started = []

    def job(self, name, fail=False):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.started.append(name)
        time.sleep(0.02)
        with self.lock:
            self.running -= 1
        if fail:
            raise dco.spice.SimulationError(f"{name} failed")
        return name.upper()


def recorded_jobs(recorder, points, fail=()):
    return [(name, count, recorder.job, (name, name in fail)) for name, count in points.items()]


POINTS = {"startup_high": 1200, "drift_ramp": 15050, "bands00": 13400, "drift_msb": 23050}


@pytest.mark.parametrize("points", [POINTS, dict(reversed(list(POINTS.items())))])
def test_one_worker_runs_longest_first_one_at_a_time(points):
    recorder = Recorder()
    results = dco.run_longest_first(recorded_jobs(recorder, points), 1)
    assert recorder.started == ["drift_msb", "drift_ramp", "bands00", "startup_high"]
    assert recorder.most == 1
    assert {name: value for name, (value, _) in results.items()} == {n: n.upper() for n in points}


def test_two_workers_never_run_three():
    recorder = Recorder()
    points = {f"run{k}": 100 * k for k in range(6)}
    dco.run_longest_first(recorded_jobs(recorder, points), 2)
    assert recorder.most == 2
    assert recorder.started[:2] == ["run5", "run4"]


def test_failed_run_stops_the_runs_behind_it():
    recorder = Recorder()
    with pytest.raises(dco.spice.SimulationError, match="drift_ramp failed"):
        dco.run_longest_first(recorded_jobs(recorder, POINTS, fail=("drift_ramp",)), 1)
    assert recorder.started == ["drift_msb", "drift_ramp"]


def test_no_workers_raises():
    with pytest.raises(dco.spice.SimulationError):
        dco.run_longest_first(recorded_jobs(Recorder(), POINTS), 0)


def test_bench_takes_its_workers_from_signoff(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert dco.spice.workers() == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "none")
    with pytest.raises(dco.spice.SimulationError):
        dco.spice.workers()


# ------------------------------------------------------------------------------
# Tuning record and plot
# ------------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import plot_dco_tuning  # noqa: E402

SEARCH = {(0, 0): 7.0, (0, 16): 6.6, (32, 16): 4.0, (64, 16): 2.9, (96, 16): 2.2,
          (127, 16): 1.85, (127, 32): 1.8}


def record_file(folder, corner, wire=1, scale=1.0, change=None):
    table = table_of({c: (top * scale, bottom * scale) for c, (top, bottom) in BANDS.items()})
    record = dco.tuning_record(corner, wire, {k: v * scale for k, v in SEARCH.items()}, table, 32)
    if change:
        change(record)
    path = Path(folder, f"{corner}_w{wire}", "tuning.json")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return path


def test_tuning_record_reads_back(tmp_path):
    record = plot_dco_tuning.read_record(record_file(tmp_path, "slow", wire=2, scale=0.8))
    assert record["corner"] == "slow" and record["wire"] == 2.0
    assert record["bands"][0] == (9, pytest.approx(4.66 * 0.8), pytest.approx(4.56 * 0.8))
    assert (32, 16, pytest.approx(3.2)) in record["search"]
    assert record["fine_search"] == dco.FINE_SEARCH


def test_tuning_plot_of_three_corners(tmp_path):
    for corner, scale in (("tt", 1.0), ("slow", 0.75), ("fast", 1.3)):
        record_file(tmp_path, corner, scale=scale)
    target = tmp_path / "tuning.png"
    assert plot_dco_tuning.main([str(tmp_path), "--out", str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_tuning_plot_without_a_corner_fails(tmp_path):
    record_file(tmp_path, "tt")
    record_file(tmp_path, "slow")
    assert plot_dco_tuning.main([str(tmp_path), "--out", str(tmp_path / "t.png")]) == 1
    assert not (tmp_path / "t.png").exists()
    assert plot_dco_tuning.main([str(tmp_path), "--out", str(tmp_path / "t.png"), "--corners", "tt"]) == 0


def garble_frequency(record):
    record["bands"][1]["low_ghz"] = float("nan")


def garble_band(record):
    record["bands"][1]["low_ghz"], record["bands"][1]["high_ghz"] = 4.0, 4.1


def garble_corner(record):
    record["corner"] = "ss"


def garble_search(record):
    del record["search"][2]["ghz"]


def garble_code(record):
    record["search"][2]["coarse"] = 128


@pytest.mark.parametrize("change", [garble_frequency, garble_band, garble_corner, garble_search, garble_code])
def test_garbled_tuning_record_fails(tmp_path, change):
    with pytest.raises(plot_dco_tuning.PlotError):
        plot_dco_tuning.read_record(record_file(tmp_path, "tt", change=change))


def test_tuning_plot_of_a_missing_or_empty_source_fails(tmp_path):
    with pytest.raises(plot_dco_tuning.PlotError):
        plot_dco_tuning.find_records([tmp_path / "absent"])
    with pytest.raises(plot_dco_tuning.PlotError):
        plot_dco_tuning.find_records([tmp_path])
    path = tmp_path / "tuning.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(plot_dco_tuning.PlotError):
        plot_dco_tuning.find_records([path])


def test_two_records_of_one_corner_fail(tmp_path):
    record_file(tmp_path / "a", "tt")
    record_file(tmp_path / "b", "tt")
    with pytest.raises(plot_dco_tuning.PlotError):
        plot_dco_tuning.find_records([tmp_path])


# ------------------------------------------------------------------------------
# Edge times on the cubic
# ------------------------------------------------------------------------------

def sampled_ring(frequency=4e9, step=4e-12, stop=20e-9, seed=3):
    """A steep-edged periodic waveform on an uneven grid near step, and its rising crossings of 0.2."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(step * (1 + 0.2 * rng.uniform(-1, 1, int(1.3 * stop / step))))])
    time = time[time < stop]
    value = 0.35 * (1 + np.tanh(4 * np.sin(2 * np.pi * frequency * time)))
    phase = np.arcsin(np.arctanh(0.2 / 0.35 - 1) / 4) / (2 * np.pi)
    truth = (np.arange(1, int(frequency * stop) + 1) + phase) / frequency
    return time, value, truth[truth < time[-3]]


def crossing_error(edges, truth):
    nearest = truth[np.argmin(np.abs(truth[:, None] - edges[None, :]), axis=0)]
    return np.max(np.abs(edges - nearest))


def test_cubic_crossings_of_a_sampled_edge():
    time, value, truth = sampled_ring()
    linear = dco.waveform.crossings(time, value, 0.2)
    cubic = dco.cubic_crossings(time, value, 0.2)
    assert cubic.size == truth.size
    assert crossing_error(linear, truth) > 150e-15
    assert crossing_error(cubic, truth) < 60e-15


def test_drift_fit_on_sampled_crossings():
    time, value, _ = sampled_ring(stop=70e-9)
    edges = dco.cubic_crossings(time, value, 0.2)
    assert dco.window_frequency(edges, 20e-9) == pytest.approx(4e9, rel=1e-6)
    assert dco.drift_ppm(edges, 0.0)[0] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("garble", ["backwards", "nan", "short"])
def test_cubic_crossings_of_a_garbled_waveform_raise(garble):
    time, value, _ = sampled_ring(stop=2e-9)
    if garble == "backwards":
        time[40], time[41] = time[41], time[40]
    elif garble == "nan":
        value[40] = float("nan")
    else:
        time, value = time[:1], value[:1]
    with pytest.raises((dco.MeasurementError, dco.waveform.WaveformError)):
        dco.cubic_crossings(time, value, 0.2)


# ------------------------------------------------------------------------------
# Whole bench on stand-in runs
# ------------------------------------------------------------------------------

def stand_in_ghz(coarse, fine):
    # period linear in both codes: a band spans 24 fine codes, a coarse step 10,
    # and bands 12 to 34 meet 3.5 to 4.5 GHz
    return 1 / (0.18 + 0.003 * coarse + 0.0003 * fine)


# The crossing's ring runs 1.3 times faster, so 4 GHz lies at coarse 47
# against 22 at the corner.
COLD_SPEED = 1.3
COLD_DRIFTS = {"cold_drift_msb": (-14.5, 4.0, 3.99994), "cold_drift_ramp": (9.0, 4.0, 4.00004)}


class StandIn:
    def __init__(self):
        self.recorder = Recorder()
        self.band_runs = []
        self.divider_folders = []
        self.headers = {}
        self.drift_codes = {}
        self.cold_drifts = dict(COLD_DRIFTS)

    def counted(self, name):
        self.recorder.job(name)
        dco.record_usage(name, 400, 1000, 250)

    def timed_run(self, setup, name, codes, periods):
        self.counted(name)
        self.headers[name] = setup[0]
        if name.startswith("bands"):
            self.band_runs.append(sorted({c for c, _ in codes}))
        speed = COLD_SPEED if name.startswith("cold") else 1.0
        return {code: speed * stand_in_ghz(*code) for code in codes}

    def drift_run(self, setup, name, coarse, toggled):
        self.counted(name)
        self.headers[name] = setup[0]
        self.drift_codes[name] = coarse
        if name.startswith("cold"):
            return self.cold_drifts[name]
        return (2.5, 4.0, 4.00001) if toggled else (-11.0, 4.0, 3.99996)

    def startup_run(self, setup, name, coarse, fine, period):
        self.counted(name)
        return True, [1.0] * 8

    def divider(self, header, netlist, folder):
        # runs after the pool, alone, so the recorder does not see it
        self.divider_folders.append(folder)
        return 0.75, {2.5: (0, 16), 0.75: (0, 16)}, 12.5


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    runs = StandIn()
    for name in ("timed_run", "drift_run", "startup_run"):
        monkeypatch.setattr(dco, name, getattr(runs, name))
    monkeypatch.setattr(dco.div8_low, "measure", runs.divider)
    monkeypatch.setattr(dco.kitcell, "write_kit_cells", lambda folder: Path(folder, dco.KIT_CELLS))
    for key, text in (("SIGNOFF_HEADER", SLOW_HEADER), ("SIGNOFF_NETLIST", "* stand-in\n")):
        path = tmp_path / f"{key.lower()}.sp"
        path.write_text(text)
        monkeypatch.setenv(key, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    return runs, tmp_path


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_bench_runs_one_at_a_time_longest_first(stand_in, capsys):
    runs, folder = stand_in
    dco.bench()
    assert runs.recorder.most == 1
    assert runs.recorder.started[:4] == ["search", "cold_search", "drift_msb", "cold_drift_msb"]
    assert runs.recorder.started[-2:] == ["startup_low", "startup_high"]
    assert runs.band_runs == [list(range(11, 36))]
    figures = printed_figures(capsys.readouterr().out)
    assert figures["drift_ppm"] == pytest.approx(11.0)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 14 / 24, rel=0.02)
    assert "kfine_static_mhz" not in figures and "kfine_dither_mhz" not in figures
    record = plot_dco_tuning.read_record(folder / "tuning.json")
    assert record["corner"] == "slow" and record["wire"] == 2.0
    assert [c for c, _, _ in record["bands"]] == list(range(11, 36))


@pytest.mark.parametrize("msb, ramp, worst", [(-14.5, 9.0, 14.5), (3.0, -21.25, 21.25)])
def test_bench_prints_the_cold_drift_at_its_own_code(stand_in, capsys, msb, ramp, worst):
    runs, folder = stand_in
    runs.cold_drifts = {"cold_drift_msb": (msb, 4.0, 4.0), "cold_drift_ramp": (ramp, 4.0, 4.0)}
    dco.bench()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["drift_cold_ppm"] == pytest.approx(worst)
    assert figures["drift_cold_code"] == 47
    assert figures["drift_ppm"] == pytest.approx(11.0)
    assert runs.drift_codes == {"drift_msb": 22, "drift_ramp": 22, "cold_drift_msb": 47, "cold_drift_ramp": 47}
    cold = folder.resolve() / dco.COLD_HEADER
    assert {name for name, header in runs.headers.items() if header == cold} == \
        {"cold_search", "cold_drift_msb", "cold_drift_ramp"}
    assert ".temp -40" in cold.read_text().splitlines()
    assert "cold msb" in (folder / "drift.txt").read_text()


def test_bench_prints_its_device_iterations(stand_in, capsys):
    runs, _ = stand_in
    dco.bench()
    figures = printed_figures(capsys.readouterr().out)
    runs_counted = len(runs.recorder.started)
    assert runs_counted == 9
    assert figures["device_iterations"] == 400 * 1000 * runs_counted
    assert figures["time_points"] == 250 * runs_counted
    assert "cpu_s" in figures


def test_bench_runs_no_crossing_at_tt(stand_in, capsys, monkeypatch):
    runs, _ = stand_in
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    Path(dco.os.environ["SIGNOFF_HEADER"]).write_text(SLOW_HEADER.replace("7nm_SS", "7nm_TT"))
    dco.bench()
    figures = printed_figures(capsys.readouterr().out)
    assert "drift_cold_ppm" not in figures and "drift_cold_code" not in figures
    assert not [name for name in runs.recorder.started if name.startswith("cold")]


def test_bench_at_slow_on_another_header_fails_before_any_run(stand_in, monkeypatch):
    runs, _ = stand_in
    Path(dco.os.environ["SIGNOFF_HEADER"]).write_text(SLOW_HEADER.replace(".temp 110", ".temp 25")
                                                      .replace("7nm_SS", "7nm_TT"))
    with pytest.raises(dco.MeasurementError):
        dco.bench()
    assert runs.recorder.started == []


def test_bench_prints_the_divider_margin_below_the_ring(stand_in, capsys):
    runs, folder = stand_in
    dco.bench()
    assert runs.divider_folders == [folder.resolve() / "divider"]
    figures = printed_figures(capsys.readouterr().out)
    f_min = stand_in_ghz(dco.COARSE_MAX, dco.FINE_CELLS)
    assert figures["divider_min_ghz"] == pytest.approx(0.75)
    assert figures["divider_margin_ghz"] == pytest.approx(f_min - 0.75, abs=1e-5)
    assert figures["divider_cpu_s"] == pytest.approx(12.5)


def test_bench_fails_when_the_divider_cannot_be_judged(stand_in, monkeypatch):
    def unjudged(header, netlist, folder):
        raise dco.div8_low.SweepError("no waveforms in div8_low.raw")
    monkeypatch.setattr(dco.div8_low, "measure", unjudged)
    with pytest.raises(dco.div8_low.SweepError):
        dco.bench()


def test_bench_times_a_missed_band_with_the_rest(stand_in, monkeypatch, capsys):
    runs, _ = stand_in
    monkeypatch.setattr(dco, "select_bands", lambda search: list(range(12, 35)))
    dco.bench()
    assert runs.band_runs == [list(range(12, 35)), list(range(11, 36))]
    assert printed_figures(capsys.readouterr().out)["step_max_codes"] == pytest.approx(10.0, rel=0.02)


# ------------------------------------------------------------------------------
# Drift run step fallback
# ------------------------------------------------------------------------------


STALL_USAGE = "Total iterations = 700\nTransient timepoints = 120\n"


def fake_drift(stalls, calls):
    """A drift_at stand-in that stops with the given log text at the steps listed in stalls."""
    def drift_at(setup, run_folder, coarse, toggled, step):
        calls.append((run_folder.name, step))
        if step in stalls:
            write_run(run_folder, "dco_drift", stalls[step])
            raise dco.spice.SimulationError(f"dco_drift: ngspice exited 1, see {run_folder}")
        return 3.5 if step == dco.DRIFT_FALLBACK_PS else 1.5
    return drift_at


def test_drift_run_takes_the_fallback_step_after_a_stall(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "USAGE", [])
    stall = "doAnalyses: TRAN:  Timestep too small; time = 4.9e-10\n" + STALL_USAGE
    monkeypatch.setattr(dco, "drift_at", fake_drift({dco.DRIFT_STEP_PS: stall}, calls))
    assert dco.drift_run((None, None, "1", tmp_path), "drift_msb", 9, True) == 3.5
    assert calls == [("drift_msb", dco.DRIFT_STEP_PS),
                     (f"drift_msb_{dco.DRIFT_FALLBACK_PS}ps", dco.DRIFT_FALLBACK_PS)]
    assert dco.USAGE == [("drift_msb", 9, 700, 120)]


def test_drift_run_fails_on_a_stall_that_printed_no_count(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "USAGE", [])
    stall = "doAnalyses: TRAN:  Timestep too small; time = 4.9e-10\n"
    monkeypatch.setattr(dco, "drift_at", fake_drift({dco.DRIFT_STEP_PS: stall}, calls))
    with pytest.raises(dco.spice.SimulationError, match="iteration totals"):
        dco.drift_run((None, None, "1", tmp_path), "drift_msb", 9, True)
    assert len(calls) == 1


def test_drift_run_keeps_the_first_step_when_it_runs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "drift_at", fake_drift({}, calls))
    assert dco.drift_run((None, None, "1", tmp_path), "drift_ramp", 9, False) == 1.5
    assert calls == [("drift_ramp", dco.DRIFT_STEP_PS)]


def test_drift_run_raises_other_failures_and_a_second_stall(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "drift_at", fake_drift({dco.DRIFT_STEP_PS: "Error: unknown subckt\n"}, calls))
    with pytest.raises(dco.spice.SimulationError):
        dco.drift_run((None, None, "1", tmp_path / "a"), "drift_msb", 9, True)
    assert len(calls) == 1
    stall = "Timestep too small\n" + STALL_USAGE
    monkeypatch.setattr(dco, "drift_at", fake_drift({dco.DRIFT_STEP_PS: stall, dco.DRIFT_FALLBACK_PS: stall}, calls))
    with pytest.raises(dco.spice.SimulationError):
        dco.drift_run((None, None, "1", tmp_path / "b"), "drift_msb", 9, True)
