from pathlib import Path

import pytest

from blocks import charge_pump
from iseo_trim import sim, sizes

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, bench, wanted):
    path = charge_pump.write(sizes.load(ROOT / "blocks/charge_pump.sizes.toml"), tmp_path / "views")
    run = sim.Run(bench, sim.BENCHES / f"{bench}.sp", sim.corner("typical"), wanted=wanted)
    sim.batch([run], [path], tmp_path / "runs", workers=1)
    assert run.error is None, run.error
    return run.values


def test_gain_error_against_the_trimmed_current(tmp_path):
    values = run_bench(tmp_path, "updn", ("gain_error_pct", "pump_current_ua", "trim_code"))
    code = values["trim_code"]
    ibias_ua = 2.5 * (26 + code) / 33.5
    hand = (values["pump_current_ua"] / (4 * ibias_ua) - 1) * 100
    assert values["gain_error_pct"] == pytest.approx(hand, abs=0.3)


def test_lock_widths_stop_the_drift(tmp_path):
    values = run_bench(tmp_path, "ripple", ("ripple_lock_mv", "lock_width_ps", "lock_drift_uv"))
    one_pulse_uv = 10e-6 * 200e-12 / 10.1e-12 * 1e6
    assert abs(values["lock_drift_uv"]) < 0.1 * one_pulse_uv
    assert 200 <= values["lock_width_ps"] <= 1000


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="design review V5: the gain error is 2.5 % at fast_hot, where MNC0 has no headroom")
def test_gain_error_within_half_a_code_at_fast_hot(tmp_path):
    path = charge_pump.write(sizes.load(ROOT / "blocks/charge_pump.sizes.toml"), tmp_path / "views")
    run = sim.Run("updn", sim.BENCHES / "updn.sp", sim.corner("fast_hot"), wanted=("gain_error_pct",))
    sim.batch([run], [path], tmp_path / "runs", workers=1)
    if run.error:
        raise sim.SimError(run.error)
    assert abs(run.values["gain_error_pct"]) <= 1.1
