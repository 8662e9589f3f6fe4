#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   closed loop on transistors with the logic in d_cosim
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import loop_gains  # noqa: E402
import loop_metrics  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

FREF = 250e6
FCW = 16
TREF = 1 / FREF
STEP = 1.999e-12         # maximum time step, fits and loop alike
STOP_PAD = 0.7e-12       # keeps the stop time off the step grid
CYCLES = int(os.environ.get("KFC_LOOP_CYCLES", "48"))   # reference cycles from the start
START_SLOT = 0.6         # aligned sample planned this far into a slot, 1.4 steps from the lock point
PHASE_OFFSET = 2         # steps added to PHV at alignment, so e(0) = 3
# reference edge to the samplers' decision: 8.1 ps measured in lock at tt, the
# other corners moved by the TDC bench's own change against tt
TDC_DELAY = {"tt": 8e-12, "ss": 14.5e-12, "ff": 3.5e-12}
START_RANGE = (1.2, 1.75)  # accepted start in steps: at least 54 degrees, and e(0) = 3
SYNC_EDGES = 2           # reference edges the logic spends leaving reset
REPORT_LAG = 2           # a sample's line is printed two reference edges later
LOOP_DELAY = 2.85        # reference cycles from a sample to the fine bank, measured in the logic
FIT_STOP = 5.0e-9        # fits of the preset codes
PROBE_STOP = 4.0e-9      # coarse probes, which need less precision
# The samplers load the phases differently while REF is high and low, which
# moves the ring by about 0.05%, and the ring keeps drifting for some 10 ns
# after REF starts. The preset fit therefore runs with REF toggling and times
# two whole reference periods after that.
CLOCKED_REF = 0.5e-9
CLOCKED_SETTLE = CLOCKED_REF + 3 * TREF - 20e-12
CLOCKED_STOP = CLOCKED_REF + 5 * TREF + 20e-12
FIT_SETTLE = 2.0e-9
STARTUP = 0.4e-9         # the ring's first crossings are not yet in order
REF_FIRST = 7.0e-9       # nominal first reference edge of the loop run
RESET_RELEASE = 1.0e-9
WORKERS = 6
CHECK_WORD = 0x4B464331

ROOT = Path(os.environ.get("ROOT", HERE.parent)).resolve()
COSIM = ROOT / "build" / "cosim" / "kfc_cosim.so"
DECK = HERE / "loop.sp"


class BenchError(RuntimeError):
    pass


def phase_slots(data):
    """Slot boundaries of the saved phases once the ring has started."""
    keep = data["time"] >= STARTUP
    return waveform.slot_edges(data["time"][keep], [data[f"v({name})"][keep] for name in PHASES])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck(header, netlist, vdd, wire, stop, ref_first=None, release=None, saves=()):
    """benches/loop.sp filled in for one run; ref idles low when ref_first is None."""
    if ref_first is None:
        reference = "0"
    else:
        reference = (f"PULSE(0 {{vdd}} {ref_first - 10e-12:.6e} 20p 20p "
                     f"{TREF / 2 - 20e-12:.6e} {TREF:.6e})")
    reset = "0" if release is None else f"PWL(0 0 {release:.6e} 0 {release + 15e-12:.6e} {{vdd}})"
    fields = {
        "HEADER":     str(header),
        "NETLIST":    str(netlist),
        "ANALOG":     str(ROOT / "analog" / "kfc_analog.sp"),
        "WIRE":       f"{wire:g}",
        "REF_SOURCE": reference,
        "RELEASE":    reset,
        "THRESHOLD":  f"{vdd / 2:.4f}",
        "VDD":        f"{vdd:.4f}",
        "COSIM":      str(COSIM),
        "STOP":       f"{stop + STOP_PAD:.7e}",
        "STEP":       f"{STEP:.4e}",
        "SAVES":      " ".join(f"v({name})" for name in saves),
    }
    text = DECK.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z_]+@", text):
        raise BenchError(f"{DECK.name} holds a field that the bench does not fill")
    return text


PHASES = [f"xa.ph{index}" for index in range(8)]


def write_presets(folder, coarse, tune, alpha_mant=0, alpha_shift=0, rho_mant=0, rho_shift=0):
    words = [FCW, coarse, int(round(tune * 4096)), alpha_mant, alpha_shift, rho_mant, rho_shift,
             PHASE_OFFSET, CHECK_WORD] + [0] * 7
    Path(folder, "kfc_preset.hex").write_text("".join(f"{word:08x}\n" for word in words))

# ------------------------------------------------------------------------------
# Fits at the corner
# ------------------------------------------------------------------------------


def free_run(context, coarse, fine, stop=FIT_STOP, drift_limit=200e-6, settle=FIT_SETTLE, clocked=False):
    """Frequency of the loop deck held in reset at fixed codes, and its slot boundaries.

    A clocked run drives the reference as in the loop, so the samplers load the
    phases as they do there; it times whole reference periods.
    """
    folder = context["dir"] / f"fit_c{coarse}_f{fine}{'_clocked' if clocked else ''}"
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, coarse, fine)
    text = deck(context["header"], context["netlist"], context["vdd"], context["wire"], stop,
                ref_first=CLOCKED_REF if clocked else None, saves=PHASES)
    spice.run(text, folder, "fit")
    data = spice.read_raw(folder / "run.raw")
    boundaries, index = phase_slots(data)
    settled = boundaries[boundaries >= settle]
    periods = settled[8:] - settled[:-8]
    if periods.size < 16:
        raise BenchError(f"{folder.name}: too few settled cycles to time")
    half = periods.size // 2
    drift = abs(periods[:half].mean() / periods[half:].mean() - 1)
    if drift > drift_limit:
        raise BenchError(f"{folder.name}: the period still moves by {drift * 1e6:.0f} ppm after settling")
    return dict(frequency=1 / periods.mean(), boundaries=boundaries, first_index=int(index[0]))


def fit(context):
    """Coarse code nearest FCW * fref at fine code 16, KFINE, and the fractional tune."""
    target = FCW * FREF
    table = {}

    def measure_all(jobs, pool):
        jobs = [job for job in dict.fromkeys(jobs) if job not in table]
        for job, result in zip(jobs, pool.map(lambda job: free_run(context, *job), jobs)):
            table[job] = result["frequency"]

    with ThreadPoolExecutor(WORKERS) as pool:
        probes = [0, 20, 40, 60, 80, 127]
        found = dict(zip(probes, pool.map(
            lambda code: free_run(context, code, 16, PROBE_STOP, 3e-3, 1.0e-9)["frequency"], probes)))
        codes = np.array(probes)
        period = np.array([1 / found[code] for code in probes])
        guess = int(np.clip(np.round(np.interp(1 / target, period, codes)), 1, 126))

        # walk to the code whose band centre is nearest, with its neighbours timed
        for _ in range(4):
            measure_all([(guess - 1, 16), (guess, 16), (guess + 1, 16), (guess, 12), (guess, 20)], pool)
            timed = sorted(code for code, fine in table if fine == 16)
            coarse = min(timed, key=lambda code: abs(table[(code, 16)] - target))
            if coarse == guess:
                break
            guess = int(np.clip(coarse, 1, 126))
        else:
            raise BenchError("the coarse search did not settle on a band")

    kfine = (table[(coarse, 12)] - table[(coarse, 20)]) / 8
    if kfine <= 0:
        raise BenchError(f"the fine bank raises the frequency (KFINE {kfine / 1e6:.2f} MHz)")
    estimate = 16 + (table[(coarse, 16)] - target) / kfine
    base = int(np.floor(estimate))
    if not 4 <= base <= 27:
        raise BenchError(f"the nearest band needs fine code {estimate:.1f}, outside 4 to 28")
    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda fine: free_run(context, coarse, fine, CLOCKED_STOP, 40e-6, CLOCKED_SETTLE,
                                                   clocked=True), [base, base + 1])
    step = low["frequency"] - high["frequency"]
    if step <= 0:
        raise BenchError("fine codes next to the preset do not lower the frequency")
    tune = base + (low["frequency"] - target) / step
    return dict(coarse=coarse, tune=tune, base=base, kfine=kfine, step=step,
                f_base=low["frequency"], f_fit=low["frequency"] - (tune - base) * step,
                table={f"{code},{fine}": value for (code, fine), value in table.items()}
                | {f"{code},16 probe": value for code, value in found.items()})


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------


def loop_deck(context, folder, fitted, gains, ref_first, stop):
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, fitted["coarse"], fitted["tune"], gains["alpha_mant"], gains["alpha_shift"],
                  gains["rho_mant"], gains["rho_shift"])
    return deck(context["header"], context["netlist"], context["vdd"], context["wire"], stop,
                ref_first=ref_first, release=RESET_RELEASE, saves=["ref"] + PHASES)


def aligned_edge(rows):
    """Index of the reference edge whose sample the loop aligned on (from 0)."""
    starts = [row["n"] - 1 for row in rows if row["k"] == 0]
    if len(starts) != 1:
        raise BenchError("the logic never left reset, or left it twice")
    return starts[0]


def place_reference(context, fitted, gains):
    """First source edge such that the aligned sample lies START_SLOT into a slot.

    A short run of the loop deck up to the aligned edge gives the DCO phase
    there. Nothing before that edge depends on the reference's timing but the
    samplers' kickback, so moving the reference by less than a slot moves the
    sample by exactly that much.
    """
    folder = context["dir"] / "place"
    aligned_time = REF_FIRST + SYNC_EDGES * TREF
    text = loop_deck(context, folder, fitted, gains, REF_FIRST, aligned_time + 0.3e-9)
    log = spice.run(text, folder, "place")
    rows = loop_metrics.parse_log(log)
    if aligned_edge(rows) != SYNC_EDGES:
        raise BenchError(f"the loop aligns on reference edge {aligned_edge(rows)}, not {SYNC_EDGES}")
    data = spice.read_raw(folder / "run.raw")
    edges = waveform.crossings(data["time"], data["v(ref)"], context["vdd"] / 2, "rise")
    if edges.size != SYNC_EDGES + 1:
        raise BenchError(f"the placement run saw {edges.size} reference edges")
    boundaries, index = phase_slots(data)
    delay = TDC_DELAY.get(os.environ.get("SIGNOFF_PROCESS", "tt"), TDC_DELAY["tt"])
    phase = waveform.step_phase(boundaries, int(index[0]), [edges[-1] + delay])[0]
    slot = (boundaries[-1] - boundaries[-9]) / 8
    return REF_FIRST + ((START_SLOT - phase % 1.0) % 1.0) * slot


def run_loop(context, fitted, gains):
    ref_first = place_reference(context, fitted, gains)
    folder = context["dir"] / "loop"
    stop = ref_first + (SYNC_EDGES + CYCLES + REPORT_LAG) * TREF + 0.2e-9
    text = loop_deck(context, folder, fitted, gains, ref_first, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, folder, "loop", minutes=100)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, spice.read_raw(folder / "run.raw"), cpu


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def measure(context, fitted, gains, log, data):
    vdd = context["vdd"]
    every = loop_metrics.parse_log(log)
    aligned = aligned_edge(every)
    if aligned != SYNC_EDGES:
        raise BenchError(f"the loop aligned on reference edge {aligned}, not {SYNC_EDGES}")
    rows = [row for row in every if REPORT_LAG <= row["k"] < CYCLES + REPORT_LAG]
    if [row["k"] - REPORT_LAG for row in rows] != list(range(CYCLES)):
        raise BenchError(f"the logic did not log loop cycles 0 to {CYCLES - 1} in order")

    t = data["time"]
    ref_edges = waveform.crossings(t, data["v(ref)"], vdd / 2, "rise")
    boundaries, first_index = phase_slots(data)
    first_index = int(first_index[0])
    edges = ref_edges[aligned:aligned + CYCLES + 1]
    if edges.size < CYCLES + 1:
        raise BenchError("the run ended before the last reference edge")

    # waveform phase at the samplers' own instant, in the logic's count
    decoded = np.array([rows[0]["phv"] + loop_metrics.wrap(row["phv"] - rows[0]["phv"]) for row in rows], float)
    delay, _ = loop_metrics.sampling_offset(boundaries, first_index, edges[:CYCLES], decoded)
    phase = waveform.step_phase(boundaries, first_index, edges + delay)
    offset = 8 * np.round(np.median(decoded - np.floor(phase[:CYCLES])) / 8)
    seen = phase[:CYCLES] + offset
    reference = rows[0]["phr"] + 8 * FCW * np.arange(CYCLES)
    logged = np.array([rows[0]["phr"] + loop_metrics.wrap(row["phr"] - rows[0]["phr"]) for row in rows], float)
    if np.any(logged != reference):
        raise BenchError("the logged reference phase does not advance by 8 * FCW")
    error_steps = reference - seen
    # a start outside the planned range leaves the run without a settling figure
    started = START_RANGE[0] <= error_steps[0] <= START_RANGE[1]
    if not started:
        print(f"loop bench: the run started {error_steps[0]:.3f} steps behind the lock point, outside "
              f"{START_RANGE[0]} to {START_RANGE[1]}, so it counts as not settled", file=sys.stderr)
    errors = np.array([row["e"] for row in rows], float)
    tune = np.array([row["tw"] for row in rows], float) / 4096
    frequency = np.diff(phase) / (8 * TREF)

    # ring at the preset codes, before the first word reaches the bank
    preset = loop_metrics.window_frequency(boundaries, ref_edges[1], ref_edges[aligned + int(LOOP_DELAY)])

    figures = {
        "loop.settle_cycles": loop_metrics.settle_cycles(error_steps, 1.0, errors) if started else CYCLES + 1,
        "loop.settle_quarter_cycles": (loop_metrics.settle_cycles(error_steps, 0.25, errors)
                                       if started else CYCLES + 1),
        "loop.count_errors": loop_metrics.count_errors(decoded, seen),
        "loop.filter_errors": loop_metrics.filter_errors(errors, tune, gains["alpha"], gains["rho"],
                                                         round(fitted["tune"] * 4096) / 4096),
        "loop.response_errors": loop_metrics.response_errors(tune, frequency, int(np.ceil(LOOP_DELAY))),
        "loop.formula_errors": loop_metrics.error_formula_errors(rows),
        "loop.phase_sign_errors": loop_metrics.phase_sign_errors(errors, error_steps),
        "loop.preset_ghz": preset / 1e9,
        "loop.preset_offset_ppm": (preset / fitted["f_fit"] - 1) * 1e6,
        "loop.start_error_deg": float(error_steps[0] * 45),
        "loop.first_error": int(errors[0]),
        "loop.tdc_delay_ps": delay * 1e12,
    }
    figures["loop.sign_errors"] = sum(figures[f"loop.{name}"] for name in
                                      ("filter_errors", "response_errors", "formula_errors", "phase_sign_errors"))
    cycles = dict(k=list(range(CYCLES)), error_steps=error_steps.tolist(), e=errors.tolist(),
                  tune=tune.tolist(), code=[row["code"] for row in rows], frequency=frequency.tolist(),
                  time=edges[:CYCLES].tolist())
    return figures, cycles

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true", help="stop after the preset fit")
    parser.add_argument("--preset", help="COARSE,TUNE,KFINE_HZ of an earlier fit, to skip it while designing")
    options = parser.parse_args()
    started = time.time()
    header, netlist = spice.signoff_inputs()
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; build it with make")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    context = dict(header=header, netlist=netlist, dir=folder,
                   vdd=float(os.environ.get("SIGNOFF_VDD", "nan")),
                   wire=float(os.environ.get("SIGNOFF_WIRE", "1")))
    if not np.isfinite(context["vdd"]):
        raise BenchError("SIGNOFF_VDD is not set")

    text = Path(netlist).read_text() + (ROOT / "analog" / "kfc_analog.sp").read_text() + DECK.read_text()
    driver = spice.transistor_count(text, "ref_inverter_small") + spice.transistor_count(text, "ref_inverter_large")
    print(f"devices = {spice.transistor_count(text, 'kfc_analog') + driver}")

    if options.preset:
        coarse, tune, kfine = options.preset.split(",")
        fitted = dict(coarse=int(coarse), tune=float(tune), kfine=float(kfine), f_fit=FCW * FREF)
    else:
        fitted = fit(context)
    gains = loop_gains.design(fitted["kfine"], FREF, LOOP_DELAY)
    print(f"preset_coarse = {fitted['coarse']}")
    print(f"preset_tune = {fitted['tune']:.4f}")
    print(f"kfine_mhz = {fitted['kfine'] / 1e6:.4f}")
    print(f"alpha = {gains['alpha']:.6f}")
    print(f"rho = {gains['rho']:.6f}")
    if options.fit_only:
        return 0

    log, data, cpu = run_loop(context, fitted, gains)
    figures, cycles = measure(context, fitted, gains, log, data)
    (folder / "loop_cycles.json").write_text(json.dumps(dict(
        corner=os.environ.get("SIGNOFF_CORNER", ""), fit={k: v for k, v in fitted.items() if k != "start"},
        gains=gains, figures=figures, cycles=cycles), indent=1))
    for name, value in figures.items():
        name = name.split(".", 1)[1]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_cpu_s = {cpu:.1f}")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, waveform.WaveformError, loop_metrics.MetricsError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
