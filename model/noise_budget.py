# ------------------------------------------------------------------------------
# noise_budget.py   multi-rate phase noise model and jitter budget
# ------------------------------------------------------------------------------
#
# The loop is modelled at the DCO rate fs = N fref (Syllaios and Balsara,
# "Multi-Clock Domain Analysis and Modeling of All-Digital Frequency
# Synthesizers", sections III and IV). Phase is in DCO cycles and Omega = 2 pi f / fs.
#     HR1 = (1 - z^-N) / (1 - z^-1)             tuning word held for a reference cycle
#     HR2 = (1 - z^-R) / (1 - z^-1)             modulator output held at fs / R
#     HI  = kdco z^-1 / (1 - z^-1)              DCO integrator, cycles per LSB
#     HD  = (1 - z^-R)^3                        MASH 1-1-1 shaping at fs / R
#     G   = Kpd F(z^N) HR1 HI z^-(N D)          open loop before down-sampling
# Down-sampling at the reference couples f with its images f + l fref, l = 0..N-1.
# Solving equation (2) over that set gives the output at image m exactly:
#     Y_m = X_m - T_m sum_l X_l,   T = G / (N (1 + sum_l G_l / N))
# where X is a source's open-loop phase at the DCO. The LTI prediction keeps
# only Hn,dco = N / (N + G), the first term of equation (9).

import argparse
import math
import numbers
import sys
from collections import deque

import numpy as np

import loop_gains
import quantized_loop

LOW_HZ = 10e3


class BudgetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loop description
# ------------------------------------------------------------------------------

def check_loop(loop):
    for key in ("fref_hz", "fcw", "detector", "alpha", "rho", "kdco", "delay", "mash_divide",
                "integrator_delay"):
        if key not in loop:
            raise BudgetError(f"the loop lacks {key}")
        value = loop[key]
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise BudgetError(f"{key} must be a finite number")
    if int(loop["fcw"]) != loop["fcw"] or loop["fcw"] < 2:
        raise BudgetError("the model covers an integer FCW of 2 or more")
    if int(loop["mash_divide"]) != loop["mash_divide"] or loop["mash_divide"] < 1:
        raise BudgetError("the MASH clock must be the DCO divided by an integer")
    if min(loop["fref_hz"], loop["detector"], loop["alpha"], loop["kdco"]) <= 0:
        raise BudgetError("reference, detector gain, alpha and kdco must be positive")
    if loop["rho"] < 0 or loop["delay"] < 0 or loop["integrator_delay"] not in (0, 1):
        raise BudgetError("rho and delay cannot be negative, the integrator delay is 0 or 1")


def rf_rate(loop):
    return loop["fref_hz"] * loop["fcw"]


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def held(omega, length):
    """(1 - z^-L) / (1 - z^-1) on the unit circle."""
    return (1.0 - np.exp(-1j * omega * length)) / (1.0 - np.exp(-1j * omega))


def integrator(omega, kdco):
    return kdco * np.exp(-1j * omega) / (1.0 - np.exp(-1j * omega))


def open_gain(frequency, loop):
    """G of the loop at DCO-rate frequencies (Hz)."""
    n = int(loop["fcw"])
    omega = 2.0 * np.pi * np.asarray(frequency, dtype=float) / rf_rate(loop)
    z_ref = np.exp(1j * omega * n)
    loop_filter = loop["alpha"] + loop["rho"] * z_ref ** -loop["integrator_delay"] / (1.0 - 1.0 / z_ref)
    delay = np.exp(-1j * omega * n * loop["delay"])
    return loop["detector"] * loop_filter * held(omega, n) * integrator(omega, loop["kdco"]) * delay


def images(frequency, loop):
    """The N image frequencies of each frequency, shape (points, N), image 0 first."""
    offsets = loop["fref_hz"] * np.arange(int(loop["fcw"]))
    return np.asarray(frequency, dtype=float)[:, None] + offsets[None, :]


def feedback(frequency, loop):
    """T at every image (points, N) and the LTI transfer N / (N + G) at the frequency."""
    check_loop(loop)
    n = int(loop["fcw"])
    gain = open_gain(images(frequency, loop), loop)
    if not np.all(np.isfinite(gain)):
        raise BudgetError("a frequency sits on a multiple of the DCO rate")
    closed = 1.0 + gain.sum(axis=1) / n
    return gain / (n * closed[:, None]), n / (n + gain[:, 0])


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def dco_density(dbc_1mhz, flicker_hz, floor_dbc, rate_hz):
    """Two-sided DCO phase PSD in cycles^2/Hz of the discrete walk, flicker and floor."""
    walk = 10.0 ** (dbc_1mhz / 10.0) * 1e12 / rate_hz
    floor = 0.0 if floor_dbc is None else 10.0 ** (floor_dbc / 10.0) * rate_hz / (2.0 * np.pi) ** 2

    def density(frequency):
        wrapped = np.abs((np.asarray(frequency, dtype=float) + rate_hz / 2.0) % rate_hz - rate_hz / 2.0)
        sine = np.maximum(2.0 * np.sin(np.pi * wrapped / rate_hz), 1e-300)
        flicker = 1.0 + flicker_hz / np.maximum(wrapped, 1e-300)
        return (walk * flicker / sine ** 2 + floor) / rate_hz

    return density


def dco_term(frequency, loop, density):
    """DCO noise at the output, multi-rate and LTI, two-sided cycles^2/Hz."""
    share, lti = feedback(frequency, loop)
    source = density(images(frequency, loop))
    direct = np.abs(1.0 - share[:, 0]) ** 2 * source[:, 0]
    aliased = np.abs(share[:, 0]) ** 2 * source[:, 1:].sum(axis=1)
    return direct + aliased, np.abs(lti) ** 2 * source[:, 0]


def mash_term(frequency, loop, order=3, aliasing=True):
    """MASH quantization noise at the output, multi-rate and LTI, two-sided cycles^2/Hz.

    The modulator's error is white with 1/12 LSB^2 at fs / R, so images whose
    offset l fref is a multiple of fs / R carry the same error and add coherently.
    Without aliasing only the image at the frequency itself is kept.
    """
    share, lti = feedback(frequency, loop)
    n, r = int(loop["fcw"]), int(loop["mash_divide"])
    rate = rf_rate(loop)
    every = images(frequency, loop)
    omega = 2.0 * np.pi * every / rate
    shape = (1.0 - np.exp(-1j * omega * r)) ** order * held(omega, r) * integrator(omega, loop["kdco"])
    atom = (1.0 / 12.0) / (r * rate)

    # coefficient of each independent error component seen at image 0
    total = np.zeros(every.shape[0])
    classes = (np.arange(n) * r) % n
    for key in np.unique(classes):
        members = np.nonzero(classes == key)[0]
        if not aliasing:
            members = members[members == 0]
            if members.size == 0:
                continue
        coefficient = -(share[:, 0][:, None] * shape[:, members]).sum(axis=1)
        if key == 0:
            coefficient = coefficient + shape[:, 0]
        total += np.abs(coefficient) ** 2
    return total * atom, np.abs(lti) ** 2 * np.abs(shape[:, 0]) ** 2 * atom


def to_dbc(density_cycles):
    return 10.0 * np.log10(np.maximum((2.0 * np.pi) ** 2 * np.asarray(density_cycles), 1e-300))


def rms_ps(frequency, density_cycles, loop, low_hz, high_hz):
    """rms jitter in ps of a two-sided PSD on a log grid, both sidebands."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(inside) < 8:
        raise BudgetError("fewer than eight model points inside the band")
    f, s = frequency[inside], np.asarray(density_cycles)[inside]
    power = 2.0 * float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))
    return math.sqrt(power) / rf_rate(loop) * 1e12


def grid(low_hz, high_hz, points=1200):
    return np.logspace(np.log10(low_hz), np.log10(high_hz), points)


# ------------------------------------------------------------------------------
# Time-domain run at the DCO rate
# ------------------------------------------------------------------------------

def simulate(loop, cycles, seed, dbc_1mhz, floor_dbc=None, mash=True, offset_lsb=0.3183):
    """DCO phase in cycles at every DCO sample of a run with a linear phase detector.

    The DCO walk is a seeded sum of Gaussian steps and the floor a white phase
    term. The free DCO sits offset_lsb below its centre and the integrator
    starts at that offset, so the modulator input stays busy from the first cycle.
    """
    check_loop(loop)
    n, r = int(loop["fcw"]), int(loop["mash_divide"])
    delay = loop["delay"] * n
    if abs(delay - round(delay)) > 1e-9:
        raise BudgetError("the time-domain run needs a delay of whole DCO samples")
    delay = int(round(delay))
    if cycles < 64:
        raise BudgetError("the run needs at least 64 reference cycles")
    rate = rf_rate(loop)
    samples = cycles * n
    kdco = loop["kdco"]
    rng = np.random.default_rng(seed)

    # free DCO, silent for a dither-only run
    walk = 0.0 if dbc_1mhz is None else math.sqrt(10.0 ** (dbc_1mhz / 10.0) * 1e12 / rate)
    free = np.cumsum(walk * rng.standard_normal(samples))
    if floor_dbc is not None:
        free += math.sqrt(10.0 ** (floor_dbc / 10.0) * rate) / (2.0 * np.pi) * rng.standard_normal(samples)
    free -= offset_lsb * kdco * np.arange(samples)

    # loop at the reference and modulator clocks
    word = np.empty(samples)
    first, second, third = (float(value) for value in rng.random(3))
    carry2_last = carry3_last = carry3_before = 0.0
    pending = deque()
    alpha, rho, gain = loop["alpha"], loop["rho"], loop["detector"]
    integral = offset_lsb
    last_error = 0.0
    applied = offset_lsb
    current = applied
    phase_sum = 0.0
    time = 0
    next_reference = 0
    next_modulator = 0 if mash else samples
    floor = math.floor
    while time < samples:
        upcoming = min(next_reference, next_modulator, pending[0][0] if pending else samples, samples)
        if upcoming > time:
            word[time:upcoming] = current
            phase_sum += kdco * current * (upcoming - time)
            time = upcoming
            if time >= samples:
                break

        if time == next_reference:
            error = -gain * (free[time] + phase_sum)
            integral += rho * (last_error if loop["integrator_delay"] else error)
            last_error = error
            pending.append((time + delay, alpha * error + integral))
            next_reference += n

        while pending and pending[0][0] == time:
            applied = pending.popleft()[1]
            if not mash:
                current = applied

        # MASH 1-1-1, output = input - (1 - z^-1)^3 * third accumulator
        if time == next_modulator:
            first += applied
            carry1 = floor(first)
            first -= carry1
            second += first
            carry2 = floor(second)
            second -= carry2
            third += second
            carry3 = floor(third)
            third -= carry3
            current = float(carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before)
            carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
            next_modulator += r

    return free + kdco * np.concatenate(([0.0], np.cumsum(word)[:-1]))


# ------------------------------------------------------------------------------
# Band comparison
# ------------------------------------------------------------------------------

def bands(frequency, densities, low_hz, high_hz, per_decade=6, minimum_bins=2):
    """Band centres and the mean of each density in log-spaced bands, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    edges = np.logspace(np.log10(low_hz), np.log10(high_hz),
                        int(round(per_decade * np.log10(high_hz / low_hz))) + 1)
    centres, levels = [], [[] for _ in densities]
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (frequency >= start) & (frequency < stop)
        if np.count_nonzero(inside) < minimum_bins:
            raise BudgetError(f"the band {start:.3g} to {stop:.3g} Hz holds too few bins")
        centres.append(math.sqrt(start * stop))
        for level, density in zip(levels, densities):
            level.append(to_dbc(np.mean(np.asarray(density)[inside])))
    return np.array(centres), [np.array(level) for level in levels]


# ------------------------------------------------------------------------------
# Published example
# ------------------------------------------------------------------------------

# Syllaios and Balsara, section V and figures 6 and 7: F(z) = 2^-3 + 2^-8/(z - 1),
# 40 MHz reference, FCW 25, 1 GHz, 10 kHz/LSB, MASH 1-1-1 at fRF/4, DCO floor
# -162 dBc/Hz and -130 dBc/Hz at 1 MHz. The filter works on phase in cycles
# and its word is in units of fref, so here it is scaled to LSBs.
EXAMPLE_LSB_HZ = 10e3
EXAMPLE = {
    "fref_hz": 40e6, "fcw": 25, "detector": 1.0,
    "alpha": 2.0 ** -3 * 40e6 / EXAMPLE_LSB_HZ, "rho": 2.0 ** -8 * 40e6 / EXAMPLE_LSB_HZ,
    "integrator_delay": 1, "kdco": EXAMPLE_LSB_HZ / 1e9, "delay": 0.0, "mash_divide": 4,
}
EXAMPLE_DBC_1MHZ = -130.0
EXAMPLE_FLOOR_DBC = -162.0


EXAMPLE_CASES = {"dco": (True, False), "total": (True, True), "dither": (False, True)}


def example_check(cycles=262144, seed=7, low_hz=10e3, high_hz=100e6, segment=524288,
                  cases=tuple(EXAMPLE_CASES), aliasing=True):
    """Model against its own time-domain run on the published example.

    The cases are the DCO alone, DCO and MASH, and the MASH dither alone with
    the DCO silent, which is the only one where the MASH's aliasing sum
    decides the result. Each returns the largest band difference of the model
    and of the LTI prediction from the run, and the largest gap between model
    and LTI below half the reference, all in dB.
    """
    loop = dict(EXAMPLE)
    density = dco_density(EXAMPLE_DBC_1MHZ, 0.0, EXAMPLE_FLOOR_DBC, rf_rate(loop))
    settle = 4096 * loop["fcw"]
    result = {}
    for name in cases:
        if name not in EXAMPLE_CASES:
            raise BudgetError(f"the published example has no case {name!r}")
        dco_on, mash = EXAMPLE_CASES[name]
        dbc, floor = (EXAMPLE_DBC_1MHZ, EXAMPLE_FLOOR_DBC) if dco_on else (None, None)
        phase = simulate(loop, cycles, seed, dbc, floor, mash=mash)[settle:]
        frequency, measured = quantized_loop.psd(phase, rf_rate(loop), segment)
        inside = (frequency > 0) & (frequency <= high_hz * 1.5)
        frequency, measured = frequency[inside], measured[inside]
        model, lti = np.zeros(frequency.size), np.zeros(frequency.size)
        if dco_on:
            model, lti = dco_term(frequency, loop, density)
        if mash:
            extra_model, extra_lti = mash_term(frequency, loop, aliasing=aliasing)
            model, lti = model + extra_model, lti + extra_lti
        centres, (run_db, model_db, lti_db) = bands(frequency, (measured, model, lti), low_hz, high_hz)
        below = centres < loop["fref_hz"] / 2
        result[name] = {
            "centres_hz": centres, "run_db": run_db, "model_db": model_db, "lti_db": lti_db,
            "model_error_db": float(np.max(np.abs(model_db - run_db))),
            "lti_error_db": float(np.max(np.abs(lti_db - run_db))),
            "lti_gap_db": float(np.max(np.abs(model_db - lti_db)[below])),
        }
    return result


# ------------------------------------------------------------------------------
# Budget of the design
# ------------------------------------------------------------------------------

DEFAULTS = {"delay_cycles": loop_gains.DELAY_CYCLES, "mash_divide": 8, "lock_shift": 0, "half_step": True,
            "cycles": 262144, "seed": 1, "dco_floor_dbc": None}


def design_loop(params, detector):
    return {
        "fref_hz": params["fref_hz"], "fcw": params["fcw"], "detector": detector,
        "alpha": params["alpha"], "rho": params["rho"], "integrator_delay": 0,
        "kdco": params["kfine_hz"] / (params["fref_hz"] * params["fcw"]),
        "delay": params["delay_cycles"], "mash_divide": params["mash_divide"],
    }


def read_params(params):
    merged = dict(DEFAULTS)
    merged.update(params)
    for key in ("fref_hz", "fcw", "kfine_hz", "dco_dbc_1mhz", "dco_flicker_hz"):
        if key not in merged:
            raise BudgetError(f"the budget needs {key}")
        if not isinstance(merged[key], numbers.Real) or not math.isfinite(merged[key]):
            raise BudgetError(f"{key} must be a finite number")
    if "alpha" not in merged or "rho" not in merged:
        try:
            merged["alpha"] = merged["alpha_mant"] * 2.0 ** -merged["alpha_shift"]
            merged["rho"] = merged["rho_mant"] * 2.0 ** -merged["rho_shift"]
        except KeyError as missing:
            raise BudgetError(f"the budget needs alpha and rho or their mantissas and shifts ({missing})")
    if "mash_hz" in params:
        divide = params["fref_hz"] * params["fcw"] / params["mash_hz"]
        if abs(divide - round(divide)) > 1e-6:
            raise BudgetError("the MASH clock must be the DCO divided by an integer")
        merged["mash_divide"] = int(round(divide))
    step_ps = 1e12 / (8.0 * merged["fcw"] * merged["fref_hz"])
    if "tdc_step_ps" in params and abs(params["tdc_step_ps"] / step_ps - 1.0) > 0.01:
        raise BudgetError(f"a TDC step of {params['tdc_step_ps']} ps does not fit FCW {merged['fcw']}")
    merged["tdc_step_ps"] = step_ps
    return merged


def budget(params):
    """Integrated jitter (ps rms, 10 kHz to fref/2) and its terms for one operating point.

    DCO, TDC and the MASH as the TDC samples it come together from the quantized
    loop run, because the ring drifts far less than a TDC step in a reference
    cycle and the TDC acts as a bang-bang detector. The detector gain measured
    on that run sets the multi-rate model, which gives the DCO alone and the
    whole MASH term. The MASH part of the run, from the same loop made linear,
    is replaced by that term.
    """
    p = read_params(params)
    fref, fcw = p["fref_hz"], p["fcw"]
    high = fref / 2.0
    settle = min(8192, p["cycles"] // 8)

    # quantized loop
    kd = 8.0 * p["kfine_hz"] / fref
    drift = quantized_loop.dco_drift(p["cycles"], fref, p["dco_dbc_1mhz"], p["dco_flicker_hz"], p["seed"])
    mash_steps = quantized_loop.mash_edges(p["cycles"], fcw, p["mash_divide"], p["kfine_hz"], fref, p["seed"] + 1)
    x, theta, error = quantized_loop.run(kd, p["alpha"], p["rho"], p["delay_cycles"], drift + mash_steps,
                                         half_step=p["half_step"], shift=p["lock_shift"])
    x, theta, error = x[settle:, 0], theta[settle:, 0], error[settle:, 0]
    run_ps = quantized_loop.jitter_ps(x, fref, fcw, LOW_HZ, high)
    ratio = quantized_loop.bang_bang_ratio(theta, error) if p["half_step"] else 1.0
    gain = ratio * (2.0 ** -p["lock_shift"] if p["half_step"] else 1.0)

    # MASH at the edges through the linearized loop
    edges, _, _ = quantized_loop.run(kd, p["alpha"] * gain, p["rho"] * gain, p["delay_cycles"], mash_steps,
                                     linear=True)
    edges = edges[settle:, 0]
    edges_ps = quantized_loop.jitter_ps(edges, fref, fcw, LOW_HZ, high)
    together = math.sqrt(max(run_ps ** 2 - edges_ps ** 2, 0.0))

    # multi-rate terms with the measured detector gain
    loop = design_loop(p, 16.0 * gain)
    frequency = grid(LOW_HZ, high)
    density = dco_density(p["dco_dbc_1mhz"], p["dco_flicker_hz"], p["dco_floor_dbc"], fref * fcw)
    dco, dco_lti = dco_term(frequency, loop, density)
    mash, mash_lti = mash_term(frequency, loop)
    dco_ps = rms_ps(frequency, dco, loop, LOW_HZ, high)
    mash_ps = rms_ps(frequency, mash, loop, LOW_HZ, high)

    run_frequency, run_density = quantized_loop.psd(x, fref, 65536)
    _, edges_density = quantized_loop.psd(edges, fref, 65536)
    return {
        "rj_ps":             math.sqrt(together ** 2 + mash_ps ** 2),
        "run_ps":            run_ps,
        "tdc_dco_ps":        together,
        "dco_ps":            dco_ps,
        "tdc_ps":            math.sqrt(max(together ** 2 - dco_ps ** 2, 0.0)),
        "mash_ps":           mash_ps,
        "mash_edges_ps":     edges_ps,
        "mash_lti_ps":       rms_ps(frequency, mash_lti, loop, LOW_HZ, high),
        "bang_bang_ratio":   ratio,
        "tdc_step_ps":       p["tdc_step_ps"],
        "theta_rms_ps":      float(np.std(theta)) * p["tdc_step_ps"],
        "spectrum": {
            "frequency_hz": frequency, "dco_dbc": to_dbc(dco), "mash_dbc": to_dbc(mash),
            "dco_lti_dbc": to_dbc(dco_lti), "mash_lti_dbc": to_dbc(mash_lti),
            "run_frequency_hz": run_frequency[1:],
            "run_dbc": to_dbc(run_density[1:] / 64.0),
            "mash_edges_dbc": to_dbc(edges_density[1:] / 64.0),
        },
    }


# ------------------------------------------------------------------------------
# Tracking response of the quantized loop
# ------------------------------------------------------------------------------

def operating_point(fcw, kfine_4ghz_hz, dbc_4ghz, flicker_hz, fref_hz=250e6, delay_cycles=loop_gains.DELAY_CYCLES):
    """Budget parameters at one FCW, with KFINE scaled as f^2 and the DCO noise as f^2
    from their values at 4 GHz, and the gains that the calibration sets for that KFINE."""
    ratio = fcw * fref_hz / 4e9
    kfine = kfine_4ghz_hz * ratio ** 2
    gains = loop_gains.design(kfine, fref_hz, delay_cycles)
    return {"fref_hz": fref_hz, "fcw": fcw, "kfine_hz": kfine, "alpha": gains["alpha"],
            "rho": gains["rho"], "delay_cycles": delay_cycles, "mash_divide": 8,
            "dco_dbc_1mhz": dbc_4ghz + 20.0 * math.log10(ratio), "dco_flicker_hz": flicker_hz}


def tracking_response(params, amplitude_steps, shift, frequencies_hz, cycles=16384, settle=2048, seed=11):
    """Bandwidth (Hz) and peaking (dB) of the quantized, noisy loop under sinusoidal
    phase modulation of the reference, one run for each modulation frequency."""
    p = read_params(params)
    fref = p["fref_hz"]
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if amplitude_steps <= 0:
        raise BudgetError("the modulation amplitude must be positive")
    total = cycles + settle
    drift = quantized_loop.dco_drift(total, fref, p["dco_dbc_1mhz"], p["dco_flicker_hz"], seed,
                                     runs=frequencies_hz.size)
    drift += quantized_loop.mash_edges(total, p["fcw"], p["mash_divide"], p["kfine_hz"], fref, seed + 1,
                                       runs=frequencies_hz.size)
    time = np.arange(total)[:, None]
    reference = amplitude_steps * np.sin(2.0 * np.pi * frequencies_hz[None, :] / fref * time)
    x, theta, error = quantized_loop.run(8.0 * p["kfine_hz"] / fref, p["alpha"], p["rho"], p["delay_cycles"],
                                         drift, reference, half_step=True, shift=shift)
    gains = [quantized_loop.tone_gain(reference[settle:, j], x[settle:, j], frequency, fref)
             for j, frequency in enumerate(frequencies_hz)]
    bandwidth, peaking = quantized_loop.bandwidth_peaking(frequencies_hz, gains)
    return bandwidth, peaking, quantized_loop.bang_bang_ratio(theta[settle:], error[settle:])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

TRACKING_AMPLITUDES = (0.3, 0.6, 1.0, 1.5, 2.0, 3.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter budget and tracking response at FCW 14 to 18")
    parser.add_argument("--kfine-4ghz", type=float, required=True, help="KFINE near 4 GHz in Hz")
    parser.add_argument("--dco-dbc", type=float, required=True,
                        help="white part of the DCO phase noise at 1 MHz from 4 GHz, dBc/Hz")
    parser.add_argument("--flicker-hz", type=float, required=True, help="DCO flicker corner in Hz")
    parser.add_argument("--lock-shift", type=int, nargs="+", default=[0],
                        help="LOCKCFG weight shifts of e = +-1 to run")
    parser.add_argument("--tracking", action="store_true", help="also print bandwidth and peaking")
    args = parser.parse_args(argv)

    frequencies = np.logspace(np.log10(0.3e6), np.log10(60e6), 18)
    for shift in args.lock_shift:
        for fcw in range(14, 19):
            params = operating_point(fcw, args.kfine_4ghz, args.dco_dbc, args.flicker_hz)
            params["lock_shift"] = shift
            label = f"noise.shift{shift}.fcw{fcw}"
            for key, value in budget(params).items():
                if isinstance(value, float):
                    print(f"{label}.{key} = {value:.4g}")
            if args.tracking:
                for amplitude in TRACKING_AMPLITUDES:
                    bandwidth, peaking, ratio = tracking_response(params, amplitude, shift, frequencies)
                    print(f"{label}.pm{amplitude:g}.bandwidth_mhz = {bandwidth / 1e6:.4g}")
                    print(f"{label}.pm{amplitude:g}.peaking_db = {peaking:.4g}")
                    print(f"{label}.pm{amplitude:g}.bang_bang_ratio = {ratio:.4g}")

if __name__ == "__main__":
    try:
        main()
    except (BudgetError, quantized_loop.LoopError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        raise SystemExit(1)
