from collections import Counter

import pytest

from iseo_trim.placement import (
    Figures,
    common_centroid,
    device_figures,
    drawing_order,
    mismatch_pct,
    unit_centres,
    worst,
)


def assert_symmetric(grid):
    rows, cols = len(grid), len(grid[0])
    for r in range(rows):
        for c in range(cols):
            assert grid[r][c] == grid[rows - 1 - r][cols - 1 - c], (r, c)


def figures_of(grid, pitch_x=1.0, pitch_y=1.0):
    return device_figures(unit_centres(grid, pitch_x, pitch_y))


# COMMON CENTROID

def test_abba_row():
    grid = common_centroid({"A": 2, "B": 2}, 1, 4)
    assert_symmetric(grid)
    assert "".join(grid[0]) in ("ABBA", "BAAB")
    for figure in figures_of(grid).values():
        assert figure.offset_um == 0.0
        assert figure.linear_um == 0.0


def test_nmos_2_8_4_array():
    counts = {"MN0": 2, "MN1": 8, "MN2": 4}
    grid = common_centroid(counts, 2, 7)
    assert all(name is not None for row in grid for name in row)
    assert_symmetric(grid)
    assert Counter(name for row in grid for name in row) == counts
    for figure in figures_of(grid, 0.8, 2.5).values():
        assert abs(figure.offset_um) < 1e-9

    padded = [[None] + row + [None] for row in grid]
    assert len(padded[0]) == 9
    for figure in figures_of(padded, 0.8, 2.5).values():
        assert abs(figure.offset_um) < 1e-9


def test_odd_count_takes_centre():
    grid = common_centroid({"Q1": 1, "Q2": 8}, 3, 3)
    assert grid[1][1] == "Q1"
    assert sum(row.count("Q2") for row in grid) == 8
    for figure in figures_of(grid).values():
        assert abs(figure.offset_um) < 1e-9


def test_empty_slots_are_symmetric():
    grid = common_centroid({"A": 4, "B": 2}, 3, 3)
    assert_symmetric(grid)
    assert grid[1][1] is None
    assert sum(row.count(None) for row in grid) == 3


@pytest.mark.parametrize("counts, rows, cols", [
    ({"A": 6, "B": 4}, 3, 3),
    ({"A": 3, "B": 3}, 3, 3),
    ({"A": 3, "B": 2}, 2, 4),
    ({"A": 0, "B": 2}, 1, 4),
    ({"A": "8"}, 3, 3),
    ({"A": 2}, 0, 4),
    ({"A": 2}, 1, 2.0),
    ([("A", 2)], 1, 2),
    ({}, 1, 2),
])
def test_garbled_inputs_raise(counts, rows, cols):
    with pytest.raises(ValueError):
        common_centroid(counts, rows, cols)


def test_same_seed_same_grid():
    counts = {"MN0": 2, "MN1": 8, "MN2": 4}
    assert common_centroid(counts, 2, 7, seed=5) == common_centroid(counts, 2, 7, seed=5)
    assert_symmetric(common_centroid(counts, 2, 7, seed=6))


# DRAWING ORDER BASELINE

def test_drawing_order_hand_values():
    grid = drawing_order({"A": 2, "B": 6}, 1, 8)
    assert "".join(grid[0]) == "AABBBBBB"
    centres = unit_centres(grid, 1.0, 1.0)
    assert [x for x, _ in centres["A"]] == [-3.5, -2.5]
    figures = device_figures(centres)
    assert figures["A"].centroid == pytest.approx((-3.0, 0.0))
    assert figures["B"].centroid == pytest.approx((1.0, 0.0))
    assert figures["A"].offset_um == pytest.approx(3.0, abs=1e-12)
    assert figures["B"].offset_um == pytest.approx(1.0, abs=1e-12)
    assert figures["A"].quadratic_um2 == pytest.approx(4.0, abs=1e-12)


def test_device_figures_rejects_bad_weights():
    positions = {"A": [(0.0, 0.0), (1.0, 0.0)]}
    with pytest.raises(ValueError):
        device_figures(positions, weights={"A": [1.0]})
    with pytest.raises(ValueError):
        device_figures(positions, weights={"A": [1.0, 0.0]})
    with pytest.raises(ValueError):
        device_figures({"A": []})


# HAND CALCULATIONS

def test_mismatch_pct_hand_value():
    figures = device_figures({"a": [(-3.0, 0.0)], "b": [(1.0, 0.0)]})
    forward = mismatch_pct(figures["a"], figures["b"], (1.0, 0.0), 11.0)
    backward = mismatch_pct(figures["b"], figures["a"], (1.0, 0.0), 11.0)
    assert forward == pytest.approx(4.4, rel=1e-9)
    assert backward == pytest.approx(-4.4, rel=1e-9)


def quadratic(values):
    return {name: Figures((0.0, 0.0), 0.0, 0.0, 0.0, value) for name, value in values.items()}


def test_worst_picks_largest_magnitude():
    assert worst(quadratic({"A": 0.1, "B": 0.3}), "quadratic_um2") == ("B", 0.3)
    assert worst(quadratic({"A": 0.3, "B": 0.1}), "quadratic_um2") == ("A", 0.3)
    assert worst(quadratic({"A": 0.2, "B": -0.5}), "quadratic_um2") == ("B", -0.5)
    assert worst(quadratic({"B": 0.2, "A": -0.2}), "quadratic_um2") == ("A", -0.2)


def test_worst_rejects_empty_and_unknown_field():
    with pytest.raises(ValueError):
        worst({}, "offset_um")
    with pytest.raises(ValueError):
        worst(quadratic({"A": 0.1}), "gain")
