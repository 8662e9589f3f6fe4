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


def count_errors(decoded, waveform, guard=0.25):
    """Cycles whose decoded phase is not floor(waveform phase).

    waveform is the ring's phase in steps at the samplers' measured instant. A
    phase within guard steps of a slot edge may decode on either side of it,
    because the instant is known only that well.
    """
    decoded = np.asarray(decoded, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    if decoded.shape != waveform.shape or decoded.ndim != 1 or decoded.size == 0:
        raise MetricsError("decoded and waveform phases must be equal non-empty series")
    if not (np.all(np.isfinite(decoded)) and np.all(np.isfinite(waveform))):
        raise MetricsError("a decoded or waveform phase is not finite")
    if not 0 <= guard < 0.5:
        raise MetricsError("the guard must be under half a step")
    inside = (waveform >= decoded - guard) & (waveform < decoded + 1 + guard)
    return int(np.count_nonzero(~inside))


def delay_offside(delay, threshold, step, allowance=0.25):
    """True where the fitted sampling delay lies more than allowance steps from the threshold."""
    values = np.array([delay, threshold, step], dtype=float)
    if not np.all(np.isfinite(values)) or not step > 0:
        raise MetricsError("the delay, threshold and step must be finite, the step positive")
    return bool(abs(delay - threshold) > allowance * step)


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


def undithered(frequency, code, tune, preset, kfine_hz, delay):
    """Cycle frequencies of the ring with the MASH's dither taken out.

    code[k] is the bank's mean applied code over reference cycle k and tune[k]
    the word written after edge k, which reaches the bank delay cycles later;
    the preset holds before the first. The applied code less the word in
    effect is the dither, and the ring is moved back by kfine_hz a code (more
    cells slower). A ring that follows its bank then keeps its answer to the
    words and loses the dither; one that does not keeps or doubles it.
    """
    frequency = np.asarray(frequency, dtype=float)
    code = np.asarray(code, dtype=float)
    tune = np.asarray(tune, dtype=float)
    if not (frequency.shape == code.shape == tune.shape) or frequency.ndim != 1 or frequency.size == 0:
        raise MetricsError("frequencies, applied codes and tuning words must be equal non-empty series")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(code)) and np.all(np.isfinite(tune))):
        raise MetricsError("a frequency, applied code or tuning word is not finite")
    if not (kfine_hz > 0 and delay > 0 and np.isfinite(preset)):
        raise MetricsError("the fine step and the loop delay must be positive and the preset finite")
    whole, part = int(np.floor(delay)), delay - np.floor(delay)
    words = np.concatenate([np.full(whole + 1, float(preset)), tune])
    index = np.arange(frequency.size)
    in_effect = part * words[index] + (1 - part) * words[index + 1]
    return frequency + kfine_hz * (code - in_effect)


def window_mean(frequency, durations, cycles):
    return float(np.sum(frequency[cycles] * durations[cycles]) / np.sum(durations[cycles]))


def phase_noise(frequency, durations, cycles):
    """Rms of the ring's phase (cycles) at the edges of the given cycles about a straight line."""
    time = np.concatenate([[0.0], np.cumsum(durations[cycles])])
    phase = np.concatenate([[0.0], np.cumsum(frequency[cycles] * durations[cycles])])
    basis = np.stack([np.ones_like(time), time - time.mean()], axis=1)
    residual = phase - basis @ np.linalg.lstsq(basis, phase, rcond=None)[0]
    return float(np.sqrt(np.sum(residual ** 2) / (time.size - 2)))


def response(frequency, durations, direction, event, delay, first=0, after=None, quiet=None, margin=3.0,
             floor_ppm=2.0, least=(3, 3, 4)):
    """The ring's frequency change after a phase error, against the direction that removes it.

    frequency[k] is the ring's mean frequency over reference cycle k and
    durations[k] that cycle's length. The sample at cycle event sees the error,
    and the correction reaches the bank delay cycles later. The cycles from
    first up to it are compared with the after cycles from the first one
    wholly past it. direction is +1 where the ring must speed up (it is late)
    and -1 where it must slow down.

    The noise is the phase wobble of the quiet cycles (the cycles before
    unless given) about a straight line. A window mean then carries sqrt(2)
    times it over its own length, and the change must exceed margin times the
    noise of the difference and floor_ppm of the ring. A change below that, a
    wrong direction or too few cycles (least before, after and quiet) each
    count one error.
    """
    frequency = np.asarray(frequency, dtype=float)
    durations = np.asarray(durations, dtype=float)
    if frequency.shape != durations.shape or frequency.ndim != 1 or frequency.size == 0:
        raise MetricsError("frequencies and cycle lengths must be equal non-empty series")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(durations))):
        raise MetricsError("a cycle frequency or length is not finite")
    if np.any(durations <= 0) or np.any(frequency <= 0):
        raise MetricsError("cycle frequencies and lengths must be positive")
    if direction not in (-1, 1):
        raise MetricsError("the expected direction is +1 or -1")
    if not (0 <= first <= event < frequency.size and delay > 0):
        raise MetricsError("the event must lie in the run after the first compared cycle, the delay be positive")

    size = frequency.size
    before = np.arange(first, min(event + int(np.floor(delay)), size))
    start = event + int(np.ceil(delay))
    after = np.arange(start, size if after is None else min(start + after, size))
    quiet = before if quiet is None else np.arange(size)[quiet]
    result = dict(errors=1, judged=False, direction=direction, before_hz=np.nan, after_hz=np.nan,
                  change_hz=np.nan, floor_hz=np.nan, noise_steps=np.nan,
                  cycles=(int(before.size), int(after.size), int(quiet.size)))
    if before.size < least[0] or after.size < least[1] or quiet.size < least[2]:
        return result

    before_hz = window_mean(frequency, durations, before)
    after_hz = window_mean(frequency, durations, after)
    noise = phase_noise(frequency, durations, quiet)
    spread = np.sqrt(2) * noise * np.hypot(1 / durations[before].sum(), 1 / durations[after].sum())
    floor = max(margin * spread, floor_ppm * 1e-6 * before_hz)
    change = after_hz - before_hz
    judged = bool(abs(change) > floor)
    result |= dict(judged=judged, errors=int(not judged or np.sign(change) != direction), before_hz=before_hz,
                   after_hz=after_hz, change_hz=change, floor_hz=float(floor), noise_steps=8 * noise)
    return result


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

    For each trial delay within span the waveform phase at every edge plus
    that delay is compared with the decoded phase (as one constant multiple of
    8 apart); the middle of the widest run of delays with the fewest
    mismatches is returned with that count. In lock the phase sits on a slot
    edge, which pins it.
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
    return _mash_steps([int(fraction)] * count)


def _mash_steps(fractions, state=None):
    sums, carries = (state or ([0, 0, 0], [0, 0, 0]))
    sums, carries = list(sums), list(carries)
    offsets = []
    for fraction in fractions:
        next1 = sums[0] + fraction
        next2 = sums[1] + (next1 & 4095)
        next3 = sums[2] + (next2 & 4095)
        carry1, carry2, carry3 = next1 >> 12, next2 >> 12, next3 >> 12
        carry2_delayed, carry3_delayed, carry3_delayed_twice = carries
        offsets.append(carry1 + carry2 - carry2_delayed + carry3 - 2 * carry3_delayed + carry3_delayed_twice)
        sums = [next1 & 4095, next2 & 4095, next3 & 4095]
        carries = [carry2, carry3, carry3_delayed]
    if state is not None:
        state[0][:], state[1][:] = sums, carries
    return offsets


def mash_codes(words, preset, warmup):
    """Codes that kfc_mash and the fine encoder apply, one word an update, after warmup updates on preset."""
    if warmup < 0 or not 0 <= int(preset) < 2 ** 18 or any(not 0 <= int(word) < 2 ** 18 for word in words):
        raise MetricsError("the words must be 18 bits and the warm-up count not negative")
    state = ([0, 0, 0], [0, 0, 0])
    _mash_steps([int(preset) & 4095] * warmup, state)
    offsets = _mash_steps([int(word) & 4095 for word in words], state)
    return [min(max((int(word) >> 12) + offset, 0), 32) for word, offset in zip(words, offsets)]


def update_instants(time, code, boundaries):
    """Instants at which the fine bank takes a new code, one a divided period.

    code is the bank's code over time (cells switched in). Its steps fall on
    one slot edge of the divided period, 64 slot edges apart.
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
    return boundaries[place::64] + delay


def held_codes(time, code, updates):
    """The bank's code between each update and the next, read mid-period."""
    seen = []
    for start, stop in zip(updates[:-1], updates[1:]):
        value = float(np.interp((start + stop) / 2, time, code))
        if abs(value - round(value)) > 0.1:
            raise MetricsError(f"the bank code reads {value:.2f} mid-period at {(start + stop) / 2 * 1e9:.3f} ns")
        seen.append(round(value))
    return seen


def mash_updates(time, code, boundaries, instant, word, release, most=32, guard=150e-12):
    """kfc_mash updates made before instant; exactly one count may agree (see mash_candidates)."""
    agreeing = mash_candidates(time, code, boundaries, instant, word, release, most, guard)
    if len(agreeing) != 1:
        raise MetricsError(f"the bank codes up to {instant * 1e9:.3f} ns fit the modulator's pattern after "
                           f"{agreeing} updates, not one count")
    return agreeing[0]


def mash_candidates(time, code, boundaries, instant, word, release, most=32, guard=150e-12):
    """Counts of kfc_mash updates made before instant that the fine bank's code allows.

    The modulator leaves reset two div_clk edges after release (kfc_reset_sync)
    and updates from the third, and under the held preset word the codes of
    every period since then follow its pattern from the start. The counts
    whose codes fit the pattern and agree with the updates counted after
    release are returned, a neighbour of the counted one too when release
    lies within the guard of an update. A word whose fraction holds one code
    for many updates can leave two, which later codes must tell apart.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    updates = update_instants(time, code, boundaries)
    last = int(np.searchsorted(updates, instant)) - 1
    if last < 1 or last + 1 >= updates.size:
        raise MetricsError(f"no bank update before {instant * 1e9:.3f} ns")
    seen = held_codes(time, code, updates[:last + 2])
    offsets = mash_offsets(word & 4095, most)
    whole = word >> 12
    found = [count for count in range(1, min(most, len(seen)) + 1)
             if all(min(max(whole + offsets[i], 0), 32) == seen[len(seen) - count + i] for i in range(count))]
    after = updates[:last + 1]
    counted = int(np.sum(after > release)) - 2
    near = np.any(np.abs(after - release) < guard)
    agreeing = [count for count in found if count == counted or (near and abs(count - counted) == 1)]
    if not agreeing:
        raise MetricsError(f"the bank codes {seen} up to {instant * 1e9:.3f} ns fit the modulator's pattern "
                           f"after {found} updates, against {counted} counted after release")
    return agreeing


def word_delay(time, code, boundaries, edges, words, preset, warmup, period, span=(2.0, 6.0)):
    """Delays from a sample's reference edge to the bank update that first applies its word, in periods.

    edges[k] is the reference edge of the sample whose tuning word is
    words[k], and the bank holds preset, after warmup modulator updates on
    it, until the first word comes. The run's own codes are compared, update
    by update, with those of the modulator fed with each word from the first
    update at least d after its edge. Returns the lowest and highest d at
    which all agree; the highest is the delay of the earliest word.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or len(words) != edges.size or np.any(np.diff(edges) <= 0):
        raise MetricsError("one rising reference edge is needed for every word, in order")
    if not period > 0 or not 0 < span[0] < span[1]:
        raise MetricsError("the reference period and the span of delays must be positive")
    updates = update_instants(time, code, boundaries)
    updates = updates[(updates > edges[0]) & (updates < time[-1])]
    held = held_codes(time, code, updates)
    compared = [j for j in range(len(held)) if updates[j] < edges[-1] + (1 + span[0]) * period]
    if len(compared) < 8:
        raise MetricsError(f"only {len(compared)} bank updates lie inside the words' reach")
    updates, held = updates[compared], [held[j] for j in compared]

    # The words in effect change only where d crosses an update less an edge
    crossings = (updates[:, None] - edges[None, :]).ravel()
    crossings = np.unique(crossings[(crossings > span[0] * period) & (crossings < span[1] * period)])
    bounds = np.concatenate([[span[0] * period], crossings, [span[1] * period]])
    fits = []
    for upper in bounds[1:]:
        latest = np.searchsorted(edges + upper, updates, side="right") - 1
        applied = [int(preset) if k < 0 else int(words[k]) for k in latest]
        fits.append(mash_codes(applied, preset, warmup) == held)
    fits = np.array(fits)
    if not fits.any():
        raise MetricsError("no delay makes the bank's codes follow the logged words")
    first, last = np.nonzero(fits)[0][[0, -1]]
    if not fits[first:last + 1].all():
        raise MetricsError("the delays that fit the bank's codes are not one interval")
    if first == 0 or last == fits.size - 1:
        raise MetricsError("the bank's codes fit delays up to the end of the span, so the words did not tell")
    return float(bounds[first] / period), float(bounds[last + 1] / period)
