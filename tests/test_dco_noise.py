# ------------------------------------------------------------------------------
# test_dco_noise.py   kick, ISF and phase noise measures of kfc_dco
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dco_noise  # noqa: E402
import spice  # noqa: E402

PERIOD = 250e-12
STEP   = 0.5e-12

# ------------------------------------------------------------------------------
# Synthetic kicked ring
# ------------------------------------------------------------------------------


def true_isf(x):
    """Sensitivity in rad a coulomb with both signs and a nonzero mean."""
    return 2e12 * np.sin(2 * np.pi * x) + 0.5e12


def trapezoid(time, start, charge, rise=0.5e-12, flat=2e-12):
    height = charge / (rise + flat)
    corners = [start, start + rise, start + rise + flat, start + 2 * rise + flat]
    return np.interp(time, corners, [0, height, height, 0], left=0, right=0)


def kicked_ring(kicks, length=16e-9, sign=1.0, drift=5e-4):
    """Ring node voltages and kick currents where each kick (kind, centre, charge)
    advances the phase by sign times true_isf(x) times the charge, x counted in
    cycles after ring0 rises. The frequency settles from drift above its final
    value with a 5 ns time constant, as the ring does after its start."""
    time = np.arange(0, length, STEP)
    data = {"time": time}
    for kind, node in dco_noise.KICK_NODES.items():
        data[f"v({node})"] = np.zeros_like(time)
    cycles = time / PERIOD + drift * 5e-9 / PERIOD * (1 - np.exp(-time / 5e-9))
    for kind, centre, charge in sorted(kicks, key=lambda kick: kick[1]):
        data[f"v({dco_noise.KICK_NODES[kind]})"] += trapezoid(time, centre - 1.5e-12, charge)
        x = np.interp(centre, time, cycles) % 1
        jump = sign * true_isf(x) * charge / (2 * np.pi)
        cycles = cycles + jump * (time > centre)
    for k in range(8):
        data[f"v(xdco.ring{k})"] = 0.33 + 0.3 * np.sin(2 * np.pi * (cycles - k / 8))
    return data


def plan(first=3e-9, slots=44):
    """A single and a doubled ring kick three periods apart, then slots 1.853
    periods apart with every second one on the ring, then three enb kicks."""
    kicks = [("ring", first, 2e-15), ("ring", first + 3 * PERIOD, 4e-15)]
    odd = ["vring", "coarse", "fine", "ph", "vring", "coarse", "fine", None]
    at = first + 6 * PERIOD
    for index in range(slots):
        kind = "ring" if index % 2 == 0 else odd[(index // 2) % len(odd)]
        if kind:
            kicks.append((kind, at, 2e-15))
        at += 1.853 * PERIOD
    for index in range(3):
        kicks.append(("enb", at + index * 8.3 * PERIOD, 0.5e-15))
    return kicks


# ------------------------------------------------------------------------------
# Kicks and phase steps
# ------------------------------------------------------------------------------

def test_kick_pulses_give_charge_and_centre():
    time = np.arange(0, 200e-12, STEP)
    current = trapezoid(time, 50e-12, 2e-15) + trapezoid(time, 120e-12, -1e-15)
    pulses = dco_noise.kick_pulses(time, current)
    assert len(pulses) == 2
    (t1, q1), (t2, q2) = pulses
    assert q1 == pytest.approx(2e-15, rel=1e-3)
    assert q2 == pytest.approx(-1e-15, rel=1e-3)
    assert t1 == pytest.approx(51.5e-12, abs=0.05e-12)
    assert t2 == pytest.approx(121.5e-12, abs=0.05e-12)


def test_kick_pulses_reject_garbled_input():
    time = np.arange(0, 100e-12, STEP)
    current = trapezoid(time, 50e-12, 2e-15)
    current[10] = np.nan
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.kick_pulses(time, current)
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.kick_pulses(time, current[:-1])


@pytest.fixture(scope="module")
def kicked():
    data = kicked_ring(plan(), length=31e-9)
    return dco_noise.isf_samples(data, 1e-9)


def test_isf_samples_recover_known_isf(kicked):
    samples, period, lags, pair, residual = kicked
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert lags[5] == pytest.approx(5 / 8, abs=1e-3)
    x, h, q = samples["ring"]
    assert len(x) == 23
    assert np.all(q == pytest.approx(2e-15, rel=1e-3))
    assert np.max(np.abs(h - true_isf(x))) < 0.03 * 2e12
    for kind, count in (("vring", 6), ("enb", 3), ("coarse", 6), ("fine", 5), ("ph", 3)):
        x, h, _ = samples[kind]
        assert len(x) == count
        assert np.max(np.abs(h - true_isf(x))) < 0.03 * 2e12
    assert abs(dco_noise.linearity_error(samples, pair)) < 0.02


def test_isf_samples_follow_the_sign_of_the_shift():
    data = kicked_ring(plan(), length=31e-9, sign=-1.0)
    samples, *_ = dco_noise.isf_samples(data, 1e-9)
    x, h, _ = samples["ring"]
    assert np.max(np.abs(h + true_isf(x))) < 0.03 * 2e12


def test_isf_samples_reject_a_missing_node():
    data = kicked_ring(plan(), length=31e-9)
    del data["v(xdco.ring3)"]
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.isf_samples(data, 1e-9)


def test_isf_samples_need_the_doubled_kick():
    kicks = plan()
    kicks[1] = ("ring", kicks[1][1], 2e-15)
    data = kicked_ring(kicks, length=31e-9)
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.isf_samples(data, 1e-9)


def test_phase_steps_keep_each_kick_apart_by_its_guard():
    series = [np.arange(40) * PERIOD + k * PERIOD / 16 for k in range(16)]
    kicks = [3e-9, 3e-9 + 3 * PERIOD]
    shifts, _ = dco_noise.phase_steps(series, kicks, PERIOD, [1.0, 1.0])
    assert np.all(np.abs(shifts) < 1e-18)
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.phase_steps(series, kicks, PERIOD, [6.0, 1.0])


def test_phase_steps_reject_a_short_series():
    series = [np.arange(10) * PERIOD for _ in range(15)] + [np.array([0.0, PERIOD])]
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.phase_steps(series, [3e-9], PERIOD)


# ------------------------------------------------------------------------------
# ISF statistics
# ------------------------------------------------------------------------------

def test_isf_stats_of_a_sinusoid():
    x = (np.arange(24) + 0.3) / 24
    values = 3.0 * np.cos(2 * np.pi * x) + 0.8
    rms, dc = dco_noise.isf_stats(x, values)
    assert rms == pytest.approx(math.sqrt(0.8 ** 2 + 3.0 ** 2 / 2), rel=0.01)
    assert dc == pytest.approx(0.8, abs=0.01)


def test_isf_stats_fold_onto_an_eighth():
    x = np.random.default_rng(1).uniform(0, 1, 40)
    values = np.cos(16 * np.pi * x)
    rms, dc = dco_noise.isf_stats(x, values, fold=1 / 8)
    assert rms == pytest.approx(math.sqrt(0.5), rel=0.03)
    assert abs(dc) < 0.03


def test_isf_stats_reject_garbled_samples():
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.isf_stats([0.1, 0.2, 0.3], [1.0, np.nan, 2.0])
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.isf_stats([0.1, 0.1, 0.1], [1.0, 2.0, 3.0])


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

PHASES = np.arange(32) / 32


def test_white_source_gives_the_textbook_spot_noise():
    amplitude, density = 4e12, 2e-22
    isf = amplitude * np.sin(2 * np.pi * PHASES)
    a, b = dco_noise.phase_noise_terms(isf, np.full(32, density), np.zeros(32))
    offset = 1e6
    textbook = 10 * math.log10((amplitude ** 2 / 2) * density / (2 * (2 * np.pi * offset) ** 2))
    assert b == 0
    assert dco_noise.spot_dbc(a, b, offset) == pytest.approx(textbook, abs=0.5)
    doubled, _ = dco_noise.phase_noise_terms(isf, np.full(32, density), np.zeros(32), count=2)
    assert dco_noise.spot_dbc(doubled, 0, offset) == pytest.approx(textbook + 3.01, abs=0.05)


def test_flicker_follows_the_isf_mean():
    flicker = np.full(32, 1e-17)
    a, b = dco_noise.phase_noise_terms(2e12 * np.sin(2 * np.pi * PHASES), np.zeros(32), flicker)
    assert b < 1e-6 * 1e24 * 1e-17
    dc = 0.7e12
    a, b = dco_noise.phase_noise_terms(dc + 2e12 * np.sin(2 * np.pi * PHASES), np.zeros(32), flicker)
    assert b == pytest.approx(dc ** 2 * 1e-17 / (2 * (2 * np.pi) ** 2), rel=1e-6)


def test_flicker_weights_the_isf_where_the_device_conducts():
    isf = 2e12 * np.sin(2 * np.pi * PHASES)
    early = np.where(PHASES < 0.5, 1e-17, 0.0)
    late = np.where(PHASES >= 0.5, 4e-17, 0.0)
    _, b_early = dco_noise.phase_noise_terms(isf, np.zeros(32), early)
    _, b_late = dco_noise.phase_noise_terms(isf, np.zeros(32), late)
    _, b_both = dco_noise.phase_noise_terms(isf, np.zeros(32), early + late)
    assert b_late == pytest.approx(4 * b_early, rel=1e-9)
    # the halves carry ISFs of opposite sign, so the stronger late half loses
    # half of its mean to the early one
    assert b_both == pytest.approx(b_early, rel=1e-9)


def test_combination_rejects_garbled_input():
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.phase_noise_terms(np.ones(32), np.full(32, -1e-22), np.zeros(32))
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.phase_noise_terms(np.ones(32), np.ones(31), np.zeros(32))
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.spot_dbc(0.0, 0.0)


def test_white_and_flicker_fit():
    frequency = 10 ** np.arange(3, 10.01, 0.5)
    white, flicker = dco_noise.white_flicker(frequency, 1e-22 + 3e-17 / frequency)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.white_flicker(frequency, np.where(frequency > 1e6, 1e-22, 0.0))


def test_spectra_read_each_device_and_fail_on_a_missing_one():
    rows = "\n".join(f"{i}\t{f:e}\t{1e-14:e}\t" for i, f in enumerate(10 ** np.arange(3, 5.1, 0.5)))
    log = f"spectrum forward_n\nIndex   frequency       onoise_spectrum\n{rows}\n"
    found = dco_noise.spectra(log, ["forward_n"])
    assert found["forward_n"][1] == pytest.approx(np.full(5, 1e-22))
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.spectra(log, ["forward_n", "header"])


# ------------------------------------------------------------------------------
# Netlist and devices
# ------------------------------------------------------------------------------

NETLIST = (ROOT / "analog" / "kfc_dco.sp").read_text()


def test_probed_netlist_adds_kicks_and_no_device():
    probed = dco_noise.probed_netlist(NETLIST, coarse=9, fine=14)
    assert "GKICKR  vss      ring0    kick_ringsum 0 1" in probed
    assert probed.count(".subckt kfc_dco_coarse_kick") == 1
    lines = {line.split()[0]: line for line in probed.splitlines() if line.split()}
    assert lines["XC3"].split()[-3] == "kfc_dco_coarse_kick"
    assert lines["XC0"].split()[-3] == "kfc_dco_coarse"
    assert "kfc_dco_fine_kick" in lines["XF0"]
    assert spice.transistor_count(probed, "kfc_dco") == spice.transistor_count(NETLIST, "kfc_dco")


def test_probed_netlist_rejects_bad_input():
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.probed_netlist(NETLIST, coarse=0, fine=14)
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.probed_netlist(NETLIST.replace(".subckt kfc_dco ", ".subckt kfc_other "))


def test_device_sizes_follow_the_netlist():
    sizes = dco_noise.device_sizes(NETLIST)
    assert sizes["forward_n"] == ("nmos_lvt", "70n", "220")
    assert sizes["cross_p"] == ("pmos_lvt", "70n", "110")
    assert sizes["header"] == ("pmos_lvt", "20n", "900")
    assert sizes["coarse3"] == ("nmos_lvt", "20n", "24")
    assert sizes["fine"] == ("nmos_lvt", "20n", "2")


def test_device_isf_takes_the_drain_node_with_its_lag():
    x = np.arange(16) / 16
    ring = np.sin(2 * np.pi * x)
    flat = np.zeros(16)
    scattered = np.random.default_rng(2).uniform(0, 1, 16)
    samples = {kind: (scattered, flat, flat) for kind in dco_noise.KICK_NODES}
    samples["ring"] = (x, ring, flat)
    lags = [k / 8 for k in range(8)]
    phases = np.arange(32) / 32
    forward = dco_noise.device_isf("forward_n", samples, lags, phases)
    assert forward == pytest.approx(-np.sin(2 * np.pi * (phases - 5 / 8)), abs=0.03)
    cross = dco_noise.device_isf("cross_p", samples, lags, phases)
    assert cross == pytest.approx(-np.sin(2 * np.pi * (phases - 4 / 8)), abs=0.03)
    assert dco_noise.copies("coarse3", coarse=9) == 4
    assert dco_noise.copies("coarse1", coarse=9) == 0
    assert dco_noise.copies("fine", fine=14) == 56


def test_bias_instants_cover_the_last_cycle_before_the_kicks():
    rising = np.arange(20) * PERIOD
    instants = dco_noise.bias_instants(rising, 10.5 * PERIOD, count=32)
    assert instants[0] == pytest.approx(9 * PERIOD)
    assert np.diff(instants) == pytest.approx(np.full(31, PERIOD / 32))
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.bias_instants(rising, 0.5 * PERIOD)


def test_bias_values_hold_open_coarse_gates_low():
    time = np.linspace(0, 1e-9, 11)
    names = {name for terminals in dco_noise.TERMINALS.values() for name in terminals if name}
    data = {"time": time, **{f"v({name})": np.full(11, 0.5) for name in names}}
    sizes = dco_noise.device_sizes(NETLIST)
    values = dco_noise.bias_values(data, [0.5e-9], sizes, coarse=9)[0]
    assert values["vg_coarse3"] == "0.500000"
    assert values["vg_coarse1"] == "0.000000"
    assert values["vs_forward_n"] == "0.000000"
    assert values["nfin_header"] == "900"
    del data["v(xdco.enb)"]
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.bias_values(data, [0.5e-9], sizes, coarse=9)


def test_noise_deck_copies_the_netlist_models():
    sizes = dco_noise.device_sizes(NETLIST)
    template = dco_noise.NOISE_DECK.read_text()
    dco_noise.check_models(template, sizes)
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.check_models(template.replace("N_header", "N_headers"), sizes)
