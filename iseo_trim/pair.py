from dataclasses import dataclass

from . import devices, placement, tech
from .rows import Row, dummy
from .mirror import Slot


@dataclass(frozen=True)
class Switch:
    name: str
    gate: str
    source: str                  # own net, on each unit's centre strip
    fingers: int


@dataclass
class Pair:
    kind: str
    shared: str                  # the node both switches hang on, on every unit's outer strips
    main: Switch
    park: Switch
    finger_width: float          # um
    length: float
    rail: str
    seed: int = 1
    swaps: int = 400

    def units(self):
        counts = {}
        for switch in (self.main, self.park):
            if switch.fingers < 2 or switch.fingers % 2:
                raise ValueError(f"{switch.name} has {switch.fingers} fingers; a pair unit takes two")
            counts[switch.name] = switch.fingers // 2
        if self.main.name == self.park.name:
            raise ValueError(f"both switches are named {self.main.name}")
        return counts


def row(layout, pair):
    """Both switches interdigitated on one diffusion, which is shared only on the common node."""
    counts = pair.units()
    if set(counts.values()) == {1}:
        pattern = [pair.main.name, pair.park.name]       # a unit each has no centroid to share
    else:
        pattern = placement.common_centroid(counts, 1, sum(counts.values()), pair.seed, pair.swaps)[0]
    unit = devices.mos_unit(layout, pair.kind, 2 * pair.finger_width, pair.length)
    switches = {pair.main.name: pair.main, pair.park.name: pair.park}
    slots = [Slot(unit, name, switches[name].gate, pair.shared, switches[name].source) for name in pattern]
    return Row([dummy(unit, pair.rail)] + slots + [dummy(unit, pair.rail)], abut=True)


def figures(drawn_row):
    """Centroid figures of the two switches from their drawn fingers, about the row's centre."""
    positions = {}
    for item in drawn_row.slots:
        if item.device is None:
            continue
        y = (item.y + item.unit.active.center().y) * tech.DBU
        for left, right in item.unit.gates:
            positions.setdefault(item.device, []).append(((item.x + (left + right) / 2) * tech.DBU, y))
    xs = [x for points in positions.values() for x, _ in points]
    ys = [y for points in positions.values() for _, y in points]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return placement.device_figures(positions, centre=centre)


def report(drawn_row, pair):
    lines = [f"pair {pair.main.name}/{pair.park.name} on {pair.shared}: "
             f"{pair.main.fingers} + {pair.park.fingers} fingers of {pair.finger_width:g}/{pair.length:g} um"]
    lines.append("  units, left to right (d is a dummy): "
                 + " ".join(item.device or "d" for item in drawn_row.slots))
    shared = [left.end_nets()[1] for left, right in zip(drawn_row.slots, drawn_row.slots[1:])
              if left.x + left.unit.active.right > right.x + right.unit.active.left]
    lines.append(f"  shared strips: {len(shared)}, on {', '.join(sorted(set(shared))) or 'none'}")
    for name, figure in sorted(figures(drawn_row).items()):
        lines.append(f"  {name:<5} offset {figure.offset_um:.3f} um, dispersion {figure.dispersion_um:.3f} um")
    return "\n".join(lines)
