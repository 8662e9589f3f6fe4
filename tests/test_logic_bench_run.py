# ------------------------------------------------------------------------------
# test_logic_bench_run.py   logic bench built and run on the tt fit
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# cases that fail today and stay in, each with its reason
KNOWN_MISSES = {}


def test_corner_group_prints_its_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--groups", "corner", "--fits", "tt"],
                          capture_output=True, text=True, timeout=600, env=environment)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = ([-\d.]+)$", done.stdout, re.MULTILINE))
    assert {"failures", "cases", "cpu_s"} <= set(figures)
    assert int(figures["cases"]) == 10
    failing = set(re.findall(r"^FAIL \[\w+\] (.*?):", done.stdout, re.MULTILINE))
    assert int(figures["failures"]) == len(failing)
    assert failing <= set(KNOWN_MISSES), f"new failures: {sorted(failing - set(KNOWN_MISSES))}"
