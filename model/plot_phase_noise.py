#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py   slow-corner phase noise by source
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import noise_budget  # noqa: E402

TARGET = HERE.parent / "doc" / "plots" / "phase_noise.png"

# Slow corner. KFINE near 4 GHz is the DCO bench's slow figure.
FCW            = 14
KFINE_4GHZ_HZ  = 6.98e6
LOCK_SHIFT     = 0

# White part at 1 MHz from 4.00 GHz and 1/f^3 corner printed by model/dco_noise.py
# at the slow corner (coarse 9, fine 14, schematic). A fresh report replaces them.
DCO_DBC        = -94.9
DCO_CORNER_HZ  = 76e3

REPORT_LINE = re.compile(r"^dco_noise\.(\w+)\s*=\s*(\S+)\s*$")


def read_dco_report(path):
    """White part at 1 MHz from 4 GHz (dBc/Hz) and flicker corner (Hz) from the
    figures that model/dco_noise.py prints."""
    path = Path(path)
    if not path.is_file():
        raise noise_budget.BudgetError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        found = REPORT_LINE.match(line.strip())
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise noise_budget.BudgetError(f"'{line.strip()}' holds no number")
    for key in ("white_a", "flicker_b", "frequency_ghz"):
        if key not in values or not math.isfinite(values[key]):
            raise noise_budget.BudgetError(f"the DCO noise report lacks {key}")
    if values["white_a"] <= 0 or values["flicker_b"] < 0 or values["frequency_ghz"] <= 0:
        raise noise_budget.BudgetError("the DCO noise report holds a negative or zero density")
    white = 10 * math.log10(values["white_a"] / 1e12)
    return white - 20 * math.log10(values["frequency_ghz"] / 4.0), values["flicker_b"] / values["white_a"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source at the slow corner")
    parser.add_argument("--dco-report", help="figures printed by model/dco_noise.py at the slow corner")
    parser.add_argument("--fcw", type=int, default=FCW, choices=range(14, 19))
    parser.add_argument("--output", default=str(TARGET))
    args = parser.parse_args(argv)

    dbc, corner = read_dco_report(args.dco_report) if args.dco_report else (DCO_DBC, DCO_CORNER_HZ)
    source = (f"DCO noise from model/dco_noise.py, schematic, slow ({dbc:.1f} dBc/Hz at 1 MHz "
              f"from 4 GHz, corner {corner / 1e3:.0f} kHz)")

    params = noise_budget.operating_point(args.fcw, KFINE_4GHZ_HZ, dbc, corner)
    params["lock_shift"] = LOCK_SHIFT
    result = noise_budget.budget(params)
    spectrum = result["spectrum"]

    # quantized run smoothed into bands, its sampled MASH part replaced by the model's
    model_frequency = spectrum["frequency_hz"]
    run_frequency = spectrum["run_frequency_hz"]

    def cycles(dbc):
        return 10 ** (np.asarray(dbc) / 10) / (2 * np.pi) ** 2

    run = cycles(spectrum["run_dbc"]) - cycles(spectrum["mash_edges_dbc"])
    dco = cycles(np.interp(run_frequency, model_frequency, spectrum["dco_dbc"]))
    mash = cycles(np.interp(run_frequency, model_frequency, spectrum["mash_dbc"]))
    high = params["fref_hz"] / 2
    centres, (tdc_db, total_db) = noise_budget.bands(
        run_frequency, (np.maximum(run - dco, 1e-30), np.maximum(run, 0.0) + mash),
        noise_budget.LOW_HZ, high, per_decade=8, minimum_bins=1)

    figure, axes = plt.subplots(figsize=(7.0, 4.0), dpi=90)
    axes.semilogx(model_frequency, spectrum["dco_dbc"], label=f"DCO, multi-rate model ({result['dco_ps']:.2f} ps)")
    axes.semilogx(centres, tdc_db, label=f"TDC, quantized run less DCO and MASH ({result['tdc_ps']:.2f} ps)")
    axes.semilogx(model_frequency, spectrum["mash_dbc"], label=f"MASH, multi-rate model ({result['mash_ps']:.2f} ps)")
    axes.semilogx(centres, total_db, "k", linewidth=1.5, label=f"total ({result['rj_ps']:.2f} ps rms, estimate)")
    axes.set_ylim(max(min(np.min(total_db), np.min(spectrum["dco_dbc"])) - 30, -180), np.max(total_db) + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Slow corner, FCW {args.fcw} ({args.fcw * 0.25:.2f} GHz), lock shift {LOCK_SHIFT}, model estimate\n"
                   f"{source}\nmade by model/plot_phase_noise.py", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)

    for key, value in result.items():
        if isinstance(value, float):
            print(f"phase_noise.{key} = {value:.4g}")
    print(f"phase_noise.dco_dbc_4ghz = {dbc:.4g}")
    print(f"phase_noise.dco_flicker_hz = {corner:.4g}")


if __name__ == "__main__":
    try:
        main()
    except noise_budget.BudgetError as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
