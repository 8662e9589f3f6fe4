#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   block fits and the logic on the fitted models
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sw"))

import bringup  # noqa: E402
import fit  # noqa: E402
import kitcell  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREF        = 250e6
FCWS        = (14, 15, 16, 17, 18)
HEADER_LINE = ".include corners/tt.sp"
BANK_LINE   = ".include bank_drivers.sp"
KIT_LINE    = ".include kit_cells.sp"

DCO_DECK    = HERE / "model_dco.sp"
DIV_DECK    = HERE / "model_div8.sp"
TDC_DECK    = HERE / "model_tdc.sp"
DECK_CODES  = 10

# DCO segments: the first code also runs the lead out of the initial state
SEARCH_CODES = [(0, 16), (16, 16), (32, 16), (48, 16), (64, 16), (96, 16)]
SEARCH_SEG   = 1.8e-9
TABLE_SEG    = 1.2e-9
LEAD         = 1.0e-9
SETTLE       = 0.3e-9
MIN_EDGES    = 2

# TDC sweeps: a coarse one around the threshold expected for the process,
# then a fine one around the threshold that the coarse one found
TDC_CENTRE   = {"tt": 3.4, "ss": 9.8, "ff": -1.2}
TDC_COARSE   = (16.0, 2.0)    # span either way and step, ps
TDC_FINE     = (2.0, 0.5)
TDC_REF_HIGH = 250e-12
TDC_LATCHED  = 1

# Cold start and phase modulation
LOCK_TIMEOUT = 2500            # reference cycles, 10 us
HOLD_CYCLES  = 200
AMPLITUDES   = (0.3, 0.6, 1.0, 1.5, 2.0, 3.0)
TONES_MHZ    = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 15.0, 20.0, 30.0)
TONE_PERIODS = 4               # the first is left out as settling
KFINE_FORCED = (2, -2)         # offsets of the KFINE count, TDC steps
NOISE_SEED   = 1
NOISE_SEEDS  = (1, 2, 3)       # nominal modulation runs
LOCK_SEEDS   = tuple(range(1, 21))

# Lock time steps by sequencer state, as read in STATUS. The acquisition
# ends where the last lock count starts.
STEPS        = ("start", "search", "nearer band", "KFINE", "calculation", "acquisition", "lock count",
                "failed", "reference lost")
STATE_STEPS  = {0: "start", 1: "start", 2: "search", 3: "nearer band", 4: "nearer band", 5: "KFINE",
                6: "calculation", 7: "acquisition", 11: "failed", 12: "reference lost"}
LOCKED_STATE = 8

# The forced KFINE runs take the extremes and the middle of the FCW range
# with the first seed, to stay within the bench's CPU budget.
FORCED_FCWS  = (14, 16, 18)
MODEL_SOURCES = [ROOT / "model" / name for name in
                 ("kfc_fit.sv", "kfc_dco_model.sv", "kfc_div8_model.sv", "kfc_tdc_model.sv", "kfc_model_tb.sv")] + \
                [ROOT / "tb" / name for name in ("kfc_band_dco_model.sv", "kfc_duty_model.sv", "kfc_fitted_harness.sv")]

# DCO phase noise. model/dco_noise.py costs 130 to 210 CPU seconds a run,
# more than a corner's allowance, so it runs at the slow corner alone. The
# other corners take the slow corner's estimate from the note "DCO phase
# noise estimate" (section 2). Hand runs at tt and fast gave white FM 3.5 and
# 6.9 dB below it, so those corners run with more DCO noise than their own.
NOISE_CORNER = "slow"
NOISE_SLOW   = {"white_1mhz_dbc": -94.9, "flicker_corner_hz": 76e3, "frequency_ghz": 4.00}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, header, netlist, block, values):
    """A plain deck with the corner's header and netlist included and .param values set."""
    text = Path(template).read_text()
    netlist_line = f".include ../analog/{block}.sp"
    lines = [(HEADER_LINE, header), (netlist_line, netlist)]
    if BANK_LINE in text:
        lines.append((BANK_LINE, HERE / "bank_drivers.sp"))
    for line, path in lines:
        if text.count(line) != 1:
            raise BenchError(f"{Path(template).name} holds {text.count(line)} lines '{line}', not one")
        text = text.replace(line, f".include {path}")
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param {re.escape(name)}\s*=).*$", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)} {value}", text)
        if count != 1:
            raise BenchError(f"{Path(template).name} sets .param {name} {count} times, not once")
    return text


def simulate(setup, name, template, block, values):
    header, netlist, wire, folder = setup
    text = fill(template, header, netlist, block, dict(values, wire=wire))
    run_folder = Path(folder, name)
    if KIT_LINE in text:
        kitcell.write_kit_cells(run_folder)
    spice.run(text, run_folder, name)
    raw = run_folder / f"{Path(template).stem}.raw"
    if not raw.is_file():
        raise BenchError(f"{name}: ngspice wrote no {raw.name}")
    return spice.read_raw(raw)


def vector(data, node):
    key = f"v({node})"
    if key not in data:
        raise BenchError(f"the raw file holds no {key}")
    return data[key]


# ------------------------------------------------------------------------------
# DCO
# ------------------------------------------------------------------------------

def segment_bounds(count, seg, lead=LEAD):
    """Start and end of each code's timed window, in seconds."""
    return [((lead if k == 0 else lead + k * seg) + SETTLE, lead + (k + 1) * seg) for k in range(count)]


def segment_frequencies(edges, bounds):
    """Mean frequency in Hz over each window from rising edge times."""
    edges = np.asarray(edges, dtype=float)
    result = []
    for start, end in bounds:
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < MIN_EDGES:
            raise BenchError(f"{inside.size} edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        result.append(waveform.frequency(inside))
    return result


def dco_run(setup, name, codes, seg):
    """Frequencies in Hz of up to ten (coarse, fine) codes timed in turn."""
    if not 0 < len(codes) <= DECK_CODES:
        raise BenchError(f"{len(codes)} codes do not fit the deck's {DECK_CODES}")
    padded = list(codes) + [codes[-1]] * (DECK_CODES - len(codes))
    values = {"lead": f"{LEAD:.4g}", "seg": f"{seg:.4g}"}
    for k, (coarse, count) in enumerate(padded, 1):
        values[f"code{k}"] = coarse
        values[f"fine{k}"] = count
    data = simulate(setup, name, DCO_DECK, "kfc_dco", values)
    ph0 = vector(data, "ph0")
    edges = waveform.crossings(data["time"], ph0, (ph0.max() + ph0.min()) / 2)
    found = segment_frequencies(edges, segment_bounds(len(codes), seg))
    return dict(zip(codes, found))


def search_period(search):
    """Period in ps of every coarse code at the search's fine code, interpolated in the code."""
    points = sorted((c, 1e12 / f) for (c, n), f in search.items() if n == 16)
    codes = np.array([c for c, _ in points], dtype=float)
    periods = np.array([p for _, p in points])
    if codes.size < 2 or np.any(np.diff(periods) <= 0):
        raise BenchError("the search periods must rise with the coarse code")
    grid = np.arange(fit.COARSE_MAX + 1)
    slope = (periods[-1] - periods[-2]) / (codes[-1] - codes[-2])
    return np.where(grid <= codes[-1], np.interp(grid, codes, periods), periods[-1] + slope * (grid - codes[-1]))


def table_codes(search, fcws=FCWS):
    """Bands for the table: the one nearest each FCW's frequency and the next slower one."""
    period = search_period(search)
    bands = []
    for fcw in fcws:
        nearest = int(np.argmin(np.abs(period - 1e12 / (fcw * FREF))))
        for c in (nearest, nearest + 1):
            if c <= fit.COARSE_MAX and c not in bands:
                bands.append(c)
    return [(c, n) for c in bands for n in (fit.FINE_LOW, fit.FINE_HIGH)]


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def preceding(edges, times):
    """For each time, the latest edge at or before it, or nan."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, times, side="right") - 1
    return np.where(index >= 0, edges[np.clip(index, 0, None)], np.nan)


def transitions(time, value, level):
    return np.sort(np.concatenate([waveform.crossings(time, value, level, "rise"),
                                   waveform.crossings(time, value, level, "fall")]))


def divider_delays(time, waves, vdd, period, after):
    """Divider keys in ps from the phase and output waveforms of the deck."""
    level = vdd / 2
    ph0 = waveform.crossings(time, waves["ph0"], level)
    ph4 = waveform.crossings(time, waves["ph4"], level)
    delays = {}
    for key, node, clock in (("div_st0_ps", "st0", ph0), ("div_st1_ps", "st1", ph0),
                             ("div_st2_ps", "st2", ph0), ("div_sr_ps", "sr0", ph4),
                             ("div_clk_ps", "div_clk", ph4)):
        changes = transitions(time, waves[node], level)
        changes = changes[changes > after]
        if changes.size < 2:
            raise BenchError(f"{node} changed {changes.size} times after {after * 1e9:.2f} ns")
        delay = changes - preceding(clock, changes)
        if np.any(~np.isfinite(delay)) or np.any(delay <= 0) or np.any(delay >= period):
            raise BenchError(f"{node} does not follow its clock within one period")
        delays[key] = float(np.max(delay)) * 1e12
    return delays


# ------------------------------------------------------------------------------
# TDC
# ------------------------------------------------------------------------------

def threshold(offsets, decisions, high_before):
    """Midpoint between the two groups of a decision that flips once along the offsets.

    With high_before the decision is 1 for offsets below the threshold,
    otherwise 1 above it.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.size != decisions.size or offsets.size < 2:
        raise BenchError("a threshold needs two or more decisions")
    seen = decisions if high_before else ~decisions
    if not seen.any() or seen.all():
        raise BenchError(f"the sweep from {offsets.min():.2f} to {offsets.max():.2f} ps misses the threshold")
    below, above = offsets[seen].max(), offsets[~seen].min()
    if below >= above:
        raise BenchError(f"the decision flips more than once between {above:.2f} and {below:.2f} ps")
    return (below + above) / 2, above - below


def tdc_fit(time, waves, vdd, ref_high):
    """Threshold, resolution and clock to q of the samplers on ph0 and ph4, in ps.

    An offset is the time from the reference edge to the instant at which a
    sampler sees the phase edge as having happened.
    """
    level = vdd / 2
    refs = waveform.crossings(time, waves["ref"], level)
    boundaries = waveform.crossings(time, waves["ph0"] - waves["ph4"], 0.0)
    if refs.size < 3 or boundaries.size < 2:
        raise BenchError(f"{refs.size} reference edges and {boundaries.size} phase edges")
    offsets, q0, q4 = [], [], []
    delays = {"q0": [], "q4": [], "q8": []}
    for edge in refs:
        nearest = boundaries[np.argmin(np.abs(boundaries - edge))]
        offsets.append((nearest - edge) * 1e12)
        late = edge + 0.8 * ref_high
        q0.append(np.interp(late, time, waves["q0"]) > level)
        q4.append(np.interp(late, time, waves["q4"]) > level)
        window = (time > edge) & (time < late)
        for node in delays:
            changes = transitions(time[window], waves[node][window], level) if window.sum() > 1 else []
            delays[node] += [(t - edge) * 1e12 for t in changes]
    rise, rise_step = threshold(offsets, q0, True)
    fall, fall_step = threshold(offsets, q4, False)

    # The state sampler's input is far from its own edges, so q8 gives the
    # clock to q. A phase sampler within a fraction of a picosecond of its
    # threshold regenerates slowly, and its delay is given apart.
    if not delays["q8"]:
        raise BenchError("the state sampler's output never changed after a reference edge")
    return {"rise": rise, "fall": fall, "resolution": max(rise_step, fall_step),
            "clk_q": max(delays["q8"]), "slowest": max(sum(delays.values(), [])), "first": offsets[0]}


def tdc_sweep(setup, name, centre, span, step):
    values = {"edges": int(round(2 * span / step)) + 1, "step_ps": step, "first_ps": f"{centre + span:.3f}"}
    data = simulate(setup, name, TDC_DECK, "kfc_tdc", values)
    waves = {node: vector(data, node) for node in ("ref", "ph0", "ph4", "q0", "q4", "q8")}
    return data["time"], waves


def tdc_two_sweeps(setup, vdd, centre):
    """Threshold from a coarse sweep, refined by a fine one; clock to q from both.

    The drivers in the deck put the first edge a corner-dependent distance
    from where first_ps asks, so the fine sweep is placed with the distance
    that the coarse one showed.
    """
    span, _ = TDC_COARSE
    coarse = tdc_fit(*tdc_sweep(setup, "tdc_coarse", centre, *TDC_COARSE), vdd, TDC_REF_HIGH)
    shift = coarse["first"] - (centre + span)
    middle = (coarse["rise"] + coarse["fall"]) / 2 - shift
    fine = tdc_fit(*tdc_sweep(setup, "tdc_fine", middle, *TDC_FINE), vdd, TDC_REF_HIGH)
    fine["clk_q"] = max(fine["clk_q"], coarse["clk_q"])
    fine["slowest"] = max(fine["slowest"], coarse["slowest"])
    return fine


def tdc_keys(measured):
    offset = (measured["rise"] + measured["fall"]) / 2
    values = {f"tdc_offset_ps_{k}": offset for k in range(8)}
    values.update(tdc_state_offset_ps=offset, tdc_aperture_ps=measured["resolution"],
                  tdc_clk_q_ps=measured["clk_q"], tdc_precharge_ps=20.0, tdc_latched=TDC_LATCHED,
                  tdc_offset_split_ps=measured["rise"] - measured["fall"])
    return values


# ------------------------------------------------------------------------------
# Logic on the fitted models
# ------------------------------------------------------------------------------

def logic_sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "kfc_top.sv" for path in rtl):
        raise BenchError("rtl/kfc_top.sv is not there")
    return rtl + MODEL_SOURCES


def build_model(folder):
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    build = Path(folder, "verilator")
    build.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
               "--top-module", "kfc_model_tb", "--Mdir", str(build / "obj"), "-o", "kfc_model_tb",
               *map(str, logic_sources())]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (build / "verilator.log").write_bytes(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"verilator failed, see {build / 'verilator.log'}")
    return build / "obj" / "kfc_model_tb"


def run_model(binary, fit_path, fcw, folder, name, timeout=LOCK_TIMEOUT, extra=(), seed=NOISE_SEED):
    args = [str(binary), f"+fit={fit_path}", f"+fcw={fcw}", f"+timeout_cycles={timeout}",
            f"+dco_noise_seed={seed}", *extra]
    done = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
    text = done.stdout.decode(errors="replace")
    Path(folder, f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{name}: the model run exited {done.returncode}")
    if not re.search(r"^DONE ", text, re.MULTILINE):
        raise BenchError(f"{name}: the model run did not finish")
    check_locked_fcw(text, fcw, name)
    return text


def check_locked_fcw(text, fcw, name):
    """A run that locked must have locked at the FCW that it was given."""
    if lock_time_us(text) is None:
        return
    match = re.search(r"^FCW (\d+)$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{name}: the model log gives no FCW at lock")
    if int(match.group(1)) != fcw:
        raise BenchError(f"{name}: locked at FCW {match.group(1)}, not {fcw}")


def calibrated_gains(text):
    """GAIN and LOCKCFG registers at lock from a model log, decoded."""
    match = re.search(r"^GAIN (\d+) LOCKCFG (\d+)$", text, re.MULTILINE)
    if not match:
        raise BenchError("the model log holds no gains at lock")
    gain, lockcfg = int(match.group(1)), int(match.group(2))
    return {"alpha_mant": gain & 7, "alpha_shift": gain >> 3 & 15, "rho_mant": gain >> 7 & 7,
            "rho_shift": gain >> 10 & 15, "lock_shift": lockcfg >> 10 & 15}


def calibrated_kfine(text):
    """KFINE count at lock and the count at fine code 28 before and after each forced change."""
    counts = re.findall(r"^KFINE (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"the model log holds {len(counts)} KFINE counts at lock, not one")
    changes = [(int(before), int(after)) for before, after in
               re.findall(r"^MISCOUNT (\d+) (\d+)$", text, re.MULTILINE)]
    if len(changes) != len(re.findall(r"^MISCOUNT", text, re.MULTILINE)):
        raise BenchError("the model log holds an unreadable MISCOUNT line")
    return int(counts[0]), changes


def check_forced(text, offset, nominal):
    """The forced run's KFINE must be the nominal run's moved by offset, through a changed count.

    Both runs are identical up to the calibration's count at fine code 28,
    so any other difference means the change did not reach the sequencer.
    """
    kfine, changes = calibrated_kfine(text)
    if offset == 0:
        if changes:
            raise BenchError("a nominal run changed its calibration count")
        return kfine
    if not changes:
        raise BenchError(f"the count was not changed by {offset:+d}")
    wrong = [(before, after) for before, after in changes if (before - after) % 65536 != offset % 65536]
    if wrong:
        raise BenchError(f"the count moved from {wrong[0][0]} to {wrong[0][1]}, not by {offset:+d}")
    if kfine != min(max(nominal + offset, 0), 1023):
        raise BenchError(f"KFINE came out {kfine} against {nominal} nominal, not {offset:+d} from it")
    return kfine


def lock_time_us(text):
    """Lock time in us from a model log, or None when the run ended without lock."""
    match = re.search(r"^LOCK ([0-9.eE+-]+)$", text, re.MULTILINE)
    if match:
        return float(match.group(1)) * 1e-6
    if re.search(r"^NOLOCK$", text, re.MULTILINE):
        return None
    raise BenchError("the model log has neither LOCK nor NOLOCK")


def trace_times(text, key):
    """Times in us of the trace lines KEY t [state], with the state where there is one."""
    rows = []
    for line in text.splitlines():
        if line.split(" ", 1)[0] != key:
            continue
        match = re.fullmatch(key + r" (\d+(?:\.\d*)?)(?: (\d+))?", line)
        if not match or (key == "STATE") != (match.group(2) is not None):
            raise BenchError(f"unreadable trace line '{line}'")
        rows.append((float(match.group(1)) * 1e-6, None if match.group(2) is None else int(match.group(2))))
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BenchError(f"the {key} lines of the trace go back in time")
    return rows


def step_times(text, timeout_us):
    """Time in us spent in each step from reset release to lock, or to the time-out without lock."""
    lock = lock_time_us(text)
    end = timeout_us if lock is None else lock
    states = trace_times(text, "STATE")
    before = [(time, state) for time, state in states if time < end]
    if not before:
        raise BenchError("the model log holds no state trace before its end")
    if any(state == LOCKED_STATE for _, state in before):
        raise BenchError("the state trace reaches lock before the lock flag")
    steps = dict.fromkeys(STEPS, 0.0)
    steps["start"] = before[0][0]
    for (begin, state), (finish, _) in zip(before, before[1:] + [(end, None)]):
        if state not in STATE_STEPS:
            raise BenchError(f"state {state} before lock is not a step of the cold start")
        steps[STATE_STEPS[state]] += finish - begin
    if lock is not None:
        if before[-1][1] != 7:
            raise BenchError("the state trace does not end in acquisition at lock")
        counts = [time for time, _ in trace_times(text, "LOCKRUN") if before[-1][0] <= time <= lock]
        if not counts:
            raise BenchError("the trace gives no start of the lock count in the last acquisition")
        steps["lock count"] = lock - counts[-1]
        steps["acquisition"] -= steps["lock count"]
    return steps


def worst_lock(runs, timeout_us):
    """The run with the longest lock time, a run without lock taken at the time-out.

    Ties go to the lowest FCW and seed, so the pick does not depend on the order of the runs.
    """
    if not runs:
        raise BenchError("no cold start to judge")

    def key(run):
        lock = timeout_us if run["lock_us"] is None else run["lock_us"]
        return (-lock, run["fcw"], run["seed"])

    worst = min(runs, key=key)
    return -key(worst)[0], worst


def cold_start(binary, fit_path, folder, fcw, seed):
    name = f"cold_fcw{fcw}" + (f"_seed{seed}" if seed != NOISE_SEED else "")
    text = run_model(binary, fit_path, fcw, folder, name, extra=("+trace_states",), seed=seed)
    return {"fcw": fcw, "seed": seed, "lock_us": lock_time_us(text),
            "steps": step_times(text, LOCK_TIMEOUT / FREF * 1e6), "log": text}


def cold_starts(binary, fit_path, folder, jobs=None):
    """Every FCW at every lock seed, in FCW order."""
    cases = [(fcw, seed) for fcw in FCWS for seed in LOCK_SEEDS]
    with ThreadPoolExecutor(jobs or spice.workers()) as pool:
        return list(pool.map(lambda case: cold_start(binary, fit_path, folder, *case), cases))


def lock_report(runs, timeout_us):
    """Lock time of every cold start, then the steps of the worst."""
    lock, worst = worst_lock(runs, timeout_us)
    lines = ["# cold starts, lock time from reset release, us",
             "# FCW  seed  lock us"]
    for run in sorted(runs, key=lambda run: (run["fcw"], run["seed"])):
        shown = "no lock" if run["lock_us"] is None else f"{run['lock_us']:.4f}"
        lines.append(f"  {run['fcw']:3d}  {run['seed']:4d}  {shown}")
    lines += ["", f"# steps of the worst run, FCW {worst['fcw']} seed {worst['seed']}, "
                  f"{lock:.4f} us{'' if worst['lock_us'] is not None else ' (no lock, time-out)'}",
              "# step            us"]
    lines += [f"{name:<16} {seconds:6.4f}" for name, seconds in worst["steps"].items()
              if seconds > 0 or name not in ("failed", "reference lost")]
    return "\n".join(lines) + "\n"


def tone_list():
    lengths = [int(math.ceil(TONE_PERIODS * FREF / (mhz * 1e6))) for mhz in TONES_MHZ]
    return ",".join(f"{mhz * 1e6:.6g}:{length}" for mhz, length in zip(TONES_MHZ, lengths)), lengths


def tone_response(text, fcw, tones_hz):
    """Complex transfer from reference phase to DCO phase at each tone.

    The DCO phase at the nominal reference instant is its phase at the moved
    edge plus the move. The first period of every tone is left out, and a
    straight line is fitted with the tone to remove the ring's own ramp.
    """
    rows = {}
    for line in text.splitlines():
        if line.startswith("PM "):
            parts = line.split()
            if len(parts) != 5:
                raise BenchError(f"unreadable modulation line: {line!r}")
            tone, index = int(parts[1]), int(parts[2])
            rows.setdefault(tone, []).append((index, float(parts[3]), float(parts[4])))
    response = []
    for tone, hz in enumerate(tones_hz):
        if tone not in rows:
            raise BenchError(f"tone {tone} was not logged")
        data = np.array(rows[tone])
        skip = FREF / hz
        data = data[data[:, 0] >= skip]
        if data.shape[0] < 8:
            raise BenchError(f"tone {tone} has {data.shape[0]} cycles after settling")
        index, dco, reference = data[:, 0], data[:, 1] + data[:, 2], data[:, 2]
        angle = 2 * np.pi * hz * index / FREF
        basis = np.column_stack([np.ones_like(index), index, np.sin(angle), np.cos(angle)])
        out, *_ = np.linalg.lstsq(basis, dco, rcond=None)
        into, *_ = np.linalg.lstsq(basis, reference, rcond=None)
        ramp = out[1]
        if abs(ramp - 8 * fcw) > 0.01 * 8 * fcw:
            raise BenchError(f"tone {tone}: the ring ran {ramp:.3f} steps a cycle, not {8 * fcw}")
        response.append(complex(out[2], out[3]) / complex(into[2], into[3]))
    return np.array(response)


def bandwidth_peaking(tones_hz, response):
    """-3 dB frequency in Hz, interpolated on a log axis, and the largest gain in dB."""
    gain = np.abs(response)
    tones_hz = np.asarray(tones_hz, dtype=float)
    if gain.size < 2 or np.any(~np.isfinite(gain)):
        raise BenchError("the response holds too few or non-finite points")
    below = np.nonzero(gain < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise BenchError(f"the response stays above -3 dB up to {tones_hz[-1] / 1e6:g} MHz")
    first = below[0]
    if first == 0:
        raise BenchError(f"the response is under -3 dB at {tones_hz[0] / 1e6:g} MHz already")
    f0, f1 = np.log(tones_hz[first - 1]), np.log(tones_hz[first])
    g0, g1 = gain[first - 1], gain[first]
    crossing = np.exp(f0 + (1 / np.sqrt(2) - g0) * (f1 - f0) / (g1 - g0))
    return float(crossing), float(20 * np.log10(gain.max()))


# ------------------------------------------------------------------------------
# Phase modulation runs
# ------------------------------------------------------------------------------

def modulation_name(fcw, amplitude, offset, seed=NOISE_SEED):
    return (f"pm_fcw{fcw}_{amplitude:g}" + (f"_kfine{offset:+d}" if offset else "")
            + (f"_seed{seed}" if seed != NOISE_SEED else ""))


def modulation_run(binary, fit_path, folder, case, timeout, nominal=None):
    """Bandwidth, peaking, KFINE and gains of one run; a forced run is checked against its nominal KFINE."""
    fcw, amplitude, offset, seed = case
    tones, _ = tone_list()
    tones_hz = [mhz * 1e6 for mhz in TONES_MHZ]
    name = modulation_name(fcw, amplitude, offset, seed)
    text = run_model(binary, fit_path, fcw, folder, name, timeout,
                     (f"+amplitude={amplitude}", f"+tones={tones}", f"+hold_cycles={HOLD_CYCLES}",
                      f"+kfine_offset={offset}"), seed)
    if lock_time_us(text) is None:
        raise BenchError(f"{name}: no lock before the modulation")
    kfine = check_forced(text, offset, nominal)
    response = tone_response(text, fcw, tones_hz)
    bandwidth, peaking = bandwidth_peaking(tones_hz, response)
    Path(folder, f"{name}.txt").write_text(
        "# tone MHz  gain dB  phase deg\n" +
        "".join(f"{hz / 1e6:8.3f} {20 * np.log10(abs(h)):8.3f} {np.degrees(np.angle(h)):8.2f}\n"
                for hz, h in zip(tones_hz, response)))
    return {"fcw": fcw, "amplitude": amplitude, "offset": offset, "seed": seed, "kfine": kfine,
            "gains": calibrated_gains(text), "bandwidth": bandwidth, "peaking": peaking}


def modulation_runs(binary, fit_path, folder, jobs=None):
    """Every FCW, amplitude and seed with the calibrated KFINE count, then some with it forced."""
    _, lengths = tone_list()
    timeout = LOCK_TIMEOUT + HOLD_CYCLES + sum(lengths) + 10
    nominal_cases = [(fcw, amplitude, 0, seed) for fcw in FCWS for amplitude in AMPLITUDES for seed in NOISE_SEEDS]
    forced_cases = [(fcw, amplitude, offset, NOISE_SEED)
                    for offset in KFINE_FORCED for fcw in FORCED_FCWS for amplitude in AMPLITUDES]
    with ThreadPoolExecutor(jobs or spice.workers()) as pool:
        nominal = list(pool.map(lambda case: modulation_run(binary, fit_path, folder, case, timeout), nominal_cases))
        counts = {(r["fcw"], r["amplitude"]): r["kfine"] for r in nominal if r["seed"] == NOISE_SEED}
        forced = list(pool.map(lambda case: modulation_run(binary, fit_path, folder, case, timeout,
                                                           counts[case[:2]]), forced_cases))
    return nominal + forced


def modulation_figures(results):
    """Bandwidth span and peaking over all runs, the nominal runs and the forced runs."""
    groups = {"": results,
              "nominal_": [r for r in results if r["offset"] == 0],
              "forced_": [r for r in results if r["offset"] != 0]}
    figures = {}
    for label, group in groups.items():
        if not group:
            raise BenchError(f"no {label.strip('_') or 'modulation'} runs to judge")
        figures[f"model.bw_{label}min_mhz"] = min(r["bandwidth"] for r in group) / 1e6
        figures[f"model.bw_{label}max_mhz"] = max(r["bandwidth"] for r in group) / 1e6
        figures[f"model.peaking_{label}db"] = max(r["peaking"] for r in group)
    return figures


def modulation_table(results):
    lines = ["# FCW  steps  seed  KFINE offset  KFINE   alpha      rho          bw MHz  peaking dB"]
    for r in sorted(results, key=lambda r: (r["fcw"], r["amplitude"], r["offset"], r["seed"])):
        g = r["gains"]
        alpha = g["alpha_mant"] * 2.0 ** -g["alpha_shift"]
        rho = g["rho_mant"] * 2.0 ** -g["rho_shift"]
        lines.append(f"  {r['fcw']:3d}  {r['amplitude']:5g}  {r['seed']:4d}  {r['offset']:+12d}  {r['kfine']:5d}  "
                     f"{alpha:9.6f}  {rho:11.8f}  {r['bandwidth'] / 1e6:6.3f}  {r['peaking']:10.3f}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Jitter estimate
# ------------------------------------------------------------------------------

def dco_phase_noise(header, netlist, folder, corner):
    """White level at 1 MHz, flicker corner and carrier of the DCO phase noise, and their source."""
    if corner != NOISE_CORNER:
        return dict(NOISE_SLOW), f"the {NOISE_CORNER} corner's estimate, not measured at {corner}"
    import dco_noise

    try:
        noise = dco_noise.measure(header, netlist, Path(folder, "dco_noise"), jobs=spice.workers())
    except dco_noise.MeasurementError as error:
        raise BenchError(f"DCO phase noise: {error}") from None
    for key in NOISE_SLOW:
        if not math.isfinite(noise.get(key, math.nan)):
            raise BenchError(f"DCO phase noise: no finite {key}")
    return noise, f"measured at {corner} by model/dco_noise.py"


def jitter_estimate(folder, values, gains, noise, fcw=FCWS[0]):
    """Integrated jitter estimate in ps at one FCW, with the DCO noise given."""
    import noise_budget

    frequency = fcw * FREF
    coarse = min(fit.bands(values), key=lambda c: abs(1e12 / fit.period_ps(values, c, 16) - frequency))
    try:
        params = {"fref_hz": FREF, "fcw": fcw, "kfine_hz": fit.kfine_hz(values, coarse, frequency),
                  "dco_dbc_1mhz": noise["white_1mhz_dbc"], "dco_flicker_hz": noise["flicker_corner_hz"],
                  "mash_hz": frequency / 8, **gains}
        result = noise_budget.budget(params)
    except noise_budget.BudgetError as error:
        raise BenchError(f"jitter estimate: {error}") from None
    Path(folder, f"jitter_fcw{fcw}.txt").write_text(
        "".join(f"{key} = {value:.6g}\n" for key, value in {**params, **result}.items()
                if isinstance(value, (int, float))))
    return result["rj_ps"]


def worst_jitter(estimates):
    """FCW and estimate of the largest jitter over the FCWs run."""
    if not estimates or not all(math.isfinite(value) for value in estimates.values()):
        raise BenchError("no finite jitter estimate to judge")
    fcw = max(estimates, key=estimates.get)
    return float(fcw), estimates[fcw]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


class StageClock:
    """CPU seconds of each stage of the bench, in order."""

    def __init__(self):
        self.start = self.last = cpu_seconds()
        self.stages = {}

    def mark(self, name):
        now = cpu_seconds()
        self.stages[name] = self.stages.get(name, 0.0) + now - self.last
        self.last = now

    def total(self):
        return cpu_seconds() - self.start

    def table(self):
        return "# stage              CPU s\n" + "".join(f"{name:<20} {seconds:7.1f}\n"
                                                    for name, seconds in self.stages.items())


def corner_process():
    process = os.environ.get("SIGNOFF_PROCESS", "").lower()
    if process not in TDC_CENTRE:
        raise BenchError(f"SIGNOFF_PROCESS is {process!r}, not one of {', '.join(TDC_CENTRE)}")
    return process


def measure_blocks(setup, vdd, process):
    """Fit keys of the three blocks and the figures of their runs."""
    with ThreadPoolExecutor(spice.workers()) as pool:
        tdc_job = pool.submit(tdc_two_sweeps, setup, vdd, TDC_CENTRE[process])
        search = pool.submit(dco_run, setup, "dco_search", SEARCH_CODES, SEARCH_SEG).result()
        codes = table_codes(search)
        half = (len(codes) + 1) // 2
        table_jobs = [pool.submit(dco_run, setup, f"dco_table{k}", part, TABLE_SEG)
                      for k, part in enumerate((codes[:half], codes[half:])) if part]
        div_job = pool.submit(simulate, setup, "div8", DIV_DECK, "kfc_div8", {})
        measured = dict(search)
        for job in table_jobs:
            measured.update(job.result())
        tdc = tdc_job.result()
        div_data = div_job.result()

    values = fit.fit_dco(measured)
    period = 1 / 4e9
    div_waves = {node: vector(div_data, node) for node in
                 ("ph0", "ph4", "st0", "st1", "st2", "sr0", "div_clk")}
    values.update(divider_delays(div_data["time"], div_waves, vdd, period, after=8 * period))
    values.update(tdc_keys(tdc))
    fit.check(values, "the measured fit")
    return values, measured, tdc


def main():
    clock = StageClock()
    header, netlist = spice.signoff_inputs()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    process = corner_process()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not a number") from None
    wire = os.environ.get("SIGNOFF_WIRE", "1")
    setup = (header, netlist, wire, folder)

    # block fits
    values, measured, tdc = measure_blocks(setup, vdd, process)
    clock.mark("block fits")

    # DCO phase noise, an estimate at every corner
    # A DCO whose noise cannot be estimated still has its cold start and
    # bring-up measured, on the noiseless model, while jitter, bandwidth and
    # peaking stay unprinted, so their rows fail.
    try:
        noise, noise_source = dco_phase_noise(header, netlist, folder, corner)
    except BenchError as error:
        noise, noise_source = None, f"none, the estimate failed ({error})"
        print(f"model bench: {error}; lock and bring-up run on the noiseless model, and no jitter, "
              f"bandwidth or peaking is printed", file=sys.stderr)
    if noise is not None:
        values[fit.NOISE_KEY] = fit.noise_dbc(noise["white_1mhz_dbc"], noise["frequency_ghz"] * 1e9)
        if corner != NOISE_CORNER:
            print(f"model bench: the DCO model runs with the {NOISE_CORNER} corner's phase noise estimate "
                  f"({values[fit.NOISE_KEY]:.2f} dBc/Hz white at 1 MHz from 4 GHz), because model/dco_noise.py "
                  f"runs at the {NOISE_CORNER} corner only", file=sys.stderr)
        Path(folder, "noise.txt").write_text(
            f"# DCO phase noise estimate, {noise_source}\n"
            f"white_1mhz_dbc     {noise['white_1mhz_dbc']:.3f}\n"
            f"frequency_ghz      {noise['frequency_ghz']:.4f}\n"
            f"flicker_corner_hz  {noise['flicker_corner_hz']:.4g}\n"
            f"{fit.NOISE_KEY} {values[fit.NOISE_KEY]:.3f}\n")
    clock.mark("dco noise")

    fit_path = folder / "fit.txt"
    fit.write_fit(fit_path, values, [
        f"fit.txt   fitted block models at the {corner} corner",
        "",
        f"Generated by benches/model.py from its ngspice runs in {folder.name}/ at the {corner} corner",
        f"(process {process}, vdd {vdd:g} V, wire {wire}). Schematic netlists, no extraction.",
        f"DCO phase noise: {noise_source}. Flicker FM is not modelled."])
    bands = fit.bands(values)
    centre = min(bands, key=lambda c: abs(1e12 / fit.period_ps(values, c, 16) - 16 * FREF))
    figures = {
        "model.kfine_mhz":        fit.kfine_hz(values, centre, 16 * FREF) / 1e6,
        "model.fit_residual_ppm": fit.bit_model_residual_ppm(values, measured),
        "model.tdc_offset_ps":    (tdc["rise"] + tdc["fall"]) / 2,
        "model.tdc_clk_q_ps":     tdc["clk_q"],
        "model.tdc_slowest_ps":   tdc["slowest"],
        "model.div_ripple_ps":    values["div_st2_ps"],
    }
    if noise is not None:
        figures["model.noise_dbc"] = values[fit.NOISE_KEY]

    # cold start at every FCW and lock seed
    binary = build_model(folder)
    clock.mark("build")
    timeout_us = LOCK_TIMEOUT / FREF * 1e6
    runs = cold_starts(binary, fit_path, folder)
    logs = {run["fcw"]: run["log"] for run in runs if run["seed"] == NOISE_SEED}
    for run in runs:
        if run["lock_us"] is None:
            print(f"model bench: no lock at FCW {run['fcw']} seed {run['seed']} within {LOCK_TIMEOUT} cycles",
                  file=sys.stderr)
    lock, worst = worst_lock(runs, timeout_us)
    figures["model.lock_us"] = lock
    figures["model.lock_fcw"] = worst["fcw"]
    figures["model.lock_seed"] = worst["seed"]
    Path(folder, "lock.txt").write_text(lock_report(runs, timeout_us))
    clock.mark("cold start")

    # bring-up cases of the C runner on the same fit
    try:
        cases = bringup.run(bringup.build(folder / "bringup"), fit_path)
        figures["model.bringup_failures"] = cases["failures"]
        figures["model.bringup_cases"] = cases["cases"]
        Path(folder, "bringup.txt").write_text(
            "".join(f"{'PASS' if ok else 'FAIL'} {name}: {detail}\n" for ok, name, detail in cases["verdicts"]))
    except bringup.BringupError as error:
        print(f"model bench: no bring-up figures, {error}", file=sys.stderr)
    clock.mark("bring-up")

    # jitter estimate at the noise corner only, worst over FCW, each with the
    # gains that its calibration set
    if corner == NOISE_CORNER and noise is not None:
        unlocked = [fcw for fcw in FCWS if lock_time_us(logs[fcw]) is None]
        if unlocked:
            print(f"model bench: no jitter estimate, FCW {unlocked} did not lock", file=sys.stderr)
        else:
            estimates = {fcw: jitter_estimate(folder, values, calibrated_gains(logs[fcw]), noise, fcw)
                         for fcw in FCWS}
            figures["model.rj_fcw"], figures["model.rj_ps"] = worst_jitter(estimates)
    clock.mark("jitter estimate")

    # bandwidth and peaking by phase modulation after the cold start, with the
    # calibrated KFINE count and with it forced; an FCW that did not lock
    # leaves these figures unprinted, so their rows fail
    unlocked = sorted({run["fcw"] for run in runs if run["lock_us"] is None})
    if unlocked:
        print(f"model bench: no bandwidth or peaking, FCW {unlocked} did not lock", file=sys.stderr)
    elif noise is not None:
        results = modulation_runs(binary, fit_path, folder)
        Path(folder, "modulation.txt").write_text(modulation_table(results))
        figures.update(modulation_figures(results))
    clock.mark("modulation")
    Path(folder, "cpu.txt").write_text(clock.table())
    figures["model.cpu_s"] = clock.total()
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} could not be measured")
        print(f"{name.split('.', 1)[1]} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, spice.SimulationError, waveform.WaveformError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
