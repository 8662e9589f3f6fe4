# ------------------------------------------------------------------------------
# loop_metrics.py   settling, count and sign figures of the loop run
# ------------------------------------------------------------------------------

import re

import numpy as np


class MetricsError(ValueError):
    pass


LINE = re.compile(r"KFC n=(-?\d+) k=(-?\d+) phv=(-?\d+) phr=(-?\d+) e=(-?\d+) tw=(-?\d+) code=(-?\d+)(?=\s|$)")
FIELDS = ("n", "k", "phv", "phr", "e", "tw", "code")


def parse_log(text):
    """The logic's per-cycle lines, wherever ngspice's progress output put them.

    Every occurrence of 'KFC ' must parse, so a garbled line fails.
    """
    rows = []
    for start in [match.start() for match in re.finditer(r"KFC ", text)]:
        match = LINE.match(text, start)
        if not match:
            raise MetricsError(f"unreadable logic line: {text[start:start + 80]!r}")
        rows.append(dict(zip(FIELDS, (int(value) for value in match.groups()))))
    if not rows:
        raise MetricsError("the logic printed no KFC line")
    return rows


def wrap(value, bits=16):
    """A difference of two wrapping counters, as a signed number."""
    half = 1 << (bits - 1)
    return ((int(value) + half) % (1 << bits)) - half


def settle_cycles(error_steps, window, signs=None):
    """Cycles until |error| stays within window to the end of the run.

    error_steps holds the waveform phase error at each reference edge from the
    start. A run that ends outside the window, or whose decoded error never took
    both signs (signs given), has not settled and returns len(error_steps) + 1.
    """
    error = np.asarray(error_steps, dtype=float)
    if error.ndim != 1 or error.size == 0 or not np.all(np.isfinite(error)):
        raise MetricsError("the phase error must be a non-empty finite series")
    if window <= 0:
        raise MetricsError("the window must be positive")
    never = error.size + 1
    if signs is not None:
        signs = np.asarray(signs)
        if not (np.any(signs > 0) and np.any(signs < 0)):
            return never
    outside = np.nonzero(np.abs(error) > window)[0]
    if outside.size == 0:
        return 0
    last = int(outside[-1])
    if last == error.size - 1:
        return never
    return last + 1


def count_errors(decoded, waveform):
    """Cycles whose decoded phase is more than one step from floor(waveform phase)."""
    decoded = np.asarray(decoded, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    if decoded.shape != waveform.shape or decoded.size == 0:
        raise MetricsError("decoded and waveform phases must be equal non-empty series")
    return int(np.count_nonzero(np.abs(decoded - np.floor(waveform)) > 1))


def filter_errors(errors, tune, alpha, rho, preset, lsb=2.0 ** -12, span=(3.0, 28.0)):
    """Cycles where the tuning word did not follow TW = I - alpha*e, I -= rho*e.

    Every logged word must equal the filter's own result within one LSB of
    rounding, which catches a wrong sign, a dropped proportional step and a
    truncated gain alike. The filter holds I and TW inside span.
    """
    errors = np.asarray(errors, dtype=float)
    tune = np.asarray(tune, dtype=float)
    if errors.shape != tune.shape or errors.size == 0:
        raise MetricsError("phase errors and tuning words must be equal non-empty series")
    integrator = np.empty_like(errors)
    held = preset
    for index, error in enumerate(errors):
        held = min(max(held - rho * error, span[0]), span[1])
        integrator[index] = held
    expected = np.clip(integrator - alpha * errors, *span)
    return int(np.count_nonzero(np.abs(tune - expected) > 1.5 * lsb))


def applied_codes(time, levels, vdd, edges, rail=0.1, undecided=0.05):
    """Mean number of fine cells switched in over each interval between edges.

    levels holds the voltage of every fine-bank input (one row a cell, as the
    bench saved them). A bit that sits between 10 and 90 % of vdd for more than
    undecided of an interval, or leaves the rails, is garbled and fails.
    """
    from waveform import time_average

    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    try:
        levels = np.asarray(levels, dtype=float) / vdd
    except ValueError as error:
        raise MetricsError(f"the fine-bank record is ragged: {error}") from None
    if levels.ndim != 2 or levels.shape[1] != time.size or time.size < 2 or levels.shape[0] == 0:
        raise MetricsError("one fine-bank waveform a cell is needed, on the time axis of the run")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(time)) and np.all(np.diff(time) > 0)):
        raise MetricsError("the fine-bank record holds a non-finite level or a time out of order")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MetricsError("the intervals must be rising edges inside the fine-bank record")
    if levels.min() < -rail or levels.max() > 1 + rail:
        raise MetricsError(f"a fine-bank level leaves the rails ({levels.min():.2f} to {levels.max():.2f} of vdd)")

    # time spent between the rails, per interval
    middle = ((levels > rail) & (levels < 1 - rail)).any(axis=0).astype(float)
    count = levels.sum(axis=0)
    codes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if time_average(time, middle, start, stop) > undecided:
            raise MetricsError(f"a fine-bank bit is undecided between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        codes.append(time_average(time, count, start, stop))
    return np.array(codes)


def response_errors(tune, code, frequency, kfine_hz, delay, threshold=0.3, width=3, margin=4.0, floor_hz=1e3):
    """Windows where the DCO frequency did not follow the fine bank's applied code.

    tune[k] is the word written after reference edge k, and code[k] and
    frequency[k] are the bank's mean applied code and the DCO's mean frequency
    over reference cycle k. Windows are chosen where the word steps by
    threshold codes or more and are moved on by delay, as the word reaches the
    bank that late. The applied code, not the word, sets the expected change,
    because the MASH dither over a window is as large as a word step.

    Where the expected change reaches margin times the noise of a difference of
    two window means, the window is judged and the frequency must move that
    way by at least half of it. Otherwise the window is held and the frequency
    must stay within that band of the expected change. Windows taken with none
    judged count one error, since nothing then shows that the DCO follows.
    """
    tune = np.asarray(tune, dtype=float)
    code = np.asarray(code, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if not (tune.shape == code.shape == frequency.shape) or tune.ndim != 1 or tune.size < delay + 2 * width + 1:
        raise MetricsError("tuning words, applied codes and frequencies must be equal series longer than the windows")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(tune)) and np.all(np.isfinite(code))):
        raise MetricsError("a tuning word, applied code or frequency is not finite")
    if not kfine_hz > 0:
        raise MetricsError("the fine step must be positive")

    # frequency noise left after code and drift
    basis = np.stack([np.ones_like(code), code, np.arange(code.size, dtype=float)], axis=1)
    solution = np.linalg.lstsq(basis, frequency, rcond=None)[0]
    residual = frequency - basis @ solution
    noise = max(float(np.sqrt(np.sum(residual ** 2) / (code.size - basis.shape[1]))), floor_hz)
    spread = noise * np.sqrt(2.0 / width)

    errors, judged, held = 0, 0, 0
    for k in range(width - 1, tune.size - delay - width):
        before = slice(k - width + 1, k + 1)
        after = slice(k + 1, k + 1 + width)
        if abs(tune[after].mean() - tune[before].mean()) < threshold:
            continue
        answered_before = slice(k - width + 1 + delay, k + 1 + delay)
        answered_after = slice(k + 1 + delay, k + 1 + width + delay)
        expected = -kfine_hz * (code[answered_after].mean() - code[answered_before].mean())
        change = frequency[answered_after].mean() - frequency[answered_before].mean()
        if abs(expected) >= margin * spread:
            judged += 1
            errors += int(change * np.sign(expected) < abs(expected) / 2)
        else:
            held += 1
            errors += int(abs(change - expected) > margin * spread)
    if held and not judged:
        errors += 1
    return dict(errors=errors, judged=judged, held=held, noise_hz=noise)


def error_formula_errors(rows, limit=(-128, 127)):
    """Logged rows whose e is not 2 * (PHR - PHV) - 1, saturated to eight bits."""
    if not rows:
        raise MetricsError("no logged rows to check")
    count = 0
    for row in rows:
        expected = int(np.clip(2 * wrap(row["phr"] - row["phv"]) - 1, *limit))
        if row["e"] != expected:
            count += 1
    return count


def phase_sign_errors(errors, error_steps, margin=0.1):
    """Cycles whose decoded e has the opposite sign to the waveform phase error.

    error_steps is the reference phase less the waveform DCO phase at the
    samplers' instant, in TDC steps, so a late DCO is positive, as e must be.
    Within margin steps of the slot edge the TDC's own offset decides, and no
    cycle there is counted.
    """
    errors = np.asarray(errors, dtype=float)
    error_steps = np.asarray(error_steps, dtype=float)
    if errors.shape != error_steps.shape or errors.size == 0:
        raise MetricsError("decoded errors and waveform errors must be equal non-empty series")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(error_steps)):
        raise MetricsError("a decoded or waveform error is not finite")
    clear = np.abs(error_steps) > margin
    return int(np.count_nonzero(clear & (np.sign(errors) != np.sign(error_steps))))


def window_frequency(boundaries, start, stop):
    """Mean frequency of an eight-phase clock over whole slots between two times."""
    from waveform import frequency

    boundaries = np.asarray(boundaries, dtype=float)
    if not np.all(np.isfinite(boundaries)) or np.any(np.diff(boundaries) <= 0):
        raise MetricsError("slot boundaries must be finite and rising")
    inside = boundaries[(boundaries >= start) & (boundaries <= stop)]
    if inside.size < 17:
        raise MetricsError(f"fewer than two periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return frequency(inside) / 8


def sampling_offset(boundaries, first_index, edges, decoded, span=40e-12, resolution=0.25e-12):
    """Delay from the reference edge to the TDC's effective sampling instant.

    For each trial delay the waveform phase at every edge plus that delay is
    compared with the decoded phase (as one constant multiple of 8 apart); the
    middle of the widest run of delays with the fewest mismatches is returned
    with that count. In lock the phase sits on a slot edge, which pins it.
    """
    from waveform import step_phase

    edges = np.asarray(edges, dtype=float)
    decoded = np.asarray(decoded, dtype=float)
    if edges.shape != decoded.shape or edges.size == 0:
        raise MetricsError("edges and decoded phases must be equal non-empty series")
    trials = np.arange(-span, span + resolution / 2, resolution)
    misses = []
    for delay in trials:
        seen = np.floor(step_phase(boundaries, first_index, edges + delay))
        shift = 8 * np.round(np.median(decoded - seen) / 8)
        misses.append(int(np.count_nonzero(decoded != seen + shift)))
    misses = np.array(misses)
    best = misses.min()
    good = (misses == best).astype(int)
    # widest run of equally good delays
    runs, start = [], None
    for index, flag in enumerate(np.append(good, 0)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _, first, last = max(runs)
    return float((trials[first] + trials[last]) / 2), int(best)


def ref_state_split_ppm(durations, advances, high, codes=None, kfine_hz=None):
    """Ring frequency in the REF-high halves less that in the REF-low halves, in ppm.

    advances holds the DCO cycles run in each half and durations its length. The
    fine bank changes code at the divided clock, so each half's mean code is
    given and its share (kfine_hz a code, more cells slower) is taken out first.
    """
    durations = np.asarray(durations, dtype=float)
    advances = np.asarray(advances, dtype=float)
    high = np.asarray(high, dtype=bool)
    if not (durations.shape == advances.shape == high.shape) or durations.ndim != 1:
        raise MetricsError("durations, advances and REF states must be equal series")
    if not np.all(np.isfinite(durations)) or not np.all(np.isfinite(advances)) or np.any(durations <= 0):
        raise MetricsError("a half period or phase advance is not finite and positive")
    if high.all() or not high.any():
        raise MetricsError("REF-high and REF-low halves are both needed")
    frequency = advances / durations
    if codes is not None:
        codes = np.asarray(codes, dtype=float)
        if codes.shape != durations.shape or not np.all(np.isfinite(codes)):
            raise MetricsError("one finite mean code is needed for every half")
        if kfine_hz is None or not kfine_hz > 0:
            raise MetricsError("the fine step must be positive to take the code out")
        mean_code = np.sum(codes * durations) / durations.sum()
        frequency = frequency + kfine_hz * (codes - mean_code)

    def mean(mask):
        return np.sum(frequency[mask] * durations[mask]) / durations[mask].sum()

    return float((mean(high) - mean(~high)) / mean(np.ones_like(high)) * 1e6)


def thermometer_slot(bits):
    """Slot of an eight-bit sampler word, the nearest valid code with ties to the lower slot."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise MetricsError("a sampler word has eight bits of 0 or 1")
    best, slot = 9, 0
    for candidate in range(8):
        code = [1 if (candidate - k) % 8 < 4 else 0 for k in range(8)]
        distance = sum(a != b for a, b in zip(code, bits))
        if distance < best:
            best, slot = distance, candidate
    return slot, best != 0


def edge_threshold(positions, slots, after_slot):
    """Delay from a REF edge to the TDC's effective sampling instant at one slot edge.

    positions holds each REF edge less the time of the slot edge it was aimed
    at, and slots the slot decoded there. A REF edge that decodes after_slot
    has sampled past the edge, one that decodes the slot before has not. The
    two groups must be separated in position, and the threshold lies halfway
    across the gap; the gap is returned as its resolution.
    """
    positions = np.asarray(positions, dtype=float)
    slots = np.asarray(slots)
    if positions.shape != slots.shape or positions.ndim != 1 or not np.all(np.isfinite(positions)):
        raise MetricsError("one finite position is needed for every decoded slot")
    before = (after_slot - 1) % 8
    if np.any((slots != after_slot) & (slots != before)):
        raise MetricsError(f"the sweep decoded a slot other than {before} and {after_slot}")
    late, early = positions[slots == after_slot], positions[slots == before]
    if late.size == 0 or early.size == 0:
        raise MetricsError("the sweep did not cross the slot edge")
    if early.max() >= late.min():
        raise MetricsError("the sweep's decisions are not ordered in position")
    return float(-(early.max() + late.min()) / 2), float(late.min() - early.max())


def step_error_pct(model, measured, move_cycle, step=1.0):
    """Largest gap between model and measured phase error from the move on, in % of the step."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.ndim != 1 or not 0 <= move_cycle < model.size:
        raise MetricsError("model and measured phases must be equal series that reach the move")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(measured)):
        raise MetricsError("a model or measured phase is not finite")
    if not step > 0:
        raise MetricsError("the step must be positive")
    return float(np.max(np.abs(model[move_cycle:] - measured[move_cycle:])) / step * 100)


def mash_offsets(fraction, count):
    """Offsets of kfc_mash after reset for a held 12-bit fraction, one per div_clk update."""
    if not 0 <= int(fraction) < 4096 or count < 0:
        raise MetricsError(f"fraction {fraction} is not 12 bits or count {count} is negative")
    sums = [0, 0, 0]
    carry2_delayed = carry3_delayed = carry3_delayed_twice = 0
    offsets = []
    for _ in range(count):
        next1 = sums[0] + int(fraction)
        next2 = sums[1] + (next1 & 4095)
        next3 = sums[2] + (next2 & 4095)
        carry1, carry2, carry3 = next1 >> 12, next2 >> 12, next3 >> 12
        offsets.append(carry1 + carry2 - carry2_delayed + carry3 - 2 * carry3_delayed + carry3_delayed_twice)
        sums = [next1 & 4095, next2 & 4095, next3 & 4095]
        carry2_delayed, carry3_delayed_twice, carry3_delayed = carry2, carry3_delayed, carry3
    return offsets


def mash_updates(time, code, boundaries, instant, word, release, most=32, guard=150e-12):
    """kfc_mash updates made before instant, read from the fine bank's code.

    code is the bank's code over time (cells switched in). Its steps fall on
    one slot edge of the divided period, 64 slot edges apart. The modulator
    leaves reset two div_clk edges after release (kfc_reset_sync) and updates
    from the third, and under the held preset word the codes of every period
    since then follow its pattern from the start. Of the counts whose codes fit
    the pattern, exactly one must agree with the updates counted after release.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if time.shape != code.shape or time.ndim != 1 or time.size < 2 or boundaries.size < 65:
        raise MetricsError("a bank code on the run's time axis and the ring's slot edges are needed")
    levels = np.round(code)
    steps = time[1:][np.diff(levels) != 0]
    steps = steps[(steps > boundaries[0]) & (steps < boundaries[-1])]
    if steps.size < 2:
        raise MetricsError("the bank code never steps, so its update edge cannot be found")
    index = np.searchsorted(boundaries, steps) - 1
    place = int(np.bincount(index % 64, minlength=64).argmax())
    delay = float(np.median((steps - boundaries[index])[index % 64 == place]))
    updates = boundaries[place::64] + delay
    last = int(np.searchsorted(updates, instant)) - 1
    if last < 1 or last + 1 >= updates.size:
        raise MetricsError(f"no bank update before {instant * 1e9:.3f} ns")
    seen = []
    for start, stop in zip(updates[:last + 1], updates[1:last + 2]):
        value = float(np.interp((start + stop) / 2, time, code))
        if abs(value - round(value)) > 0.1:
            raise MetricsError(f"the bank code reads {value:.2f} mid-period at {(start + stop) / 2 * 1e9:.3f} ns")
        seen.append(round(value))
    offsets = mash_offsets(word & 4095, most)
    whole = word >> 12
    found = [count for count in range(1, min(most, len(seen)) + 1)
             if all(min(max(whole + offsets[i], 0), 32) == seen[len(seen) - count + i] for i in range(count))]
    after = updates[:last + 1]
    counted = int(np.sum(after > release)) - 2
    near = np.any(np.abs(after - release) < guard)
    agreeing = [count for count in found if count == counted or (near and abs(count - counted) == 1)]
    if len(agreeing) != 1:
        raise MetricsError(f"the bank codes {seen} up to {instant * 1e9:.3f} ns fit the modulator's pattern "
                           f"after {found} updates, against {counted} counted after release")
    return agreeing[0]
