import functools
from dataclasses import dataclass

import klayout.db as db

from . import arrays, devices, guardring, placement, route, tech

PATTERNS = ("common_centroid", "drawing_order")
MODEL = "npn13G2"
STRAP = 325          # nm, Metal1 base-collector strap beside the emitter strip
RISER = route.VIA + 20   # nm, Metal1 collector riser, as wide as a Via1 pad
MARGIN = 1000        # nm, unit rings and spines to the guard ring
SPINE_GAP = 1000     # nm, unit rings to the first spine
LANDING = 1500       # nm, Metal3 terminal beyond the guard ring
BASE_VIA = 20        # nm, Via1 on a base bar below the bar's centre, clear of the emitter plate
EMITTER = (33, 0)    # EmWind, the emitter window the PCell draws


@dataclass(frozen=True)
class Hbt:
    """npn13G2 units in parallel, diode-connected unless a base net is given."""
    name: str
    collector: str
    emitter: str
    substrate: str
    units: int = 1
    base: str = None

    model = MODEL

    @property
    def nets(self):
        return (self.collector, self.base or self.collector, self.emitter, self.substrate)

    def line(self):
        name = self.name if self.name.upper().startswith("X") else f"X{self.name}"
        le, we = kit_emitter()
        line = f"{name} {' '.join(self.nets)} {self.model} Nx=1 le={le:g}u we={we:g}u"
        if self.units != 1:
            line += f" m={self.units}"
        return line


@dataclass
class HbtArray:
    name: str
    emitter: str                # common emitter, substrate, guard ring and dummies
    devices: dict               # device -> (collector, units), or (collector, units, base) for a base of its own
    rows: int = 3
    cols: int = 3
    pattern: str = "common_centroid"
    seed: int = 1
    swaps: int = 400

    def __post_init__(self):
        _check(self)

    def counts(self):
        return {device: value[1] for device, value in self.devices.items()}

    def collector(self, device):
        return self.devices[device][0]

    def base(self, device):
        """The device's own base net, None for a diode-connected one."""
        value = self.devices[device]
        return value[2] if len(value) == 3 else None

    def transistors(self):
        return [Hbt(device, self.collector(device), self.emitter, self.emitter, units, self.base(device))
                for device, units in self.counts().items()]

    def spine_nets(self):
        """Collectors in device order, then bases not yet among them, the emitter last."""
        nets = [self.collector(device) for device in self.devices]
        for device in self.devices:
            base = self.base(device)
            if base is not None and base not in nets and base != self.emitter:
                nets.append(base)
        return nets + [self.emitter]

    def grid(self):
        """Devices' pattern, row 0 at the bottom, None for a dummy."""
        return arrays.grid(self)


# INPUT CHECKS

def _check(array):
    arrays.check_name(array)
    if not isinstance(array.emitter, str) or not array.emitter:
        raise ValueError(f"{array.name}: emitter net must be a non-empty str, got {array.emitter!r}")
    arrays.check_table(array, array.devices, "devices", "device: (net, units) or (collector, units, base)",
                       "device")
    nets = {}
    for device, value in array.devices.items():
        if not isinstance(device, str) or not device:
            raise ValueError(f"{array.name}: device name must be a non-empty str, got {device!r}")
        if not isinstance(value, (tuple, list)) or len(value) not in (2, 3):
            raise ValueError(f"{array.name}: device {device} must be (net, units) or (collector, units, base), "
                             f"got {value!r}")
        net, units = value[:2]
        if len(value) == 3 and (not isinstance(value[2], str) or not value[2]):
            raise ValueError(f"{array.name}: device {device} must be (net, units) or (collector, units, base) "
                             f"with a base net name, got {value!r}")
        if net == array.emitter:
            raise ValueError(f"{array.name}: device {device} has its collector on the emitter net {net}")
        arrays.check_own_net(array, "device", device, net, "net", nets)
        arrays.check_count(array, "device", device, units)
    arrays.check_pattern(array, PATTERNS)


# UNIT

@dataclass(frozen=True)
class Unit:
    """The kit's npn13G2 as drawn, boxes relative to its origin, nm."""
    cell: db.Cell
    collector: db.Box         # Metal1 bar over the collector contacts
    base: db.Box              # Metal1 bar over the base contacts
    emitter: db.Box           # Metal1 strip over the emitter
    plate: db.Box             # Metal2 emitter plate
    ring: db.Box              # outer edge of the PCell's own substrate ring
    hole: db.Box              # inner edge of that ring

    @property
    def pitch_x(self):
        """Neighbours share one side of their substrate rings."""
        return self.ring.right - self.hole.left

    @property
    def pitch_y(self):
        return self.ring.top - self.hole.bottom


def _kit_cell(layout):
    return devices.kit_cell(layout, MODEL, Nx=1)


@functools.cache
def kit_emitter():
    """le and we of the unit as drawn, in um: the emitter window's height and width.

    The kit's LVS takes them from the layout the same way and compares both with the schematic."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    pcell = _kit_cell(layout)
    window = db.Region(pcell.begin_shapes_rec(layout.layer(db.LayerInfo(*EMITTER)))).merged()
    if window.count() != 1:
        raise RuntimeError(f"{MODEL} PCell drew {window.count()} emitter windows, expected one")
    box = window.bbox()
    return round(box.height() * tech.DBU, 6), round(box.width() * tech.DBU, 6)


def kit_unit(layout):
    pcell = _kit_cell(layout)

    def shapes(name):
        return list(db.Region(pcell.begin_shapes_rec(tech.layer(layout, name))).merged().each())

    # EMITTER AND BARS
    plates = shapes("Metal2")
    if len(plates) != 1:
        raise RuntimeError(f"{MODEL} PCell drew {len(plates)} Metal2 shapes, expected one emitter plate")
    metal1 = sorted((polygon.bbox() for polygon in shapes("Metal1")), key=lambda box: box.center().y)
    if len(metal1) != 3 or not metal1[1].contains(plates[0].bbox().center()):
        raise RuntimeError(f"{MODEL} PCell drew Metal1 {metal1}, expected base, emitter and collector bars")
    base, strip, collector = metal1

    # SUBSTRATE RING
    rings = [polygon for polygon in shapes("Activ") if polygon.holes() == 1]
    if len(rings) != 1:
        raise RuntimeError(f"{MODEL} PCell drew {len(rings)} closed Activ rings, expected one")
    ring = rings[0]
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    outer = ring.bbox()
    if (hole.left - outer.left != outer.right - hole.right or
            hole.bottom - outer.bottom != outer.top - hole.top):
        raise RuntimeError(f"{MODEL} PCell ring {outer} around {hole} is not even, so neighbours cannot share it")
    return Unit(pcell, collector, base, strip, plates[0].bbox(), outer, hole)


# TRACKS

@dataclass(frozen=True)
class Tracks:
    """Metal2 track heights above a row's origin, the first one over the collector bar, nm."""
    first: int
    last: int

    def count(self):
        return (self.last - self.first) // route.PITCH + 1

    def y(self, index):
        return self.first + index * route.PITCH


def tracks(unit):
    """Room between a row's emitter plates and the row above for its collector tracks.

    The plates are wide Metal2, so a track keeps Mn.e from them, not Mn.b."""
    half = route.TRACK // 2
    pad = route.VIA // 2 + 50
    wide = tech.nm(tech.rule("Mn_e"))
    first = max(unit.collector.center().y, unit.plate.top + wide + half)
    first = -(-first // tech.GRID) * tech.GRID
    last = min(unit.pitch_y + unit.base.bottom - tech.nm(tech.rule("M1_b")) - pad,
               unit.pitch_y + unit.plate.bottom - wide - half)
    if last < first:
        raise RuntimeError(f"{MODEL} PCell leaves no room for a collector track")
    return Tracks(first, first + (last - first) // route.PITCH * route.PITCH)


# BUILD

@dataclass
class Report:
    array: HbtArray
    grid: list                # devices' pattern as drawn, row 0 at the bottom, None for a dummy
    unit: Unit
    figures: dict
    terminals: dict           # net -> Metal3 landing boxes below the guard ring, nm
    ring: db.Box              # outer edge of the guard ring's active
    outline: db.Box

    def dummies(self):
        return arrays.dummies(self.grid)

    def letters(self):
        return arrays.letters(self.array.devices)

    def origins(self):
        """Each drawn unit's origin and device, None for a dummy."""
        return [((c * self.unit.pitch_x, r * self.unit.pitch_y), name)
                for r, row in enumerate(self.grid) for c, name in enumerate(row)]

    def text(self, generator):
        a = self.array
        u = self.unit
        letters = self.letters()
        lines = arrays.heading(a.name, generator)
        lines.append(f"unit {MODEL} Nx=1 as the kit's PCell draws it, diode-connected unless a base is listed; "
                     f"pitch {u.pitch_x * tech.DBU:.2f} x {u.pitch_y * tech.DBU:.2f} um, "
                     f"neighbours share their substrate rings")
        lines.append(f"pattern {a.pattern} {a.rows} x {a.cols}, seed {a.seed}, {a.swaps} swaps")
        lines.append(f"guard ring: ptap on {a.emitter}, also the substrate tie")
        lines.append(f"terminals on Metal3 below the guard ring at its right end, left to right: "
                     f"{' '.join(self.terminals)}")
        lines.append("")
        lines += arrays.rows(self.grid, letters)
        lines.append(f"dummies: {self.dummies()}, collector, base and emitter on {a.emitter}")
        lines.append("")
        lines.append(f"  {'device':<8} {'letter':<6} {'net':<8} {'units':>5}  {'offset_um':>9}  "
                     f"{'dispersion_um':>13}")
        for device, units in a.counts().items():
            f = self.figures[device]
            lines.append(f"  {device:<8} {letters[device]:<6} {a.collector(device):<8} {units:5d}  "
                         f"{f.offset_um:9.3f}  {f.dispersion_um:13.3f}")
        own = [device for device in a.devices if a.base(device) is not None]
        if own:
            lines.append("")
        for device in own:
            lines.append(f"{device}: base on {a.base(device)}, by a Metal2 line under its row")
        return arrays.closing(lines, self.outline)


def build(layout, array):
    """Draw the array into a new cell; returns the cell and its placement report."""
    _check(array)
    grid = array.grid()
    unit = kit_unit(layout)
    rows, cols = len(grid), len(grid[0])
    px, py = unit.pitch_x, unit.pitch_y
    levels = tracks(unit)

    cell = layout.create_cell(array.name)
    for r in range(rows):
        for c in range(cols):
            cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(c * px, r * py)))
            if grid[r][c] is None or array.base(grid[r][c]) is None:
                _tie(cell, layout, unit, c * px, r * py, grid[r][c] is None)

    # COLLECTOR TRACKS
    # Each unit rises from its collector bar to its net's track in the channel above its row.
    order = array.spine_nets()
    envelope = db.Box(unit.ring.left, unit.ring.bottom,
                      (cols - 1) * px + unit.ring.right, (rows - 1) * py + unit.ring.top)
    spine_x = {net: envelope.right + SPINE_GAP + route.TRACK // 2 + index * route.PITCH
               for index, net in enumerate(order)}
    reach = {net: [] for net in order}
    top = envelope.top
    pad = route.VIA // 2 + 50
    bases = [{array.base(name) for name in row if name and array.base(name)} for row in grid]
    for r, row in enumerate(grid):
        row_nets = [array.collector(device) for device in array.devices if device in row]
        if len(bases[r]) > 1:
            raise ValueError(f"{array.name}: row {r} from the bottom holds devices with bases on "
                             f"{', '.join(sorted(bases[r]))}, but one base line fits under a row")
        room = levels.count() - (1 if r + 1 < rows and bases[r + 1] else 0)
        if len(row_nets) > room:
            raise ValueError(f"{array.name}: row {r} from the bottom holds {len(row_nets)} devices, but only "
                             f"{room} collector tracks fit between rows")
        for index, net in enumerate(row_nets):
            y = r * py + levels.y(index)
            xs = [c * px for c, name in enumerate(row) if name and array.collector(name) == net]
            for x in xs:
                route.vwire(cell, layout, "Metal1", x, r * py + unit.collector.bottom, y + pad, RISER)
                route.via1(cell, layout, x, y)
            route.hwire(cell, layout, "Metal2", min(xs) - route.TRACK // 2, spine_x[net] + route.TRACK // 2, y)
            route.via2(cell, layout, spine_x[net], y)
            reach[net].append(y)
            top = max(top, y + route.TRACK // 2)

    # BASE LINES
    # A base of its own drops from its bar on Metal2 to a line in the top track of the channel
    # below its row, since the emitter plate and the collector bar close the way up.
    for r, row in enumerate(grid):
        for net in bases[r]:
            y = r * py + levels.y(levels.count() - 1) - py
            xs = [c * px for c, name in enumerate(row) if name and array.base(name) == net]
            for x in xs:
                route.via1(cell, layout, x, r * py + unit.base.center().y - BASE_VIA)
                route.vwire(cell, layout, "Metal2", x, y, r * py + unit.base.center().y - BASE_VIA)
            route.hwire(cell, layout, "Metal2", min(xs) - route.TRACK // 2, spine_x[net] + route.TRACK // 2, y)
            route.via2(cell, layout, spine_x[net], y)
            reach[net].append(y)

    # GUARD RING
    inner = db.Box(envelope.left, envelope.bottom, spine_x[array.emitter] + route.TRACK // 2, top)
    inner = inner.enlarged(MARGIN, MARGIN)
    outer = guardring.ring(cell, layout, inner, "ptap")
    ring_x = (inner.left - guardring.WIDTH // 2, inner.right + guardring.WIDTH // 2)

    # EMITTER BUSES
    # A Metal2 bus through each row's emitter plates, tied to the ring at both ends and to the spine.
    plate = unit.plate
    middle = plate.center().y // tech.GRID * tech.GRID
    for r in range(rows):
        route.box(cell, layout, "Metal2", ring_x[0] - pad, r * py + plate.bottom, ring_x[1] + pad,
                  r * py + plate.top)
        for x in ring_x:
            route.via1(cell, layout, x, r * py + middle)
        route.via2(cell, layout, spine_x[array.emitter], r * py + middle)
        reach[array.emitter].append(r * py + middle)

    # SPINES AND TERMINALS
    edge = outer.bottom
    terminals = {}
    for net in order:
        x = spine_x[net]
        route.vwire(cell, layout, "Metal3", x, edge - LANDING, max(reach[net]) + route.TRACK // 2)
        terminals[net] = [db.Box(x - route.TRACK // 2, edge - LANDING, x + route.TRACK // 2, edge)]

    figures = placement.device_figures(placement.unit_centres(grid, px * tech.DBU, py * tech.DBU))
    report = Report(array, grid, unit, figures, terminals, outer, cell.bbox())
    return cell, report


def _tie(cell, layout, unit, x, y, dummy):
    """Base to collector on Metal1 beside the emitter strip; a dummy's emitter too."""
    base, collector, strip = unit.base, unit.collector, unit.emitter
    if dummy:
        route.box(cell, layout, "Metal1", x + min(base.left, collector.left), y + base.bottom,
                  x + max(base.right, collector.right), y + collector.top)
        return

    # The straps are wider than M1.e_w and run along the whole strip, so they keep M1.e from it.
    space = tech.nm(tech.rule("M1_e"))
    if strip.left - space - STRAP < max(base.left, collector.left):
        raise RuntimeError(f"{MODEL} PCell leaves no room for a base strap beside the emitter strip")
    for left in (strip.left - space - STRAP, strip.right + space):
        route.box(cell, layout, "Metal1", x + left, y + base.bottom, x + left + STRAP, y + collector.top)
