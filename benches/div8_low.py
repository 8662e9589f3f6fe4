# ------------------------------------------------------------------------------
# div8_low.py   kfc_div8 lowest working frequency
# ------------------------------------------------------------------------------

import math
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import div8_check  # noqa: E402
import spice       # noqa: E402

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

# The list reaches well under the ring's lowest frequency at every corner
# (1.106 GHz at slow). It is kept short, because the sweep's CPU time follows
# the sum of its periods.
FREQUENCIES_GHZ = (2.5, 1.5, 1.0, 0.75)
SETTLE_CYCLES   = 8
COUNTED_CYCLES  = 16

BENCHES      = Path(__file__).resolve().parent
DECK         = BENCHES / "div8_low.sp"
NETLIST      = BENCHES.parent / "analog" / "kfc_div8.sp"
HEADER_LINE  = ".include corners/tt.sp"
NETLIST_LINE = ".include ../analog/kfc_div8.sp"
RAW          = "div8_low.raw"


class SweepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fill_deck(template, header, netlist, freq_ghz):
    """The deck with the corner's header, the netlist and the clock frequency filled in."""
    if not isinstance(freq_ghz, (int, float)) or not math.isfinite(freq_ghz) or freq_ghz <= 0:
        raise SweepError(f"{freq_ghz!r} is not a frequency")
    text = template
    for line, path in ((HEADER_LINE, header), (NETLIST_LINE, netlist)):
        if text.count(line) != 1:
            raise SweepError(f"the deck holds {text.count(line)} lines '{line}', not one")
        text = text.replace(line, f".include {path}")
    text, count = re.subn(r"^\.param freq\s*=.*$", f".param freq   = {freq_ghz:g}g", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"the deck sets .param freq {count} times, not once")
    return text


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def judge(waves):
    """Count errors and checked ph0 cycles of one run; a run too short to judge fails."""
    try:
        errors, checked = div8_check.count_errors(waves, SETTLE_CYCLES, COUNTED_CYCLES)
    except (ValueError, IndexError) as error:
        raise SweepError(f"the count cannot be judged: {error}") from None
    return errors, checked


def judge_raw(path):
    try:
        waves = spice.read_raw(path)
    except (OSError, spice.SimulationError) as error:
        raise SweepError(f"no waveforms in {path}: {error}") from None
    return judge(waves)


def lowest_working_ghz(results):
    """Lowest frequency at and above which every run counted cleanly.

    results maps GHz to the count errors of that run, in any order. A run that
    failed at the top of the list leaves no working frequency, which fails.
    """
    table = {}
    for freq, errors in dict(results).items():
        if not isinstance(freq, (int, float)) or not math.isfinite(freq) or freq <= 0:
            raise SweepError(f"{freq!r} is not a frequency")
        if isinstance(errors, bool) or not isinstance(errors, int) or errors < 0:
            raise SweepError(f"{errors!r} count errors at {freq:g} GHz is not a count")
        table[float(freq)] = errors
    if not table:
        raise SweepError("no frequency was run")

    lowest = None
    for freq in sorted(table, reverse=True):
        if table[freq]:
            break
        lowest = freq
    if lowest is None:
        raise SweepError(f"the divider miscounts at {max(table):g} GHz, the top of the list")
    return lowest


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_frequency(header, netlist, folder, freq_ghz):
    """Count errors and checked cycles at one frequency, in the run's own folder."""
    run_folder = Path(folder, f"f{freq_ghz:g}g")
    text = fill_deck(DECK.read_text(), header, netlist, freq_ghz)
    spice.run(text, run_folder, "div8_low")
    return judge_raw(run_folder / RAW)


def sweep(run, frequencies=FREQUENCIES_GHZ):
    """Errors and checked cycles by frequency, run one after another from the top down.

    A run that raises stops the sweep, since it was not judged.
    """
    found = {}
    for freq in sorted(frequencies, reverse=True):
        errors, checked = run(freq)
        if checked < COUNTED_CYCLES:
            raise SweepError(f"{checked} cycles checked at {freq:g} GHz, {COUNTED_CYCLES} needed")
        found[freq] = (errors, checked)
    return found


def measure(header, netlist, folder):
    """Lowest working frequency in GHz, the table of runs and the CPU seconds of the sweep."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = sweep(lambda freq: run_frequency(header, netlist, folder, freq))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    lowest = lowest_working_ghz({freq: errors for freq, (errors, _) in found.items()})

    lines = ["# GHz  count errors  cycles checked"]
    lines += [f"{freq:5g}  {errors:12d}  {checked:14d}" for freq, (errors, checked) in found.items()]
    lines.append(f"# lowest working {lowest:g} GHz, {seconds:.1f} CPU s")
    Path(folder, "divider.txt").write_text("\n".join(lines) + "\n")
    return lowest, found, seconds
