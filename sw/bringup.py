#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bringup.py   build, run and read the C bring-up runner
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

BUILD_TIMEOUT = 900
RUN_TIMEOUT = 300

# The ring of the reach cases runs 10% under FCW 14's 3.5 GHz at code 0 and
# fine code 4, its fastest setting that the band search tries.
REACH_FREQUENCY = 0.9 * 3.5e9
REACH_FINE = 4

VERDICT = re.compile(r"^(PASS|FAIL) (.+?): (.*)$")
FIGURE = re.compile(r"^(bringup_failures|bringup_cases) = (\d+)$")


class BringupError(RuntimeError):
    pass


def parse(text):
    """Figures of one runner output as {"failures", "cases", "verdicts"}.
    Missing, repeated or inconsistent lines raise BringupError."""
    verdicts = []
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if match := VERDICT.match(line):
            verdicts.append((match.group(1) == "PASS", match.group(2), match.group(3)))
        elif line.startswith("bringup_"):
            match = FIGURE.match(line)
            if not match:
                raise BringupError(f"unreadable line {line!r}")
            if match.group(1) in figures:
                raise BringupError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    for name in ("bringup_failures", "bringup_cases"):
        if name not in figures:
            raise BringupError(f"{name} is missing")
    if figures["bringup_cases"] == 0:
        raise BringupError("no bring-up case ran")
    if figures["bringup_cases"] != len(verdicts):
        raise BringupError(f"{len(verdicts)} verdicts against bringup_cases = {figures['bringup_cases']}")
    if figures["bringup_failures"] != sum(1 for ok, _, _ in verdicts if not ok):
        raise BringupError("bringup_failures does not match the verdicts")
    return {"failures": figures["bringup_failures"], "cases": figures["bringup_cases"], "verdicts": verdicts}


def build(folder):
    folder = Path(folder).resolve()
    done = subprocess.run(["make", "-s", "-C", str(HERE), f"BUILD={folder}"], capture_output=True, text=True,
                          timeout=BUILD_TIMEOUT)
    binary = folder / "kfc_bringup"
    if done.returncode != 0 or not binary.is_file():
        raise BringupError(f"runner build failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return binary


# ------------------------------------------------------------------------------
# Fit of a ring that cannot reach the target
# ------------------------------------------------------------------------------

def fit_values(text):
    """Name and value of every key line of a fit file."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise BringupError(f"fit line {number} is not a name and a number: {line!r}") from None
    return values


def slow_ring_fit(text, source):
    """The fit text with the DCO period scaled so that code 0 at fine code 4
    runs at REACH_FREQUENCY, and the factor used."""
    values = fit_values(text)
    try:
        if "dco_band_ps_0" in values:
            period = values["dco_band_ps_0"] + REACH_FINE * values["dco_band_fine_ps_0"]
        else:
            period = values["dco_t0_ps"] + REACH_FINE * values["dco_fine_ps"]
        scale = values["dco_period_scale"]
    except KeyError as missing:
        raise BringupError(f"the fit has no key {missing}") from None
    if period <= 0.0 or scale <= 0.0:
        raise BringupError(f"the fit gives a period of {period * scale:.3f} ps at code 0")
    factor = 1.0e12 / REACH_FREQUENCY / (period * scale)
    lines = [f"# Written by sw/bringup.py from {source}: the DCO period is scaled by",
             f"# {factor:.6f}, so code 0 at fine code {REACH_FINE} runs at {REACH_FREQUENCY / 1e9:.3f} GHz.", ""]
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "dco_period_scale":
            line = f"dco_period_scale         {scale * factor:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n", factor


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_once(binary, arguments):
    try:
        done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BringupError(f"the runner did not end within {RUN_TIMEOUT} s") from None
    if done.returncode != 0:
        raise BringupError(f"the runner exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return parse(done.stdout)


def run(binary, fit):
    """Cases on the corner's fit, then the reach cases on its slowed copy,
    written beside the runner."""
    fit = Path(fit).resolve()
    if not fit.is_file():
        raise BringupError(f"fit file {fit} is missing")
    main = run_once(binary, [f"+fit={fit}"])
    text, _ = slow_ring_fit(fit.read_text(), fit.name)
    slow = Path(binary).resolve().parent / f"{fit.stem}_ring_slow.txt"
    slow.write_text(text)
    reach = run_once(binary, [f"+fit={slow}", "+reach"])
    return {"failures": main["failures"] + reach["failures"], "cases": main["cases"] + reach["cases"],
            "verdicts": main["verdicts"] + reach["verdicts"]}


def main():
    parser = argparse.ArgumentParser(description="C bring-up cases on the fitted models")
    parser.add_argument("fit", help="fit file of the corner")
    parser.add_argument("--build", default=str(ROOT / "build" / "sw"), help="build folder")
    arguments = parser.parse_args()
    result = run(build(arguments.build), arguments.fit)
    for ok, name, detail in result["verdicts"]:
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}")
    print(f"bringup_failures = {result['failures']}")
    print(f"bringup_cases = {result['cases']}")


if __name__ == "__main__":
    try:
        main()
    except (BringupError, OSError, subprocess.SubprocessError) as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        sys.exit(1)
