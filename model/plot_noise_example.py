#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise_example.py   published example against its time-domain run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import noise_budget  # noqa: E402

TARGET = HERE.parent / "doc" / "plots" / "noise_example.png"
TITLES = {"dco": "DCO noise alone", "total": "DCO noise and MASH 1-1-1 at fRF/4",
          "dither": "MASH 1-1-1 alone, DCO silent"}


def main(target=TARGET):
    result = noise_budget.example_check()
    figure, panels = plt.subplots(1, 3, figsize=(12.0, 3.4), dpi=90, sharey=True)
    for axes, (name, case) in zip(panels, result.items()):
        centres = case["centres_hz"]
        axes.semilogx(centres, case["model_db"], "-", label="multi-rate model")
        axes.semilogx(centres, case["lti_db"], "--", label="LTI prediction")
        axes.semilogx(centres, case["run_db"], "o", markersize=3, label="time-domain run")
        axes.axvline(noise_budget.EXAMPLE["fref_hz"] / 2, color="gray", linewidth=0.5)
        axes.set_title(f"{TITLES[name]}\nmodel {case['model_error_db']:.1f} dB from the run, "
                       f"LTI {case['lti_gap_db']:.1f} dB from the model", fontsize=7)
        axes.set_xlabel("offset (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("L(f) (dBc/Hz), band means")
    panels[0].legend(fontsize=7)
    figure.suptitle("Published example (40 MHz reference, FCW 25, 1 GHz), model only; "
                    "made by model/plot_noise_example.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    for name, case in result.items():
        print(f"noise_example.{name}.model_error_db = {case['model_error_db']:.3f}")
        print(f"noise_example.{name}.lti_error_db = {case['lti_error_db']:.3f}")
        print(f"noise_example.{name}.lti_gap_db = {case['lti_gap_db']:.3f}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET)
