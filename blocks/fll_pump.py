import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iseo_trim import guardring, netlist, route, tech  # noqa: E402

GENERATOR = "blocks/fll_pump.py"
PORTS = ["VDD", "VSS", "UP", "DN", "VCTRL", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
BITS = 4

# The reference stands on the left, mirrored top to bottom, so that its IBIAS pin faces the pump's
# across the gap and the strap between them runs straight. The pump's drivers are at its far end.
RING_SPACE = 2.0         # um, reference outline to its guard ring
GAP = 14.0               # um, reference outline to the pump
EDGE = 2.0               # um, pins beyond the cells
RAIL = 1.5               # um, supply straps
UNDER = 3.0              # um, the reference's VDD strap below the pump

# x of the vertical straps, from the reference's outline, on Metal3
STRAPS = {"VSS.reference": 4.2, "VDD.reference": 6.6, "VCTRL": 11.4}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple

    def line(self):
        return f"{self.name} {' '.join(self.nets)} {self.cell}"


def instances():
    trims = tuple(f"TRIM{bit}" for bit in range(BITS))
    return [Instance("XREF", "current_reference", ("VDD", "VSS", "IBIAS") + trims),
            Instance("XPUMP", "charge_pump", ("VDD", "VSS", "UP", "DN", "VCTRL", "IBIAS"))]


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "fll_pump.spice"
    path.write_text(netlist.subckt("fll_pump", PORTS, instances(), GENERATOR))
    return path


# LAYOUT

def _load(layout, path, name):
    """A built cell copied into layout under its own name."""
    source = db.Layout()
    source.read(str(path))
    if source.dbu != layout.dbu:
        raise ValueError(f"{path}: database unit {source.dbu}, not {layout.dbu}")
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise ValueError(f"{path}: top cell is not {name} alone")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def _pins(layout, cell):
    """net -> Metal4 pin box of the cell, in its own frame."""
    boxes = [shape.box for shape in cell.shapes(tech.layer(layout, "Metal4.pin")).each() if shape.is_box()]
    pins = {}
    for shape in cell.shapes(tech.layer(layout, "Metal4.text")).each():
        point = shape.text.trans.disp
        hits = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
        if len(hits) != 1:
            raise ValueError(f"{cell.name}: label {shape.text.string} is on {len(hits)} pin boxes")
        pins[shape.text.string] = hits[0]
    return pins


def _stub(top, layout, pin, x, width=None):
    """Metal4 from a pin at a cell's side to x, as wide as the pin."""
    width = width or pin.height()
    route.hwire(top, layout, "Metal4", pin.left if x < pin.left else pin.right, x, pin.center().y, width)


def _drop(top, layout, x, y0, y1, width):
    """Metal3 strap with a Via3 stack at each end onto the Metal4 there."""
    low, high = sorted((y0, y1))
    route.vwire(top, layout, "Metal3", x, low - 150, high + 150, width)
    for y in (y0, y1):
        for offset in _vias(width):
            route.via3(top, layout, x + offset, y)


def _vias(width):
    count = max(1, (width - 190) // 480 + 1)
    pitch = 480
    first = -(count - 1) * pitch // 2
    return [first + index * pitch for index in range(count)]


def draw(gds):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("fll_pump")
    reference = _load(layout, Path(gds) / "current_reference.gds", "current_reference")
    pump = _load(layout, Path(gds) / "charge_pump.gds", "charge_pump")
    ref_box, pump_box = reference.bbox(), pump.bbox()
    ref_pins, pump_pins = _pins(layout, reference), _pins(layout, pump)

    # PLACEMENT
    ref_trans = db.Trans(db.Trans.M0, 0, ref_box.top + ref_box.bottom)
    placed_ref = ref_box.transformed(ref_trans)
    ref_pins = {net: box.transformed(ref_trans) for net, box in ref_pins.items()}
    x = placed_ref.right + tech.nm(GAP) - pump_box.left
    y = ref_pins["IBIAS"].center().y - pump_pins["IBIAS"].center().y
    pump_trans = db.Trans(x, y)
    placed_pump = pump_box.transformed(pump_trans)
    pump_pins = {net: box.transformed(pump_trans) for net, box in pump_pins.items()}
    top.insert(db.CellInstArray(reference.cell_index(), ref_trans))
    top.insert(db.CellInstArray(pump.cell_index(), pump_trans))

    # GUARD RING
    inner = placed_ref.enlarged(tech.nm(RING_SPACE), tech.nm(RING_SPACE))
    ring = guardring.ring(top, layout, inner, "ptap")

    # IBIAS
    ibias = ref_pins["IBIAS"]
    route.hwire(top, layout, "Metal4", ibias.left, pump_pins["IBIAS"].right, ibias.center().y, ibias.height())

    # STRAPS IN THE GAP
    # The pump's own VSS pin is the star point. The reference's ground comes to it on a strap of its
    # own, so the drivers' edge currents, up to 2 mA at an edge, stay in the pump's rails; with a
    # shared strap of about 6 ohm VCTRL moved by 14 mV against the VSS pin at every edge.
    strap = {name: placed_ref.right + tech.nm(offset) for name, offset in STRAPS.items()}
    rail = tech.nm(RAIL)
    under_y = placed_pump.bottom - tech.nm(UNDER)
    if under_y - rail // 2 < ring.bottom + tech.nm(1.0):
        raise ValueError("no room under the pump for the reference's VDD strap")
    star = pump_pins["VSS"]
    _stub(top, layout, ref_pins["VSS"], strap["VSS.reference"] + rail // 2)
    _drop(top, layout, strap["VSS.reference"], star.center().y, ref_pins["VSS"].center().y, rail)
    _stub(top, layout, star, ring.right - guardring.WIDTH // 2 - 200)
    route.pin(top, layout, "Metal4", "VSS", db.Box(star.left - 1000, star.bottom, star.left, star.top))

    # The guard ring is tied to the star point at the height of the pump's VSS pin.
    ring_x = ring.right - guardring.WIDTH // 2
    route.tap(top, layout, ring_x, star.center().y)
    route.via3(top, layout, ring_x, star.center().y)
    route.box(top, layout, "Metal3", ring_x - 200, star.center().y - 200, ring_x + 200, star.center().y + 200)

    # VDD: the reference's strap runs under the pump to the pump's own pin, where the two meet.
    outline_right = placed_pump.right + tech.nm(EDGE) + tech.nm(2.0)
    riser = placed_pump.right + tech.nm(EDGE)
    _stub(top, layout, ref_pins["VDD"], strap["VDD.reference"] + rail // 2)
    _drop(top, layout, strap["VDD.reference"], under_y, ref_pins["VDD"].center().y, rail)
    route.hwire(top, layout, "Metal4", strap["VDD.reference"] - rail // 2, riser + rail // 2, under_y, rail)
    _drop(top, layout, riser, under_y, pump_pins["VDD"].center().y, rail)
    for net in ("VDD", "UP", "DN"):
        _stub(top, layout, pump_pins[net], outline_right)
        box = pump_pins[net]
        route.pin(top, layout, "Metal4", net, db.Box(box.right, box.bottom, box.right + 1000, box.top))

    # VCTRL leaves upwards, clear of the bias strap.
    vctrl = pump_pins["VCTRL"]
    top_y = ring.top + tech.nm(EDGE)
    _stub(top, layout, vctrl, strap["VCTRL"] - route.TRACK // 2)
    route.vwire(top, layout, "Metal3", strap["VCTRL"], vctrl.center().y - 145, top_y)
    route.via3(top, layout, strap["VCTRL"], vctrl.center().y)
    route.pin(top, layout, "Metal3", "VCTRL", db.Box(strap["VCTRL"] - route.TRACK // 2, top_y - 1000,
                                                    strap["VCTRL"] + route.TRACK // 2, top_y))

    # TRIM inputs on the left
    outline_left = ring.left - tech.nm(EDGE)
    for bit in range(BITS):
        box = ref_pins[f"TRIM{bit}"]
        _stub(top, layout, box, outline_left)
        route.pin(top, layout, "Metal4", f"TRIM{bit}",
                  db.Box(outline_left, box.bottom, outline_left + 1000, box.top))

    placed = {"current_reference": placed_ref, "charge_pump": placed_pump, "guard ring": ring}
    return layout, top, _report(top, placed, ref_pins, pump_pins)


def _report(top, placed, ref_pins, pump_pins):
    um = tech.DBU
    outline = top.bbox()
    lines = [f"# fll_pump placement, generated by {GENERATOR}; do not edit", "",
             f"outline {outline.width() * um:.2f} x {outline.height() * um:.2f} um, "
             f"{outline.area() * um * um:.0f} um2", "",
             "| part | x um | y um | width um | height um | area um2 |", "|---|---|---|---|---|---|"]
    for name, box in placed.items():
        lines.append(f"| {name} | {box.left * um:.2f} | {box.bottom * um:.2f} | {box.width() * um:.2f} | "
                     f"{box.height() * um:.2f} | {box.area() * um * um:.0f} |")
    length = (pump_pins["IBIAS"].left - ref_pins["IBIAS"].right) * um
    lines += ["", f"IBIAS strap {length:.1f} um of Metal4, straight across the gap",
              "The reference is mirrored top to bottom; the guard ring is a ptap ring round it."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="fll_pump schematic netlist and layout")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    out = Path(args.out)
    path = write(out / "views")
    layout, top, report = draw(out / "gds")
    layout.write(str(out / "gds" / "fll_pump.gds"))
    (out / "views" / "fll_pump.placement.txt").write_text(report)
    box = top.bbox()
    print(f"fll_pump: {path}, {box.width() * tech.DBU:.2f} x {box.height() * tech.DBU:.2f} um")


if __name__ == "__main__":
    main()
