import json

import pytest

from faitrim.flow import FlowError, applied_derate_pct, corner_slacks, drc_count, figures

SLOW_REPORT = """worst slack max 118.9136
worst slack min 0.3731
tns max 0.0000
tns min 0.0000
"""

FAST_REPORT = """worst slack max 119.4231
worst slack min -0.0125
tns max 0.0000
tns min -0.0310
"""

APPLIED_SDC = """current_design faitrim_cal
create_clock -name clk -period 400.0000 [get_ports {clk}]
set_false_path -hold\\
    -from [list [get_ports {rst_n}]\\
           [get_ports {trip}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_fanout 8.0000 [current_design]
"""

DRC_REPORT = """  violation type: Short
    srcs: net:_042_ net:_051_
    bbox = ( 30.12, 41.58 ) - ( 30.32, 41.78 ) on Layer Metal2
  violation type: Metal3 Spacing
    srcs: net:dac[2] net:_017_
    bbox = ( 52.8, 20.16 ) - ( 53.01, 20.37 ) on Layer Metal3
"""


def flow_folder(root, slow=SLOW_REPORT, fast=FAST_REPORT, sdc=APPLIED_SDC):
    (root / "logs").mkdir()
    (root / "reports").mkdir()
    (root / "logs" / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (root / "reports" / "5_route_drc.rpt").write_text("")
    for corner, report in (("slow", slow), ("fast", fast)):
        (root / "reports" / f"6_corner_{corner}.rpt").write_text(report)
        (root / "reports" / f"6_corner_{corner}.sdc").write_text(sdc)
    return root


# slack reports
def test_slacks_known_answer():
    assert corner_slacks(SLOW_REPORT, "slow") == {"setup": 118.9136, "hold": 0.3731}
    assert corner_slacks(FAST_REPORT, "fast") == {"setup": 119.4231, "hold": -0.0125}


@pytest.mark.parametrize("text", [
    SLOW_REPORT.replace("worst slack min 0.3731", "worst slack min 0,3731"),
    SLOW_REPORT.replace("worst slack max", "worst slak max"),
    SLOW_REPORT + "Error: no paths found\n",
    SLOW_REPORT.replace("0.3731", "INF"),
    SLOW_REPORT.replace("0.3731", "1000000015047466219876688855040.0000"),
])
def test_slacks_garbled_line_fails(text):
    with pytest.raises(FlowError):
        corner_slacks(text, "slow")


@pytest.mark.parametrize("missing", ["worst slack max", "worst slack min", "tns max", "tns min"])
def test_slacks_missing_line_fails(missing):
    text = "\n".join(line for line in SLOW_REPORT.splitlines() if not line.startswith(missing))
    with pytest.raises(FlowError):
        corner_slacks(text, "slow")


def test_slacks_empty_or_repeated_fails():
    with pytest.raises(FlowError):
        corner_slacks("", "slow")
    with pytest.raises(FlowError):
        corner_slacks(SLOW_REPORT + "worst slack max 3.0\n", "slow")


# derates read back
def test_derate_known_answer():
    assert applied_derate_pct(APPLIED_SDC, "slow") == pytest.approx(5.0)


def test_derate_by_kind_takes_the_least():
    sdc = "\n".join([
        "set_timing_derate -cell_delay -early 0.9500",
        "set_timing_derate -cell_delay -late 1.0500",
        "set_timing_derate -net_delay -early 0.9700",
        "set_timing_derate -net_delay -late 1.0800",
        "set_timing_derate -cell_check -late 1.2000",
    ])
    assert applied_derate_pct(sdc, "slow") == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", [
    "create_clock -name clk -period 400.0000 [get_ports {clk}]",
    "set_timing_derate -early 0.9500",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -data 1.0500",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -cell_delay 1.0500",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500 [get_cells {_042_}]",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1,05",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -sideways 1.0500",
    "set_timing_derate -early 0.9500\nset_timing_derate 1.0500",
])
def test_derate_incomplete_or_garbled_fails(sdc):
    with pytest.raises(FlowError):
        applied_derate_pct(sdc, "slow")


# detailed-route violations
def test_drc_known_answer():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2, "detailedroute__route__drc_errors__iter:0": 59})
    assert drc_count(metrics, DRC_REPORT, "route") == 2
    assert drc_count(json.dumps({"detailedroute__route__drc_errors": 0}), "", "route") == 0


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 1}', DRC_REPORT),
    ('{"detailedroute__route__drc_errors__iter:3": 0}', ""),
    ('{"detailedroute__route__drc_errors": "0"}', ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
])
def test_drc_inconsistent_or_garbled_fails(metrics, report):
    with pytest.raises(FlowError):
        drc_count(metrics, report, "route")


# a whole flow folder
def test_figures_known_answer(tmp_path):
    assert figures(flow_folder(tmp_path)) == pytest.approx({
        "drc_violations": 0,
        "setup_slack_slow_ns": 118.9136,
        "hold_slack_slow_ns": 0.3731,
        "setup_slack_fast_ns": 119.4231,
        "hold_slack_fast_ns": -0.0125,
        "derate_pct": 5.0,
    })


@pytest.mark.parametrize("report", ["reports/6_corner_fast.rpt", "reports/6_corner_slow.sdc",
                                    "reports/5_route_drc.rpt", "logs/5_2_route.json"])
def test_figures_missing_report_fails(tmp_path, report):
    (flow_folder(tmp_path) / report).unlink()
    with pytest.raises(FlowError, match="missing"):
        figures(tmp_path)


def test_figures_garbled_report_fails(tmp_path):
    flow_folder(tmp_path, fast=FAST_REPORT.replace("worst slack max 119.4231", "worst slack max ---"))
    with pytest.raises(FlowError):
        figures(tmp_path)
