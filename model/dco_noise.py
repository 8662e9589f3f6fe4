#!/usr/bin/python3
# ------------------------------------------------------------------------------
# dco_noise.py   kfc_dco phase noise from kicks and device noise
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

COARSE       = 9
FINE         = 14
PERIOD       = 249.9e-12
BIAS_POINTS  = 32
GUARD_CYCLES = {"ring": 1.0, "vring": 1.0, "enb": 6.0, "coarse": 1.0, "fine": 1.0, "ph": 1.0}
KNOT_NS      = 4.0
OFFSET_HZ    = 1e6
CHARGE_FLOOR = 1e-21

ISF_DECK     = ROOT / "benches" / "dco_isf.sp"
NOISE_DECK   = ROOT / "benches" / "dco_noise_bias.sp"
HEADER_LINE  = ".include corners/slow.sp"
NETLIST_LINE = ".include ../analog/kfc_dco.sp"

RING_NODES   = tuple(f"xdco.ring{k}" for k in range(8))
KICK_NODES   = {"ring": "kick_ringsum", "vring": "kick_vring", "enb": "kick_enb",
                "coarse": "kick_coarse", "fine": "kick_fine", "ph": "kick_ph"}
FOLD         = {"ring": 1.0, "vring": 1 / 8, "enb": 1 / 8, "coarse": 1.0, "fine": 1.0, "ph": 1.0}

# Source groups as printed, and the devices that make them up
GROUPS = {
    "ring":   ("forward_n", "forward_p"),
    "cross":  ("cross_n", "cross_p"),
    "header": ("header", "enable"),
    "banks":  tuple(f"coarse{bit}" for bit in range(7)) + ("fine",),
    "buffer": ("buffer_n", "buffer_p"),
}


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist with kick inputs
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subckt_span(lines, name):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if start is not None:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise MeasurementError(f"the netlist has no subcircuit {name}")


def instance_line(lines, span, name):
    start, end = span
    found = [i for i in range(start + 1, end) if lines[i].split()[:1] and
             lines[i].split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise MeasurementError(f"kfc_dco holds {len(found)} instances named {name}, not one")
    return found[0]


def closed_coarse_bits(coarse):
    return [bit for bit in range(7) if (coarse >> bit) & 1]


def probed_netlist(text, coarse=COARSE, fine=FINE):
    """The netlist with kick inputs on ring0, vring, enb, ph0 and one closed switch of each bank.

    Each kick is a transconductor driven by a global node, so the circuit sees
    no added load. The switch kicks take charge from mid0 and give it to mid4,
    as channel current from drain to source does in NS0.
    """
    bits = closed_coarse_bits(coarse)
    if not bits or fine < 1:
        raise MeasurementError("the kicks need a closed coarse cell and a closed fine cell")
    lines = logical_lines(text)
    copies = []
    for cell, node in (("kfc_dco_coarse", "kick_coarse"), ("kfc_dco_fine", "kick_fine")):
        start, end = subckt_span(lines, cell)
        body = lines[start:end + 1]
        body[0] = re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {cell}_kick", body[0])
        body[-1] = f".ends {cell}_kick"
        body.insert(-1, f"GKICK   mid0     mid4     {node} 0 1")
        copies += body
    span = subckt_span(lines, "kfc_dco")
    for name, cell in ((f"XC{bits[-1]}", "kfc_dco_coarse"), ("XF0", "kfc_dco_fine")):
        index = instance_line(lines, span, name)
        line, count = re.subn(rf"(?i)\s{cell}(\s|$)", f" {cell}_kick\\1", lines[index])
        if count != 1:
            raise MeasurementError(f"instance {name} does not name {cell} once")
        lines[index] = line
    start, end = span
    lines[end:end] = ["GKICKR  vss      ring0    kick_ringsum 0 1",
                      "GKICKV  vss      vring    kick_vring   0 1",
                      "GKICKE  vss      enb      kick_enb     0 1",
                      "GKICKH  vss      ph0      kick_ph      0 1"]
    return "\n".join(lines + copies) + "\n"


def device_sizes(text):
    """Model, length and fins of each device that the noise deck copies."""
    lines = logical_lines(text)
    span = subckt_span(lines, "kfc_dco")
    sizes = {}

    def size(line):
        words = line.split("$", 1)[0].split()
        if len(words) < 6:
            raise MeasurementError(f"device line '{line.strip()}' is too short")
        fields = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        return words[5].lower(), fields.get("l"), fields.get("nfin")

    for key, name in (("forward_n", "NFN0"), ("forward_p", "NFP0"), ("cross_n", "NXN0"),
                      ("cross_p", "NXP0"), ("header", "NHEAD"), ("enable", "NEN"), ("buffer_n", "NBN0"),
                      ("buffer_p", "NBP0")):
        sizes[key] = size(lines[instance_line(lines, span, name)])
    coarse_span = subckt_span(lines, "kfc_dco_coarse")
    model, length, _ = size(lines[instance_line(lines, coarse_span, "NS0")])
    for bit in range(7):
        line = lines[instance_line(lines, span, f"XC{bit}")].split("$", 1)[0]
        fields = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
        if "fins" not in fields:
            raise MeasurementError(f"XC{bit} sets no fins")
        sizes[f"coarse{bit}"] = (model, length, fields["fins"])
    fine_span = subckt_span(lines, "kfc_dco_fine")
    sizes["fine"] = size(lines[instance_line(lines, fine_span, "NS0")])
    for key, (model, length, fins) in sizes.items():
        if not length or not fins or "{" in fins:
            raise MeasurementError(f"no plain length and fin count for {key}")
    return sizes


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill_deck(template, header, netlist, values):
    """A deck with the corner's header and the netlist included and .param values set."""
    text = template
    for line, path in ((HEADER_LINE, header), (NETLIST_LINE, netlist)):
        if line == NETLIST_LINE and netlist is None:
            continue
        if text.count(line) != 1:
            raise spice.SimulationError(f"the deck holds {text.count(line)} lines '{line}', not one")
        text = text.replace(line, f".include {path}")
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param {re.escape(name)}\s*=).*$", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)} {value}", text)
        if count != 1:
            raise spice.SimulationError(f"the deck sets .param {name} {count} times, not once")
    return text


# ------------------------------------------------------------------------------
# Kicks and phase steps
# ------------------------------------------------------------------------------

def kick_pulses(time, current, floor=CHARGE_FLOOR):
    """Centre time and charge of each pulse of a kick current, from the run's own samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise MeasurementError("a kick current needs equal 1-D time and value arrays")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise MeasurementError("a kick current holds a non-finite point or time runs backwards")
    active = current != 0
    pulses = []
    index = 0
    while index < time.size:
        if not active[index]:
            index += 1
            continue
        start = max(index - 1, 0)
        while index < time.size and active[index]:
            index += 1
        stop = min(index, time.size - 1)
        t, i = time[start:stop + 1], current[start:stop + 1]
        charge = float(np.trapezoid(i, t))
        if abs(charge) > floor:
            centre = float(np.trapezoid(i * t, t) / charge)
            pulses.append((centre, charge))
    return pulses


def crossing_series(time, nodes, after):
    """Rising and falling mid-level crossings of every ring node after a time."""
    series = []
    for value in nodes:
        settled = value[time >= after]
        if settled.size < 10:
            raise MeasurementError("the run ends before the ring has settled")
        level = (np.max(settled) + np.min(settled)) / 2
        for edge in ("rise", "fall"):
            found = waveform.crossings(time, value, level, edge)
            series.append(found[found >= after])
    return series


def bspline_basis(x, knots):
    """Cubic B-spline basis on evenly spaced knots, one column a function."""
    spacing = knots[1] - knots[0]
    grid = np.concatenate([knots[0] - spacing * np.arange(3, 0, -1), knots,
                           knots[-1] + spacing * np.arange(1, 4)])
    columns = []
    for j in range(grid.size - 4):
        u = (x - grid[j]) / spacing
        b = np.zeros_like(x)
        m = (u >= 0) & (u < 1)
        b[m] = u[m] ** 3 / 6
        m = (u >= 1) & (u < 2)
        v = u[m] - 1
        b[m] = (1 + 3 * v + 3 * v ** 2 - 3 * v ** 3) / 6
        m = (u >= 2) & (u < 3)
        v = u[m] - 2
        b[m] = (4 - 6 * v ** 2 + 3 * v ** 3) / 6
        m = (u >= 3) & (u < 4)
        v = 4 - u[m]
        b[m] = v ** 3 / 6
        columns.append(b)
    return np.array(columns).T


def phase_steps(series, kicks, period, guard=1.0, knot=KNOT_NS * 1e-9):
    """Shift in seconds of the crossings across each kick (positive: edges later).

    Every crossing series shares one smooth drift, a cubic spline in time, and
    one step at each kick. Crossings within guard periods after a kick (one
    value, or one a kick) are left out while the ring recovers. Returns the
    shifts and the rms fit residual.
    """
    if not kicks:
        raise MeasurementError("no kick was found")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasurementError("the period must be a positive time")
    order = np.argsort(np.array(kicks, dtype=float), kind="stable")
    kick_times = np.array(kicks, dtype=float)[order]
    guards = np.broadcast_to(np.asarray(guard, dtype=float), (len(kicks),))[order]
    if np.any(np.diff(kick_times) < (guards[:-1] + 0.25) * period):
        raise MeasurementError("two kicks lie closer than the guard allows")
    rows_time, rows_series, rows_count = [], [], []
    for number, times in enumerate(series):
        times = np.asarray(times, dtype=float)
        if times.size < 4:
            raise MeasurementError(f"crossing series {number} holds fewer than four edges")
        keep = np.ones(times.size, bool)
        for t, g in zip(kick_times, guards):
            keep &= ~((times > t - period / 50) & (times < t + g * period))
        counts = np.arange(times.size, dtype=float)
        rows_time.append(times[keep])
        rows_series.append(np.full(np.sum(keep), number))
        rows_count.append(counts[keep])
    t = np.concatenate(rows_time)
    which = np.concatenate(rows_series)
    start, stop = t.min(), t.max()
    knots = np.linspace(start, stop, max(2, int(math.ceil((stop - start) / knot)) + 1))
    columns = [bspline_basis(t, knots)]
    offsets = np.zeros((t.size, len(series) - 1))
    for number in range(1, len(series)):
        offsets[which == number, number - 1] = 1
    columns.append(offsets)
    steps = np.array([(t > k).astype(float) for k in kick_times]).T
    columns.append(steps)
    design = np.hstack(columns)
    # drift is fitted on the whole time and the steps on top of it, so the
    # target is the crossing time less the nominal cycle count
    target = t - np.concatenate(rows_count) * period
    scale = np.max(np.abs(design), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("a kick or knot has no crossing on one side")
    solution, _, rank, _ = np.linalg.lstsq(design / scale, target, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the phase fit is singular")
    solution = solution / scale
    residual = target - design @ solution
    shifts = solution[-len(kick_times):]
    result = np.empty(len(kicks))
    result[order] = shifts
    return result, float(np.sqrt(np.mean(residual ** 2)))


def kick_phase(rising, times):
    """Phase in cycles (0 to 1) of each time after the latest rising edge of ring0."""
    rising = np.asarray(rising, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(rising, times, side="right") - 1
    if np.any(index < 1) or np.any(index >= rising.size - 1):
        raise MeasurementError("a kick lies outside the ring's timed edges")
    period = rising[index] - rising[index - 1]
    return (times - rising[index]) / period


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def periodic_curve(x, values, fold=1.0, grid=None):
    """Samples at phases x, folded onto one period of length fold, linearly
    interpolated around it and returned on grid (phases in cycles)."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != values.shape or x.size < 3:
        raise MeasurementError("a curve needs three or more samples")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a curve holds a non-finite sample")
    folded = np.mod(x, fold)
    if np.unique(np.round(folded / fold, 9)).size < 3:
        raise MeasurementError("the samples cover fewer than three phases")
    if grid is None:
        grid = np.arange(512) / 512
    return np.interp(np.mod(grid, fold), folded, values, period=fold)


def isf_stats(x, values, fold=1.0):
    """Rms and mean over the cycle of an ISF given by samples."""
    curve = periodic_curve(x, values, fold)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def isf_samples(data, settle):
    """ISF samples of each kicked node from the kick run's vectors.

    Returns the samples (phase in cycles after ring0 rises, sensitivity in rad
    a coulomb, charge), the ring's period and node lags, the linearity pair
    and the rms residual of the phase fit.
    """
    try:
        time = data["time"]
        nodes = [data[f"v({name})"] for name in RING_NODES]
        currents = {kind: data[f"v({node})"] for kind, node in KICK_NODES.items()}
    except KeyError as error:
        raise MeasurementError(f"the kick run lacks the vector {error}") from None
    series = crossing_series(time, nodes, settle)
    rising = series[0]
    if rising.size < 8:
        raise MeasurementError("ring0 has fewer than eight rising edges after settling")
    period = float(np.median(np.diff(rising)))
    lags = []
    for k in range(8):
        edges = series[2 * k]
        later = edges[edges > rising[1] - period / 16]
        if later.size == 0:
            raise MeasurementError(f"ring{k} has no rising edge after ring0")
        lags.append(float(np.mod((later[0] - rising[1]) / period, 1.0)))

    kicks = []
    for kind, current in currents.items():
        for centre, charge in kick_pulses(time, current):
            kicks.append((kind, centre, charge))
    if not kicks:
        raise MeasurementError("the kick run holds no kick")
    kicks.sort(key=lambda kick: kick[1])
    guards = [GUARD_CYCLES[k[0]] for k in kicks]
    shifts, residual = phase_steps(series, [k[1] for k in kicks], period, guards)
    phases = kick_phase(rising, [k[1] for k in kicks])
    sensitivity = -2 * np.pi * shifts / period / np.array([k[2] for k in kicks])

    ring = [i for i, k in enumerate(kicks) if k[0] == "ring"]
    charges = np.array([kicks[i][2] for i in ring])
    single = np.median(charges)
    doubled = [i for i, q in zip(ring, charges) if abs(q / single - 2) < 0.05]
    if len(doubled) != 1:
        raise MeasurementError(f"the ring kicks hold {len(doubled)} doubled kicks, not one")
    doubled = doubled[0]
    partner = ring[ring.index(doubled) - 1] if ring.index(doubled) > 0 else None
    if partner is None or abs(kicks[partner][2] / single - 1) > 0.05:
        raise MeasurementError("the doubled kick has no single kick before it")

    samples = {}
    for kind in KICK_NODES:
        chosen = [i for i, k in enumerate(kicks) if k[0] == kind and i != doubled]
        if len(chosen) < 3:
            raise MeasurementError(f"fewer than three {kind} kicks were found")
        samples[kind] = (phases[chosen], sensitivity[chosen], np.array([kicks[i][2] for i in chosen]))
    pair = {"single": (float(phases[partner]), float(sensitivity[partner])),
            "doubled": (float(phases[doubled]), float(sensitivity[doubled]))}
    return samples, period, lags, pair, residual


def linearity_error(samples, pair, tolerance=0.02):
    """Relative change of the ring sensitivity when the kick is doubled.

    The two kicks should land at one phase. Any small difference is taken out
    with the slope of the ring's own ISF, and more than tolerance cycles fails.
    """
    (x1, h1), (x2, h2) = pair["single"], pair["doubled"]
    apart = (x2 - x1 + 0.5) % 1.0 - 0.5
    if abs(apart) > tolerance:
        raise MeasurementError(f"the linearity pair lands {apart:+.3f} cycles apart")
    x, h, _ = samples["ring"]
    step = 1e-3
    slope = (periodic_curve(x, h, grid=np.array([x1 + step]))[0] -
             periodic_curve(x, h, grid=np.array([x1 - step]))[0]) / (2 * step)
    expected = h1 + slope * apart
    if expected == 0:
        raise MeasurementError("the single kick of the pair moved the ring by nothing")
    return float(h2 / expected - 1)


# ------------------------------------------------------------------------------
# Device noise at the bias points
# ------------------------------------------------------------------------------

# drain, gate, source and bulk of each copied device, as vectors of the kick run
TERMINALS = {
    "forward_n": ("xdco.ring5", "xdco.ring0", None, None),
    "forward_p": ("xdco.ring5", "xdco.ring0", "xdco.vring", "vdd"),
    "cross_n":   ("xdco.ring4", "xdco.ring0", None, None),
    "cross_p":   ("xdco.ring4", "xdco.ring0", "xdco.vring", "vdd"),
    "header":    ("xdco.vring", "xdco.enb", "vdd", "vdd"),
    "enable":    ("xdco.enb", "vdd", None, None),
    "buffer_n":  ("ph0", "xdco.ring4", None, None),
    "buffer_p":  ("ph0", "xdco.ring4", "vdd", "vdd"),
    "fine":      ("xdco.xf0.mid0", "vdd", "xdco.xf0.mid4", None),
}
TERMINALS.update({f"coarse{bit}": (f"xdco.xc{bit}.mid0", "vdd", f"xdco.xc{bit}.mid4", None)
                  for bit in range(7)})


def bias_instants(rising, first_kick, count=BIAS_POINTS):
    """count instants evenly over the last whole ring0 cycle before the first kick."""
    rising = np.asarray(rising, dtype=float)
    ends = np.nonzero(rising[1:] < first_kick)[0]
    if ends.size == 0:
        raise MeasurementError("no whole ring cycle lies before the first kick")
    start, stop = rising[ends[-1]], rising[ends[-1] + 1]
    return start + (stop - start) * np.arange(count) / count


def bias_values(data, instants, sizes, coarse=COARSE):
    """The .param values of the noise deck at each instant."""
    time = data["time"]

    def volts(name, at):
        if name is None:
            return 0.0
        key = f"v({name})"
        if key not in data:
            raise MeasurementError(f"the kick run lacks the vector {key}")
        return float(np.interp(at, time, data[key]))

    closed = set(closed_coarse_bits(coarse))
    decks = []
    for at in instants:
        values = {}
        for key, (model, length, fins) in sizes.items():
            values[f"l_{key}"] = length
            values[f"nfin_{key}"] = fins
            for terminal, node in zip("dgsb", TERMINALS[key]):
                value = volts(node, at)
                if key.startswith("coarse") and terminal == "g" and int(key[-1]) not in closed:
                    value = 0.0
                values[f"v{terminal}_{key}"] = f"{value:.6f}"
        decks.append(values)
    return decks


def spectra(log, keys, sense_ohm=1e-3):
    """Drain noise current density in A^2/Hz of each device, from the printed spectra."""
    found, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "spectrum":
            current = words[1]
            found[current] = []
            continue
        if current is not None and len(words) == 3 and words[0].isdigit():
            try:
                found[current].append((float(words[1]), float(words[2])))
            except ValueError:
                raise MeasurementError(f"unreadable spectrum line '{line.strip()}'") from None
    result = {}
    for key in keys:
        rows = found.get(key)
        if not rows or len(rows) < 4:
            raise MeasurementError(f"no noise spectrum was printed for {key}")
        frequency, density = np.array(rows).T
        if np.any(~np.isfinite(density)) or np.any(density < 0):
            raise MeasurementError(f"the spectrum of {key} holds a bad value")
        result[key] = (frequency, (density / sense_ohm) ** 2)
    return result


def white_flicker(frequency, density):
    """White density W and flicker coefficient K of W + K/f, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape or np.any(frequency <= 0):
        raise MeasurementError("a noise spectrum needs three or more positive frequencies")
    if np.all(density == 0):
        return 0.0, 0.0
    if np.any(density <= 0):
        raise MeasurementError("a noise spectrum mixes zero and nonzero points")
    design = np.array([np.ones_like(frequency), 1 / frequency]).T / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    return float(max(white, 0.0)), float(max(flicker, 0.0))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def device_isf(key, samples, lags, phases):
    """ISF in rad a coulomb of the channel current (drain to source) of a device at phases."""

    def node(kind, shift=0.0):
        x, h, _ = samples[kind]
        return periodic_curve(x, h, FOLD[kind], np.asarray(phases) - shift)

    if key in ("forward_n", "cross_n", "forward_p", "cross_p"):
        drain = -node("ring", lags[5] if key.startswith("forward") else lags[4])
        return drain + node("vring") if key.endswith("_p") else drain
    if key == "header":
        return -node("vring")
    if key == "enable":
        return -node("enb")
    if key in ("buffer_n", "buffer_p"):
        return -node("ph")
    if key.startswith("coarse"):
        return node("coarse")
    if key == "fine":
        return node("fine")
    raise MeasurementError(f"no ISF is defined for {key}")


def copies(key, coarse=COARSE, fine=FINE):
    """Instances that share a copied device's noise and ISF, shifted in phase."""
    if key in ("header", "enable"):
        return 1
    if key.startswith("coarse"):
        return 4 if int(key[-1]) in closed_coarse_bits(coarse) else 0
    if key == "fine":
        return 4 * fine
    return 8


def phase_noise_terms(isf, white, flicker, count=1):
    """Coefficients a and b of L(f) = a/f^2 + b/f^3 (linear, per Hz) for one device.

    isf, white and flicker are sampled evenly over the cycle: the ISF in rad a
    coulomb, the white density in A^2/Hz and the flicker coefficient K in A^2
    of a density K/f. count uncorrelated copies add their powers.
    """
    isf, white, flicker = (np.asarray(v, dtype=float) for v in (isf, white, flicker))
    if isf.ndim != 1 or isf.shape != white.shape or isf.shape != flicker.shape or isf.size < 3:
        raise MeasurementError("ISF and noise must be sampled at the same three or more phases")
    for name, value in (("ISF", isf), ("white density", white), ("flicker coefficient", flicker)):
        if not np.all(np.isfinite(value)):
            raise MeasurementError(f"the {name} holds a non-finite sample")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("a noise density is negative")
    scale = count / (2 * (2 * np.pi) ** 2)
    return scale * float(np.mean(isf ** 2 * white)), scale * float(np.mean(isf * np.sqrt(flicker)) ** 2)


def spot_dbc(a, b, offset=OFFSET_HZ):
    total = a / offset ** 2 + b / offset ** 3
    if not total > 0:
        raise MeasurementError("the phase noise is not positive")
    return 10 * math.log10(total)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def supply_charge(data, start, stop, frequency):
    """Charge drawn from vdd a node transition, the usual q_max of a ring of eight."""
    key = "i(vdd)" if "i(vdd)" in data else "vdd#branch"
    if key not in data:
        raise MeasurementError("the kick run lacks the supply current")
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    current = -np.trapezoid(data[key][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return float(current / (8 * frequency))


def check_models(template, sizes):
    """The noise deck must copy each device with the netlist's own model."""
    for key, (model, _, _) in sizes.items():
        found = [line.split()[5].lower() for line in template.splitlines()
                 if line.split()[:1] == [f"N_{key}"] and len(line.split()) > 5]
        if found != [model]:
            raise MeasurementError(f"the noise deck holds {found} for {key}, not {model}")


def noise_run(header, values, folder, keys):
    text = fill_deck(NOISE_DECK.read_text(), header, None, values)
    log = spice.run(text, folder, "dco_noise_bias", minutes=5)
    return {key: white_flicker(*spectrum) for key, spectrum in spectra(log, keys).items()}


def measure(header, netlist, workdir, coarse=COARSE, fine=FINE, period=PERIOD, jobs=2):
    """Phase noise of kfc_dco at fixed codes, from kicks and .noise at the cycle's bias points.

    L(f) = white_a/f^2 + flicker_b/f^3 in linear units a hertz, and the
    result also gives L(1 MHz), its white part and the 1/f^3 corner in dBc/Hz
    and Hz, and each source group's parts and share at 1 MHz.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = Path(workdir).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    sizes = device_sizes(text)
    probed = workdir / "kfc_dco_probed.sp"
    probed.write_text(f"* {probed.name}   generated by model/dco_noise.py from {Path(netlist).name}\n" +
                      probed_netlist(text, coarse, fine))

    # kicks
    values = {"coarse": coarse, "fine": fine, "period": f"{period:.6g}"}
    deck = fill_deck(ISF_DECK.read_text(), header, probed, values)
    log = spice.run(deck, workdir / "isf", "dco_isf", minutes=20)
    plan = spice.measures(log, ["t_pair", "t_first", "slot", "width"])
    data = spice.read_raw(workdir / "isf" / "dco_isf.raw")
    result = estimate(header, data, plan, sizes, workdir, coarse, fine, period, jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def estimate(header, data, plan, sizes, workdir, coarse=COARSE, fine=FINE, period=PERIOD, jobs=2):
    """Phase noise from the kick run's vectors and .noise at its bias points."""
    settle = plan["t_pair"] - 6 * period
    samples, ring_period, lags, pair, residual = isf_samples(data, settle)
    linearity = linearity_error(samples, pair)

    # device noise
    rising = crossing_series(data["time"], [data[f"v({RING_NODES[0]})"]], settle)[0]
    instants = bias_instants(rising, plan["t_pair"] - plan["width"])
    phases = np.arange(instants.size) / instants.size
    keys = list(sizes)
    check_models(NOISE_DECK.read_text(), sizes)
    decks = bias_values(data, instants, sizes, coarse)
    with ThreadPoolExecutor(max(1, min(2, jobs))) as pool:
        runs = list(pool.map(lambda item: noise_run(header, item[1], workdir / f"bias{item[0]:02d}", keys),
                             enumerate(decks)))

    # combination
    by_device = {}
    for key in keys:
        count = copies(key, coarse, fine)
        if count == 0:
            continue
        isf = device_isf(key, samples, lags, phases)
        white = np.array([run[key][0] for run in runs])
        flicker = np.array([run[key][1] for run in runs])
        by_device[key] = phase_noise_terms(isf, white, flicker, count)
    a = sum(term[0] for term in by_device.values())
    b = sum(term[1] for term in by_device.values())
    total = a / OFFSET_HZ ** 2 + b / OFFSET_HZ ** 3
    by_source = {}
    for group, members in GROUPS.items():
        ga = sum(by_device[m][0] for m in members if m in by_device)
        gb = sum(by_device[m][1] for m in members if m in by_device)
        by_source[group] = {
            "white_dbc":   10 * math.log10(ga / OFFSET_HZ ** 2) if ga > 0 else -math.inf,
            "flicker_dbc": 10 * math.log10(gb / OFFSET_HZ ** 3) if gb > 0 else -math.inf,
            "share_pct":   100 * (ga / OFFSET_HZ ** 2 + gb / OFFSET_HZ ** 3) / total,
        }

    frequency = 1 / ring_period
    q_max = supply_charge(data, instants[0], plan["t_pair"] - plan["width"], frequency)
    x, h, _ = samples["ring"]
    h_rms, h_dc = isf_stats(x, h)
    return {
        "l_1mhz_dbc":        spot_dbc(a, b),
        "white_1mhz_dbc":    spot_dbc(a, 0.0),
        "flicker_corner_hz": b / a,
        "white_a":           a,
        "flicker_b":         b,
        "by_source":         by_source,
        "frequency_ghz":     frequency / 1e9,
        "gamma_rms":         h_rms * q_max,
        "gamma_dc":          h_dc * q_max,
        "isf_rms_rad_fc":    h_rms * 1e-15,
        "isf_dc_rad_fc":     h_dc * 1e-15,
        "q_max_fc":          q_max * 1e15,
        "kicks":             sum(len(s[0]) for s in samples.values()) + 1,
        "bias_points":       len(instants),
        "linearity_pct":     100 * linearity,
        "fit_residual_fs":   residual * 1e15,
        "by_device":         by_device,
        "samples":           samples,
        "lags":              lags,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="kfc_dco phase noise estimate from kicks and .noise")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="kfc_dco netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR/dco_noise)")
    parser.add_argument("--period", type=float, default=PERIOD, help="ring period guess in seconds")
    args = parser.parse_args()

    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("header", header), ("netlist", netlist)):
        if not path or not Path(path).is_file():
            raise spice.SimulationError(f"no {name} file was given")
    workdir = args.workdir or (os.environ.get("SIGNOFF_DIR") and Path(os.environ["SIGNOFF_DIR"], "dco_noise"))
    if not workdir:
        raise spice.SimulationError("no run folder was given")

    result = measure(header, netlist, workdir, period=args.period)
    figures = {key: value for key, value in result.items() if isinstance(value, (int, float))}
    for group, parts in result["by_source"].items():
        for part, value in parts.items():
            figures[f"{group}_{part}"] = value
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} could not be measured")
        print(f"dco_noise.{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, waveform.WaveformError) as error:
        print(f"dco noise failed: {error}", file=sys.stderr)
        sys.exit(1)
