import klayout.db as db
import pytest

from iseo_trim import pair, route, rows, tech


@pytest.fixture()
def layout():
    out = db.Layout()
    out.dbu = tech.DBU
    return out


def switch_pair(main=32, park=8):
    return pair.Pair("nmos", "SN1", pair.Switch("MNS", "DNT", "VSS", main),
                     pair.Switch("MNK", "DNB", "VPARK", park), 2.0, 0.13, "VSS")


# SWITCH PAIR

def test_pair_units_follow_the_finger_counts(layout):
    row = pair.row(layout, switch_pair())
    names = [item.device for item in row.slots]
    assert names[0] is None and names[-1] is None
    assert names.count("MNS") == 16 and names.count("MNK") == 4
    assert row.abut


def test_pair_abuts_only_on_the_shared_node(layout):
    row = pair.row(layout, switch_pair())
    xs = rows.positions(row)
    for left, right, x0, x1 in zip(row.slots, row.slots[1:], xs, xs[1:]):
        touching = x0 + left.unit.active.right > x1 + right.unit.active.left
        if left.device and right.device:
            assert touching and left.end_nets()[1] == "SN1" == right.end_nets()[0]
        else:
            assert not touching


def test_pair_is_symmetric_about_its_centre(layout):
    row = pair.row(layout, switch_pair())
    names = [item.device for item in row.slots]
    assert names == names[::-1]


@pytest.mark.parametrize("main, park", [(31, 8), (32, 7), (0, 8)])
def test_pair_refuses_a_finger_count_that_is_not_whole_units(main, park):
    with pytest.raises(ValueError, match="fingers; a pair unit takes two"):
        switch_pair(main, park).units()


def test_pair_refuses_two_switches_of_one_name():
    same = pair.Pair("nmos", "SN1", pair.Switch("MNS", "A", "VSS", 4), pair.Switch("MNS", "B", "VPARK", 2),
                     2.0, 0.13, "VSS")
    with pytest.raises(ValueError, match="both switches are named MNS"):
        same.units()


# ROWS

def test_rows_break_the_diffusion_between_different_nets(layout):
    a = rows.slot(layout, "nmos", "MA", "G", "S1", "D1", 1.0, 1.0, 1)
    b = rows.slot(layout, "nmos", "MB", "G", "S2", "D2", 1.0, 1.0, 1)
    x0, x1 = rows.positions(rows.Row([a, b], abut=True))
    assert x1 + b.unit.active.left - (x0 + a.unit.active.right) == rows.mirror.GAP


def test_rows_refuse_a_dummy_inside_a_row(layout):
    unit = rows.slot(layout, "nmos", "MA", "G", "S", "D", 4.0, 0.13, 2).unit
    block = rows.Block("inner_dummy", "nmos", "VSS",
                       [rows.Row([rows.Slot(unit, "MA", "G", "S", "D"), rows.dummy(unit, "VSS"),
                                  rows.Slot(unit, "MA", "G", "S", "D")])])
    with pytest.raises(ValueError, match="a dummy may stand only at a row end"):
        rows.build(layout, block)


def test_rows_block_counts_the_drawn_fingers(layout):
    block = rows.Block("switches", "nmos", "VSS", [pair.row(layout, switch_pair())])
    _, block = rows.build(layout, block)
    assert block.devices() == {"MNS": 32, "MNK": 8}
    assert set(block.spines) == {"SN1", "DNT", "DNB", "VPARK"}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_well_tie_runs_between_two_rows_into_the_ring(layout, kind):
    rail = "VSS" if kind == "nmos" else "VDD"
    row_list = [rows.Row([rows.slot(layout, kind, f"M{index}", "G", rail, f"D{index}", 1.0, 1.0, 2)])
                for index in range(2)]
    cell, block = rows.build(layout, rows.Block(f"tied_{kind}", kind, rail, row_list, ties=(0,)))
    active = db.Region(cell.shapes(tech.layer(layout, "Activ"))).merged()
    (ring,) = list(active.each())
    assert ring.holes() == 2 and ring.bbox() == block.outer
    low, high = (item.y + item.unit.active.center().y for row in block.rows for item in row.slots)
    inside = block.outer.enlarged(-rows.guardring.WIDTH, -rows.guardring.WIDTH)
    strip = db.Region(db.Box(inside.left, low, inside.right, high)) & active
    assert strip.bbox().width() == inside.width()
    assert not (db.Region(cell.shapes(tech.layer(layout, "Cont"))) & strip).is_empty()
    metal = db.Region(cell.shapes(tech.layer(layout, "Metal1"))).merged()
    assert len([polygon for polygon in metal.each() if polygon.holes() == 2]) == 1


# CHANNEL

def test_channel_gives_each_net_one_track_in_order(layout):
    cell = layout.create_cell("channel")
    terminals = [route.Terminal("B", 0, 0), route.Terminal("A", 2000, 0), route.Terminal("B", 4000, 20000)]
    tracks, drops = route.channel(cell, layout, terminals, 5000, 10000)
    assert tracks == {"A": 5600, "B": 6200}
    assert len(drops) == 3


def test_channel_refuses_touching_drops_of_two_nets_in_either_order(layout):
    cell = layout.create_cell("channel")
    for first, second in (("A", "B"), ("B", "A")):
        terminals = [route.Terminal(first, 0, 0), route.Terminal(second, 400, 0)]
        with pytest.raises(ValueError, match="touch"):
            route.channel(cell, layout, terminals, 5000, 10000)


def test_channel_lets_drops_pass_when_their_spans_stay_apart(layout):
    cell = layout.create_cell("channel")
    terminals = [route.Terminal("A", 0, 0), route.Terminal("B", 400, 20000)]
    tracks, _ = route.channel(cell, layout, terminals, 5000, 10000)
    assert tracks["A"] < tracks["B"]
    flipped = [route.Terminal("A", 0, 20000), route.Terminal("B", 400, 0)]
    with pytest.raises(ValueError, match="touch"):
        route.channel(cell, layout, flipped, 5000, 10000)


def test_channel_refuses_more_tracks_than_fit(layout):
    cell = layout.create_cell("channel")
    terminals = [route.Terminal(name, index * 2000, 0) for index, name in enumerate("ABCDEFGH")]
    with pytest.raises(ValueError, match="8 tracks do not fit"):
        route.channel(cell, layout, terminals, 5000, 9000)


def test_channel_refuses_an_order_that_leaves_a_net_out(layout):
    cell = layout.create_cell("channel")
    with pytest.raises(ValueError, match="leaves out nets"):
        route.channel(cell, layout, [route.Terminal("A", 0, 0)], 5000, 9000, order=["B"])
