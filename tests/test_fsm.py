import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from faitrim import fsm

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "faitrim_cal.sv"


def run_bench(folder, rtl_text=None):
    source = RTL
    if rtl_text is not None:
        source = folder / "faitrim_cal.sv"
        source.write_text(rtl_text)
    log, values = fsm.run(folder, rtl=source)
    return log, values


def mutated(old, new):
    text = RTL.read_text()
    wrong = text.replace(old, new)
    assert wrong != text, f"{old!r} is no longer in the RTL"
    return wrong


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fsm")
    log, values = run_bench(folder)
    return folder, log, values


def test_search_passes_every_check(bench_run):
    _, log, values = bench_run
    assert values["failures"] == 0, log


def test_no_output_unknown_after_reset(bench_run):
    _, log, values = bench_run
    assert values["unknown_outputs"] == 0, log


def test_bench_compiles_without_warnings(bench_run):
    folder, _, _ = bench_run
    text = (folder / "compile.log").read_text()
    assert not re.search(r"warning", text, re.I), text


def test_every_case_ran(bench_run):
    _, log, _ = bench_run
    cases = re.findall(r"^case (\w+) \((.*?)\): offset (\S+) LSB.*?, code (\d+),", log, re.M)
    groups = Counter(group for group, *_ in cases)
    # 70 offsets over the range and one far beyond each end, 63 boundaries from both sides,
    # 24 phases and 3 states at both clock levels for resets and for long pauses
    assert groups == {"range": 72, "boundary": 126, "latch": 8, "reset": 54, "pause": 56, "analog_ok": 8}
    ends = {float(offset): int(code) for group, _, offset, code in cases if group == "range"}
    assert ends[-40.0] == 0 and ends[150.0] == 63
    places = {where for group, where, *_ in cases if group == "pause"}
    assert "PAUSE in bit 5 phase 3, 375 ns, clock low" in places
    assert "PAUSE in SETTLE, 125 ns, clock high" in places


def test_bench_catches_an_inverted_decision(tmp_path):
    _, values = run_bench(tmp_path, mutated("(comp ? dac : dac & ~bit_mask)", "(!comp ? dac : dac & ~bit_mask)"))
    assert values["failures"] > 0


def test_bench_catches_a_missing_restart(tmp_path):
    _, values = run_bench(tmp_path, mutated("if (trip_sync[1]) begin", "if (1'b0) begin"))
    assert values["failures"] > 0


def test_bench_catches_a_missing_restart_after_the_last_bit(tmp_path):
    _, values = run_bench(tmp_path, mutated("SETTLE: begin\n                    if (trip_sync[1]) begin",
                                            "SETTLE: begin\n                    if (1'b0) begin"))
    assert values["failures"] > 0


def test_bench_catches_a_search_without_the_half_step(tmp_path):
    _, values = run_bench(tmp_path, mutated("half <= 1'b1;", "half <= 1'b0;"))
    assert values["failures"] > 0


def test_bench_catches_an_output_unknown_after_reset(tmp_path):
    _, values = run_bench(tmp_path, mutated("            ready <= 1'b0;\n", ""))
    assert values["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path):
    with pytest.raises(fsm.BenchError, match="iverilog failed"):
        run_bench(tmp_path, RTL.read_text().replace("endmodule", ""))


def test_parser_reads_both_figures():
    assert fsm.figures("case range\nfailures = 0\nunknown_outputs = 3\n") == {"failures": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("log", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\nunknown_outputs = 1\n",
    "failures = x\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 2.5\nunknown_outputs = 0\n",
    "failures =\nunknown_outputs = 0\n",
    "failures = 0 1\nunknown_outputs = 0\n",
])
def test_parser_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(fsm.BenchError):
        fsm.figures(log)


def test_command_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-m", "faitrim.fsm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not on PATH" in done.stderr
    assert "failures" not in done.stdout


def test_cosim_top_compiles(tmp_path):
    top = ROOT / "benches" / "inc" / "faitrim_cal_cosim.sv"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "faitrim_cal_cosim", "-o", str(tmp_path / "cosim.vvp"),
                               str(RTL), str(top)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert not re.search(r"warning", compiled.stderr, re.I), compiled.stderr
