import ast
import math
from pathlib import Path

import pytest

from iseo_trim import sizes, sizing
from iseo_trim.sizing import Margin

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/fll_pump.limits.toml"


# NORMALISED MARGINS

@pytest.mark.parametrize("value, inside", [(2.99, True), (3.01, False)])
def test_margin_to_a_maximum(value, inside):
    assert (sizing.normalised(value, high=3.0) > 0) == inside


@pytest.mark.parametrize("value, inside", [(9.81, True), (9.79, False), (10.19, True), (10.21, False)])
def test_margin_to_a_range(value, inside):
    assert (sizing.normalised(value, 9.8, 10.2) > 0) == inside


@pytest.mark.parametrize("value, inside", [(-8.9, True), (-9.1, False), (8.9, True), (9.1, False)])
def test_margin_of_a_magnitude(value, inside):
    assert (sizing.normalised(value, high=9.0, magnitude=True) > 0) == inside


def test_range_margin_is_over_half_the_width():
    assert sizing.normalised(10.1, 9.8, 10.2) == pytest.approx(0.5)
    assert sizing.normalised(1.5, high=3.0) == pytest.approx(0.5)


@pytest.mark.parametrize("value, low, high", [(None, None, 3.0), (math.nan, None, 3.0), (1.0, None, None)])
def test_margin_needs_a_value_and_a_limit(value, low, high):
    with pytest.raises(sizing.SizingError):
        sizing.normalised(value, low, high)


# WORST MARGIN

def test_worst_in_either_order():
    ripple = Margin("ripple", "slow_cold", 1.9, 0.05)
    current = Margin("pump_current", "typical", 10.0, 0.9)
    assert sizing.worst([ripple, current]) is ripple
    assert sizing.worst([current, ripple]) is ripple


def test_worst_tie_takes_the_first():
    first = Margin("ripple", "slow_cold", 1.8, 0.1)
    second = Margin("supply_current", "fast_hot", 36.0, 0.1)
    assert sizing.worst([first, second]) is first


def test_worst_of_nothing():
    with pytest.raises(sizing.SizingError, match="no margins"):
        sizing.worst([])


# MONTE CARLO SPREAD

def test_spread_of_known_samples():
    mean, sigma, bound = sizing.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert bound == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


def test_spread_of_negative_samples():
    mean, sigma, bound = sizing.spread([-4.0, -3.0, -2.0, -1.0])
    assert mean == pytest.approx(-2.5)
    assert bound == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[], [0.7], [0.7, math.nan], [0.7, math.inf]])
def test_spread_refuses(values):
    with pytest.raises(sizing.SizingError):
        sizing.spread(values)


# MISMATCH ESTIMATE

KIT_MISMATCH = {("nmos", "delvto_mm"): 0.0039, ("nmos", "factuo_mm"): 0.005,
                ("pmos", "delvto_mm"): 0.0022, ("pmos", "factuo_mm"): 0.0033}


def test_kit_mismatch():
    assert sizing.kit_mismatch() == KIT_MISMATCH


def test_random_3sigma_by_hand():
    table = sizes.Sizes(Path("pump.toml"), {"nmos": {"unit_w": 3.0, "unit_l": 4.0, "MN1": 8, "MN2": 4},
                                            "pmos": {"unit_w": 6.0, "unit_l": 4.0, "MP0": 4, "MP1": 8}})
    # nmos 1.0772656e-4 = (0.0585^2 + 0.005^2) (1/48 + 1/96), pmos 1.1060156e-5 = (0.0264^2 + 0.0033^2) (1/96 + 1/192)
    estimate = sizing.random_3sigma(table, {"nmos": 15.0, "pmos": 12.0}, KIT_MISMATCH)
    assert estimate == pytest.approx(3.26968, rel=1e-5)


# LIMITS AND SIZES FILES

def test_spec_limits_of_signoff():
    found = sizing.spec_limits(LIMITS)
    assert found["pump_current"] == (9.8, 10.2)
    assert found["updn_mismatch"] == (None, 3.0)
    assert set(found) == set(sizing.SPEC_ROWS)


def test_spec_limits_lacking_a_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "ripple"', 'name = "ripple_typical"'))
    with pytest.raises(sizing.SizingError, match="'ripple'"):
        sizing.spec_limits(path)


def test_with_values_copies():
    data = {"nmos": {"unit_w": 3.0, "MN1": 8}, "bias": {"MNB": {"l": 10.0}}}
    table = sizing.with_values(data, {"nmos.unit_w": 4.5, "bias.MNB.l": 12.0})
    assert table.length("nmos.unit_w") == 4.5
    assert table.length("bias.MNB.l") == 12.0
    assert data["nmos"]["unit_w"] == 3.0
    with pytest.raises(sizing.SizingError, match="no key nmos.unit_l"):
        sizing.with_values(data, {"nmos.unit_l": 4.0})


def test_sizes_round_trip(tmp_path):
    data = {"nmos": {"unit_w": 3.0, "MN1": 8, "cascode": {"l": 0.5, "MNC1": 8}},
            "bias": {"MN3": {"w": 1.5, "fingers": 1}, "MPQ": {"l": 10.0}},
            "filter": {"unit": 10.2, "units": 64}}
    path = tmp_path / "charge_pump.sizes.toml"
    sizes.dump(data, path, ["Written by blocks/size_pump.py from trial 3."])
    assert path.read_text().startswith("# Written by blocks/size_pump.py")
    table = sizes.load(path)
    assert table.data == data
    assert table.count("nmos.cascode.MNC1") == 8
    assert table.length("filter.unit") == 10.2


@pytest.mark.parametrize("value", ["3u", True])
def test_sizes_dump_refuses_non_numbers(tmp_path, value):
    path = tmp_path / "charge_pump.sizes.toml"
    with pytest.raises(sizes.SizesError, match="only numbers"):
        sizes.dump({"nmos": {"unit_w": value}}, path, [])
    assert not path.exists()


def test_spec_limits_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="limits file not found"):
        sizing.spec_limits(tmp_path / "gone.toml")


def test_spec_limits_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'ripple'\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.spec_limits(path)


# RANKING

def test_score_is_least_margin_once_first_rows_pass():
    margins = [sizing.Margin("ripple", "typical", 0.5, 0.3), sizing.Margin("gain_error", "fast_hot", 1.5, -0.4)]
    assert sizing.score(margins) == pytest.approx(-0.4)
    assert sizing.score(list(reversed(margins))) == pytest.approx(-0.4)


def test_a_failed_first_row_ranks_below_any_pass():
    failing = [sizing.Margin("ripple", "typical", 2.1, -0.05), sizing.Margin("gain_error", "typical", 0.0, 1.0)]
    passing = [sizing.Margin("ripple", "typical", 0.5, 0.75), sizing.Margin("gain_error", "typical", 5.0, -3.5)]
    assert sizing.score(failing) < sizing.score(passing)
    assert sizing.score(list(reversed(failing))) < sizing.score(list(reversed(passing)))


def test_score_just_past_zero():
    assert sizing.score([sizing.Margin("ripple", "typical", 2.0, 0.0)]) == 0.0
    assert sizing.score([sizing.Margin("ripple", "typical", 2.0, -0.001)]) < -sizing.FIRST_FAILS


# EVALUATION

@pytest.mark.parametrize("given", [{}, {"netlist": "pump.spice", "write": lambda table, folder: "pump.spice"}])
def test_evaluate_needs_exactly_one_netlist_source(tmp_path, given):
    with pytest.raises(sizing.SizingError, match="either a netlist or a schematic writer"):
        sizing.evaluate(None, tmp_path, [], 1, **given)


def test_the_library_imports_no_block():
    for path in sorted((ROOT / "iseo_trim").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            else:
                continue
            assert not any(name.split(".")[0] == "blocks" for name in names), path.name


def test_evaluate_files_the_steered_operating_bench_as_operating(tmp_path, monkeypatch):
    table = sizes.load(ROOT / "blocks/charge_pump.sizes.toml")
    assert table.choice("design.sources", sizing.DESIGNS) == "steered"

    def fake_batch(runs, netlists, folder, workers):
        for run in runs:
            run.values = {"gm_i_mn1": 14.0, "gm_i_mp1": 8.6} if run.name == "operating_typical" else {}
        return runs

    monkeypatch.setattr(sizing.sim, "batch", fake_batch)
    typical = sizing.sim.corner("typical")
    result = sizing.evaluate(table, tmp_path, [typical], 1, write=lambda table, folder: folder / "pump.spice",
                             benches=["updn"])
    assert result.values["operating", "typical"] == {"gm_i_mn1": 14.0, "gm_i_mp1": 8.6}
    margin = next(m for m in result.margins if m.row == "random_3sigma")
    assert margin.value is not None and margin.margin != -1.0


def test_an_unranked_row_picks_no_winner():
    passing = [Margin("ripple", "typical", 1.0, 0.4), Margin("park_error", "slow_hot", 50.0, -1.6)]
    worse = [Margin("ripple", "typical", 1.0, 0.3), Margin("park_error", "slow_hot", 40.0, -1.0)]
    assert sizing.score(passing) == pytest.approx(0.4)
    assert sizing.score(worse) == pytest.approx(0.3)
    assert sizing.score(passing) > sizing.score(worse)
