#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset.py   Icarus reset test of kfc_top
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "kfc_reset_tb.sv"
TIMEOUT_S = 120


class ResetTestError(Exception):
    pass


def run(rtl_folder, work_folder):
    """Compile and run the reset testbench; returns (unknown count, report lines)."""
    sources = sorted(Path(rtl_folder).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no .sv files in {rtl_folder}")
    if not TESTBENCH.is_file():
        raise ResetTestError(f"{TESTBENCH} is missing")
    image = Path(work_folder) / "kfc_reset_tb.vvp"

    try:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", "kfc_reset_tb", "-o", str(image),
             *map(str, sources), str(TESTBENCH)],
            capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"iverilog did not run: {error}") from error
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                   timeout=TIMEOUT_S, cwd=work_folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"vvp did not run: {error}") from error
    output = simulated.stdout + simulated.stderr
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{output}")

    totals = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", output, re.MULTILINE)
    if len(totals) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise ResetTestError(f"the testbench did not finish its checks:\n{output}")
    return int(totals[0]), re.findall(r"^unknown .*$", output, re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of kfc_top")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the design's .sv files")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        count, lines = run(args.rtl, work or scratch)
    for line in lines:
        print(f"# {line}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
