import pytest

from blocks import pump_extracted
from iseo_trim import sim, sizing


def test_margin_is_the_distance_to_the_nearer_limit():
    assert pump_extracted.margin(2.5, None, 3.0) == pytest.approx(0.5)
    assert pump_extracted.margin(9.9, 9.8, 10.2) == pytest.approx(0.1)
    assert pump_extracted.margin(10.1, 9.8, 10.2) == pytest.approx(0.1)
    assert pump_extracted.margin(3.5, None, 3.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("extracted, flagged", [(1.49, False), (1.51, True), (0.51, False), (0.49, True)])
def test_a_move_of_a_quarter_margin_is_flagged_in_either_sense(extracted, flagged):
    # 1 % against a 3 % row leaves 2 %, so a quarter is 0.5 %.
    assert pump_extracted.moved(1.0, extracted, None, 3.0) is flagged


def test_charge_is_held_to_the_budget_on_both_sides():
    low, high = pump_extracted.limits_of(("charge", "charge_dn_fc"))
    assert (low, high) == (-9.0, 9.0)
    assert pump_extracted.moved(-8.0, -8.3, low, high) is True


def test_figures_without_a_limit_are_not_judged():
    assert pump_extracted.limits_of(("updn", "trim_code")) is None


def test_a_bench_left_out_reads_as_not_run_and_a_missing_one_as_failed():
    corners = [sim.corner("typical")]
    values = {("schematic", "charge", "typical"): {"q_up_fc": 1.5}}
    text = pump_extracted.comparison(values, corners, {("extracted", "charge")})
    row = next(line for line in text.splitlines() if line.startswith("| charge.q_up_fc |"))
    assert "| 1.5 | not run |" in row
    row = next(line for line in text.splitlines() if line.startswith("| updn.mismatch_pct |"))
    assert "| failed | failed |" in row


def test_evaluate_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(sizing.SizingError, match="benches must be"):
        sizing.evaluate(None, tmp_path, [], 1, netlist=tmp_path / "x.spice", benches=["charge", "ripples"])
    with pytest.raises(sizing.SizingError, match="benches must be"):
        sizing.evaluate(None, tmp_path, [], 1, netlist=tmp_path / "x.spice", benches=[])
