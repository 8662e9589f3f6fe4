# ------------------------------------------------------------------------------
# quantized_loop.py   reference-rate loop with the bang-bang TDC
# ------------------------------------------------------------------------------
#
# Phase is counted in TDC steps, the DCO phase x at each reference edge being
# its deviation from the ideal lock trajectory. With theta = PHR - x the TDC
# reads PHR - PHV = ceil(theta), so
#     e = 2 * ceil(theta) - 1          (half step, lock on a slot edge)
#     e = 2 * ceil(theta)              (half step removed, dead zone of a step)
# and the loop is
#     TW[k]   = alpha * w(e[k]) + I[k],   I[k] = I[k-1] + rho * w(e[k])
#     x[k+1]  = x[k] + Kd * TW(k - D) + n[k]
# with w(e) = e / 2^shift for |e| = 1 and e otherwise.

import math

import numpy as np


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# DCO noise
# ------------------------------------------------------------------------------

def drift_variance(dbc_1mhz, fref_hz):
    """Variance in DCO cycles^2 of the white-FM phase walk over one reference cycle."""
    return 10.0 ** (dbc_1mhz / 10.0) * 1e12 / fref_hz


def dco_drift(cycles, fref_hz, dbc_1mhz, flicker_hz, seed, runs=1):
    """Phase drift of the free DCO per reference cycle in TDC steps, shape (cycles, runs)."""
    if cycles < 16 or runs < 1:
        raise LoopError("the noise run needs at least 16 cycles and one run")
    if flicker_hz < 0:
        raise LoopError("the flicker corner cannot be negative")
    rng = np.random.default_rng(seed)
    sigma = np.sqrt(drift_variance(dbc_1mhz, fref_hz))
    drift = sigma * rng.standard_normal((cycles, runs))

    # flicker FM, shaped in frequency so that L(f) = L(1 MHz) (1 MHz / f)^2 (1 + fc / f)
    if flicker_hz > 0:
        frequency = np.fft.rfftfreq(cycles, 1.0 / fref_hz)[1:]
        scale = np.sqrt(cycles * sigma ** 2 * flicker_hz / frequency)[:, None]
        spectrum = np.zeros((cycles // 2 + 1, runs), dtype=complex)
        spectrum[1:] = scale * (rng.standard_normal((frequency.size, runs))
                                + 1j * rng.standard_normal((frequency.size, runs))) / np.sqrt(2.0)
        if cycles % 2 == 0:
            spectrum[-1] = spectrum[-1].real * np.sqrt(2.0)
        drift += np.fft.irfft(spectrum, n=cycles, axis=0)

    return 8.0 * drift


def mash_edges(cycles, fcw, divide, kfine_hz, fref_hz, seed, runs=1):
    """Open-loop DCO phase steps in TDC steps between reference edges caused by the
    MASH 1-1-1 at fRF/divide, shape (cycles, runs). The third-stage error of a busy
    modulator is taken as uniform and white, as in the multi-rate model."""
    if cycles < 16 or runs < 1 or fcw < 1 or divide < 1 or kfine_hz <= 0:
        raise LoopError("the MASH run needs 16 or more cycles, one run and positive FCW, divisor and KFINE")
    rng = np.random.default_rng(seed)
    clocks = cycles * fcw // divide + 2
    error = rng.random((clocks + 3, runs))
    word = -(error[3:] - 3.0 * error[2:-1] + 3.0 * error[1:-2] - error[:-3])

    # phase at each edge, the word held for divide DCO cycles
    held = np.concatenate((np.zeros((1, runs)), np.cumsum(word, axis=0))) * divide
    sample = np.arange(cycles + 1) * fcw
    clock = sample // divide
    phase = 8.0 * kfine_hz / (fref_hz * fcw) * (held[clock] + (sample - clock * divide)[:, None] * word[clock])
    return np.diff(phase, axis=0)


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def run(kd, alpha, rho, delay, drift, reference=None, half_step=True, shift=0, start=0.0, linear=False):
    """DCO phase x, continuous error theta and decoded e at every edge, each (cycles, runs).

    With linear set, e = 2 theta without quantization or tracking weight.
    """
    drift = np.asarray(drift, dtype=float)
    if drift.ndim == 1:
        drift = drift[:, None]
    cycles, runs = drift.shape
    if reference is None:
        reference = np.zeros_like(drift)
    reference = np.broadcast_to(np.asarray(reference, dtype=float), drift.shape)
    if min(kd, alpha) <= 0 or rho < 0 or delay < 0:
        raise LoopError("step gain and alpha must be positive, rho and delay not negative")
    if shift not in (0, 1, 2, 3):
        raise LoopError("the tracking shift must be 0 to 3")
    if not np.all(np.isfinite(drift)) or not np.all(np.isfinite(reference)):
        raise LoopError("drift or reference holds a non-finite value")

    whole = int(np.floor(delay))
    part = delay - whole
    weight = 2.0 ** -shift
    offset = 1.0 if half_step else 0.0
    if linear:
        weight, offset = 1.0, None
    if runs <= 2:
        columns = [_run_one(kd, alpha, rho, whole, part, weight, offset, drift[:, j], reference[:, j], start)
                   for j in range(runs)]
        return tuple(np.stack([column[i] for column in columns], axis=1) for i in range(3))

    length = whole + 2
    history = np.zeros((length, runs))
    x = np.empty((cycles, runs))
    theta = np.empty((cycles, runs))
    error = np.empty((cycles, runs))
    phase = np.full(runs, float(start))
    integral = np.zeros(runs)
    for k in range(cycles):
        x[k] = phase
        difference = reference[k] - phase
        theta[k] = difference
        e = 2.0 * difference if linear else 2.0 * np.ceil(difference) - offset
        error[k] = e

        # filter, weight of e = +-1 cut by the tracking shift
        used = e * np.where(np.abs(e) == 1.0, weight, 1.0) if weight != 1.0 else e
        integral += rho * used
        slot = k % length
        history[slot] = alpha * used + integral

        # the word reaches the bank D cycles after its edge
        applied = (1.0 - part) * history[(k - whole) % length] + part * history[(k - whole - 1) % length]
        phase = phase + kd * applied + drift[k]

    return x, theta, error


def _run_one(kd, alpha, rho, whole, part, weight, offset, drift, reference, start):
    # one run in plain floats, several times faster than numpy on length-1 arrays
    cycles = drift.size
    length = whole + 2
    history = [0.0] * length
    x = [0.0] * cycles
    theta = [0.0] * cycles
    error = [0.0] * cycles
    drift = drift.tolist()
    reference = reference.tolist()
    phase = float(start)
    integral = 0.0
    ceil = math.ceil
    for k in range(cycles):
        x[k] = phase
        difference = reference[k] - phase
        theta[k] = difference
        e = 2.0 * difference if offset is None else 2.0 * ceil(difference) - offset
        error[k] = e
        used = e * weight if (e == 1.0 or e == -1.0) else e
        integral += rho * used
        history[k % length] = alpha * used + integral
        applied = (1.0 - part) * history[(k - whole) % length] + part * history[(k - whole - 1) % length]
        phase += kd * applied + drift[k]
    return np.array(x), np.array(theta), np.array(error)


def bang_bang_ratio(theta, error):
    """Gain of the decoded e on theta, relative to the linear 2 half steps a step."""
    theta = np.asarray(theta, dtype=float).ravel()
    error = np.asarray(error, dtype=float).ravel()
    if theta.size != error.size or theta.size < 16:
        raise LoopError("theta and e must be equal runs of 16 or more edges")
    centred = theta - theta.mean()
    spread = np.dot(centred, centred)
    if spread <= 0:
        raise LoopError("theta does not move")
    return float(np.dot(centred, error - error.mean()) / spread / 2.0)


# ------------------------------------------------------------------------------
# Spectrum and jitter
# ------------------------------------------------------------------------------

def psd(series, rate_hz, segment=None):
    """Two-sided PSD per Hz by Welch averaging with a Hann window and half overlap."""
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or series.size < 64 or not np.all(np.isfinite(series)):
        raise LoopError("the spectrum needs a finite 1-D series of 64 or more points")
    segment = min(series.size, segment or series.size)
    window = np.hanning(segment)
    starts = range(0, series.size - segment + 1, max(segment // 2, 1))
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in starts:
        piece = series[start:start + segment]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
        count += 1
    power /= count * rate_hz * np.sum(window ** 2)
    return np.fft.rfftfreq(segment, 1.0 / rate_hz), power


def integrate(frequency, density, low_hz, high_hz):
    """rms of a two-sided PSD over low to high Hz, both sidebands."""
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(inside) < 2:
        raise LoopError("fewer than two spectrum bins inside the band")
    step = frequency[1] - frequency[0]
    return float(np.sqrt(2.0 * np.sum(density[inside]) * step))


def jitter_ps(x, fref_hz, fcw, low_hz=10e3, high_hz=None, segment=65536):
    """Integrated jitter of a DCO phase series in TDC steps, in ps."""
    high_hz = fref_hz / 2.0 if high_hz is None else high_hz
    frequency, density = psd(x, fref_hz, segment)
    step_ps = 1e12 / (8.0 * fcw * fref_hz)
    return integrate(frequency, density, low_hz, high_hz) * step_ps


# ------------------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------------------

def tone_gain(reference, output, frequency_hz, fref_hz):
    """Complex gain from reference to output at one tone, by correlation over the run."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.shape != output.shape or reference.ndim != 1 or reference.size < 16:
        raise LoopError("reference and output must be equal 1-D runs of 16 or more cycles")
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(output)):
        raise LoopError("a run holds a non-finite value")
    if not 0 < frequency_hz < fref_hz / 2:
        raise LoopError("the tone must lie between 0 and half the reference")
    tone = np.exp(-2j * np.pi * frequency_hz / fref_hz * np.arange(reference.size))
    drive = np.dot(reference - reference.mean(), tone)
    if abs(drive) == 0:
        raise LoopError("the reference holds no tone at that frequency")
    return complex(np.dot(output - output.mean(), tone) / drive)


def bandwidth_peaking(frequency_hz, gain):
    """-3 dB bandwidth (Hz) and peaking (dB) from |H| at increasing frequencies."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency_hz.ndim != 1 or frequency_hz.shape != magnitude.shape or frequency_hz.size < 3:
        raise LoopError("need three or more frequencies with one gain each")
    if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0:
        raise LoopError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("a gain is not finite")
    level = 20.0 * np.log10(np.maximum(magnitude, 1e-30))
    below = np.nonzero(level < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("no -3 dB crossing inside the measured frequencies")
    first = below[0]

    # crossing interpolated on a log frequency axis
    f0, f1 = np.log(frequency_hz[first - 1]), np.log(frequency_hz[first])
    l0, l1 = level[first - 1], level[first]
    crossing = np.exp(f0 + (-3.0103 - l0) * (f1 - f0) / (l1 - l0))
    return float(crossing), float(level.max())


def step_response(error, move_steps, move_cycle, fref_hz, points=400):
    """Bandwidth and peaking from the DCO phase error after a reference move."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise LoopError("the trajectory must be a finite 1-D series")
    if move_steps == 0:
        raise LoopError("a move of zero steps has no response")
    if not 1 <= move_cycle <= error.size - 8:
        raise LoopError("the move must fall after the first cycle and 8 or more before the end")

    # DCO phase after the move, as a fraction of the move
    baseline = error[move_cycle - 1]
    follow = (move_steps - (error[move_cycle:] - baseline)) / move_steps
    impulse = np.diff(np.concatenate(([0.0], follow)))
    frequency = np.logspace(np.log10(fref_hz / (50.0 * error.size)), np.log10(0.45 * fref_hz), points)
    angle = -2j * np.pi * np.outer(frequency / fref_hz, np.arange(impulse.size))
    gain = np.exp(angle) @ impulse
    return bandwidth_peaking(frequency, gain)
