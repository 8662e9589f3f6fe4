# ------------------------------------------------------------------------------
# test_noise_plot.py   DCO noise report read by the phase noise plot
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise_budget  # noqa: E402
import plot_phase_noise  # noqa: E402


def report(tmp_path, lines):
    path = tmp_path / "dco_noise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_report_known_answer(tmp_path):
    # L = a / f^2 + b / f^3 with -95 dBc/Hz white at 1 MHz from 3.5 GHz and a 2 MHz corner
    a = 10 ** (-95 / 10) * 1e12
    path = report(tmp_path, ["dco_noise.l_1mhz_dbc = -90.2", f"dco_noise.white_a = {a:.6g}",
                             f"dco_noise.flicker_b = {2e6 * a:.6g}", "dco_noise.frequency_ghz = 3.5",
                             "unrelated line"])
    dbc, corner = plot_phase_noise.read_dco_report(path)
    assert dbc == pytest.approx(-95 - 20 * math.log10(3.5 / 4), abs=0.01)
    assert corner == pytest.approx(2e6, rel=1e-4)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(noise_budget.BudgetError):
        plot_phase_noise.read_dco_report(tmp_path / "absent.txt")
    with pytest.raises(noise_budget.BudgetError):
        plot_phase_noise.read_dco_report(report(tmp_path, ["dco_noise.white_a = 1e3",
                                                           "dco_noise.frequency_ghz = 4"]))
    with pytest.raises(noise_budget.BudgetError):
        plot_phase_noise.read_dco_report(report(tmp_path, ["dco_noise.white_a = 1e3", "dco_noise.flicker_b = x",
                                                           "dco_noise.frequency_ghz = 4"]))
    with pytest.raises(noise_budget.BudgetError):
        plot_phase_noise.read_dco_report(report(tmp_path, ["dco_noise.white_a = -1e3", "dco_noise.flicker_b = 0",
                                                           "dco_noise.frequency_ghz = 4"]))
