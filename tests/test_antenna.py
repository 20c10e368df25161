import subprocess
import sys
from pathlib import Path

import pytest

from iseo_trim.antenna import RULES, AntennaError, main, markers, verdict

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CELL = "trim_cell"


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# REPORTS

def test_clean_report_passes():
    assert markers(CASES / "antenna_clean.lyrdb", CELL) == {}
    line, passed = verdict(CASES / "antenna_clean.lyrdb", CELL)
    assert passed and line == f"{CELL}: clean, {len(RULES)} rules"


def test_one_marker_fails():
    assert markers(CASES / "antenna_one_marker.lyrdb", CELL) == {"Ant.b_Metal4": 1}
    line, passed = verdict(CASES / "antenna_one_marker.lyrdb", CELL)
    assert not passed and line == f"{CELL}: 1 marker (Ant.b_Metal4 1)"


def test_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="no report"):
        verdict(tmp_path / "absent.lyrdb", CELL)


def test_garbled_report_fails():
    with pytest.raises(AntennaError, match="not a report"):
        verdict(CASES / "antenna_garbled.lyrdb", CELL)


def test_report_without_antenna_rules_fails():
    with pytest.raises(AntennaError, match="wrote no Ant.a"):
        verdict(CASES / "antenna_no_rules.lyrdb", CELL)


def test_report_one_rule_short_fails(tmp_path):
    path = edited(tmp_path, "antenna_clean.lyrdb", "<name>Ant.i</name>", "<name>Ant.x</name>")
    with pytest.raises(AntennaError, match="wrote no Ant.i$"):
        verdict(path, CELL)


def test_report_of_another_cell_fails():
    with pytest.raises(AntennaError, match="report of cell 'trim_cell', not 'charge_pump'"):
        verdict(CASES / "antenna_clean.lyrdb", "charge_pump")


def test_marker_of_unknown_rule_fails(tmp_path):
    path = edited(tmp_path, "antenna_one_marker.lyrdb", "'Ant.b_Metal4'", "'Ant.z'")
    with pytest.raises(AntennaError, match="unknown rule 'Ant.z'"):
        verdict(path, CELL)


def test_other_xml_fails(tmp_path):
    path = tmp_path / "other.xml"
    path.write_text("<?xml version='1.0'?><netlist/>\n")
    with pytest.raises(AntennaError, match="not a KLayout report"):
        verdict(path, CELL)


# COMMAND

def library(tmp_path, cells, layout):
    path = tmp_path / "library.toml"
    path.write_text(f"[library]\ncells = {cells!r}\nlayout = {layout!r}\n".replace("'", '"'))
    return path


def test_missing_layout_fails(tmp_path, capsys):
    config = library(tmp_path, ["trim_cell"], str(tmp_path / "{cell}.gds"))
    assert main([str(config), "--out", str(tmp_path / "out")]) == 1
    assert "no layout" in capsys.readouterr().out


def test_configuration_without_library_fails(tmp_path, capsys):
    config = tmp_path / "empty.toml"
    config.write_text("[vars]\nvariant = \"base\"\n")
    assert main([str(config)]) == 1
    assert "gives no cells" in capsys.readouterr().out


def test_unknown_cell_fails(tmp_path, capsys):
    config = library(tmp_path, ["trim_cell"], str(tmp_path / "{cell}.gds"))
    assert main([str(config), "--cells", "nocell"]) == 1
    assert "no cells ['nocell']" in capsys.readouterr().out


def fake_klayout(tmp_path, monkeypatch, script):
    """A klayout on the path that runs the given shell lines instead of the deck."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "klayout"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    (tmp_path / "trim_cell.gds").write_bytes(b"")
    return library(tmp_path, ["trim_cell"], str(tmp_path / "{cell}.gds"))


def test_klayout_error_with_exit_zero_fails(tmp_path, monkeypatch, capsys):
    config = fake_klayout(tmp_path, monkeypatch, f"/bin/cp {CASES / 'antenna_clean.lyrdb'} {tmp_path / 'out/trim_cell.lyrdb'}\n"
                          "echo 'ERROR: RuntimeError: Unable to open file'")
    assert main([str(config), "--out", str(tmp_path / "out")]) == 1
    assert "klayout failed (exit 0)" in capsys.readouterr().out


def test_klayout_exit_one_fails(tmp_path, monkeypatch, capsys):
    config = fake_klayout(tmp_path, monkeypatch, "exit 1")
    assert main([str(config), "--out", str(tmp_path / "out")]) == 1
    assert "klayout failed (exit 1)" in capsys.readouterr().out


def test_klayout_without_report_fails(tmp_path, monkeypatch, capsys):
    config = fake_klayout(tmp_path, monkeypatch, "exit 0")
    assert main([str(config), "--out", str(tmp_path / "out")]) == 1
    assert "no report" in capsys.readouterr().out


def test_no_klayout_fails(tmp_path, monkeypatch, capsys):
    config = fake_klayout(tmp_path, monkeypatch, "exit 0")
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    assert main([str(config), "--out", str(tmp_path / "out")]) == 1
    assert "klayout is not on the path" in capsys.readouterr().out


def test_stale_report_is_not_read(tmp_path, monkeypatch, capsys):
    config = fake_klayout(tmp_path, monkeypatch, "exit 0")
    (tmp_path / "out").mkdir()
    (tmp_path / "out/trim_cell.lyrdb").write_text((CASES / "antenna_clean.lyrdb").read_text())
    assert main([str(config), "--out", str(tmp_path / "out")]) == 1
    assert "no report" in capsys.readouterr().out


# KIT DECK

def test_kit_deck_on_nmos_mirror(tmp_path, monkeypatch):
    """The kit's deck in KLayout on the smallest cell, which it finds clean. Paths are relative,
    as the Makefile gives them."""
    subprocess.run([sys.executable, str(ROOT / "blocks/pump_mirrors.py"), "--out", str(tmp_path)], check=True,
                   capture_output=True)
    monkeypatch.chdir(tmp_path)
    config = library(tmp_path, ["pump_nmos_mirror"], "gds/{cell}.gds")
    assert main([str(config), "--out", "antenna"]) == 0
    assert markers(tmp_path / "antenna/pump_nmos_mirror.lyrdb", "pump_nmos_mirror") == {}
