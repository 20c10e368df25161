import klayout.db as db
import pytest

from iseo_trim import caparray, tech
from iseo_trim.caparray import CapArray


def filter_array(**changes):
    values = dict(name="pump_loop_filter", unit=10.2, bottom="VSS", groups={"CLF": ("VCTRL", 64)},
                  rows=8, cols=8)
    values.update(changes)
    return CapArray(**values)


def two_groups(**changes):
    values = dict(name="cap_two", unit=10.2, bottom="VSS", groups={"CA": ("NA", 12), "CB": ("NB", 4)},
                  rows=4, cols=4, ring=False, pattern="drawing_order")
    values.update(changes)
    return CapArray(**values)


def draw(array, side="bottom"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell, report = caparray.build(layout, array, side=side)
    return layout, cell, report


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()


@pytest.fixture(scope="module")
def built():
    return {"filter": draw(filter_array()), "two": draw(two_groups(), side="left")}


# PITCH

@pytest.mark.parametrize("case", ["filter", "two"])
def test_pitch_keeps_the_spacing_rules(built, case):
    layout, cell, report = built[case]
    rules = report.rules
    assert rules.gap >= tech.nm(tech.rule("Mim_b"))
    assert rules.gap - 2 * rules.top_out >= tech.nm(tech.rule("TM1_b"))
    assert flat(layout, cell, "MIM").space_check(tech.nm(tech.rule("Mim_b"))).is_empty()
    assert flat(layout, cell, "TopMetal1").space_check(tech.nm(tech.rule("TM1_b"))).is_empty()
    assert flat(layout, cell, "Metal5").space_check(tech.nm(tech.rule("Mn_b"))).is_empty()


def test_filter_pitch_and_ring(built):
    report = built["filter"][2]
    assert report.rules.pitch == 11720       # 10.2 um unit, TopMetal1 inset 0.06 um each side
    assert len(report.full) == 10 and all(len(row) == 10 for row in report.full)
    assert report.dummies() == 36


# REFUSALS

def test_split_group_is_refused():
    array = CapArray("split", 10.2, "VSS", {"A": ("NA", 3), "B": ("NB", 2), "C": ("NC", 3)}, 2, 4,
                     ring=False, pattern="drawing_order")
    with pytest.raises(ValueError, match="group B falls into 2 separate parts; groups must be contiguous"):
        draw(array)


@pytest.mark.parametrize("groups, message", [
    ({}, "non-empty dict"),
    ([("NA", 4)], "non-empty dict"),
    ({"A": 4}, r"must be \(top net, units\)"),
    ({"A": ("NA", 4, 1)}, r"must be \(top net, units\)"),
    ({"A": (4, "NA")}, "not a net name"),
    ({"A": ("NA", 0)}, "1 or more"),
    ({"A": ("NA", 2.5)}, "whole number"),
    ({"A": ("VSS", 4)}, "bottom net"),
    ({"A": ("NA", 2), "B": ("NA", 2)}, "share top net NA"),
    ({"A": ("NA", 17)}, "do not fit a 4 x 4 grid"),
])
def test_bad_groups_are_refused(groups, message):
    with pytest.raises(ValueError, match=message):
        two_groups(groups=groups)


def test_group_off_the_terminal_side_is_refused():
    with pytest.raises(ValueError, match="group CB has no unit on the bottom edge"):
        draw(two_groups(), side="bottom")


def test_lone_empty_cell_needs_the_ring():
    groups = {"A": ("NA", 8)}
    with pytest.raises(ValueError, match="empty cell at row 2 from the bottom, col 2 has no dummy neighbour"):
        draw(CapArray("gap", 10.2, "VSS", groups, 3, 3, ring=False, pattern="drawing_order"))
    assert draw(CapArray("gap", 10.2, "VSS", groups, 3, 3, pattern="drawing_order"))[2].dummies() == 17


def test_unit_under_the_pcell_top_metal_width_is_refused():
    with pytest.raises(ValueError, match="under TM1_a"):
        draw(filter_array(unit=1.2, rows=2, cols=2, groups={"C": ("N", 4)}))


# NETLIST AND CAPACITANCE

def test_capacitors_sum_units_per_group_without_dummies():
    caps = two_groups().capacitors()
    assert [(c.name, c.plus, c.minus, c.units) for c in caps] == [("CA", "NA", "VSS", 12), ("CB", "NB", "VSS", 4)]
    assert [c.units for c in filter_array().capacitors()] == [64]


def test_unit_capacitance_against_a_hand_value(built):
    report = built["filter"][2]
    hand = 1.5 * 10.2 * 10.2 + 0.04 * 4 * 10.2      # fF: 156.06 of area and 1.632 of perimeter
    assert report.unit_fF == pytest.approx(hand, rel=1e-3)
    assert f"{64 * hand:9.1f}" in report.text("test")


# TERMINALS

@pytest.mark.parametrize("case", ["filter", "two"])
def test_terminals_on_metal4_outside_the_mim(built, case):
    layout, cell, report = built[case]
    nets = {top for top, _ in report.array.groups.values()} | {report.array.bottom}
    assert set(report.terminals) == nets
    metal4 = flat(layout, cell, "Metal4")
    mim = flat(layout, cell, "MIM")
    for net, boxes in report.terminals.items():
        assert boxes, net
        for box in boxes:
            assert (db.Region(box) - metal4).is_empty(), net
            assert not box.overlaps(mim.bbox()), net
            assert report.outline.contains(box.p1) and report.outline.contains(box.p2), net


@pytest.mark.parametrize("case", ["filter", "two"])
def test_top_net_metal5_is_apart_from_the_sheet(built, case):
    layout, cell, report = built[case]
    metal4 = flat(layout, cell, "Metal4")
    metal5 = flat(layout, cell, "Metal5")
    via4 = flat(layout, cell, "Via4")
    mim = flat(layout, cell, "MIM")

    def reached(box):
        wire = metal4.interacting(db.Region(box))
        return metal5.interacting(via4.interacting(wire))

    sheet = reached(report.terminals[report.array.bottom][0])
    assert sheet.count() == 1 and not sheet.interacting(mim).is_empty()
    for top, _ in report.array.groups.values():
        island = reached(report.terminals[top][0])
        assert island.count() == 1, top
        assert island.interacting(mim).is_empty(), top
        assert (island & sheet).is_empty(), top
        assert island.separation_check(sheet, tech.nm(tech.rule("Mn_b"))).is_empty(), top


@pytest.mark.parametrize("side", caparray.SIDES)
def test_terminals_face_the_side_asked_for(side):
    array = CapArray("small", 10.2, "VSS", {"A": ("NA", 4)}, 2, 2)
    report = draw(array, side=side)[2]
    edge = {"bottom": lambda b: b.bottom == report.outline.bottom, "top": lambda b: b.top == report.outline.top,
            "left": lambda b: b.left == report.outline.left, "right": lambda b: b.right == report.outline.right}
    assert all(edge[side](box) for boxes in report.terminals.values() for box in boxes)
