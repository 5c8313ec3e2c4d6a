"""Latch-up tie distance (LU.b) and wide-line spacing of the drawn cells, read from their GDS."""

import math
import os
import sys

import klayout.db as db
import numpy as np

# IHP SG13G2 layer map (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# wide-line rules: layer, width above, parallel run above, least space (um)
WIDE_RULES = [("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60)]
for _name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(_name, 0.39, 1.0, 0.24), (_name, 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

# N+ is sampled on a grid of this pitch (um). The distance to the ties changes by at most
# the distance moved, so the figure adds the farthest any point can lie from a sample (half
# the grid diagonal, or the whole diagonal beside a slanted edge) and is never short.
SAMPLE_PITCH = 0.05


class LayoutError(Exception):
    pass


class Cell:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise LayoutError(f"{path}: no such file")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path}: cannot be read ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, um):
        return int(round(um / self.dbu))


def _samples(region, pitch):
    """Grid points (dbu) over every trapezoid of the region, and the farthest any point of the
    region can lie from one of them."""
    chunks = []
    reach = pitch / math.sqrt(2)
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            xs = np.linspace(box.left, box.right, max(2, math.ceil(box.width() / pitch) + 1))
            ys = np.linspace(box.bottom, box.top, max(2, math.ceil(box.height() / pitch) + 1))
            grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
            if not piece.is_box():
                inside = [piece.inside(db.Point(int(round(x)), int(round(y)))) for x, y in grid]
                grid = grid[np.array(inside, dtype=bool)]
                for edge in piece.each_edge():
                    steps = max(1, math.ceil(edge.length() / pitch))
                    t = np.linspace(0.0, 1.0, steps + 1)[:, None]
                    grid = np.vstack([grid, (1 - t) * [edge.x1, edge.y1] + t * [edge.x2, edge.y2]])
                reach = pitch * math.sqrt(2)
            chunks.append(grid)
    return np.concatenate(chunks), reach


def _distances(points, segments, chunk=20000):
    """Least distance from each point to any of the segments (x1, y1, x2, y2)."""
    start = segments[:, 0:2]
    along = segments[:, 2:4] - start
    length = np.maximum((along ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        offset = block - start[None, :, :]
        t = np.clip((offset * along[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
        nearest = start[None, :, :] + t[:, :, None] * along[None, :, :]
        result[first:first + chunk] = np.sqrt(((block - nearest) ** 2).sum(axis=2)).min(axis=1)
    return result


def tie_distance(cell):
    """Largest distance (um) from any point of N+ diffusion outside NWell to a substrate tie,
    with its place; None when the cell has no such N+.

    N+ is Activ without pSD or nSD block, as in the kit's deck. A tie is pSD Activ outside NWell
    that holds a contact covered by Metal1.
    """
    activ = cell.region(ACTIV)
    nwell = cell.region(NWELL)
    nplus = activ - cell.region(PSD) - cell.region(NSD_BLOCK) - nwell
    if nplus.is_empty():
        return None
    pplus = (activ & cell.region(PSD)) - nwell
    contacted = cell.region(CONT) & cell.region(METALS["Metal1"])
    ties = pplus.interacting(contacted)
    if ties.is_empty():
        raise LayoutError(f"{cell.path}: N+ diffusion outside NWell and no substrate tie")

    outside = nplus - ties
    if outside.is_empty():
        return 0.0, nplus.bbox().center().to_dtype(cell.dbu)
    points, reach = _samples(outside, SAMPLE_PITCH / cell.dbu)
    segments = np.array([[e.x1, e.y1, e.x2, e.y2] for e in ties.edges().each()], dtype=float)
    distances = _distances(points, segments)
    worst = int(distances.argmax())
    place = db.DPoint(*(points[worst] * cell.dbu))
    return (distances[worst] + reach) * cell.dbu, place


def wide_space_markers(cell):
    """Markers of wide-line spacing violations, as (rule, merged marker region)."""
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = cell.region(METALS[name])
        if metal.is_empty():
            continue
        half = cell.units(width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, cell.units(space), False, db.Metrics.Euclidian, None, cell.units(run) + 1, None
        )
        if pairs.is_empty():
            continue
        markers = pairs.polygons(1).merged()
        found.append((f"{name} wider than {width} um, run over {run} um, space {space} um", markers))
    return found


def measure(paths):
    """(worst tie distance in um, wide-space violation count) over all files."""
    worst = None
    violations = 0
    nplus_seen = False
    for path in paths:
        cell = Cell(path)
        distance = tie_distance(cell)
        if distance is not None:
            nplus_seen = True
            value, place = distance
            print(f"{path}: farthest N+ from a tie {value:.3f} um near "
                  f"({place.x:.2f}, {place.y:.2f})", file=sys.stderr)
            worst = value if worst is None else max(worst, value)
        for rule, markers in wide_space_markers(cell):
            violations += markers.count()
            first = markers.bbox()
            print(f"{path}: {markers.count()} spacing violations of {rule}, first near "
                  f"({first.left * cell.dbu:.2f}, {first.bottom * cell.dbu:.2f})", file=sys.stderr)
    if not nplus_seen:
        raise LayoutError("no N+ diffusion outside NWell in any file; check the layer map")
    return worst, violations


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m faitrim.rules GDS ...", file=sys.stderr)
        return 2
    try:
        worst, violations = measure(argv[1:])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
