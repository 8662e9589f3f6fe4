#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py   supply power of each analog block at 4.5 GHz
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kitcell  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK          = HERE / "power.sp"
HEADER_LINE   = ".include corners/tt.sp"
NETLIST_LINES = (".include ../analog/kfc_dco.sp",
                 ".include ../analog/kfc_div8.sp",
                 ".include ../analog/kfc_tdc.sp",
                 ".include ../analog/kfc_iqbuf.sp",
                 ".include ../analog/kfc_dcd.sp")
BENCH_LINES   = {".include bank_drivers.sp": HERE / "bank_drivers.sp",
                 ".include supply.sp":       HERE / "supply.sp"}
CELLS         = ("kfc_dco", "kfc_div8", "kfc_tdc", "kfc_iqbuf", "kfc_dcd")
CORNERS       = ("tt", "slow", "fast")

# block and the 0 V source that feeds it from vdd
BLOCKS = {"dco":   "i(vidco)",
          "div8":  "i(vidiv)",
          "tdc":   "i(vitdc)",
          "iqbuf": "i(viiq)",
          "dcd":   "i(vidcd)"}

F_LOW        = 4.5e9
F_HIGH       = 4.6e9
F_TARGET     = 4.5275e9
F_ACCEPT     = (4.505e9, 4.550e9)
SHARE_LIMIT  = 2.0        # % of the total
DECOUPLING   = 50e-12     # times cspread, as in supply.sp

# The window holds four REF periods, one decision of the detector at the duty
# trim's rate, and starts 1 ns after the ring's start, when the total has
# settled within 0.05%.
WINDOW_START   = 1e-9
REF_PERIOD     = 4e-9
WINDOW_PERIODS = 4
WINDOW_VALUES  = {"window_start": f"{WINDOW_START:.4g}", "ref_period": f"{REF_PERIOD:.4g}",
                  "window": f"{WINDOW_PERIODS * REF_PERIOD:.4g}"}

# The search times the ring from 0.4 ns, where it runs within about 0.1% of
# its settled frequency, to 1.0 ns. REF's first edge comes later.
PROBE_FROM   = 0.4e-9
PROBE_STOP   = 1.0e-9
MAX_PROBES   = 5
COARSE_MAX   = 127
FINE_LOW     = 4
FINE_HIGH    = 28
FINE_CENTRE  = 16

# search start at each corner
# tt starts at the code that its search settled on, slow and fast at guesses.
# The first move takes one fine code as KFINE over f squared at 4 GHz (the DCO
# bench's 3.97, 7.00 and 2.12 MHz), and a coarse code as 11 fine codes, about
# the mean step over 3.5 to 4.5 GHz at tt. Later moves take the slope of the
# last two probes.
FIRST_COARSE    = {"tt": 24, "slow": 12, "fast": 40}
FINE_STEP_PS    = {"tt": 0.25, "slow": 0.44, "fast": 0.13}
FINE_PER_COARSE = 11

# Gear stopped with too small a step at 3.5 and 4 ps at tt, so the runs use 3 ps
# and fall back to 2 ps.
STEPS_PS = (3, 2)


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def window_bounds(start, ref_periods, ref_period):
    """Start and stop of a window of whole REF periods."""
    if not (isinstance(ref_periods, int) and ref_periods >= 1):
        raise MeasurementError(f"a window holds a whole number of REF periods, not {ref_periods!r}")
    if not (math.isfinite(start) and math.isfinite(ref_period) and ref_period > 0 and start >= 0):
        raise MeasurementError("window start and REF period must be finite, the period above 0")
    return start, start + ref_periods * ref_period


def window_mean(time, value, start, stop):
    """Mean of a sampled waveform over the window, by the trapezoid rule."""
    try:
        return waveform.time_average(time, value, start, stop)
    except waveform.WaveformError as error:
        raise MeasurementError(str(error)) from None


def divider_offset(frequency, length):
    """Ring periods by which the window misses a whole number of divider cycles."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(length) and length > 0):
        raise MeasurementError("ring frequency and window length must be finite and above 0")
    cycles = frequency * length / 8
    return abs(cycles - round(cycles)) * 8


def check_divider(offset):
    if not (math.isfinite(offset) and offset <= 1):
        raise MeasurementError(f"the window misses a whole number of divider cycles by {offset:.2f} "
                               "ring periods, more than one")


# ------------------------------------------------------------------------------
# Ring frequency
# ------------------------------------------------------------------------------

def ring_frequency(time, phases, start, stop):
    """Mean frequency over the window from the slot boundaries of the eight phases."""
    # The ring's first crossings after its start are not yet in order.
    time = np.asarray(time, dtype=float)
    if len(phases) != 8 or any(np.shape(phase) != time.shape for phase in phases):
        raise MeasurementError("eight phases of the run's length are needed")
    keep = time >= start
    try:
        boundaries, _ = waveform.slot_edges(time[keep], [np.asarray(phase)[keep] for phase in phases])
    except waveform.WaveformError as error:
        raise MeasurementError(str(error)) from None
    inside = boundaries[boundaries <= stop]
    if inside.size < 9:
        raise MeasurementError(f"the ring crosses {inside.size} slot boundaries from "
                               f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns, less than a period")
    return (inside.size - 1) / 8 / (inside[-1] - inside[0])


def check_frequency(frequency, low=F_LOW, high=F_HIGH):
    if not (math.isfinite(frequency) and low <= frequency <= high):
        raise MeasurementError(f"the ring runs at {frequency / 1e9:.4f} GHz, outside "
                               f"{low / 1e9:g} to {high / 1e9:g} GHz")


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def code_units(code):
    """A (coarse, fine) code on one scale of fine codes."""
    coarse, fine = code
    return coarse * FINE_PER_COARSE + fine


def unit_code(units):
    """The code nearest a point of that scale, its fine code kept within 4 to 28."""
    coarse = int(round((units - FINE_CENTRE) / FINE_PER_COARSE))
    coarse = min(max(coarse, 0), COARSE_MAX)
    fine = int(round(units - coarse * FINE_PER_COARSE))
    return coarse, min(max(fine, FINE_LOW), FINE_HIGH)


def next_code(probes, fine_step, target=F_TARGET):
    """The next code of the search from the probes so far, as ((coarse, fine), Hz) pairs.

    The period is taken as linear in the code. Its slope comes from the last
    two probes once they differ, and from fine_step (seconds a fine code)
    before that.
    """
    if not probes:
        raise MeasurementError("the search has no probe to move from")
    for code, frequency in probes:
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasurementError(f"probe {code} has no frequency")
    code, frequency = probes[-1]
    slope = fine_step
    if len(probes) > 1:
        before, before_frequency = probes[-2]
        span = code_units(code) - code_units(before)
        if span != 0:
            measured = (1 / frequency - 1 / before_frequency) / span
            if measured > 0:
                slope = measured
    if not (math.isfinite(slope) and slope > 0):
        raise MeasurementError("the period must rise with the code")
    return unit_code(code_units(code) + (1 / target - 1 / frequency) / slope)


def chosen_code(probes, accept=F_ACCEPT, low=F_LOW):
    """The probe within the accepted band, else the one nearest above low."""
    inside = [(code, f) for code, f in probes if accept[0] <= f <= accept[1]]
    if inside:
        return min(inside, key=lambda probe: abs(probe[1] - F_TARGET))
    above = [(code, f) for code, f in probes if f >= low]
    if not above:
        raise MeasurementError(f"no probed code reaches {low / 1e9:g} GHz")
    return min(above, key=lambda probe: probe[1])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def delivered(time, voltage, current, start, stop):
    """Mean power that a source delivers, from its voltage and its ngspice branch current.

    ngspice counts a source's current into its positive node, so a source that
    delivers power has a negative branch current.
    """
    return window_mean(time, -np.asarray(voltage) * np.asarray(current), start, stop)


def block_powers(data, start, stop, blocks=BLOCKS):
    """Mean power of each block over the window, from its branch and vdd at the block."""
    time, vdd = data["time"], data["v(vdd)"]
    return {name: window_mean(time, vdd * data[branch], start, stop) for name, branch in blocks.items()}


def network_power(data, start, stop, decoupling):
    """Loss in the supply resistor and the decoupling's change of stored energy, both averaged."""
    time = data["time"]
    drop = data["v(vboard)"] - data["v(vdd)"]
    loss = delivered(time, drop, data["i(vboard)"], start, stop)
    first, last = np.interp([start, stop], time, data["v(vdd)"])
    stored = decoupling * (last ** 2 - first ** 2) / 2 / (stop - start)
    return loss, stored


def shares(total, blocks, network):
    """Each block's share of the total in %, and the sum of the shares and the network's less 100."""
    if not (math.isfinite(total) and total > 0):
        raise MeasurementError(f"the total power {total!r} is not above 0")
    for name, value in blocks.items():
        if not math.isfinite(value):
            raise MeasurementError(f"block {name} has no power")
    if not math.isfinite(network):
        raise MeasurementError("the supply network has no power")
    percent = {name: 100 * value / total for name, value in blocks.items()}
    return percent, sum(percent.values()) + 100 * network / total - 100


def check_shares(error, limit=SHARE_LIMIT):
    if not (math.isfinite(error) and abs(error) <= limit):
        raise MeasurementError(f"the blocks and the supply network add up to {100 + error:.2f}% "
                               f"of the board's power, more than {limit:g}% from 100%")


def clock_edges(time, value, level, start, stop):
    """Rising and falling crossings of level inside the window."""
    counts = []
    for edge in ("rise", "fall"):
        edges = waveform.crossings(time, value, level, edge)
        counts.append(int(np.count_nonzero((edges >= start) & (edges <= stop))))
    return tuple(counts)


def check_detector(data, level, start, stop):
    """The window must hold one decision of the detector and one chop edge, its rate in the trim."""
    decision = clock_edges(data["time"], data["v(cmp_clk)"], level, start, stop)
    if decision != (1, 1):
        raise MeasurementError(f"cmp_clk rises {decision[0]} and falls {decision[1]} times in the "
                               "window, once each was set")
    if sum(clock_edges(data["time"], data["v(chop)"], level, start, stop)) != 1:
        raise MeasurementError("chop does not change exactly once in the window")


def figures(data, start, stop, vdd, decoupling):
    """Every figure of a power run over its window.

    The detector's decision is checked here, the frequency, the shares and the
    divider cycles by the caller, after the figures are printed.
    """
    needed = ["time", "v(vdd)", "v(vboard)", "i(vboard)", "v(vddl)", "i(vddl)", "v(vdd_ref)",
              "i(vrefsup)", "v(cmp_clk)", "v(chop)"] + list(BLOCKS.values()) + [f"v(ph{k})" for k in range(8)]
    missing = [name for name in needed if name not in data]
    if missing:
        raise MeasurementError(f"the run saved no {', '.join(missing)}")
    time = data["time"]
    total = delivered(time, data["v(vboard)"], data["i(vboard)"], start, stop)
    blocks = block_powers(data, start, stop)
    loss, stored = network_power(data, start, stop, decoupling)
    percent, error = shares(total, blocks, loss + stored)
    frequency = ring_frequency(time, [data[f"v(ph{k})"] for k in range(8)], start, stop)
    periods = np.linspace(start, stop, max(1, round((stop - start) / REF_PERIOD)) + 1)
    each = [delivered(time, data["v(vboard)"], data["i(vboard)"], begin, end)
            for begin, end in zip(periods[:-1], periods[1:])]
    found = {"f_ghz": frequency / 1e9, "total_mw": total * 1e3}
    found.update({f"{name}_mw": value * 1e3 for name, value in blocks.items()})
    found.update({f"{name}_pct": value for name, value in percent.items()})
    found.update({
        "network_mw":       (loss + stored) * 1e3,
        "resistor_mw":      loss * 1e3,
        "decoupling_mw":    stored * 1e3,
        "share_error_pct":  error,
        "vdd_mv":           window_mean(time, data["v(vdd)"], start, stop) * 1e3,
        "bank_drivers_mw":  delivered(time, data["v(vddl)"], data["i(vddl)"], start, stop) * 1e3,
        "ref_driver_mw":    delivered(time, data["v(vdd_ref)"], data["i(vrefsup)"], start, stop) * 1e3,
        "window_ns":        (stop - start) * 1e9,
        "ref_period_spread_pct": 100 * (max(each) - min(each)) / total,
        "divider_cycles":   frequency * (stop - start) / 8,
        "divider_offset_periods": divider_offset(frequency, stop - start),
    })
    check_detector(data, vdd / 2, start, stop)
    return found


# ------------------------------------------------------------------------------
# Deck and runs
# ------------------------------------------------------------------------------

def fill_deck(template, header, netlists, values):
    """The deck with the corner's header, the netlists and the bench's files included, .param values set."""
    text = template
    for line in NETLIST_LINES:
        if text.count(line) != 1:
            raise spice.SimulationError(f"the deck holds {text.count(line)} lines '{line}', not one")
    text = text.replace(NETLIST_LINES[0], "\n".join(f".include {path}" for path in netlists))
    for line in NETLIST_LINES[1:]:
        text = text.replace(line + "\n", "")
    return spice.fill_deck(text, {HEADER_LINE: header, **BENCH_LINES}, values)


def header_param(header, name):
    """A .param value of the corner's header."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimulationError(f"{header} sets no .param {name}")
    return float(match.group(1))


def inputs(corner, netlists):
    """Header and netlists: signoff's when it sets them, else the corner's hand-run files."""
    return spice.bench_inputs(corner, netlists, CELLS)


def logged_iterations(path):
    """Newton iterations that a run's log prints, or 0 where it prints none."""
    try:
        return spice.total_iterations(Path(path).read_text(errors="replace"))
    except (OSError, spice.SimulationError):
        return 0


class Runs:
    """The bench's ngspice runs, one after another, with their device-iterations and time points."""

    def __init__(self, folder, header, netlists, wire):
        self.folder, self.header, self.netlists, self.wire = folder, header, netlists, wire
        self.devices = 0
        self.device_iterations = 0
        self.time_points = 0
        self.count = 0

    def run(self, name, values):
        text = fill_deck(DECK.read_text(), self.header, self.netlists,
                         {"wire": f"{self.wire:g}", **values})
        if text.count("write power.raw") != 1:
            raise spice.SimulationError("the deck does not write power.raw once")
        text = text.replace("write power.raw", f"write {name}.raw")
        devices = self.devices = spice.deck_devices(text, self.folder)

        # a run that stops early still counts its iterations
        try:
            log, _ = spice.run_timed(text, self.folder, name, minutes=30)
        finally:
            self.count += 1
            self.device_iterations += devices * logged_iterations(self.folder / f"{name}.log")
        spice.total_iterations(log)
        data = spice.read_raw(self.folder / f"{name}.raw")
        self.time_points += data["time"].size
        return data

    def stepped(self, name, values):
        """A run at 3 ps, again at 2 ps if it stops with too small a step."""
        for step in STEPS_PS:
            try:
                return self.run(f"{name}_{step}ps", {**values, "step": f"{step}p"}), step
            except spice.SimulationError as error:
                if "too small" not in str(error).lower() or step == STEPS_PS[-1]:
                    raise
                print(f"power bench: {name} stopped with too small a step at {step} ps, "
                      f"run again at a smaller step", file=sys.stderr)
        raise spice.SimulationError("no step was tried")


def search(runs, corner):
    """Probes of the ring from its start, until one lands in the accepted band."""
    code = (FIRST_COARSE.get(corner, FIRST_COARSE["tt"]), FINE_CENTRE)
    fine_step = FINE_STEP_PS.get(corner, FINE_STEP_PS["tt"]) * 1e-12
    probes = []
    while True:
        values = {"coarse": code[0], "fine": code[1], "stop": f"{PROBE_STOP:.4g}"}
        data, _ = runs.stepped(f"probe_c{code[0]}_f{code[1]}", values)
        frequency = ring_frequency(data["time"], [data[f"v(ph{k})"] for k in range(8)],
                                   PROBE_FROM, PROBE_STOP)
        probes.append((code, frequency))
        print(f"power bench: probe coarse {code[0]} fine {code[1]}: {frequency / 1e9:.4f} GHz",
              file=sys.stderr)
        if F_ACCEPT[0] <= frequency <= F_ACCEPT[1] or len(probes) >= MAX_PROBES:
            break
        code = next_code(probes, fine_step)
        if code in [probed for probed, _ in probes]:
            break
    return chosen_code(probes), probes


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report(found):
    """Print each figure as 'name = number'; one that is not a number stops the bench there."""
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} could not be measured")
        print(f"{name} = {int(value)}" if float(value).is_integer() else f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="supply power of each analog block at 4.5 GHz")
    parser.add_argument("--corner", choices=CORNERS, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--netlist", nargs="+", help="netlists in place of the analog blocks")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "power_run"))
    parser.add_argument("--wire", type=float, default=float(os.environ.get("SIGNOFF_WIRE", "1")))
    args = parser.parse_args()

    found, failures, runs = {}, [], None
    try:
        header, netlists = inputs(args.corner, args.netlist)
        vdd = header_param(header, "vdd")
        decoupling = DECOUPLING * header_param(header, "cspread")
        folder = Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        kitcell.write_kit_cells(folder)
        runs = Runs(folder, header, netlists, args.wire)

        (code, probed), probes = search(runs, args.corner)
        data, step = runs.stepped("power", {"coarse": code[0], "fine": code[1], **WINDOW_VALUES})
        start, stop = window_bounds(WINDOW_START, WINDOW_PERIODS, REF_PERIOD)
        found = figures(data, start, stop, vdd, decoupling)
        found.update({"coarse": code[0], "fine": code[1], "probe_f_ghz": probed / 1e9,
                      "probes": len(probes), "step_ps": step})
        for check, value in ((check_frequency, found["f_ghz"] * 1e9),
                             (check_shares, found["share_error_pct"]),
                             (check_divider, found["divider_offset_periods"])):
            try:
                check(value)
            except MeasurementError as error:
                failures.append(str(error))
    except (spice.SimulationError, MeasurementError, waveform.WaveformError,
            kitcell.KitCellError) as error:
        failures.append(str(error))

    # usage, printed whatever the outcome
    if runs is not None:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        found.update({"devices": runs.devices, "device_iterations": runs.device_iterations,
                      "time_points": runs.time_points, "runs": runs.count,
                      "cpu_s": usage.ru_utime + usage.ru_stime})
    try:
        report(found)
    except MeasurementError as error:
        failures.append(str(error))
    for failure in failures:
        print(f"power bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
