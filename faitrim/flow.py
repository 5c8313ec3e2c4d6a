"""flow bench: faitrim_cal through the stock ORFS flow, with its route and timing figures read back."""

import json
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
DRC_METRIC = "detailedroute__route__drc_errors"

REPORT_LINE = re.compile(r"^(worst slack|tns) (max|min) (\S+)$")
DERATE_FLAGS = {
    "-early": ("side", "early"), "-late": ("side", "late"),
    "-cell_delay": ("kind", "cell_delay"), "-net_delay": ("kind", "net_delay"), "-cell_check": ("kind", "cell_check"),
    "-clock": ("path", "clock"), "-data": ("path", "data"),
    "-rise": ("edge", "rise"), "-fall": ("edge", "fall"),
}
DERATE_DEFAULTS = {"kind": ("cell_delay", "net_delay"), "path": ("clock", "data"), "edge": ("rise", "fall")}


class FlowError(RuntimeError):
    pass


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{source}: '{text}' is not a number") from None
    # OpenSTA prints INF (its 1e30) where no path is constrained
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"{source}: {text} is no real figure (an unconstrained check?)")
    return value


def corner_slacks(text, source):
    """Setup and hold slack in ns from a corner's report_worst_slack and report_tns lines."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = REPORT_LINE.match(line)
        if not match:
            raise FlowError(f"{source}: cannot read the line '{line}'")
        key = (match[1], match[2])
        if key in values:
            raise FlowError(f"{source}: '{match[1]} {match[2]}' appears twice")
        values[key] = number(match[3], source)
    for key in [(name, check) for name in ("worst slack", "tns") for check in ("max", "min")]:
        if key not in values:
            raise FlowError(f"{source}: no '{key[0]} {key[1]}' line")
    return {"setup": values["worst slack", "max"], "hold": values["worst slack", "min"]}


def sdc_commands(text):
    """The commands of an SDC file, with continued lines joined."""
    commands, pending = [], ""
    for line in text.splitlines():
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        commands.append(pending + line)
        pending = ""
    if pending:
        commands.append(pending)
    return commands


def applied_derate_pct(text, source):
    """The least design-wide derate, in percent, on cell and net delays of clock and data paths,
    both edges, early and late, from constraints as write_sdc gives them back."""
    factors = {}
    for command in sdc_commands(text):
        words = command.split()
        if not words or words[0] != "set_timing_derate":
            continue
        chosen = {}
        rest = words[1:]
        while rest and rest[0].startswith("-"):
            if rest[0] not in DERATE_FLAGS:
                raise FlowError(f"{source}: unknown option {rest[0]} in '{command.strip()}'")
            group, value = DERATE_FLAGS[rest.pop(0)]
            chosen.setdefault(group, []).append(value)
        if not rest:
            raise FlowError(f"{source}: no factor in '{command.strip()}'")
        factor = number(rest[0], source)
        # derates on some cells or nets only don't cover the design
        if len(rest) > 1:
            continue
        if len(chosen.get("side", [])) != 1:
            raise FlowError(f"{source}: neither or both of -early and -late in '{command.strip()}'")
        side = chosen["side"][0]
        for kind in chosen.get("kind", DERATE_DEFAULTS["kind"]):
            for path in chosen.get("path", DERATE_DEFAULTS["path"]):
                for edge in chosen.get("edge", DERATE_DEFAULTS["edge"]):
                    factors[side, kind, path, edge] = factor

    margins = []
    for side, sign in (("early", -1), ("late", 1)):
        for kind in ("cell_delay", "net_delay"):
            for path in DERATE_DEFAULTS["path"]:
                for edge in DERATE_DEFAULTS["edge"]:
                    if (side, kind, path, edge) not in factors:
                        raise FlowError(f"{source}: no {side} derate on {kind} of {path} paths ({edge})")
                    margins.append(sign * (factors[side, kind, path, edge] - 1))
    return 100 * min(margins)


def drc_count(metrics_text, report_text, source):
    """Violations left by detailed routing: its metric, checked against the markers in its report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: the route metrics are not JSON ({error})") from None
    if DRC_METRIC not in metrics:
        raise FlowError(f"{source}: the route metrics have no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{source}: {DRC_METRIC} is {count!r}, not a count")
    markers = sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))
    if markers != count:
        raise FlowError(f"{source}: the metric gives {count} violations and the report lists {markers}")
    return count


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def figures(work):
    """The bench's figures from a finished flow folder."""
    values = {"drc_violations": drc_count(read(work / "logs" / "5_2_route.json"),
                                          read(work / "reports" / "5_route_drc.rpt"), "detailed route")}
    derates = []
    for corner in CORNERS:
        slacks = corner_slacks(read(work / "reports" / f"6_corner_{corner}.rpt"), f"{corner} corner")
        values[f"setup_slack_{corner}_ns"] = slacks["setup"]
        values[f"hold_slack_{corner}_ns"] = slacks["hold"]
        derates.append(applied_derate_pct(read(work / "reports" / f"6_corner_{corner}.sdc"), f"{corner} corner"))
    values["derate_pct"] = min(derates)
    return values


def run_flow():
    environment = dict(os.environ)
    environment.setdefault("NUM_CORES", "2")
    command = [str(ROOT / "flow" / "run.sh")]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise FlowError(f"cannot start {shlex.join(command)}: {error}") from None
    # run.sh empties build/flow first, so its log is written once it has finished
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise FlowError(f"flow/run.sh exited with {result.returncode}; build/flow/run.log ends:\n{tail}")


def main():
    try:
        run_flow()
        values = figures(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
