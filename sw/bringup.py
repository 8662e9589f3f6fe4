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


def run(binary, fit):
    fit = Path(fit).resolve()
    if not fit.is_file():
        raise BringupError(f"fit file {fit} is missing")
    try:
        done = subprocess.run([str(binary), f"+fit={fit}"], capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BringupError(f"the runner did not end within {RUN_TIMEOUT} s") from None
    if done.returncode != 0:
        raise BringupError(f"the runner exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return parse(done.stdout)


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
