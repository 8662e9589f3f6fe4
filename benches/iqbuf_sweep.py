#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iqbuf_sweep.py   I/Q buffer trim sweeps and mismatch seeds
# ------------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch   # noqa: E402
import spice      # noqa: E402
import waveform   # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "iqbuf_dev.sp"
BLOCK = BENCHES.parent / "analog" / "kfc_iqbuf.sp"
HEADERS = BENCHES / "corners"
RAW = "iqbuf_dev.raw"
CODES = 64
CENTRE = 32
MISMATCH_CELLS = ["kfc_iqbuf", "kfc_iqbuf_chain"]
SPACING = ["iq.spacing_rise_ps", "iq.spacing_fall_ps", "iq.spacing_error_ps", "iq.power_mw"]

# cycles left out at the start while the drivers and the chains settle
SKIP_CYCLES = 2
MIN_CYCLES = 3
PERIOD_TOLERANCE = 0.01


class SweepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def duty_pct(time, value, period, skip_cycles=SKIP_CYCLES, min_cycles=MIN_CYCLES):
    """High time of a clock over its period in percent, from whole cycles after the skip.

    The measured period must match the one driven, so a divided or doubled
    output fails instead of giving a duty cycle.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise SweepError("waveform is empty or its vectors differ in length")
    if not np.all(np.isfinite(value)):
        raise SweepError("waveform holds a non-finite point")
    level = 0.5 * (value.max() + value.min())
    if value.max() - value.min() <= 0:
        raise SweepError("waveform does not switch")

    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    rises = rises[rises >= time[0] + skip_cycles * period]
    if rises.size < min_cycles + 1:
        raise SweepError(f"{rises.size} rising edges after the skip, {min_cycles + 1} needed")

    measured = float(np.mean(np.diff(rises)))
    if abs(measured / period - 1) > PERIOD_TOLERANCE:
        raise SweepError(f"period {measured * 1e12:.2f} ps, {period * 1e12:.2f} ps driven")

    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise SweepError(f"{inside.size} falling edges in the cycle from {start * 1e12:.1f} ps")
        highs.append(inside[0] - start)
    return 100 * float(np.mean(highs)) / measured


def trim_summary(codes, duties, centre=CENTRE, window_pct=12.0):
    """Steps, range and linearity of a duty-cycle trim.

    Linearity is the worst step against the mean step, as a signed fraction,
    over all codes and over the codes whose duty lies within window_pct of the
    duty at the centre code.
    """
    codes = np.asarray(codes, dtype=int)
    duties = np.asarray(duties, dtype=float)
    if codes.size < 3 or codes.shape != duties.shape:
        raise SweepError("codes and duties must be equal and hold three or more")
    if not np.all(np.isfinite(duties)):
        raise SweepError("a duty cycle is missing")
    if np.any(np.diff(codes) != 1):
        raise SweepError("codes must run up by one")
    if centre not in codes:
        raise SweepError(f"centre code {centre} is not swept")

    steps = np.diff(duties)
    middle = duties[codes == centre][0]
    summary = {
        "steps": steps,
        "range_low_pct": float(duties[0] - middle),
        "range_high_pct": float(duties[-1] - middle),
        "step_min_pct": float(steps.min()),
        "step_max_pct": float(steps.max()),
    }
    summary.update(linearity(codes, steps, "all"))

    inside = np.abs(duties - middle) <= window_pct
    both = inside[:-1] & inside[1:]
    if both.sum() < 2:
        raise SweepError(f"fewer than two steps within {window_pct}% of the centre duty")
    summary.update(linearity(codes[:-1][both], steps[both], "window"))
    summary["window_low_pct"] = float(duties[:-1][both].min() - middle)
    summary["window_high_pct"] = float(duties[1:][both].max() - middle)
    return summary


def linearity(first_codes, steps, label):
    """Mean step, and the step that lies furthest from it with its signed deviation."""
    mean = float(np.mean(steps))
    if mean == 0:
        raise SweepError("the trim does not move the duty cycle")
    deviation = steps / mean - 1
    worst = int(np.argmax(np.abs(deviation)))
    return {
        f"{label}_mean_step_pct": mean,
        f"{label}_worst_step_code": int(first_codes[worst]),
        f"{label}_worst_step_pct": float(steps[worst]),
        f"{label}_linearity": float(deviation[worst]),
    }


def read_duties(folder, period):
    """Duty cycles of clk_i and clk_q from the raw file of one run."""
    path = Path(folder) / RAW
    if not path.is_file():
        raise SweepError(f"no raw file {path}")
    waves = spice.read_raw(path)
    for name in ("time", "v(clk_i)", "v(clk_q)"):
        if name not in waves:
            raise SweepError(f"{path} has no {name}")
    return (duty_pct(waves["time"], waves["v(clk_i)"], period),
            duty_pct(waves["time"], waves["v(clk_q)"], period))


def worst_signed(rise, fall):
    return rise if abs(rise) >= abs(fall) else fall


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def build_deck(header_text, netlist_text, freq_ghz, code_i, code_q, wire=1):
    text = DECK.read_text()
    substitutions = [
        (r"^\.include\s+\S*corners/\S+\.sp\s*$", header_text),
        (r"^\.include\s+\S*kfc_iqbuf\.sp\s*$", netlist_text),
        (r"^\.param wire\s*=\s*\S+", f".param wire  = {wire}"),
        (r"^\.param freq\s*=\s*\S+", f".param freq  = {freq_ghz}g"),
        (r"^\.param codei\s*=\s*\S+", f".param codei = {code_i}"),
        (r"^\.param codeq\s*=\s*\S+", f".param codeq = {code_q}"),
    ]
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, lambda _: replacement.rstrip("\n"), text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SweepError(f"deck line for {pattern!r} found {count} times")
    return text


def run_one(job):
    folder, name, deck, period = job
    log = spice.run(deck, folder, name)
    figures = spice.measures(log, SPACING)
    figures["duty_i"], figures["duty_q"] = read_duties(folder, period)
    return figures


def run_jobs(jobs):
    """Runs in their own folders, at most workers() at once; CPU seconds of all of them."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        results = list(pool.map(run_one, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results, cpu


def sweep(folder, corner, header_text, netlist_text, freq_ghz, wire=1):
    """Both chains over every code, clk_q at the complement code of clk_i."""
    period = 1 / (freq_ghz * 1e9)
    jobs = []
    for code in range(CODES):
        name = f"iqbuf_{corner}_{freq_ghz:g}g_c{code:02d}"
        deck = build_deck(header_text, netlist_text, freq_ghz, code, CODES - 1 - code, wire)
        jobs.append((Path(folder) / name, name, deck, period))
    results, cpu = run_jobs(jobs)
    duty_i = np.array([result["duty_i"] for result in results])
    duty_q = np.array([result["duty_q"] for result in results])[::-1]
    power = results[CENTRE]["iq.power_mw"]
    return duty_i, duty_q, power, cpu


def seed_jobs(folder, corner, header_text, netlist, freq_ghz, seed_list, codes, wire=1):
    period = 1 / (freq_ghz * 1e9)
    jobs = []
    for seed, (code_i, code_q) in zip(seed_list, codes):
        name = f"iqbuf_{corner}_{freq_ghz:g}g_seed{seed}_c{code_i}_{code_q}"
        deck = build_deck(mismatch.seeded_header(header_text, seed), netlist, freq_ghz,
                          code_i, code_q, wire)
        jobs.append((Path(folder) / name, name, deck, period))
    return jobs


def seeds(folder, corner, header_text, netlist_text, freq_ghz, seed_list, code_i, code_q,
          cells, wire=1):
    netlist, _ = mismatch.with_mismatch(netlist_text, cells)
    codes = [(code_i, code_q)] * len(seed_list)
    return run_jobs(seed_jobs(folder, corner, header_text, netlist, freq_ghz, seed_list,
                                  codes, wire))


def search_step(codes, duties, bit):
    """One successive-approximation decision for each chain of each seed.

    The duty cycle rises with the code, so a trial bit is kept while the duty
    at the trial code is still at or below 50%.
    """
    kept = []
    for (code_i, code_q), (duty_i, duty_q) in zip(codes, duties):
        kept.append((code_i if duty_i <= 50 else code_i & ~(1 << bit),
                     code_q if duty_q <= 50 else code_q & ~(1 << bit)))
    return kept


def trimmed(folder, corner, header_text, netlist_text, freq_ghz, seed_list, cells, wire=1):
    """Spacing at the codes that a 6-bit search to 50% duty finds for each chain and seed."""
    netlist, _ = mismatch.with_mismatch(netlist_text, cells)
    codes = [(0, 0)] * len(seed_list)
    cpu = 0.0
    for bit in range(5, -1, -1):
        trial = [(code_i | 1 << bit, code_q | 1 << bit) for code_i, code_q in codes]
        jobs = seed_jobs(Path(folder) / f"search{bit}", corner, header_text, netlist,
                             freq_ghz, seed_list, trial, wire)
        results, used = run_jobs(jobs)
        cpu += used
        codes = search_step(trial, [(r["duty_i"], r["duty_q"]) for r in results], bit)
    results, used = run_jobs(seed_jobs(folder, corner, header_text, netlist, freq_ghz,
                                           seed_list, codes, wire))
    return codes, results, cpu + used


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_sweep(corner, freq_ghz, duty_i, duty_q, power, cpu):
    print(f"\n== sweep {corner} {freq_ghz:g} GHz   power at code 32: {power:.3f} mW   "
          f"CPU {cpu:.1f} s for {CODES} runs")
    print(f"{'code':>4} {'duty_i':>8} {'step_i':>7} {'duty_q':>8} {'step_q':>7}")
    for code in range(CODES):
        step_i = f"{duty_i[code] - duty_i[code - 1]:7.3f}" if code else " " * 7
        step_q = f"{duty_q[code] - duty_q[code - 1]:7.3f}" if code else " " * 7
        print(f"{code:4d} {duty_i[code]:8.3f} {step_i} {duty_q[code]:8.3f} {step_q}")
    for label, duties in (("clk_i", duty_i), ("clk_q", duty_q)):
        result = trim_summary(np.arange(CODES), duties)
        print(f"{label} {corner} {freq_ghz:g} GHz: range {result['range_low_pct']:+.2f} "
              f"to {result['range_high_pct']:+.2f} %, steps {result['step_min_pct']:.3f} "
              f"to {result['step_max_pct']:.3f} %")
        for scope in ("all", "window"):
            extent = ""
            if scope == "window":
                extent = (f" ({result['window_low_pct']:+.2f} to "
                          f"{result['window_high_pct']:+.2f} %)")
            print(f"  {scope}{extent}: mean step {result[scope + '_mean_step_pct']:.3f} %, "
                  f"worst {result[scope + '_worst_step_pct']:.3f} % at code "
                  f"{result[scope + '_worst_step_code']}->{result[scope + '_worst_step_code'] + 1}, "
                  f"linearity {100 * result[scope + '_linearity']:+.1f} %")
    sys.stdout.flush()


def print_seeds(corner, freq_ghz, seed_list, codes, results, cpu, label):
    print(f"\n== mismatch {corner} {freq_ghz:g} GHz   {label}   "
          f"CPU {cpu:.1f} s for {len(seed_list)} seeds")
    print(f"{'seed':>4} {'codes':>7} {'rise_ps':>8} {'fall_ps':>8} {'error_ps':>8} "
          f"{'duty_i':>7} {'duty_q':>7}")
    worst = None
    for seed, (code_i, code_q), result in zip(seed_list, codes, results):
        signed = worst_signed(result["iq.spacing_rise_ps"], result["iq.spacing_fall_ps"])
        print(f"{seed:4d} {code_i:3d}/{code_q:<3d} {result['iq.spacing_rise_ps']:8.3f} "
              f"{result['iq.spacing_fall_ps']:8.3f} {result['iq.spacing_error_ps']:8.3f} "
              f"{result['duty_i']:7.2f} {result['duty_q']:7.2f}")
        if worst is None or abs(signed) > abs(worst[1]):
            worst = (seed, signed)
    print(f"iq.spacing_error_ps worst {abs(worst[1]):.3f} ps ({worst[1]:+.3f} ps, seed {worst[0]})")
    sys.stdout.flush()
    return abs(worst[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="kfc_iqbuf trim sweep and mismatch seeds")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--freq", nargs="+", type=float, default=[4.5, 3.5])
    parser.add_argument("--seeds", nargs="+", type=int, help="mismatch seeds in place of the sweep")
    parser.add_argument("--codes", nargs=2, type=int, default=[CENTRE, CENTRE],
                        metavar=("I", "Q"), help="trim codes of the mismatch runs")
    parser.add_argument("--trim", action="store_true",
                        help="search each chain of each seed to 50%% duty first")
    parser.add_argument("--cells", nargs="+", default=MISMATCH_CELLS,
                        help="subcircuits whose devices get a threshold offset")
    parser.add_argument("--wire", type=int, default=1)
    parser.add_argument("--folder", default="build/iqbuf")
    parser.add_argument("--header", help="corner header in place of the development one")
    parser.add_argument("--netlist", default=str(BLOCK), help="file holding kfc_iqbuf")
    args = parser.parse_args(argv)

    netlist_text = Path(args.netlist).read_text()
    worst = 0.0
    for corner in args.corner:
        header_text = Path(args.header or HEADERS / f"{corner}.sp").read_text()
        for freq in args.freq:
            folder = Path(args.folder) / corner
            if args.seeds and args.trim:
                codes, results, cpu = trimmed(folder / "trimmed", corner, header_text,
                                              netlist_text, freq, args.seeds, args.cells,
                                              args.wire)
                worst = max(worst, print_seeds(corner, freq, args.seeds, codes, results, cpu,
                                               "codes searched to 50% duty"))
            elif args.seeds:
                results, cpu = seeds(folder, corner, header_text, netlist_text, freq, args.seeds,
                                     *args.codes, args.cells, args.wire)
                codes = [tuple(args.codes)] * len(args.seeds)
                worst = max(worst, print_seeds(corner, freq, args.seeds, codes, results, cpu,
                                               f"codes {args.codes[0]}/{args.codes[1]}"))
            else:
                print_sweep(corner, freq, *sweep(folder, corner, header_text, netlist_text, freq,
                                                 args.wire))
    return 0


if __name__ == "__main__":
    sys.exit(main())
