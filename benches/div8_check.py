#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# div8_check.py   divider count check and development sweeps
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice      # noqa: E402
import waveform   # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "div8_dev.sp"
BLOCK = BENCHES.parent / "analog" / "kfc_div8.sp"
HEADERS = Path(__file__).resolve().parent / "corners"
FIGURES = ["div8.ripple_ps", "div8.retime_ps", "div8.power_uw"]

STATE = ["st0", "st1", "st2"]
RETIMED = ["sr0", "sr1", "sr2"]
SIGNALS = ["ph0", "ph4", *STATE, *RETIMED, "div_clk", "vdd_divider"]

# a sample between these fractions of the supply is neither 0 nor 1
LOW_LIMIT = 0.3
HIGH_LIMIT = 0.7

# slots of the ph0 period where each output is sampled
STATE_SLOTS = (3.0, 7.0)
RETIMED_SLOTS = (7.0, 10.9)


class CheckError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Count check
# ------------------------------------------------------------------------------

def vector(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return np.asarray(waves[key], dtype=float)
    raise CheckError(f"no waveform for {name}")


def sample_bits(time, waves, names, instants, supply):
    """Logic levels of the named bits at each instant, with -1 for an invalid level."""
    bits = []
    for name in names:
        value = np.interp(instants, time, vector(waves, name)) / supply
        level = np.where(value >= HIGH_LIMIT, 1, np.where(value <= LOW_LIMIT, 0, -1))
        bits.append(level)
    return np.array(bits)


def to_codes(bits):
    """Binary codes from rows of bits, or -1 where any bit is invalid."""
    weights = np.array([1, 2, 4])[: bits.shape[0], None]
    codes = (bits * weights).sum(axis=0)
    return np.where((bits < 0).any(axis=0), -1, codes)


def count_errors(waves, settle_cycles=8, min_cycles=24):
    """Cycles whose state or retimed state breaks a clean binary up-count of ph0.

    The first settle_cycles edges are skipped, because a state bit that the
    supply ramp leaves at mid-rail is only driven at the first active edge of
    its own clock, which can come as late as the seventh ph0 edge.
    """
    errors = cycle_errors(waves, settle_cycles, min_cycles)
    return int(errors.sum()), int(errors.size)


def startup_cycles(waves):
    """ph0 edges after the supply is up until the count stays clean."""
    errors = cycle_errors(waves, 0, 1)
    failed = np.nonzero(errors)[0]
    return int(failed[-1] + 1) if failed.size else 0


def level_error_pct(waves, settle_cycles=8):
    """Largest distance of a sampled output from its nearest rail, in percent of the supply."""
    time = vector(waves, "time")
    supply = vector(waves, "vdd_divider").max()
    edges = waveform.crossings(time, vector(waves, "ph0"), supply / 2, "rise")[settle_cycles:-2]
    period = np.median(np.diff(edges))
    worst = 0.0
    for names, slots in ((STATE, STATE_SLOTS), (RETIMED, RETIMED_SLOTS)):
        for slot in slots:
            instants = edges + slot * period / 8
            for name in names:
                value = np.interp(instants, time, vector(waves, name)) / supply
                worst = max(worst, float(np.minimum(np.abs(value), np.abs(1 - value)).max()))
    return 100 * worst


def cycle_errors(waves, settle_cycles, min_cycles):
    """Error flag of every checked ph0 cycle."""
    time = vector(waves, "time")
    supply_wave = vector(waves, "vdd_divider")
    supply = supply_wave.max()
    for name in SIGNALS:
        vector(waves, name)

    ready = time[np.nonzero(supply_wave >= 0.98 * supply)[0][0]]
    edges = waveform.crossings(time, vector(waves, "ph0"), supply / 2, "rise")
    edges = edges[edges > ready][settle_cycles:]
    if edges.size < 3:
        raise CheckError("fewer than three ph0 edges after power-up")
    period = np.median(np.diff(edges))
    starts = edges[:-2]
    if starts.size < min_cycles:
        raise CheckError(f"{starts.size} cycles checked, {min_cycles} needed")

    errors = np.zeros(starts.size, dtype=bool)

    # state must hold one clean value from slot 3 to slot 7
    early, late = (to_codes(sample_bits(time, waves, STATE, starts + slot * period / 8, supply))
                   for slot in STATE_SLOTS)
    errors |= (early < 0) | (early != late)

    # retimed state must carry the same value into the next cycle
    for slot in RETIMED_SLOTS:
        instants = starts + slot * period / 8
        retimed = to_codes(sample_bits(time, waves, RETIMED, instants, supply))
        divided = sample_bits(time, waves, ["div_clk"], instants, supply)[0]
        sr2 = sample_bits(time, waves, ["sr2"], instants, supply)[0]
        errors |= (retimed != late) | (divided != sr2)

    # one count a cycle
    step = (late[1:] - late[:-1]) % 8
    errors[1:] |= (step != 1) | (late[1:] < 0) | (late[:-1] < 0)
    return errors


def settle_ps(waves, names, clock, settle_cycles=8):
    """Latest crossing of any named bit after the last rising edge of clock before it."""
    time = vector(waves, "time")
    supply = vector(waves, "vdd_divider").max()
    edges = waveform.crossings(time, vector(waves, clock), supply / 2, "rise")[settle_cycles:]
    worst = 0.0
    for name in names:
        value = vector(waves, name)
        found = np.concatenate([waveform.crossings(time, value, supply / 2, edge)
                                for edge in ("rise", "fall")])
        found = found[found > edges[0]]
        if found.size:
            before = edges[np.searchsorted(edges, found) - 1]
            worst = max(worst, float((found - before).max()))
    return worst * 1e12


# ------------------------------------------------------------------------------
# Development runs
# ------------------------------------------------------------------------------

def kick_source():
    """Sampler drain swinging rail to rail at a rate unrelated to ph0."""
    return "Vsampler  sampler  0  sin({vdd/2} {vdd/2} 0.9865g)\n"


def build_deck(corner, freq_ghz, wire, ramp_ps, cycles, start_ps, hold="low", kick=False,
               header=None, block=BLOCK):
    text = DECK.read_text()
    header = header or HEADERS / f"{corner}.sp"
    if kick:
        # sampler drains swing at a rate unrelated to ph0, so the kicks land in every slot
        text, count = re.subn(r"^(NM[SR]\d)\s+0\s+(s[tr]\d)\s+0\s+0",
                              r"\1  sampler  \2  0  0", text, flags=re.MULTILINE)
        if count != 6:
            raise CheckError(f"{count} sampler loads found, not 6")
        text = text.replace(".tran", kick_source() + "\n.tran", 1)
    if hold == "high":
        # ph0 waits high and ph4 low, so the first ph0 edge is a fall
        held = text.replace("pulse(0 {vdd} {start}  ", "pulse({vdd} 0 {start+period/2}")
        if held == text:
            raise CheckError("no ph0 source line to hold high")
        text = held
    substitutions = [
        (r"\.include\s+\S*/(tt|slow|fast)\.sp", f".include {header}"),
        (r"\.include\s+\S*kfc_div8\.sp", f".include {block}"),
        (r"\.param wire=\S+", f".param wire={wire}"),
        (r"\.param freq\s*=\s*\S+", f".param freq   = {freq_ghz}g"),
        (r"\.param ramp\s*=\s*\S+", f".param ramp   = {ramp_ps}p"),
        (r"\.param cycles\s*=\s*\S+", f".param cycles = {cycles}"),
        (r"\.param start\s*=\s*\S+", f".param start  = {start_ps}p"),
    ]
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise CheckError(f"deck line for {pattern!r} found {count} times")
    return text


def run_case(folder, corner, freq_ghz, wire=1, ramp_ps=100, cycles=40, start_ps=300, hold="low",
             kick=False, header=None, block=BLOCK):
    name = f"div8_{corner}_{freq_ghz:g}g_w{wire}_r{ramp_ps}_s{start_ps}_{hold}" + "_kick" * kick
    deck = build_deck(corner, freq_ghz, wire, ramp_ps, cycles, start_ps, hold, kick, header, block)
    log = spice.run(deck, folder, name)
    figures = spice.measures(log, FIGURES)
    waves = spice.read_raw(Path(folder) / "div8_dev.raw")
    errors, checked = count_errors(waves)
    figures["div8.count_errors"] = errors
    figures["div8.cycles_checked"] = checked
    figures["div8.startup_cycles"] = startup_cycles(waves)
    figures["div8.level_error_pct"] = level_error_pct(waves)
    figures["div8.st_settle_ps"] = settle_ps(waves, STATE, "ph0")
    figures["div8.sr_settle_ps"] = settle_ps(waves, RETIMED, "ph4")
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="kfc_div8 count check")
    parser.add_argument("raw", nargs="?", help="raw file of div8_dev.sp to check")
    parser.add_argument("--run", action="store_true", help="run the deck first")
    parser.add_argument("--folder", default="build/div8")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--freq", nargs="+", type=float, default=[4.5])
    parser.add_argument("--wire", nargs="+", type=int, default=[1])
    parser.add_argument("--ramp", nargs="+", type=int, default=[100])
    parser.add_argument("--start", nargs="+", type=int, default=[300])
    parser.add_argument("--hold", choices=["low", "high"], default="low",
                        help="level of ph0 before the clocks start")
    parser.add_argument("--kick", action="store_true",
                        help="swing the drain of every sampler load")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--header", help="corner header in place of the development one")
    parser.add_argument("--netlist", default=str(BLOCK), help="file holding kfc_div8")
    args = parser.parse_args(argv)

    if not args.run:
        if not args.raw:
            parser.error("give a raw file or --run")
        errors, checked = count_errors(spice.read_raw(args.raw))
        print(f"div8.count_errors = {errors}")
        print(f"div8.cycles_checked = {checked}")
        return 1 if errors else 0

    failed = 0
    for corner in args.corner:
        for freq in args.freq:
            for wire in args.wire:
                for ramp in args.ramp:
                    for start in args.start:
                        name, figures = run_case(args.folder, corner, freq, wire, ramp,
                                                 args.cycles, start, args.hold, args.kick,
                                                 args.header, args.netlist)
                        values = "  ".join(f"{key} = {value:.4g}" for key, value in figures.items())
                        print(f"{name:34s} {values}", flush=True)
                        failed += figures["div8.count_errors"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
