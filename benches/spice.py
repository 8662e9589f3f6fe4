# ------------------------------------------------------------------------------
# spice.py   ngspice runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

# ngspice can stop a transient early and still exit 0, so these lines void a run
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                   r"could not find|unknown (model|subckt|parameter)|simulation interrupted)",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def workers():
    """ngspice processes that a bench may run at once: the cores that signoff gives it.

    signoff hands every bench run its cores through OMP_NUM_THREADS (one in CI),
    so a bench runs its simulations one after another unless it is given more.
    """
    value = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(value)
    except ValueError:
        raise SimulationError(f"OMP_NUM_THREADS is {value!r}, not a count of cores") from None
    if count < 1:
        raise SimulationError(f"OMP_NUM_THREADS is {count}, not a count of cores")
    return min(count, len(os.sched_getaffinity(0)))


def signoff_inputs():
    """Header and netlist of the corner, as signoff hands them to a command bench."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{key} is not set to a file")
        paths[key] = Path(value).resolve()
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def bench_inputs(corner, netlists, cells):
    """Header and netlists: signoff's when it sets them, else the corner's hand-run files.

    A hand run reads benches/corners/<corner>.sp and the given netlists, or
    analog/<cell>.sp for each cell.
    """
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        header, netlist = signoff_inputs()
        return header, [netlist]
    here = Path(__file__).resolve().parent
    header = here / "corners" / f"{corner}.sp"
    if netlists:
        paths = [Path(path).resolve() for path in netlists]
    else:
        paths = [here.parent / "analog" / f"{cell}.sp" for cell in cells]
    for path in [header, *paths]:
        if not path.is_file():
            raise SimulationError(f"{path} is not a file")
    return header, paths


def write_spiceinit(folder, extra=()):
    """The run folder's .spiceinit, replaced whole.

    Runs of one bench can share a folder, and an ngspice starting while the
    file was being rewritten read it empty and ran without the device models,
    so the file is written aside and renamed into place.
    """
    lines = ["set num_threads=1", f"osdi {OSDI}", *extra]
    target = Path(folder, ".spiceinit")
    staged = Path(folder, f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    staged.write_text("\n".join(lines) + "\n")
    os.replace(staged, target)


def run(deck, folder, name, minutes=30, env=None):
    """Run one deck in batch mode in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout.decode(errors="replace")
    log_path.write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log_path}")
    for line in log.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def measures(log, names):
    """Values printed by .meas or print as 'name = number'; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def fill_deck(template, includes, values):
    """A deck with each placeholder .include line pointed at its file and .param values set."""
    text = template
    for line, path in includes.items():
        if text.count(line) != 1:
            raise SimulationError(f"the deck holds {text.count(line)} lines '{line}', not one")
        text = text.replace(line, f".include {path}")
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param {re.escape(name)}\s*=).*$", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)} {value}", text)
        if count != 1:
            raise SimulationError(f"the deck sets .param {name} {count} times, not once")
    return text


def run_timed(text, folder, name, minutes=30):
    """One ngspice run in its folder, returning the log and the CPU seconds of that process alone.

    Runs of a bench can overlap in threads, so the children's total cannot be
    split between them; the process is therefore reaped here with wait4.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "wb") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    code = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited {code} (a kill after {minutes} "
                              f"minutes exits -9), see {log_path}")
    for line in log.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log, usage.ru_utime + usage.ru_stime


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    header_end = data.find(b"Binary:\n")
    if header_end < 0:
        raise SimulationError(f"{path} is not a binary ngspice raw file")
    header = data[:header_end].decode(errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path} has no variable or point count") from None
    if len(names) != count:
        raise SimulationError(f"{path} lists {len(names)} variables, not {count}")
    if "complex" in fields.get("flags", "").lower():
        raise SimulationError(f"{path} holds complex data, which is not read here")
    body = data[header_end + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise SimulationError(f"{path} ends early")
    values = np.frombuffer(body, dtype="<f8", count=count * points)
    table = values.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def joined_lines(text):
    """Lines of a netlist with every '+' continuation joined to the line before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_bodies(text):
    """The element lines of every subcircuit, split into words, by lower-case name."""
    bodies, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    return bodies


def transistor_count(text, top):
    """Transistors under one instance of top, through every level of subcircuit."""
    bodies = subckt_bodies(text)

    def count(name, trail=()):
        if name not in bodies:
            raise SimulationError(f"subcircuit {name} is not defined")
        if name in trail:
            raise SimulationError(f"subcircuit {name} instantiates itself")
        total = 0
        for words in bodies[name]:
            kind = words[0][0].lower()
            if kind == "n" or kind == "m":
                total += 1
            elif kind == "x":
                cell = next(word for word in reversed(words[1:]) if "=" not in word).lower()
                total += count(cell, trail + (name,))
        return total

    return count(top.lower())


def deck_devices(text, folder="."):
    """Transistors of a whole deck, its .include files read and every subcircuit expanded.

    Relative includes are read from the run folder, as ngspice reads them.
    """
    texts, seen = [], set()

    def read(body, where):
        texts.append(body)
        for line in joined_lines(body):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                path = Path(words[1].strip("'\""))
                path = path if path.is_absolute() else Path(where, path)
                if path.suffix.lower() in (".pm", ".lib") or path in seen:
                    continue
                if not path.is_file():
                    raise SimulationError(f"the deck includes {path}, which is not there")
                seen.add(path)
                read(path.read_text(errors="replace"), path.parent)

    read(text, folder)
    top, inside = [], 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside += 1
        elif head == ".ends":
            inside -= 1
        elif head == ".control":
            break
        elif inside == 0 and not head.startswith("."):
            top.append(line)
    whole = "\n".join(texts) + "\n.subckt deck_top_level\n" + "\n".join(top) + "\n.ends\n"
    return transistor_count(whole, "deck_top_level")


def total_iterations(log):
    """Newton iterations that ngspice's 'rusage totiter' printed; a log without them fails."""
    found = re.findall(r"^\s*Total iterations\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the log prints {len(found)} iteration totals, not one")
    return int(found[0])
