# ------------------------------------------------------------------------------
# step_twin.py   kfc_core on the fitted models after a reference move
# ------------------------------------------------------------------------------

import hashlib
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
MODELS = [HERE / name for name in ("kfc_fit.sv", "kfc_dco_model.sv", "kfc_div8_model.sv", "kfc_tdc_model.sv",
                                   "kfc_twin_tb.sv")] + \
         [ROOT / "tb" / name for name in ("kfc_band_dco_model.sv", "kfc_duty_model.sv", "kfc_fitted_harness.sv")]
GAIN_KEYS = ("alpha_mant", "alpha_shift", "rho_mant", "rho_shift")
LINE = re.compile(r"^TWIN (\d+) (\S+) (-?\d+) (-?\d+)$")
DONE = re.compile(r"^TWIN_DONE decode_errors=(\d+) bubbles=(\d+) aperture_hits=(\d+)$")
START = re.compile(r"^TWIN_START place=(\d+)$")


class TwinError(RuntimeError):
    pass


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise TwinError("no logic sources under rtl/")
    return rtl + MODELS


def build(workdir):
    """The twin's Verilator binary under workdir, built again only when a source changed."""
    digest = hashlib.sha256()
    for path in sources():
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    folder = Path(workdir) / f"twin_{digest.hexdigest()[:12]}"
    binary = folder / "kfc_twin_tb"
    if binary.is_file():
        return binary
    if shutil.which("verilator") is None:
        raise TwinError("verilator is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
               "--top-module", "kfc_twin_tb", "--Mdir", str(folder / "obj"), "-o", "kfc_twin_tb",
               *map(str, sources())]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, cwd=folder)
    (folder / "verilator.log").write_bytes(done.stdout)
    if done.returncode != 0:
        raise TwinError(f"verilator failed, see {folder / 'verilator.log'}")
    shutil.copy(folder / "obj" / "kfc_twin_tb", binary)
    return binary


def arguments(fit_path, fcw, coarse, tune_word, gains, phase_offset, start_steps, move_steps,
              move_cycle, cycles):
    if not Path(fit_path).is_file():
        raise TwinError(f"fit file {fit_path} does not exist")
    if isinstance(tune_word, bool) or not isinstance(tune_word, (int, float)):
        raise TwinError(f"tune word {tune_word!r} is not a number")
    # an integer is the 18-bit word (6.12), a float a count of fine codes
    word = tune_word if isinstance(tune_word, int) else round(tune_word * 4096)
    if not 0 <= word < 2 ** 18:
        raise TwinError(f"tune word {word} does not fit 18 bits")
    missing = [key for key in GAIN_KEYS if key not in gains]
    if missing:
        raise TwinError(f"gains lack {', '.join(missing)}")
    checks = [(fcw, 14, 18, "fcw"), (coarse, 0, 127, "coarse"), (gains["alpha_mant"], 0, 7, "alpha_mant"),
              (gains["rho_mant"], 0, 7, "rho_mant"), (gains["alpha_shift"], 0, 15, "alpha_shift"),
              (gains["rho_shift"], 0, 15, "rho_shift"), (phase_offset, 0, 15, "phase_offset"),
              (cycles, 1, 1000, "cycles"), (move_cycle, 0, 1000, "move_cycle")]
    for value, low, high, name in checks:
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise TwinError(f"{name} = {value!r} is not an integer from {low} to {high}")
    for value, name in ((start_steps, "start_steps"), (move_steps, "move_steps")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TwinError(f"{name} = {value!r} is not a number")
    if not 0 <= phase_offset - start_steps < 1:
        raise TwinError(f"a start of {start_steps} steps needs a phase offset of {math.ceil(start_steps)}")
    values = dict(fit=Path(fit_path).resolve(), fcw=fcw, coarse=coarse, tune=word,
                  phase_offset=phase_offset, move_cycle=move_cycle, cycles=cycles,
                  start_steps=f"{start_steps:.6f}", move_steps=f"{move_steps:.6f}",
                  **{key: gains[key] for key in GAIN_KEYS})
    return [f"+{key}={value}" for key, value in values.items()]


def parse(text, cycles):
    """Phase errors in steps from the twin's log, one per cycle, in order."""
    errors = []
    finished = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if int(match.group(1)) != len(errors):
                raise TwinError(f"cycle {match.group(1)} is out of order")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise TwinError(f"cycle {match.group(1)} has no finite phase error")
            errors.append(value)
        elif START.match(line.strip()):
            continue
        elif line.startswith("TWIN"):
            finished = DONE.match(line.strip())
            if finished is None:
                raise TwinError(f"unreadable twin line: {line!r}")
    if finished is None:
        raise TwinError("the twin did not finish its run")
    if len(errors) != cycles:
        raise TwinError(f"{len(errors)} cycles logged, not {cycles}")
    decode_errors, bubbles = int(finished.group(1)), int(finished.group(2))
    if decode_errors or bubbles:
        raise TwinError(f"the twin's decoded phase was off {decode_errors} times with {bubbles} bubbles")
    return errors


def start_place(text):
    """Place of the first decoded edge in the divided period, in slots from 0 to 63."""
    places = [int(match.group(1)) for match in map(START.match, map(str.strip, text.splitlines())) if match]
    if len(places) != 1:
        raise TwinError(f"the twin logged {len(places)} start places, not one")
    return places[0]


def run_twin(fit_path, fcw, coarse, tune_word, gains, phase_offset, start_steps, move_steps,
             move_cycle, cycles, workdir, mash_updates=None, place=None):
    """DCO phase error in TDC steps at each reference edge, positive when the DCO is late.

    The first value is the start error at the first decoded edge, and the
    reference phase moves by move_steps at edge move_cycle. With mash_updates
    and place, the first decoded edge sits at that place of the divided period
    and the MASH starts from the state after that many updates on the preset
    word, as in a transistor run; a first run finds the twin's own place.
    """
    args = arguments(fit_path, fcw, coarse, tune_word, gains, phase_offset, start_steps, move_steps,
                     move_cycle, cycles)
    if (mash_updates is None) != (place is None):
        raise TwinError("the MASH state needs both its update count and the start place")
    if mash_updates is not None:
        for value, low, high, name in ((mash_updates, 0, 4096, "mash_updates"), (place, 0, 63, "place")):
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                raise TwinError(f"{name} = {value!r} is not an integer from {low} to {high}")
    workdir = Path(workdir)
    binary = build(workdir)

    def once(extra):
        done = subprocess.run([str(binary), *args, *extra], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              cwd=workdir, timeout=120, env=dict(os.environ))
        text = done.stdout.decode(errors="replace")
        (workdir / "twin.log").write_text(text)
        if done.returncode != 0:
            raise TwinError(f"the twin exited {done.returncode}: {text.strip().splitlines()[-1:]}")
        return text

    if mash_updates is None:
        return parse(once([]), cycles)
    found = start_place(once([f"+mash_updates={mash_updates}", "+slot_shift=0"]))
    shift = (place - found) % 64
    text = once([f"+mash_updates={mash_updates}", f"+slot_shift={shift}"])
    if start_place(text) != place:
        raise TwinError(f"the twin started at place {start_place(text)} after a shift of {shift}, not {place}")
    return parse(text, cycles)


def largest_gap(reference, other, move_steps, from_cycle=0):
    """Largest gap cycle by cycle between two trajectories, as a share of the move."""
    if len(reference) != len(other) or len(reference) <= from_cycle:
        raise TwinError("the trajectories differ in length or are empty")
    if not move_steps:
        raise TwinError("a move of zero steps has no share")
    gaps = [abs(a - b) for a, b in zip(reference[from_cycle:], other[from_cycle:])]
    return max(gaps) / abs(move_steps)
