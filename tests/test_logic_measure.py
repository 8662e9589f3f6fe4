# ------------------------------------------------------------------------------
# test_logic_measure.py   known answers of the logic bench's phase measures
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "kfc_logic_measure.sv", ROOT / "tb" / "kfc_logic_measure_tb.sv"]


def test_measures_give_their_known_answers(tmp_path):
    command = ["verilator", "--binary", "-j", "2", "--top-module", "kfc_logic_measure_tb",
               "--Mdir", str(tmp_path / "obj"), "-o", "measure", *map(str, SOURCES)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run([str(tmp_path / "obj" / "measure")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", done.stdout, re.MULTILINE)
    assert len(closing) == 1, done.stdout
    passed, failed = (int(value) for value in closing[0])
    verdicts = re.findall(r"^(PASS|FAIL) ", done.stdout, re.MULTILINE)
    assert len(verdicts) == passed + failed >= 11
    assert failed == 0, done.stdout
