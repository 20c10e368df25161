import klayout.db as db
import pytest

from blocks import current_reference
from iseo_trim import guardring, hbtarray, netlist, sizes, tech
from iseo_trim.hbtarray import HbtArray

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def banba(**changes):
    values = dict(name="hbt_banba", emitter="VSS", devices={"Q1": ("VA", 1), "Q2": ("VQ2", 8)})
    values.update(changes)
    return HbtArray(**values)


def draw(array):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell, report = hbtarray.build(layout, array)
    return layout, cell, report


def probe(layout, cell):
    """Net at a point of a wiring layer, found on a flat copy of the cell."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {name: l2n.make_layer(tech.layer(flat, name), name) for name in STACK}
    for name in STACK:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def net(name, point):
        found = l2n.probe_net(layers[name], point)
        assert found is not None, f"nothing on {name} at {point}"
        return found.cluster_id

    return net


@pytest.fixture(scope="module")
def built():
    return {"full": draw(banba()), "sparse": draw(banba(devices={"Q1": ("VA", 1), "Q2": ("VQ2", 4)}))}


# PLACEMENT

def test_q1_sits_at_the_centre(built):
    report = built["full"][2]
    assert report.grid[1][1] == "Q1"
    assert sum(row.count("Q2") for row in report.grid) == 8
    for device in ("Q1", "Q2"):
        assert report.figures[device].offset_um == pytest.approx(0.0, abs=1e-9)


def test_every_unit_is_drawn(built):
    layout, cell, report = built["full"]
    origins = sorted((inst.trans.disp.x, inst.trans.disp.y) for inst in cell.each_inst())
    assert len(origins) == 9
    assert origins == sorted(origin for origin, _ in report.origins())
    assert {layout.cell(inst.cell_index).basic_name() for inst in cell.each_inst()} == {"npn13G2"}


def test_dummies_fill_the_spare_cells(built):
    report = built["sparse"][2]
    assert report.dummies() == 4
    assert report.grid[1][1] == "Q1"
    assert "d B d\n  B A B\n  d B d" in report.text("test")
    assert built["full"][2].dummies() == 0


# WIRING

def test_guard_ring_is_closed(built):
    layout, cell, report = built["full"]
    for name, box in (("Activ", report.ring), ("Metal1", guardring.metal_box(report.ring))):
        region = db.Region(cell.shapes(tech.layer(layout, name))).merged()
        rings = [polygon for polygon in region.each() if polygon.holes() == 1]
        assert len(rings) == 1 and rings[0].bbox() == box, name
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    assert all(hole.contains(inst.bbox().p1) and hole.contains(inst.bbox().p2) for inst in cell.each_inst())


@pytest.mark.parametrize("case", ["full", "sparse"])
def test_units_reach_their_terminals(built, case):
    layout, cell, report = built[case]
    net = probe(layout, cell)
    unit = report.unit
    terminal = {name: net("Metal3", boxes[0].center()) for name, boxes in report.terminals.items()}
    assert len(set(terminal.values())) == 3
    for (x, y), device in report.origins():
        collector = net("Metal1", unit.collector.moved(x, y).center())
        base = net("Metal1", unit.base.moved(x, y).center())
        emitter = net("Metal2", unit.plate.moved(x, y).center())
        assert base == collector
        assert emitter == terminal["VSS"]
        wanted = "VSS" if device is None else report.array.devices[device][0]
        assert collector == terminal[wanted], (x, y)


@pytest.mark.parametrize("devices, rows, cols", [
    ({"Q3": ("SP", 1, "VA")}, 1, 1),
    ({"Q1": ("VA", 2), "Q3": ("SP", 2, "VA")}, 2, 2),
], ids=["alone", "over_a_diode"])
def test_a_unit_with_its_own_base(devices, rows, cols):
    array = banba(name="hbt_start", devices=devices, rows=rows, cols=cols, pattern="drawing_order")
    layout, cell, report = draw(array)
    net = probe(layout, cell)
    unit = report.unit
    assert set(report.terminals) == {"VA", "SP", "VSS"}
    terminal = {name: net("Metal3", boxes[0].center()) for name, boxes in report.terminals.items()}
    assert len(set(terminal.values())) == 3
    for (x, y), device in report.origins():
        collector = net("Metal1", unit.collector.moved(x, y).center())
        base = net("Metal1", unit.base.moved(x, y).center())
        assert collector == terminal[array.collector(device)]
        assert base == terminal[array.base(device) or array.collector(device)]
    assert [hbt.line() for hbt in array.transistors()][-1].startswith("XQ3 SP VA VSS VSS npn13G2 Nx=1 ")
    assert "Q3: base on VA" in report.text("test")


def test_terminals_on_metal3_at_the_bottom(built):
    layout, cell, report = built["full"]
    metal3 = db.Region(cell.shapes(tech.layer(layout, "Metal3"))).merged()
    assert set(report.terminals) == {"VA", "VQ2", "VSS"}
    for name, boxes in report.terminals.items():
        for box in boxes:
            assert (db.Region(box) - metal3).is_empty(), name
            assert box.bottom == report.outline.bottom and box.top == report.ring.bottom, name


def test_two_odd_devices_in_common_centroid_are_refused():
    with pytest.raises(ValueError, match="only one device may have an odd count"):
        draw(banba(devices={"Q1": ("VA", 1), "Q2": ("VQ2", 7)}))


def test_too_many_devices_for_one_row_is_refused():
    devices = {f"Q{index}": (f"N{index}", 1) for index in range(7)}
    with pytest.raises(ValueError, match="row 0 from the bottom holds 7 devices"):
        draw(banba(devices=devices, rows=1, cols=7, pattern="drawing_order"))


# REFUSALS

@pytest.mark.parametrize("changes, message", [
    (dict(devices={"Q1": ("VA", 0)}), "1 or more"),
    (dict(devices={"Q1": ("VA", 2.5)}), "whole number"),
    (dict(devices={"Q1": ("VA", "8")}), "whole number"),
    (dict(devices={"Q1": ("VA", 1), "Q2": ("VQ2", 9)}), "do not fit a 3 x 3 grid"),
    (dict(devices={"Q1": (5, 1)}), "not a net name"),
    (dict(devices={"Q1": ("VA", 1, 1)}), r"must be \(net, units\)"),
    (dict(devices={"Q1": ("VA", 1, "VB", 2)}), r"must be \(net, units\)"),
    (dict(devices={"Q1": 1}), r"must be \(net, units\)"),
    (dict(devices={"Q1": ("VSS", 1)}), "emitter net VSS"),
    (dict(devices={"Q1": ("VA", 1), "Q2": ("VA", 2)}), "share net VA"),
    (dict(devices={}), "non-empty dict"),
    (dict(emitter=None), "emitter net"),
    (dict(pattern="spiral"), "pattern must be one of"),
])
def test_garbled_input_is_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        banba(**changes)


# NETLIST

def test_schematic_lines():
    array = banba()
    assert [hbt.line() for hbt in array.transistors()] == [
        "XQ1 VA VA VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u",
        "XQ2 VQ2 VQ2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u m=8"]
    text = netlist.subckt("hbt_banba", ["VA", "VQ2", "VSS"], array.transistors(), "test")
    assert ".subckt hbt_banba VA VQ2 VSS\n" in text and text.endswith(".ends hbt_banba\n")


def test_every_npn_line_carries_the_emitter_as_placed(tmp_path):
    path = current_reference.write(sizes.load(current_reference.SIZES), tmp_path)
    lines = [line for line in path.read_text().splitlines() if " npn13G2 " in line]
    layout = db.Layout()
    layout.dbu = tech.DBU
    placed = hbtarray.kit_unit(layout).cell.pcell_parameters_by_name()
    assert len(lines) == 3
    for line in lines:
        values = dict(word.split("=") for word in line.split() if "=" in word)
        assert (values["le"], values["we"]) == (placed["le"], placed["we"]), line


def test_emitter_needs_exactly_one_window(monkeypatch):
    monkeypatch.setattr(hbtarray, "_kit_cell", lambda layout: layout.create_cell("bare"))
    hbtarray.kit_emitter.cache_clear()
    with pytest.raises(RuntimeError, match="drew 0 emitter windows"):
        hbtarray.kit_emitter()
