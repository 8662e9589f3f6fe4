# ------------------------------------------------------------------------------
# test_model_fit.py   fit file format and the DCO fit
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sample_dco():
    """A ring with known bit weights and a 0.25 ps fine cell."""
    weights = [3.0, 6.1, 12.0, 24.5, 48.0, 97.0, 196.0]
    t0, cell = 140.0, 0.25

    def period(coarse, count):
        return t0 + sum(w for i, w in enumerate(weights) if coarse >> i & 1) + count * cell

    codes = [(0, 0), (0, 16), (32, 16), (64, 16), (96, 16), (127, 16), (127, 32)]
    codes += [(c, n) for c in range(24, 49) for n in (4, 28)]
    return {code: 1e12 / period(*code) for code in codes}, weights, t0, cell


# ------------------------------------------------------------------------------
# DCO fit
# ------------------------------------------------------------------------------

def test_bit_model_recovers_known_weights():
    measured, weights, t0, cell = sample_dco()
    values = fit.fit_dco(measured)
    assert values["dco_t0_ps"] == pytest.approx(t0, abs=1e-6)
    assert values["dco_fine_ps"] == pytest.approx(cell, abs=1e-9)
    for i, weight in enumerate(weights):
        assert values[f"dco_coarse_ps_{i}"] == pytest.approx(weight, abs=1e-6)
    assert fit.bands(values) == list(range(24, 49))
    assert fit.bit_model_residual_ppm(values, measured) < 1e-3


def test_table_row_and_fine_step_of_a_band():
    measured, _, _, _ = sample_dco()
    values = fit.fit_dco(measured)
    assert values["dco_band_fine_ps_34"] == pytest.approx(0.25, abs=1e-9)
    # 4.05 MHz a cell near 4 GHz is 0.253 ps; the step grows with the square of f
    assert fit.kfine_hz(values, 34, 4e9) == pytest.approx(4.0e6, rel=1e-6)
    assert fit.kfine_hz(values, 34, 2e9) == pytest.approx(1.0e6, rel=1e-6)


def test_period_follows_the_table_and_the_bits():
    measured, _, _, _ = sample_dco()
    values = fit.fit_dco(measured)
    values["dco_band_ps_34"] += 1.0
    assert fit.period_ps(values, 34, 0) == pytest.approx(140 + 6.1 + 97 + 1.0, abs=1e-6)
    assert fit.period_ps(values, 64, 8) == pytest.approx(140 + 196 + 2.0, abs=1e-6)
    with pytest.raises(fit.FitError):
        fit.period_ps(values, 128, 0)
    with pytest.raises(fit.FitError):
        fit.period_ps(values, 0, 33)


def test_a_bank_that_does_not_slow_the_ring_is_kept_as_measured():
    measured, _, _, _ = sample_dco()
    rising = dict(measured)
    rising[(34, 28)] = 1e12 / (1e12 / measured[(34, 4)] - 0.24)
    values = fit.fit_dco(rising)
    assert values["dco_band_fine_ps_34"] == pytest.approx(-0.01, abs=1e-9)
    assert values["dco_fine_ps"] == pytest.approx(0.25, abs=1e-9)


def test_pinned_frequency_is_met_at_its_code_only():
    measured, _, _, _ = sample_dco()
    values = fit.fit_dco(measured)
    pinned = fit.pin_frequency(values, 34, 20, 4.0e9)
    assert 1e12 / fit.period_ps(pinned, 34, 20) == pytest.approx(4.0e9, rel=1e-12)
    assert pinned["dco_period_scale"] != 1.0
    assert values["dco_period_scale"] == 1.0


def test_fit_rejects_bad_points():
    measured, _, _, _ = sample_dco()
    with pytest.raises(fit.FitError):
        fit.fit_dco({(0, 0): 7e9, (1, 0): 6.9e9})
    with pytest.raises(fit.FitError):
        fit.fit_dco(dict(measured, **{"x": 1.0}))
    with pytest.raises(fit.FitError):
        fit.fit_dco({**measured, (130, 4): 4e9})
    with pytest.raises(fit.FitError):
        fit.fit_dco({**measured, (35, 4): float("nan")})
    only_low = {code: f for code, f in measured.items() if code[0] in (0, 32, 64, 96, 127)}
    with pytest.raises(fit.FitError):
        fit.fit_dco(only_low)


# ------------------------------------------------------------------------------
# File format
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, kfine", [("tt", 4.05e6), ("slow", 6.96e6), ("fast", 2.12e6)])
def test_measured_examples_hold_a_band_at_4_ghz(corner, kfine):
    values = fit.read_fit(CASES / f"fit_{corner}.txt")
    assert len(fit.bands(values)) == 10
    reach = [c for c in fit.bands(values)
             if 1e12 / fit.period_ps(values, c, 4) > 4e9 > 1e12 / fit.period_ps(values, c, 28)]
    assert reach
    # the DCO bench's KFINE at 4 GHz, within 3%
    assert fit.kfine_hz(values, reach[0]) == pytest.approx(kfine, rel=0.03)
    assert 1e12 / fit.period_ps(values, 0, 4) > 4.5e9
    assert 1e12 / fit.period_ps(values, 127, 28) < 3.5e9


def test_write_then_read_gives_the_same_keys(tmp_path):
    values = fit.read_fit(CASES / "fit_tt.txt")
    fit.write_fit(tmp_path / "copy.txt", values, ["copy of the tt example"])
    again = fit.read_fit(tmp_path / "copy.txt")
    assert again.keys() == values.keys()
    for key in values:
        assert again[key] == pytest.approx(values[key], abs=1e-6)


def key_line(name, replace):
    return lambda text: re.sub(rf"^{name} .*$", lambda match: replace(match.group(0)), text, count=1,
                               flags=re.MULTILINE)


@pytest.mark.parametrize("change", [
    key_line("dco_t0_ps", lambda line: "# " + line),
    key_line("div_sr_ps", lambda line: line + " ps"),
    key_line("tdc_aperture_ps", lambda line: line.split()[0] + " two"),
    key_line("tdc_latched", lambda line: line + "\ntdc_latched 1"),
    key_line(r"dco_band_ps_\d+", lambda line: re.sub(r"_\d+ ", "_x ", line)),
    key_line(r"dco_band_ps_\d+", lambda line: re.sub(r"_\d+ ", "_300 ", line)),
    key_line(r"dco_band_fine_ps_\d+", lambda line: "# " + line),
    lambda text: "",
])
def test_garbled_fit_fails(tmp_path, change):
    text = (CASES / "fit_tt.txt").read_text()
    garbled = change(text)
    assert garbled != text
    (tmp_path / "bad.txt").write_text(garbled)
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "bad.txt")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# DCO phase noise key
# ------------------------------------------------------------------------------

def test_noise_level_is_carried_to_4_ghz_with_the_square_of_f():
    assert fit.noise_dbc(-94.9, 4e9) == pytest.approx(-94.9, abs=1e-9)
    # a ring measured at 2 GHz shows 6.02 dB more at 4 GHz, one at 8 GHz 6.02 dB less
    assert fit.noise_dbc(-100.0, 2e9) == pytest.approx(-93.979, abs=1e-3)
    assert fit.noise_dbc(-100.0, 8e9) == pytest.approx(-106.021, abs=1e-3)
    for white, frequency in ((float("nan"), 4e9), (-94.9, 0.0), (-94.9, -4e9), ("x", 4e9)):
        with pytest.raises(fit.FitError):
            fit.noise_dbc(white, frequency)


def test_noise_key_is_kept_and_checked(tmp_path):
    values = fit.read_fit(CASES / "fit_slow.txt")
    values[fit.NOISE_KEY] = -94.9
    fit.write_fit(tmp_path / "noisy.txt", values, ["slow example with DCO noise"])
    text = (tmp_path / "noisy.txt").read_text()
    assert "# DCO phase noise\ndco_noise_dbc_1mhz" in text
    assert fit.read_fit(tmp_path / "noisy.txt")[fit.NOISE_KEY] == pytest.approx(-94.9)
    for level in (-40.0, -200.0):
        (tmp_path / "bad.txt").write_text(text.replace("-94.900000", f"{level:.6f}"))
        with pytest.raises(fit.FitError):
            fit.read_fit(tmp_path / "bad.txt")
    (tmp_path / "bad.txt").write_text(text.replace("-94.900000", "-94.9dB"))
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "bad.txt")


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_examples_stay_noiseless(corner):
    # the logic bench and the step twin read these and must stay deterministic
    assert fit.NOISE_KEY not in fit.read_fit(CASES / f"fit_{corner}.txt")
