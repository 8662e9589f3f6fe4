#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tdc_load.py   ring frequency split by the state of REF
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK          = HERE / "tdc_load.sp"
HEADER_LINE   = ".include corners/tt.sp"
NETLIST_LINES = (".include ../analog/kfc_dco.sp",
                 ".include ../analog/kfc_div8.sp",
                 ".include ../analog/kfc_tdc.sp")
BLOCKS        = ("kfc_dco", "kfc_div8", "kfc_tdc")
CORNERS       = ("tt", "slow", "fast")

SETTLE      = 6.0e-9     # windows that start earlier are not timed
GUARD       = 150e-12    # kept clear of each REF edge, so kickback is not timed
MIN_WINDOWS = 5


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def ref_halves(time, ref, level, guard=GUARD):
    """Windows between REF edges, shrunk by guard at each end, as (start, end, high)."""
    rises = waveform.crossings(time, ref, level, "rise")
    falls = waveform.crossings(time, ref, level, "fall")
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    if len(edges) < 3:
        raise MeasurementError("REF has fewer than three edges")
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise MeasurementError("REF edges do not alternate")
    windows = []
    for (start, high), (end, _) in zip(edges, edges[1:]):
        if end - start <= 2 * guard:
            raise MeasurementError(f"REF half from {start * 1e9:.3f} ns is shorter than its guards")
        windows.append((start + guard, end - guard, high))
    return windows


def window_frequency(edges_by_phase, start, end):
    """Mean frequency inside one window from whole cycles of each phase signal."""
    cycles, spans = 0.0, 0.0
    for edges in edges_by_phase:
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < 3:
            raise MeasurementError(f"a phase has fewer than three edges from {start * 1e9:.3f} ns")
        cycles += inside.size - 1
        spans += inside[-1] - inside[0]
    return cycles / spans


def phase_line(edges, start, end):
    """Cycle count against time over one window, as (count at start, frequency)."""
    inside = np.nonzero((edges >= start) & (edges <= end))[0]
    if inside.size < 3:
        raise MeasurementError(f"a phase has fewer than three edges from {start * 1e9:.3f} ns")
    slope, offset = np.polyfit(edges[inside] - start, inside.astype(float), 1)
    return offset, slope


def edge_step(edges_by_phase, before, after):
    """Phase step of the ring across the REF edge between two windows, in seconds.

    Each phase's count is fitted in both windows and extrapolated to the middle
    of the gap. A positive step means the ring came out of the gap ahead.
    """
    middle = (before[1] + after[0]) / 2
    steps, frequencies = [], []
    for edges in edges_by_phase:
        offset_before, slope_before = phase_line(edges, before[0], before[1])
        offset_after, slope_after = phase_line(edges, after[0], after[1])
        count_before = offset_before + slope_before * (middle - before[0])
        count_after = offset_after + slope_after * (middle - after[0])
        steps.append(count_after - count_before)
        frequencies.append((slope_before + slope_after) / 2)
    return float(np.mean(steps) / np.mean(frequencies))


def split(time, phases, ref, level, settle=SETTLE, guard=GUARD):
    """Ring frequency in the REF-high halves against the REF-low halves.

    Each settled half is compared with the mean of its two neighbours, so a
    drift that is linear over three halves cancels. Returns the mean split in
    ppm (positive when the ring runs faster with REF high), the largest and
    smallest single comparisons, the mean frequency, the number of halves, and
    the mean phase steps across the rising and falling REF edges.
    """
    if len(phases) != 8:
        raise MeasurementError("eight phases are needed")
    edges_by_phase = []
    for k in range(8):
        difference = np.asarray(phases[k], dtype=float) - np.asarray(phases[(k + 4) % 8], dtype=float)
        edges_by_phase.append(waveform.crossings(time, difference, 0.0, "rise"))
    windows = [window for window in ref_halves(time, ref, level, guard) if window[0] - guard >= settle]
    if len(windows) < MIN_WINDOWS:
        raise MeasurementError(f"only {len(windows)} settled REF halves, {MIN_WINDOWS} needed")
    found = np.array([window_frequency(edges_by_phase, start, end) for start, end, _ in windows])
    high = np.array([window[2] for window in windows])
    excess = found[1:-1] - (found[:-2] + found[2:]) / 2
    sign = np.where(high[1:-1], 1.0, -1.0)
    values = sign * excess / found.mean() * 1e6

    rise_steps, fall_steps = [], []
    for before, after in zip(windows, windows[1:]):
        step = edge_step(edges_by_phase, before, after)
        (fall_steps if before[2] else rise_steps).append(step)
    return dict(split_ppm=float(values.mean()), split_max_ppm=float(values.max()),
                split_min_ppm=float(values.min()), frequency=float(found.mean()),
                halves=int(values.size), rise_step=float(np.mean(rise_steps)),
                fall_step=float(np.mean(fall_steps)))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fill_deck(template, header, netlists, values):
    """The deck with the corner's header and netlists included and .param values set."""
    text = template
    if text.count(HEADER_LINE) != 1:
        raise spice.SimulationError(f"the deck holds {text.count(HEADER_LINE)} lines '{HEADER_LINE}'")
    text = text.replace(HEADER_LINE, f".include {header}")
    for line in NETLIST_LINES:
        if text.count(line) != 1:
            raise spice.SimulationError(f"the deck holds {text.count(line)} lines '{line}'")
    includes = "\n".join(f".include {path}" for path in netlists)
    text = text.replace(NETLIST_LINES[0], includes)
    for line in NETLIST_LINES[1:]:
        text = text.replace(line + "\n", "")
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param {re.escape(name)}\s*=).*$", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)} {value}", text)
        if count != 1:
            raise spice.SimulationError(f"the deck sets .param {name} {count} times, not once")
    return text


def inputs(corner, netlists):
    """Header and netlists: signoff's when it sets them, else the corner's hand-run files."""
    return spice.bench_inputs(corner, netlists, BLOCKS)


def supply(header):
    """vdd of the corner, read from its header."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"{header} sets no .param vdd")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="kfc_tdc phase load against the state of REF")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--netlist", nargs="+", help="netlists in place of the analog blocks")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "tdc_load_run"))
    parser.add_argument("--coarse", type=int, default=34)
    parser.add_argument("--fine", type=int, default=21)
    parser.add_argument("--wire", type=float, default=float(os.environ.get("SIGNOFF_WIRE", "1")))
    parser.add_argument("--step", default="1p")
    args = parser.parse_args()

    try:
        header, netlists = inputs(args.corner, args.netlist)
        values = {"wire": f"{args.wire:g}", "coarse": args.coarse, "fine": args.fine, "step": args.step}
        text = fill_deck(DECK.read_text(), header, netlists, values)
        folder = Path(args.dir).resolve()
        spice.run(text, folder, "tdc_load", minutes=60)
        data = spice.read_raw(folder / "tdc_load.raw")
        names = ["time", "v(ref)"] + [f"v(ph{k})" for k in range(8)]
        missing = [name for name in names if name not in data]
        if missing:
            raise MeasurementError(f"the raw file lacks {', '.join(missing)}")
        found = split(data["time"], [data[f"v(ph{k})"] for k in range(8)], data["v(ref)"],
                      supply(header) / 2)
    except (spice.SimulationError, MeasurementError, waveform.WaveformError) as error:
        print(f"tdc_load: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tdc_load.split_ppm = {found['split_ppm']:.1f}")
    print(f"tdc_load.split_max_ppm = {found['split_max_ppm']:.1f}")
    print(f"tdc_load.split_min_ppm = {found['split_min_ppm']:.1f}")
    print(f"tdc_load.frequency_ghz = {found['frequency'] / 1e9:.5f}")
    print(f"tdc_load.halves = {found['halves']}")
    print(f"tdc_load.rise_step_fs = {found['rise_step'] * 1e15:.1f}")
    print(f"tdc_load.fall_step_fs = {found['fall_step'] * 1e15:.1f}")
    print(f"tdc_load.cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
