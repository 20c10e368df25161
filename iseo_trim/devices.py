import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import tech

_loaded = False


def load_kit():
    """Register the kit's PCell library (SG13_dev) once."""
    global _loaded
    if _loaded:
        return
    base = tech.pdk_root() / "libs.tech/klayout/python"
    for folder in (base, base / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    _loaded = True


def kit_cell(layout, name, **params):
    load_kit()
    text = {key: (value if isinstance(value, (int, str)) else f"{value}u")
            for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", text)
    if cell is None:
        raise ValueError(f"kit has no PCell {name}")
    return cell


def ptap(layout, width, length):
    return kit_cell(layout, "ptap1", w=width, l=length)


def ntap(layout, width, length):
    return kit_cell(layout, "ntap1", w=width, l=length)


# MOS UNIT

@dataclass
class MosUnit:
    """A kit MOS PCell with its fingers' gates strapped on Metal1 below the active."""
    kind: str                     # nmos or pmos
    width: float                  # um, all fingers
    length: float                 # um
    fingers: int = 2
    cell: db.Cell = None
    strips: list = field(default_factory=list)   # (x0, x1) of each S/D Metal1 strip, nm
    gates: list = field(default_factory=list)    # (x0, x1) of each finger, nm
    active: db.Box = None
    gate_bar: db.Box = None       # Metal1 strap over the gate contacts

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    @property
    def finger_width(self):
        return self.width / self.fingers

    def terminal(self, index):
        """Net role of S/D strip index: strips alternate source, drain, source."""
        return "S" if index % 2 == 0 else "D"


def mos_unit(layout, kind, width, length, fingers=2):
    if fingers < 2 or fingers % 2:
        raise ValueError("a unit needs an even number of fingers, so both ends are sources")
    return mos_device(layout, kind, width, length, fingers)


def mos_device(layout, kind, width, length, fingers):
    """Any finger count; strips run source, drain, source and so on from the left."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown MOS kind {kind}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"finger count must be a whole number of 1 or more, got {fingers!r}")
    pcell = kit_cell(layout, kind, w=width, l=length, ng=fingers)
    unit = MosUnit(kind, width, length, fingers)
    name = f"{kind}_unit_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")
    existing = layout.cell(name)
    if existing is not None:
        unit.cell = existing
        _measure(layout, unit, pcell)
        return unit
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    unit.cell = cell
    _measure(layout, unit, pcell)
    _gate_strap(layout, unit)
    _mend_narrow_fingers(layout, unit, pcell)
    return unit


def _measure(layout, unit, pcell):
    active = db.Region(pcell.begin_shapes_rec(tech.layer(layout, "Activ"))).merged()
    unit.active = active.bbox()
    metal = db.Region(pcell.begin_shapes_rec(tech.layer(layout, "Metal1"))).merged()
    strips = [poly.bbox() for poly in metal.each() if poly.bbox().overlaps(unit.active)]
    unit.strips = sorted((box.left, box.right) for box in strips)
    poly = db.Region(pcell.begin_shapes_rec(tech.layer(layout, "GatPoly"))).merged()
    unit.gates = sorted((p.bbox().left, p.bbox().right) for p in poly.each())
    if len(unit.gates) != unit.fingers or len(unit.strips) != unit.fingers + 1:
        raise RuntimeError(f"{unit.kind} PCell drew {len(unit.gates)} gates and "
                           f"{len(unit.strips)} strips for {unit.fingers} fingers")
    bottom = unit.active.bottom
    left, right = _bar_span(unit)
    unit.gate_bar = db.Box(left, bottom - 530, right, bottom - 270)


def _bar_span(unit):
    """Gate bar ends; a short gate's contact is wider than the gate, so the bar reaches past it."""
    reach = 80 + 70
    first, last = unit.gates[0], unit.gates[-1]
    return (min(first[0], (first[0] + first[1]) // 2 - reach),
            max(last[1], (last[0] + last[1]) // 2 + reach))


def _gate_strap(layout, unit):
    """Poly bar under the fingers, one contact per finger, Metal1 over the contacts."""
    cell = unit.cell
    bottom = unit.active.bottom
    poly = tech.layer(layout, "GatPoly")
    cont = tech.layer(layout, "Cont")
    metal = tech.layer(layout, "Metal1")
    left, right = _bar_span(unit)
    cell.shapes(poly).insert(db.Box(left, bottom - 620, right, bottom - 180))
    for left, right in unit.gates:
        centre = (left + right) // 2
        cell.shapes(cont).insert(db.Box(centre - 80, bottom - 480, centre + 80, bottom - 320))
    cell.shapes(metal).insert(unit.gate_bar)


def _mend_narrow_fingers(layout, unit, pcell):
    """Close the gaps at fingers under 0.3 um wide.

    The kit's PCell then narrows the channel inside a wider contact region, so its finger poly
    stops 25 to 75 nm short of the gate strap, and its strip metal 20 nm short of the region's
    top, where the row routing starts. Wider fingers leave nothing to fill."""
    poly, metal1, active = (tech.layer(layout, name) for name in ("GatPoly", "Metal1", "Activ"))
    cell = unit.cell
    strap = db.Region(cell.shapes(poly)).bbox()
    region = db.Region(pcell.begin_shapes_rec(active)).bbox()
    for finger in db.Region(pcell.begin_shapes_rec(poly)).merged().each():
        box = finger.bbox()
        if box.bottom > strap.top:
            cell.shapes(poly).insert(db.Box(box.left, strap.top, box.right, box.bottom))
    for strip in db.Region(pcell.begin_shapes_rec(metal1)).merged().each():
        box = strip.bbox()
        if box.overlaps(region) and box.top < region.top:
            cell.shapes(metal1).insert(db.Box(box.left, box.top, box.right, region.top))
