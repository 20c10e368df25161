import math
import random
from dataclasses import dataclass, fields


# INPUT CHECKS

def _check_size(rows, cols):
    for name, value in (("rows", rows), ("cols", cols)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{name} must be an int, got {value!r}")
        if value < 1:
            raise ValueError(f"{name} must be at least 1, got {value}")


def _check_counts(counts, rows, cols):
    _check_size(rows, cols)
    if not isinstance(counts, dict) or not counts:
        raise ValueError(f"counts must be a non-empty dict of name: units, got {counts!r}")
    for name, count in counts.items():
        if not isinstance(name, str):
            raise ValueError(f"device name must be a str, got {name!r}")
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"count of {name} must be an int, got {count!r}")
        if count < 1:
            raise ValueError(f"count of {name} must be at least 1, got {count}")
    total = sum(counts.values())
    if total > rows * cols:
        raise ValueError(f"{total} units do not fit a {rows} x {cols} grid")


# PLACEMENT

def drawing_order(counts, rows, cols):
    """Row-major fill in the order of counts, row 0 at the bottom."""
    _check_counts(counts, rows, cols)
    sequence = [name for name, count in counts.items() for _ in range(count)]
    sequence += [None] * (rows * cols - len(sequence))
    return [sequence[r * cols:(r + 1) * cols] for r in range(rows)]


def _interleave(pair_counts):
    placed = dict.fromkeys(pair_counts, 0)
    sequence = []
    for _ in range(sum(pair_counts.values())):
        name = min((n for n in pair_counts if placed[n] < pair_counts[n]),
                   key=lambda n: (placed[n] + 0.5) / pair_counts[n])
        placed[name] += 1
        sequence.append(name)
    return sequence


def _adjacencies(grid):
    rows, cols = len(grid), len(grid[0])
    same = 0
    for r in range(rows):
        for c in range(cols):
            name = grid[r][c]
            if name is None:
                continue
            if c + 1 < cols and grid[r][c + 1] == name:
                same += 1
            if r + 1 < rows and grid[r + 1][c] == name:
                same += 1
    return same


def _cost(grid):
    rows, cols = len(grid), len(grid[0])
    radius_sq = ((cols - 1) / 2) ** 2 + ((rows - 1) / 2) ** 2 or 1.0
    edges = rows * (cols - 1) + cols * (rows - 1) or 1
    figures = device_figures(unit_centres(grid, 1.0, 1.0))
    spread = sum(f.quadratic_um2 ** 2 for f in figures.values()) / radius_sq ** 2
    return spread + _adjacencies(grid) / edges


def common_centroid(counts, rows, cols, seed=1, swaps=400):
    """Point-symmetric unit grid; devices are taken in name order."""
    _check_counts(counts, rows, cols)
    cells = rows * cols
    odd = sorted(name for name, count in counts.items() if count % 2)
    if len(odd) > 1:
        raise ValueError(f"only one device may have an odd count, got {', '.join(odd)}")
    if odd and cells % 2 == 0:
        raise ValueError(f"{odd[0]} has an odd count but a {rows} x {cols} grid has no centre cell")

    # SEED PATTERN
    names = sorted(counts)
    pair_counts = {name: counts[name] // 2 for name in names if counts[name] > 1}
    empty_pairs = (cells - sum(counts.values())) // 2
    if empty_pairs:
        pair_counts[None] = empty_pairs
    grid = [[None] * cols for _ in range(rows)]
    pairs = [((i // cols, i % cols), ((cells - 1 - i) // cols, (cells - 1 - i) % cols))
             for i in range(cells // 2)]
    for ((r, c), (tr, tc)), name in zip(pairs, _interleave(pair_counts)):
        grid[r][c] = grid[tr][tc] = name
    if odd:
        grid[rows // 2][cols // 2] = odd[0]

    # PAIR SWAPS
    if len(pairs) < 2:
        return grid
    rng = random.Random(seed)
    cost = _cost(grid)
    for _ in range(swaps):
        i, j = rng.sample(range(len(pairs)), 2)
        (a, a_twin), (b, b_twin) = pairs[i], pairs[j]
        if grid[a[0]][a[1]] == grid[b[0]][b[1]]:
            continue
        for p, q in ((a, b), (a_twin, b_twin)):
            grid[p[0]][p[1]], grid[q[0]][q[1]] = grid[q[0]][q[1]], grid[p[0]][p[1]]
        trial = _cost(grid)
        if trial <= cost:
            cost = trial
            continue
        for p, q in ((a, b), (a_twin, b_twin)):
            grid[p[0]][p[1]], grid[q[0]][q[1]] = grid[q[0]][q[1]], grid[p[0]][p[1]]
    return grid


def unit_centres(grid, pitch_x, pitch_y):
    """Unit centres in um per device, origin at the grid centre."""
    rows = len(grid)
    cols = len(grid[0]) if rows else 0
    if not cols or any(len(row) != cols for row in grid):
        raise ValueError("grid must be a non-empty rectangle")
    centres = {}
    for r, row in enumerate(grid):
        for c, name in enumerate(row):
            if name is not None:
                x = (c - (cols - 1) / 2) * pitch_x
                y = (r - (rows - 1) / 2) * pitch_y
                centres.setdefault(name, []).append((x, y))
    return centres


# GRADIENT FIGURES

@dataclass(frozen=True)
class Figures:
    centroid: tuple
    offset_um: float
    dispersion_um: float
    linear_um: float
    quadratic_um2: float


_SCALAR_FIELDS = tuple(f.name for f in fields(Figures) if f.name != "centroid")


def device_figures(positions, weights=None, centre=(0.0, 0.0)):
    if not positions:
        raise ValueError("no devices given")
    cx0, cy0 = centre
    weighted = {}
    for name, points in positions.items():
        if not points:
            raise ValueError(f"device {name} has no positions")
        if weights is not None and name not in weights:
            raise ValueError(f"device {name} has no weights")
        w = [1.0] * len(points) if weights is None else list(weights[name])
        if len(w) != len(points):
            raise ValueError(f"device {name} has {len(points)} positions but {len(w)} weights")
        if any(v <= 0 for v in w):
            raise ValueError(f"device {name} has a weight that is not positive")
        weighted[name] = list(zip(points, w))

    def mean_radius_sq(items):
        total = sum(w for _, w in items)
        return sum(w * ((x - cx0) ** 2 + (y - cy0) ** 2) for (x, y), w in items) / total

    array_radius_sq = mean_radius_sq([item for items in weighted.values() for item in items])
    figures = {}
    for name, items in weighted.items():
        total = sum(w for _, w in items)
        cx = sum(w * x for (x, _), w in items) / total
        cy = sum(w * y for (_, y), w in items) / total
        offset = math.hypot(cx - cx0, cy - cy0)
        dispersion = math.sqrt(sum(w * ((x - cx) ** 2 + (y - cy) ** 2) for (x, y), w in items) / total)
        figures[name] = Figures((cx, cy), offset, dispersion, offset,
                                mean_radius_sq(items) - array_radius_sq)
    return figures


def worst(figures, field):
    """Device with the largest magnitude of field; ties go to the first name."""
    if field not in _SCALAR_FIELDS:
        raise ValueError(f"unknown field {field!r}, expected one of {', '.join(_SCALAR_FIELDS)}")
    if not figures:
        raise ValueError("no devices given")
    values = [(name, getattr(figures[name], field)) for name in sorted(figures)]
    return max(values, key=lambda item: abs(item[1]))


def mismatch_pct(figures_a, figures_b, gradient, gm_over_id):
    """Current mismatch a minus b in percent; positive when a carries more current."""
    (xa, ya), (xb, yb) = figures_a.centroid, figures_b.centroid
    gx, gy = gradient
    delta_vth_mv = gx * (xa - xb) + gy * (ya - yb)
    return gm_over_id * (-delta_vth_mv / 1000.0) * 100.0
