# ------------------------------------------------------------------------------
# loop_gains.py   discrete-time loop response and filter gains
# ------------------------------------------------------------------------------
#
# Phase is counted in TDC steps (eighths of a DCO period) and the error e in
# half steps. Per reference period T the DCO phase moves by
#     Kd = 8 * T * KFINE        steps per fine code,
# and the filter TW = -(alpha + rho / (1 - z^-1)) * e closes the loop through
# D periods of delay, so the open-loop gain is
#     L(z) = 2 * Kd * (alpha + rho / (1 - z^-1)) * z^-D / (z - 1).

import numpy as np

# Sample edge to the fine bank in reference cycles. The FIFO write two edges
# after the sample, the read and the encoder register put it at 3.5 to 4.0 at
# FCW 16, and the loop bench measured 3.58 at slow and 4.00 at tt.
DELAY_CYCLES = 3.85

# Designed for 4 MHz, because the quantized loop's bandwidth at 0.6 to 1 step
# of modulation dips well under the linear figure in some lock states; at
# 3.5 MHz one state at fast gave 1.98 MHz.
BANDWIDTH_HZ = 4.0e6

# Damping raised from 1.2, because with the registered error a band hop onto
# an unlearned step rang back past |e| = 9 after HOP_SETTLE and lost lock.
ZETA = 1.5


def step_gain(kfine_hz, fref_hz):
    return 8.0 * kfine_hz / fref_hz


def open_loop(frequency, alpha, rho, kd, delay, fref_hz):
    angle = 2j * np.pi * np.asarray(frequency, dtype=float) / fref_hz
    z = np.exp(angle)
    return 2.0 * kd * (alpha + rho / (1.0 - 1.0 / z)) * np.exp(-angle * delay) / (z - 1.0)


def response(alpha, rho, kd, delay, fref_hz, points=4000):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the jitter transfer."""
    if min(alpha, kd, fref_hz) <= 0 or rho < 0 or delay < 0:
        raise ValueError("gains, step gain and reference must be positive")
    frequency = np.logspace(3, np.log10(0.499 * fref_hz), points)
    gain = open_loop(frequency, alpha, rho, kd, delay, fref_hz)
    closed = np.abs(gain / (1.0 + gain))
    below = np.nonzero(closed < 1.0 / np.sqrt(2.0))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point between 1 kHz and half the reference")
    first = below[0]
    # interpolate the crossing on a log axis
    f0, f1 = np.log(frequency[first - 1]), np.log(frequency[first])
    g0, g1 = closed[first - 1], closed[first]
    crossing = np.exp(f0 + (1.0 / np.sqrt(2.0) - g0) * (f1 - f0) / (g1 - g0))
    return float(crossing), float(20.0 * np.log10(closed.max()))


def quantise(value):
    """Nearest mantissa * 2^-shift with a 3-bit mantissa and a 4-bit shift."""
    if value <= 0:
        raise ValueError("a gain must be positive")
    best = None
    for shift in range(16):
        for mantissa in range(1, 8):
            candidate = mantissa * 2.0 ** -shift
            distance = abs(np.log(candidate / value))
            if best is None or distance < best[0]:
                best = (distance, mantissa, shift)
    return best[1], best[2]


def design(kfine_hz, fref_hz, delay, bandwidth_hz=BANDWIDTH_HZ, zeta=ZETA):
    """alpha and rho for the target bandwidth, then quantised; returns a dict."""
    kd = step_gain(kfine_hz, fref_hz)
    natural = 2 * np.pi * bandwidth_hz / np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    wt = natural / fref_hz
    ratio = wt / (2 * zeta)

    # scale the continuous-time gains until the delayed loop meets the bandwidth
    low, high = 0.05, 20.0
    for _ in range(60):
        middle = np.sqrt(low * high)
        alpha = middle * 2 * zeta * wt / (2 * kd)
        bandwidth, _ = response(alpha, alpha * ratio, kd, delay, fref_hz)
        if bandwidth > bandwidth_hz:
            high = middle
        else:
            low = middle
    alpha = np.sqrt(low * high) * 2 * zeta * wt / (2 * kd)
    rho = alpha * ratio
    alpha_mant, alpha_shift = quantise(alpha)
    rho_mant, rho_shift = quantise(rho)
    alpha_q = alpha_mant * 2.0 ** -alpha_shift
    rho_q = rho_mant * 2.0 ** -rho_shift
    bandwidth, peaking = response(alpha_q, rho_q, kd, delay, fref_hz)
    return dict(alpha=alpha_q, rho=rho_q, alpha_mant=alpha_mant, alpha_shift=alpha_shift,
                rho_mant=rho_mant, rho_shift=rho_shift, bandwidth_hz=bandwidth, peaking_db=peaking)
