# ------------------------------------------------------------------------------
# fit.py   fit files of the real-number block models
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

COARSE_BITS = 7
COARSE_MAX  = 2 ** COARSE_BITS - 1
FINE_CELLS  = 32
FINE_LOW    = 4
FINE_HIGH   = 28

DCO_KEYS = (["dco_t0_ps", "dco_fine_ps", "dco_period_scale", "dco_period_min_ps", "dco_period_max_ps"] +
            [f"dco_coarse_ps_{i}" for i in range(COARSE_BITS)])
DIV_KEYS = ["div_st0_ps", "div_st1_ps", "div_st2_ps", "div_sr_ps", "div_clk_ps"]
TDC_KEYS = ([f"tdc_offset_ps_{k}" for k in range(8)] +
            ["tdc_state_offset_ps", "tdc_aperture_ps", "tdc_clk_q_ps", "tdc_precharge_ps", "tdc_latched"])

# Optional: without it the DCO model is noiseless
NOISE_KEY     = "dco_noise_dbc_1mhz"
NOISE_CARRIER = 4e9
NOISE_RANGE   = (-160.0, -60.0)

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
BAND = re.compile(r"^dco_band(_fine)?_ps_(\d+)$")


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# File format
# ------------------------------------------------------------------------------

def read_fit(path):
    """Keys of a fit file; every key the models read must be there, once."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or not NAME.match(words[0]):
            raise FitError(f"{path} line {number} is not a name and a number: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise FitError(f"{path} line {number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path} line {number}: {words[0]} is not finite")
        if words[0] in values:
            raise FitError(f"{path} sets {words[0]} twice")
        values[words[0]] = value
    check(values, path)
    return values


def check(values, source="fit"):
    missing = [key for key in DCO_KEYS + DIV_KEYS + TDC_KEYS if key not in values]
    if missing:
        raise FitError(f"{source} lacks {', '.join(missing)}")
    for key in values:
        match = BAND.match(key)
        if match and not 0 <= int(match.group(2)) <= COARSE_MAX:
            raise FitError(f"{source}: {key} is not a coarse code")
        elif key.startswith("dco_band") and not match:
            raise FitError(f"{source}: {key} is not a band key")
    for c in bands(values):
        for key in (f"dco_band_ps_{c}", f"dco_band_fine_ps_{c}"):
            if key not in values:
                raise FitError(f"{source} lacks {key}")
    if NOISE_KEY in values and not NOISE_RANGE[0] <= values[NOISE_KEY] <= NOISE_RANGE[1]:
        raise FitError(f"{source}: {NOISE_KEY} {values[NOISE_KEY]:g} lies outside "
                       f"{NOISE_RANGE[0]:g} to {NOISE_RANGE[1]:g} dBc/Hz")


def bands(values):
    """Coarse codes that have a measured row."""
    return sorted({int(BAND.match(key).group(2)) for key in values if BAND.match(key)})


def write_fit(path, values, comments):
    """A fit file with the given first lines as comments, then the keys in a fixed order."""
    check(values, path)
    lines = [f"# {line}" if line else "#" for line in comments]
    table = [key for c in bands(values) for key in (f"dco_band_ps_{c}", f"dco_band_fine_ps_{c}")]
    noise = [NOISE_KEY] if NOISE_KEY in values else []
    known = DCO_KEYS + table + noise + DIV_KEYS + TDC_KEYS
    groups = [("DCO bit model", DCO_KEYS), ("DCO band table", table), ("DCO phase noise", noise),
              ("divider", DIV_KEYS), ("TDC", TDC_KEYS),
              ("other", sorted(key for key in values if key not in known))]
    for title, keys in groups:
        if keys:
            lines += ["", f"# {title}"]
            lines += [f"{key:<24} {format_value(values[key])}" for key in keys]
    Path(path).write_text("\n".join(lines) + "\n")


def format_value(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.6f}"


# ------------------------------------------------------------------------------
# DCO
# ------------------------------------------------------------------------------

def bits(code):
    return [(code >> i) & 1 for i in range(COARSE_BITS)]


def period_ps(values, coarse, count):
    """Period in ps at a coarse code and a count of fine cells, as the DCO model computes it."""
    if not 0 <= coarse <= COARSE_MAX or not 0 <= count <= FINE_CELLS:
        raise FitError(f"code ({coarse}, {count}) out of range")
    if f"dco_band_ps_{coarse}" in values:
        base = values[f"dco_band_ps_{coarse}"] + count * values[f"dco_band_fine_ps_{coarse}"]
    else:
        base = values["dco_t0_ps"] + count * values["dco_fine_ps"]
        base += sum(w * b for w, b in zip([values[f"dco_coarse_ps_{i}"] for i in range(COARSE_BITS)],
                                          bits(coarse)))
    return values["dco_period_scale"] * base


def fit_dco(frequencies):
    """DCO keys from measured frequencies in Hz keyed (coarse, fine count).

    Each coarse code measured at fine codes 4 and 28 gets a table row with
    its own fine step, and the bit model takes the median of those steps.
    The coarse weights and t0 are then a least-squares fit to every point.
    A fine step that is not positive is kept as measured, because a broken
    bank must reach the loop as it is.
    """
    points = []
    for key, value in dict(frequencies).items():
        try:
            coarse, count = (int(part) for part in key)
        except (TypeError, ValueError):
            raise FitError(f"code {key!r} is not a (coarse, fine) pair") from None
        if not 0 <= coarse <= COARSE_MAX or not 0 <= count <= FINE_CELLS:
            raise FitError(f"code {key!r} out of range")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"f{key} = {value!r} is not a frequency")
        points.append((coarse, count, 1e12 / value))

    measured = {(c, n): p for c, n, p in points}
    rows = sorted(c for c, n, _ in points if n == FINE_LOW and (c, FINE_HIGH) in measured)
    if not rows:
        raise FitError(f"no coarse code was measured at fine codes {FINE_LOW} and {FINE_HIGH}")
    values = {"dco_period_scale": 1.0}
    steps = []
    for c in rows:
        step = (measured[(c, FINE_HIGH)] - measured[(c, FINE_LOW)]) / (FINE_HIGH - FINE_LOW)
        steps.append(step)
        values[f"dco_band_fine_ps_{c}"] = step
        values[f"dco_band_ps_{c}"] = measured[(c, FINE_LOW)] - FINE_LOW * step
    values["dco_fine_ps"] = float(np.median(steps))

    matrix = np.array([[1.0] + bits(c) for c, _, _ in points], dtype=float)
    if len(points) < COARSE_BITS + 1 or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the measured codes do not set every coarse bit apart")
    period = np.array([p - n * values["dco_fine_ps"] for _, n, p in points])
    solution, *_ = np.linalg.lstsq(matrix, period, rcond=None)
    values["dco_t0_ps"] = solution[0]
    for i in range(COARSE_BITS):
        values[f"dco_coarse_ps_{i}"] = solution[1 + i]
    values["dco_period_min_ps"] = min(p for _, _, p in points)
    values["dco_period_max_ps"] = max(p for _, _, p in points)
    return values


def bit_model_residual_ppm(values, frequencies):
    """Largest gap of the bit model from the measured points, in ppm of the period."""
    bare = {key: value for key, value in values.items() if not BAND.match(key)}
    worst = 0.0
    for (coarse, count), value in frequencies.items():
        measured = 1e12 / value
        worst = max(worst, abs(period_ps(bare, coarse, count) / measured - 1) * 1e6)
    return worst


def pin_frequency(values, coarse, count, frequency_hz):
    """A copy whose period scale puts the model at frequency_hz at one code."""
    if not isinstance(frequency_hz, (int, float)) or not frequency_hz > 0:
        raise FitError(f"{frequency_hz!r} is not a frequency")
    pinned = dict(values)
    pinned["dco_period_scale"] = 1.0
    pinned["dco_period_scale"] = 1e12 / frequency_hz / period_ps(pinned, coarse, count)
    return pinned


def kfine_hz(values, coarse, frequency_hz=4e9):
    """Fine step in Hz a cell near frequency_hz in one band."""
    step = values.get(f"dco_band_fine_ps_{coarse}", values["dco_fine_ps"])
    return values["dco_period_scale"] * step * 1e-12 * frequency_hz ** 2


def noise_dbc(white_dbc, frequency_hz):
    """The noise key from the white part of L(1 MHz) measured at frequency_hz.

    L(f) is carried to 4 GHz with the square of the frequency, which holds
    the edge-time walk of the ring constant, as the DCO model and the noise
    budget assume.
    """
    for name, value in (("white level", white_dbc), ("frequency", frequency_hz)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"the noise {name} {value!r} is not a finite number")
    if not frequency_hz > 0:
        raise FitError(f"{frequency_hz!r} is not a frequency")
    return white_dbc + 20 * math.log10(NOISE_CARRIER / frequency_hz)


def sketch_dco(coarse, tune, kfine, weights, step_codes, frequency_hz=4e9, rows=()):
    """DCO keys that meet a known preset: frequency_hz at (coarse, tune) and kfine Hz a cell.

    weights are the coarse bits relative to bit 0, so a measured corner's
    carries can be carried over; one coarse step is step_codes fine cells.
    Each code in rows gets a band row from the bit model.
    """
    period = 1e12 / frequency_hz
    fine = kfine / frequency_hz ** 2 * 1e12
    unit = step_codes * fine
    values = {"dco_fine_ps": fine, "dco_period_scale": 1.0}
    for i, weight in enumerate(weights):
        values[f"dco_coarse_ps_{i}"] = unit * weight
    values["dco_t0_ps"] = period - tune * fine - sum(unit * w * b for w, b in zip(weights, bits(coarse)))
    bare = dict(values)
    for c in rows:
        values[f"dco_band_ps_{c}"] = period_ps(bare, c, 0)
        values[f"dco_band_fine_ps_{c}"] = fine
    values["dco_period_min_ps"] = period_ps(bare, 0, 0)
    values["dco_period_max_ps"] = period_ps(bare, COARSE_MAX, FINE_CELLS)
    return values
