from pathlib import Path

import pytest

from iseo_trim import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/fll_pump.limits.toml"

BASE = 26
UNIT = 2.5e-6 / (BASE + 7.5)
TARGET = 10e-6


def gain_at(code):
    """Pump gain that puts the 10 uA target at a fractional trim code."""
    return TARGET / (UNIT * (BASE + code))


def nearest(gain_up, gain_dn):
    mean = (gain_up + gain_dn) / 2
    return min(range(16), key=lambda code: abs(mean * UNIT * (BASE + code) - TARGET))


def trim(tmp_path, gain_up, gain_dn):
    run = sim.Run("trim", str(CASES / "trim.sp"), sim.corner("typical", LIMITS),
                  params={"gain_up": gain_up, "gain_dn": gain_dn},
                  wanted=("trim_code", "trim_ok", "pump_current_ua"))
    sim.batch([run], [CASES / "fake_pump.spice"], tmp_path, workers=1)
    return run


def test_code_nearest_target(tmp_path):
    code = nearest(4.3, 4.3)
    assert code == 5
    run = trim(tmp_path, 4.3, 4.3)
    assert run.error is None
    assert run.values["trim_code"] == code
    assert run.values["pump_current_ua"] == pytest.approx(4.3 * UNIT * (BASE + code) * 1e6, rel=1e-4)


# Either gain alone would put the target past an end of the range; only their mean lands on code 5.
@pytest.mark.parametrize("gain_up, gain_dn", [(5.4, 3.2), (3.2, 5.4)])
def test_unequal_sides_trim_on_their_mean(tmp_path, gain_up, gain_dn):
    run = trim(tmp_path, gain_up, gain_dn)
    assert run.error is None
    assert run.values["trim_code"] == nearest(gain_up, gain_dn) == nearest(4.3, 4.3)


# RANGE ENDS

@pytest.mark.parametrize("code, beyond", [(0, -0.4), (15, 0.4)])
def test_target_within_half_a_code_of_an_end(tmp_path, code, beyond):
    run = trim(tmp_path, gain_at(code + beyond), gain_at(code + beyond))
    assert run.error is None
    assert run.values["trim_ok"] == 1
    assert run.values["trim_code"] == code


@pytest.mark.parametrize("code, beyond", [(0, -0.6), (15, 0.6)])
def test_target_past_an_end(tmp_path, code, beyond):
    run = trim(tmp_path, gain_at(code + beyond), gain_at(code + beyond))
    assert run.values is None
    assert "trim_code = failed" in run.error
    text = run.log.read_text()
    assert "trim_ok = 0" in text
    assert f"trim search: code {code} misses 10 uA" in text
    with pytest.raises(sim.SimError, match="= failed"):
        sim.figures(text)
