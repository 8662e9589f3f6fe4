# ------------------------------------------------------------------------------
# test_logic_tb.py   logic testbench on behavioural stand-ins
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

BINARY = Path(__file__).resolve().parents[1] / "build" / "tb" / "kfc_core_tb"

# cases that fail today and stay in, each with its reason
KNOWN_MISSES = {}


def test_logic_testbench():
    assert BINARY.is_file(), f"{BINARY} is missing; build it with make tb"
    done = subprocess.run([str(BINARY), "+verilator+quiet"], capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert len(closing) == 1, "the testbench printed no closing line"
    passed, failed = (int(value) for value in closing[0])
    verdicts = re.findall(r"^(PASS|FAIL) (case .*?):", output, re.MULTILINE)
    assert len(verdicts) == passed + failed
    assert passed >= 27
    failing = {name for verdict, name in verdicts if verdict == "FAIL"}
    assert failing <= set(KNOWN_MISSES), f"new failures: {sorted(failing - set(KNOWN_MISSES))}"
