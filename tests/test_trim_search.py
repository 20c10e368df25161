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


# FLL_PUMP'S SEARCH THROUGH TRIM0 TO TRIM3

def trim_codes(tmp_path, gain_up, gain_dn, weights=(1, 1, 1, 1)):
    params = {"gain_up": gain_up, "gain_dn": gain_dn, **{f"w{bit}": weight for bit, weight in enumerate(weights)}}
    run = sim.Run("trim_codes", str(CASES / "trim_codes.sp"), sim.corner("typical", LIMITS), params=params,
                  wanted=("trim_code", "trim_ok", "pump_current_ua", "code_at_inputs"))
    sim.batch([run], [CASES / "fake_fll_pump.spice"], tmp_path, workers=1)
    return run


@pytest.mark.parametrize("gain_up, gain_dn", [(4.3, 4.3), (5.4, 3.2), (3.2, 5.4)])
def test_codes_on_the_trim_inputs(tmp_path, gain_up, gain_dn):
    run = trim_codes(tmp_path, gain_up, gain_dn)
    assert run.error is None
    code = nearest(gain_up, gain_dn)
    assert run.values["trim_code"] == run.values["code_at_inputs"] == code
    mean = (gain_up + gain_dn) / 2
    assert run.values["pump_current_ua"] == pytest.approx(mean * UNIT * (BASE + code) * 1e6, rel=1e-5)


# A 10 % weak leg 0 makes the step from code 7 (6.9 units) to code 8 (8 units) 1.1 units, against a
# mean step of 0.993, so a target halfway between them lies more than half the mean step from both;
# the code of either side passes. A weak leg 1 gives a small step and a target just off its middle.
@pytest.mark.parametrize("weights, units, codes", [((0.9, 1, 1, 1), 7.45, (7, 8)), ((1, 0.9, 1, 1), 1.41, (2,))])
def test_uneven_steps_within_the_range_pass(tmp_path, weights, units, codes):
    gain = TARGET / (UNIT * (BASE + units))
    run = trim_codes(tmp_path, gain, gain, weights)
    assert run.error is None
    assert run.values["trim_ok"] == 1
    assert run.values["trim_code"] in codes


@pytest.mark.parametrize("code, beyond, caught", [(0, -0.4, False), (0, -0.6, True), (15, 0.4, False), (15, 0.6, True)])
def test_fll_target_near_an_end(tmp_path, code, beyond, caught):
    run = trim_codes(tmp_path, gain_at(code + beyond), gain_at(code + beyond))
    if caught:
        assert run.values is None
        assert f"trim search: code {code} misses 10 uA" in run.log.read_text()
    else:
        assert run.error is None
        assert run.values["trim_code"] == code


# Leg 0 at 1.6 or 0.4 units makes the step from code 1 to 2 about 0.4 of the mean step, past the
# band of half a mean step either side; at 1.3 or 0.7 units every step stays within it.
@pytest.mark.parametrize("weights, caught", [((1.6, 1, 1, 1), True), ((0.4, 1, 1, 1), True),
                                             ((1.3, 1, 1, 1), False), ((0.7, 1, 1, 1), False)])
def test_uneven_codes_fail_the_search(tmp_path, weights, caught):
    gain = TARGET / (UNIT * (BASE + 7.5))
    run = trim_codes(tmp_path, gain, gain, weights)
    if caught:
        assert run.values is None
        assert "trim search: the step from code" in run.log.read_text()
    else:
        assert run.error is None
