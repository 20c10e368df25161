from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import resarray, route, tech

# One grid step. The ring's edges lie on the 5 nm grid, so a centre that falls on a half step
# can miss by 2.5 nm; a real placement fault moves the array by microns.
CENTRING_TOLERANCE = tech.GRID   # nm

# rows.build sets its first spine's centre a ring margin from the rows and hbtarray its first
# spine's edge, so a field that ends at a spine is known to half a Metal3 track.
WIRING_TOLERANCE = route.TRACK // 2   # nm

CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2", "Metal3.text": "Metal3"}


class CheckError(RuntimeError):
    """The check could not read what it needs from the layout."""


@dataclass(frozen=True)
class Finding:
    position: tuple           # um, centre of the unit's active or of the matched array
    nets: tuple
    note: str

    def __str__(self):
        x, y = self.position
        nets = f" {'/'.join(self.nets)}" if self.nets else ""
        return f"({x:.3f}, {y:.3f}) um{nets}: {self.note}"


# READING

def _read(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layout file")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {cell_name}")
    return layout, cell


def _layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype))


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(_layer(layout, name))).merged()


def _inside(region):
    """A point inside the region's first convex piece."""
    for piece in region.decompose_convex_to_region().each():
        points = list(piece.each_point_hull())
        return db.Point(round(sum(p.x for p in points) / len(points)),
                        round(sum(p.y for p in points) / len(points)))
    raise CheckError("no shape to probe")


def _um(layout, point):
    return (round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3))


# ARRAY

@dataclass
class Array:
    ring: db.Polygon          # the guard ring's active
    inner: db.Box             # the ring's inner edge
    rows: list                # matched rows, bottom first, each a list of unit boxes


def _hole_box(poly):
    """Box around every hole of a ring; a well tie across the ring splits its hole in two."""
    box = db.Box()
    for index in range(poly.holes()):
        for point in poly.each_point_hole(index):
            box += point
    return box


def _array(layout, cell):
    """The outermost guard ring that holds units, and the rows of its matched unit.

    A unit is an active island or an rppd body; the ring is found on the active layer."""
    active = _region(layout, cell, "Activ")
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(db.LayerInfo(*resarray.POLYRES)))).merged()
    islands = [poly.bbox() for poly in active.each() if poly.holes() == 0]
    islands += [poly.bbox() for poly in bodies.each()]
    rings = [(poly, _hole_box(poly)) for poly in active.each() if poly.holes() > 0]
    if not rings:
        raise CheckError(f"{cell.name}: no guard ring on the active layer")
    rings = [(poly, inner) for poly, inner in rings if any(island.inside(inner) for island in islands)]
    if not rings:
        raise CheckError(f"{cell.name}: no units inside the guard ring")

    # Unit rings of the kit's npn13G2 stand inside the guard ring and hold units too.
    rings = [(poly, inner) for poly, inner in rings
             if not any(poly.bbox().inside(other) for _, other in rings)]
    if len(rings) > 1:
        raise CheckError(f"{cell.name}: {len(rings)} guard rings hold units, expected one")
    ring, inner = rings[0]
    units = [island for island in islands if island.inside(inner)]

    # ROWS OF THE MATCHED UNIT
    by_row = {}
    for box in units:
        by_row.setdefault(box.bottom, []).append(box)
    unit_size = Counter((box.width(), box.height()) for box in units).most_common(1)[0][0]
    rows = [sorted(row, key=lambda box: box.left) for _, row in sorted(by_row.items())
            if all((box.width(), box.height()) == unit_size for box in row)]
    if not rows:
        raise CheckError(f"{cell.name}: no row of matched units inside the ring")
    return Array(ring, inner, rows)


def _field(layout, cell, array, matched):
    """x span between the ring and the nearest Metal3 standing wholly beside the matched rows."""
    left, right = array.inner.left, array.inner.right
    wiring = _region(layout, cell, "Metal3") & db.Region(array.inner)
    for piece in wiring.each():
        box = piece.bbox()
        if box.right <= matched.left:
            left = max(left, box.right)
        elif box.left >= matched.right:
            right = min(right, box.left)
    return left, right


def array_centring(gds_path, cell_name, tolerance_nm=None, wiring=False):
    """x offset (nm) of the matched rows' centre, dummies included, from the centre of their field.

    The field is the box inside the ring, about which mirror.build centres its array. With wiring
    set, the field ends on each side at the ring or at the Metal3 spines and lanes beside the rows,
    whichever is nearer, since rows.build, hbtarray and resarray draw the ring around the array and
    its wiring. The tolerance defaults to CENTRING_TOLERANCE, or WIRING_TOLERANCE with wiring set.
    Returns the offset and a list of findings, empty when it is within the tolerance."""
    if tolerance_nm is None:
        tolerance_nm = WIRING_TOLERANCE if wiring else CENTRING_TOLERANCE
    layout, cell = _read(gds_path, cell_name)
    array = _array(layout, cell)
    matched = db.Box()
    for row in array.rows:
        for box in row:
            matched += box
    if wiring:
        left, right = _field(layout, cell, array, matched)
        field = "its field between the ring and the wiring"
    else:
        left, right = array.inner.left, array.inner.right
        field = "the ring centre"
    offset = (matched.left + matched.right - left - right) / 2 * layout.dbu * 1000
    findings = []
    if abs(offset) > tolerance_nm:
        findings.append(Finding(_um(layout, matched.center()), (),
                                f"matched array centre is {offset / 1000:.3f} um off {field} in x, "
                                f"over the {tolerance_nm:g} nm tolerance"))
    return offset, findings


# STRIP ROLES

def _extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(_layer(layout, name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, via, upper in (("GatPoly", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2"),
                              ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    for text, metal in LABELS.items():
        l2n.connect(layers[metal], l2n.make_text_layer(_layer(layout, text), text))
    l2n.extract_netlist()
    return l2n, layers


def strip_roles(gds_path, cell_name):
    """Units of the matched rows whose drain (centre) and source (outer) strips share nets.

    Reads the built layout; dummies, with every strip and the gate on the ring's net, are
    skipped. Returns a list of findings, empty when the centre and outer nets never meet."""
    layout, cell = _read(gds_path, cell_name)
    array = _array(layout, cell)

    # Active is left out of the connectivity on purpose: each island would short its own strips.
    cell.flatten(-1, True)
    l2n, layers = _extract(layout, cell)
    metal1 = _region(layout, cell, "Metal1")
    poly = _region(layout, cell, "GatPoly")

    def net(layer, region, where):
        found = l2n.probe_net(layers[layer], _inside(region))
        if found is None:
            raise CheckError(f"{cell.name}: no {layer} net at {where}")
        return found.expanded_name()

    # RAIL
    ring_box = array.ring.bbox()
    side = db.Region(db.Box(ring_box.left, array.inner.bottom, array.inner.left, array.inner.top))
    ring_metal = metal1 & db.Region(array.ring) & side
    if ring_metal.is_empty():
        raise CheckError(f"{cell.name}: the guard ring carries no Metal1")
    rail = net("Metal1", ring_metal, "the guard ring")

    # UNITS
    units = []
    for row in array.rows:
        for box in row:
            island = db.Region(box)
            where = _um(layout, box.center())
            strips = sorted(((metal1 & island) - poly).each(), key=lambda piece: piece.bbox().left)
            nets = tuple(net("Metal1", db.Region(strip), where) for strip in strips)
            gate = net("GatPoly", poly & island, where)
            if gate == rail and all(name == rail for name in nets):
                continue
            if len(nets) != 3:
                raise CheckError(f"{cell.name}: unit at {where} um has {len(nets)} Metal1 strips "
                                 f"over its active, not the three of a two-finger unit")
            units.append((where, nets))
    if not units:
        raise CheckError(f"{cell.name}: every unit in the matched rows is a dummy")
    return role_clashes(units)


def role_clashes(units):
    """Units that put a net in the role it takes less often across the array; a tie flags both.

    units holds (position, (outer, centre, outer)) for each unit."""
    centre, outer = Counter(), Counter()
    for _, nets in units:
        centre[nets[1]] += 1
        for name in {nets[0], nets[-1]}:
            outer[name] += 1
    shared = set(centre) & set(outer)

    findings = []
    for position, nets in units:
        odd = [name for name in shared if name == nets[1] and centre[name] <= outer[name]]
        odd += [name for name in shared if name in (nets[0], nets[-1]) and outer[name] <= centre[name]]
        if odd:
            counts = "; ".join(f"{name} is on the centre strip of {centre[name]} units "
                               f"and the outer strips of {outer[name]}" for name in sorted(set(odd)))
            findings.append(Finding(position, nets, counts))
    return findings


# RING TIES

RING_METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def _metal_nets(layout, cell):
    """Connectivity of Metal1 to Metal4 through their vias; the substrate is left out."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(_layer(layout, name), name) for name in RING_METALS}
    for name in RING_METALS:
        l2n.connect(layers[name])
    for lower, via, upper in zip(RING_METALS[0::2], RING_METALS[1::2], RING_METALS[2::2]):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def _top_pins(layout, cell):
    """Port name -> label position, from the top cell's own Metal4 labels."""
    pins = {}
    for shape in cell.shapes(_layer(layout, "Metal4.text")).each():
        if shape.is_text():
            pins[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return pins


def untied_rings(gds_path, cell_name):
    """Tap rings whose Metal1 reaches the top cell's pin of their rail through no metal path.

    A ptap ring belongs to VSS and an ntap ring to VDD. LVS cannot see a ptap ring that is tied
    only through the substrate, which every other ptap ring shares. Labels inside sub-cells are
    not counted, since a sub-cell's own rail label would name an untied ring."""
    layout, cell = _read(gds_path, cell_name)
    active = _region(layout, cell, "Activ")
    rings = [poly for poly in active.each() if poly.holes() > 0]
    if not rings:
        raise CheckError(f"{cell_name}: no tap ring found")
    pins = _top_pins(layout, cell)
    missing = {"VDD", "VSS"} - set(pins)
    if missing:
        raise CheckError(f"{cell_name}: no Metal4 pin for {', '.join(sorted(missing))}")
    well = _region(layout, cell, "NWell")
    l2n, layers = _metal_nets(layout, cell)
    rails = {name: l2n.probe_net(layers["Metal4"], pins[name]) for name in ("VDD", "VSS")}
    if any(net is None for net in rails.values()):
        raise CheckError(f"{cell_name}: a rail pin's label stands off its Metal4")
    metal = _region(layout, cell, "Metal1")

    findings = []
    for ring in rings:
        rail = "VDD" if not (db.Region(ring) & well).is_empty() else "VSS"
        where = _um(layout, ring.bbox().center())
        on_ring = metal & db.Region(ring)
        if on_ring.is_empty():
            findings.append(Finding(where, (rail,), "the ring has no Metal1"))
            continue
        net = l2n.probe_net(layers["Metal1"], _inside(on_ring))
        if net is None or net.cluster_id != rails[rail].cluster_id:
            findings.append(Finding(where, (rail,), f"the ring's metal does not reach the {rail} pin"))
    return findings, len(rings)
