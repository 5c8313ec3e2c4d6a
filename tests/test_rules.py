"""Tie distance and wide-line spacing of faitrim.rules on small layouts built at run time."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from faitrim import rules

LIMIT_UM = 20.0


def write_gds(path, shapes, dbu=0.001):
    """shapes: list of ((layer, datatype), (left, bottom, right, top) in um), in that order."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def nplus(left, bottom, right, top):
    return [(rules.ACTIV, (left, bottom, right, top))]


def tie(left, bottom, right, top, contact=True, metal=True):
    shapes = [(rules.ACTIV, (left, bottom, right, top)), (rules.PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]
    x, y = (left + right) / 2, (bottom + top) / 2
    if contact:
        shapes.append((rules.CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    if metal:
        shapes.append((rules.METALS["Metal1"], (left, bottom, right, top)))
    return shapes


def figures_of(capsys, *paths):
    status = rules.main(["rules", *paths])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


# tie distance

@pytest.mark.parametrize("distance, holds", [(19.0, True), (21.0, False)])
def test_tie_distance_against_limit(tmp_path, capsys, distance, holds):
    gds = write_gds(tmp_path / "tie.gds", nplus(0, 0, 1, 1) + tie(distance, -1, distance + 1, 2))
    status, figures = figures_of(capsys, gds)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.05)
    assert (figures["lu_b_worst_um"] <= LIMIT_UM) == holds
    assert figures["wide_space_violations"] == 0


def test_tie_distance_is_euclidean(tmp_path):
    # 14.5 um on each axis is 20.5 um away
    gds = write_gds(tmp_path / "diagonal.gds", nplus(0, 0, 0.2, 0.2) + tie(14.5, 14.5, 15.5, 15.5))
    distance, _ = rules.tie_distance(rules.Cell(gds))
    assert distance == pytest.approx(14.5 * 2 ** 0.5, abs=0.05)
    assert distance > LIMIT_UM


def test_far_corner_of_long_diffusion_counts(tmp_path):
    gds = write_gds(tmp_path / "long.gds", nplus(0, 0, 30, 0.5) + tie(-2, 0, -1, 0.5))
    distance, place = rules.tie_distance(rules.Cell(gds))
    assert distance == pytest.approx(31.0, abs=0.05)
    assert place.x == pytest.approx(30.0, abs=0.05)


def test_worst_point_inside_diffusion_within_ring(tmp_path):
    # the centre of a 10 um square is farther from a surrounding ring than any corner
    ring = tie(-13, -13, 13, -12) + tie(-13, 12, 13, 13) + tie(-13, -13, -12, 13) + tie(12, -13, 13, 13)
    distance, place = rules.tie_distance(rules.Cell(write_gds(tmp_path / "ring.gds", nplus(-5, -5, 5, 5) + ring)))
    assert distance == pytest.approx(12.0, abs=0.05)
    assert abs(place.x) < 0.1 and abs(place.y) < 0.1


def test_slanted_diffusion(tmp_path):
    path = tmp_path / "slanted.gds"
    layout = db.Layout()
    top = layout.create_cell("top")
    triangle = db.DPolygon([db.DPoint(0, 0), db.DPoint(4, 0), db.DPoint(0, 4)])
    top.shapes(layout.layer(*rules.ACTIV)).insert(triangle)
    for layer, box in tie(10, -1, 11, 5):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    distance, _ = rules.tie_distance(rules.Cell(str(path)))
    assert 10.0 <= distance <= 10.1


def test_diffusion_in_nwell_is_not_measured(tmp_path):
    shapes = nplus(0, 0, 1, 1) + nplus(50, 0, 51, 1) + [(rules.NWELL, (49, -1, 52, 2))] + tie(5, 0, 6, 1)
    distance, _ = rules.tie_distance(rules.Cell(write_gds(tmp_path / "well.gds", shapes)))
    assert distance == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("contact, metal", [(False, True), (True, False)])
def test_uncontacted_ptap_is_no_tie(tmp_path, capsys, contact, metal):
    gds = write_gds(tmp_path / "loose.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1, contact, metal))
    with pytest.raises(rules.LayoutError):
        rules.tie_distance(rules.Cell(gds))
    assert rules.main(["rules", gds]) != 0
    assert "lu_b_worst_um" not in capsys.readouterr().out


def test_nearest_of_two_ties(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(-25, 0, -24, 1) + tie(12, 0, 13, 1)
    distance, _ = rules.tie_distance(rules.Cell(write_gds(tmp_path / "two.gds", shapes)))
    assert distance == pytest.approx(12.0, abs=0.05)


# wide-line spacing: layer, wide width, run, least space, narrow width
SPACING_CASES = [
    ("Metal1", 0.5, 2.0, 0.22, 0.16),
    ("Metal2", 0.5, 2.0, 0.24, 0.2),
    ("Metal3", 0.5, 2.0, 0.24, 0.2),
    ("Metal4", 0.5, 2.0, 0.24, 0.2),
    ("Metal5", 0.5, 2.0, 0.24, 0.2),
    ("Metal1", 10.5, 12.0, 0.6, 0.5),
    ("Metal2", 10.5, 12.0, 0.6, 0.5),
    ("Metal5", 10.5, 12.0, 0.6, 0.5),
    ("TopMetal2", 5.5, 60.0, 5.0, 2.0),
]


def pair(layer, wide, narrow, run, space, wide_first):
    """A wide and a narrow line side by side; the one drawn first is also on the left."""
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    index = rules.METALS[layer]
    return [(index, (0, 0, first, run)), (index, (first + space, 0, first + space + second, run))]


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "wide_second"])
@pytest.mark.parametrize("layer, wide, run, space, narrow", SPACING_CASES,
                         ids=[f"{case[0]}_{case[3]}" for case in SPACING_CASES])
@pytest.mark.parametrize("margin, violations", [(0.0, 0), (-0.01, 1)], ids=["at_limit", "under_limit"])
def test_wide_line_spacing(tmp_path, capsys, layer, wide, run, space, narrow, wide_first, margin, violations):
    shapes = pair(layer, wide, narrow, run, round(space + margin, 3), wide_first)
    shapes += nplus(-5, 0, -4, 1) + tie(-3, 0, -2, 1)
    gds = write_gds(tmp_path / "spacing.gds", shapes)
    status, figures = figures_of(capsys, gds)
    assert status == 0
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("wide, run, violations", [
    (0.30, 2.0, 0),
    (0.31, 2.0, 1),
    (0.5, 1.0, 0),
    (0.5, 1.01, 1),
], ids=["width_at_threshold", "width_over", "run_at_threshold", "run_over"])
def test_wide_line_thresholds(tmp_path, wide, run, violations):
    gds = write_gds(tmp_path / "threshold.gds", pair("Metal1", wide, 0.16, run, 0.21, True))
    markers = rules.wide_space_markers(rules.Cell(gds))
    assert sum(found.count() for _, found in markers) == violations


def test_violations_add_over_files(tmp_path, capsys):
    base = nplus(-5, 0, -4, 1) + tie(-3, 0, -2, 1)
    first = write_gds(tmp_path / "first.gds", base + pair("Metal1", 0.5, 0.16, 2.0, 0.2, True))
    second = write_gds(tmp_path / "second.gds", base + pair("Metal3", 0.5, 0.2, 2.0, 0.22, False))
    status, figures = figures_of(capsys, first, second)
    assert status == 0
    assert figures["wide_space_violations"] == 2


# files that cannot be measured

def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main(["rules", str(tmp_path / "absent.gds")]) != 0
    assert "=" not in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    data = open(good, "rb").read()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data[: len(data) // 2] + bytes(range(256)))
    assert rules.main(["rules", str(garbled)]) != 0
    assert "=" not in capsys.readouterr().out


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(rules.LayoutError):
        rules.Cell(str(empty))


def test_layout_without_nplus_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "metal.gds", pair("Metal2", 0.5, 0.2, 2.0, 0.3, True))
    assert rules.main(["rules", gds]) != 0


def test_command_exit_status(tmp_path):
    good = write_gds(tmp_path / "good.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    command = [sys.executable, "-m", "faitrim.rules"]
    root = Path(__file__).resolve().parents[1]
    passed = subprocess.run(command + [good], capture_output=True, text=True, cwd=root)
    assert passed.returncode == 0
    assert "lu_b_worst_um = 3" in passed.stdout
    failed = subprocess.run(command + [good, str(tmp_path / "absent.gds")], capture_output=True, text=True, cwd=root)
    assert failed.returncode != 0
    assert "=" not in failed.stdout
