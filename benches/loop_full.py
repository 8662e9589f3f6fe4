#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_full.py   figures of the whole transistor loop run
# ------------------------------------------------------------------------------

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kelforwardclock.toml"
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
RUN = re.compile(r"^loop tt: ", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def loop_rows(config=CONFIG):
    """Rows of the configuration and its included limits that judge a loop figure, by name."""
    rows, files = {}, [Path(config)]
    while files:
        settings = tomllib.loads(files.pop().read_text())
        if "include" in settings:
            files.append(ROOT / settings["include"])
        for row in settings.get("spec", []):
            if row.get("figure", "").startswith("loop."):
                rows[row["name"]] = row["figure"].removeprefix("loop.")
    if not rows:
        raise ReportError(f"{config} has no row on a loop figure")
    return rows


def summary(log_text, figures, rows):
    """signoff's verdict on every row that the whole run feeds, and the rows that it does not feed.

    The whole run has no reference move and no step twin, so a row whose
    figure it does not print is listed apart, never counted as met.
    """
    if not RUN.search(log_text):
        raise ReportError("the log holds no loop run at tt")
    verdicts = {}
    for line in log_text.splitlines():
        match = ROW.match(line.strip())
        if match and match.group(1) in rows:
            verdicts[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
    fed, unfed = {}, []
    for name, figure in rows.items():
        if figure in figures:
            if name not in verdicts:
                raise ReportError(f"signoff gave no verdict on the row {name}")
            fed[name] = verdicts[name]
        else:
            unfed.append(name)
    return fed, unfed


def met(status):
    """signoff's word for a met row, on the schematic or not."""
    return status == "met" or status.startswith("met on ")


def main(log_path, cycles_path):
    log_path, cycles_path = Path(log_path), Path(cycles_path)
    if not log_path.is_file():
        raise ReportError(f"{log_path} is missing")
    text = log_path.read_text(errors="replace")
    if not cycles_path.is_file():
        raise ReportError(f"{cycles_path} is missing, so the whole run ended before its figures")
    run = json.loads(cycles_path.read_text())
    if not run.get("full"):
        raise ReportError(f"{cycles_path} holds the two runs, not the whole run")
    figures = run["figures"]
    fed, unfed = summary(text, figures, loop_rows())

    print("whole transistor loop at tt, FCW 16 (schematic, gear)")
    for name, value in figures.items():
        print(f"  {name:<28} {value:.4f}" if isinstance(value, float) else f"  {name:<28} {value}")
    for name, (status, words) in fed.items():
        print(f"  row {name:<24} {status}: {words}")
    for name in unfed:
        print(f"  row {name:<24} not fed by the whole run")
    missed = [name for name, (status, _) in fed.items() if not met(status)]
    if missed:
        print(f"whole run: {', '.join(missed)} not met")
        return 1
    print("whole run: every row that it feeds is met")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: loop_full.py SIGNOFF_LOG LOOP_CYCLES_JSON", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (ReportError, ValueError, KeyError) as error:
        print(f"loop_full: {error}", file=sys.stderr)
        sys.exit(1)
