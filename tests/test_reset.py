# ------------------------------------------------------------------------------
# test_reset.py   Icarus reset test of kfc_top
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "reset.py"
FAULT = ROOT / "tests" / "faults" / "sequencer_state_unreset.patch"


def run_bench(*arguments):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          timeout=120, cwd=ROOT)


def unknown_outputs(done):
    figures = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE)
    assert len(figures) == 1, done.stdout + done.stderr
    return int(figures[0])


def copy_design(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


def test_design_has_no_unknown_output():
    done = run_bench()
    assert done.returncode == 0, done.stderr
    assert unknown_outputs(done) == 0


def test_unreset_register_is_caught(tmp_path):
    rtl = copy_design(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = run_bench("--rtl", str(rtl))
    assert done.returncode == 0, done.stderr
    assert unknown_outputs(done) >= 1
    assert "bus_rdata at address 2" in done.stdout


def test_empty_design_folder_fails(tmp_path):
    done = run_bench("--rtl", str(tmp_path))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_broken_source_fails(tmp_path):
    rtl = copy_design(tmp_path)
    top = rtl / "kfc_top.sv"
    top.write_text(top.read_text().replace("endmodule", "", 1))
    done = run_bench("--rtl", str(rtl))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
