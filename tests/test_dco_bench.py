# ------------------------------------------------------------------------------
# test_dco_bench.py   band measures of the kfc_dco bench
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
