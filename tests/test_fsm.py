import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "faitrim_cal.sv"
BENCH = ROOT / "tests" / "cases" / "faitrim_cal_tb.sv"


def icarus():
    # A missing simulator fails the test rather than skipping it.
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def run_bench(folder, rtl_text=None):
    icarus()
    source = RTL
    if rtl_text is not None:
        source = folder / "faitrim_cal.sv"
        source.write_text(rtl_text)
    image = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(source), str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{log}"
    return int(found[0])


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("fsm"))


def test_search_passes_every_check(bench_log):
    assert figure(bench_log, "failures") == 0, bench_log


def test_no_output_unknown_after_reset(bench_log):
    assert figure(bench_log, "unknown_outputs") == 0, bench_log


def test_every_case_ran(bench_log):
    codes = dict(re.findall(r"^offset (-?[\d.]+) LSB: code (\d+)", bench_log, re.M))
    # both ends of the range, mid code from both sides, and the restart after a trip
    assert codes == {"0.30": "0", "10.70": "10", "31.90": "31", "32.20": "32", "47.25": "47",
                     "63.60": "63", "-4.00": "0", "70.00": "63", "21.40": "21",
                     "41.60": "41"}


def test_bench_catches_an_inverted_decision(tmp_path):
    text = RTL.read_text()
    wrong = text.replace("(comp ? dac : dac & ~bit_mask)", "(!comp ? dac : dac & ~bit_mask)")
    assert wrong != text
    assert figure(run_bench(tmp_path, wrong), "failures") > 0


def test_bench_catches_a_missing_restart(tmp_path):
    text = RTL.read_text()
    wrong = text.replace("if (trip_sync[1]) begin", "if (1'b0) begin")
    assert wrong != text
    assert figure(run_bench(tmp_path, wrong), "failures") > 0


def test_bench_catches_a_missing_restart_after_the_last_bit(tmp_path):
    text = RTL.read_text()
    wrong = text.replace("SETTLE: begin\n                    if (trip_sync[1]) begin",
                         "SETTLE: begin\n                    if (1'b0) begin")
    assert wrong != text
    assert figure(run_bench(tmp_path, wrong), "failures") > 0


def test_compile_error_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, RTL.read_text().replace("endmodule", ""))


def test_cosim_top_compiles(tmp_path):
    icarus()
    top = ROOT / "benches" / "inc" / "faitrim_cal_cosim.sv"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "faitrim_cal_cosim", "-o", str(tmp_path / "cosim.vvp"),
                               str(RTL), str(top)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert not re.search(r"warning", compiled.stderr, re.I), compiled.stderr
