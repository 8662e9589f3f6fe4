#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   settling, transistor and model runs of the closed loop
# ------------------------------------------------------------------------------

import argparse
import importlib
import json
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import loop_gains  # noqa: E402
import loop_metrics  # noqa: E402
import kitcell  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

FREF = 250e6
FCW = 16
TREF = 1 / FREF
STEP = 1.999e-12         # maximum time step, fits and loop alike
SWEEP_STEP = 0.999e-12   # the threshold sweep stops at 2 ps at the fast corner
SETTLE_STEP = 0.999e-12  # maximum time step of the behavioural deck
STOP_PAD = 0.7e-12       # keeps the stop time off the step grid
FULL = os.environ.get("KFC_LOOP_FULL", "0") == "1"      # whole 48-cycle transistor run in place of the two runs
CYCLES = int(os.environ.get("KFC_LOOP_CYCLES", "48"))   # reference cycles of the settling or whole run
METHOD = os.environ.get("KFC_LOOP_METHOD", "gear")      # integration method of every transistor run
START_SLOT = 0.6         # whole run: aligned sample this far into a slot, 1.4 steps from the lock point
SETTLE_SLOT = 0.75       # settling run: 1.25 steps (56 degrees) from the lock point
PHASE_OFFSET = 2         # steps added to PHV at alignment, so e(0) = 3
LOCK_SLOT = 0.2          # transistor run: 0.2 step past the lock point's slot edge
LOCK_OFFSET = 0          # so PHR sits on that edge and e(0) = -1
# Accepted start of the transistor run in steps. From a start in (0, 0.5] the
# move leaves e at -1, where a loop of half the gain stays within the
# agreement limit, so the start must lie on the side where the move takes e
# to -3.
LOCK_RANGE = (-0.5, 0.0)
MOVE_CYCLE = 5           # transistor run: cycles in lock before the reference moves
MOVE_AFTER = 17          # cycles after the move
SETTLED_FROM = 20e-9     # the ring's own settling after a start
# Reference edge to the samplers' decision: 8.1 ps from the threshold sweep at
# tt with the latched samplers, the other corners moved by the change of
# benches/tdc_dev.sp's threshold against tt (slow +1.8 ps, fast -1.0 ps). The
# run is placed 0.2 step past the edge, so that a guess up to 6 ps late or 9 ps
# early still starts it in the lock slot.
TDC_DELAY = {"tt": 8.1e-12, "ss": 9.9e-12, "ff": 7.1e-12}
START_RANGE = (1.2, 1.75)  # accepted start in steps: at least 54 degrees, and e(0) = 3
SYNC_EDGES = 2           # reference edges the logic spends leaving reset
PHASE_LAG = 2            # a sample's PHV and PHR are printed two reference edges later,
REPORT_LAG = 3           # its e and tuning word three
LOOP_DELAY = loop_gains.DELAY_CYCLES   # reference cycles from a sample to the fine bank
PRESET_TOLERANCE_PPM = 40  # ring at the preset word in the transistor run against the fit
RESPONSE_CYCLES = MOVE_AFTER - int(np.ceil(LOOP_DELAY))   # cycles compared after the correction
WHOLE_CYCLES = 8         # whole run: cycles compared after the first correction
QUIET_CYCLES = 16        # whole run: locked cycles at its end that set the response's noise
SAMPLING_SPAN = 48e-12   # fitted sampling delay searched over 0 +- 1.5 steps
# The walk and the fine step compare runs over the same window, so the ring's
# own drift after a start cancels and a short run will do.
FIT_SETTLE = 1.0e-9
FIT_STOP = 2.5e-9
PROBES = (20, 60)        # the ring's period is close to linear in the coarse code
PROBE_STOP = 4.0e-9      # code 60 runs near 2 GHz at slow, so its probe needs 3 ns of cycles
# KFINE near 4 GHz from the DCO bench, used only to pick the first fine code
KFINE_GUESS = {"tt": 3.96e6, "ss": 6.98e6, "ff": 2.12e6}
SWEEP_FIRST = 1.0e-9     # first aimed REF edge of the sweep
SWEEP_OFFSETS = np.arange(-5.0, 5.01, 0.5) * 1e-12   # REF edge against the aimed slot edge
SWEEP_HIGH = 110e-12     # REF high time of a sweep pulse, one pulse a DCO cycle
STARTUP = 0.4e-9         # the ring's first crossings are not yet in order
# The divided domain leaves reset on the second div_clk rise after the
# release, 4.1 ns into the run at slow, since the divider's first rise waits
# for eight ring cycles. The reference domain only follows on the REF edges
# after that.
# The step twin counts the divided edges after the release on the slot
# boundaries, which begin at STARTUP, so the release must come after it. At
# fast a release at 0.2 ns hid one edge and the twin's MASH state was wrong.
RESET_RELEASE = 1.0e-9
REF_FIRST = 7.0e-9       # nominal first reference edge of the loop runs
RELEASE_MARGIN = 0.3e-9
REPORT_PULSE = 0.15e-9   # REF high and low time of the edges that only print the last cycles
CHECK_WORD = 0x4B464331

ROOT = Path(os.environ.get("ROOT", HERE.parent)).resolve()
COSIM = ROOT / "build" / "cosim" / "kfc_cosim.so"
DECK = HERE / "loop.sp"
FIT_DECK = HERE / "loop_fit.sp"
SETTLE_DECK = HERE / "loop_settle.sp"


class BenchError(RuntimeError):
    pass


PHASES = [f"xa.ph{index}" for index in range(8)]
SETTLE_PHASES = [f"ph{index}" for index in range(8)]
SAMPLERS = [f"q{index}" for index in range(8)]
BANK = [f"f{index}" for index in range(32)]
FIT_PHASES = [f"ph{index}" for index in range(8)]
FIT_STATES = {"st0": "st0", "st1": "st1", "st2": "st2", "sr": "sr0", "div_clk": "div_clk"}


def phase_slots(data, names=PHASES):
    """Slot boundaries of the saved phases once the ring has started."""
    keep = data["time"] >= STARTUP
    return waveform.slot_edges(data["time"][keep], [data[f"v({name})"][keep] for name in names])


KIT_CELLS = "kit_cells.sp"
USAGE = {"device_iterations": 0, "iterations": 0}
USAGE_LOCK = threading.Lock()


def run_timed(text, folder, name, minutes=30):
    """One ngspice run, with the kit's buffer written beside a deck that holds the bank drivers.

    Each run's devices times its Newton iterations add to the bench's count,
    which the architecture's CPU budget is held in.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if KIT_CELLS in text:
        kitcell.write_kit_cells(folder)
    log, cpu = spice.run_timed(text, folder, name, minutes)
    iterations = spice.total_iterations(log)
    devices = spice.deck_devices(text, folder)
    with USAGE_LOCK:
        USAGE["iterations"] += iterations
        USAGE["device_iterations"] += devices * iterations
    return log, cpu

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def pulse_train(edges, high, vdd, rise=20e-12):
    """PWL source of REF pulses whose rising edges cross mid-rail at the given times.

    high is one high time for every pulse or a list of them.
    """
    points = ["0 0"]
    highs = np.broadcast_to(np.asarray(high, dtype=float), (len(edges),))
    for edge, high in zip(edges, highs):
        for time, level in ((edge - rise / 2, 0), (edge + rise / 2, vdd),
                            (edge + high - rise / 2, vdd), (edge + high + rise / 2, 0)):
            points.append(f"{time:.6e} {level:g}")
    return "PWL(" + " ".join(points) + ")"


def fill(template, fields):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{template.name} holds a field that the bench does not fill")
    return text


def reference_source(ref_first, edges):
    if edges is not None:
        return edges
    if ref_first is None:
        return "0"
    return (f"PULSE(0 {{vdd}} {ref_first - 10e-12:.6e} 20p 20p "
            f"{TREF / 2 - 20e-12:.6e} {TREF:.6e})")


def deck(header, netlist, vdd, wire, stop, ref_first=None, release=None, saves=(), edges=None, step=STEP):
    """benches/loop.sp filled in for one run; ref idles low when ref_first and edges are None."""
    if not saves:
        raise BenchError("a run must name the nodes that it saves")
    reset = "0" if release is None else f"PWL(0 0 {release:.6e} 0 {release + 15e-12:.6e} {{vdd}})"
    return fill(DECK, {
        "HEADER":     str(header),
        "NETLIST":    str(netlist),
        "ANALOG":     str(ROOT / "analog" / "kfc_analog.sp"),
        "KITCELLS":   KIT_CELLS,
        "BENCHES":    str(HERE),
        "WIRE":       f"{wire:g}",
        "METHOD":     METHOD,
        "REF_SOURCE": reference_source(ref_first, edges),
        "RELEASE":    reset,
        "THRESHOLD":  f"{vdd / 2:.4f}",
        "VDD":        f"{vdd:.4f}",
        "COSIM":      str(COSIM),
        "STOP":       f"{stop + STOP_PAD:.7e}",
        "STEP":       f"{step:.4e}",
        "SAVES":      " ".join(f"v({name})" for name in saves),
    })


def settle_deck(header, vdd, model, stop, ref_first, release, saves=()):
    """benches/loop_settle.sp filled in with the fitted model of the corner."""
    frequency = model["f_nominal"]
    reset = f"PWL(0 0 {release:.6e} 0 {release + 15e-12:.6e} {{vdd}})"
    return fill(SETTLE_DECK, {
        "HEADER":       str(header),
        "F_NOMINAL":    f"{frequency:.9e}",
        "F_BASE":       f"{model['f_base']:.9e}",
        "F_STEP":       f"{model['step']:.6e}",
        "BASE_CODE":    f"{model['base']:d}",
        "TDC_OFFSET":   f"{model['threshold'] * frequency:.6e}",
        "STATE_OFFSET": f"{model['threshold'] * frequency:.6e}",
        "ST0":          f"{model['delays']['st0'] * frequency:.6e}",
        "ST1":          f"{model['delays']['st1'] * frequency:.6e}",
        "ST2":          f"{model['delays']['st2'] * frequency:.6e}",
        "SR":           f"{model['delays']['sr'] * frequency:.6e}",
        "CLK":          f"{model['delays']['div_clk'] * frequency:.6e}",
        "CLK_Q":        f"{model['clk_q']:.4e}",
        "REF_SOURCE":   reference_source(ref_first, None),
        "RELEASE":      reset,
        "THRESHOLD":    f"{vdd / 2:.4f}",
        "VDD":          f"{vdd:.4f}",
        "COSIM":        str(COSIM),
        "STOP":         f"{stop + STOP_PAD:.7e}",
        "STEP":         f"{SETTLE_STEP:.4e}",
        "SAVES":        " ".join(f"v({name})" for name in saves),
    })


def write_presets(folder, coarse, tune, alpha_mant=0, alpha_shift=0, rho_mant=0, rho_shift=0,
                  offset=PHASE_OFFSET):
    words = [FCW, coarse, int(round(tune * 4096)), alpha_mant, alpha_shift, rho_mant, rho_shift,
             offset, CHECK_WORD] + [0] * 7
    Path(folder, "kfc_preset.hex").write_text("".join(f"{word:08x}\n" for word in words))

# ------------------------------------------------------------------------------
# Fits at the corner
# ------------------------------------------------------------------------------


def fit_deck(context, folder, coarse, fine, stop, ref_first=None, saves=()):
    """benches/loop_fit.sp filled in for one run at fixed codes; ref idles low when ref_first is None."""
    if not saves:
        raise BenchError("a run must name the nodes that it saves")
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, coarse, fine)
    vdd = context["vdd"]
    return fill(FIT_DECK, {
        "HEADER":     str(context["header"]),
        "NETLIST":    str(context["netlist"]),
        "KITCELLS":   KIT_CELLS,
        "BENCHES":    str(HERE),
        "WIRE":       f"{context['wire']:g}",
        "METHOD":     METHOD,
        "REF_SOURCE": reference_source(ref_first, None),
        "THRESHOLD":  f"{vdd / 2:.4f}",
        "VDD":        f"{vdd:.4f}",
        "COSIM":      str(COSIM),
        "STOP":       f"{stop + STOP_PAD:.7e}",
        "STEP":       f"{STEP:.4e}",
        "SAVES":      " ".join(f"v({name})" for name in saves),
    })


def add_cpu(context, group, seconds):
    with context["cpu_lock"]:
        context["cpu"][group] = context["cpu"].get(group, 0.0) + seconds


def window_periods(boundaries, start, stop):
    inside = boundaries[(boundaries >= start) & (boundaries <= stop)]
    periods = inside[8:] - inside[:-8]
    if periods.size < 16:
        raise BenchError(f"too few cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns to time")
    return periods


def free_run(context, coarse, fine, stop=FIT_STOP, drift_limit=200e-6, name=None):
    """Frequency of the fit deck at fixed codes from FIT_SETTLE to FIT_STOP, and its slot boundaries."""
    folder = context["dir"] / (name or f"fit_c{coarse}_f{fine}")
    text = fit_deck(context, folder, coarse, fine, stop, saves=FIT_PHASES)
    _, cpu = run_timed(text, folder, "fit")
    add_cpu(context, "fit", cpu)
    data = spice.read_raw(folder / "run.raw")
    boundaries, index = phase_slots(data, FIT_PHASES)
    periods = window_periods(boundaries, FIT_SETTLE, stop)
    half = periods.size // 2
    drift = abs(periods[:half].mean() / periods[half:].mean() - 1)
    if drift > drift_limit:
        raise BenchError(f"{folder.name}: the period still moves by {drift * 1e6:.0f} ppm after settling")
    return dict(frequency=1 / periods.mean(), boundaries=boundaries, first_index=int(index[0]), data=data)


def preset_window(driver):
    """The transistor run's window for loop.preset_offset_ppm: REF edge 1 to the first correction at the bank."""
    first = REF_FIRST + driver
    return first + TREF, first + (SYNC_EDGES + int(LOOP_DELAY)) * TREF


def release_edges(data, vdd):
    """div_clk rises after the reset release: the second frees the divided domain, the fourth dithers the bank."""
    rises = waveform.crossings(data["time"], data["v(div_clk)"], vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE + 7.5e-12]
    if rises.size < 4:
        raise BenchError("div_clk rose fewer than four times after the reset release")
    if rises[1] > REF_FIRST - 10e-12 - RELEASE_MARGIN:
        raise BenchError(f"the divided domain leaves reset at {rises[1] * 1e9:.2f} ns, too close to the first "
                         f"REF edge at {REF_FIRST * 1e9:.2f} ns for the logic to align on edge {SYNC_EDGES}")
    return rises[1], rises[3]


def anchor_run(context, coarse, fine):
    """The fit deck at fixed codes through the transistor run's preset window, REF toggling as there.

    Its frequency in that window sets the preset, its slot edges aim the
    threshold sweep and place the transistor run's reference, and it gives the
    REF driver's delay and the divider's delays.
    """
    vdd = context["vdd"]
    folder = context["dir"] / f"anchor_c{coarse}_f{fine}"
    stop = preset_window(0.0)[1] + 0.2e-9
    text = fit_deck(context, folder, coarse, fine, stop, ref_first=REF_FIRST,
                    saves=["refsrc", "ref"] + FIT_PHASES + list(FIT_STATES.values()))
    _, cpu = run_timed(text, folder, "fit")
    add_cpu(context, "fit", cpu)
    data = spice.read_raw(folder / "run.raw")
    boundaries, index = phase_slots(data, FIT_PHASES)
    periods = window_periods(boundaries, FIT_SETTLE, FIT_STOP)
    sources = waveform.crossings(data["time"], data["v(refsrc)"], vdd / 2, "rise")
    buffered = waveform.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if sources.size < SYNC_EDGES + int(LOOP_DELAY) or buffered.size != sources.size:
        raise BenchError(f"the anchor run saw {sources.size} REF source edges and {buffered.size} REF edges")
    driver = float(np.median(buffered - sources))
    released, dithered = release_edges(data, vdd)
    window = loop_metrics.window_frequency(boundaries, *preset_window(driver))
    return dict(frequency=1 / periods.mean(), window_frequency=window, boundaries=boundaries,
                first_index=int(index[0]), data=data, driver=driver, released=float(released),
                dithered=float(dithered))


def divider_delays(data, boundaries, first_index, vdd):
    """Median delays of the divider's outputs after the ph0 (state) and ph4 (retimed) slot edges."""
    index = (first_index + np.arange(boundaries.size)) % 8
    delays = {}
    for name, after in (("st0", 0), ("st1", 0), ("st2", 0), ("sr", 4), ("div_clk", 4)):
        node = FIT_STATES[name]
        key = f"v({node})"
        if key not in data:
            raise BenchError(f"the fit run did not save {node}")
        keep = data["time"] >= STARTUP
        edges = np.concatenate([waveform.crossings(data["time"][keep], data[key][keep], vdd / 2, edge)
                                for edge in ("rise", "fall")])
        starts = boundaries[index == after]
        edges = edges[edges > starts[0]]
        if edges.size < 2:
            raise BenchError(f"{node} does not toggle in the fit run")
        delays[name] = float(np.median(edges - starts[np.searchsorted(starts, edges) - 1]))
    if not 0 < delays["st0"] <= delays["st1"] <= delays["st2"] < TREF:
        raise BenchError("the divider's bit delays are not in ripple order: " +
                         ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in delays.items()))
    return delays


def paired_step(low, high, start, stop, limit=40e-6):
    """Frequency of one free run less another over the same window.

    Both rings drift alike after a start, so the ratio of their periods must
    hold within limit between the window's halves.
    """
    periods = [window_periods(run["boundaries"], start, stop) for run in (low, high)]
    halves = [(span[:span.size // 2].mean(), span[span.size // 2:].mean()) for span in periods]
    drift = abs((halves[1][0] / halves[0][0]) / (halves[1][1] / halves[0][1]) - 1)
    if drift > limit:
        raise BenchError(f"the two runs' period ratio moves by {drift * 1e6:.0f} ppm within the window")
    return 1 / periods[0].mean() - 1 / periods[1].mean()


def fit(context):
    """Coarse code nearest FCW * fref at fine code 16, the fine step at the preset, the tune, divider delays.

    Every run is a static code on the fit deck. The preset is interpolated
    between the two fine codes either side of it: the MASH's dither tunes the
    bank at its static step (the DCO bench's dithered KFINE is within 0.3% of
    the static one), and a static run needs no time for the logic to start.
    """
    target = FCW * FREF
    table, runs = {}, {}

    def measure(jobs):
        # longest first, so that a second core is not left with the long run alone
        jobs = sorted((job for job in dict.fromkeys(jobs) if job[:2] not in table), key=lambda job: -job[2])
        with ThreadPoolExecutor(spice.workers()) as pool:
            for job, result in zip(jobs, pool.map(lambda job: free_run(context, *job), jobs)):
                table[job[:2]] = result["frequency"]
                runs[job[:2]] = result

    measure([(code, 16, PROBE_STOP if code == max(PROBES) else FIT_STOP) for code in PROBES])
    slope, intercept = np.polyfit(PROBES, [1 / table[(code, 16)] for code in PROBES], 1)
    if slope <= 0:
        raise BenchError("the coarse bank does not slow the ring")
    guess = int(np.clip(np.round((1 / target - intercept) / slope), 1, 126))

    # walk to the code whose band centre is nearest, with its neighbours timed
    for _ in range(4):
        measure([(guess - 1, 16, FIT_STOP), (guess, 16, FIT_STOP), (guess + 1, 16, FIT_STOP)])
        timed = sorted(code for code, fine in table if fine == 16)
        coarse = min(timed, key=lambda code: abs(table[(code, 16)] - target))
        if coarse == guess:
            break
        guess = int(np.clip(coarse, 1, 126))
    else:
        raise BenchError("the coarse search did not settle on a band")

    # The anchor runs through the preset window at a fine code beside the
    # preset, and a short run at the code on its other side gives the step.
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    kfine = KFINE_GUESS.get(process, KFINE_GUESS["tt"])
    code = int(np.clip(np.round(16 + (table[(coarse, 16)] - target) / kfine), 4, 27))
    anchor = None
    for _ in range(3):
        if anchor is None or anchor["code"] != code:
            anchor = anchor_run(context, coarse, code) | dict(code=code)
            table[(coarse, code)] = anchor["frequency"]
            runs[(coarse, code)] = anchor
            if code != 16:
                kfine = (table[(coarse, 16)] - table[(coarse, code)]) / (code - 16)
        tune = code + (anchor["window_frequency"] - target) / kfine
        base = int(np.floor(tune))
        if not 4 <= base <= 27:
            raise BenchError(f"the nearest band needs fine code {tune:.2f}, outside 4 to 28")
        if code not in (base, base + 1):
            code = int(np.round(tune))
            continue
        measure([(coarse, base, FIT_STOP), (coarse, base + 1, FIT_STOP)])
        step = paired_step(runs[(coarse, base)], runs[(coarse, base + 1)], FIT_SETTLE, FIT_STOP)
        if step <= 0:
            raise BenchError("fine codes next to the preset do not lower the frequency")
        tune = code + (anchor["window_frequency"] - target) / step
        if int(np.floor(tune)) == base:
            break
        kfine = step
        code = int(np.round(tune))
    else:
        raise BenchError("the fine codes either side of the preset did not settle")

    f_base = anchor["window_frequency"] + (code - base) * step
    delays = divider_delays(anchor["data"], anchor["boundaries"], anchor["first_index"], context["vdd"])
    coarse_step = (table[(coarse - 1, 16)] - table[(coarse + 1, 16)]) / 2 / step
    return dict(coarse=coarse, tune=tune, base=base, kfine=step, step=step, coarse_step=coarse_step,
                f_base=f_base, f_fit=f_base - (tune - base) * step, delays=delays,
                aim=dict(boundaries=anchor["boundaries"].tolist(), first_index=anchor["first_index"], code=code,
                         driver=anchor["driver"], released=anchor["released"], dithered=anchor["dithered"]),
                table={f"{code},{fine}": value for (code, fine), value in table.items()})

# ------------------------------------------------------------------------------
# TDC threshold sweep
# ------------------------------------------------------------------------------


def sweep_edges(aim, lock_slot, guess, driver):
    """Source edges aimed at the lock slot's edges of the aim run, stepped across the guessed threshold."""
    boundaries = np.asarray(aim["boundaries"])
    index = (aim["first_index"] + np.arange(boundaries.size)) % 8
    targets = boundaries[(index == lock_slot) & (boundaries >= SWEEP_FIRST)]
    if targets.size < SWEEP_OFFSETS.size:
        raise BenchError(f"the aim run holds {targets.size} edges of slot {lock_slot}, "
                         f"not {SWEEP_OFFSETS.size}")
    targets = targets[:SWEEP_OFFSETS.size]
    return targets, targets - guess - driver + SWEEP_OFFSETS


def sweep(context, fitted, lock_slot, guess, driver):
    """Threshold of the TDC at the lock point's slot edge, its clock-to-q and hold, on transistors."""
    targets, sources = sweep_edges(fitted["aim"], lock_slot, guess, driver)
    folder = context["dir"] / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, fitted["coarse"], fitted["aim"]["code"])
    vdd = context["vdd"]
    stop = sources[-1] + 2 * SWEEP_HIGH
    text = deck(context["header"], context["netlist"], vdd, context["wire"], stop,
                edges=pulse_train(sources, SWEEP_HIGH, vdd), saves=["ref"] + PHASES + SAMPLERS,
                step=SWEEP_STEP)
    _, cpu = run_timed(text, folder, "sweep")
    add_cpu(context, "sweep", cpu)
    data = spice.read_raw(folder / "run.raw")
    return sweep_threshold(data, lock_slot, vdd)


def sweep_threshold(data, lock_slot, vdd):
    t = data["time"]
    rises = waveform.crossings(t, data["v(ref)"], vdd / 2, "rise")
    falls = waveform.crossings(t, data["v(ref)"], vdd / 2, "fall")
    if rises.size != SWEEP_OFFSETS.size or falls.size != rises.size:
        raise BenchError(f"the sweep saw {rises.size} REF pulses, not {SWEEP_OFFSETS.size}")
    boundaries, index = phase_slots(data)
    slot_index = (int(index[0]) + np.arange(boundaries.size)) % 8
    edges = boundaries[slot_index == lock_slot]
    positions, slots, clk_q, unresolved, decided = [], [], [], 0, []
    for pulse, (rise, fall) in enumerate(zip(rises, falls)):
        nearest = edges[np.argmin(np.abs(edges - rise))]
        levels = [float(np.interp(fall - 2e-12, t, data[f"v({name})"])) for name in SAMPLERS]
        # A REF edge right on the threshold leaves the latch still deciding at
        # the fall. It is left out, and the resolved edges on either side bound it.
        if any(abs(level - vdd / 2) < 0.3 * vdd for level in levels):
            unresolved += 1
            continue
        slot, bubble = loop_metrics.thermometer_slot([int(level > vdd / 2) for level in levels])
        if bubble:
            raise BenchError(f"the sweep read a bubble at {rise * 1e9:.4f} ns")
        positions.append(rise - nearest)
        slots.append(slot)
        decided.append(pulse)
        for name in SAMPLERS:
            change = waveform.crossings(t, data[f"v({name})"], vdd / 2, "rise")
            change = np.concatenate([change, waveform.crossings(t, data[f"v({name})"], vdd / 2, "fall")])
            change = change[(change > rise) & (change < fall)]
            clk_q.extend((change - rise).tolist())
    threshold, resolution = loop_metrics.edge_threshold(positions, slots, lock_slot)
    if not clk_q:
        raise BenchError("no sampler changed its decision in the sweep")

    # a latched word holds through REF low; otherwise the earliest change after a fall ends it
    held = []
    for fall, rise in [(falls[pulse], rises[pulse + 1]) for pulse in decided if pulse + 1 < rises.size]:
        changes = [change for name in SAMPLERS for edge in ("rise", "fall")
                   for change in waveform.crossings(t, data[f"v({name})"], vdd / 2, edge) if fall < change < rise]
        held.append(min(changes, default=rise) - fall)
    low = float(np.min(rises[1:] - falls[:-1]))
    if unresolved > 2:
        raise BenchError(f"{unresolved} sweep edges left the samplers undecided at the fall")
    return dict(threshold=threshold, resolution=resolution, clk_q=float(np.median(clk_q)), unresolved=unresolved,
                hold=float(min(held)), latched=bool(min(held) >= low), positions=positions, slots=slots)

# ------------------------------------------------------------------------------
# Runs of the loop
# ------------------------------------------------------------------------------


def loop_deck(context, folder, fitted, gains, ref_first, stop, offset=PHASE_OFFSET, edges=None, saves=()):
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, fitted["coarse"], fitted["tune"], gains["alpha_mant"], gains["alpha_shift"],
                  gains["rho_mant"], gains["rho_shift"], offset)
    return deck(context["header"], context["netlist"], context["vdd"], context["wire"], stop,
                ref_first=ref_first, release=RESET_RELEASE, saves=["ref"] + PHASES + list(saves),
                edges=edges)


def model_deck(context, folder, fitted, gains, model, ref_first, stop):
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, fitted["coarse"], fitted["tune"], gains["alpha_mant"], gains["alpha_shift"],
                  gains["rho_mant"], gains["rho_shift"], PHASE_OFFSET)
    return settle_deck(context["header"], context["vdd"], model, stop, ref_first, RESET_RELEASE,
                       saves=["ref"] + SETTLE_PHASES)


def aligned_edge(rows):
    """Index of the reference edge whose sample the loop aligned on (from 0)."""
    starts = [row["n"] - 1 for row in rows if row["k"] == 0]
    if len(starts) != 1:
        raise BenchError("the logic never left reset, or left it twice")
    return starts[0]


def place_reference(context, group, folder, text, names, delay, slot_target):
    """First source edge such that the aligned sample lies slot_target into a slot.

    A short run of the deck up to the aligned edge gives the DCO phase there.
    Nothing before that edge depends on the reference's timing but the
    samplers' kickback, so moving the reference by less than a slot moves the
    sample by exactly that much. Returns the edge, the slot that the sample
    then lies in and the delay of the reference driver.
    """
    vdd = context["vdd"]
    log, cpu = run_timed(text, folder, "place")
    add_cpu(context, group, cpu)
    rows = loop_metrics.parse_log(log)
    if aligned_edge(rows) != SYNC_EDGES:
        raise BenchError(f"the loop aligns on reference edge {aligned_edge(rows)}, not {SYNC_EDGES}")
    data = spice.read_raw(folder / "run.raw")
    edges = waveform.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if edges.size != SYNC_EDGES + 1:
        raise BenchError(f"the placement run saw {edges.size} reference edges")
    boundaries, index = phase_slots(data, names)
    phase = waveform.step_phase(boundaries, int(index[0]), [edges[-1] + delay])[0]
    slot = (boundaries[-1] - boundaries[-9]) / 8
    move = (slot_target - phase % 1.0) % 1.0
    lock_slot = int(np.floor(phase + move)) % 8
    driver = edges[0] - REF_FIRST
    return REF_FIRST + move * slot, lock_slot, driver


def tdc_delay_guess():
    return TDC_DELAY.get(os.environ.get("SIGNOFF_PROCESS", "tt"), TDC_DELAY["tt"])


def place_from_aim(fitted, delay, slot_target):
    """First source edge of the transistor run such that its aligned sample lies slot_target into a slot.

    The anchor run of the fit starts as the transistor run does, so its slot
    edges give the ring's phase at the aligned edge once the phase that the
    preset's other fine codes add is taken in: the integer code until the
    logic dithers the bank, the tune after. Returns the edge, the slot that
    the sample then lies in and the delay of the reference driver.
    """
    aim = fitted["aim"]
    boundaries = np.asarray(aim["boundaries"])
    instant = REF_FIRST + SYNC_EDGES * TREF + aim["driver"] + delay
    if instant > boundaries[-9]:
        raise BenchError("the anchor run ends before the transistor run's aligned edge")
    phase = waveform.step_phase(boundaries, aim["first_index"], [instant])[0]
    phase += 8 * fitted["step"] * ((aim["code"] - fitted["base"]) * aim["dithered"]
                                   + (aim["code"] - fitted["tune"]) * (instant - aim["dithered"]))
    near = boundaries[boundaries <= instant][-9:]
    slot = (near[-1] - near[0]) / 8
    move = (slot_target - phase % 1.0) % 1.0
    lock_slot = int(np.floor(phase + move)) % 8
    return REF_FIRST + move * slot, lock_slot, aim["driver"]


def moved_edges(ref_first, count, move_edge, shift):
    edges = ref_first + TREF * np.arange(count)
    edges[move_edge:] += shift
    return edges


def transistor_edges(ref_first, cycles, shift):
    """REF edges of the transistor run and their high times.

    The logic prints a sample's line REPORT_LAG edges later. After the edge
    that closes the last cycle, the edges that only print the last lines
    follow at REPORT_PULSE, since no figure reads the ring beyond it.
    """
    edges = moved_edges(ref_first, SYNC_EDGES + cycles + 1, SYNC_EDGES + MOVE_CYCLE, shift)
    report = edges[-1] + 2 * REPORT_PULSE * np.arange(1, REPORT_LAG)
    highs = np.full(edges.size + report.size, TREF / 2)
    highs[edges.size - 1:] = REPORT_PULSE
    return np.concatenate([edges, report]), highs


def run_transistors(context, fitted, gains, placed):
    """Every block on transistors, started in lock, the reference moved by a step after MOVE_CYCLE."""
    ref_first, _, _ = placed
    folder = context["dir"] / "transistor"
    edges, highs = transistor_edges(ref_first, MOVE_CYCLE + MOVE_AFTER, 1 / (8 * fitted["f_fit"]))
    stop = edges[-1] + 50e-12
    text = loop_deck(context, folder, fitted, gains, None, stop, LOCK_OFFSET,
                     edges=pulse_train(edges, highs, context["vdd"]), saves=BANK)
    log, cpu = run_timed(text, folder, "loop", minutes=60)
    add_cpu(context, "transistor", cpu)
    return log, spice.read_raw(folder / "run.raw"), cpu


def run_settle(context, fitted, gains, model):
    """Behavioural DCO, divider and TDC with the logic in d_cosim, from 56 degrees behind."""
    folder = context["dir"] / "settle_place"
    text = model_deck(context, folder, fitted, gains, model, REF_FIRST, REF_FIRST + SYNC_EDGES * TREF + 0.3e-9)
    ref_first, _, _ = place_reference(context, "settle", folder, text, SETTLE_PHASES, model["threshold"],
                                      SETTLE_SLOT)
    folder = context["dir"] / "settle"
    stop = ref_first + (SYNC_EDGES + CYCLES + REPORT_LAG) * TREF + 0.2e-9
    text = model_deck(context, folder, fitted, gains, model, ref_first, stop)
    log, cpu = run_timed(text, folder, "settle")
    add_cpu(context, "settle", cpu)
    return log, spice.read_raw(folder / "run.raw"), cpu


def run_full(context, fitted, gains):
    """The whole transistor loop from 1.4 steps behind, for make lock-full."""
    folder = context["dir"] / "place"
    text = loop_deck(context, folder, fitted, gains, REF_FIRST, REF_FIRST + SYNC_EDGES * TREF + 0.3e-9)
    ref_first, _, _ = place_reference(context, "transistor", folder, text, PHASES, tdc_delay_guess(), START_SLOT)
    folder = context["dir"] / "loop"
    stop = ref_first + (SYNC_EDGES + CYCLES + REPORT_LAG) * TREF + 0.2e-9
    text = loop_deck(context, folder, fitted, gains, ref_first, stop, saves=BANK)
    log, cpu = run_timed(text, folder, "loop", minutes=100)
    add_cpu(context, "transistor", cpu)
    return log, spice.read_raw(folder / "run.raw"), cpu

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def trace(log, data, vdd, cycles, names=PHASES, tdc_delay=None, bank=False, threshold=None):
    """Logged rows and the waveform phase error of each loop cycle, with the bank's applied code if saved.

    The decoded phases are counted against the waveform at threshold, the
    measured delay from the reference edge to the samplers' decision (at
    tdc_delay if none is given). The delay that best fits the decoded phases
    is found as well. The phase error is taken at tdc_delay, or where none is
    given at that fitted delay, which is where the decoder took its decisions.
    """
    threshold = tdc_delay if threshold is None else threshold
    if threshold is None or not np.isfinite(threshold):
        raise BenchError("the waveform needs a sampling threshold to be counted against")
    every = loop_metrics.parse_log(log)
    aligned = aligned_edge(every)
    if aligned != SYNC_EDGES:
        raise BenchError(f"the loop aligned on reference edge {aligned}, not {SYNC_EDGES}")
    rows = sample_rows(every, cycles)

    t = data["time"]
    ref_edges = waveform.crossings(t, data["v(ref)"], vdd / 2, "rise")
    boundaries, first_index = phase_slots(data, names)
    first_index = int(first_index[0])
    edges = ref_edges[aligned:aligned + cycles + 1]
    if edges.size < cycles + 1:
        raise BenchError("the run ended before the last reference edge")

    # waveform phase at the samplers' instant, in the logic's count
    decoded = np.array([rows[0]["phv"] + loop_metrics.wrap(row["phv"] - rows[0]["phv"]) for row in rows], float)
    delay, _ = loop_metrics.sampling_offset(boundaries, first_index, edges[:cycles], decoded, span=SAMPLING_SPAN)

    def counted(instant):
        phase = waveform.step_phase(boundaries, first_index, edges + instant)
        return phase + 8 * np.round(np.median(decoded - np.floor(phase[:cycles])) / 8)

    instant = delay if tdc_delay is None else tdc_delay
    seen = counted(threshold)[:cycles]
    phase = counted(instant)
    reference = rows[0]["phr"] + 8 * FCW * np.arange(cycles)
    logged = np.array([rows[0]["phr"] + loop_metrics.wrap(row["phr"] - rows[0]["phr"]) for row in rows], float)
    if np.any(logged != reference):
        raise BenchError("the logged reference phase does not advance by 8 * FCW")
    result = dict(rows=rows, aligned=aligned, ref_edges=ref_edges, boundaries=boundaries, first_index=first_index,
                  edges=edges, decoded=decoded, seen=seen, delay=delay, threshold=threshold,
                  error_steps=reference - phase[:cycles],
                  errors=np.array([row["e"] for row in rows], float),
                  tune=np.array([row["tw"] for row in rows], float) / 4096,
                  frequency=np.diff(phase) / (8 * np.diff(edges)))

    # cycles from the first reference edge to the aligned one, the ring at the preset
    lead = ref_edges[:aligned + 1]
    lead_phase = waveform.step_phase(boundaries, first_index, lead + instant)
    result["lead"] = dict(frequency=np.diff(lead_phase) / (8 * np.diff(lead)), durations=np.diff(lead))
    if bank:
        missing = [name for name in BANK if f"v({name})" not in data]
        if missing:
            raise BenchError(f"the run did not save the fine-bank inputs {', '.join(missing)}")
        levels = [data[f"v({name})"] for name in BANK]
        result["code"] = loop_metrics.applied_codes(t, levels, vdd, edges)
        result["lead"]["code"] = loop_metrics.applied_codes(t, levels, vdd, lead)
    return result


def sample_rows(every, cycles):
    """One row a loop cycle, with PHV, PHR and the code from the line PHASE_LAG edges on and e and tw REPORT_LAG."""
    phases = [row for row in every if PHASE_LAG <= row["k"] < cycles + PHASE_LAG]
    errors = [row for row in every if REPORT_LAG <= row["k"] < cycles + REPORT_LAG]
    if ([row["k"] - PHASE_LAG for row in phases] != list(range(cycles))
            or [row["k"] - REPORT_LAG for row in errors] != list(range(cycles))):
        raise BenchError(f"the logic did not log loop cycles 0 to {cycles - 1} in order")
    return [dict(phase, e=error["e"], tw=error["tw"]) for phase, error in zip(phases, errors)]


def filter_check(run, fitted, gains):
    return loop_metrics.filter_errors(run["errors"], run["tune"], gains["alpha"], gains["rho"],
                                      round(fitted["tune"] * 4096) / 4096)


def move_direction(run):
    """Cycle of the reference move, read from the REF edges, and the way the ring must go to undo it.

    A later reference edge leaves the ring early against it, so the ring must slow down.
    """
    periods = np.diff(run["edges"])
    step = 1 / (8 * np.median(run["frequency"]))
    moves = (periods - np.median(periods)) / step
    moved = np.nonzero(np.abs(moves) > 0.5)[0]
    if moved.tolist() != [MOVE_CYCLE - 1] or not 0.5 < abs(moves[MOVE_CYCLE - 1]) < 1.5:
        found = ", ".join(f"{moves[k]:+.2f} steps before cycle {k + 1}" for k in moved) or "none"
        raise BenchError(f"the reference should move by one step at cycle {MOVE_CYCLE} and moved {found}")
    return MOVE_CYCLE, -int(np.sign(moves[MOVE_CYCLE - 1]))


def checks(run, fitted, gains, whole=False):
    """Count and sign checks of one run's cycles, the ring judged on its response to the move or the start."""
    step = 1 / (8 * np.median(run["frequency"]))
    offside = loop_metrics.delay_offside(run["delay"], run["threshold"], step)
    if offside:
        print(f"loop bench: the decoded phases fit a sampling delay of {run['delay'] * 1e12:.2f} ps, more than "
              f"a quarter step from the threshold of {run['threshold'] * 1e12:.2f} ps", file=sys.stderr)

    # ring's answer to the move or the start
    if "code" not in run:
        raise BenchError("the response check needs the fine bank's applied code")
    preset = round(fitted["tune"] * 4096) / 4096
    frequency, durations, code, tune = run["frequency"], np.diff(run["edges"]), run["code"], run["tune"]
    if whole:
        # No move here, so the ring answers the start's error. Only four
        # cycles, two of them in reset, come before the first correction, so
        # the noise comes from the locked cycles at the end of the run, and
        # the eight cycles in which the loop settles are compared.
        start = float(run["error_steps"][0])
        lead = run["lead"]
        frequency = np.concatenate([lead["frequency"], frequency])
        durations = np.concatenate([lead["durations"], durations])
        code = np.concatenate([lead["code"], code])
        tune = np.concatenate([np.full(lead["durations"].size, preset), tune])
        event, first, direction = lead["durations"].size, 0, (1 if start > 0 else -1)
        after, quiet = WHOLE_CYCLES, slice(-QUIET_CYCLES, None)
    else:
        # compared from the start's own first correction on
        event, direction = move_direction(run)
        first, after, quiet = int(np.ceil(LOOP_DELAY)), RESPONSE_CYCLES, None

    # The MASH moves the ring by MHz within a cycle, far more than its answer
    # to a one-step move, so the dither is taken out first.
    frequency = loop_metrics.undithered(frequency, code, tune, preset, fitted["step"], LOOP_DELAY)
    response = loop_metrics.response(frequency, durations, direction, event, LOOP_DELAY, first, after, quiet)
    if whole and abs(start) < 0.5:
        print(f"loop bench: the whole run started {start:.2f} steps from the lock point, too close to judge "
              f"the ring's response", file=sys.stderr)
        response["errors"] = 1
    elif not response["judged"]:
        counts = response["cycles"]
        print(f"loop bench: no response of the ring could be judged ({counts[0]} cycles before, {counts[1]} after, "
              f"{counts[2]} quiet, change {response['change_hz'] / 1e3:.1f} kHz against a floor of "
              f"{response['floor_hz'] / 1e3:.1f} kHz)", file=sys.stderr)

    figures = {
        "count_errors": loop_metrics.count_errors(run["decoded"], run["seen"]) + int(offside),
        "tdc_delay_ps": run["delay"] * 1e12,
        "tdc_threshold_ps": run["threshold"] * 1e12,
        "filter_errors": filter_check(run, fitted, gains),
        "formula_errors": loop_metrics.error_formula_errors(run["rows"]),
        "response_errors": response["errors"],
        "response_direction": response["direction"],
        "response_before_ghz": response["before_hz"] / 1e9,
        "response_after_ghz": response["after_hz"] / 1e9,
        "response_change_khz": response["change_hz"] / 1e3,
        "response_floor_khz": response["floor_hz"] / 1e3,
        "response_noise_steps": response["noise_steps"],
    }
    figures["sign_errors"] = sum(figures[name] for name in ("filter_errors", "formula_errors", "response_errors"))
    return figures


def settle_figures(run, window_name="settle"):
    error_steps, errors = run["error_steps"], run["errors"]
    cycles = error_steps.size
    # a start outside the planned range leaves the run without a settling figure
    started = START_RANGE[0] <= error_steps[0] <= START_RANGE[1]
    if not started:
        print(f"loop bench: the {window_name} run started {error_steps[0]:.3f} steps behind the lock point, "
              f"outside {START_RANGE[0]} to {START_RANGE[1]}, so it counts as not settled", file=sys.stderr)
    return {
        "settle_cycles": loop_metrics.settle_cycles(error_steps, 1.0, errors) if started else cycles + 1,
        "settle_quarter_cycles": loop_metrics.settle_cycles(error_steps, 0.25, errors) if started else cycles + 1,
        "settle_start_deg": float(error_steps[0] * 45),
        "settle_first_error": int(errors[0]),
    }


def twin_fit(fitted, sweep_result, path):
    """Fit file of the real-number models from this bench's own measurements at the corner."""
    import fit as model_fit

    coarse, base = fitted["coarse"], fitted["base"]
    values = model_fit.sketch_dco(coarse, fitted["tune"], fitted["step"], [2 ** i for i in range(7)],
                                  fitted["coarse_step"], fitted["f_fit"], rows=(coarse,))
    period_base = 1e12 / fitted["f_base"]
    fine_ps = 1e12 / (fitted["f_base"] - fitted["step"]) - period_base
    values[f"dco_band_fine_ps_{coarse}"] = fine_ps
    values[f"dco_band_ps_{coarse}"] = period_base - base * fine_ps
    delays = fitted["delays"]
    values |= {"div_st0_ps": delays["st0"] * 1e12, "div_st1_ps": delays["st1"] * 1e12,
               "div_st2_ps": delays["st2"] * 1e12, "div_sr_ps": delays["sr"] * 1e12,
               "div_clk_ps": delays["div_clk"] * 1e12}
    threshold = sweep_result["threshold"] * 1e12
    values |= {f"tdc_offset_ps_{k}": threshold for k in range(8)}
    values |= {"tdc_state_offset_ps": threshold, "tdc_aperture_ps": sweep_result["resolution"] * 1e12,
               "tdc_clk_q_ps": sweep_result["clk_q"] * 1e12, "tdc_precharge_ps": sweep_result["hold"] * 1e12,
               "tdc_latched": float(sweep_result["latched"])}
    model_fit.write_fit(path, values, [
        f"{Path(path).name}   fit of the loop bench's step twin",
        "",
        "Generated by benches/loop.py from its own runs at this corner: the preset",
        "fit on benches/loop_fit.sp (DCO band and divider delays) and the TDC",
        "threshold sweep at the lock point's slot edge, whose value every sampler takes."])


def agreement(context, fitted, gains, transistor_run, transistor_data, sweep_result):
    """Largest gap between the step twin and the transistor run after the move, in % of a step.

    The twin's MASH starts in the transistor run's state at its first decoded
    edge, read from the bank's code, and that edge sits at the same place of
    the divided period, so that both runs carry the same dither.
    """
    twin = importlib.import_module("step_twin")
    path = context["dir"] / "twin_fit.txt"
    ring = compared_ring(transistor_run, transistor_data, context["vdd"], fitted)
    twin_fit(pinned_fit(fitted, ring), sweep_result, path)
    measured = transistor_run["error_steps"]
    missing = [name for name in BANK if f"v({name})" not in transistor_data]
    if missing:
        raise BenchError(f"the transistor run did not save the fine-bank inputs {', '.join(missing)}")
    if "mash_updates" not in transistor_run:
        raise BenchError("the loop delay did not settle the modulator's count, so the twin cannot start in step")
    updates = transistor_run["mash_updates"]
    place = int(transistor_run["decoded"][0]) % 64
    workdir = context["dir"] / "twin"
    workdir.mkdir(parents=True, exist_ok=True)
    # The twin moves its reference edges earlier for a positive move, and takes
    # the offset that puts its own first decision on the measured start.
    model = twin.run_twin(str(path), FCW, fitted["coarse"], int(round(fitted["tune"] * 4096)),
                          {key: gains[key] for key in ("alpha_mant", "alpha_shift", "rho_mant", "rho_shift")},
                          max(0, int(np.ceil(measured[0]))), float(measured[0]), -1.0, MOVE_CYCLE,
                          int(measured.size), str(workdir), mash_updates=updates, place=place)
    if len(model) != measured.size:
        raise BenchError(f"the twin returned {len(model)} cycles, not {measured.size}")
    return (loop_metrics.step_error_pct(model, measured, MOVE_CYCLE), list(map(float, model)),
            (ring / fitted["f_fit"] - 1) * 1e6)


def loop_delay_figures(run, data, vdd, fitted):
    """Reference cycles from a sample's edge to the bank update that first applies its word."""
    missing = [name for name in BANK if f"v({name})" not in data]
    if missing:
        raise BenchError(f"the run did not save the fine-bank inputs {', '.join(missing)}")
    code = sum(data[f"v({name})"] for name in BANK) / vdd
    word = int(round(fitted["tune"] * 4096))
    candidates = loop_metrics.mash_candidates(data["time"], code, run["boundaries"], run["edges"][0], word,
                                              RESET_RELEASE + 7.5e-12)
    # Two counts can fit a preset word whose fraction holds one code through
    # the start, and then the codes that follow the logged words decide.
    delays, failures = {}, []
    for warmup in candidates:
        try:
            delays[warmup] = loop_metrics.word_delay(data["time"], code, run["boundaries"],
                                                     run["edges"][:len(run["rows"])],
                                                     [row["tw"] for row in run["rows"]], word, warmup, TREF)
        except loop_metrics.MetricsError as error:
            failures.append(f"after {warmup} updates: {error}")
    if len(delays) != 1:
        raise loop_metrics.MetricsError(f"the bank's codes follow the logged words for {len(delays)} of the "
                                        f"modulator counts {candidates}, not one ({'; '.join(failures)})")
    (warmup, (low, high)), = delays.items()
    run["mash_updates"] = warmup
    return {"loop_delay_cycles": high, "loop_delay_low_cycles": low}


def compared_ring(run, data, vdd, fitted):
    """The transistor ring referred to the preset word over the cycles that the agreement compares.

    After its start from .ic the ring settles for about 35 ns at slow, past
    the preset window, and a twin held at the fit then drifts off the run by
    the same amount whatever its gains. The twin runs at this frequency instead.
    """
    return referred_ring(run, data, vdd, fitted, run["edges"][MOVE_CYCLE], run["edges"][-1])[0]


def referred_ring(run, data, vdd, fitted, start, stop):
    """The ring's frequency from start to stop referred to the preset word, and the bank's mean code."""
    boundaries = np.asarray(run["boundaries"])
    inside = boundaries[(boundaries >= start) & (boundaries <= stop)]
    if inside.size < 3:
        raise BenchError(f"the run holds too few ring periods from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    missing = [name for name in BANK if f"v({name})" not in data]
    if missing:
        raise BenchError(f"the run did not save the fine-bank inputs {', '.join(missing)}")
    code = sum(data[f"v({name})"] for name in BANK) / vdd
    applied = waveform.time_average(data["time"], code, inside[0], inside[-1])
    ring = loop_metrics.window_frequency(boundaries, start, stop)
    return ring + (applied - fitted["tune"]) * fitted["step"], applied


def pinned_fit(fitted, ring):
    """The fit moved so that the preset word runs at ring."""
    if not np.isfinite(ring) or ring <= 0:
        raise BenchError(f"the ring frequency {ring} cannot pin the twin")
    ratio = ring / fitted["f_fit"]
    return dict(fitted, f_fit=ring, f_base=fitted["f_base"] * ratio)

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def cycle_table(run):
    table = dict(k=list(range(run["error_steps"].size)), error_steps=run["error_steps"].tolist(),
                 e=run["errors"].tolist(), tune=run["tune"].tolist(), code=[row["code"] for row in run["rows"]],
                 frequency=run["frequency"].tolist(), time=run["edges"][:-1].tolist(),
                 period=np.diff(run["edges"]).tolist(), decoded=run["decoded"].tolist(), seen=run["seen"].tolist())
    if "code" in run:
        table["applied_code"] = run["code"].tolist()
    return table


def preset_figures(run, data, vdd, fitted):
    """The ring before the first correction reaches the bank, referred to the preset word.

    Over a few cycles the MASH's code wanders off its mean, so the ring is
    referred from the code that the bank applied in the window to the preset.
    """
    start, stop = run["ref_edges"][1], run["ref_edges"][run["aligned"] + int(LOOP_DELAY)]
    preset, applied = referred_ring(run, data, vdd, fitted, start, stop)
    return {"preset_ghz": preset / 1e9, "preset_code": applied,
            "preset_offset_ppm": (preset / fitted["f_fit"] - 1) * 1e6}


def main_full(context, fitted, gains):
    log, data, cpu = run_full(context, fitted, gains)
    # This mode runs no sweep, so the count is judged against the corner's
    # threshold estimate, within the same quarter step.
    run = trace(log, data, context["vdd"], CYCLES, threshold=tdc_delay_guess(), bank=True)
    figures = settle_figures(run, "whole") | checks(run, fitted, gains, whole=True)
    figures |= preset_figures(run, data, context["vdd"], fitted)
    figures |= {"run_cpu_s": cpu}
    figures = {key.replace("settle_start_deg", "start_error_deg").replace("settle_first_error", "first_error"): value
               for key, value in figures.items()}
    return figures, dict(full=cycle_table(run))


def replay(folder):
    """Count and sign checks again on a finished two-run folder, from its saved files alone."""
    folder = Path(folder)
    needed = [folder / name for name in ("header.spice", "fit.json", "transistor/loop.log", "transistor/run.raw",
                                         "sweep/run.raw")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise BenchError(f"the run folder lacks {', '.join(missing)}")
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", needed[0].read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{needed[0]} sets no vdd")
    vdd = float(match.group(1))
    fitted = json.loads(needed[1].read_text())
    gains = loop_gains.design(fitted["kfine"], FREF, LOOP_DELAY)
    log = needed[2].read_text(errors="replace")

    # The run started 0.2 step into the lock slot, so its first decoded slot,
    # or the next one if the guessed threshold was late, names the sweep's edge.
    rows = [row for row in loop_metrics.parse_log(log) if row["k"] == PHASE_LAG]
    if len(rows) != 1:
        raise BenchError("the transistor log holds no single first loop cycle")
    sweep_data = spice.read_raw(needed[4])
    readings = []
    for slot in (rows[0]["phv"] % 8, (rows[0]["phv"] + 1) % 8):
        try:
            readings.append(sweep_threshold(sweep_data, slot, vdd))
        except (BenchError, loop_metrics.MetricsError):
            pass
    if len(readings) != 1:
        raise BenchError(f"the sweep crosses {len(readings)} of the two slot edges next to the first sample")
    measured = readings[0]
    saved = folder / "loop_cycles.json"
    if saved.is_file():
        printed = json.loads(saved.read_text())["figures"].get("tdc_threshold_ps")
        if printed is not None and abs(printed - measured["threshold"] * 1e12) > 0.01:
            raise BenchError(f"the sweep reads {measured['threshold'] * 1e12:.2f} ps, the run printed {printed:.2f}")

    run = trace(log, spice.read_raw(needed[3]), vdd, MOVE_CYCLE + MOVE_AFTER, threshold=measured["threshold"],
                bank=True)
    figures = checks(run, fitted, gains)
    report(figures)
    (folder / "replay_cycles.json").write_text(json.dumps(dict(
        source=f"benches/loop.py --replay {folder}", preset=round(fitted["tune"] * 4096) / 4096,
        kfine_hz=fitted["step"], figures=figures, cycles=cycle_table(run)), indent=1))
    return 0


def main_two_runs(context, fitted, gains):
    vdd = context["vdd"]
    placed = place_from_aim(fitted, tdc_delay_guess(), LOCK_SLOT)

    # the transistor run first, since it is the longest
    with ThreadPoolExecutor(min(2, spice.workers())) as pool:
        transistor_job = pool.submit(run_transistors, context, fitted, gains, placed)
        sweep_job = pool.submit(sweep, context, fitted, placed[1], tdc_delay_guess(), placed[2])
        transistor_log, transistor_data, _ = transistor_job.result()
        measured = sweep_job.result()

    transistor = trace(transistor_log, transistor_data, vdd, MOVE_CYCLE + MOVE_AFTER, threshold=measured["threshold"],
                       bank=True)
    failure = lock_start_failure(transistor["error_steps"][0])
    if failure:
        raise BenchError(failure)
    preset = preset_figures(transistor, transistor_data, vdd, fitted)

    # the model ring runs at the transistor ring's own frequency at the preset codes
    ring = preset["preset_ghz"] * 1e9
    model = dict(f_nominal=ring, f_base=ring + (fitted["tune"] - fitted["base"]) * fitted["step"],
                 step=fitted["step"], base=fitted["base"], delays=fitted["delays"],
                 threshold=measured["threshold"], clk_q=measured["clk_q"])
    settle_log, settle_data, _ = run_settle(context, fitted, gains, model)
    settle = trace(settle_log, settle_data, vdd, CYCLES, SETTLE_PHASES, measured["threshold"])

    figures = settle_figures(settle)
    figures["settle_count_errors"] = loop_metrics.count_errors(settle["decoded"], settle["seen"])
    figures["settle_filter_errors"] = filter_check(settle, fitted, gains)
    figures |= checks(transistor, fitted, gains) | preset
    figures["start_error_deg"] = float(transistor["error_steps"][0] * 45)
    figures["tdc_delay_ps"] = transistor["delay"] * 1e12
    figures["tdc_threshold_ps"] = measured["threshold"] * 1e12
    tables = dict(settle=cycle_table(settle), transistor=cycle_table(transistor), move_cycle=MOVE_CYCLE)
    failures = [message for message in [preset_failure(preset["preset_offset_ppm"])] if message]
    try:
        figures |= loop_delay_figures(transistor, transistor_data, vdd, fitted)
    except loop_metrics.MetricsError as error:
        failures.append(f"the loop delay could not be measured: {error}")
    before = children_cpu()
    try:
        figures["step_error_pct"], tables["twin"], figures["twin_ring_ppm"] = agreement(
            context, fitted, gains, transistor, transistor_data, measured)
    except ModuleNotFoundError as error:
        if error.name != "step_twin":
            raise
        failures.append("model/step_twin.py is missing, so the row model_agreement has no figure")
    except Exception as error:  # noqa: BLE001 (the twin's own errors end the bench after the figures)
        failures.append(f"the step twin failed: {error}")
    add_cpu(context, "twin", children_cpu() - before)
    return figures, tables, "; ".join(failures) or None


def lock_start_failure(start):
    """Why the transistor run's first phase error cannot start the agreement, or None."""
    if np.isfinite(start) and LOCK_RANGE[0] <= start < LOCK_RANGE[1]:
        return None
    return (f"the transistor run started {start:.3f} steps from the lock point, outside "
            f"{LOCK_RANGE[0]} to {LOCK_RANGE[1]} (exclusive)")


def preset_failure(offset_ppm):
    """Why the ring at the preset word fails the fit, or None."""
    if np.isfinite(offset_ppm) and abs(offset_ppm) <= PRESET_TOLERANCE_PPM:
        return None
    return f"the ring at the preset word is {offset_ppm:+.1f} ppm off the fit, beyond {PRESET_TOLERANCE_PPM} ppm"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true", help="stop after the preset fit")
    parser.add_argument("--fit-file", help="fit.json of an earlier run at the same corner, to skip the fit")
    parser.add_argument("--replay", metavar="DIR", help="checks again on the finished run folder DIR")
    options = parser.parse_args()
    options.fit_only |= os.environ.get("KFC_LOOP_FIT_ONLY", "0") == "1"
    if options.replay:
        return replay(options.replay)
    started = time.time()
    header, netlist = spice.signoff_inputs()
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; build it with make")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    context = dict(header=header, netlist=netlist, dir=folder,
                   vdd=float(os.environ.get("SIGNOFF_VDD", "nan")),
                   wire=float(os.environ.get("SIGNOFF_WIRE", "1")),
                   cpu={}, cpu_lock=threading.Lock())
    if not np.isfinite(context["vdd"]):
        raise BenchError("SIGNOFF_VDD is not set")
    if METHOD not in ("gear", "trap"):
        raise BenchError(f"KFC_LOOP_METHOD is {METHOD!r}, not gear or trap")

    text = (Path(netlist).read_text() + (ROOT / "analog" / "kfc_analog.sp").read_text() + DECK.read_text()
            + (HERE / "bank_drivers.sp").read_text() + kitcell.write_kit_cells(folder).read_text())
    driver = spice.transistor_count(text, "ref_inverter_small") + spice.transistor_count(text, "ref_inverter_large")
    bank = spice.transistor_count(text, "kfc_bank_drivers")
    print(f"devices = {spice.transistor_count(text, 'kfc_analog') + driver + bank}")

    if options.fit_file:
        fitted = json.loads(Path(options.fit_file).read_text())
    else:
        fitted = fit(context)
        (folder / "fit.json").write_text(json.dumps(fitted, indent=1))
    gains = loop_gains.design(fitted["kfine"], FREF, LOOP_DELAY)
    report({"preset_coarse": fitted["coarse"], "preset_tune": fitted["tune"], "kfine_mhz": fitted["kfine"] / 1e6,
            "alpha": gains["alpha"], "rho": gains["rho"]})
    report({f"ripple_{name}_ps": value * 1e12 for name, value in fitted["delays"].items()})
    report({"fit_anchor_code": fitted["aim"]["code"], "ref_driver_ps": fitted["aim"]["driver"] * 1e12})
    # every transistor figure of the bench, the fit's included, comes from this method
    report({"integration_gear": int(METHOD == "gear")})
    if options.fit_only:
        report({f"{group}_cpu_s": seconds for group, seconds in context["cpu"].items()})
        report(USAGE)
        print(f"cpu_s = {children_cpu():.1f}")
        return 0

    figures, tables, failure = (main_full(context, fitted, gains) + (None,) if FULL
                                else main_two_runs(context, fitted, gains))
    (folder / "loop_cycles.json").write_text(json.dumps(dict(
        corner=os.environ.get("SIGNOFF_CORNER", ""), full=FULL, fit={k: v for k, v in fitted.items() if k != "aim"},
        gains=gains, figures=figures, cycles=tables), indent=1))
    report(figures)
    report({f"{group}_cpu_s": seconds for group, seconds in context["cpu"].items()})
    report(USAGE)
    print(f"cpu_s = {children_cpu():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    if failure:
        raise BenchError(failure)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, waveform.WaveformError, loop_metrics.MetricsError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
