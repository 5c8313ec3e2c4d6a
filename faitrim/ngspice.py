"""Running ngspice from a command bench, on the header and netlist that sign-off hands over."""

import os
import re
import subprocess
from pathlib import Path

from .measure import read_values

ROOT = Path(__file__).resolve().parent.parent
# the analog cell's hierarchy above the leaf cells that sign-off hands over
HIERARCHY = [ROOT / "spice" / name for name in ("bgcore.spice", "ota.spice", "faitrim_analog.spice")]

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open input file|^undefined parameter", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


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
