import re
import subprocess
from pathlib import Path

import pytest

from iseo_trim import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/fll_pump.limits.toml"
CORNER = '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = {vdd}\ntemp = 27\n'


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def log(**changes):
    text = (CASES / "updn_typical.log").read_text()
    for name, value in changes.items():
        text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    return text


# CORNERS

def test_signoff_corners():
    found = sim.corners(LIMITS)
    assert len(found) == 7
    assert found[0].name == "typical"
    assert (found[0].process, found[0].vdd, found[0].temp) == ("tt", 1.2, 27.0)
    assert sim.corner("slow_cold", LIMITS).res == "wcs"


def test_missing_limits_file(tmp_path):
    with pytest.raises(sim.SimError, match="gone.toml: limits file not found"):
        sim.corners(tmp_path / "gone.toml")


def test_garbled_limits_file(tmp_path):
    with pytest.raises(sim.SimError, match="not valid TOML"):
        sim.corners(limits(tmp_path, CORNER.format(vdd=1.2).replace("[[corner]]", "[[corner]")))


def test_corner_without_vdd(tmp_path):
    with pytest.raises(sim.SimError, match="a corner lacks 'vdd'"):
        sim.corners(limits(tmp_path, CORNER.replace("vdd = {vdd}\n", "")))


def test_limits_without_corners(tmp_path):
    with pytest.raises(sim.SimError, match="no \\[\\[corner\\]\\]"):
        sim.corners(limits(tmp_path, 'kind = "analog"\n'))


def test_corner_with_text_vdd(tmp_path):
    with pytest.raises(sim.SimError, match="limits.toml"):
        sim.corners(limits(tmp_path, CORNER.format(vdd='"high"')))


def test_unknown_corner():
    with pytest.raises(sim.SimError, match="no corner named typical_hot"):
        sim.corner("typical_hot", LIMITS)


# LOG FIGURES

def test_clean_log():
    found = sim.figures(log(), wanted=("trim_code", "pump_current_ua"))
    assert found == {"trim_code": 7.0, "pump_current_ua": 10.0213, "up_ua": 10.0528, "dn_ua": 9.98979,
                     "mismatch_pct": 1.18476, "mismatch_signed_pct": 0.62876}


def test_error_line():
    text = log() + 'Error: RHS "(iup + idn) / 2 * 1e6" invalid\n'
    with pytest.raises(sim.SimError, match="ngspice reported: Error: RHS"):
        sim.figures(text)


def test_failed_figure():
    with pytest.raises(sim.SimError, match="trim_code = failed"):
        sim.figures(log(trim_code="failed"))


def test_wanted_figure_missing():
    with pytest.raises(sim.SimError, match="no value printed for ripple_mv"):
        sim.figures(log(), wanted=("trim_code", "ripple_mv"))


def test_nan_is_no_value():
    text = log(mismatch_pct="nan")
    assert "mismatch_pct" not in sim.figures(text)
    with pytest.raises(sim.SimError, match="no value printed for mismatch_pct"):
        sim.figures(text, wanted=("mismatch_pct",))


def test_overflow_is_not_finite():
    with pytest.raises(sim.SimError, match="mismatch_pct is not finite"):
        sim.figures(log(mismatch_pct="1e999"))


# DECKS

def test_bench_without_title(tmp_path):
    bench = tmp_path / "updn.sp"
    bench.write_text("* updn bench\nVDD vdd 0 {vdd}\n.end\n")
    with pytest.raises(sim.SimError, match="title"):
        sim.deck(bench, [], sim.corner("typical", LIMITS))


def test_include_of_missing_file(tmp_path):
    bench = tmp_path / "updn.sp"
    bench.write_text("updn: pump currents\nVDD vdd 0 {vdd}\n.include gone.inc\n.end\n")
    with pytest.raises(sim.SimError, match="no file .*gone.inc"):
        sim.deck(bench, [], sim.corner("typical", LIMITS))


def test_deck_params_follow_the_bench():
    text = sim.deck(ROOT / "benches/charge.sp", [CASES / "fake_pump.spice"], sim.corner("typical", LIMITS),
                    params={"width": "2n", "vctrl": 0.4})
    lines = text.split("\n")
    assert lines[0].startswith("charge:")
    assert lines.index(".param width=2n") > lines.index(".param width=200p")
    assert lines.index(".param vctrl=0.4") > lines.index(".param vctrl=0.6")
    assert ".param vdd=1.2" in lines
    assert f'.include "{(ROOT / "benches/trim_search.inc").resolve()}"' in lines
    assert f'.include "{(CASES / "fake_pump.spice").resolve()}"' in lines
    assert lines.count(".end") == 1 and lines[-2] == ".end"


def test_seeded_header():
    typical = sim.corner("typical", LIMITS)
    assert "mos_tt_mismatch" in sim.header(typical, seed=3)
    assert ".option seed=3" in sim.header(typical, seed=3)
    assert "mismatch" not in sim.header(typical)
    assert ".option seed=1" in sim.header(typical)


def test_short_include_gets_a_whole_path(tmp_path):
    (tmp_path / "part.inc").write_text("* part\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("bench\n.inc part.inc\n.end\n")
    text = sim.deck(bench, [], sim.corner("typical", LIMITS))
    assert f'.include "{(tmp_path / "part.inc").resolve()}"' in text


# GATE-ONLY SOURCES

def supply_log(name="supply_slow_cold.log", **readings):
    """A case log with some readings of a source replaced, by their index among its readings."""
    lines = (CASES / name).read_text().split("\n")
    for source, changes in readings.items():
        places = [index for index, line in enumerate(lines) if line.startswith(f"i({source}) = ")]
        for which, value in changes.items():
            lines[places[which]] = f"i({source}) = {value}"
    return "\n".join(lines)


def test_supply_log_with_its_gate_readings():
    text = supply_log()
    assert sim.figures(text, wanted=("supply_ua",))["supply_ua"] == 19.6995
    assert sim.gate_currents(text) == {"vup": 2.30581e-11, "vdn": 2.30542e-11}


@pytest.mark.parametrize("first, last", [("1.1e-08", "9e-09"), ("9e-09", "1.1e-08")])
def test_gate_current_over_10na_fails_in_either_order(first, last):
    with pytest.raises(sim.SimError, match="vup carries 1.1e-08 A at an operating point"):
        sim.figures(supply_log(vup={0: first, -1: last}))


@pytest.mark.parametrize("first, last", [("9e-09", "1.09e-09"), ("1.09e-09", "9e-09")])
def test_gate_current_under_10na_passes_in_either_order(first, last):
    text = supply_log(vup={0: first, -1: last})
    assert sim.gate_currents(text)["vup"] == 9e-09
    assert sim.figures(text)["supply_ua"] == 19.6995


def test_negative_gate_current_counts_by_magnitude():
    with pytest.raises(sim.SimError, match="vdn carries 1.1e-08 A"):
        sim.figures(supply_log(vdn={2: "-1.1e-08"}))
    assert sim.gate_currents(supply_log(vdn={2: "-9e-09"}))["vdn"] == 9e-09


@pytest.mark.parametrize("line", ["i(vup) = 2.30581E-1l", "i(vup) = nan", "i(vup) = ", "i(vup) 2.30581E-11",
                                  "i(vup)[3] = 2.30581E-11", "i(vup) = 2.30581E-11 A"])
def test_garbled_gate_current_fails(line):
    text = supply_log().replace("i(vup) = -2.30572e-11", line)
    with pytest.raises(sim.SimError, match="garbled gate current: i\\(vup\\)"):
        sim.figures(text)


def test_declared_source_without_a_reading_fails():
    text = "\n".join(line for line in supply_log().split("\n") if not line.startswith("i(vdn)"))
    with pytest.raises(sim.SimError, match="no gate current printed for vdn$"):
        sim.figures(text)


def test_declared_sources_with_no_readings_fail():
    text = "\n".join(line for line in supply_log().split("\n") if not line.startswith("i("))
    with pytest.raises(sim.SimError, match="no gate current printed for vdn, vup"):
        sim.figures(text)


def test_undeclared_source_is_not_judged():
    text = supply_log().replace("state 11 draws", "i(vdd) = -1.96995e-05\nstate 11 draws")
    assert set(sim.gate_currents(text)) == {"vup", "vdn"}


# TRANSIENT OPERATING POINT

def test_transient_fallback_fails():
    with pytest.raises(sim.SimError, match="fell back to its transient operating point"):
        sim.figures(supply_log("supply_fallback.log"))


@pytest.mark.parametrize("line", ["Note: Transient op started", "Note: Transient op finished successfully"])
def test_each_fallback_line_fails_alone(line):
    text = supply_log().replace("state 00 draws", f"{line}\nstate 00 draws")
    assert sim.FAILURE.search(line)
    with pytest.raises(sim.SimError, match="fell back to its transient operating point"):
        sim.figures(text)


def test_fallback_point_breaks_the_gate_limit_too():
    text = supply_log("supply_fallback.log").replace("Note: Transient op", "Note: skipped")
    with pytest.raises(sim.SimError, match="vup carries 8.04e-07 A"):
        sim.figures(text)


# SPICELIB

def test_ngspice_runs_without_a_raw_file(monkeypatch, tmp_path):
    commands = []

    def record(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0)

    simulator = sim.log_only()
    monkeypatch.setattr(sim.subprocess, "run", record)
    assert simulator.run(tmp_path / "supply.sp") == 0
    assert commands[0][-4:] == ["-b", "-o", (tmp_path / "supply.log").as_posix(), (tmp_path / "supply.sp").as_posix()]
    assert "-r" not in commands[0] and not any("ngbehavior" in part for part in commands[0])
    assert simulator.raw_extension == ".log"


def test_missing_ngspice_fails(monkeypatch):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    monkeypatch.setattr(NGspiceSimulator, "is_available", classmethod(lambda cls: False))
    with pytest.raises(sim.SimError, match="ngspice not found"):
        sim.log_only()


# Without its declaration a bench's gate readings are not judged, so every deck of a block declares
# the sources that drive only the block's gates.
GATE_ONLY = {"charge_pump": {"vup", "vdn"}, "charge_pump_open": {"vup", "vdn"},
             "current_reference": {"vt0", "vt1", "vt2", "vt3"}, "fll_pump": {"vup", "vdn"}}


def with_includes(path):
    """A bench's text with the files it includes from beside it read in."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        lines += with_includes(path.parent / match[1]).split("\n") if match else [line]
    return "\n".join(lines)


def declared(text):
    found = set()
    for line in text.split("\n"):
        match = sim.GATE_SOURCES.match(line.replace('"', "").replace("echo", "", 1))
        if match:
            found.update(match[1].lower().split())
    return found


@pytest.mark.parametrize("bench", sorted(str(path.relative_to(sim.BENCHES)) for path in sim.BENCHES.glob("**/*.sp")))
def test_every_bench_declares_its_gate_only_sources(bench):
    text = with_includes(sim.BENCHES / bench)
    cells = {cell for cell in GATE_ONLY if re.search(rf"^XDUT\b.*\b{cell}\s*$", text, re.M | re.I)}
    assert cells, f"{bench} instantiates no known cell"
    for cell in cells:
        assert declared(text) == GATE_ONLY[cell]


def test_a_bench_without_its_declaration_is_found():
    text = with_includes(sim.BENCHES / "supply.sp").replace('echo "gate-only sources: vup vdn"', "")
    assert declared(text) == set()


# PROBES OF INTERNAL NETS

def test_a_probe_of_a_schematic_net_is_kept(tmp_path):
    netlist = tmp_path / "pump.spice"
    netlist.write_text(".subckt pump A B\nXM1 PARK A B B sg13_lv_nmos w=1u l=1u\n.ends pump\n")
    body = ["let error = v(xdut.park) - v(vctrl)"]
    assert sim.probed(body, [netlist]) == body


@pytest.mark.parametrize("order", [("park__a_9t2", "park__a_1t5"), ("park__a_1t5", "park__a_9t2")])
def test_a_probe_of_an_extracted_net_reads_its_first_node(tmp_path, order):
    netlist = tmp_path / "pump.spice"
    lines = [f"X{index} {node} A B B sg13_lv_nmos w=1u l=1u" for index, node in enumerate(order)]
    netlist.write_text(".subckt pump A B\n" + "\n".join(lines) + "\nR1 parkx A 1\n.ends pump\n")
    body = ["let error = v(xdut.park) - v(vctrl)", "meas tran top max v(xdut.PARK)"]
    assert sim.probed(body, [netlist]) == ["let error = v(xdut.park__a_1t5) - v(vctrl)",
                                           "meas tran top max v(xdut.park__a_1t5)"]


def test_a_probe_of_a_net_the_netlist_lacks_fails(tmp_path):
    netlist = tmp_path / "pump.spice"
    netlist.write_text(".subckt pump A B\nXM1 VPARK A B B sg13_lv_nmos w=1u l=1u\n.ends pump\n")
    with pytest.raises(sim.SimError, match=r"reads v\(xdut.park\), and no netlist has a node park"):
        sim.probed(["let error = v(xdut.park)"], [netlist])
