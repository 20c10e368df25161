import pytest

from iseo_trim import sim, supplypins
from pump_cases import pump_netlist, require_buffer

BOTH_ON = 20e-6     # A
DN = 10e-6          # A


def readings(**changes):
    """Pins readings that pass exactly, changed by keys such as 6_10 (VCTRL 0.6 V, state 10)."""
    found = {}
    for level in supplypins.LEVELS:
        found[level, "00"] = (BOTH_ON, 1e-12)
        found[level, "10"] = (BOTH_ON + DN, DN)
        found[level, "01"] = (BOTH_ON, -DN)
        found[level, "11"] = (BOTH_ON, 1e-9)
    for key, value in changes.items():
        level, state = key.split("_")
        found[float(level) / 10, state] = value
    return found


def log(found, drop=(), extra=(), tail="trim_code = 7\nsupply_ua = 30\n"):
    lines = ["gate-only sources: vup vdn", "i(vup) = 1.4e-10", "i(vdn) = 1.4e-10"]
    for (level, state), (supply, control) in found.items():
        if (level, state) not in drop:
            lines.append(f"pins: state {state} vctrl {level:g} supply {supply:.6E} control {control:.6E}")
    return "\n".join(lines + list(extra)) + "\n" + tail


def parked_up(pct):
    """State 10 at VCTRL 0.6 V drawing the DN current plus pct of it over both on."""
    return {"6_10": (BOTH_ON + DN * (1 + pct / 100), DN)}


def parked_dn(pct):
    return {"6_01": (BOTH_ON + DN * pct / 100, -DN)}


# PASSING LOGS

def test_exact_log_passes():
    result = supplypins.check(log(readings()))
    assert len(result.deviations) == 6
    assert abs(result.worst.pct) < 1e-9


def test_figures_of_a_passing_log():
    result = supplypins.check(log(readings(**parked_up(-4.0))))
    assert result.worst.pct == pytest.approx(-4.0)
    assert (result.worst.level, result.worst.state) == (0.6, "10")
    assert result.worst.dn_current == pytest.approx(DN)


@pytest.mark.parametrize("changes", [parked_up(9.9), parked_up(-9.9), parked_dn(9.9), parked_dn(-9.9)])
def test_just_inside_the_limit_passes(changes):
    assert abs(supplypins.check(log(readings(**changes))).worst.pct) == pytest.approx(9.9)


# LIMITS

@pytest.mark.parametrize("changes, state", [(parked_up(10.1), "10"), (parked_up(-10.1), "10"),
                                            (parked_dn(10.1), "01"), (parked_dn(-10.1), "01")])
def test_just_past_the_limit_fails(changes, state):
    with pytest.raises(supplypins.PinError, match=rf"fails the pin check.*vctrl 0.6 V, state {state} .*10.10 %"):
        supplypins.check(log(readings(**changes)))


def test_dn_current_taken_from_state_01():
    # A DN current of 8 uA at 0.4 V makes a 10 uA excess 25 % too much.
    changes = {"4_01": (BOTH_ON, -8e-6), "4_10": (BOTH_ON + 10e-6, 10e-6)}
    with pytest.raises(supplypins.PinError, match=r"vctrl 0.4 V, state 10 .*DN current 8.000 uA, \+25.00 %"):
        supplypins.check(log(readings(**changes)))


def test_ideal_buffer_fails():
    # A source that holds PARK from nowhere leaves every state drawing the same supply current.
    changes = {f"{level}_10": (BOTH_ON, DN) for level in (4, 6, 8)}
    with pytest.raises(supplypins.PinError, match=r"state 10 .*-100.00 %"):
        supplypins.check(log(readings(**changes)))


# WORST OF UNEQUAL DEVIATIONS

@pytest.mark.parametrize("first, second, worst", [
    (("4_10", 3.0), ("8_01", -5.0), (0.8, "01", -5.0)),
    (("4_10", -5.0), ("8_01", 3.0), (0.4, "10", -5.0)),
    (("4_01", 2.0), ("4_10", 4.0), (0.4, "10", 4.0)),
    (("4_01", 4.0), ("4_10", 2.0), (0.4, "01", 4.0)),
])
def test_worst_deviation(first, second, worst):
    changes = {}
    for key, pct in (first, second):
        if key.endswith("_10"):
            changes[key] = (BOTH_ON + DN * (1 + pct / 100), DN)
        else:
            changes[key] = (BOTH_ON + DN * pct / 100, -DN)
    result = supplypins.check(log(readings(**changes)))
    assert (result.worst.level, result.worst.state) == worst[:2]
    assert result.worst.pct == pytest.approx(worst[2])


@pytest.mark.parametrize("small, large", [(("4_10", 12.0), ("8_10", -30.0)), (("4_10", -30.0), ("8_10", 12.0))])
def test_failure_names_the_worst_first(small, large):
    changes = {key: (BOTH_ON + DN * (1 + pct / 100), DN) for key, pct in (small, large)}
    with pytest.raises(supplypins.PinError) as caught:
        supplypins.check(log(readings(**changes)))
    message = str(caught.value)
    assert message.index("-30.00 %") < message.index("+12.00 %")


# INPUTS THAT CANNOT BE READ

def test_missing_state():
    with pytest.raises(supplypins.PinError, match="no pins line for state 11 at vctrl 0.8 V"):
        supplypins.check(log(readings(), drop=[(0.8, "11")]))


def test_missing_level():
    drop = [(0.4, state) for state in supplypins.STATES]
    with pytest.raises(supplypins.PinError, match="no pins line for state 00 at vctrl 0.4 V, state 10 at vctrl 0.4 V"):
        supplypins.check(log(readings(), drop=drop))


def test_no_pins_lines():
    drop = [(level, state) for level in supplypins.LEVELS for state in supplypins.STATES]
    with pytest.raises(supplypins.PinError, match="no pins lines"):
        supplypins.check(log(readings(), drop=drop))


def test_duplicate_state():
    extra = ["pins: state 01 vctrl 0.6 supply 2.0E-05 control -1.0E-05"]
    with pytest.raises(supplypins.PinError, match="state 01 at vctrl 0.6 V is printed twice"):
        supplypins.check(log(readings(), extra=extra))


@pytest.mark.parametrize("line", [
    "pins: state 10 vctrl 0.6 supply 3.0E-05",
    "pins: state 10 vctrl 0.6 supply 3.0E-0S control 1.0E-05",
    "pins: state 12 vctrl 0.6 supply 3.0E-05 control 1.0E-05",
    "pins: state 10 vctrl 0.6 supply nan control 1.0E-05",
])
def test_garbled_line(line):
    with pytest.raises(supplypins.PinError, match="unparsed pins line"):
        supplypins.check(log(readings(), extra=[line]))


def test_number_out_of_range():
    extra = ["pins: state 10 vctrl 0.6 supply 1e999 control 1.0E-05"]
    with pytest.raises(supplypins.PinError, match="not finite"):
        supplypins.check(log(readings(), drop=[(0.6, "10")], extra=extra))


def test_unknown_level():
    extra = ["pins: state 10 vctrl 0.5 supply 3.0E-05 control 1.0E-05"]
    with pytest.raises(supplypins.PinError, match="outside"):
        supplypins.check(log(readings(), extra=extra))


def test_dead_dn_side():
    with pytest.raises(supplypins.PinError, match="vctrl 0.8 V: the DN current is"):
        supplypins.check(log(readings(**{"8_01": (BOTH_ON, 0.0)})))


def test_failed_trim():
    with pytest.raises(sim.SimError, match="ngspice reported"):
        supplypins.check(log(readings(), tail="trim_code = failed\nsupply_ua = failed\n"))


def test_no_gate_readings():
    text = log(readings()).replace("i(vup) = 1.4e-10\n", "")
    with pytest.raises(sim.SimError, match="no gate current printed for vup"):
        supplypins.check(text)


# COMMAND LINE

def test_command_prints_worst(tmp_path, capsys):
    path = tmp_path / "supply.log"
    path.write_text(log(readings(**parked_dn(-3.0))))
    assert supplypins.main([str(path)]) == 0
    assert "worst_pct = -3" in capsys.readouterr().out


def test_command_fails_on_a_failing_log(tmp_path, capsys):
    path = tmp_path / "supply.log"
    path.write_text(log(readings(**parked_dn(12.0))))
    assert supplypins.main([str(path)]) == 1
    assert "state 01" in capsys.readouterr().err


def test_command_fails_without_a_log(tmp_path, capsys):
    assert supplypins.main([str(tmp_path / "gone.log")]) == 1
    assert "gone.log" in capsys.readouterr().err


# ON THE PUMP

def supply_log(tmp_path, path):
    run = sim.Run("supply", sim.BENCHES / "supply.sp", sim.corner("typical"))
    sim.batch([run], [path], tmp_path / "runs", workers=1)
    if run.log.with_suffix(".fail").exists():
        raise sim.SimError(run.error)
    return run.log.read_text(errors="replace")


def test_weak_buffer_fails(tmp_path):
    # A follower with a 1.25 uA tail cannot source the DN current, so PARK falls until DN stops.
    text = supply_log(tmp_path, pump_netlist(tmp_path / "views", "weak_park_buffer.spice"))
    with pytest.raises(supplypins.PinError, match=r"fails the pin check.*state 10 \(UP on, DN parked\)"):
        supplypins.check(text)


def test_pump_buffer_passes(tmp_path):
    path = pump_netlist(tmp_path / "views")
    require_buffer(path)
    result = supplypins.check(supply_log(tmp_path, path))
    assert abs(result.worst.pct) <= supplypins.LIMIT_PCT
