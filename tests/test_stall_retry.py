"""run_through_stalls: a run that stops with a timestep too small moves on to the next deck, and
the calibration bench's decks for it."""

import pytest

from faitrim import cal
from faitrim.ngspice import TRAPEZOIDAL, Bench, SimulationError, ahead_of_tran, at_step_limits, run_through_stalls


class FakeBench:
    """Fails the runs named in outcomes with the log text given there, and runs the others."""

    def __init__(self, folder, outcomes):
        self.folder = folder
        self.outcomes = outcomes
        self.ran = []

    def run(self, name, body, minutes=20, tolerate=()):
        self.ran.append((name, body))
        log = self.outcomes.get(name)
        if log is not None:
            (self.folder / f"{name}.log").write_text(log)
            raise SimulationError(f"{name} failed")
        return "", {"vos_mv": 0.1}


STALL = "doAnalyses: TRAN:  Timestep too small; time = 1.5e-06, timestep = 1.25e-20\n"


def test_first_deck_that_runs_through(tmp_path):
    bench = FakeBench(tmp_path, {"cal_0": STALL})
    values, retries = run_through_stalls(bench, "cal", ["deck 20n", "deck 10n", "deck 7n"])
    assert values == {"vos_mv": 0.1}
    assert retries == 1
    assert [body for _, body in bench.ran] == ["deck 20n", "deck 10n"]


def test_other_failure_is_not_retried(tmp_path):
    bench = FakeBench(tmp_path, {"cal_0": "error: READY is not high at the end of the run\n"})
    with pytest.raises(SimulationError):
        run_through_stalls(bench, "cal", ["deck 20n", "deck 10n"])
    assert len(bench.ran) == 1


def test_stall_at_every_step_limit_fails(tmp_path):
    bench = FakeBench(tmp_path, {"startup_0": STALL, "startup_1": STALL})
    with pytest.raises(SimulationError):
        run_through_stalls(bench, "startup", ["deck 50n", "deck 20n"])
    assert len(bench.ran) == 2


def test_step_limits_set_the_tran_line():
    decks = at_step_limits("a\ntran 5n 34u 0 10n\nb", "tran 5n 34u 0 10n", ("20n", "7n"))
    assert decks == ["a\ntran 5n 34u 0 20n\nb", "a\ntran 5n 34u 0 7n\nb"]
    with pytest.raises(SimulationError):
        at_step_limits("a\nb", "tran 5n 34u 0 10n", ("20n",))


def test_lines_ahead_of_the_tran_line():
    assert ahead_of_tran("a\ntran 5n 34u 0 20n\nb", "tran 5n 34u 0 20n", ("option method=trap",)) == \
        "a\noption method=trap\ntran 5n 34u 0 20n\nb"
    with pytest.raises(SimulationError):
        ahead_of_tran("a\nb", "tran 5n 34u 0 20n", ("option method=trap",))


def test_only_the_first_calibration_run_is_trapezoidal(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VOS_INJECT", "9.5m")
    bench = Bench(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    runs = cal.decks(bench)
    assert [deck.count("option method=trap") for deck in runs] == [1, 0, 0, 0]
    assert [deck.count("set xtrtol=14") for deck in runs] == [1, 0, 0, 0]
    assert [next(line for line in deck.splitlines() if line.startswith("tran ")) for deck in runs] == \
        ["tran 5n 34u 0 20n", "tran 5n 34u 0 20n", "tran 5n 34u 0 10n", "tran 5n 34u 0 7n"]
    # the trapezoidal lines stand just before the transient
    lines = runs[0].splitlines()
    at = lines.index("tran 5n 34u 0 20n")
    assert lines[at - 2:at] == list(TRAPEZOIDAL)
