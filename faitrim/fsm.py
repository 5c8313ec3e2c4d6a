"""fsm bench: the calibration logic in Icarus, around a behavioural amplifier, latch and watchdog."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "faitrim_cal.sv"
BENCH = ROOT / "tests" / "cases" / "faitrim_cal_tb.sv"
FIGURES = ("failures", "unknown_outputs")
MINUTES = 5


class BenchError(RuntimeError):
    pass


def figures(log):
    """The bench's two counts, each printed exactly once as a whole number."""
    values = {}
    for name in FIGURES:
        lines = re.findall(rf"^\s*{name}\b.*$", log, re.M)
        if len(lines) != 1:
            raise BenchError(f"{name} is printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
        if match is None:
            raise BenchError(f"unreadable line: {lines[0].strip()!r}")
        values[name] = int(match[1])
    return values


def tail(text, count=10):
    return "\n".join(text.strip().splitlines()[-count:])


def run(folder, rtl=RTL, bench=BENCH, minutes=MINUTES):
    """Compiles and runs the bench in folder; returns the simulator's output and the figures."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    image = folder / "faitrim_cal_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(bench)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed (exit {compiled.returncode}):\n{tail(compiled.stdout + compiled.stderr)}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {minutes} minutes") from None
    (folder / "fsm.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed (exit {ran.returncode}):\n{tail(ran.stdout + ran.stderr)}")
    return ran.stdout, figures(ran.stdout)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            log, values = run(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="fsm_") as scratch:
                log, values = run(scratch)
    except BenchError as error:
        print(f"fsm: {error}", file=sys.stderr)
        return 1

    # the first complaints, for a run whose folder is gone
    for line in [line for line in log.splitlines() if line.startswith(("FAIL", "unknown output"))][:20]:
        print(line, file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
