# ------------------------------------------------------------------------------
# kitcell.py   the flow's buffer read from the kit's SPICE for the bank drivers
# ------------------------------------------------------------------------------
# Every bank bit leaves the logic through the flow's buffer, BUFx2 of the
# kit's RVT library (MIN_BUF_CELL of the asap7 platform). Its transistor
# netlist is read from the kit's CDL under $PDK_ROOT at each run and written
# into the run folder, with each MOSFET line turned into the N element that
# the kit's OSDI BSIM-CMG models need and its width dropped (the fin count
# sets the width). Nothing of it is committed.

import os
import re
from pathlib import Path

CELL    = "BUFx2_ASAP7_75t_R"
LIBRARY = Path("asap7", "netlist", "asap7sc7p5t_28_R.cdl")
PORTS   = ("A", "VDD", "VSS", "Y")
MODELS  = ("nmos_rvt", "pmos_rvt")


class KitCellError(RuntimeError):
    pass


def library_path(environ=os.environ):
    """The kit's RVT cell library, from $PDK_ROOT."""
    root = environ.get("PDK_ROOT")
    if not root:
        raise KitCellError("PDK_ROOT is not set, so the kit's cell netlist cannot be read")
    path = Path(root, LIBRARY)
    if not path.is_file():
        raise KitCellError(f"{path} is not there")
    return path


def cell_lines(text, cell=CELL):
    """The lines of one .SUBCKT of a CDL file, from its header to its .ENDS."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            if inside or lines:
                raise KitCellError(f"{cell} is defined twice")
            inside = True
        if inside:
            lines.append(raw.strip())
            if head == ".ENDS":
                inside = False
    if not lines:
        raise KitCellError(f"{cell} is not in the library")
    if inside:
        raise KitCellError(f"{cell} has no .ENDS")
    return lines


DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)


def spice_subckt(lines, cell=CELL):
    """The cell as an ngspice subcircuit on the kit's N elements."""
    header = lines[0].split()
    if tuple(header[2:]) != PORTS:
        raise KitCellError(f"{cell} has ports {' '.join(header[2:])}, not {' '.join(PORTS)}")
    out = [f".subckt {cell} {' '.join(PORTS)}"]
    devices = 0
    for line in lines[1:-1]:
        match = DEVICE.match(line)
        if not match:
            raise KitCellError(f"{cell}: line not read: {line}")
        name, d, g, s, b, model, rest = match.groups()
        if model not in MODELS:
            raise KitCellError(f"{cell}: model {model} is not one of {', '.join(MODELS)}")
        params = dict(word.split("=", 1) for word in rest.split() if "=" in word)
        if set(params) != {"w", "l", "nfin"}:
            raise KitCellError(f"{cell}: device {name} has parameters {sorted(params)}")
        out.append(f"N{name} {d} {g} {s} {b} {model} l={params['l']} nfin={params['nfin']}")
        devices += 1
    if devices == 0:
        raise KitCellError(f"{cell} holds no device")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def write_kit_cells(folder, environ=os.environ):
    """kit_cells.sp in the run folder, holding the flow's buffer; returns its path."""
    source = library_path(environ)
    text = spice_subckt(cell_lines(source.read_text(errors="replace")))
    target = Path(folder, "kit_cells.sp")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {CELL} read from {source} by benches/kitcell.py\n" + text)
    return target
