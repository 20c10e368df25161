import json
import re
from dataclasses import dataclass

import klayout.db as db

from . import arrays, devices, placement, tech
from .netlist import Capacitor

SIDES = ("bottom", "right", "top", "left")      # quarter turns counter-clockwise from the drawn frame
PATTERNS = ("common_centroid", "drawing_order")
ISLAND = 700         # nm, Metal5 island under a top-net TopVia1, holds 2 x 2 Via4
LANDING = 1500       # nm, Metal4 landing beyond the sheet edge
WIRE = 1000          # nm, Metal4 landing and wire width
BRIDGE = 3280        # nm, narrow TopMetal1 bridge, so a group adds little plate over the sheet
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


@dataclass
class CapArray:
    name: str
    unit: float                 # um, square unit side
    bottom: str                 # bottom plate of every unit and dummy, Metal5
    groups: dict                # group -> (top net, units), top plate on TopMetal1
    rows: int                   # groups' grid, without the dummy ring
    cols: int
    ring: bool = True
    pattern: str = "common_centroid"
    seed: int = 1
    swaps: int = 400

    def __post_init__(self):
        _check(self)

    def counts(self):
        return {group: units for group, (_, units) in self.groups.items()}

    def capacitors(self):
        return [Capacitor(group, top, self.bottom, self.unit, self.unit, units)
                for group, (top, units) in self.groups.items()]

    def grid(self):
        """Groups' pattern, row 0 at the bottom, None for an empty cell."""
        return arrays.grid(self)


# INPUT CHECKS

def _check(array):
    arrays.check_name(array)
    if isinstance(array.unit, bool) or not isinstance(array.unit, (int, float)):
        raise ValueError(f"{array.name}: unit must be a number of um, got {array.unit!r}")
    if array.unit < tech.rule("Mim_a") or array.unit ** 2 > tech.rule("Mim_g"):
        raise ValueError(f"{array.name}: unit of {array.unit:g} um is outside the kit's MIM width "
                         f"{tech.rule('Mim_a'):g} um and area {tech.rule('Mim_g'):g} um2")
    if round(array.unit / tech.DBU) % tech.GRID:
        raise ValueError(f"{array.name}: unit of {array.unit:g} um is off the {tech.GRID} nm grid")
    if not isinstance(array.bottom, str) or not array.bottom:
        raise ValueError(f"{array.name}: bottom net must be a non-empty str, got {array.bottom!r}")
    arrays.check_table(array, array.groups, "groups", "group: (top net, units)", "group")
    tops = {}
    for group, value in array.groups.items():
        if not isinstance(group, str) or not group:
            raise ValueError(f"{array.name}: group name must be a non-empty str, got {group!r}")
        if not isinstance(value, (tuple, list)) or len(value) != 2:
            raise ValueError(f"{array.name}: group {group} must be (top net, units), got {value!r}")
        top, units = value
        if top == array.bottom:
            raise ValueError(f"{array.name}: group {group} has its top plate on the bottom net {top}")
        arrays.check_own_net(array, "group", group, top, "top net", tops)
        arrays.check_count(array, "group", group, units)
    arrays.check_pattern(array, PATTERNS)


def _regions(grid, wanted):
    """4-connected regions of the cells whose entry is wanted."""
    rows, cols = len(grid), len(grid[0])
    seen = set()
    regions = []
    for r in range(rows):
        for c in range(cols):
            if grid[r][c] != wanted or (r, c) in seen:
                continue
            region, stack = [], [(r, c)]
            seen.add((r, c))
            while stack:
                i, j = stack.pop()
                region.append((i, j))
                for ni, nj in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                    if 0 <= ni < rows and 0 <= nj < cols and (ni, nj) not in seen and grid[ni][nj] == wanted:
                        seen.add((ni, nj))
                        stack.append((ni, nj))
            regions.append(sorted(region))
    return regions


def _check_joins(array, full):
    for group in array.groups:
        parts = _regions(full, group)
        if len(parts) > 1:
            raise ValueError(f"{array.name}: group {group} falls into {len(parts)} separate parts; groups "
                             f"must be contiguous, since no channel routing is built between them")
    for region in _regions(full, None):
        if len(region) == 1:
            r, c = region[0]
            if array.ring:
                r, c = r - 1, c - 1
            raise ValueError(f"{array.name}: empty cell at row {r} from the bottom, col {c} has no dummy "
                             f"neighbour, so its top plate cannot be tied to {array.bottom}; fill the grid "
                             f"or move the gap to its edge")


# KIT VALUES

def kit_value(name):
    """A value such as cmim_caspec '1.5m' from the kit's PCell technology file, in SI units."""
    path = tech.pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    with open(path) as handle:
        params = json.load(handle)["techParams"]
    if name not in params:
        raise KeyError(f"the kit's technology file has no value {name}")
    text = str(params[name]).strip()
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in SI:
        raise ValueError(f"cannot read kit value {name} = {text!r}")
    return float(match.group(1)) * SI[match.group(2).lower()]


def unit_fF(unit):
    """Kit capacitance of one square unit: area and perimeter terms."""
    area = kit_value("cmim_caspec") * 1e3            # F/m2 to fF/um2
    perimeter = kit_value("cmim_cpspec") * 1e9       # F/m to fF/um
    return area * unit * unit + perimeter * 4 * unit


# GEOMETRY

@dataclass(frozen=True)
class Rules:
    """Unit cell as the kit's PCell draws it and the spacings that follow from it, nm."""
    unit: int
    top: db.Box               # PCell TopMetal1 relative to its MIM at (0, 0)
    top_out: int              # how far that TopMetal1 reaches past the MIM, negative when inset
    enclosure: int            # PCell Metal5 beyond the MIM
    gap: int                  # MIM to MIM inside the array
    escape: int               # grid to ring on the terminal side
    space5: int               # Metal5 island to the sheet
    tab_bottom: int           # group tab below the exit unit's MIM, negative

    @property
    def pitch(self):
        return self.unit + self.gap


def _measure(layout, pcell, unit):
    def box(name):
        return db.Region(pcell.begin_shapes_rec(tech.layer(layout, name))).bbox()

    mim, metal5, top = box("MIM"), box("Metal5"), box("TopMetal1")
    if mim != db.Box(0, 0, unit, unit):
        raise RuntimeError(f"cmim PCell drew its MIM at {mim}, expected 0,0;{unit},{unit}")
    enclosure = min(-metal5.left, -metal5.bottom, metal5.right - unit, metal5.top - unit)
    if enclosure < tech.nm(tech.rule("Mim_c")):
        raise RuntimeError(f"cmim PCell encloses its MIM by {enclosure} nm of Metal5, under Mim_c")
    if min(top.width(), top.height()) < tech.nm(tech.rule("TM1_a")):
        raise ValueError(f"at a {unit / 1000:g} um unit the kit's cmim PCell draws its TopMetal1 "
                         f"{min(top.width(), top.height()) / 1000:g} um wide, under TM1_a; use a larger unit")

    # inner gap
    # A dummy tie's TopVia1 sits in the gap, kept Mim_d clear of the MIM on either side.
    top_out = max(-top.left, -top.bottom, top.right - unit, top.top - unit)
    gap = max(tech.nm(tech.rule("Mim_b")),
              tech.nm(tech.rule("TM1_b")) + 2 * top_out,
              tech.nm(tech.rule("TV1_a")) + 2 * tech.nm(tech.rule("Mim_d")))

    # terminal stack below the exit unit
    space5 = _metal5_space(ISLAND)
    island_top = -(enclosure + space5)
    via_bottom = island_top - tech.nm(tech.rule("TV1_c")) - tech.nm(tech.rule("TV1_a"))
    tab_bottom = via_bottom - tech.nm(tech.rule("TV1_d"))

    # ring gap: tab to ring TopMetal1, tab to ring MIM, hole to ring Metal5
    escape = max(gap,
                 tech.nm(tech.rule("TM1_b")) + (top.top - unit) - tab_bottom,
                 tech.nm(tech.rule("Mim_e")) - tab_bottom,
                 ISLAND - island_top + space5 + enclosure)
    return Rules(unit, top, top_out, enclosure, gap, escape, space5, tab_bottom)


def _metal5_space(run):
    """Mn.b, or Mn.e once the run along the wide sheet passes Mn_e_cr."""
    if run > tech.nm(tech.rule("Mn_e_cr")):
        return max(tech.nm(tech.rule("Mn_b")), tech.nm(tech.rule("Mn_e")))
    return tech.nm(tech.rule("Mn_b"))


def _turn(grid):
    """A quarter turn clockwise, row 0 at the bottom."""
    rows, cols = len(grid), len(grid[0])
    turned = [[None] * rows for _ in range(cols)]
    for r in range(rows):
        for c in range(cols):
            turned[cols - 1 - c][r] = grid[r][c]
    return turned


def _with_ring(grid):
    cols = len(grid[0])
    return [[None] * (cols + 2)] + [[None] + list(row) + [None] for row in grid] + [[None] * (cols + 2)]


def _snap(value):
    return value // tech.GRID * tech.GRID


# BUILD

@dataclass
class Report:
    array: CapArray
    side: str
    grid: list                # groups' pattern as drawn, row 0 at the bottom
    full: list                # with the ring, None for a dummy
    rules: Rules
    unit_fF: float
    figures: dict
    terminals: dict           # net -> Metal4 landing boxes, nm
    outline: db.Box

    def dummies(self):
        return arrays.dummies(self.full)

    def letters(self):
        return arrays.letters(self.array.groups)

    def text(self, generator):
        a = self.array
        r = self.rules
        letters = self.letters()
        lines = arrays.heading(a.name, generator)
        lines.append(f"unit cap_cmim {a.unit:g} x {a.unit:g} um, pitch {r.pitch * tech.DBU:.2f} um "
                     f"(MIM gap {r.gap * tech.DBU:.2f} um)")
        lines.append(f"pattern {a.pattern} {a.rows} x {a.cols}, seed {a.seed}, {a.swaps} swaps")
        ring = (f"yes, {r.escape * tech.DBU:.2f} um from the grid on the {self.side} side for the "
                f"terminal stacks" if a.ring else "no")
        lines.append(f"dummy ring: {ring}")
        lines.append(f"terminals on Metal4, {self.side} side")
        lines.append("")
        lines += arrays.rows(self.full, letters)
        lines.append(f"dummies: {self.dummies()}, both plates on {a.bottom}")
        lines.append(f"unit capacitance {self.unit_fF:.1f} fF from the kit's cmim_caspec and cmim_cpspec")
        lines.append("")
        lines.append(f"  {'group':<8} {'letter':<6} {'top':<8} {'units':>5}  {'C_fF':>9}  {'offset_um':>9}  "
                     f"{'dispersion_um':>13}  {'linear_um':>9}  {'quadratic_um2':>13}")
        for group, (top, units) in a.groups.items():
            f = self.figures[group]
            lines.append(f"  {group:<8} {letters[group]:<6} {top:<8} {units:5d}  {units * self.unit_fF:9.1f}  "
                         f"{f.offset_um:9.3f}  {f.dispersion_um:13.3f}  {f.linear_um:9.3f}  "
                         f"{f.quadratic_um2:13.3f}")
        return arrays.closing(lines, self.outline)


def build(layout, array, side="bottom"):
    """Draw the array into a new cell; returns the cell and its placement report."""
    if side not in SIDES:
        raise ValueError(f"{array.name}: side must be one of {', '.join(SIDES)}, got {side!r}")
    _check(array)
    grid = array.grid()
    full = _with_ring(grid) if array.ring else [list(row) for row in grid]
    _check_joins(array, full)

    # DRAWN FRAME
    # Everything is drawn with the terminals at the bottom, then the cell is turned to the side asked for.
    turns = SIDES.index(side)
    drawn = full
    for _ in range(turns):
        drawn = _turn(drawn)
    first = 1 if array.ring else 0
    exits = _exits(array, drawn[first], side)
    if len(drawn[0]) < 2:
        raise ValueError(f"{array.name}: a single column along the {side} side leaves no gap for the "
                         f"{array.bottom} landing; turn the ring on or choose another side")

    unit = tech.nm(array.unit)
    pcell = devices.kit_cell(layout, "cmim", w=float(array.unit), l=float(array.unit))
    rules = _measure(layout, pcell, unit)
    cell = layout.create_cell(array.name)
    rows, cols = len(drawn), len(drawn[0])
    xs = [c * rules.pitch for c in range(cols)]
    lift = rules.escape - rules.gap if array.ring else 0
    ys = [r * rules.pitch + (lift if r >= first else 0) for r in range(rows)]
    for r in range(rows):
        for c in range(cols):
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(xs[c], ys[r])))

    _bridges(cell, layout, drawn, xs, ys, rules)
    sheet = db.Box(xs[0] - rules.enclosure, ys[0] - rules.enclosure,
                   xs[-1] + unit + rules.enclosure, ys[-1] + unit + rules.enclosure)
    terminals = _terminals(cell, layout, array, exits, xs, ys[first], sheet, rules)

    # TURN TO THE SIDE
    turn = db.Trans(turns, False, 0, 0)
    box = cell.bbox().transformed(turn)
    placed = db.Trans(-box.left, -box.bottom) * turn
    cell.transform(placed)
    terminals = {net: [b.transformed(placed) for b in boxes] for net, boxes in terminals.items()}
    outline = cell.bbox()

    pitch_um = rules.pitch * tech.DBU
    figures = placement.device_figures(placement.unit_centres(grid, pitch_um, pitch_um))
    report = Report(array, side, grid, full, rules, unit_fF(array.unit), figures, terminals, outline)
    return cell, report


def _exits(array, row, side):
    """Column of each group's exit unit in the grid row that faces the terminals."""
    exits = {}
    for group in array.groups:
        columns = [c for c, name in enumerate(row) if name == group]
        if not columns:
            raise ValueError(f"{array.name}: group {group} has no unit on the {side} edge of the grid, so "
                             f"its top plate cannot reach a {side} terminal; no channel routing is built, "
                             f"choose another side or pattern")
        middle = (columns[0] + columns[-1]) / 2
        exits[group] = min(columns, key=lambda c: (abs(c - middle), c))
    return exits


def _bridges(cell, layout, drawn, xs, ys, rules):
    """TopMetal1 across the gap between neighbours of one group or two dummies; TopVia1 under dummy bridges."""
    top = tech.layer(layout, "TopMetal1")
    via = tech.layer(layout, "TopVia1")
    size = tech.nm(tech.rule("TV1_a"))
    step = size + tech.nm(tech.rule("TV1_b"))
    margin = tech.nm(tech.rule("TV1_d"))
    t = rules.top
    rows, cols = len(drawn), len(drawn[0])

    def along(low, high, dummy):
        if dummy:
            return low, high
        half = min(BRIDGE, high - low) // 2
        centre = _snap((low + high) // 2)
        return centre - half, centre + half

    def vias(across, low, high):
        """TopVia1 column centred in the gap, TV1_d inside the bridge's ends."""
        count = (high - low - 2 * margin - size) // step + 1
        start = _snap((low + high - (count - 1) * step - size) // 2)
        return [start + k * step for k in range(count)], _snap(across - size // 2)

    for r in range(rows):
        for c in range(cols):
            name = drawn[r][c]
            dummy = name is None
            if c + 1 < cols and drawn[r][c + 1] == name:
                low, high = along(ys[r] + t.bottom, ys[r] + t.top, dummy)
                cell.shapes(top).insert(db.Box(xs[c] + t.right, low, xs[c + 1] + t.left, high))
                if dummy:
                    starts, x = vias((xs[c] + rules.unit + xs[c + 1]) // 2, low, high)
                    for y in starts:
                        cell.shapes(via).insert(db.Box(x, y, x + size, y + size))
            if r + 1 < rows and drawn[r + 1][c] == name:
                low, high = along(xs[c] + t.left, xs[c] + t.right, dummy)
                cell.shapes(top).insert(db.Box(low, ys[r] + t.top, high, ys[r + 1] + t.bottom))
                if dummy:
                    starts, y = vias((ys[r] + rules.unit + ys[r + 1]) // 2, low, high)
                    for x in starts:
                        cell.shapes(via).insert(db.Box(x, y, x + size, y + size))


def _via4_block(cell, layout, x, y):
    """2 x 2 Via4 centred on (x, y)."""
    size = tech.nm(tech.rule("Vn_a"))
    step = size + tech.nm(tech.rule("Vn_b"))
    left, bottom = _snap(x - (size + step) // 2), _snap(y - (size + step) // 2)
    layer = tech.layer(layout, "Via4")
    for dx in (0, step):
        for dy in (0, step):
            cell.shapes(layer).insert(db.Box(left + dx, bottom + dy, left + dx + size, bottom + dy + size))


def _terminals(cell, layout, array, exits, xs, grid_y, sheet, rules):
    """Top-net stacks under each group's exit unit and bottom-net landings, all to Metal4 below the sheet."""
    metal4 = tech.layer(layout, "Metal4")
    metal5 = tech.layer(layout, "Metal5")
    edge = sheet.bottom
    outer = edge - LANDING
    cover = tech.nm(tech.rule("Vn_c1"))
    holes = db.Region()
    terminals = {}

    # TOP NETS
    # The stack sits below the exit unit's Metal5: outside the sheet without a ring, in a hole of the
    # sheet between the grid and the ring with one.
    tv1 = tech.nm(tech.rule("TV1_a"))
    strap = tech.nm(tech.rule("TM1_a"))
    for group, column in exits.items():
        net = array.groups[group][0]
        x = _snap(xs[column] + rules.unit // 2)
        island_top = grid_y - rules.enclosure - rules.space5
        island = db.Box(x - ISLAND // 2, island_top - ISLAND, x + ISLAND // 2, island_top)
        cell.shapes(metal5).insert(island)
        holes.insert(island.enlarged(rules.space5, rules.space5))
        via_top = island_top - tech.nm(tech.rule("TV1_c"))
        cell.shapes(tech.layer(layout, "TopVia1")).insert(
            db.Box(x - tv1 // 2, via_top - tv1, x + tv1 // 2, via_top))
        cell.shapes(tech.layer(layout, "TopMetal1")).insert(
            db.Box(x - strap // 2, grid_y + rules.tab_bottom, x + strap // 2, grid_y + rules.top.bottom + strap))
        _via4_block(cell, layout, x, island.center().y)
        cell.shapes(metal4).insert(db.Box(x - WIRE // 2, outer, x + WIRE // 2, island_top))
        terminals[net] = [db.Box(x - WIRE // 2, outer, x + WIRE // 2, min(edge, island_top))]

    # BOTTOM NET
    # Landings under the first and last gap of the outer row, which no exit unit faces.
    gaps = sorted({0, len(xs) - 2})
    span = 2 * tech.nm(tech.rule("Vn_a")) + tech.nm(tech.rule("Vn_b"))
    landings = []
    for c in gaps:
        x = _snap((xs[c] + rules.unit + xs[c + 1]) // 2)
        _via4_block(cell, layout, x, edge + cover + span // 2)
        cell.shapes(metal4).insert(db.Box(x - WIRE // 2, outer, x + WIRE // 2, edge + 2 * cover + span))
        landings.append(db.Box(x - WIRE // 2, outer, x + WIRE // 2, edge))
    terminals[array.bottom] = landings

    # SHEET
    cell.shapes(metal5).insert(db.Region(sheet) - holes)
    return terminals

