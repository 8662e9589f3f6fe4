#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# div8_order.py   the model bench's divider fit on a hand-run header
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for folder in (BENCHES, ROOT / "model", ROOT / "sw"):
    sys.path.insert(0, str(folder))

import model    # noqa: E402
import spice    # noqa: E402
import waveform  # noqa: E402

CORNERS = BENCHES / "corners"
NETLIST = ROOT / "analog" / "kfc_div8.sp"
FIT_PERIOD = 1 / 4e9
BITS = ("div_st0_ps", "div_st1_ps", "div_st2_ps")


class OrderError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def header_vdd(text):
    """Supply in volts from the one .param vdd line of a corner header."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise OrderError(f"the header sets .param vdd {len(found)} times, not once")
    return float(found[0])


def ripple_margins(delays):
    """Slack in ps of st1 after st0 and of st2 after st1; the divider model needs both at or above zero."""
    missing = [key for key in BITS if key not in delays]
    if missing:
        raise OrderError(f"no {', '.join(missing)}")
    values = [float(delays[key]) for key in BITS]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise OrderError(f"bit delays {values} are not all positive numbers")
    return values[1] - values[0], values[2] - values[1]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(header, netlist, wire, folder):
    """Divider keys of benches/model_div8.sp, as the model bench fits them."""
    vdd = header_vdd(Path(header).read_text())
    setup = (str(header), str(netlist), f"{wire:g}", Path(folder).resolve())
    data = model.simulate(setup, "div8", model.DIV_DECK, "kfc_div8", {})
    waves = {node: model.vector(data, node) for node in ("ph0", "ph4", "st0", "st1", "st2", "sr0", "div_clk")}
    return model.divider_delays(data["time"], waves, vdd, FIT_PERIOD, after=8 * FIT_PERIOD)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple order of the divider fit")
    parser.add_argument("--corner", required=True, choices=sorted(path.stem for path in CORNERS.glob("*.sp")))
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--netlist", default=str(NETLIST), help="file holding kfc_div8")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    delays = measure(CORNERS / f"{args.corner}.sp", Path(args.netlist).resolve(), args.wire, args.out)
    first, second = ripple_margins(delays)
    for key, value in delays.items():
        print(f"div8.{key} = {value:.4g}")
    print(f"div8.st1_after_st0_ps = {first:.4g}")
    print(f"div8.st2_after_st1_ps = {second:.4g}")
    if min(first, second) < 0:
        print("div8 order: the state bits do not settle in ripple order", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OrderError, model.BenchError, spice.SimulationError, waveform.WaveformError) as error:
        print(f"div8 order failed: {error}", file=sys.stderr)
        sys.exit(1)
