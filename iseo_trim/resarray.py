import math
from dataclasses import dataclass, field

import klayout.db as db

from . import arrays, devices, guardring, placement, route, tech
from .caparray import kit_value

DUMMIES = 2          # dummy segments at each end of a row
SIDES = ("bottom", "top")
FIRST = route.PITCH // 2      # nm, head edge to the first track
STUB = 210           # nm, Metal1 stub from a head, as wide as a Via1 pad
ROW_GAP = 1200       # nm, least head to head gap between rows
CLEARANCE = 800      # nm, array to the tap ring
TAIL = 1000          # nm, terminal length below the ring
PAD = 145            # nm, via pad beyond its centre
POLYRES = (128, 0)   # resistor body marker the PCell draws


@dataclass(frozen=True)
class Resistor:
    """rppd segments of one width and length in series; bulk is the substrate."""
    name: str
    plus: str
    minus: str
    bulk: str
    width: float         # um
    length: float        # um, one segment
    segments: int = 1
    split: bool = False  # one line per segment, with inner nets NAME_1 and on

    model = "rppd"

    @property
    def nets(self):
        return (self.plus, self.minus, self.bulk)

    @property
    def total_length(self):
        return round(self.length * self.segments, 6)

    def line(self):
        """The chain as one kit line of the total length, or segment by segment.

        LVS merges the series segments either way. Only the split form keeps a head transition
        per segment, about 140 ohm at 0.5 um, so it simulates as the extracted layout does."""
        name = self.name if self.name.upper().startswith("X") else f"X{self.name}"
        if not self.split:
            return (f"{name} {self.plus} {self.minus} {self.bulk} {self.model} w={self.width:g}u "
                    f"l={self.total_length:g}u b=0 m=1")
        nodes = [self.plus] + [f"{self.name}_{k}" for k in range(1, self.segments)] + [self.minus]
        return "\n".join(f"{name}_{k} {nodes[k]} {nodes[k + 1]} {self.bulk} {self.model} w={self.width:g}u "
                         f"l={self.length:g}u b=0 m=1" for k in range(self.segments))


@dataclass
class ResArray:
    name: str
    width: float                # um, segment width
    length: float               # um, segment length
    groups: dict                # resistor -> (plus net, minus net, segments)
    dummy: str = "VSS"          # dummies, the tap ring and every segment's bulk
    rows: int = 1
    seed: int = 1
    swaps: int = 400

    def __post_init__(self):
        _check(self)

    def counts(self):
        return {group: segments for group, (_, _, segments) in self.groups.items()}

    def resistors(self, split=False):
        return [Resistor(group, plus, minus, self.dummy, self.width, self.length, segments, split)
                for group, (plus, minus, segments) in self.groups.items()]

    def sequence(self):
        """One row, mirror symmetric, from the common-centroid generator."""
        total = sum(self.counts().values())
        return placement.common_centroid(self.counts(), 1, total, self.seed, self.swaps)[0]

    def grid(self):
        """The sequence folded row by row, row 0 at the bottom; None pads the first and last rows."""
        sequence = self.sequence()
        cols = -(-len(sequence) // self.rows)
        pad = self.rows * cols - len(sequence)
        sequence = [None] * (pad // 2) + sequence + [None] * (pad - pad // 2)
        return [sequence[r * cols:(r + 1) * cols] for r in range(self.rows)]


# INPUT CHECKS

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _net(value):
    return isinstance(value, str) and value != "" and not any(ch.isspace() for ch in value)


def _check(array):
    arrays.check_name(array)
    for key, minimum in (("width", "rppd_minW"), ("length", "rppd_minL")):
        value = getattr(array, key)
        if not _number(value):
            raise ValueError(f"{array.name}: {key} must be a number of um, got {value!r}")
        least = kit_value(minimum) * 1e6
        if value < least - 1e-9:
            raise ValueError(f"{array.name}: {key} of {value:g} um is under the kit's rppd minimum {least:g} um")
        if round(value / tech.DBU) % tech.GRID or abs(value / tech.DBU - round(value / tech.DBU)) > 1e-6:
            raise ValueError(f"{array.name}: {key} of {value:g} um is off the {tech.GRID} nm grid")
    if not _net(array.dummy):
        raise ValueError(f"{array.name}: dummy net must be a net name, got {array.dummy!r}")
    for key, least in (("rows", 1), ("seed", 0), ("swaps", 0)):
        value = getattr(array, key)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{array.name}: {key} must be a whole number of {least} or more, got {value!r}")
    arrays.check_table(array, array.groups, "groups", "resistor: (plus net, minus net, segments)", "resistor")
    for group, value in array.groups.items():
        if not _net(group):
            raise ValueError(f"{array.name}: resistor name must be a non-empty str, got {group!r}")
        if not isinstance(value, (tuple, list)) or len(value) != 3:
            raise ValueError(f"{array.name}: resistor {group} must be (plus net, minus net, segments), "
                             f"got {value!r}")
        plus, minus, segments = value
        for net in (plus, minus):
            if not _net(net):
                raise ValueError(f"{array.name}: resistor {group} has net {net!r}, not a net name")
        if plus == minus:
            raise ValueError(f"{array.name}: resistor {group} has both ends on {plus}")
        arrays.check_count(array, "resistor", group, segments, "segments")
    odd = [group for group, count in array.counts().items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{array.name}: {', '.join(odd)} have odd segment counts; a mirror-symmetric row "
                         f"takes one at most")
    if array.rows > sum(array.counts().values()):
        raise ValueError(f"{array.name}: {array.rows} rows for {sum(array.counts().values())} segments")


# KIT VALUES

def segment_ohm(width, length):
    """Kit nominal of one straight rppd segment: body over the effective width and two head transitions."""
    sheet = kit_value("rppdG2_rspec")
    delta = kit_value("rppdG2_lwd") * 1e6          # um
    head = kit_value("rppd_rzspec") * 1e6          # ohm um
    return length / (width + delta) * sheet + 2 * head / width


# ROUTING PLAN
# A strap runs on a Metal2 track in the zone above or below its row, with a Metal1 stub from each
# head; stubs stand at their own columns, so tracks of several chains stack without crossing.
# Chains that change rows, and terminals, drop to Metal3 lanes beside the array.

@dataclass
class Lane:
    node: object
    side: str                   # left or right
    ys: list = field(default_factory=list)
    terminal: bool = False
    x: int = 0


@dataclass
class Run:
    node: object                # internal node (resistor, index) or a net name
    row: int
    side: str                   # bottom or top of the row
    cols: list
    toward: str = None          # left or right, to a lane or the ring
    lane: Lane = None
    track: int = 0


def _chains(full):
    """Each resistor's cells in series order: rows in turn, every other row walked right to left."""
    chains = {}
    for r, row in enumerate(full):
        cols = range(len(row)) if r % 2 == 0 else reversed(range(len(row)))
        for c in cols:
            if row[c] is not None:
                chains.setdefault(row[c], []).append((r, c))
    return chains


def _plan(array, full, chains):
    cols = len(full[0])

    def nearer(*columns):
        return "left" if sum(columns) / len(columns) < (cols - 1) / 2 else "right"

    runs, lanes = [], []

    def tie(node, row, side, column):
        if node == array.dummy:
            runs.append(Run(node, row, side, [column], nearer(column)))
            return
        lane = Lane(node, nearer(column), terminal=True)
        lanes.append(lane)
        runs.append(Run(node, row, side, [column], lane.side, lane))

    for group, cells in chains.items():
        plus, minus, _ = array.groups[group]
        tie(plus, cells[0][0], "bottom", cells[0][1])
        for index in range(len(cells) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            (r1, c1), (r2, c2) = cells[index], cells[index + 1]
            node = (group, index + 1)
            if r1 == r2:
                runs.append(Run(node, r1, side, [c1, c2]))
                continue
            lane = Lane(node, nearer(c1, c2))
            lanes.append(lane)
            runs.append(Run(node, r1, side, [c1], lane.side, lane))
            runs.append(Run(node, r2, side, [c2], lane.side, lane))
        last = "top" if (len(cells) - 1) % 2 == 0 else "bottom"
        tie(minus, cells[-1][0], last, cells[-1][1])

    for r, row in enumerate(full):
        for c, name in enumerate(row):
            if name is None:
                for side in SIDES:
                    runs.append(Run(array.dummy, r, side, [c], nearer(c)))
    return runs, lanes


def _stack(items, span, gap=0):
    """Greedy slots: items of different nodes in one slot keep gap apart, items of one node may overlap."""
    slots = []
    for item in sorted(items, key=lambda item: span(item)):
        low, high = span(item)
        for index, taken in enumerate(slots):
            if all(node == item.node or high + gap <= other_low or other_high + gap <= low
                   for other_low, other_high, node in taken):
                break
        else:
            index = len(slots)
            slots.append([])
        slots[index].append((low, high, item.node))
        yield item, index


def _snap(value):
    return value // tech.GRID * tech.GRID


def _column_span(run):
    low = -math.inf if run.toward == "left" else min(run.cols)
    high = math.inf if run.toward == "right" else max(run.cols)
    return low, high


# GEOMETRY

@dataclass(frozen=True)
class Segment:
    """The kit's rppd cell as drawn at origin (0, 0), nm."""
    width: int
    length: int
    bottom: db.Box              # head Metal1
    top: db.Box
    outline: db.Box
    pitch: int                  # column pitch


def _measure(layout, pcell, width, length):
    metal = db.Region(pcell.begin_shapes_rec(tech.layer(layout, "Metal1"))).merged()
    heads = sorted((poly.bbox() for poly in metal.each()), key=lambda box: box.bottom)
    body = db.Region(pcell.begin_shapes_rec(layout.layer(db.LayerInfo(*POLYRES)))).bbox()
    if len(heads) != 2 or body != db.Box(0, 0, width, length):
        raise RuntimeError(f"rppd PCell drew {len(heads)} heads and body {body}, expected 2 and "
                           f"0,0;{width},{length}")
    bottom, top = heads
    space = max(tech.nm(kit_value("rppd_minPS") * 1e6), tech.nm(tech.rule("Gat_b")))
    pitch = max(width + space, bottom.width() + tech.nm(tech.rule("M1_b")))
    pitch = -(-pitch // tech.GRID) * tech.GRID
    return Segment(width, length, bottom, top, pcell.bbox(), pitch)


# BUILD

@dataclass
class Report:
    array: ResArray
    grid: list                  # groups' pattern, row 0 at the bottom, None pads
    full: list                  # with the end dummies, None for a dummy
    segment: Segment
    row_pitch: int              # nm
    origins: list               # PCell origin of every cell of full, nm
    chains: dict                # resistor -> (row, col) in series order
    segment_ohm: float
    figures: dict
    terminals: dict             # net -> Metal2 boxes at the bottom edge, nm
    outline: db.Box
    lanes: int = 0

    def dummies(self):
        return arrays.dummies(self.full)

    def letters(self):
        return arrays.letters(self.array.groups)

    def text(self, generator):
        a = self.array
        s = self.segment
        letters = self.letters()
        lines = arrays.heading(a.name, generator)
        lines.append(f"segment rppd {a.width:g} x {a.length:g} um, b = 0, column pitch "
                     f"{s.pitch * tech.DBU:.2f} um, row pitch {self.row_pitch * tech.DBU:.2f} um")
        lines.append(f"pattern common_centroid in one row, folded into {a.rows} row(s), seed {a.seed}, "
                     f"{a.swaps} swaps; chains run row by row, every other row right to left")
        lines.append(f"straps on Metal2 tracks above and below the heads, {self.lanes} Metal3 lane(s) beside "
                     f"the rows; ptap ring on {a.dummy}; terminals on Metal2, bottom side")
        lines.append("")
        lines += arrays.rows(self.full, letters, gap="")
        lines.append(f"dummies: {self.dummies()}, both heads on {a.dummy}")
        lines.append(f"segment resistance {self.segment_ohm:.1f} ohm from the kit's rppdG2_rspec, rppdG2_lwd "
                     f"and rppd_rzspec")
        lines.append("")
        lines.append(f"  {'resistor':<8} {'letter':<6} {'plus':<8} {'minus':<8} {'segments':>8}  "
                     f"{'R_kohm':>9}  {'offset_um':>9}  {'dispersion_um':>13}")
        for group, (plus, minus, segments) in a.groups.items():
            f = self.figures[group]
            lines.append(f"  {group:<8} {letters[group]:<6} {plus:<8} {minus:<8} {segments:8d}  "
                         f"{segments * self.segment_ohm / 1e3:9.2f}  {f.offset_um:9.3f}  {f.dispersion_um:13.3f}")
        return arrays.closing(lines, self.outline)


def build(layout, array):
    """Draw the array into a new cell; returns the cell and its placement report."""
    _check(array)
    grid = array.grid()
    full = [[None] * DUMMIES + list(row) + [None] * DUMMIES for row in grid]
    rows, cols = len(full), len(full[0])
    chains = _chains(full)

    width, length = tech.nm(array.width), tech.nm(array.length)
    pcell = devices.kit_cell(layout, "rppd", w=float(array.width), l=float(array.length), b=0)
    segment = _measure(layout, pcell, width, length)
    runs, lanes = _plan(array, full, chains)

    # TRACKS
    depth = {}
    for r in range(rows):
        for side in SIDES:
            zone = [run for run in runs if (run.row, run.side) == (r, side)]
            for run, track in _stack(zone, _column_span, 1):
                run.track = track
            depth[r, side] = 1 + max((run.track for run in zone), default=-1)

    # ROWS
    gaps = [(depth[r, "top"] + depth[r + 1, "bottom"]) * route.PITCH for r in range(rows - 1)]
    row_pitch = segment.top.top - segment.bottom.bottom + max([ROW_GAP] + gaps)
    xs = [c * segment.pitch for c in range(cols)]
    ys = [r * row_pitch for r in range(rows)]
    centre_x = _snap(width // 2)

    def track_y(row, side, track):
        if side == "bottom":
            return ys[row] + segment.bottom.bottom - FIRST - track * route.PITCH
        return ys[row] + segment.top.top + FIRST + track * route.PITCH

    # LANES
    for run in runs:
        if run.lane is not None:
            run.lane.ys.append(track_y(run.row, run.side, run.track))
    low = min([segment.outline.bottom] + [track_y(0, "bottom", depth[0, "bottom"] - 1) - route.TRACK // 2])
    high = max([ys[-1] + segment.outline.top] +
               [track_y(rows - 1, "top", depth[rows - 1, "top"] - 1) + route.TRACK // 2])
    via_y = low - CLEARANCE - guardring.WIDTH - CLEARANCE // 2

    def lane_span(lane):
        ends = lane.ys + ([via_y] if lane.terminal else [])
        return min(ends) - PAD, max(ends) + PAD

    count = {}
    for side in ("left", "right"):
        placed = list(_stack([lane for lane in lanes if lane.side == side], lane_span,
                             tech.nm(tech.rule("Mn_b"))))
        for lane, index in placed:
            lane.x = (xs[0] + centre_x - segment.pitch - index * route.PITCH if side == "left"
                      else xs[-1] + centre_x + segment.pitch + index * route.PITCH)
        count[side] = 1 + max([index for _, index in placed], default=-1)

    left = min([xs[0] + segment.outline.left] + [lane.x - route.TRACK // 2 for lane in lanes])
    right = max([xs[-1] + segment.outline.right] + [lane.x + route.TRACK // 2 for lane in lanes])
    inner = db.Box(left, low, right, high).enlarged(CLEARANCE, CLEARANCE)

    # DRAW
    cell = layout.create_cell(array.name)
    for r in range(rows):
        for c in range(cols):
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(xs[c], ys[r])))
    outer = guardring.ring(cell, layout, inner, "ptap")
    ring_x = {"left": inner.left - guardring.WIDTH // 2, "right": inner.right + guardring.WIDTH // 2}

    for run in runs:
        y = track_y(run.row, run.side, run.track)
        stubs = [xs[c] + centre_x for c in run.cols]
        head = segment.bottom if run.side == "bottom" else segment.top
        for x in stubs:
            route.vwire(cell, layout, "Metal1", x, ys[run.row] + head.center().y, y, STUB)
            route.via1(cell, layout, x, y)
        ends = list(stubs)
        if run.lane is not None:
            ends.append(run.lane.x)
            route.via2(cell, layout, run.lane.x, y)
        elif run.toward is not None:
            ends.append(ring_x[run.toward])
            route.via1(cell, layout, ring_x[run.toward], y)
        route.hwire(cell, layout, "Metal2", min(ends) - PAD, max(ends) + PAD, y)

    # TERMINALS
    # Lanes cross the ring on Metal3 and come back to Metal2 below it; the dummy net leaves the
    # ring's bottom side in the middle.
    edge = via_y - TAIL
    terminals = {}
    for lane in lanes:
        route.vwire(cell, layout, "Metal3", lane.x, *lane_span(lane))
        if lane.terminal:
            route.via2(cell, layout, lane.x, via_y)
            area = db.Box(lane.x - route.TRACK // 2, edge, lane.x + route.TRACK // 2, via_y + PAD)
            cell.shapes(tech.layer(layout, "Metal2")).insert(area)
            terminals.setdefault(lane.node, []).append(area)
    middle = _snap((xs[cols // 2] + xs[(cols - 1) // 2]) // 2) + centre_x
    ring_y = inner.bottom - guardring.WIDTH // 2
    route.via1(cell, layout, middle, ring_y)
    area = db.Box(middle - route.TRACK // 2, edge, middle + route.TRACK // 2, ring_y + PAD)
    cell.shapes(tech.layer(layout, "Metal2")).insert(area)
    terminals.setdefault(array.dummy, []).append(area)

    # ORIGIN AT THE LOWER LEFT
    box = cell.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    cell.transform(shift)
    terminals = {net: sorted({b.transformed(shift) for b in boxes}, key=lambda b: b.left)
                 for net, boxes in terminals.items()}
    origins = [[shift * db.Point(x, y) for x in xs] for y in ys]

    # CENTROIDS
    um = tech.DBU
    centres = [[((p.x + width / 2) * um, (p.y + length / 2) * um) for p in row] for row in origins]
    middle_um = ((centres[0][0][0] + centres[-1][-1][0]) / 2, (centres[0][0][1] + centres[-1][-1][1]) / 2)
    positions = {}
    for r, row in enumerate(full):
        for c, name in enumerate(row):
            if name is not None:
                positions.setdefault(name, []).append(centres[r][c])
    figures = placement.device_figures(positions, centre=middle_um)

    report = Report(array, grid, full, segment, row_pitch, origins, chains,
                    segment_ohm(array.width, array.length), figures, terminals, cell.bbox(),
                    count["left"] + count["right"])
    return cell, report
