"""The tc bench's DC sweeps of temperature: regulating points are kept, and every other point goes
to the power-up transients."""

import numpy as np
import pytest

from faitrim import design, tc
from faitrim.ngspice import SimulationError

NODES = 7  # vref, cp, cn and the collector and emitter of each npn probe


def table(temps, vref, offset):
    """A wrdata table as the sweep writes it: (temperature, value) pairs for each node."""
    temps = np.asarray(temps, dtype=float)
    values = [np.asarray(vref, dtype=float), np.full(len(temps), 1.6) + offset, np.full(len(temps), 1.6),
              np.full(len(temps), 0.8), np.full(len(temps), 0.35), np.full(len(temps), 0.8),
              np.full(len(temps), 0.29)]
    return np.column_stack([column for value in values for column in (temps, value)])


class FakeBench:
    """Writes a prepared table for each sweep, or fails it."""

    def __init__(self, folder, tables):
        self.folder = folder
        self.tables = tables
        self.bodies = {}

    def run(self, name, body, minutes=20, tolerate=()):
        self.bodies[name] = body
        prepared = self.tables[name]
        if prepared is None:
            raise SimulationError(f"{name} failed (timestep too small)")
        np.savetxt(self.folder / f"{name}.txt", prepared)
        return "", {}


@pytest.fixture
def transients(monkeypatch):
    """Records the points handed to the transient fallback and answers each with VREF 1.25 V."""
    calls = []

    def settled_points(bench, name, points, extra_nodes=None):
        calls.append([point[0] for point in points])
        return {label: {"vref": 1.25, "vce_q1": 0.45, "vce_q2": 0.51} for label, *_ in points}, 0

    monkeypatch.setattr(tc, "settled_points", settled_points)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    return calls


def test_regulating_sweep_needs_no_transient(tmp_path, transients):
    temps = [-40.0, -35.0, -30.0]
    bench = FakeBench(tmp_path, {"sweep_0": table(temps, [1.1996, 1.1997, 1.1998], 1e-4)})
    results = tc.dc_then_transient(bench, "sweep", [("t", design.START, temps)])
    assert transients == []
    assert [results[f"t_{index}"]["vref"] for index in range(3)] == pytest.approx([1.1996, 1.1997, 1.1998])
    assert results["t_0"]["vce_q1"] == pytest.approx(0.45)
    assert results["t_0"]["vce_q2"] == pytest.approx(0.51)
    assert "dc temp -40.0 -30.0 5.0" in bench.bodies["sweep_0"]


def test_point_off_regulation_runs_as_transient(tmp_path, transients):
    temps = [-40.0, -35.0, -30.0]
    offsets = np.array([1e-4, 0.2, 1e-4])
    bench = FakeBench(tmp_path, {"sweep_0": table(temps, [1.1996, 1.31, 1.1998], offsets)})
    results = tc.dc_then_transient(bench, "sweep", [("t", design.START, temps)])
    assert transients == [["t_1"]]
    assert results["t_1"]["vref"] == 1.25
    assert results["t_0"]["vref"] == pytest.approx(1.1996)


def test_failed_sweep_runs_every_point_as_transient(tmp_path, transients):
    temps = [-40.0, 45.0]
    bench = FakeBench(tmp_path, {"sweep_0": None})
    results = tc.dc_then_transient(bench, "sweep", [("t", design.START, temps)])
    assert transients == [["t_0", "t_1"]]
    assert set(results) == {"t_0", "t_1"}


def test_sweep_with_other_temperatures_runs_as_transient(tmp_path, transients):
    bench = FakeBench(tmp_path, {"trim_0": table([-40.0, -35.0], [1.1996, 1.1997], 1e-4)})
    tc.dc_then_transient(bench, "trim", [("r0_0", design.START, [-40.0])])
    assert transients == [["r0_0_0"]]


def test_unequal_steps_are_refused(tmp_path, transients):
    bench = FakeBench(tmp_path, {})
    with pytest.raises(ValueError):
        tc.dc_then_transient(bench, "trim", [("r0", design.START, [-40.0, 45.0, 125.0])])
