import math

import klayout.db as db
import pytest

from blocks import pump_mirrors
from iseo_trim import devices, mirror, sizes, tech

SIZES = "tests/cases/first_cut.sizes.toml"


def fake_unit(strips, width=1000, height=1000):
    unit = devices.MosUnit("nmos", 1.0, 1.0, len(strips) - 1)
    unit.strips = strips
    unit.active = db.Box(0, 0, width, height)
    return unit


def slot(name, source, drain, height=1000):
    return mirror.Slot(fake_unit([(70, 230), (470, 630), (770, 930)], height=height),
                       name, "G", source, drain)


# ROW RULES

def test_abutting_two_nets_is_refused():
    with pytest.raises(ValueError, match="refusing to abut net S1 of MN1 to net S0 of MN0"):
        mirror.row_positions([slot("MN1", "S1", "D1"), slot("MN0", "S0", "D0")], gap=0)


def test_abutting_a_common_net_is_allowed():
    positions = mirror.row_positions([slot("MN1", "S1", "D1"), slot("MN1", "S1", "D2")], gap=0)
    assert positions == [0, 1000]


def test_gap_under_the_active_spacing_is_refused():
    with pytest.raises(ValueError, match="neither an abutment nor a diffusion break"):
        mirror.row_positions([slot("A", "S", "D"), slot("B", "S2", "D2")], gap=205)
    assert mirror.row_positions([slot("A", "S", "D"), slot("B", "S2", "D2")], gap=210) == [0, 1210]


def test_row_height_is_the_tallest_in_either_order():
    short, tall = slot("A", "S", "D", height=800), slot("B", "S", "D", height=1500)
    assert mirror.row_height([short, tall]) == 1500
    assert mirror.row_height([tall, short]) == 1500


def test_end_dummy_copies_the_smallest_device_in_either_order():
    small = mirror.Single("MNC0", "D", "G", "S", 2.0, 0.5, 2)
    large = mirror.Single("MNC1", "D", "G", "S", 8.0, 0.5, 8)
    assert mirror.smallest([small, large]) is small
    assert mirror.smallest([large, small]) is small


# DRAWN MIRRORS

@pytest.fixture(scope="module")
def built():
    table = sizes.load(SIZES)
    out = {}
    for description in (pump_mirrors.nmos_mirror(table), pump_mirrors.pmos_mirror(table)):
        layout = db.Layout()
        layout.dbu = tech.DBU
        out[description.name] = (layout,) + mirror.build(layout, description)
    return out


@pytest.mark.parametrize("name", ["pump_nmos_mirror", "pump_pmos_mirror"])
def test_dummies_breaks_and_centroids(built, name):
    report = built[name][2]
    assert report.dummies_at_ends()
    assert report.abutments() == []
    for figures in report.drawn.values():
        assert figures.offset_um < 1e-6


def test_nmos_pattern_keeps_unit_counts(built):
    report = built["pump_nmos_mirror"][2]
    names = [slot.device for slots in report.rows[:2] for slot in slots]
    assert (names.count("MN0"), names.count("MN1"), names.count("MN2")) == (2, 8, 4)


def test_baseline_offset_matches_hand_value(built):
    # MN0 fills columns 0 and 1 of row 0 in drawing order. Unit pitch is the active
    # length of a 2-finger, 4 um unit (9.06 um) plus the 0.6 um break. Row pitch is the
    # 1.5 um active, 0.7 um to the first track, five more 0.6 um tracks and 1 um to the next row.
    pitch_x = 9.06 + 0.6
    pitch_y = 1.5 + 0.7 + 5 * 0.6 + 1.0
    dx = (0.5 - 3.0) * pitch_x
    dy = (0 - 0.5) * pitch_y
    report = built["pump_nmos_mirror"][2]
    assert report.plain["MN0"].offset_um == pytest.approx(math.hypot(dx, dy), abs=1e-3)


def test_every_port_is_labelled_on_metal(built):
    layout, cell, report = built["pump_nmos_mirror"]
    labels = set()
    for metal in ("Metal1", "Metal3"):
        for shape in cell.shapes(tech.layer(layout, f"{metal}.text")).each():
            labels.add(shape.text.string)
    assert labels == set(report.mirror.ports)


def test_empty_slot_inside_a_row_is_refused():
    table = sizes.load(SIZES)
    description = pump_mirrors.pmos_mirror(table)
    description.cols = 5
    layout = db.Layout()
    with pytest.raises(ValueError, match="empty slots"):
        mirror.build(layout, description)


def test_nmos_unit_under_the_matching_floor_is_refused(tmp_path):
    text = open(SIZES).read().replace("unit_l = 4.0", "unit_l = 3.995", 1)
    path = tmp_path / "small.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match="below 12"):
        pump_mirrors.nmos_mirror(sizes.load(path))
    path.write_text(open(SIZES).read())
    assert pump_mirrors.nmos_mirror(sizes.load(path)).unit_length == 4.0
