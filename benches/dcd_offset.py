#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcd_offset.py   kfc_dcd decision thresholds over mismatch seeds
# ------------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import mismatch  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK         = HERE / "dcd_offset.sp"
HEADER_LINE  = ".include corners/slow.sp"
NETLIST_LINE = ".include ../analog/kfc_dcd.sp"
BLOCKS       = ("kfc_dcd", "kfc_dcd_lane")
CORNERS      = ("tt", "slow", "fast")
LANES        = ("i", "q")
CHOPS        = (0, 1)

# Duty that the drivers add plus the native error, both from benches/dcd_dev.sp
# without mismatch. It only sets the .ic of the averages.
IC_SHIFT = {"tt": 0.0043, "slow": 0.0084, "fast": 0.0020}

LOW   = 0.452    # duty search range, native error and three offset sigmas
HIGH  = 0.548
STEPS = 6

DECISION_NAMES = ([f"offset.{name}_{lane}" for name in ("decide", "margin") for lane in LANES]
                  + [f"offset.duty_{lane}_pct" for lane in LANES]
                  + [f"offset.{name}_{lane}_mv" for name in ("input", "drift") for lane in LANES])
MIN_MARGIN = 0.8   # cmp within a tenth of a rail of vdd or vss
MIN_GAIN    = 3.0  # filter gain, mV a % of duty
MAX_GAIN    = 15.0
MAX_SCATTER = 0.3  # mV


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def duty_above(decision, chop):
    """True when a decision says the duty is above the lane's threshold.

    cmp is high for a duty above the threshold with chop low, and the
    swapped inputs invert it with chop high.
    """
    if decision not in (0, 1) or chop not in CHOPS:
        raise MeasurementError(f"decision {decision!r} or chop {chop!r} is not 0 or 1")
    return bool(decision) != bool(chop)


def search(decide, low=LOW, high=HIGH, steps=STEPS):
    """Threshold duty of every lane and chop state by bisection.

    decide(chop, duties) runs one decision of each lane at the given duties
    and returns {lane: 0 or 1}. A threshold whose bracket still touches the
    search range is outside it, which fails.
    """
    if not low < high or steps < 1:
        raise MeasurementError(f"search range {low}..{high} in {steps} steps is empty")
    brackets = {(lane, chop): [low, high] for lane in LANES for chop in CHOPS}
    for _ in range(steps):
        for chop in CHOPS:
            duties = {lane: sum(brackets[lane, chop]) / 2 for lane in LANES}
            decisions = decide(chop, duties)
            if set(decisions) != set(LANES):
                raise MeasurementError(f"decisions for lanes {sorted(decisions)}, not {list(LANES)}")
            for lane in LANES:
                bracket = brackets[lane, chop]
                if duty_above(decisions[lane], chop):
                    bracket[1] = duties[lane]
                else:
                    bracket[0] = duties[lane]
    thresholds = {}
    for key, (bottom, top) in brackets.items():
        if bottom == low or top == high:
            raise MeasurementError(f"lane {key[0]} chop {key[1]}: threshold outside "
                                   f"{100 * low:.1f} to {100 * high:.1f}% duty")
        thresholds[key] = (bottom + top) / 2
    return thresholds


def at_pins(threshold, samples):
    """A source-duty threshold moved to the duty at the lane's clock pin.

    samples are (source duty, pin duty) pairs of the runs. The drivers' shift
    is interpolated between the nearest runs on either side, which the
    bisection always leaves at the ends of its bracket.
    """
    below = [pair for pair in samples if pair[0] <= threshold]
    above = [pair for pair in samples if pair[0] >= threshold]
    if not below or not above:
        raise MeasurementError(f"no run on both sides of source duty {100 * threshold:.3f}%")
    low = max(below)
    high = min(above)
    for source, pin in (low, high):
        if not np.isfinite(pin) or abs(pin - source) > 0.02:
            raise MeasurementError(f"pin duty {pin!r} at source duty {source!r} is not a measured duty")
    if high[0] == low[0]:
        return threshold + low[1] - low[0]
    weight = (threshold - low[0]) / (high[0] - low[0])
    return threshold + (1 - weight) * (low[1] - low[0]) + weight * (high[1] - high[0])


def filter_line(points):
    """Gain (mV a % of duty) and native pin duty of a lane's filter.

    points are (pin duty, comparator input in mV with the chop sign taken
    out) of the runs, which start settled to well under 0.1 mV. The native
    duty is where the filter output crosses zero, whatever the comparator.
    """
    points = np.asarray(list(points), dtype=float)
    if points.ndim != 2 or points.shape[0] < 3 or not np.all(np.isfinite(points)):
        raise MeasurementError("a filter line needs three finite points or more")
    duty, input_mv = 100 * points[:, 0], points[:, 1]
    gain, intercept = np.polyfit(duty, input_mv, 1)
    scatter = float(np.max(np.abs(input_mv - (gain * duty + intercept))))
    if not MIN_GAIN <= gain <= MAX_GAIN or scatter > MAX_SCATTER:
        raise MeasurementError(f"filter line of {gain:.2f} mV/% with {scatter:.2f} mV scatter "
                               "is not a settled RC average")
    return float(gain), float(-intercept / gain / 100)


def comparator_thresholds(thresholds, gain, native):
    """Straight and swapped thresholds of one lane in mV at the comparator input."""
    straight = gain * 100 * (thresholds[0] - native)
    swapped = -gain * 100 * (thresholds[1] - native)
    return straight, swapped


def lane_errors(thresholds):
    """Residual duty error after chopping and unchopped offset, in % of duty, per lane."""
    errors = {}
    for lane in LANES:
        straight = thresholds[lane, 0]
        swapped = thresholds[lane, 1]
        errors[lane] = {"residual": 100 * ((straight + swapped) / 2 - 0.5),
                        "offset": 100 * (straight - swapped) / 2}
    return errors


def residual_split(residual, native):
    """A lane's residual split into the filter's native error and the comparator part.

    Both are in % of duty. The comparator part is what its threshold keeps
    through the chop, half the straight less the swapped threshold in duty.
    """
    for value in (residual, native):
        if not np.isfinite(value):
            raise MeasurementError(f"residual {residual!r} or native error {native!r} is not finite")
    return {"native": native, "comparator": residual - native}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no value to pick a worst from")
    return max(values, key=abs)


def sigma(values):
    """Sample standard deviation, from two values up."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sigma needs at least two finite values")
    return float(np.std(values, ddof=1))


def decisions_from(log):
    """Each lane's decision from one run's log, which must be clear of mid-rail."""
    found = spice.measures(log, DECISION_NAMES)
    decisions = {}
    for lane in LANES:
        value = found[f"offset.decide_{lane}"]
        if value not in (0.0, 1.0):
            raise MeasurementError(f"lane {lane} decision is {value}, not 0 or 1")
        margin = found[f"offset.margin_{lane}"]
        if margin < MIN_MARGIN:
            raise MeasurementError(f"lane {lane} output is {margin:.2f} of half a rail from mid-rail")
        decisions[lane] = int(value)
    return decisions, found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fill_deck(template, header, netlist, values):
    """The deck with the seeded header and netlist included and .param values set."""
    return spice.fill_deck(template, {HEADER_LINE: header, NETLIST_LINE: netlist}, values)


def inputs(corner):
    """Header and netlist: signoff's when it sets them, else the corner's hand-run files."""
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        return spice.signoff_inputs()
    header = HERE / "corners" / f"{corner}.sp"
    netlist = HERE.parent / "analog" / "kfc_dcd.sp"
    for path in (header, netlist):
        if not path.is_file():
            raise spice.SimulationError(f"{path} is not a file")
    return header, netlist


def stored_file(path, text):
    """Check that a stored run file holds exactly the text that a run would write."""
    if not path.is_file():
        raise spice.SimulationError(f"{path} is not stored")
    if path.read_text() != text:
        raise spice.SimulationError(f"{path} differs from what this script writes")


def stored_run(deck, folder, name):
    """The log of a stored run, after the same checks as a fresh one."""
    stored_file(folder / f"{name}.sp", deck)
    log_path = folder / f"{name}.log"
    if not log_path.is_file():
        raise spice.SimulationError(f"{log_path} is not stored")
    log = log_path.read_text()
    for line in log.splitlines():
        if spice.FATAL.search(line) and "warning" not in line.lower():
            raise spice.SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def seed_run(seed, header, netlist, folder, wire, ic_shift, stored=False):
    """Thresholds of both lanes for one seed, and the CPU seconds spent.

    With stored set, the runs already in folder are read back instead of
    being run, and the CPU time is not known.
    """
    folder.mkdir(parents=True, exist_ok=True)
    seeded = folder / "header.sp"
    drawn = folder / "kfc_dcd_mismatch.sp"
    header_text = mismatch.seeded_header(Path(header).read_text(), seed)
    text, counts = mismatch.with_mismatch(Path(netlist).read_text(), BLOCKS)
    if stored:
        stored_file(seeded, header_text)
        stored_file(drawn, text)
    else:
        seeded.write_text(header_text)
        drawn.write_text(text)
    template = DECK.read_text()
    runs = []
    samples = {(lane, chop): [] for lane in LANES for chop in CHOPS}
    points = {lane: [] for lane in LANES}

    def decide(chop, duties):
        values = {"wire": f"{wire:g}", "chop": chop, "ic_shift": ic_shift,
                  "duty_i": f"{duties['i']:.6f}", "duty_q": f"{duties['q']:.6f}"}
        name = f"run{len(runs):02d}"
        deck = fill_deck(template, seeded, drawn, values)
        if stored:
            log = stored_run(deck, folder, name)
        else:
            log = spice.run(deck, folder, name, minutes=10)
        decisions, found = decisions_from(log)
        runs.append(name)
        for lane in LANES:
            pin = found[f"offset.duty_{lane}_pct"] / 100
            samples[lane, chop].append((duties[lane], pin))
            points[lane].append((pin, (-1 if chop else 1) * found[f"offset.input_{lane}_mv"]))
        print(f"seed {seed} {name} chop {chop} duty_i {100 * duties['i']:.3f} "
              f"duty_q {100 * duties['q']:.3f} cmp {decisions['i']}{decisions['q']} "
              f"pins {found['offset.duty_i_pct']:.3f} {found['offset.duty_q_pct']:.3f} "
              f"input_mv {found['offset.input_i_mv']:.2f} {found['offset.input_q_mv']:.2f} "
              f"drift_mv {found['offset.drift_i_mv']:.3f} {found['offset.drift_q_mv']:.3f}", flush=True)
        return decisions

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sources = search(decide)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = None if stored else (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    thresholds = {key: at_pins(value, samples[key]) for key, value in sources.items()}
    lines = {lane: filter_line(points[lane]) for lane in LANES}
    return sources, thresholds, lines, cpu, counts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="kfc_dcd decision thresholds over mismatch seeds")
    parser.add_argument("--corner", choices=CORNERS, default="slow")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 9)))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "dcd_offset_run"))
    parser.add_argument("--wire", type=float, default=float(os.environ.get("SIGNOFF_WIRE", "1")))
    parser.add_argument("--stored", action="store_true",
                        help="read back the runs stored in --dir instead of running them")
    args = parser.parse_args()

    residuals, offsets, natives, comparators = [], [], [], []
    try:
        header, netlist = inputs(args.corner)
        for seed in args.seeds:
            folder = Path(args.dir).resolve() / f"seed{seed}"
            sources, thresholds, lines, cpu, counts = seed_run(seed, header, netlist, folder, args.wire,
                                                        IC_SHIFT[args.corner], args.stored)
            for lane, error in lane_errors(thresholds).items():
                residuals.append(error["residual"])
                offsets.append(error["offset"])
                print(f"dcd_offset.seed{seed}_{lane}.straight_source_pct = {100 * sources[lane, 0]:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.swapped_source_pct = {100 * sources[lane, 1]:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.straight_pct = {100 * thresholds[lane, 0]:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.swapped_pct = {100 * thresholds[lane, 1]:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.residual_pct = {error['residual']:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.offset_pct = {error['offset']:.3f}")
                gain, native = lines[lane]
                straight_mv, swapped_mv = comparator_thresholds(
                    (thresholds[lane, 0], thresholds[lane, 1]), gain, native)
                split = residual_split(error["residual"], 100 * (native - 0.5))
                natives.append(split["native"])
                comparators.append(split["comparator"])
                print(f"dcd_offset.seed{seed}_{lane}.gain_mv_pct = {gain:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.native_pct = {split['native']:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.comparator_pct = {split['comparator']:.3f}")
                print(f"dcd_offset.seed{seed}_{lane}.straight_mv = {straight_mv:.2f}")
                print(f"dcd_offset.seed{seed}_{lane}.swapped_mv = {swapped_mv:.2f}")
            print(f"dcd_offset.seed{seed}.devices = {sum(counts.values())}")
            if cpu is not None:
                print(f"dcd_offset.seed{seed}.cpu_s = {cpu:.0f}", flush=True)
        print(f"dcd_offset.residual_worst_pct = {worst(residuals):.3f}")
        print(f"dcd_offset.offset_worst_pct = {worst(offsets):.3f}")
        print(f"dcd_offset.residual_sigma_pct = {sigma(residuals):.3f}")
        print(f"dcd_offset.offset_sigma_pct = {sigma(offsets):.3f}")
        print(f"dcd_offset.native_worst_pct = {worst(natives):.3f}")
        print(f"dcd_offset.comparator_worst_pct = {worst(comparators):.3f}")
    except (spice.SimulationError, mismatch.MismatchError, MeasurementError) as error:
        print(f"dcd_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
