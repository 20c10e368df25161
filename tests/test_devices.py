import klayout.db as db
import pytest

from iseo_trim import devices, guardring, tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def test_wrong_kit_name_fails(monkeypatch):
    monkeypatch.setattr(tech, "KIT", "nokit")
    with pytest.raises(RuntimeError, match="kit nokit not found"):
        tech.pdk_root()


def test_rules_come_from_the_kit():
    assert tech.kit_rules()["M1_b"] == pytest.approx(0.18)


def test_unknown_rule_fails():
    with pytest.raises(KeyError, match="no rule Act_zz"):
        tech.rule("Act_zz")


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text("{not json")
    with pytest.raises(ValueError):
        tech.kit_rules(path)


@pytest.mark.parametrize("name", ["ptap1", "ntap1"])
def test_kit_taps(name):
    layout = new_layout()
    cell = devices.kit_cell(layout, name, w=1.0, l=1.0)
    active = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ")))
    assert active.area() == 1000 * 1000


def test_unknown_pcell_fails():
    with pytest.raises(ValueError, match="no PCell"):
        devices.kit_cell(new_layout(), "nosuchdevice")


def test_unit_strips_and_fingers():
    unit = devices.mos_unit(new_layout(), "nmos", 3.0, 4.0)
    assert len(unit.gates) == 2 and len(unit.strips) == 3
    assert [unit.terminal(i) for i in range(3)] == ["S", "D", "S"]
    assert unit.gates[0][1] - unit.gates[0][0] == 4000
    assert unit.active.height() == 1500


def test_odd_fingers_refused():
    with pytest.raises(ValueError, match="even number of fingers"):
        devices.mos_unit(new_layout(), "nmos", 3.0, 4.0, fingers=3)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_contacted(kind):
    layout = new_layout()
    cell = layout.create_cell("ring")
    inner = db.Box(0, 0, 20000, 8000)
    guardring.ring(cell, layout, inner, kind)
    active = db.Region(cell.shapes(tech.layer(layout, "Activ"))).merged()
    assert active.count() == 1
    assert list(active.each())[0].holes() == 1
    contacts = db.Region(cell.shapes(tech.layer(layout, "Cont")))
    assert contacts.count() > 40
    assert (contacts - active).is_empty()
    metal = db.Region(cell.shapes(tech.layer(layout, "Metal1")))
    assert (contacts - metal).is_empty()
    well = db.Region(cell.shapes(tech.layer(layout, "NWell")))
    assert well.is_empty() == (kind == "ptap")


def test_unknown_ring_kind_fails():
    layout = new_layout()
    with pytest.raises(ValueError, match="unknown ring kind"):
        guardring.ring(layout.create_cell("ring"), layout, db.Box(0, 0, 5000, 5000), "ptap2")
