#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# duty_dev.py   duty trim on transistors over mismatch seeds
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import mismatch  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

ROOT   = Path(os.environ.get("ROOT", HERE.parent)).resolve()
DECK   = HERE / "duty_dev.sp"
COSIM  = ROOT / "build" / "duty-cosim" / "kfc_duty_cosim.so"
BLOCKS = (ROOT / "analog" / "kfc_iqbuf.sp", ROOT / "analog" / "kfc_dcd.sp")
TOPS   = ("kfc_iqbuf", "kfc_dcd")

# ------------------------------------------------------------------------------
# Timing of the deck and the trim
# ------------------------------------------------------------------------------

FREQ            = 4.5e9
TREF            = 4e-9
REF_FIRST       = 2e-9                          # the edge that takes start, as in the deck
DECISIONS       = 12
DECISION_CYCLES = 4                             # three settling cycles and one evaluation cycle
RESULT_EDGE     = REF_FIRST + DECISIONS * DECISION_CYCLES * TREF
SETTLE          = 1e-9                          # result codes reach the buffer to the first measured edge
CYCLES          = 8                             # clock cycles measured after the trim
WINDOW          = RESULT_EDGE - 1e-9
STOP            = RESULT_EDGE + SETTLE + (CYCLES + 2) / FREQ
STEP            = 2e-12                         # within 0.03% of duty of a 1 ps run, at half its CPU
LIMIT_PCT       = 1.0
LANES           = ("i", "q")

DECISION_LINE = re.compile(r"^DUTY decision=(\d+) chop=([01]) cmp_i=([01]) cmp_q=([01]) "
                           r"trial_i=(\d+) trial_q=(\d+)\s*$")
PRESET_LOST = re.compile(r"IC on non-existent node", re.IGNORECASE)
RESULT_LINE = re.compile(r"^DUTY result straight_i=(\d+) swapped_i=(\d+) straight_q=(\d+) "
                         r"swapped_q=(\d+) result_i=(\d+) result_q=(\d+) failed=([01])\s*$")


class BenchError(RuntimeError):
    pass

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def duty_cycle(time, value, level, start, cycles=CYCLES):
    """High fraction of a clock over whole cycles from its first rising edge after start."""
    if cycles < 1:
        raise BenchError(f"{cycles} cycles cannot be measured")
    try:
        rises = waveform.crossings(time, value, level, "rise")
        falls = waveform.crossings(time, value, level, "fall")
    except waveform.WaveformError as error:
        raise BenchError(f"clock not measurable: {error}") from None
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise BenchError(f"{rises.size} rising edges after {start * 1e9:.2f} ns, "
                         f"{cycles + 1} needed")
    rises = rises[:cycles + 1]
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} falling edges in the cycle from {first * 1e9:.3f} ns")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


def worst_residual(residuals):
    """Seed, lane and signed residual of the largest distance from 50%.

    residuals maps each seed to its residual in percent for each lane.
    """
    worst = None
    for seed, lanes in residuals.items():
        for lane, value in lanes.items():
            if not np.isfinite(value):
                raise BenchError(f"seed {seed} lane {lane}: residual {value} is not a number")
            if worst is None or abs(value) > abs(worst[2]):
                worst = (seed, lane, value)
    if worst is None:
        raise BenchError("no residual to judge")
    return worst


def trim_log(log):
    """Decisions and codes that the logic printed in an ngspice log."""
    decisions, results = [], []
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("DUTY"):
            continue
        decision = DECISION_LINE.match(text)
        result = RESULT_LINE.match(text)
        if decision:
            number, chop, cmp_i, cmp_q, trial_i, trial_q = (int(word) for word in decision.groups())
            if number != len(decisions) + 1:
                raise BenchError(f"decision {number} follows decision {len(decisions)}")
            decisions.append(dict(chop=chop, cmp_i=cmp_i, cmp_q=cmp_q, trial_i=trial_i, trial_q=trial_q))
        elif result:
            keys = ("straight_i", "swapped_i", "straight_q", "swapped_q", "result_i", "result_q", "failed")
            results.append(dict(zip(keys, (int(word) for word in result.groups()))))
        else:
            raise BenchError(f"unread logic line: {text!r}")
    if not results:
        raise BenchError(f"the trim never finished ({len(decisions)} decisions)")
    if len(results) > 1:
        raise BenchError(f"the trim finished {len(results)} times")
    codes = results[0]
    for key, value in codes.items():
        if key != "failed" and not 0 <= value <= 63:
            raise BenchError(f"{key} = {value} is not a 6-bit code")
    return decisions, codes


def applied_code(data, prefix, level, at):
    """The 6-bit code on the bridged trim inputs prefix0..prefix5 at one instant."""
    time = data["time"]
    index = int(np.searchsorted(time, at))
    if index >= time.size:
        raise BenchError(f"no sample at {at * 1e9:.2f} ns")
    return sum(int(data[f"v({prefix}{bit})"][index] > level) << bit for bit in range(6))

def measure(data, codes, level, stop):
    """Duty of both outputs and both phases with the result codes applied.

    The run must reach stop, the done flag must rise once, and the bridged
    trim inputs must carry the result codes that the logic printed.
    """
    time = data["time"]
    if time.size < 2 or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    done = waveform.crossings(time, data["v(trimmed)"], level, "rise")
    if done.size != 1:
        raise BenchError(f"the trim's done flag rose {done.size} times in the window")
    start = done[0] + SETTLE

    figures = dict(done_ns=done[0] * 1e9)
    for lane in LANES:
        applied = applied_code(data, f"t{lane}", level, start)
        if applied != codes[f"result_{lane}"]:
            raise BenchError(f"code {applied} on t{lane}, the logic gives {codes[f'result_{lane}']}")
        figures[f"residual_{lane}"] = 100 * (duty_cycle(time, data[f"v(clk_{lane})"], level, start) - 0.5)
    figures["native_0"] = 100 * duty_cycle(time, data["v(ph0)"], level, start)
    figures["native_2"] = 100 * duty_cycle(time, data["v(ph2)"], level, start)
    return figures

# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------


def block_subckts(netlist, tops):
    """Subcircuits under the tops that hold devices of their own."""
    bodies = spice.subckt_bodies(netlist)

    found, pending = [], [top.lower() for top in tops]
    while pending:
        name = pending.pop(0)
        if name in found:
            continue
        if name not in bodies:
            raise BenchError(f"subcircuit {name} is not defined")
        found.append(name)
        for words in bodies[name]:
            if words[0][0].lower() == "x":
                pending.append(next(word for word in reversed(words[1:]) if "=" not in word).lower())
    return [name for name in found if any(words[0][0].lower() == "n" for words in bodies[name])]


def netlist_text():
    for path in BLOCKS:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return "".join(path.read_text() + "\n" for path in BLOCKS)


def mismatched_netlist(text):
    """Block netlist with a threshold draw on every device under kfc_iqbuf and kfc_dcd."""
    subckts = block_subckts(text, TOPS)
    for name in ("kfc_iqbuf_chain", "kfc_dcd_lane"):
        if name not in subckts:
            raise BenchError(f"{name} holds no device")
    try:
        return mismatch.with_mismatch(text, subckts)
    except mismatch.MismatchError as error:
        raise BenchError(f"mismatch: {error}") from None


def fill(template, fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{DECK.name} holds a field that the script does not fill")
    return text


def check_log(log, path):
    """Fails on a log line that voids the run."""
    for line in log.splitlines():
        if spice.FATAL.search(line) and "warning" not in line.lower():
            raise BenchError(f"{line.strip()} (see {path})")

        # ngspice only warns when a preset names a node that a block no longer has
        if PRESET_LOST.search(line):
            raise BenchError(f"{line.strip()} (see {path})")


def vdd_of(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


def run_seed(seed, corner_text, netlist, template, native, folder):
    """Trim one mismatch seed and measure the duty that it leaves."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(mismatch.seeded_header(corner_text, seed))
    (folder / "netlist.sp").write_text(netlist)
    deck = fill(template, {
        "HEADER":  "header.sp",
        "NETLIST": "netlist.sp",
        "NATIVE":  f"{native:.6f}",
        "COSIM":   str(COSIM),
        "STOP":    f"{STOP:.6e}",
        "WINDOW":  f"{WINDOW:.6e}",
        "STEP":    f"{STEP:.3e}",
    })
    (folder / "run.raw").unlink(missing_ok=True)
    (folder / "cpu_s.txt").unlink(missing_ok=True)
    _, cpu = spice.run_timed(deck, folder, "duty")
    (folder / "cpu_s.txt").write_text(f"{cpu:.1f}\n")
    return judge_seed(seed, corner_text, folder)


def judge_seed(seed, corner_text, folder):
    """Codes and residuals of a finished run folder."""
    log_path, raw = folder / "duty.log", folder / "run.raw"
    if not log_path.is_file() or not raw.is_file():
        raise BenchError(f"no log or waveform in {folder}")
    log = log_path.read_text(errors="replace")
    check_log(log, log_path)
    decisions, codes = trim_log(log)
    if len(decisions) != DECISIONS:
        raise BenchError(f"{len(decisions)} decisions, {DECISIONS} expected")
    figures = measure(spice.read_raw(raw), codes, vdd_of(corner_text) / 2, STOP)
    cpu = folder / "cpu_s.txt"
    figures.update(seed=seed, decisions=len(decisions), **codes,
                   cpu_s=float(cpu.read_text()) if cpu.is_file() else float("nan"))
    return figures

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def table_row(row):
    return (f"{row['seed']:>4} {row['straight_i']:>4} {row['swapped_i']:>4} {row['result_i']:>4} "
            f"{row['straight_q']:>4} {row['swapped_q']:>4} {row['result_q']:>4} {row['decisions']:>4} "
            f"{row['failed']:>4} {row['native_0']:>7.2f} {row['residual_i']:>+8.3f} "
            f"{row['residual_q']:>+8.3f} {row['cpu_s']:>7.0f}")


TABLE_HEAD = (f"{'seed':>4} {'si':>4} {'wi':>4} {'ri':>4} {'sq':>4} {'wq':>4} {'rq':>4} {'dec':>4} "
              f"{'end':>4} {'ph0_%':>7} {'res_i_%':>8} {'res_q_%':>8} {'cpu_s':>7}")


def main():
    parser = argparse.ArgumentParser(description="duty trim of kfc_iqbuf and kfc_dcd over mismatch seeds")
    parser.add_argument("--corner", default="slow", help="header in benches/corners, or a path")
    parser.add_argument("--seeds", type=int, default=8, help="seeds 1 to N")
    parser.add_argument("--native", type=float, default=50.0, help="duty of ph0 and ph2 in percent")
    parser.add_argument("--out", help="run folder, build/duty-dev-CORNER by default")
    parser.add_argument("--replay", action="store_true", help="judge the finished run folders again, no runs")
    options = parser.parse_args()

    corner = Path(options.corner)
    if not corner.is_file():
        corner = HERE / "corners" / f"{options.corner}.sp"
    if not corner.is_file():
        raise BenchError(f"no corner header {options.corner}")
    if options.seeds < 1:
        raise BenchError(f"{options.seeds} seeds")
    if not 30 <= options.native <= 70:
        raise BenchError(f"native duty {options.native}% is not a clock")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; build it with make duty-cosim")

    # Every input is read once, so that an edit during a run cannot reach its later seeds.
    corner_text = corner.read_text()
    template = DECK.read_text()
    netlist, counts = mismatched_netlist(netlist_text())
    out = Path(options.out or ROOT / "build" / f"duty-dev-{corner.stem}")
    label = f"native{options.native:g}".replace(".", "p")
    print(f"corner = {corner}")
    print(f"native_pct = {options.native:g}")
    print("mismatch devices: " + ", ".join(f"{name} {count}" for name, count in counts.items()))

    seeds = list(range(1, options.seeds + 1))
    rows, errors = {}, {}
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        if options.replay:
            jobs = {seed: pool.submit(judge_seed, seed, corner_text, out / label / f"seed{seed}")
                    for seed in seeds}
        else:
            jobs = {seed: pool.submit(run_seed, seed, corner_text, netlist, template, options.native / 100,
                                      out / label / f"seed{seed}") for seed in seeds}
        for seed, job in jobs.items():
            try:
                rows[seed] = job.result()
            except (BenchError, spice.SimulationError, waveform.WaveformError,
                    mismatch.MismatchError) as error:
                errors[seed] = str(error)

    print("straight (s), swapped (w) and result (r) codes, residual duty error from 50%")
    print(TABLE_HEAD)
    for seed in seeds:
        if seed in rows:
            print(table_row(rows[seed]))
        else:
            print(f"{seed:>4} error: {errors[seed]}")

    failed = False
    if rows:
        seed, lane, value = worst_residual({seed: {lane: row[f"residual_{lane}"] for lane in LANES}
                                            for seed, row in rows.items()})
        cpu = [row["cpu_s"] for row in rows.values()]
        print(f"duty.error_pct = {abs(value):.3f}")
        print(f"worst = seed {seed} clk_{lane} {value:+.3f}%")
        if np.all(np.isfinite(cpu)):
            print(f"cpu_per_seed_s = {np.mean(cpu):.0f} (largest {max(cpu):.0f})")
        else:
            print("cpu_per_seed_s = not recorded for every seed")
        ended = sorted(seed for seed, row in rows.items() if row["failed"])
        if ended:
            print(f"trim failed (a code at the end of its range) for seeds {ended}")
            failed = True
        if abs(value) > LIMIT_PCT:
            print(f"residual {abs(value):.3f}% beyond {LIMIT_PCT:g}%")
            failed = True
    if errors:
        print(f"{len(errors)} of {len(seeds)} seeds could not be judged")
        failed = True
    print("verdict = " + ("missed" if failed else "met"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, mismatch.MismatchError) as error:
        print(f"duty_dev: {error}", file=sys.stderr)
        sys.exit(1)
