"""Running ngspice from a command bench, on the header and netlist that sign-off hands over."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import read_values

ROOT = Path(__file__).resolve().parent.parent
# the analog cell's hierarchy above the leaf cells that sign-off hands over
HIERARCHY = [ROOT / "spice" / name for name in ("bgcore.spice", "ota.spice", "faitrim_analog.spice")]

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open input file|^undefined parameter", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


# Control lines for a whole-circuit transient's first run: the trapezoidal rule, with XSPICE's
# trtol at 14 in place of the 7 of the start-up lines. A calibration run at tt with 9.5 mV
# injected took 31358 Newton iterations under them against 47534 under gear, with the same code
# and an offset after calibration 4 nV apart (runs build/prof). A run that stops with a timestep
# too small runs again under the configuration's gear and trtol.
TRAPEZOIDAL = ("option method=trap", "set xtrtol=14")


class SimulationError(RuntimeError):
    pass


class Bench:
    """One corner's run folder: every deck written here includes the corner's models and the cells."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0

    def run(self, name, body, minutes=20, tolerate=()):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        includes = "".join(f'.include "{path}"\n' for path in [self.header, self.netlist, *HIERARCHY])
        deck.write_text(f"{name}\n{includes}{body}\n.end\n")
        self.runs += 1
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {minutes} minutes") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        errors = [match for match in ERROR.finditer(text)
                  if not any(re.search(allowed, text[match.start():text.find("\n", match.start())], re.I) for allowed in tolerate)]
        if done.returncode != 0 or errors:
            first = errors[0] if errors else None
            raise SimulationError(f"{deck} failed ({first[0].strip() if first else 'exit ' + str(done.returncode)}); see {log}")
        failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
        # a caller that tolerates a stalled run checks each measure's window itself
        if failed and not tolerate:
            raise SimulationError(f"{deck}: the measure {failed[0]} found nothing; see {log}")
        return text, read_values(text)


def at_step_limits(text, tran, steps):
    """The deck once for each step limit, with the last field of its one tran line set to it."""
    if text.count(tran) != 1:
        raise SimulationError(f"the deck has no single '{tran}' line to set the step limit in")
    head = tran.rsplit(" ", 1)[0]
    return [text.replace(tran, f"{head} {step}") for step in steps]


def ahead_of_tran(text, tran, lines):
    """The deck with control lines put just before its one tran line."""
    if text.count(tran) != 1:
        raise SimulationError(f"the deck has no single '{tran}' line to put lines before")
    return text.replace(tran, "\n".join([*lines, tran]))


def run_through_stalls(bench, name, decks, minutes=30):
    """Run the decks in turn, each written for another integration rule or a shorter step limit
    than the one before, until one runs through. Only a run that stops with a timestep too small
    moves on to the next deck.

    Returns the values of the run that went through and how many runs before it stopped.
    """
    for attempt, deck in enumerate(decks):
        try:
            _, values = bench.run(f"{name}_{attempt}", deck, minutes=minutes)
        except SimulationError:
            log = bench.folder / f"{name}_{attempt}.log"
            stalled = log.exists() and "timestep too small" in log.read_text().lower()
            if not stalled or attempt + 1 == len(decks):
                raise
            print(f"{name}_{attempt} stopped with a timestep too small; running the next step limit", file=sys.stderr)
            continue
        return values, attempt
    raise SimulationError(f"{name}: no deck to run")


def print_figures(deck, values, names, retries, digits=6):
    """Print the run's retries and the named figures of a deck, or fail if one is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"the {deck} deck printed no {missing[0]}")
    print(f"stall_retries = {retries}")
    for name in names:
        print(f"{name} = {values[name]:.{digits}g}")
