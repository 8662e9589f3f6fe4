#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_dco_tuning.py   kfc_dco frequency against coarse code
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS     = ("tt", "slow", "fast")
COLOURS     = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
COARSE_MAX  = 127
WINDOW      = (3.5, 4.5)
RECORD_NAME = "tuning.json"


class PlotError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def frequency(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PlotError(f"{where}: {value!r} is not a frequency")
    return float(value)


def code(value, top, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise PlotError(f"{where}: {value!r} is not a code from 0 to {top}")
    return value


def read_record(path):
    """One corner and wire load of the DCO bench's tuning tables, checked."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    try:
        corner, wire = record["corner"], record["wire"]
        search, bands = record["search"], record["bands"]
        fines = [record[key] for key in ("fine_low", "fine_high", "fine_search")]
    except (KeyError, TypeError):
        raise PlotError(f"{path}: not a tuning record of the DCO bench") from None
    if corner not in CORNERS:
        raise PlotError(f"{path}: corner {corner!r} is not one of {', '.join(CORNERS)}")
    if isinstance(wire, bool) or not isinstance(wire, (int, float)) or not wire > 0:
        raise PlotError(f"{path}: wire load {wire!r} is not a number")
    fine_low, fine_high, fine_search = (code(value, 32, f"{path}: fine code") for value in fines)
    if not isinstance(search, list) or len(search) < 2 or not isinstance(bands, list) or not bands:
        raise PlotError(f"{path}: the search or the band table is empty")

    points = []
    for entry in search:
        where = f"{path}: search point {entry!r}"
        try:
            points.append((code(entry["coarse"], COARSE_MAX, where), code(entry["fine"], 32, where),
                           frequency(entry["ghz"], where)))
        except (KeyError, TypeError):
            raise PlotError(where) from None
    table = []
    for entry in bands:
        where = f"{path}: band {entry!r}"
        try:
            row = (code(entry["coarse"], COARSE_MAX, where),
                   frequency(entry["low_ghz"], where), frequency(entry["high_ghz"], where))
        except (KeyError, TypeError):
            raise PlotError(where) from None
        if row[1] <= row[2]:
            raise PlotError(f"{where}: the band does not fall with the fine code")
        table.append(row)
    if sum(1 for _, fine, _ in points if fine == fine_search) < 2:
        raise PlotError(f"{path}: the search holds fewer than two codes at fine {fine_search}")
    return {"corner": corner, "wire": float(wire), "fine_low": fine_low, "fine_high": fine_high,
            "fine_search": fine_search, "search": sorted(points), "bands": sorted(table), "path": str(path)}


def find_records(sources):
    """tuning.json files in the given files and run folders, one for each corner and wire load."""
    records = {}
    for source in sources:
        source = Path(source)
        if source.is_dir():
            paths = sorted(source.rglob(RECORD_NAME))
        elif source.is_file():
            paths = [source]
        else:
            raise PlotError(f"{source} does not exist")
        if not paths:
            raise PlotError(f"{source} holds no {RECORD_NAME}")
        for path in paths:
            record = read_record(path)
            key = (record["corner"], record["wire"])
            if key in records:
                raise PlotError(f"{path} and {records[key]['path']} both hold corner "
                                f"{key[0]} at wire {key[1]:g}")
            records[key] = record
    return records


def check_corners(records, corners):
    missing = [corner for corner in corners if not any(c == corner for c, _ in records)]
    if missing:
        raise PlotError(f"no tuning record at {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(records, target, source):
    figure, (whole, window) = plt.subplots(1, 2, figsize=(10.0, 4.2), dpi=100)
    for axes in (whole, window):
        axes.axhspan(*WINDOW, color="0.92", zorder=0)
        axes.set_xlabel("coarse code")
        axes.set_ylabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)

    codes_seen = []
    for (corner, wire), record in sorted(records.items(), key=lambda item: (CORNERS.index(item[0][0]),
                                                                              item[0][1])):
        colour = COLOURS[corner]
        style = "-" if wire == 1 else "--"
        label = f"{corner}, wire {wire:g}"

        # search at one fine code, and the extreme codes
        fine = record["fine_search"]
        middle = [(c, g) for c, f, g in record["search"] if f == fine]
        ends = [(c, g) for c, f, g in record["search"] if f != fine]
        # The period is close to linear in the coarse code, so the curve between
        # the searched codes is drawn through the interpolated period.
        grid = np.arange(middle[0][0], middle[-1][0] + 1)
        period = np.interp(grid, [c for c, _ in middle], [1 / g for _, g in middle])
        whole.plot(grid, 1 / period, style, color=colour, linewidth=0.8)
        whole.plot([c for c, _ in middle], [g for _, g in middle], "o", markersize=4,
                   color=colour, markerfacecolor=colour if wire == 1 else "none",
                   label=f"{label}, fine {fine}")
        whole.plot([c for c, _ in ends], [g for _, g in ends], "^", markersize=5, color=colour,
                   markerfacecolor="none")

        # bands at the two fine codes
        coarse = [c for c, _, _ in record["bands"]]
        top = [t for _, t, _ in record["bands"]]
        bottom = [b for _, _, b in record["bands"]]
        codes_seen += coarse
        for axes in (whole, window):
            axes.vlines(coarse, bottom, top, colors=colour, linewidth=2.5 if wire == 1 else 1.2,
                        alpha=0.6 if wire == 1 else 0.9)
        window.plot(coarse, top, style, color=colour, linewidth=0.8,
                    label=f"{label}, fine {record['fine_low']}")
        window.plot(coarse, bottom, style, color=colour, linewidth=0.8, alpha=0.5,
                    label=f"{label}, fine {record['fine_high']}")

    whole.set_xlim(-2, COARSE_MAX + 2)
    whole.set_title("Whole range (dots: search, triangles: every capacitor off, then on)", fontsize=9)
    whole.legend(fontsize=7)
    window.set_xlim(min(codes_seen) - 1, max(codes_seen) + 1)
    window.set_ylim(WINDOW[0] - 0.4, WINDOW[1] + 0.4)
    window.set_title("Bands around 3.5 to 4.5 GHz (bars: fine range of a band)", fontsize=9)
    window.legend(fontsize=6, ncol=2)

    figure.text(0.01, 0.005, f"Generated by doc/plots/plot_dco_tuning.py from the DCO bench "
                f"(benches/dco.py), schematic: {source}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="kfc_dco tuning curves from the DCO bench's run folders")
    parser.add_argument("sources", nargs="+", help="run folders or tuning.json files")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS,
                        help="corners that must be present")
    parser.add_argument("--run", default=None, help="the run that made the records, for the footer")
    args = parser.parse_args(argv)
    try:
        records = find_records(args.sources)
        check_corners(records, args.corners)
        draw(records, args.out, args.run or ", ".join(str(s) for s in args.sources))
    except PlotError as error:
        print(f"plot_dco_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
