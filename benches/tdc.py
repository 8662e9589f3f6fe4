#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tdc.py   kfc_tdc decode, thresholds and REF-state load on the ring
# ------------------------------------------------------------------------------

import math
import os
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import kitcell  # noqa: E402
import spice  # noqa: E402
import tdc_load  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK            = HERE / "tdc.sp"
DECODER_SOURCES = (ROOT / "rtl" / "kfc_phase_decoder.sv", ROOT / "tb" / "kfc_tdc_decode_tb.sv")
KIT_CELLS       = "kit_cells.sp"

# Static codes near 4 GHz, from the fitted band tables of each process
CODES      = {"tt": (34, 16), "ss": (8, 16), "ff": (88, 16)}
RING_RANGE = (3.5e9, 4.5e9)

STEP     = 1.999e-12      # maximum time step, as in the loop decks
STARTUP  = 0.4e-9         # the ring's first crossings are not yet in order
REF_EDGE = 20e-12         # rise and fall of the ideal source

# REF-state load run at 250 MHz, halves timed from SETTLE on
LOAD_FIRST  = 0.5e-9
LOAD_PERIOD = 4e-9
LOAD_STOP   = 24.6e-9     # covers the stepping runs, which it aims
SETTLE      = 6e-9
GUARD       = 150e-12

# Stepping runs. Each run takes one slot edge of the period that opens with
# the divider's 7 to 0 carry and steps REF across it in consecutive carry
# periods. The steps are centred on the samplers' own instant, which lies
# about 10 ps after REF at slow, so that each sampler's decision flips inside
# them. A short pulse first takes the samplers through one evaluation and
# precharge, because an edge from rest reads up to 0.5 ps off.
OFFSETS           = np.arange(-8, 9, 2) * 1e-12
SLOT_EDGES        = range(8)
WARM_RISE         = 0.5e-9
WARM_HIGH         = 0.4e-9
REF_HIGH          = 1.1e-9    # over the 1 ns resolve limit, so a slow decision shows
STOP_PAD          = 0.1e-9
FIRST_CARRY_AFTER = 0.3e-9    # first stepped carry period after the count origin
SAMPLING_SPAN     = 60e-12    # samplers' instant searched over +-60 ps of REF
SAMPLING_STEP     = 0.25e-12

STATE_SLOT       = 5          # settled state read at this slot boundary of its period
SETTLED_BAND     = 0.1        # q within 10% of a rail
DECODE_TOLERANCE = 1.0        # steps
COUNT_WRAP       = 1024

SAMPLERS = [f"q{k}" for k in range(14)]
PHASES   = [f"ph{k}" for k in range(8)]
STATES   = ["st0", "st1", "st2"]
SAVES    = ["ref", "refsrc", "div_clk", *PHASES, *STATES, "sr0", "sr1", "sr2", *SAMPLERS]


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Phase truth and counts
# ------------------------------------------------------------------------------

def period_states(time, bits, boundaries, index, level, slot=STATE_SLOT):
    """Start of each DCO period (its slot-0 boundary) and the divider state settled in it.

    bits are st0, st1 and st2. The state is read at the given slot boundary of
    the period, after the ripple and before the next ph0 edge. Periods whose
    reading boundary lies past the run are left out.
    """
    if len(bits) != 3:
        raise MeasurementError("three state bits are needed")
    boundaries = np.asarray(boundaries, dtype=float)
    index = np.asarray(index)
    starts, states = [], []
    for position in np.nonzero(index == 0)[0]:
        if position + slot >= boundaries.size:
            break
        instant = boundaries[position + slot]
        value = sum(int(np.interp(instant, time, bit) > level) << k for k, bit in enumerate(bits))
        starts.append(boundaries[position])
        states.append(value)
    if len(starts) < 2:
        raise MeasurementError("fewer than two DCO periods hold a readable state")
    states = np.array(states)
    skips = np.nonzero((np.diff(states) - 1) % 8)[0]
    if skips.size:
        where = int(skips[0])
        raise MeasurementError(f"the divider went from {states[where]} to {states[where + 1]} at "
                               f"{starts[where + 1] * 1e9:.4f} ns")
    return np.array(starts), states


def true_phase(instant, boundaries, index, starts, states, origin):
    """Phase in TDC steps at an instant, 64 W + 8 S + P and the fraction of the slot.

    W counts the periods of state 0 that began after the count origin, S is
    the state settled in the instant's DCO period and P its slot.
    """
    boundaries = np.asarray(boundaries, dtype=float)
    position = int(np.searchsorted(boundaries, instant, side="right")) - 1
    if position < 0 or position + 1 >= boundaries.size:
        raise MeasurementError(f"{instant * 1e9:.4f} ns lies outside the slot boundaries")
    slot = int(index[position])
    fraction = (instant - boundaries[position]) / (boundaries[position + 1] - boundaries[position])
    period = int(np.searchsorted(starts, instant, side="right")) - 1
    if period < 0 or position < slot or abs(starts[period] - boundaries[position - slot]) > 1e-15:
        raise MeasurementError(f"the DCO period of {instant * 1e9:.4f} ns has no settled state")
    cycles = int(np.sum((np.asarray(states) == 0) & (starts > origin) & (starts <= starts[period])))
    return 64 * cycles + 8 * int(states[period]) + slot + fraction


def counts(rises, falls, origin, instant):
    """count_rise and count_fall of the cycle counter at an instant, released at origin.

    The counter is released just after a rising edge of div_clk, so the copy
    taken on the falling edge starts one below the count (all ones).
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if instant <= origin:
        raise MeasurementError(f"{instant * 1e9:.4f} ns comes before the count origin")
    rise_count = int(np.sum((rises > origin) & (rises <= instant)))
    copies = falls[(falls > origin) & (falls <= instant)]
    fall_count = int(np.sum((rises > origin) & (rises <= copies[-1]))) if copies.size else -1
    return rise_count % COUNT_WRAP, fall_count % COUNT_WRAP


def phase_error(decoded, truth, width=16):
    """Decoded phase less the true phase in steps, on the decoder's 16-bit wrap."""
    span = 1 << width
    return (decoded - truth + span / 2) % span - span / 2


def decode_errors(decoded, truth, tolerance=DECODE_TOLERANCE):
    """Positions whose decoded phase lies more than tolerance steps from the true phase, and the worst offset."""
    decoded = np.asarray(decoded, dtype=float)
    truth = np.asarray(truth, dtype=float)
    if decoded.size == 0 or decoded.shape != truth.shape:
        raise MeasurementError("decoded and true phases must be equal, non-empty lists")
    if not np.all(np.isfinite(truth)):
        raise MeasurementError("a true phase is not a number")
    offsets = phase_error(decoded, truth)
    return int(np.sum(np.abs(offsets) > tolerance)), float(offsets[np.argmax(np.abs(offsets))])


# ------------------------------------------------------------------------------
# Sampler decisions
# ------------------------------------------------------------------------------

def settle(time, value, start, end, vdd, band=SETTLED_BAND):
    """Decision of one sampler output and its settling time after start.

    The decision is the rail that the output holds at end, within band of the
    supply, or None when it holds neither. The settling time is the last
    moment in start..end at which the output lay outside that rail's band.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < end or start < time[0] or end > time[-1]:
        raise MeasurementError(f"the window {start * 1e9:.4f} to {end * 1e9:.4f} ns is empty or outside the run")
    final = float(np.interp(end, time, value))
    if final >= (1 - band) * vdd:
        decision, level, inside = 1, (1 - band) * vdd, lambda v: v >= (1 - band) * vdd
    elif final <= band * vdd:
        decision, level, inside = 0, band * vdd, lambda v: v <= band * vdd
    else:
        return None, end - start
    keep = (time > start) & (time < end)
    t = np.concatenate(([start], time[keep], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[keep], [final]))
    outside = np.nonzero(~inside(v))[0]
    if outside.size == 0:
        return decision, 0.0
    last = int(outside[-1])
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    return decision, float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)


def flip(positions, decisions):
    """Threshold and aperture of one sampler across one slot edge.

    positions are REF positions against the slot edge, decisions 0, 1 or None
    (not settled). The lowest and highest positions must hold settled,
    different decisions. The aperture is the span from the last position up
    to which every decision is the early one to the first position from which
    every decision is the late one, so it never reads less than the step
    around the flip. The threshold is the middle of that span. Returns
    (threshold, aperture, early decision, late decision).
    """
    positions = np.asarray(positions, dtype=float)
    if positions.size < 2 or len(decisions) != positions.size:
        raise MeasurementError("a flip needs two or more positions, each with a decision")
    if not np.all(np.isfinite(positions)):
        raise MeasurementError("a REF position is not a number")
    order = np.argsort(positions, kind="stable")
    positions = positions[order]
    decisions = [decisions[i] for i in order]
    for decision in decisions:
        if decision not in (0, 1, None):
            raise MeasurementError(f"{decision!r} is not a decision")
    early, late = decisions[0], decisions[-1]
    if early is None or late is None or early == late:
        raise MeasurementError(f"the decisions from {positions[0] * 1e12:+.2f} to {positions[-1] * 1e12:+.2f} ps "
                               f"do not change from one settled value to the other")
    low = 0
    while decisions[low + 1] == early:
        low += 1
    high = positions.size - 1
    while decisions[high - 1] == late:
        high -= 1
    return (positions[low] + positions[high]) / 2, positions[high] - positions[low], early, late


def worst(values):
    """Largest value of a list and its index; rejects an empty list or one holding a non-number."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no values, or one that is not a number")
    where = int(np.argmax(values))
    return float(values[where]), where


# ------------------------------------------------------------------------------
# REF-state split
# ------------------------------------------------------------------------------

def load_split(time, phases, ref, level, settle_after=SETTLE, guard=GUARD):
    """Ring frequency with REF high against REF low, in ppm, with its standard error.

    benches/tdc_load.py's split: each settled half, timed clear of both REF
    edges, against the mean of its two neighbours, signed so that a positive
    figure means the ring runs faster with REF high. Every window enters three
    comparisons, whose errors therefore add within the mean, so the standard
    error is the spread of the single comparisons times 2/sqrt(1.5 n) rather
    than 1/sqrt(n). No tuning gain enters: the code is static.
    """
    if len(phases) != 8:
        raise MeasurementError("eight phases are needed")
    edges = []
    for k in range(8):
        difference = np.asarray(phases[k], dtype=float) - np.asarray(phases[(k + 4) % 8], dtype=float)
        edges.append(waveform.crossings(time, difference, 0.0, "rise"))
    try:
        halves = tdc_load.ref_halves(time, ref, level, guard)
        windows = [half for half in halves if half[0] - guard >= settle_after]
        if len(windows) < tdc_load.MIN_WINDOWS:
            raise MeasurementError(f"only {len(windows)} settled REF halves, {tdc_load.MIN_WINDOWS} needed")
        found = np.array([tdc_load.window_frequency(edges, start, end) for start, end, _ in windows])
    except tdc_load.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    high = np.array([half[2] for half in windows])
    sign = np.where(high[1:-1], 1.0, -1.0)
    values = sign * (found[1:-1] - (found[:-2] + found[2:]) / 2) / found.mean() * 1e6
    error = float(np.std(values, ddof=1) * 2 / np.sqrt(1.5 * values.size))
    return dict(split_ppm=float(values.mean()), error_ppm=error, halves=int(values.size),
                frequency=float(found.mean()))


# ------------------------------------------------------------------------------
# REF placement
# ------------------------------------------------------------------------------

def pulse_source(rises, highs, vdd, edge=REF_EDGE):
    """PWL of REF pulses whose source crosses mid-rail rising at each time and falling high later."""
    points = ["0 0"]
    for rise, high in zip(rises, highs):
        for instant, level in ((rise - edge / 2, 0), (rise + edge / 2, vdd),
                               (rise + high - edge / 2, vdd), (rise + high + edge / 2, 0)):
            points.append(f"{instant:.6e} {level:g}")
    times = [float(point.split()[0]) for point in points]
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("REF pulses overlap")
    return "PWL(" + " ".join(points) + ")"


def slot_position(instant, boundaries, index, slot_edge):
    """An instant against the nearest boundary of one slot edge; it must lie within a slot of it."""
    boundaries = np.asarray(boundaries, dtype=float)
    edges = boundaries[np.asarray(index) == slot_edge]
    if edges.size == 0:
        raise MeasurementError(f"slot edge {slot_edge} never occurs")
    nearest = edges[np.argmin(np.abs(edges - instant))]
    slot = np.median(np.diff(boundaries))
    if abs(instant - nearest) > slot:
        raise MeasurementError(f"{instant * 1e9:.4f} ns lies {(instant - nearest) * 1e12:+.2f} ps from slot edge "
                               f"{slot_edge}, more than a slot")
    return float(instant - nearest)


def agreement(time, phases, row, span=SAMPLING_SPAN, step=SAMPLING_STEP):
    """For each trial delay after one REF edge, the phase decisions that the phases then agree with.

    Sampler k's settled decision agrees with a delay when ph[k] - ph[k+4] has
    that sign at the REF edge plus the delay.
    """
    trials = np.arange(-span, span + step / 2, step)
    agree = np.zeros(trials.size, dtype=int)
    for k in range(8):
        decision = row["decisions"][k]
        if decision is not None:
            difference = np.asarray(phases[k], dtype=float) - np.asarray(phases[(k + 4) % 8], dtype=float)
            agree += (np.interp(row["rise"] + trials, time, difference) > 0) == bool(decision)
    return agree


def sampling_delay(agreements, span=SAMPLING_SPAN, step=SAMPLING_STEP):
    """Delay from REF at the samplers to the instant whose phases they decide on, and its uncertainty.

    The middle of the widest run of trial delays that agrees with the most
    decisions of all REF edges, and that run's width. Decisions that agree
    with no delay (a sampler that reads inverted) leave the others to set it.
    """
    trials = np.arange(-span, span + step / 2, step)
    if len(agreements) == 0:
        raise MeasurementError("no REF edge to place the samplers' instant")
    agree = np.sum(agreements, axis=0)
    if agree.shape != trials.shape or not agree.any():
        raise MeasurementError("no settled phase decision to place the samplers' instant")
    best = np.nonzero(agree == agree.max())[0]
    runs = np.split(best, np.nonzero(np.diff(best) > 1)[0] + 1)
    widest = max(runs, key=len)
    return float(trials[widest].mean()), float(trials[widest[-1]] - trials[widest[0]])


def carry_periods(starts, states, after):
    """Starts of the periods of state 0 (the 7 to 0 carry) that begin after a time."""
    starts = np.asarray(starts)
    return starts[(np.asarray(states) == 0) & (starts > after)]


def stepped_targets(boundaries, index, carries, slot_edge, centre, offsets=OFFSETS):
    """REF targets at the samplers: the slot edge's boundary in consecutive carry periods, less the
    samplers' delay (centre), plus each offset."""
    boundaries = np.asarray(boundaries)
    if len(carries) < len(offsets):
        raise MeasurementError(f"the aim run holds {len(carries)} carry periods, not {len(offsets)}")
    targets = []
    for carry, offset in zip(carries, offsets):
        position = int(np.argmin(np.abs(boundaries - carry))) + slot_edge
        if position >= boundaries.size or index[position] != slot_edge:
            raise MeasurementError(f"slot edge {slot_edge} after {carry * 1e9:.4f} ns is not in the aim run")
        targets.append(boundaries[position] - centre + offset)
    return np.array(targets)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

USAGE = {"device_iterations": 0, "time_points": 0, "spice_cpu": 0.0}
USAGE_LOCK = threading.Lock()


def fill(fields):
    text = DECK.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text.split(".control")[0]:
        raise spice.SimulationError(f"{DECK.name} holds a field that the bench does not fill")
    return text


def simulate(setup, name, source, stop):
    """One run of the deck in its own folder; returns its saved vectors."""
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    kitcell.write_kit_cells(folder)
    coarse, fine = setup["codes"]
    text = fill({
        "HEADER":     str(setup["header"]),
        "NETLIST":    str(setup["netlist"]),
        "KITCELLS":   KIT_CELLS,
        "BENCHES":    str(HERE),
        "WIRE":       setup["wire"],
        "VDD":        f"{setup['vdd']:.4f}",
        "COARSE":     str(coarse),
        "FINE":       str(fine),
        "REF_SOURCE": source,
        "STOP":       f"{stop:.7e}",
        "STEP":       f"{STEP:.4e}",
        "SAVES":      " ".join(f"v({node})" for node in SAVES),
    })
    log, cpu = spice.run_timed(text, folder, "tdc", minutes=60)
    iterations = spice.total_iterations(log)
    devices = spice.deck_devices(text, folder)
    raw = spice.read_raw(folder / "run.raw")
    missing = [f"v({node})" for node in SAVES if f"v({node})" not in raw]
    if missing:
        raise MeasurementError(f"{name}: the raw file lacks {', '.join(missing)}")
    if raw["time"][-1] < stop * 0.999:
        raise MeasurementError(f"{name}: the run ends at {raw['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    with USAGE_LOCK:
        USAGE["device_iterations"] += devices * iterations
        USAGE["time_points"] += int(raw["time"].size)
        USAGE["spice_cpu"] += cpu
        USAGE["devices"] = devices
    return {key[2:-1] if key.startswith("v(") else key: value for key, value in raw.items()}


def ring(data, level):
    """Slot boundaries, the phase that starts each, the period starts and their states."""
    keep = data["time"] >= STARTUP
    boundaries, index = waveform.slot_edges(data["time"][keep], [data[name][keep] for name in PHASES])
    starts, states = period_states(data["time"], [data[name] for name in STATES], boundaries, index, level)
    return boundaries, index, starts, states


def pulses(time, value, level):
    """Rising edges of the whole pulses of a clock and the falling edge that ends each."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    rises = rises[:falls.size]
    if np.any(falls <= rises) or np.any(falls[:-1] >= rises[1:]):
        raise MeasurementError("the clock's rising and falling edges do not alternate")
    return rises, falls


def samples(data, vdd, after):
    """Every REF edge after a time: its REF position at the samplers, the word, counts and settling.

    The word is read as the logic reads it, at the falling edge of the source
    ahead of the REF driver, and the counts at its rising edge. Each sampler's
    decision and settling time are read from REF's rise to its fall at the
    samplers.
    """
    time, level = data["time"], vdd / 2
    ref_rises, ref_falls = pulses(time, data["ref"], level)
    source_rises, source_falls = pulses(time, data["refsrc"], level)
    if ref_rises.size != source_rises.size or np.any(np.abs(ref_rises - source_rises) > 100e-12):
        raise MeasurementError("REF and its source do not show the same pulses")
    div_rises = waveform.crossings(time, data["div_clk"], level, "rise")
    div_falls = waveform.crossings(time, data["div_clk"], level, "fall")
    released = div_rises[div_rises > STARTUP]
    if released.size == 0:
        raise MeasurementError("div_clk never rises")
    origin = released[0] + 50e-12
    rows = []
    for rise, fall, source_rise, source_fall in zip(ref_rises, ref_falls, source_rises, source_falls):
        if rise <= max(after, origin):
            continue
        word = sum(int(np.interp(source_fall, time, data[name]) > level) << k for k, name in enumerate(SAMPLERS))
        settled = [settle(time, data[name], rise, fall - 1e-12, vdd) for name in SAMPLERS]
        rows.append(dict(rise=rise, fall=fall, word=word, counts=counts(div_rises, div_falls, origin, source_rise),
                         decisions=[decision for decision, _ in settled], settle=[delay for _, delay in settled]))
    return rows, origin


def driver_delay(data, vdd):
    """Mean delay of the REF driver's rising edge, source to samplers."""
    rises = waveform.crossings(data["time"], data["ref"], vdd / 2, "rise")
    sources = waveform.crossings(data["time"], data["refsrc"], vdd / 2, "rise")
    if rises.size == 0 or rises.size != sources.size:
        raise MeasurementError("the load run shows no REF edge, or REF and its source differ")
    return float(np.mean(rises - sources))


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

def build_decoder(folder):
    """The Verilator testbench of rtl/kfc_phase_decoder.sv, built in the run folder."""
    if shutil.which("verilator") is None:
        raise MeasurementError("verilator is not on PATH")
    for path in DECODER_SOURCES:
        if not path.is_file():
            raise MeasurementError(f"{path} is not there")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["verilator", "--binary", "-j", "1", "--timescale", "1ps/1fs", "--top-module", "kfc_tdc_decode_tb",
               "--Mdir", str(folder / "obj"), "-o", "decode", *map(str, DECODER_SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=900)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / "decode"
    if done.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"the decoder testbench did not build, see {folder / 'verilator.log'}")
    return binary


def decode(binary, rows, folder):
    """Phase and bubble flag of each (word, count_rise, count_fall) row, from the RTL decoder."""
    path = Path(folder, "words.txt")
    path.write_text("".join(f"{word:04x} {rise} {fall}\n" for word, rise, fall in rows))
    done = subprocess.run([str(binary), f"+words={path}", "+verilator+quiet"], capture_output=True, text=True,
                          timeout=300, cwd=folder)
    Path(folder, "decode.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"the decoder testbench stopped, see {Path(folder, 'decode.log')}")
    return parse_decoded(done.stdout, len(rows))


def parse_decoded(text, expected):
    """Lines 'decoded N PHASE BUBBLE' in order, closed by 'words N'; anything else fails."""
    found, closing = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "-":
            continue
        if words[0] == "decoded" and len(words) == 4 and all(word.isdigit() for word in words[1:]):
            if int(words[1]) != len(found):
                raise MeasurementError(f"decoded line {words[1]} out of order")
            found.append((int(words[2]), int(words[3])))
        elif words[0] == "words" and len(words) == 2 and words[1].isdigit() and closing is None:
            closing = int(words[1])
        else:
            raise MeasurementError(f"unexpected decoder output: {line!r}")
    if closing is None or closing != len(found) or len(found) != expected:
        raise MeasurementError(f"the decoder gave {len(found)} phases for {expected} words")
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def corner_setup():
    header, netlist = spice.signoff_inputs()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in CODES:
        raise MeasurementError(f"no code is set for process {process!r}")
    vdd = tdc_load.supply(header)
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    return dict(header=header, netlist=netlist, dir=Path(folder).resolve(), vdd=vdd, wire=f"{wire:g}",
                codes=CODES[process])


def run_records(name, data, stepped, vdd):
    """The REF edges of one run with their true phase and, in a stepping run, their position."""
    level = vdd / 2
    boundaries, index, starts, states = ring(data, level)
    rows, origin = samples(data, vdd, STARTUP)
    if stepped is not None and len(rows) != OFFSETS.size:
        raise MeasurementError(f"{name} shows {len(rows)} stepped REF edges, not {OFFSETS.size}")
    phases = [data[node] for node in PHASES]
    for row in rows:
        row.update(run=name, origin=origin, agree=agreement(data["time"], phases, row),
                   truth=true_phase(row["rise"], boundaries, index, starts, states, origin))
        if stepped is not None:
            row.update(edge=stepped, position=slot_position(row["rise"], boundaries, index, stepped))
    return rows


def crossed(rows, slot_edge):
    """Whether both samplers of a slot edge change their settled decision across the stepped rows."""
    if not rows:
        return False
    low = min(rows, key=lambda row: row["position"])
    high = max(rows, key=lambda row: row["position"])
    for sampler in (slot_edge, (slot_edge + 4) % 8):
        early, late = low["decisions"][sampler], high["decisions"][sampler]
        if early is None or late is None or early == late:
            return False
    return True


def stepping_run(setup, aim, slot_edge, centre, delay, name):
    """REF stepped across one slot edge in consecutive carry periods, after one warm-up pulse."""
    boundaries, index, starts, states, origin = aim
    carries = carry_periods(starts, states, origin + FIRST_CARRY_AFTER)
    targets = stepped_targets(boundaries, index, carries, slot_edge, centre)
    rises = np.concatenate(([WARM_RISE], targets - delay))
    highs = np.concatenate(([WARM_HIGH], np.full(targets.size, REF_HIGH)))
    stop = rises[-1] + REF_HIGH + STOP_PAD
    if stop > boundaries[-1]:
        raise MeasurementError(f"stepping run {slot_edge} ends after the aim run")
    return simulate(setup, name, pulse_source(rises, highs, setup["vdd"]), stop)


def bench():
    setup = corner_setup()
    vdd, level = setup["vdd"], setup["vdd"] / 2
    setup["dir"].mkdir(parents=True, exist_ok=True)
    binary = build_decoder(setup["dir"] / "decoder")

    # load run, which also aims the stepping runs from the same start
    source = (f"PULSE(0 {vdd:g} {LOAD_FIRST - REF_EDGE / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
              f"{LOAD_PERIOD / 2 - REF_EDGE:.6e} {LOAD_PERIOD:.6e})")
    load = simulate(setup, "load", source, LOAD_STOP)
    split = load_split(load["time"], [load[name] for name in PHASES], load["ref"], level)
    if not RING_RANGE[0] <= split["frequency"] <= RING_RANGE[1]:
        raise MeasurementError(f"the ring runs at {split['frequency'] / 1e9:.4f} GHz at codes {setup['codes']}")
    boundaries, index, starts, states = ring(load, level)
    records = run_records("load", load, None, vdd)
    origin = records[0]["origin"]
    delay = driver_delay(load, vdd)
    centre, centre_span = sampling_delay([row["agree"] for row in records])
    aim = (boundaries, index, starts, states, origin)

    # stepping runs, side by side on the cores that signoff gives the bench
    with ThreadPoolExecutor(spice.workers()) as pool:
        futures = {edge: pool.submit(stepping_run, setup, aim, edge, centre, delay, f"edge{edge}")
                   for edge in SLOT_EDGES}
        for edge, future in futures.items():
            records += run_records(f"edge{edge}", future.result(), edge, vdd)

    # A slot edge whose window missed a sampler's flip is stepped again about
    # the samplers' instant found from every edge so far. The load run holds
    # only five edges, whose decisions place that instant to a few ps.
    missed = [edge for edge in SLOT_EDGES if not crossed([row for row in records if row.get("edge") == edge], edge)]
    if missed:
        centre, centre_span = sampling_delay([row["agree"] for row in records])
        with ThreadPoolExecutor(spice.workers()) as pool:
            futures = {edge: pool.submit(stepping_run, setup, aim, edge, centre, delay, f"edge{edge}_again")
                       for edge in missed}
            for edge, future in futures.items():
                records += run_records(f"edge{edge}_again", future.result(), edge, vdd)

    # decode through the RTL
    decoded = decode(binary, [(row["word"], *row["counts"]) for row in records], setup["dir"] / "decoder")
    errors, worst_offset = decode_errors([phase for phase, _ in decoded], [row["truth"] for row in records])
    bubbles = sum(bubble for _, bubble in decoded)

    # thresholds and apertures, two samplers at each slot edge
    table, apertures, wrong = [], [], 0
    for edge in SLOT_EDGES:
        rows = [row for row in records if row.get("edge") == edge]
        for sampler, rising in ((edge, 1), ((edge + 4) % 8, 0)):
            threshold, aperture, early, late = flip([row["position"] for row in rows],
                                                    [row["decisions"][sampler] for row in rows])
            wrong += int(late != rising)
            apertures.append(aperture)
            table.append((edge, sampler, threshold, aperture, early, late))
    aperture, _ = worst(apertures)

    # resolve time over every edge and sampler; an output still between its
    # bands when REF falls counts at the whole REF high time
    resolve, _ = worst([seconds for row in records for seconds in row["settle"]])
    unsettled = sum(decision is None for row in records for decision in row["decisions"])

    write_tables(setup["dir"], records, decoded, table)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "decode_errors":      errors,
        "decode_positions":   len(records),
        "decode_worst_steps": worst_offset,
        "bubbles":            bubbles,
        "aperture_ps":        aperture * 1e12,
        "resolve_ns":         resolve * 1e9,
        "unsettled":          unsettled,
        "wrong_flips":        wrong,
        "load_ppm":           abs(split["split_ppm"]),
        "load_signed_ppm":    split["split_ppm"],
        "load_error_ppm":     split["error_ppm"],
        "load_halves":        split["halves"],
        "ring_ghz":           split["frequency"] / 1e9,
        "coarse":             setup["codes"][0],
        "fine":               setup["codes"][1],
        "ref_driver_ps":      delay * 1e12,
        "aim_delay_ps":       centre * 1e12,
        "aim_span_ps":        centre_span * 1e12,
        "restepped_edges":    len(missed),
        "stepped_period_ns":  float(np.median(np.diff(carry_periods(starts, states, origin)))) * 1e9,
        "ref_high_ns":        REF_HIGH * 1e9,
    }
    for edge, sampler, threshold, _, _, _ in table:
        figures[f"threshold_edge{edge}_q{sampler}_ps"] = threshold * 1e12
    figures.update({
        "devices":            USAGE["devices"],
        "device_iterations":  USAGE["device_iterations"],
        "time_points":        USAGE["time_points"],
        "spice_cpu_s":        USAGE["spice_cpu"],
        "cpu_s":              usage.ru_utime + usage.ru_stime,
    })
    if unsettled:
        print(f"tdc bench: {unsettled} sampler decisions had not settled when REF fell, so resolve_ns "
              f"reads the REF high time", file=sys.stderr)
    report(figures)


def write_tables(folder, records, decoded, table):
    lines = ["# run     REF ns       position ps  word  rise fall  decoded  true      bubble"]
    for row, (phase, bubble) in zip(records, decoded):
        position = f"{row['position'] * 1e12:+8.3f}" if "position" in row else "       -"
        lines.append(f"{row['run']:<8} {row['rise'] * 1e9:11.6f}  {position}    {row['word']:04x}  "
                     f"{row['counts'][0]:4d} {row['counts'][1]:4d}  {phase:7d}  {row['truth']:9.3f}  {bubble}")
    Path(folder, "decode.txt").write_text("\n".join(lines) + "\n")
    lines = ["# slot edge  sampler  threshold ps  aperture ps  early  late"]
    lines += [f"{edge:9d}  q{sampler:<6d}  {threshold * 1e12:+11.3f}  {aperture * 1e12:11.3f}  {early:5d}  {late:4d}"
              for edge, sampler, threshold, aperture, early, late in table]
    Path(folder, "thresholds.txt").write_text("\n".join(lines) + "\n")


def report(figures):
    """Each figure as 'name = number'; a figure that is not a number stops the bench."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} could not be measured")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        bench()
    except (spice.SimulationError, MeasurementError, waveform.WaveformError, kitcell.KitCellError,
            subprocess.TimeoutExpired) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
