# ------------------------------------------------------------------------------
# test_logic_decode.py   known answers of the logic bench's decode check
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "tests" / "cases" / "fit_tt.txt"
PROBE = ROOT / "tests" / "cases" / "kfc_decode_probe_tb.sv"
VERDICT = re.compile(r"^(PASS|FAIL) probe (\d): div_clk (\S+) ps against REF at the logic, .*?(\d+) decoded edges "
                     r"with REF at (\d+) of 64 places after lock, (\d+) counts and (\d+) slots misread "
                     r"\(largest offset (\d+) steps\)", re.MULTILINE)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("decode")
    sources = [path for path in logic.builds(ROOT)["cases"][2] if path.name != "kfc_logic_tb.sv"] + [PROBE]
    command = ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs",
               "--top-module", "kfc_decode_probe_tb", "--Mdir", str(folder / "obj"), "-o", "probe",
               *map(str, sources)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, (built.stdout + built.stderr)[-2000:]
    return folder / "obj" / "probe"


def run(binary, fit):
    return subprocess.run([str(binary), f"+fit={fit}", "+verilator+quiet"], capture_output=True, text=True,
                          timeout=300)


def test_counts_are_read_right_without_skew_and_misread_a_cycle_beyond_the_margin(probe):
    done = run(probe, FIT)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {int(match[1]): match for match in VERDICT.findall(done.stdout)}
    assert sorted(found) == [0, 1, 2], done.stdout

    verdict, _, skew, edges, places, counts, slots, largest = found[0]
    assert (verdict, skew, places, counts, slots, largest) == ("PASS", "0", "64", "0", "0", "0")
    assert int(edges) > 64 * 16

    # div_clk a whole nanosecond early or late crosses the count's update,
    # which moves the decoded phase by one divided cycle of 64 steps
    for index, sign in ((1, "-1000"), (2, "+1000")):
        verdict, _, skew, edges, places, counts, slots, largest = found[index]
        assert (verdict, skew, largest) == ("FAIL", sign, "64")
        assert int(counts) > 0 and int(edges) > 64 * 16


def test_missing_or_garbled_fit_fails(probe, tmp_path):
    assert run(probe, tmp_path / "absent.txt").returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("dco_t0_ps twelve\n")
    assert run(probe, garbled).returncode != 0
