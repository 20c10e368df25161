from dataclasses import dataclass, field

import klayout.db as db

from . import arrays, devices, guardring, placement, route, tech
from .netlist import Device

GAP = 600            # nm, diffusion break between units
CHANNEL = 700        # nm, active top to the first channel track
ROW_SPACE = 1000     # nm, last channel track to the next row's active
TIE = (200, 450)     # nm above the active, dummy tie bar
MARGIN = 1000        # nm, array to guard ring
SPINE_MIN = 1000     # nm, shortest Metal3 spine


@dataclass(frozen=True)
class Matched:
    name: str
    drain: str
    gate: str
    source: str
    units: int


@dataclass(frozen=True)
class Single:
    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int


@dataclass
class Mirror:
    name: str
    kind: str                 # nmos or pmos
    rail: str                 # body, dummies and ring
    ports: list
    unit_width: float
    unit_length: float
    matched: list
    rows: int
    cols: int
    extra_rows: list = field(default_factory=list)   # lists of Single, one list a row
    seed: int = 1
    swaps: int = 400

    def counts(self):
        return {device.name: device.units for device in self.matched}

    def devices(self):
        out = [Device(m.name, self.kind, m.drain, m.gate, m.source, self.rail,
                      self.unit_width, self.unit_length, 2, m.units) for m in self.matched]
        for row in self.extra_rows:
            out += [Device(s.name, self.kind, s.drain, s.gate, s.source, self.rail,
                           s.width, s.length, s.fingers) for s in row]
        return out


@dataclass
class Slot:
    unit: devices.MosUnit
    device: str               # None for a dummy
    gate: str
    source: str
    drain: str
    grid: tuple = None        # (row, col) in the matched pattern
    x: int = 0
    y: int = 0

    def strip_nets(self):
        nets = {"S": self.source, "D": self.drain}
        return [nets[self.unit.terminal(index)] for index in range(len(self.unit.strips))]

    def end_nets(self):
        nets = self.strip_nets()
        return nets[0], nets[-1]


# ROW PLACEMENT

def row_positions(slots, gap=GAP):
    """x origin of each slot; units either abut on a common net or stand apart by a diffusion break."""
    if 0 < gap < tech.nm(tech.rule("Act_b")):
        raise ValueError(f"gap of {gap} nm is neither an abutment nor a diffusion break")
    positions = []
    cursor = 0
    for index, slot in enumerate(slots):
        if index and gap == 0:
            left, right = slots[index - 1].end_nets()[1], slot.end_nets()[0]
            if left != right:
                raise ValueError(f"refusing to abut net {left} of {slots[index - 1].device} "
                                 f"to net {right} of {slot.device}")
        positions.append(cursor - slot.unit.active.left)
        cursor += slot.unit.active.width() + gap
    return positions


def smallest(singles):
    """Device whose two-finger copy ends the row as its dummy."""
    return min(singles, key=lambda single: (single.fingers, single.width, single.name))


def row_height(slots):
    """Tallest active in the row; the channel starts above it."""
    return max(slot.unit.active.height() for slot in slots)


# BUILD

def build(layout, mirror):
    """Draw the mirror into a new cell; returns the cell and its placement report."""
    grid = placement.common_centroid(mirror.counts(), mirror.rows, mirror.cols, mirror.seed, mirror.swaps)
    unit = devices.mos_unit(layout, mirror.kind, mirror.unit_width, mirror.unit_length)
    by_name = {m.name: m for m in mirror.matched}
    rail = mirror.rail

    def dummy(template):
        return Slot(template, None, rail, rail, rail)

    rows = []
    for r, names in enumerate(grid):
        if any(name is None for name in names):
            raise ValueError(f"{mirror.name}: row {r} has empty slots; size the grid to the unit count")
        slots = [Slot(unit, n, by_name[n].gate, by_name[n].source, by_name[n].drain, (r, c))
                 for c, n in enumerate(names)]
        rows.append([dummy(unit)] + slots + [dummy(unit)])
    for extra in mirror.extra_rows:
        units = [devices.mos_unit(layout, mirror.kind, s.width, s.length, s.fingers) for s in extra]
        slots = [Slot(u, s.name, s.gate, s.source, s.drain) for u, s in zip(units, extra)]
        small = smallest(extra)
        end = devices.mos_unit(layout, mirror.kind, 2 * small.width / small.fingers, small.length)
        rows.append([dummy(end)] + slots + [dummy(end)])

    cell = layout.create_cell(mirror.name)
    tracks = {}           # net -> list of (x_start, y)
    y = 0
    row_boxes = []
    matched_right = None
    for index, slots in enumerate(rows):
        height = row_height(slots)
        xs = row_positions(slots)
        if index == len(grid):
            matched_right = max(box.right for box in row_boxes)
        if index >= len(grid):
            # A cascode row stands at the spine end of the array. Its tracks to the spines then
            # stay short, and so does the load on the node between each source and its cascode.
            end = xs[-1] + slots[-1].unit.active.right
            xs = [x + matched_right - end for x in xs]
        for slot, x in zip(slots, xs):
            slot.x, slot.y = x, y
            cell.insert(db.CellInstArray(slot.unit.cell.cell_index(), db.Trans(x, y)))
        if mirror.kind == "pmos":
            _join_implant(cell, layout, slots, y, height)
        y = _route_row(cell, layout, slots, y, height, tracks)
        row_boxes.append(db.Box(slots[0].x, slots[0].y, slots[-1].x + slots[-1].unit.active.right, y))
    array = db.Box()
    for box in row_boxes:
        array += box

    outputs = [single.drain for row in mirror.extra_rows for single in row]
    rail_tracks = tracks.pop(rail, [])
    spines = _spines(cell, layout, tracks, array.right + MARGIN, rail, outputs)
    inner = _centred(array, spines, _active_box(rows[:len(grid)])).enlarged(MARGIN, MARGIN)
    for box in spines.values():
        inner += box.enlarged(MARGIN, MARGIN)
    kind = "ptap" if mirror.kind == "nmos" else "ntap"
    outer = guardring.ring(cell, layout, inner, kind)
    _tie_dummies(cell, layout, rows, inner)
    metal = guardring.metal_box(outer)
    _tie_rail_tracks(cell, layout, rail_tracks, metal)

    # PINS
    route.pin(cell, layout, "Metal1", rail,
              db.Box(metal.left, inner.bottom, metal.left + guardring.METAL, inner.top))
    for net, box in spines.items():
        if net in mirror.ports:
            route.pin(cell, layout, "Metal3", net, box)
    missing = set(mirror.ports) - set(spines) - {rail}
    if missing:
        raise ValueError(f"{mirror.name}: ports {sorted(missing)} have no wire")

    report = _report(mirror, rows, grid, outer, spines)
    return cell, report


def track_nets(active):
    """Source nets below drain nets. A cascode's output then has no switched node beside it."""
    nets = []
    for role in ("S", "D"):
        for slot in active:
            for index, net in enumerate(slot.strip_nets()):
                if slot.unit.terminal(index) == role and net not in nets:
                    nets.append(net)
    return nets


def _route_row(cell, layout, slots, y, height, tracks):
    """Gate strap and its Metal2 track below the row, source and drain tracks above it."""
    active = [slot for slot in slots if slot.device is not None]
    level = {net: y + height + CHANNEL + index * route.PITCH for index, net in enumerate(track_nets(active))}

    # GATE
    gate_nets = {slot.gate for slot in active}
    if len(gate_nets) != 1:
        raise ValueError(f"a row shares one gate net, got {sorted(gate_nets)}")
    gate_net = gate_nets.pop()
    bars = [slot.unit.gate_bar.moved(slot.x, slot.y) for slot in active]
    gate_y = bars[0].center().y
    route.box(cell, layout, "Metal1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)
    for bar in bars:
        route.via1(cell, layout, bar.center().x, gate_y)
    tracks.setdefault(gate_net, []).append((bars[0].center().x, gate_y))

    # SOURCE AND DRAIN
    for slot in active:
        for (left, right), net in zip(slot.unit.strips, slot.strip_nets()):
            centre = slot.x + (left + right) // 2
            top = level[net]
            route.box(cell, layout, "Metal1", slot.x + left, slot.y + slot.unit.active.top,
                      slot.x + right, top + 145)
            route.via1(cell, layout, centre, top)
    for net, track_y in level.items():
        first = min(slot.x + slot.unit.strips[0][0] for slot in active)
        tracks.setdefault(net, []).append((first, track_y))
    return y + height + CHANNEL + (len(level) - 1) * route.PITCH + ROW_SPACE


def _join_implant(cell, layout, slots, y, height):
    """One pSD over the row, because the PCells' own pSD leaves notches under 0.31 um at each break."""
    first, last = slots[0], slots[-1]
    route.box(cell, layout, "pSD", first.x + first.unit.active.left - 180, y - 300,
              last.x + last.unit.active.right + 180, y + height + 300)


def _spines(cell, layout, tracks, x0, rail, last=(), first=()):
    """Metal3 spines in name order, the nets in first at the near end and those in last at the far
    end, each in their own order."""
    spines = {}
    order = ([net for net in first if net in tracks] + sorted(net for net in tracks if net not in last and net not in first)
             + [net for net in last if net in tracks])
    for index, net in enumerate(order):
        if net == rail:
            raise ValueError(f"rail {rail} is tied by the ring, not by a track")
        x = x0 + index * route.PITCH
        ys = []
        for start, track_y in tracks[net]:
            route.hwire(cell, layout, "Metal2", start - 200, x + 150, track_y)
            route.via2(cell, layout, x, track_y)
            ys.append(track_y)
        low, high = min(ys) - 150, max(ys) + 150
        if high - low < SPINE_MIN:
            high = low + SPINE_MIN
        spine = db.Box(x - route.TRACK // 2, low, x + route.TRACK // 2, high)
        cell.shapes(tech.layer(layout, "Metal3")).insert(spine)
        spines[net] = spine
    return spines


def _tie_rail_tracks(cell, layout, rail_tracks, metal):
    """Sources on the rail: each row's track runs across to the ring's Metal1 on both sides."""
    left, right = metal.left + guardring.METAL // 2, metal.right - guardring.METAL // 2
    for _, track_y in rail_tracks:
        route.hwire(cell, layout, "Metal2", left - 150, right + 150, track_y)
        route.via1(cell, layout, left, track_y)
        route.via1(cell, layout, right, track_y)


def _active_box(rows):
    box = db.Box()
    for slots in rows:
        for slot in slots:
            box += slot.unit.active.moved(slot.x, slot.y)
    return box


def _centred(array, spines, matched):
    """Array box widened in x until it and the spines lie symmetric about the matched rows."""
    left = min([array.left] + [box.left for box in spines.values()])
    right = max([array.right] + [box.right for box in spines.values()])
    twice = matched.left + matched.right
    left, right = min(left, twice - right), max(right, twice - left)
    return db.Box(left, array.bottom, right, array.top)


def _tie_dummies(cell, layout, rows, inner):
    """Dummy gate, source and drain to the ring's Metal1 at the near side."""
    ring_left = inner.left - 300
    ring_right = inner.right + 300
    for slots in rows:
        for slot, outward in ((slots[0], ring_left), (slots[-1], ring_right)):
            unit = slot.unit
            strips = [(slot.x + left, slot.x + right) for left, right in unit.strips]
            low, high = slot.y + unit.active.top + TIE[0], slot.y + unit.active.top + TIE[1]
            for left, right in strips:
                route.box(cell, layout, "Metal1", left, slot.y + unit.active.top, right, high)
            near = strips[-1][1] if outward < slot.x else strips[0][0]
            route.box(cell, layout, "Metal1", min(outward, near), low, max(outward, near), high)
            bar = unit.gate_bar.moved(slot.x, slot.y)
            edge = bar.right if outward < slot.x else bar.left
            route.box(cell, layout, "Metal1", min(outward, edge), bar.bottom, max(outward, edge), bar.top)


# REPORT

def _finger_positions(slots, pick):
    positions, weights = {}, {}
    for slot in slots:
        name = pick(slot)
        if name is None:
            continue
        unit = slot.unit
        y = (slot.y + unit.active.center().y) * tech.DBU
        for left, right in unit.gates:
            positions.setdefault(name, []).append(((slot.x + (left + right) / 2) * tech.DBU, y))
            weights.setdefault(name, []).append(unit.finger_width)
    return positions, weights


def _report(mirror, rows, grid, outer, spines):
    matched_slots = [slot for slots in rows for slot in slots if slot.grid is not None]
    xs = [slot.x + slot.unit.active.center().x for slot in matched_slots]
    ys = [slot.y + slot.unit.active.center().y for slot in matched_slots]
    centre = ((min(xs) + max(xs)) / 2 * tech.DBU, (min(ys) + max(ys)) / 2 * tech.DBU)
    baseline = placement.drawing_order(mirror.counts(), mirror.rows, mirror.cols)
    drawn = placement.device_figures(*_finger_positions(matched_slots, lambda s: s.device), centre=centre)
    plain = placement.device_figures(
        *_finger_positions(matched_slots, lambda s: baseline[s.grid[0]][s.grid[1]]), centre=centre)
    return Report(mirror, rows, grid, baseline, drawn, plain, outer, spines)


@dataclass
class Report:
    mirror: Mirror
    rows: list
    grid: list
    baseline: list
    drawn: dict
    plain: dict
    outer: db.Box
    spines: dict              # net -> Metal3 spine box, nm

    def dummies_at_ends(self):
        return all(slots[0].device is None and slots[-1].device is None for slots in self.rows)

    def centring(self):
        """Matched rows' centre (dummies included) less the ring's centre, um."""
        matched, ring = _active_box(self.rows[:len(self.grid)]), self.outer
        return ((matched.left + matched.right - ring.left - ring.right) / 2 * tech.DBU,
                (matched.bottom + matched.top - ring.bottom - ring.top) / 2 * tech.DBU)

    def abutments(self):
        """Neighbouring units whose active areas touch."""
        found = []
        for slots in self.rows:
            for left, right in zip(slots, slots[1:]):
                if left.x + left.unit.active.right >= right.x + right.unit.active.left:
                    found.append((left.device, right.device))
        return found

    def text(self, generator):
        m = self.mirror
        width, height = arrays.size_um(self.outer)
        lines = arrays.heading(m.name, generator)
        lines.append(f"unit {m.kind} w={m.unit_width:g} um l={m.unit_length:g} um, 2 fingers, "
                     f"{m.unit_width * m.unit_length:g} um2 of gate")
        lines.append(f"pattern {m.rows} x {m.cols}, seed {m.seed}, {m.swaps} swaps; "
                     f"ring outline {width:.2f} x {height:.2f} um")
        dx, dy = self.centring()
        lines.append(f"matched array centre to ring centre: dx = {dx:.3f} um, dy = {dy:.3f} um; "
                     f"dx is checked (layoutcheck), dy is not: the cascode rows sit above the matched rows")
        lines.append("")
        lines += arrays.rows([[slot.device for slot in slots] for slots in self.rows])
        lines.append(f"dummy unit at each row end: {'yes' if self.dummies_at_ends() else 'NO'}")
        touching = self.abutments()
        lines.append(f"abutted neighbours: {len(touching)}; every neighbour pair is split by a "
                     f"{GAP / 1000:g} um diffusion break" if not touching else f"abutted neighbours: {touching}")
        lines.append("")
        for title, figures in (("common centroid, from drawn fingers", self.drawn),
                               ("drawing-order baseline, same fingers", self.plain)):
            lines.append(title + ":")
            lines.append("  device  offset_um  dispersion_um  linear_um  quadratic_um2")
            for name in sorted(figures):
                f = figures[name]
                lines.append(f"  {name:<6}  {f.offset_um:9.3f}  {f.dispersion_um:13.3f}  "
                             f"{f.linear_um:9.3f}  {f.quadratic_um2:13.3f}")
            lines.append("")
        return "\n".join(lines)
