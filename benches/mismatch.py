# ------------------------------------------------------------------------------
# mismatch.py   fixed-seed threshold mismatch for block netlists
# ------------------------------------------------------------------------------

import re

SIGMA_V = 0.015

SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def seeded_header(header, seed):
    """The corner header with its random seed replaced by the mismatch seed.

    ngspice keeps the first .option seed that it reads, so the header's own
    seed line is removed and the mismatch seed goes at the top.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise MismatchError(f"seed {seed!r} is not a positive integer")
    lines = header.splitlines()
    if not lines:
        raise MismatchError("empty corner header")
    body = SEED_LINE.sub("", header)
    return f".option seed={seed}\n{body}"


def with_mismatch(netlist, subckts, sigma=SIGMA_V):
    """The netlist with a threshold offset drawn for every device of the named subcircuits.

    Each FinFET line (instance name starting with N) gets its own agauss draw,
    which ngspice makes once for every instance after the subcircuits are
    expanded, so two instances of one subcircuit differ as on silicon.
    """
    if sigma <= 0:
        raise MismatchError(f"sigma {sigma} is not positive")
    wanted = {name.lower() for name in subckts}
    if not wanted:
        raise MismatchError("no subcircuit named")

    counts = {}
    current = None
    out = []
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        opened = SUBCKT.match(line)
        if opened:
            name = opened.group(1).lower()
            current = name if name in wanted else None
            if current is not None:
                counts.setdefault(current, 0)
        elif ENDS.match(line):
            current = None
        elif current is not None and line[:1] in ("N", "n"):
            device, continued = device_line(lines, index)
            if "delvtrand" in device.lower():
                raise MismatchError(f"{line.split()[0]} in {current} already has a delvtrand")
            if continued:
                raise MismatchError(f"{line.split()[0]} in {current} continues on the next line")
            code, dollar, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={{agauss(0,{sigma:g},1)}}"
            if dollar:
                line += f"   $ {comment.strip()}"
            counts[current] += 1
        out.append(line)

    missing = sorted(wanted - set(counts))
    if missing:
        raise MismatchError(f"no subcircuit {', '.join(missing)} in the netlist")
    if sum(counts.values()) == 0:
        raise MismatchError(f"no device in {', '.join(sorted(counts))}")
    return "\n".join(out) + "\n", counts


def device_line(lines, index):
    """A device line and whether a '+' line continues it."""
    following = lines[index + 1] if index + 1 < len(lines) else ""
    return lines[index], following.lstrip().startswith("+")
