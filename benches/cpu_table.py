#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py   CPU seconds of every bench run of a sign-off
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s|wall_s) = ([-+0-9.eE]+)$", re.MULTILINE)


class TableError(RuntimeError):
    pass


def runs(out):
    """(part, bench, point, cpu_s, wall_s) of every command bench run under a sign-off folder.

    A run that printed no cpu_s keeps None, so that the total says it is short.
    """
    out = Path(out)
    logs = sorted(out.rglob("command.log"))
    if not logs:
        raise TableError(f"{out} holds no bench run")
    table = []
    for log in logs:
        parts = log.relative_to(out).parts
        if len(parts) < 3:
            raise TableError(f"{log} is not in a bench's run folder")
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
        part = "/".join(parts[:-3]) or "spec"
        table.append((part, parts[-3], parts[-2], figures.get("cpu_s"), figures.get("wall_s")))
    return table


def format_table(table):
    lines = [f"{'part':<28} {'bench':<8} {'run':<16} {'cpu_s':>9} {'wall_s':>9}"]
    for part, bench, point, cpu, wall in table:
        lines.append(f"{part:<28} {bench:<8} {point:<16} "
                     f"{'none' if cpu is None else f'{cpu:.1f}':>9} {'none' if wall is None else f'{wall:.1f}':>9}")
    totals = {}
    for part, bench, _, cpu, _ in table:
        key = "faults" if part != "spec" else bench
        totals.setdefault(key, []).append(cpu)
    for key, values in totals.items():
        known = sum(value for value in values if value is not None)
        short = sum(value is None for value in values)
        lines.append(f"total {key:<22} {known:9.1f} s" + (f" from {len(values) - short} of {len(values)} runs"
                                                          if short else ""))
    every = [cpu for *_, cpu, _ in table]
    known = sum(value for value in every if value is not None)
    short = sum(value is None for value in every)
    lines.append(f"cpu_total_min = {known / 60:.1f}" + (f" (at least; {short} runs printed no cpu_s)" if short else ""))
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: cpu_table.py SIGNOFF_OUT", file=sys.stderr)
        sys.exit(2)
    try:
        print(format_table(runs(sys.argv[1])))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
