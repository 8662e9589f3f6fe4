#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   self-checking logic bench on the fitted models
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402

RUN_TIMEOUT = 900
BUILD_TIMEOUT = 900
FITS = ("tt", "slow", "fast")

VERDICT = re.compile(r"^(PASS|FAIL) (.+?): (.*)$")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")
EXCURSION = re.compile(r"^hop_excursion_steps = (-?\d+(?:\.\d+)?)$")
HOP_LIST = re.compile(r"excursion in steps: ([^)]*)\)")
HOP = re.compile(r"^(\d+)>(\d+):(\d+\.\d+)$")
ERRORS = re.compile(r"^(%Error|%Fatal|\[\d+\] %Fatal|\[\d+\] %Error)", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Sources and builds
# ------------------------------------------------------------------------------

def rtl_sources(root):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no logic sources in {root / 'rtl'}")
    return sources


def model_sources(root):
    names = ["kfc_fit.sv", "kfc_dco_model.sv", "kfc_div8_model.sv", "kfc_tdc_model.sv"]
    sources = [root / "model" / name for name in names]
    sources += [root / "tb" / name for name in ["kfc_logic_measure.sv", "kfc_band_dco_model.sv", "kfc_duty_model.sv",
                                                "kfc_fitted_harness.sv", "kfc_logic_harness.sv", "kfc_bank_edge_case.sv",
                                                "kfc_logic_tb.sv"]]
    return sources


def core_tb_sources(root):
    names = ["kfc_dco_model.sv", "kfc_div8_model.sv", "kfc_tdc_model.sv", "kfc_loop_harness.sv",
             "kfc_gain_check.sv", "kfc_mash_check.sv", "kfc_mean_code_check.sv",
             "kfc_first_order_modulator.sv", "kfc_noise_shape_check.sv",
             "kfc_filter_range_check.sv", "kfc_core_tb.sv"]
    return [root / "tb" / name for name in names]


def builds(root):
    """Verilator builds: name -> (top module, parameters, sources)."""
    logic = rtl_sources(root) + model_sources(root)
    table = {
        "core": ("kfc_core_tb", [], rtl_sources(root) + core_tb_sources(root)),
        "corner": ("kfc_logic_tb", ["-GGROUP=0"], logic),
        "cases": ("kfc_logic_tb", ["-GGROUP=1"], logic),
        "ramp": ("kfc_logic_tb", ["-GGROUP=2"], logic),
        "skew": ("kfc_logic_tb", ["-GGROUP=3"], logic),
    }
    for name, (_, _, sources) in table.items():
        missing = [str(path) for path in sources if not path.is_file()]
        if missing:
            raise BenchError(f"build {name}: missing {', '.join(missing)}")
    return table


def build(name, top, parameters, sources, folder, jobs=1):
    folder = folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["verilator", "--binary", "--timing", "-j", str(jobs), "--timescale", "1ps/1fs",
               "--top-module", top, *parameters, "--Mdir", str(folder / "obj"), "-o", top,
               *[str(path) for path in sources]]
    done = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / top
    if done.returncode != 0 or not binary.is_file():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise BenchError(f"build {name} failed (exit {done.returncode}):\n{tail}")
    return binary


# ------------------------------------------------------------------------------
# Runs and their output
# ------------------------------------------------------------------------------

def parse_run(text, label):
    """Verdicts of one run as a list of (passed, name, reason), and the
    hop excursion or None. Anything unexpected raises BenchError."""
    if ERRORS.search(text):
        raise BenchError(f"{label}: the simulation reported an error:\n{ERRORS.search(text).group(0)}")
    verdicts = []
    closing = []
    excursion = []
    for line in text.splitlines():
        line = line.strip()
        if match := VERDICT.match(line):
            verdicts.append((match.group(1) == "PASS", match.group(2), match.group(3)))
        elif match := CLOSING.match(line):
            closing.append((int(match.group(1)), int(match.group(2))))
        elif line.startswith("hop_excursion_steps"):
            match = EXCURSION.match(line)
            if not match:
                raise BenchError(f"{label}: unreadable line {line!r}")
            excursion.append(float(match.group(1)))
    if len(closing) != 1:
        raise BenchError(f"{label}: {len(closing)} closing lines instead of one")
    passed, failed = closing[0]
    if passed + failed == 0:
        raise BenchError(f"{label}: no case ran")
    if len(verdicts) != passed + failed:
        raise BenchError(f"{label}: {len(verdicts)} verdicts against {passed + failed} in the closing line")
    if sum(1 for ok, _, _ in verdicts if not ok) != failed:
        raise BenchError(f"{label}: the closing line's failures do not match the verdicts")
    if len(excursion) > 1:
        raise BenchError(f"{label}: more than one hop excursion")
    return verdicts, excursion[0] if excursion else None


def run(binary, arguments, label, folder):
    command = [str(binary), *arguments, "+verilator+quiet"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: no end within {RUN_TIMEOUT} s") from None
    text = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{label}: exit {done.returncode}\n" + "\n".join(text.splitlines()[-10:]))
    return parse_run(text, label)


def summarise(results):
    """Figures from a list of (label, verdicts, excursion)."""
    cases = 0
    failures = 0
    excursions = []
    for _, verdicts, excursion in results:
        cases += len(verdicts)
        failures += sum(1 for ok, _, _ in verdicts if not ok)
        if excursion is not None:
            excursions.append(excursion)
    if len(excursions) > 1:
        raise BenchError(f"{len(excursions)} hop excursions instead of one")
    return {"failures": failures, "cases": cases, "hop_excursion_steps": excursions[0] if excursions else None}


# ------------------------------------------------------------------------------
# First and later crossings of a transition
# ------------------------------------------------------------------------------

def crossings(hop_list):
    """Worst excursion on the first crossing of each band transition and on
    every later one, from a hop list such as "14>13:1.3 13>14:0.4". The
    later figure is None when no transition was crossed twice."""
    first = None
    later = None
    seen = set()
    words = hop_list.split()
    if not words:
        raise BenchError("the hop list is empty")
    for word in words:
        match = HOP.match(word)
        if not match:
            raise BenchError(f"unreadable hop {word!r}")
        before, after, excursion = int(match.group(1)), int(match.group(2)), float(match.group(3))
        if abs(before - after) != 1:
            raise BenchError(f"hop {word!r} does not cross one transition")
        transition = min(before, after)
        if transition in seen:
            later = excursion if later is None else max(later, excursion)
        else:
            seen.add(transition)
            first = excursion if first is None else max(first, excursion)
    return first, later


def crossing_figures(results, excursion):
    """First- and later-crossing worst of the one hop list among the verdicts,
    checked against the printed worst excursion, or None without a ramp."""
    lists = [match.group(1) for _, verdicts, _ in results for _, _, reason in verdicts
             if (match := HOP_LIST.search(reason))]
    if excursion is None:
        return None
    if len(lists) != 1:
        raise BenchError(f"{len(lists)} hop lists beside the hop excursion instead of one")
    first, later = crossings(lists[0])
    # The list gives each excursion to 0.1 step
    if abs(max(first, later if later is not None else first) - excursion) > 0.051:
        raise BenchError(f"the hop list's worst does not match hop_excursion_steps = {excursion:.2f}")
    return first, later


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def plan(root, binaries, fits=FITS):
    """Runs as (binary, arguments, label). The corner group runs on every fit,
    the other logic groups on the tt fit only."""
    paths = {name: root / "tests" / "cases" / f"fit_{name}.txt" for name in fits}
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"fit file {path} is missing")
    first = paths[fits[0]]
    runs = []
    if "core" in binaries:
        runs.append((binaries["core"], [], "core"))
    if "corner" in binaries:
        runs += [(binaries["corner"], [f"+fit={paths[name]}"], f"corner_{name}") for name in fits]
    for group in ("cases", "ramp", "skew"):
        if group in binaries:
            runs.append((binaries[group], [f"+fit={first}"], f"{group}_{fits[0]}"))
    return runs


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench")
    parser.add_argument("--groups", default="core,corner,cases,ramp,skew",
                        help="builds to make and run, a comma list of core, corner, cases, ramp and skew")
    parser.add_argument("--fits", default=",".join(FITS), help="fit files by corner, a comma list")
    arguments = parser.parse_args()
    groups = arguments.groups.split(",")
    fits = tuple(arguments.fits.split(","))

    started = time.time()
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    table = builds(ROOT)
    unknown = set(groups) - set(table)
    if unknown or not groups:
        raise BenchError(f"unknown groups {sorted(unknown)}")
    table = {name: table[name] for name in groups}
    workers = spice.workers()
    with ThreadPoolExecutor(workers) as pool:
        jobs = {name: pool.submit(build, name, top, parameters, sources, folder, workers if len(table) == 1 else 1)
                for name, (top, parameters, sources) in table.items()}
        binaries = {name: job.result() for name, job in jobs.items()}

    runs = plan(ROOT, binaries, fits)
    with ThreadPoolExecutor(workers) as pool:
        jobs = [(label, pool.submit(run, binary, arguments, label, folder)) for binary, arguments, label in runs]
        results = [(label, *job.result()) for label, job in jobs]

    for label, verdicts, _ in results:
        for ok, name, reason in verdicts:
            print(f"{'PASS' if ok else 'FAIL'} [{label}] {name}: {reason}")
    figures = summarise(results)
    crossed = crossing_figures(results, figures["hop_excursion_steps"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    # A ramp that never locked has no excursion, and its case counts as failed.
    if figures["hop_excursion_steps"] is not None:
        print(f"hop_excursion_steps = {figures['hop_excursion_steps']:.2f}")
        print(f"hop_first_crossing_steps = {crossed[0]:.1f}")
        if crossed[1] is not None:
            print(f"hop_later_crossing_steps = {crossed[1]:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
