import pytest

from blocks import charge_pump
from iseo_trim import sim, sizes, sizing
from pump_cases import SIZES, pump_netlist, require_buffer

PULSE = ("gain_pct", "equal_width_fc", "q_up_200_fc", "q_dn_200_fc")
PARK_ERRORS = ("park_peak_mv", "park_edge_mv")
ACQUISITION = ("park_edge_mv", "park_dc_mv", "ibias_disturbance_pct", "held_swing_pct")


def simulate(folder, path, bench, params, wanted):
    run = sim.Run(bench, sim.BENCHES / f"{bench}.sp", sim.corner("typical"), params=params, wanted=wanted)
    sim.batch([run], [path], folder, workers=1)
    if run.error:
        raise sim.SimError(run.error)
    return run.values


@pytest.fixture(scope="module")
def pump(tmp_path_factory):
    """The pump's netlist and its bench figures at typical, each bench run once for the module."""
    folder = tmp_path_factory.mktemp("pump")
    path = charge_pump.write(sizes.load(SIZES), folder / "views")
    found = {}

    def values(bench, params, wanted):
        key = (bench, tuple(sorted(params.items())))
        if key not in found:
            found[key] = simulate(folder / f"runs{len(found)}", path, bench, params, wanted)
        return found[key]

    return path, values


# PULSE BENCH ON THE PUMP

def test_gain_and_equal_width_charge(pump):
    path, values = pump
    require_buffer(path)
    pulse = values("pulse", {}, PULSE)
    assert abs(pulse["equal_width_fc"]) <= 9.0
    assert 75.0 <= pulse["gain_pct"] <= 125.0


def test_equal_width_charge_matches_charge_bench(pump):
    # The mean of the two width cases is the net charge of UP and DN both 225 ps wide.
    path, values = pump
    require_buffer(path)
    pulse = values("pulse", {}, PULSE)
    charge = values("charge", {"width": "225p", "filter_step": 0}, ("q_up_fc", "q_dn_fc"))
    assert pulse["equal_width_fc"] == pytest.approx(charge["q_up_fc"] - charge["q_dn_fc"], abs=0.3)


def test_lone_pulses_match_charge_bench(pump):
    path, values = pump
    require_buffer(path)
    pulse = values("pulse", {}, PULSE)
    charge = values("charge", {"width": "200p", "filter_step": 0}, ("q_up_fc", "q_dn_fc"))
    assert pulse["q_up_200_fc"] == pytest.approx(charge["q_up_fc"], abs=0.1)
    assert pulse["q_dn_200_fc"] == pytest.approx(charge["q_dn_fc"], abs=0.1)


def test_lone_pulses_against_current_times_width(pump):
    path, values = pump
    require_buffer(path)
    pulse = values("pulse", {}, PULSE + ("pump_current_ua",))
    ideal = pulse["pump_current_ua"] * 0.2
    assert pulse["q_up_200_fc"] == pytest.approx(ideal, rel=0.1)
    assert pulse["q_dn_200_fc"] == pytest.approx(ideal, rel=0.1)


def test_acquisition_holds_park_and_the_bias_at_typical(pump):
    path, values = pump
    require_buffer(path)
    found = values("acquisition", {}, ACQUISITION)
    assert found["park_dc_mv"] <= sizing.PARK_ERROR_MV
    assert found["ibias_disturbance_pct"] <= sizing.IBIAS_DISTURBANCE_PCT
    assert found["held_swing_pct"] <= sizing.IBIAS_DISTURBANCE_PCT


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review G2: PARK is 33 mV off VCTRL at an edge after a held side, at typical")
def test_park_recovers_before_the_next_edge_at_typical(pump):
    path, values = pump
    require_buffer(path)
    assert values("acquisition", {}, ACQUISITION)["park_edge_mv"] <= sizing.PARK_ERROR_MV


# ACQUISITION BENCH WITH PARK DRIVEN

def test_park_error_of_an_offset_park(tmp_path):
    path = pump_netlist(tmp_path / "views", "park_offset.spice")
    found = simulate(tmp_path / "runs", path, "acquisition", {}, PARK_ERRORS)
    assert found["park_peak_mv"] == pytest.approx(15.0, abs=1.0)
    assert found["park_edge_mv"] == pytest.approx(15.0, abs=1.0)


def test_a_park_offset_of_100_mv_is_past_the_hold(tmp_path):
    path = pump_netlist(tmp_path / "views", "park_offset_100mv.spice")
    found = simulate(tmp_path / "runs", path, "acquisition", {}, ("park_dc_mv",))
    assert found["park_dc_mv"] == pytest.approx(100.0, abs=1.0)
    assert found["park_dc_mv"] > sizing.PARK_ERROR_MV


def test_ibias_disturbance_of_a_pulsed_line(tmp_path):
    # The case adds 25 nA into IBIAS while the held side is on, about 1 % of the line's current.
    path = pump_netlist(tmp_path / "views", "ibias_disturbance.spice")
    found = simulate(tmp_path / "runs", path, "acquisition", {}, ("trim_code", "ibias_disturbance_pct"))

    # IBIAS at the chosen code
    current = 2.5e-6 * (26 + found["trim_code"]) / 33.5
    assert found["ibias_disturbance_pct"] == pytest.approx(25e-9 / current * 100, abs=0.2)
    assert found["ibias_disturbance_pct"] == pytest.approx(1.0, abs=0.2)
