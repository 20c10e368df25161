from dataclasses import dataclass, field

import klayout.db as db

from . import devices, guardring, mirror, route, tech
from .mirror import Slot

GATE_DROP = 450      # nm, gate bar to the first gate track
RAIL_TAP = 300       # nm, ring metal centre from the ring's inner edge
TIE = 725            # nm, well tie centre above a row's last track edge, midway to the next row's pads


@dataclass
class Row:
    slots: list                  # Slot, left to right
    abut: bool = False           # neighbours on a common net share their end strip


@dataclass
class Block:
    name: str
    kind: str                    # nmos or pmos
    rail: str
    rows: list
    outer: db.Box = None         # ring active, nm
    spines: dict = field(default_factory=dict)    # net -> Metal3 box, nm
    ties: tuple = ()             # rows, counted from 0 at the bottom, with a well tie across above them
    last: tuple = ()             # nets whose spines stand at the far end, in this order
    first: tuple = ()            # nets whose spines stand at the near end, in this order

    def devices(self):
        """Drawn fingers per device name, dummies left out."""
        fingers = {}
        for row in self.rows:
            for slot in row.slots:
                if slot.device is not None:
                    fingers[slot.device] = fingers.get(slot.device, 0) + slot.unit.fingers
        return fingers


def slot(layout, kind, device, gate, outer, inner, width, length, fingers):
    """A device drawn as one PCell; outer is the net of its first strip."""
    unit = devices.mos_device(layout, kind, width, length, fingers)
    return Slot(unit, device, gate, outer, inner)


def dummy(unit, rail):
    return Slot(unit, None, rail, rail, rail)


# PLACEMENT

def positions(row, gap=mirror.GAP):
    """x origin of each slot. Abutted neighbours overlap on their shared end strip."""
    out = []
    for index, item in enumerate(row.slots):
        if index == 0:
            out.append(-item.unit.active.left)
            continue
        before = row.slots[index - 1]
        x = out[-1]
        shared = before.end_nets()[1] == item.end_nets()[0]
        if row.abut and shared and before.device is not None and item.device is not None:
            if before.unit.strips[-1][1] - before.unit.strips[-1][0] != item.unit.strips[0][1] - item.unit.strips[0][0]:
                raise ValueError(f"{before.device} and {item.device} end strips differ; they cannot share one")
            out.append(x + before.unit.strips[-1][0] - item.unit.strips[0][0])
        else:
            out.append(x + before.unit.active.right + gap - item.unit.active.left)
    return out


# BUILD

def build(layout, block):
    """Draw the rows bottom up inside one tap ring; every net but the rail ends on a Metal3 spine."""
    cell = layout.create_cell(block.name)
    tracks = {}
    rail_ends = []
    y = 0
    boxes = db.Box()
    tie_ys = []
    for index, row in enumerate(block.rows):
        gates = []
        for item in row.slots:
            if item.device is not None and item.gate not in gates:
                gates.append(item.gate)
        y += GATE_DROP + 530 + len(gates) * route.PITCH
        height = max(item.unit.active.height() for item in row.slots)
        for item, x in zip(row.slots, positions(row)):
            item.x, item.y = x, y
            cell.insert(db.CellInstArray(item.unit.cell.cell_index(), db.Trans(x, y)))
        if block.kind == "pmos":
            mirror._join_implant(cell, layout, row.slots, y, height)
        top = _route_row(cell, layout, row, gates, y, height, tracks, block.rail, rail_ends)
        first, last = row.slots[0], row.slots[-1]
        boxes += db.Box(first.x + first.unit.active.left, y - GATE_DROP - 530 - len(gates) * route.PITCH,
                        last.x + last.unit.active.right, top)
        y = top + mirror.ROW_SPACE
        if index in block.ties:
            tie_ys.append(top + TIE)

    tracks.pop(block.rail, None)
    spines = mirror._spines(cell, layout, tracks, boxes.right + mirror.MARGIN, block.rail, block.last,
                            block.first) if tracks else {}
    inner = boxes.enlarged(mirror.MARGIN, mirror.MARGIN)
    for box in spines.values():
        inner += box.enlarged(mirror.MARGIN, mirror.MARGIN)
    kind = "ptap" if block.kind == "nmos" else "ntap"
    block.outer = guardring.ring(cell, layout, inner, kind)
    block.spines = spines

    # RAIL TO RING
    tap_x = inner.left - RAIL_TAP
    for end, track_y in rail_ends:
        route.hwire(cell, layout, "Metal2", tap_x, end + 200, track_y)
        route.via1(cell, layout, tap_x, track_y)
    _tie_dummies(cell, layout, block.rows, inner)
    for tie_y in tie_ys:
        _well_tie(cell, layout, inner, tie_y, kind)
    return cell, block


def _well_tie(cell, layout, inner, y, kind):
    """A contacted tap strip from one side of the ring to the other, in the clear space between
    two rows, for a block too tall to keep every device within the latch-up distance of its ring."""
    half = guardring.WIDTH // 2
    strip = db.Box(inner.left, y - half, inner.right, y + half)
    cell.shapes(tech.layer(layout, "Activ")).insert(strip)
    margin = (guardring.WIDTH - guardring.METAL) // 2
    route.box(cell, layout, "Metal1", inner.left - margin, y - guardring.METAL // 2,
              inner.right + margin, y + guardring.METAL // 2)
    cont = tech.layer(layout, "Cont")
    size = guardring.CONTACT
    for x in guardring._steps(inner.left + size, inner.right - 2 * size):
        cell.shapes(cont).insert(db.Box(x, y - size // 2, x + size, y + size // 2))
    if kind == "ptap":
        cell.shapes(tech.layer(layout, "pSD")).insert(strip.enlarged(guardring.IMPLANT, guardring.IMPLANT))


def _route_row(cell, layout, row, gates, y, height, tracks, rail, rail_ends):
    """Gate tracks below the row, source and drain tracks above it, all on Metal2."""
    active = [item for item in row.slots if item.device is not None]
    nets = []
    for item in active:
        for net in item.strip_nets():
            if net not in nets:
                nets.append(net)
    level = {net: y + height + mirror.CHANNEL + index * route.PITCH for index, net in enumerate(nets)}

    # GATES
    for index, net in enumerate(gates):
        track_y = y - GATE_DROP - 530 - index * route.PITCH
        xs = []
        for item in active:
            if item.gate != net:
                continue
            bar = item.unit.gate_bar.moved(item.x, item.y)
            x = bar.center().x
            route.box(cell, layout, "Metal1", x - 130, track_y, x + 130, bar.top)
            route.via1(cell, layout, x, track_y)
            xs.append(x)
        tracks.setdefault(net, []).append((min(xs), track_y))
        if net == rail:
            rail_ends.append((max(xs), track_y))

    # SOURCE AND DRAIN
    for item in active:
        for (left, right), net in zip(item.unit.strips, item.strip_nets()):
            top = level[net]
            route.box(cell, layout, "Metal1", item.x + left, item.y + item.unit.active.top,
                      item.x + right, top + 145)
            route.via1(cell, layout, item.x + (left + right) // 2, top)
    for net, track_y in level.items():
        xs = [item.x + (left + right) // 2 for item in active
              for (left, right), strip in zip(item.unit.strips, item.strip_nets()) if strip == net]
        tracks.setdefault(net, []).append((min(xs), track_y))
        if net == rail:
            rail_ends.append((max(xs), track_y))
    return y + height + mirror.CHANNEL + (len(nets) - 1) * route.PITCH + 150


def _tie_dummies(cell, layout, rows, inner):
    ends = [row.slots for row in rows if row.slots[0].device is None and row.slots[-1].device is None]
    if any(item.device is None for row in rows for item in row.slots[1:-1]):
        raise ValueError("a dummy may stand only at a row end")
    mirror._tie_dummies(cell, layout, ends, inner)
