import klayout.db as db
import pytest

from iseo_trim import netlist, resarray, tech
from iseo_trim.resarray import DUMMIES, ResArray, Resistor

METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def reference(**changes):
    values = dict(name="ref_resistors", width=0.5, length=10.0,
                  groups={"R1": ("VB", "VQ2", 4), "R2A": ("VA", "VSS", 8), "R2B": ("VB", "VSS", 8)},
                  dummy="VSS", rows=1)
    values.update(changes)
    return ResArray(**values)


def draw(array):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell, report = resarray.build(layout, array)
    return layout, cell, report


@pytest.fixture(scope="module", params=[1, 2, 3], ids=["one_row", "two_rows", "three_rows"])
def built(request):
    groups = {"R1": ("VB", "VQ2", 4), "R2A": ("VA", "VSS", 12), "R2B": ("VB", "VSS", 12)}
    return draw(reference(groups=groups, rows=request.param))


# PLACEMENT

def test_each_resistor_is_centred(built):
    _, _, report = built
    half = report.segment.pitch * tech.DBU / 2
    for group, figures in report.figures.items():
        assert figures.offset_um <= half, group


def test_one_row_interleaves_the_resistors():
    report = draw(reference())[2]
    (row,) = report.grid
    assert row == row[::-1]
    assert all(row[i] != row[i + 1] for i in range(len(row) // 2 - 1))


def test_drawn_segments_are_the_sum_and_the_dummies(built):
    layout, cell, report = built
    array = report.array
    drawn = sum(inst.size() for inst in cell.each_inst() if inst.cell.basic_name() == "rppd")
    assert drawn == sum(array.counts().values()) + report.dummies()
    assert len(report.full) == array.rows
    for row in report.full:
        assert row[:DUMMIES] == [None] * DUMMIES and row[-DUMMIES:] == [None] * DUMMIES
    named = [name for row in report.full for name in row if name is not None]
    assert {group: named.count(group) for group in array.groups} == array.counts()


# CONNECTIVITY

def metal_nets(layout, cell):
    flat = layout.dup()
    top = flat.cell(cell.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    regions = [l2n.make_layer(tech.layer(flat, name), name) for name in METALS]
    for region in regions:
        l2n.connect(region)
    for lower, upper in zip(regions, regions[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    metal1, metal2 = regions[0], regions[2]

    def probe(region, point):
        net = l2n.probe_net(region, point)
        assert net is not None, f"no net at {point}"
        return net.cluster_id

    return probe, metal1, metal2


def test_each_chain_is_one_series_path(built):
    layout, cell, report = built
    probe, metal1, metal2 = metal_nets(layout, cell)
    segment = report.segment
    heads = {}
    for r, row in enumerate(report.full):
        for c, name in enumerate(row):
            origin = report.origins[r][c]
            heads[r, c] = (probe(metal1, origin + segment.bottom.center() - db.Point()),
                           probe(metal1, origin + segment.top.center() - db.Point()))
    touches = {}
    for ends in heads.values():
        for net in ends:
            touches[net] = touches.get(net, 0) + 1
    pins = {net: {probe(metal2, box.center()) for box in boxes} for net, boxes in report.terminals.items()}
    assert all(len(nets) == 1 for nets in pins.values())
    pins = {net: nets.pop() for net, nets in pins.items()}
    assert len(set(pins.values())) == len(pins)

    for group, (plus, minus, count) in report.array.groups.items():
        edges = [heads[cell_] for cell_ in report.chains[group]]
        assert len(edges) == count
        here, left = pins[plus], list(edges)
        for step in range(count):
            if step:
                assert touches[here] == 2 and here not in pins.values(), (group, step)
            following = [edge for edge in left if here in edge]
            assert len(following) == 1, (group, step)
            left.remove(following[0])
            bottom, top = following[0]
            here = top if here == bottom else bottom
        assert here == pins[minus] and not left

    for r, row in enumerate(report.full):
        for c, name in enumerate(row):
            if name is None:
                assert heads[r, c] == (pins["VSS"], pins["VSS"])


def test_terminals_sit_on_the_bottom_edge(built):
    _, cell, report = built
    assert report.outline == cell.bbox()
    assert set(report.terminals) == {"VA", "VB", "VQ2", "VSS"}
    for boxes in report.terminals.values():
        assert all(box.bottom == report.outline.bottom for box in boxes)


# NETLIST

def test_resistor_lines():
    folded, split = reference().resistors(), reference().resistors(split=True)
    assert folded[0].line() == "XR1 VB VQ2 VSS rppd w=0.5u l=40u b=0 m=1"
    assert folded[0].nets == ("VB", "VQ2", "VSS")
    assert split[0].line().splitlines() == [
        "XR1_0 VB R1_1 VSS rppd w=0.5u l=10u b=0 m=1",
        "XR1_1 R1_1 R1_2 VSS rppd w=0.5u l=10u b=0 m=1",
        "XR1_2 R1_2 R1_3 VSS rppd w=0.5u l=10u b=0 m=1",
        "XR1_3 R1_3 VQ2 VSS rppd w=0.5u l=10u b=0 m=1",
    ]
    text = netlist.subckt("res_test", ["VA", "VB", "VQ2", "VSS"], folded, "tests")
    assert "XR2B VB VSS VSS rppd w=0.5u l=80u b=0 m=1" in text
    with pytest.raises(AttributeError):
        folded[0].segments = 2


def test_segment_resistance_follows_the_kit():
    assert resarray.segment_ohm(0.5, 20.0) == pytest.approx(10416.68, abs=0.01)


def test_report_text():
    report = draw(reference())[2]
    text = report.text("tests")
    assert text.startswith("# ref_resistors placement, generated by tests; do not edit")
    assert "  dd" + "".join(report.letters()[name] for name in report.grid[0]) + "dd" in text
    assert "dummies: 4, both heads on VSS" in text
    assert "column pitch 0.68 um" in text


# REFUSALS

@pytest.mark.parametrize("changes, message", [
    (dict(groups={"R1": ("VB", "VQ2", 0)}), "1 or more"),
    (dict(groups={"R1": ("VB", "VQ2", 2.0)}), "whole number of segments"),
    (dict(width="0.5"), "width must be a number"),
    (dict(width=None), "width must be a number"),
    (dict(width=0.4), "under the kit's rppd minimum"),
    (dict(length=0.3), "under the kit's rppd minimum"),
    (dict(length=10.0005), "off the 5 nm grid"),
    (dict(groups={"R1": (3, "VQ2", 4)}), "not a net name"),
    (dict(groups={"R1": ("VB", None, 4)}), "not a net name"),
    (dict(groups={7: ("VB", "VQ2", 4)}), "resistor name"),
    (dict(groups={"R1": ("VB", "VB", 4)}), "both ends"),
    (dict(groups={"R1": ("VB", 4)}), r"\(plus net, minus net, segments\)"),
    (dict(groups={}), "non-empty dict"),
    (dict(dummy=0), "dummy net"),
    (dict(rows=0), "rows must be a whole number of 1 or more"),
    (dict(rows=30), "30 rows for 20 segments"),
    (dict(groups={"R1": ("VB", "VQ2", 3), "R2": ("VA", "VSS", 5)}), "R1, R2 have odd segment counts"),
])
def test_garbled_input_is_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        reference(**changes)
