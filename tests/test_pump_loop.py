from pathlib import Path

import pytest

from blocks import charge_pump, pump_loop
from iseo_trim import sim, sizes
from iseo_trim.netlist import Device

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks/charge_pump.sizes.toml"


def test_the_open_loop_breaks_only_the_gate_of_mb2(tmp_path):
    path = pump_loop.open_loop(sizes.load(SIZES), tmp_path)
    text = path.read_text()
    assert ".subckt charge_pump_open VDD VSS UP DN VCTRL IBIAS PARK FB" in text
    lines = [line for line in text.splitlines() if line.startswith("XMB2 ")]
    assert len(lines) == 1 and lines[0].split()[2] == "FB"
    closed = charge_pump.write(sizes.load(SIZES), tmp_path / "closed").read_text()

    def devices(netlist_text):
        return [line for line in netlist_text.splitlines() if line.startswith("X") and not line.startswith("XMB2 ")]

    assert devices(text) == devices(closed)


def test_an_open_loop_needs_mb2_on_park(tmp_path, monkeypatch):
    original = charge_pump.elements

    def moved(table):
        return [Device(e.name, e.kind, e.drain, "VCTRL", e.source, e.body, e.width, e.length, e.fingers, e.units)
                if isinstance(e, Device) and e.name == "MB2" else e for e in original(table)]

    monkeypatch.setattr(charge_pump, "elements", moved)
    with pytest.raises(ValueError, match="MB2's gate is VCTRL, not PARK"):
        pump_loop.open_loop(sizes.load(SIZES), tmp_path)


def test_the_park_buffer_loop_has_margin_at_typical(tmp_path):
    path = pump_loop.open_loop(sizes.load(SIZES), tmp_path / "views")
    run = sim.Run("loop", sim.BENCHES / "loop.sp", sim.corner("typical"), wanted=pump_loop.FIGURES)
    sim.batch([run], [path], tmp_path / "runs", workers=1)
    if run.error:
        raise sim.SimError(run.error)
    assert run.values["phase_margin_deg"] >= 45.0
    assert run.values["gain_margin_db"] >= 10.0
