# ------------------------------------------------------------------------------
# dco.py   kfc_dco range, bands, start-up and drift, kfc_div8 floor
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import div8_low  # noqa: E402
import kitcell  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Codes and limits
# ------------------------------------------------------------------------------

COARSE_BITS = 7
FINE_CELLS  = 32
COARSE_MAX  = 2 ** COARSE_BITS - 1
FINE_LOW    = 4
FINE_HIGH   = 28
FINE_SEARCH = 16
BAND_LOW    = 3.5
BAND_HIGH   = 4.5
KFINE_AT    = 4.0
SPACING_TOL = 0.03

STEP_PS        = 2
SEARCH_CODES   = (0, 32, 64, 96, COARSE_MAX)
SEARCH_MARGIN  = 2
LEAD_CYCLES    = 3
SEGMENT_CYCLES = 2.9
SETTLE_CYCLES  = 0.6
TIMED_EDGES    = 2
START_CYCLES   = 8

DRIFT_EARLY   = 20e-9
DRIFT_LATE    = 50e-9
DRIFT_WINDOW  = 10e-9
DRIFT_STOP    = 60.2e-9
DRIFT_STEP_PS = 4
DRIFT_FALLBACK_PS = 2
MSB_LEAD      = 20e-9
WINDOW_EDGES  = 10
FIT_RESIDUAL  = 0.1
DITHER_CODES  = (12, 20)

BENCHES      = Path(__file__).resolve().parent
DRIFT_DECK   = BENCHES / "dco_drift.sp"
DITHER_DECK  = BENCHES / "dco_dither.sp"
BANK_DRIVERS = BENCHES / "bank_drivers.sp"
CORNERS      = BENCHES / "corners"
NETLIST      = BENCHES.parent / "analog" / "kfc_dco.sp"
KIT_CELLS    = "kit_cells.sp"
HEADER_LINE  = ".include corners/tt.sp"
NETLIST_LINE = ".include ../analog/kfc_dco.sp"
KIT_LINE     = ".include kit_cells.sp"
BANK_LINE    = ".include bank_drivers.sp"

# slow-and-cold crossing: the slow corner's header at -40 C
COLD_HEADER  = "crossing_slow_cold.sp"
COLD_TEMP    = -40
SLOW_MODELS  = "7nm_SS.pm"
SLOW_PARAMS  = {"vdd": 0.665, "rspread": 1.15, "cspread": 1.15}


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Band measures
# ------------------------------------------------------------------------------

def band_table(points):
    """Frequencies in GHz keyed (coarse, fine); rejects codes out of range and bad values."""
    table = {}
    for key, value in dict(points).items():
        try:
            coarse, fine = key
        except (TypeError, ValueError):
            raise MeasurementError(f"code {key!r} is not a (coarse, fine) pair") from None
        if not (isinstance(coarse, int) and 0 <= coarse <= COARSE_MAX):
            raise MeasurementError(f"coarse code {coarse!r} out of range")
        if not (isinstance(fine, int) and 0 <= fine <= FINE_CELLS):
            raise MeasurementError(f"fine code {fine!r} out of range")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"f({coarse}, {fine}) = {value!r} is not a frequency")
        table[(coarse, fine)] = float(value)
    return table


def band(table, coarse):
    """Top and bottom of one band, f(c, 4) and f(c, 28)."""
    try:
        top, bottom = table[(coarse, FINE_LOW)], table[(coarse, FINE_HIGH)]
    except KeyError:
        raise MeasurementError(f"band {coarse} lacks fine code {FINE_LOW} or {FINE_HIGH}") from None
    if top <= bottom:
        raise MeasurementError(f"band {coarse} does not fall with the fine code "
                               f"({top:.4f} GHz at {FINE_LOW}, {bottom:.4f} GHz at {FINE_HIGH})")
    return top, bottom


def timed_bands(table):
    return sorted({coarse for coarse, fine in table if fine in (FINE_LOW, FINE_HIGH)})


def touching_bands(table, low=BAND_LOW, high=BAND_HIGH):
    """Bands whose usable range meets low..high GHz."""
    touching = []
    for coarse in timed_bands(table):
        top, bottom = band(table, coarse)
        if top >= low and bottom <= high:
            touching.append(coarse)
    if not touching:
        raise MeasurementError(f"no timed band reaches {low} to {high} GHz")
    return touching


def band_pairs(table, low=BAND_LOW, high=BAND_HIGH):
    """Adjacent pairs (c, c+1) of which at least one band meets low..high GHz.

    Both bands of every such pair must have been timed, so the timed set must
    reach one band past the window on each side.
    """
    touching = touching_bands(table, low, high)
    pairs = sorted({(c - 1, c) for c in touching if c > 0} |
                   {(c, c + 1) for c in touching if c < COARSE_MAX})
    timed = set(timed_bands(table))
    missing = sorted({c for pair in pairs for c in pair} - timed)
    if missing:
        raise MeasurementError(f"bands {missing} next to the window were not timed")
    return pairs


def overlap(table, coarse):
    """Overlap of bands c and c+1 as a share of band c."""
    top, bottom = band(table, coarse)
    lower_top, _ = band(table, coarse + 1)
    return (lower_top - bottom) / (top - bottom)


def coarse_step_codes(table, coarse):
    """Step from band c to c+1 at fine code 4, in fine codes of band c."""
    top, bottom = band(table, coarse)
    lower_top, _ = band(table, coarse + 1)
    return (top - lower_top) * (FINE_HIGH - FINE_LOW) / (top - bottom)


def overlap_min_pct(table, low=BAND_LOW, high=BAND_HIGH):
    return 100 * min(overlap(table, c) for c, _ in band_pairs(table, low, high))


def step_max_codes(table, low=BAND_LOW, high=BAND_HIGH):
    return max(coarse_step_codes(table, c) for c, _ in band_pairs(table, low, high))


def kfine_mhz(table, target=KFINE_AT):
    """Fine step of the timed band whose centre lies nearest the target, in MHz."""
    bands = timed_bands(table)
    if not bands:
        raise MeasurementError("no band was timed")
    centre = {c: sum(band(table, c)) / 2 for c in bands}
    nearest = min(bands, key=lambda c: (abs(centre[c] - target), c))
    top, bottom = band(table, nearest)
    return 1000 * (top - bottom) / (FINE_HIGH - FINE_LOW)


def search_period(search):
    """Every coarse code and its period in ns, interpolated from a search at one fine code.

    The period is close to linear in the coarse code.
    """
    points = sorted((int(c), float(f)) for c, f in dict(search).items())
    if len(points) < 2:
        raise MeasurementError("the search needs two or more coarse codes")
    codes = np.array([c for c, _ in points], dtype=float)
    periods = np.array([1 / f if f > 0 and math.isfinite(f) else np.nan for _, f in points])
    if np.any(~np.isfinite(periods)) or np.any(np.diff(periods) <= 0):
        raise MeasurementError("the search frequencies must fall as the coarse code rises")
    grid = np.arange(0, COARSE_MAX + 1)
    return grid, np.interp(grid, codes, periods)


def select_bands(search, low=BAND_LOW, high=BAND_HIGH, margin=SEARCH_MARGIN):
    """Coarse codes to time, from a search at one fine code, widened by margin codes each way."""
    grid, period = search_period(search)
    inside = grid[(period >= 1 / high) & (period <= 1 / low)]
    if inside.size == 0:
        if period[0] > 1 / low:
            raise MeasurementError(f"every band runs below {low} GHz")
        if period[-1] < 1 / high:
            raise MeasurementError(f"every band runs above {high} GHz")
        inside = grid[[int(np.argmin(np.abs(period - 2 / (low + high))))]]
    first = max(0, int(inside[0]) - margin)
    last = min(COARSE_MAX, int(inside[-1]) + margin)
    return list(range(first, last + 1))


def nearest_code(search, target=KFINE_AT):
    """Coarse code whose interpolated frequency at the search's fine code lies nearest target GHz."""
    grid, period = search_period(search)
    return int(grid[np.argmin(np.abs(1 / period - target))])


def phase_spacing(edges, end):
    """Spacing of each ph[k] after ph[k-1], in eighths of a period, over the last full period."""
    if len(edges) != 8 or any(len(e) < 3 for e in edges):
        raise MeasurementError("every phase needs three or more rising edges")
    last = [e[e < end][-2] if np.sum(e < end) >= 2 else np.nan for e in edges]
    period = edges[0][-1] - edges[0][-2]
    spacing = []
    for k in range(8):
        start = last[(k - 1) % 8]
        later = edges[k][edges[k] > start]
        if not math.isfinite(start) or later.size == 0:
            raise MeasurementError(f"ph{k} has no edge after ph{(k - 1) % 8}")
        spacing.append((later[0] - start) / (period / 8))
    return spacing


# ------------------------------------------------------------------------------
# Drift and dither measures
# ------------------------------------------------------------------------------

def edge_times(edges):
    if edges is None:
        raise MeasurementError("no edge times were given")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times must be a finite 1-D list")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must rise strictly")
    return edges


def finite_time(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{name} = {value!r} is not a time")
    return float(value)


def window_frequency(edges, start, length=DRIFT_WINDOW):
    """Frequency in Hz of a least-squares line through every edge inside start..start+length.

    Every edge time carries the error of its interpolation between time
    points, which a line through all of them averages out, so the drift
    runs can take a longer step than two edges would allow.
    """
    edges = edge_times(edges)
    start = finite_time(start, "window start")
    inside = edges[(edges >= start) & (edges <= start + length)]
    if inside.size < WINDOW_EDGES:
        raise MeasurementError(f"{inside.size} edges between {start * 1e9:.2f} and "
                               f"{(start + length) * 1e9:.2f} ns, fewer than {WINDOW_EDGES}")
    count = np.arange(inside.size) - (inside.size - 1) / 2
    centred = inside - inside.mean()
    period = np.dot(count, centred) / np.dot(count, count)
    if not period > 0:
        raise MeasurementError(f"the edges from {start * 1e9:.2f} ns give no period")

    # A lost or doubled edge would bend the line rather than break it
    residual = np.max(np.abs(centred - period * count))
    if residual > FIT_RESIDUAL * period:
        raise MeasurementError(f"an edge from {start * 1e9:.2f} ns lies {residual / period:.2f} "
                               f"periods off the line through the window")
    return 1 / period


def drift_ppm(edges, start):
    """Signed frequency change in ppm from the window 20 ns after start to the one 50 ns after.

    The windows' frequencies in GHz come back with it.
    """
    start = finite_time(start, "start")
    early = window_frequency(edges, start + DRIFT_EARLY)
    late = window_frequency(edges, start + DRIFT_LATE)
    return 1e6 * (late / early - 1), early / 1e9, late / 1e9


def worst_drift_ppm(ramp, msb):
    """Larger magnitude of the drifts after the supply ramp and after the MSB step."""
    for name, value in (("ramp", ramp), ("msb", msb)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"the {name} drift {value!r} is not a number")
    return max(abs(ramp), abs(msb))


def phase_frequency(edges, start, end):
    """Mean frequency in GHz from start to end, from the ring's phase at both times.

    Under a dithered code the period wobbles, so whole periods would end at
    different points of the dither. Taking the phase at times a whole number
    of dither periods apart cancels the wobble.
    """
    edges = edge_times(edges)
    start, end = finite_time(start, "start"), finite_time(end, "end")
    inside = np.sum((edges >= start) & (edges <= end))
    if end <= start or inside < WINDOW_EDGES:
        raise MeasurementError(f"{inside} edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns, "
                               f"fewer than {WINDOW_EDGES}")
    try:
        phase = waveform.cycle_phase(edges, [start, end])
    except waveform.WaveformError as error:
        raise MeasurementError(f"no phase from {start * 1e9:.2f} to {end * 1e9:.2f} ns: {error}") from None
    return (phase[1] - phase[0]) / (end - start) / 1e9


def fine_step_mhz(f_low, f_high, codes=DITHER_CODES):
    """Fine step in MHz a code, from the frequencies in GHz at two fine codes."""
    for value in (f_low, f_high):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{value!r} is not a frequency")
    low, high = codes
    return 1000 * (f_low - f_high) / (high - low)


def cubic_crossings(time, value, level):
    """Rising crossings of level on the cubic through two time points either side.

    A straight line between points 4 ps apart misplaces a ring edge by tens
    of femtoseconds, by an amount that beats with the ring's period. A
    crossing with fewer than two points on either side is dropped.
    """
    linear = waveform.crossings(time, value, level)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    keep = (index >= 1) & (index <= time.size - 3)
    index, guess = index[keep], linear[keep]
    around = index[:, None] + np.arange(-1, 3)
    t, v = time[around], value[around] - level
    if np.any(np.diff(t, axis=1) <= 0):
        raise MeasurementError("two time points around an edge coincide")

    # Newton form of the cubic, solved from the linear crossing
    d01 = (v[:, 1] - v[:, 0]) / (t[:, 1] - t[:, 0])
    d12 = (v[:, 2] - v[:, 1]) / (t[:, 2] - t[:, 1])
    d23 = (v[:, 3] - v[:, 2]) / (t[:, 3] - t[:, 2])
    d012 = (d12 - d01) / (t[:, 2] - t[:, 0])
    d123 = (d23 - d12) / (t[:, 3] - t[:, 1])
    d0123 = (d123 - d012) / (t[:, 3] - t[:, 0])
    x = guess
    for _ in range(6):
        a, b, c = x - t[:, 0], x - t[:, 1], x - t[:, 2]
        inner = d012 + c * d0123
        slope = d01 + b * inner + a * (inner + b * d0123)
        if np.any(slope <= 0):
            raise MeasurementError("the waveform does not rise through an edge")
        x = np.clip(x - (v[:, 0] + a * (d01 + b * inner)) / slope, t[:, 1], t[:, 2])
    return x


# ------------------------------------------------------------------------------
# Slow-and-cold crossing
# ------------------------------------------------------------------------------

def cold_header(text):
    """The slow corner's header with its temperature set to -40 C.

    The crossing is defined on the slow corner alone, so a header that is not
    the ss models at 0.665 V with passives +15% fails, as does one that
    cannot be read.
    """
    lines = text.splitlines()
    models, temps, params = [], [], {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".include", ".lib"):
            models.append(Path(words[1].strip("'\"")).name if len(words) > 1 else "")
        elif head == ".temp":
            temps.append(index)
        elif head == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if not match:
                raise MeasurementError(f"header line not read: {line.strip()}")
            params[match.group(1).lower()] = match.group(2)
        elif head not in (".option", ".options"):
            raise MeasurementError(f"header line not read: {line.strip()}")
    if models != [SLOW_MODELS]:
        raise MeasurementError(f"the header loads {models or 'no models'}, not {SLOW_MODELS} alone")
    for name, wanted in SLOW_PARAMS.items():
        try:
            value = float(params[name])
        except (KeyError, ValueError):
            raise MeasurementError(f"the header sets no number for {name}") from None
        if not math.isclose(value, wanted, rel_tol=1e-9):
            raise MeasurementError(f"the header sets {name} = {value:g}, not the slow corner's {wanted:g}")
    if len(temps) != 1:
        raise MeasurementError(f"the header sets .temp {len(temps)} times, not once")
    words = lines[temps[0]].split()
    try:
        float(words[1])
    except (IndexError, ValueError):
        raise MeasurementError(f"header line not read: {lines[temps[0]].strip()}") from None
    lines[temps[0]] = f".temp {COLD_TEMP}"
    return "\n".join(lines) + "\n"


def write_cold_header(header, folder):
    """The crossing's header, written into the run folder; returns its path."""
    text = cold_header(Path(header).read_text(errors="replace"))
    target = Path(folder, COLD_HEADER)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {Path(header).name} of the slow corner at {COLD_TEMP} C, written by "
                      f"benches/dco.py for the slow-and-cold crossing\n" + text)
    return target


# ------------------------------------------------------------------------------
# Run usage
# ------------------------------------------------------------------------------

TIME_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
USAGE = []
USAGE_LOCK = threading.Lock()


def run_usage(log):
    """Newton iterations and time points that 'rusage totiter tranpoints' printed in a log."""
    iterations = spice.total_iterations(log)
    if iterations == 0:
        raise spice.SimulationError("the log prints no Newton iteration")
    points = TIME_POINTS.findall(log)
    if len(points) != 1:
        raise spice.SimulationError(f"the log prints {len(points)} time point totals, not one")
    return iterations, int(points[0])


def record_usage(label, devices, iterations, points):
    with USAGE_LOCK:
        USAGE.append((label, devices, iterations, points))


def count_run(folder, name, label=None):
    """Devices, iterations and time points of the run that spice.run left in folder, added to the count.

    A run that stopped early prints its usage too, and counts.
    """
    folder = Path(folder)
    log = Path(folder, f"{name}.log")
    if not log.is_file():
        raise spice.SimulationError(f"{log} is not there")
    iterations, points = run_usage(log.read_text(errors="replace"))
    devices = spice.deck_devices(Path(folder, f"{name}.sp").read_text(), folder)
    record_usage(label or name, devices, iterations, points)
    return devices, iterations, points


def usage_totals():
    with USAGE_LOCK:
        if not USAGE:
            raise MeasurementError("no run was counted")
        return (sum(devices * iterations for _, devices, iterations, _ in USAGE),
                sum(points for _, _, _, points in USAGE))


def counted_run(text, folder, name, label=None):
    """spice.run, with the run counted."""
    log = spice.run(text, folder, name)
    count_run(folder, name, label)
    return log


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill_deck(template, header, netlist, kit_cells, values):
    """A bench deck with the corner's header, the netlist, the kit's buffer and the bank drivers included."""
    includes = {HEADER_LINE: header, NETLIST_LINE: netlist, KIT_LINE: kit_cells, BANK_LINE: BANK_DRIVERS}
    return spice.fill_deck(template, includes, values)


def bit_source(name, node, levels, times, edge=15e-12):
    """A control bit held at 0 or vdd, switching with 15 ps edges at the segment bounds."""
    if all(level == levels[0] for level in levels):
        return f"{name} {node}_drive 0 {'{vdd}' if levels[0] else 0}"
    points = [f"0 {'{vdd}' if levels[0] else 0}"]
    for start, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if before != after:
            points.append(f"{start:.12g} {'{vdd}' if before else 0}")
            points.append(f"{start + edge:.12g} {'{vdd}' if after else 0}")
    return f"{name} {node}_drive 0 PWL({' '.join(points)})"


def deck(header, netlist, wire, segments, startup=False, probes=("ph0",), kit_cells=KIT_CELLS):
    """One transient through a list of (coarse, fine, seconds) segments, cut to whole picoseconds."""
    times = [0.0]
    for _, _, length in segments:
        times.append(round(times[-1] * 1e12 + max(1, round(length * 1e12))) * 1e-12)
    lines = [f"* kfc_dco bench, {len(segments)} segments",
             f".include {header}",
             f".include {netlist}",
             f".include {kit_cells}",
             f".include {BANK_DRIVERS}",
             f".param wire={wire}",
             ""]

    if startup:
        lines += ["VDD  vdd 0 PWL(0 0 200p {vdd})", "VEN  en_drive vdd 0"]
    else:
        lines += ["VDD  vdd 0 {vdd}", "VEN  en_drive 0 {vdd}"]
    lines.append("VDDL vddl 0 {vdd}")
    coarse_bits = [f"c{i}" for i in range(COARSE_BITS)]
    fine_bits = [f"f{j}" for j in range(FINE_CELLS)]
    ports = " ".join(coarse_bits + fine_bits + [f"ph{k}" for k in range(8)])
    lines.append(f"XDCO vdd 0 en {ports} kfc_dco")
    inputs = [f"cin{i}" for i in range(COARSE_BITS)] + [f"fin{j}" for j in range(FINE_CELLS)]
    lines.append(f"XBANK vddl 0 {' '.join(inputs + coarse_bits + fine_bits)} kfc_bank_drivers")

    # Every control source drives through 100 ohm. Tied straight to the gates,
    # their near-zero branch currents stalled ngspice with "timestep too small".
    for i in range(COARSE_BITS):
        levels = [(coarse >> i) & 1 for coarse, _, _ in segments]
        lines.append(bit_source(f"VC{i}", f"c{i}", levels, times))
    for j in range(FINE_CELLS):
        levels = [int(j < fine) for _, fine, _ in segments]
        lines.append(bit_source(f"VF{j}", f"f{j}", levels, times))
    lines.append("RDen en_drive en 100")
    for node, bank_input in zip(coarse_bits + fine_bits, inputs):
        lines.append(f"RD{node} {node}_drive {bank_input} 100")

    lines.append("")
    lines.append("* routing to the other blocks")
    for k in range(8):
        lines.append(f"CWP{k} ph{k} 0 {{1f*wire*cspread}}")
    lines.append("* TDC input inverter on every phase, driving two sampler gates")
    for k in range(8):
        lines.append(f"NTP{k} tdc{k} ph{k} vdd vdd pmos_lvt l=20n nfin=2")
        lines.append(f"NTN{k} tdc{k} ph{k} 0 0 nmos_lvt l=20n nfin=2")
        for gate in "ab":
            lines.append(f"NS{k}{gate} 0 tdc{k} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"CWT{k} tdc{k} 0 {{0.15f*wire*cspread}}")
    lines.append("* divider and I/Q buffer clock inputs")
    for k, count in ((0, 2), (2, 1), (4, 1)):
        for index in range(count):
            tag = f"{k}{'ab'[index]}"
            lines.append(f"NCP{tag} clk{tag} ph{k} vdd vdd pmos_lvt l=20n nfin=2")
            lines.append(f"NCN{tag} clk{tag} ph{k} 0 0 nmos_lvt l=20n nfin=2")
            lines.append(f"CCW{tag} clk{tag} 0 {{0.15f*wire*cspread}}")

    # Without .ic the even ring would have to leave its metastable point first,
    # which costs more simulated time than the measurement itself.
    if not startup:
        high = " ".join(f"v(xdco.ring{q})={{vdd}}" for q in (5, 6, 7))
        low = " ".join(f"v(xdco.ring{q})=0" for q in (1, 2, 3))
        lines.append(f".ic {high} {low} v(xdco.ring0)={{vdd/2}} v(xdco.ring4)={{vdd/2}}")
    lines += ["",
              ".options method=trap",
              f".tran {STEP_PS}p {times[-1]:.12g} 0 {STEP_PS}p",
              ".control",
              "run",
              f"write {{raw}} {' '.join(f'v({p})' for p in probes)}",
              "rusage totiter tranpoints",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), times


def simulate(folder, name, text, probes):
    text = text.replace("{raw}", f"{name}.raw")
    counted_run(text, folder, name)
    data = spice.read_raw(Path(folder, f"{name}.raw"))
    return data["time"], [data[f"v({p})"] for p in probes]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def segment_frequencies(time, value, times, periods):
    """Mean frequency in GHz over the timed part of each segment."""
    level = (np.max(value) + np.min(value)) / 2
    edges = waveform.crossings(time, value, level)
    result = []
    for start, end, period in zip(times[:-1], times[1:], periods):
        inside = edges[(edges > start + SETTLE_CYCLES * period) & (edges < end)]
        if inside.size < TIMED_EDGES:
            raise MeasurementError(f"too few edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        result.append(waveform.frequency(inside) / 1e9)
    return result


def timed_segments(codes, periods):
    """Segments of a timed run: a lead at the first code, then each code in turn.

    The lead lets the ring settle from its .ic, which takes longer than the
    settling after a code step.
    """
    segments = [(*codes[0], LEAD_CYCLES * periods[0])]
    segments += [(c, f, SEGMENT_CYCLES * period) for (c, f), period in zip(codes, periods)]
    return segments


def timed_run(setup, name, codes, periods):
    """Frequencies in GHz of a list of codes, timed one after another in one transient."""
    header, netlist, wire, folder = setup
    text, times = deck(header, netlist, wire, timed_segments(codes, periods))
    time, (ph0,) = simulate(folder, name, text, ("ph0",))
    found = segment_frequencies(time, ph0, times, [periods[0]] + list(periods))
    return dict(zip(codes, found[1:]))


def startup_length(period):
    return 0.6e-9 + START_CYCLES * period


def startup_run(setup, name, coarse, fine, period):
    header, netlist, wire, folder = setup
    probes = tuple(f"ph{k}" for k in range(8))
    length = startup_length(period)
    text, _ = deck(header, netlist, wire, [(coarse, fine, length)], startup=True, probes=probes)
    time, values = simulate(folder, name, text, probes)
    tail = time > time[-1] / 2
    edges = [waveform.crossings(time, v, (np.max(v[tail]) + np.min(v[tail])) / 2) for v in values]
    spacing = phase_spacing(edges, time[-1])
    return all(abs(s - 1) <= SPACING_TOL for s in spacing), spacing


def ring_edges(time, value, after):
    """Rising edges of one phase at its mid level, taken where the supply has settled."""
    settled = value[np.asarray(time) >= after]
    if settled.size < 2:
        raise MeasurementError(f"the run ends before {after * 1e9:.2f} ns")
    return cubic_crossings(time, value, (np.max(settled) + np.min(settled)) / 2)


def drift_length(toggled):
    return (MSB_LEAD if toggled else 0.0) + DRIFT_STOP


def drift_run(setup, name, coarse, toggled):
    """Drift after a supply ramp at coarse, or after a step of c6 back to coarse.

    At fast the MSB run stopped 0.49 ns in with too small a step at 4 ps, so
    a run that stops that way is run again at the fallback step, in its own
    folder beside the first.
    """
    for step in (DRIFT_STEP_PS, DRIFT_FALLBACK_PS):
        run_folder = Path(setup[3], name if step == DRIFT_STEP_PS else f"{name}_{step}ps")
        try:
            return drift_at(setup, run_folder, coarse, toggled, step)
        except spice.SimulationError:
            log = run_folder / "dco_drift.log"
            stalled = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stalled or step == DRIFT_FALLBACK_PS:
                raise
            count_run(run_folder, "dco_drift", run_folder.name)
            print(f"dco bench: {name} stopped with too small a step at {step} ps, run again at "
                  f"{DRIFT_FALLBACK_PS} ps", file=sys.stderr)


def drift_at(setup, run_folder, coarse, toggled, step):
    header, netlist, wire, folder = setup
    values = {"wire": wire, "coarse": coarse, "fine": FINE_SEARCH, "toggled": int(toggled),
              "step": f"{step}p", "t_msb": f"{MSB_LEAD * 1e9:g}n"}
    text = fill_deck(DRIFT_DECK.read_text(), header, netlist, Path(folder, KIT_CELLS), values)
    log = counted_run(text, run_folder, "dco_drift", run_folder.name)
    start = spice.measures(log, ["t_start"])["t_start"]
    data = spice.read_raw(run_folder / "dco_drift.raw")
    edges = ring_edges(data["time"], data["v(ph0)"], start + DRIFT_EARLY)
    return drift_ppm(edges, start)


def dither_run(setup, name, coarse):
    """Frequencies in GHz of the four segments of the dither deck at coarse."""
    header, netlist, wire, folder = setup
    low, high = DITHER_CODES
    values = {"wire": wire, "coarse": coarse, "low": low, "high": high}
    text = fill_deck(DITHER_DECK.read_text(), header, netlist, Path(folder, KIT_CELLS), values)
    run_folder = Path(folder, name)
    log = counted_run(text, run_folder, "dco_dither", name)
    bounds = spice.measures(log, ["end1", "end2", "end3", "end4", "timed"])
    ends = [bounds[key] for key in ("end1", "end2", "end3", "end4")]
    data = spice.read_raw(run_folder / "dco_dither.raw")
    edges = ring_edges(data["time"], data["v(ph0)"], ends[0] - bounds["timed"])
    found = [phase_frequency(edges, end - bounds["timed"], end) for end in ends]
    return dict(zip(("static_low", "dither_low", "dither_high", "static_high"), found))


def time_points(length, step_ps):
    return length / (step_ps * 1e-12)


def run_longest_first(jobs, workers):
    """Results of (name, points, function, args) jobs, run on workers processes, most time points first.

    With one worker every run waits for the one before, so the bench never
    holds more ngspice processes than the cores that it was given. A failed
    run cancels those not yet started.
    """
    if workers < 1:
        raise spice.SimulationError(f"{workers} workers cannot run a simulation")
    queue = sorted(jobs, key=lambda job: -job[1])
    results, running, failure = {}, {}, None
    with ThreadPoolExecutor(workers) as pool:
        while queue or running:
            while queue and len(running) < workers and failure is None:
                name, _, function, args = queue.pop(0)
                running[pool.submit(timed_job, function, *args)] = name
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                if future.exception() is not None:
                    failure = failure or future.exception()
                else:
                    results[name] = future.result()
    if failure is not None:
        raise failure
    return results


def timed_job(function, *args):
    """A job's result with its wall seconds."""
    start = time.monotonic()
    return function(*args), time.monotonic() - start


def search_periods(codes):
    """Period guesses on the slow side, so that every segment holds enough edges."""
    return [(1 + 4 * c / COARSE_MAX) / 5e9 for c, _ in codes]


def band_job(setup, search, bands, name):
    """One timed run of every band at both fine codes.

    The bands stay in one run whatever the workers. The first segment after
    a run's .ic lead reads about 1800 ppm low at slow, and a pair split
    between two runs lost 4% of its overlap.
    """
    known = [(c, 1 / search[(c, FINE_SEARCH)]) for c in SEARCH_CODES]
    codes = [(c, f) for c in bands for f in (FINE_LOW, FINE_HIGH)]
    periods = [1.03e-9 * float(np.interp(c, *zip(*known))) for c, _ in codes]
    length = sum(s for _, _, s in timed_segments(codes, periods))
    return (name, time_points(length, STEP_PS), timed_run, (setup, name, codes, periods))


def tuning_record(corner, wire, search, table, coarse):
    """The bench's frequency tables, for the tuning plot."""
    return {
        "corner":      corner,
        "wire":        wire,
        "fine_low":    FINE_LOW,
        "fine_high":   FINE_HIGH,
        "fine_search": FINE_SEARCH,
        "drift_code":  coarse,
        "search":      [{"coarse": c, "fine": f, "ghz": float(v)} for (c, f), v in sorted(search.items())],
        "bands":       [{"coarse": c, "low_ghz": table[(c, FINE_LOW)], "high_ghz": table[(c, FINE_HIGH)]}
                        for c in timed_bands(table)],
    }


def bench():
    workers = spice.workers()
    header, netlist = spice.signoff_inputs()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    setup = (header, netlist, f"{wire:g}", folder)
    log = []
    USAGE.clear()
    kitcell.write_kit_cells(folder)

    # At slow the bench also runs its search and drift decks at the
    # slow-and-cold crossing, on a header that it writes into the run folder
    cold = corner == "slow"
    if cold:
        cold_setup = (write_cold_header(header, folder), netlist, f"{wire:g}", folder)

    # coarse search with both extreme codes, which every later run needs
    search_codes = [(0, 0)] + [(c, FINE_SEARCH) for c in SEARCH_CODES] + [(COARSE_MAX, FINE_CELLS)]
    periods = search_periods(search_codes)
    length = sum(s for _, _, s in timed_segments(search_codes, periods))
    searches = [("search", time_points(length, STEP_PS), timed_run, (setup, "search", search_codes, periods))]
    if cold:
        cold_codes = [(c, FINE_SEARCH) for c in SEARCH_CODES]
        cold_periods = search_periods(cold_codes)
        cold_length = sum(s for _, _, s in timed_segments(cold_codes, cold_periods))
        searches.append(("cold_search", time_points(cold_length, STEP_PS), timed_run,
                         (cold_setup, "cold_search", cold_codes, cold_periods)))
    found = run_longest_first(searches, workers)
    for name, points, _, _ in searches:
        log.append((name, points * STEP_PS * 1e-12, STEP_PS, found[name][1]))
    search = found["search"][0]
    f_max, f_min = search[(0, 0)], search[(COARSE_MAX, FINE_CELLS)]
    coarse = nearest_code({c: search[(c, FINE_SEARCH)] for c in SEARCH_CODES})

    # drift, start-up and bands
    low_period = 1 / (f_min * 1e9)
    jobs = [
        ("drift_msb", time_points(drift_length(True), DRIFT_STEP_PS),
         drift_run, (setup, "drift_msb", coarse, True)),
        ("drift_ramp", time_points(drift_length(False), DRIFT_STEP_PS),
         drift_run, (setup, "drift_ramp", coarse, False)),
        ("startup_high", time_points(startup_length(1 / 4e9), STEP_PS),
         startup_run, (setup, "startup_high", 0, 0, 1 / 4e9)),
        ("startup_low", time_points(startup_length(low_period), STEP_PS),
         startup_run, (setup, "startup_low", COARSE_MAX, FINE_CELLS, low_period)),
    ]
    bands = select_bands({c: search[(c, FINE_SEARCH)] for c in SEARCH_CODES})
    jobs.append(band_job(setup, search, bands, "bands0"))
    if cold:
        cold_coarse = nearest_code({c: v for (c, _), v in found["cold_search"][0].items()})
        for toggled, name in ((True, "cold_drift_msb"), (False, "cold_drift_ramp")):
            jobs.append((name, time_points(drift_length(toggled), DRIFT_STEP_PS),
                         drift_run, (cold_setup, name, cold_coarse, toggled)))
    results = run_longest_first(jobs, workers)
    for name, points, _, _ in jobs:
        step = DRIFT_STEP_PS if "drift" in name else STEP_PS
        log.append((name, points * step * 1e-12, step, results[name][1]))

    # A band next to the window that the search missed widens the set, which
    # is then timed again in one run
    table = dict(results["bands0"][0])
    for attempt in range(1, 3):
        try:
            band_pairs(band_table(table))
            break
        except MeasurementError:
            pass
        touching = touching_bands(band_table(table))
        wanted = set(range(max(0, touching[0] - 1), min(COARSE_MAX, touching[-1] + 1) + 1))
        timed = set(timed_bands(table))
        if wanted <= timed:
            raise MeasurementError("the timed bands do not bracket the window")
        again = band_job(setup, search, sorted(wanted | timed), f"bands{attempt}")
        table, seconds = run_longest_first([again], 1)[again[0]]
        log.append((again[0], again[1] * STEP_PS * 1e-12, STEP_PS, seconds))
    fast_ok, fast_spacing = results["startup_high"][0]
    slow_ok, slow_spacing = results["startup_low"][0]
    ramp_ppm, msb_ppm = results["drift_ramp"][0][0], results["drift_msb"][0][0]

    # divider at the corner, after the ring runs. Its deck prints no iteration
    # count, so its runs are in divider_cpu_s and not in device_iterations.
    divider_min, _, divider_seconds = div8_low.measure(header, netlist, folder / "divider")
    for run_folder in sorted(Path(folder, "divider").glob("f*g")):
        count_run(run_folder, "div8_low", f"divider_{run_folder.name}")

    table = band_table(table)
    figures = {
        "dco.f_min_ghz":        f_min,
        "dco.f_max_ghz":        f_max,
        "dco.overlap_min_pct":  overlap_min_pct(table),
        "dco.step_max_codes":   step_max_codes(table),
        "dco.kfine_mhz":        kfine_mhz(table),
        "dco.startup_ok":       int(fast_ok and slow_ok),
        "dco.drift_ppm":        worst_drift_ppm(ramp_ppm, msb_ppm),
        "dco.drift_ramp_ppm":   abs(ramp_ppm),
        "dco.drift_msb_ppm":    abs(msb_ppm),
        "dco.divider_min_ghz":    divider_min,
        "dco.divider_margin_ghz": f_min - divider_min,
        "dco.divider_cpu_s":      divider_seconds,
    }

    # tables
    lines = [f"{c:3d} {table[(c, FINE_LOW)]:.4f} {table[(c, FINE_HIGH)]:.4f}" for c in timed_bands(table)]
    spacing = " ".join(f"{s:.3f}" for s in fast_spacing + slow_spacing)
    Path(folder, "bands.txt").write_text(
        f"# wire={wire:g}  coarse  f(c,{FINE_LOW})  f(c,{FINE_HIGH})  GHz\n" + "\n".join(lines) +
        "\n# search " + " ".join(f"{c}/{f}:{v:.4f}" for (c, f), v in search.items()) +
        f"\n# start-up spacing, all off then all on: {spacing}\n")
    Path(folder, "tuning.json").write_text(
        json.dumps(tuning_record(corner, wire, search, table, coarse), indent=1) + "\n")

    # slow-and-cold crossing
    drifts = [("ramp", coarse, results["drift_ramp"][0]), ("msb", coarse, results["drift_msb"][0])]
    if cold:
        cold_ramp, cold_msb = results["cold_drift_ramp"][0], results["cold_drift_msb"][0]
        figures["dco.drift_cold_ppm"] = worst_drift_ppm(cold_ramp[0], cold_msb[0])
        figures["dco.drift_cold_code"] = cold_coarse
        drifts += [("cold ramp", cold_coarse, cold_ramp), ("cold msb", cold_coarse, cold_msb)]

    early = f"{DRIFT_EARLY * 1e9:g}-{(DRIFT_EARLY + DRIFT_WINDOW) * 1e9:g} ns"
    late = f"{DRIFT_LATE * 1e9:g}-{(DRIFT_LATE + DRIFT_WINDOW) * 1e9:g} ns"
    Path(folder, "drift.txt").write_text(
        f"# wire={wire:g}  fine {FINE_SEARCH}  step {DRIFT_STEP_PS} ps  "
        f"MSB lead {MSB_LEAD * 1e9:g} ns  windows after the start, GHz\n"
        + (f"# cold: {COLD_HEADER}, {COLD_TEMP} C\n" if cold else "")
        + f"# start    coarse  {early:>12}  {late:>12}  change ppm\n"
        + "".join(f"{start:<10} {code:5d}  {first:12.7f}  {last:12.7f}  {ppm:+10.2f}\n"
                  for start, code, (ppm, first, last) in drifts))

    # Wall seconds a run; with one worker they are the run's own CPU time
    Path(folder, "runs.txt").write_text(
        f"# workers {workers}\n# run              simulated ns  step ps  wall s\n" +
        "".join(f"{name:<17} {length * 1e9:12.1f} {step:8d} {seconds:7.1f}\n"
                for name, length, step, seconds in log) +
        usage_table())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["dco.device_iterations"], figures["dco.time_points"] = usage_totals()
    figures["dco.cpu_s"] = usage.ru_utime + usage.ru_stime
    report({name.split(".", 1)[1]: value for name, value in figures.items()})


def usage_table():
    """Devices, Newton iterations and time points of every counted run."""
    with USAGE_LOCK:
        rows = list(USAGE)
    return ("# run              devices  iterations  time points  device-iterations\n" +
            "".join(f"{label:<17} {devices:8d} {iterations:11d} {points:12d} {devices * iterations:18d}\n"
                    for label, devices, iterations, points in rows))


def report(figures):
    """Print each figure as 'name = number'; a figure that is not a number stops the bench there."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} could not be measured")
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def dither(corner, wire, out):
    """Static and dithered fine step at the band nearest 4 GHz, on the corner's hand-run header."""
    header = CORNERS / f"{corner}.sp"
    if not header.is_file():
        raise spice.SimulationError(f"no corner header {header}")
    folder = Path(out).resolve()
    setup = (header, NETLIST, f"{wire:g}", folder)
    USAGE.clear()
    kitcell.write_kit_cells(folder)

    codes = [(c, FINE_SEARCH) for c in SEARCH_CODES]
    search = timed_run(setup, "search", codes, search_periods(codes))
    coarse = nearest_code({c: search[(c, FINE_SEARCH)] for c in SEARCH_CODES})
    found = dither_run(setup, "dither", coarse)

    figures = {
        "coarse":           coarse,
        "kfine_static_mhz": fine_step_mhz(found["static_low"], found["static_high"]),
        "kfine_dither_mhz": fine_step_mhz(found["dither_low"], found["dither_high"]),
    }
    low, high = DITHER_CODES
    Path(folder, "dither.txt").write_text(
        f"# corner {corner}  wire={wire:g}  coarse {coarse}  GHz over each segment's timed part\n"
        f"static {low:2d}  {found['static_low']:.7f}\n"
        f"dither {low:2d}  {found['dither_low']:.7f}\n"
        f"dither {high:2d}  {found['dither_high']:.7f}\n"
        f"static {high:2d}  {found['static_high']:.7f}\n")
    Path(folder, "runs.txt").write_text(usage_table())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["device_iterations"], figures["time_points"] = usage_totals()
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    report(figures)


def divider(corner, out):
    """The bench's divider sweep alone, on a hand-run header and the committed kfc_div8."""
    header = CORNERS / f"{corner}.sp"
    if not header.is_file():
        raise spice.SimulationError(f"no corner header {header}")
    folder = Path(out).resolve()
    lowest, found, seconds = div8_low.measure(header, div8_low.NETLIST, folder)
    for freq, (errors, checked) in found.items():
        print(f"{freq:5g} GHz  {errors:3d} count errors of {checked}", file=sys.stderr)
    report({"divider_min_ghz": lowest, "divider_cpu_s": seconds})


def main():
    parser = argparse.ArgumentParser(description="kfc_dco sign-off bench")
    modes = parser.add_subparsers(dest="mode")
    dithered = modes.add_parser("dither", help="static and dithered fine step, off the sign-off rows")
    dithered.add_argument("--corner", required=True, choices=("tt", "slow", "fast"))
    dithered.add_argument("--wire", type=float, default=1.0)
    dithered.add_argument("--out", required=True)
    divided = modes.add_parser("divider", help="the divider's lowest working frequency alone")
    divided.add_argument("--corner", required=True,
                         choices=sorted(path.stem for path in CORNERS.glob("*.sp")))
    divided.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.mode == "dither":
        dither(args.corner, args.wire, args.out)
    elif args.mode == "divider":
        divider(args.corner, args.out)
    else:
        bench()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, waveform.WaveformError,
            div8_low.SweepError, kitcell.KitCellError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
