import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from iseo_trim import devices, guardring, hbtarray, mirror, netlist, placement, resarray, route, rows, sizes, tech  # noqa: E402
from iseo_trim.hbtarray import Hbt, HbtArray  # noqa: E402
from iseo_trim.mirror import Matched, Single  # noqa: E402
from iseo_trim.netlist import Device  # noqa: E402
from iseo_trim.resarray import ResArray  # noqa: E402

GENERATOR = "blocks/current_reference.py"
PORTS = ["VDD", "VSS", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
SIZES = ROOT / "blocks/current_reference.sizes.toml"
BITS = 4


def _placement(table):
    return dict(seed=table.count("placement.seed", low=0, high=2**31),
                swaps=table.count("placement.swaps", low=0, high=100000))


def _even(table, key):
    count = table.count(key, high=128)
    if count % 2:
        raise sizes.SizesError(f"{table.path}: {key} = {count} must be even, since the row "
                               f"generator draws two fingers a unit")
    return count


# PMOS ARRAY

def pmos_array(table):
    """Core, amplifier load and trim DAC units in one common-centroid array, switches below."""
    base = _even(table, "dac.base")
    finger = table.length("dac.switch_finger_w")
    switch_l = table.length("dac.switch_l")

    # Every leg's source switch carries its own number of units, so all units see one drop.
    def switch(name, drain, gate, units):
        fingers = max(2, units)
        return Single(name, drain, gate, "VDD", finger * units, switch_l, fingers)

    legs = [Matched(f"MT{bit}", "IBIAS", "VG", f"S{bit}", 2 ** bit) for bit in reversed(range(BITS))]
    switches = [switch("MSB", "SB", "VSS", base)]
    switches += [switch(f"MS{bit}", f"S{bit}", f"NT{bit}", 2 ** bit) for bit in reversed(range(BITS))]
    return mirror.Mirror(
        name="ref_pmos_array", kind="pmos", rail="VDD",
        ports=["VA", "VB", "VG", "VX", "VN", "IBIAS", "SB"] + [f"NT{bit}" for bit in range(BITS)] + ["VDD", "VSS"],
        unit_width=table.length("pmos.unit_w"), unit_length=table.length("pmos.unit_l"),
        matched=[Matched("MPA", "VA", "VG", "VDD", _even(table, "pmos.MPA")),
                 Matched("MPB", "VB", "VG", "VDD", _even(table, "pmos.MPB")),
                 Matched("MPT", "VN", "VG", "VDD", _even(table, "pmos.MPT")),
                 Matched("MLA", "VG", "VX", "VDD", _even(table, "pmos.MLA")),
                 Matched("MLB", "VX", "VX", "VDD", _even(table, "pmos.MLB")),
                 Matched("MB", "IBIAS", "VG", "SB", base)] + legs,
        rows=table.count("pmos.rows"), cols=table.count("pmos.cols"),
        extra_rows=[switches], **_placement(table))


# NMOS ARRAY

def nmos_array(table):
    """Amplifier input pair in common centroid, its tail and tail bias below."""
    width, length = table.length("amplifier.tail_w"), table.length("amplifier.tail_l")
    return mirror.Mirror(
        name="ref_nmos_array", kind="nmos", rail="VSS",
        ports=["VA", "VB", "VG", "VX", "VN", "TAIL", "VSS"],
        unit_width=table.length("amplifier.input_w"), unit_length=table.length("amplifier.input_l"),
        matched=[Matched("M1", "VG", "VA", "TAIL", _even(table, "amplifier.input_units")),
                 Matched("M2", "VX", "VB", "TAIL", _even(table, "amplifier.input_units"))],
        rows=2, cols=table.count("amplifier.input_units"),
        extra_rows=[[Single("MT", "TAIL", "VN", "VSS", width, length, 2),
                     Single("MNB", "VN", "VN", "VSS", width, length, 2)]],
        **_placement(table))


# BIPOLAR AND RESISTOR ARRAYS

def hbt_array(table):
    return HbtArray(name="ref_hbt_array", emitter="VSS",
                    devices={"Q1": ("VA", 1), "Q2": ("VQ2", table.count("hbt.Q2", high=24))},
                    rows=3, cols=3, **_placement(table))


def resistor_array(table):
    r1 = table.count("resistor.R1", high=200)
    r2 = table.count("resistor.R2", high=400)
    return ResArray(name="ref_resistors", width=table.length("resistor.width"),
                    length=table.length("resistor.length"),
                    groups={"R1": ("VB", "VQ2", r1), "R2A": ("VA", "VSS", r2), "R2B": ("VB", "VSS", r2)},
                    dummy="VSS", rows=table.count("resistor.rows", high=16), **_placement(table))


# START-UP AND LOGIC

def startup(table):
    """Q3 copies Q1's base-emitter voltage. While it carries less than the sink over the mirror
    ratio, SU is high and MSI pulls VG down, so the core cannot rest in its band of no current."""
    def size(key):
        return table.length(f"startup.{key}_w"), table.length(f"startup.{key}_l", high=100.0)

    sense_w, sense_l = size("sense")
    sink_w, sink_l = size("sink")
    inverter_w, inverter_l = size("inverter")
    inject_w, inject_l = size("inject")
    cap_w, cap_l = size("cap")
    ratio = table.count("startup.mirror_fingers", low=2, high=64)

    # MCP is a gate capacitor on SP. Without it the kit's npn13G2 with self-heating stopped some
    # supply ramps with "timestep too small" while Q3 went into saturation.
    return [Hbt("Q3", "SP", "VSS", "VSS", base="VA"),
            Device("MSD", "pmos", "SP", "SP", "VDD", "VDD", sense_w, sense_l, 2),
            Device("MSM", "pmos", "SD", "SP", "VDD", "VDD", sense_w * ratio / 2, sense_l / 4, 2),
            Device("MSR", "nmos", "SD", "VDD", "VSS", "VSS", sink_w, sink_l, 2),
            Device("MIP", "pmos", "SU", "SD", "VDD", "VDD", inverter_w, inverter_l, 2),
            Device("MIN", "nmos", "SU", "SD", "VSS", "VSS", inverter_w, inverter_l, 2),
            Device("MSI", "nmos", "VG", "SU", "VSS", "VSS", inject_w, inject_l, 2),
            Device("MCP", "pmos", "VDD", "SP", "VDD", "VDD", cap_w, cap_l, 2)]


@dataclass(frozen=True)
class Diode:
    """The kit's dpantenna, p+ diffusion in an n-well; the cathode is the well."""
    name: str
    anode: str
    cathode: str
    width: float         # um
    length: float

    model = "dpantenna"

    @property
    def nets(self):
        return (self.anode, self.cathode)

    def line(self):
        return f"X{self.name} {self.anode} {self.cathode} {self.model} w={self.width:g}u l={self.length:g}u"


def trim_inverters(table):
    nmos_w, pmos_w, length = (table.length("logic.nmos_w"), table.length("logic.pmos_w"),
                              table.length("logic.l"))
    out = []
    for bit in range(BITS):
        out += [Device(f"MIN{bit}", "nmos", f"NT{bit}", f"TRIM{bit}", "VSS", "VSS", nmos_w, length, 2),
                Device(f"MIP{bit}", "pmos", f"NT{bit}", f"TRIM{bit}", "VDD", "VDD", pmos_w, length, 2)]
    return out


def trim_diodes(table):
    """Antenna diodes on the trim inputs. The metal of a trim net inside the cell alone is several
    times the kit's limit for the inverter gates it reaches, and the driver's diffusion, which
    would protect the net, joins it only at the level above.

    They are p+ diodes to VDD, because a transient with the kit's dantenna on an input that
    ramps with the supply stalls ngspice at 85 C."""
    width, length = table.length("logic.diode_w"), table.length("logic.diode_l")
    return [Diode(f"DT{bit}", f"TRIM{bit}", "VDD", width, length) for bit in range(BITS)]


def compensation(table):
    """Gate capacitor from VG to VDD; it sets the loop's dominant pole, since the core alone rang."""
    return [Device("MCG", "pmos", "VDD", "VG", "VDD", "VDD", table.length("amplifier.comp_w"),
                   table.length("amplifier.comp_l"), 2)]


def elements(table):
    out = pmos_array(table).devices() + nmos_array(table).devices() + compensation(table)
    out += hbt_array(table).transistors()
    out += resistor_array(table).resistors(split=True)
    out += startup(table) + trim_inverters(table) + trim_diodes(table)
    return out


def write(table, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "current_reference.spice"
    path.write_text(netlist.subckt("current_reference", PORTS, elements(table), GENERATOR))
    return path


# LAYOUT

# Origins (lower left of each cell's outline, after its turn) and channels in um. The trim and
# start-up rows and the amplifier pair stand under the lower main channel. The long injector MSI
# has a row of its own over that channel, under the PMOS array and clear of the array's spines.
# The resistors, Q1 and Q2, and Q3 stand over the upper main channel, and the VG capacitor MCG
# over Q1 and Q2, its spine and taps dropping past them. The trim inputs run in a channel of
# their own under the logic rows, away from the core. The resistor array is turned a quarter, so
# that it lies flat and its terminals face the bipolar arrays.
FLOORPLAN = {
    "channels": [(0.0, 3.6, 0.0, 129.5), (25.8, 36.6), (118.5, 126.3)],    # bottom, top[, left, right]
    "ref_nmos_logic": (0.4, 9.43),
    "ref_pmos_logic": (93.9, 6.78),
    "ref_nmos_array": (130.78, 0.0),
    "ref_nmos_inject": (0.4, 36.6),
    "ref_pmos_array": (19.72, 45.05),
    "ref_resistors": (31.6, 126.4),
    "ref_hbt_array": (134.4, 126.4),
    "ref_hbt_startup": (159.9, 126.4),
    "ref_pmos_comp": (141.9, 151.45),
    "bridges": {"SP": 178.4, "VSS": 179.0, "VDD": 179.6},    # x of the Metal3 between the main channels
    "diodes": (96.0, 4.6),    # lower left of DT0's diffusion, under the PMOS logic, in a tab of its well
}
DIODE_PITCH = 2.0        # um, antenna diodes side by side
TURNS = {"ref_resistors": 1}    # quarter turns, anticlockwise
LOCAL = {0: [f"TRIM{bit}" for bit in range(BITS)] + ["SD"]}     # the only nets of a channel
UNTAPPED = {("ref_pmos_array", "down")}    # behind MSI; the array's upper side carries its taps
SHUT = {("ref_nmos_inject", "up")}    # under the PMOS array but for a strip at its left end
RAILS = (1, 2)           # channels with the VDD and VSS tracks, into which the rings are tapped
PIN_SIDES = {"VDD": (1, "right"), "VSS": (1, "right"), "IBIAS": (2, "right"),
             **{f"TRIM{bit}": (0, "left") for bit in range(BITS)}}
RAIL_WIDTH = 1.5         # um, Metal4 rail tracks
TAP_PITCH = 30.0         # um, longest stretch of a ring side between two taps
CLEAR = 900              # nm, a tap's drop to any other drop
TIE_ROWS = 4             # an array of more rows gets a well tie across its middle (LU.a, 20 um)
STUB = 600               # nm, resistor terminals to their first drop

# Tracks bottom up. The trim and start-up nets keep to the bottom, the rails lie above them, and
# the nodes of the core keep to the top, so that the rails stand between.
TRACK_ORDER = ([f"TRIM{bit}" for bit in range(BITS)] + [f"NT{bit}" for bit in range(BITS)] +
               ["SD", "SU", "SP", "VSS", "VDD", "IBIAS", "VX", "VN", "VG", "VQ2", "VB", "VA"])


@dataclass
class Part:
    cell: db.Cell
    outline: db.Box              # nm, in the cell's own frame
    ring: db.Box                 # tap ring's active
    pins: dict                   # net -> Metal3 spines, or terminal boxes at the array's bottom edge
    rail: str
    terminals: str               # spines, bottom (Metal3) or side (Metal2, on the right after the turn)
    text: list                   # placement report lines
    active_um2: float = 0.0      # matched gate or resistor body


def _array_rows(layout, description):
    """A matched array as rows of a rows.Block: the common-centroid rows, then the extra rows."""
    grid = placement.common_centroid(description.counts(), description.rows, description.cols,
                                     description.seed, description.swaps)
    kind, rail = description.kind, description.rail
    unit = devices.mos_unit(layout, kind, description.unit_width, description.unit_length)
    by_name = {m.name: m for m in description.matched}
    matched = []
    for r, names in enumerate(grid):
        if None in names:
            raise ValueError(f"{description.name}: row {r} has empty slots; size the grid to the unit count")
        slots = [mirror.Slot(unit, name, by_name[name].gate, by_name[name].source, by_name[name].drain, (r, c))
                 for c, name in enumerate(names)]
        matched.append(rows.Row([rows.dummy(unit, rail)] + slots + [rows.dummy(unit, rail)]))
    extra = []
    for singles in description.extra_rows:
        slots = [rows.slot(layout, kind, s.name, s.gate, s.source, s.drain, s.width, s.length, s.fingers)
                 for s in singles]
        small = mirror.smallest(singles)
        end = devices.mos_unit(layout, kind, 2 * small.width / small.fingers, small.length)
        extra.append(rows.Row([rows.dummy(end, rail)] + slots + [rows.dummy(end, rail)]))
    return grid, matched, extra


def _array_text(description, grid, block):
    """Rows as drawn and the gradient figures of the matched units, from their fingers."""
    slots = [item for row in block.rows for item in row.slots if item.grid is not None]
    positions = {}
    for item in slots:
        y = (item.y + item.unit.active.center().y) * tech.DBU
        for left, right in item.unit.gates:
            positions.setdefault(item.device, []).append(((item.x + (left + right) / 2) * tech.DBU, y))
    xs = [x for points in positions.values() for x, _ in points]
    ys = [y for points in positions.values() for _, y in points]
    figures = placement.device_figures(positions, centre=((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2))
    lines = [f"unit {description.kind} w={description.unit_width:g} um l={description.unit_length:g} um, "
             f"2 fingers; pattern {description.rows} x {description.cols}, seed {description.seed}, "
             f"{description.swaps} swaps; drawn by rows.build, since its rows carry more than one gate net",
             "", "rows, top first (d is a dummy):"]
    for row in reversed(block.rows):
        lines.append("  " + " ".join(item.device or "d" for item in row.slots))
    lines += ["", "  device  offset_um  dispersion_um"]
    for name in sorted(figures):
        lines.append(f"  {name:<6}  {figures[name].offset_um:9.3f}  {figures[name].dispersion_um:13.3f}")
    return lines


def _startup_hbt(table):
    (q3,) = [element for element in startup(table) if isinstance(element, Hbt)]
    value = (q3.collector, q3.units, q3.base) if q3.base else (q3.collector, q3.units)
    return HbtArray(name="ref_hbt_startup", emitter=q3.emitter, devices={q3.name: value}, rows=1, cols=1)


def _ring(cell, layout):
    """Outer box of the tap ring drawn in the cell itself."""
    return db.Region(cell.shapes(tech.layer(layout, "Activ"))).bbox()


def cells(layout, table):
    """Every sub-cell of the reference, by name."""
    out = {}

    # MATCHED ARRAYS
    # The PMOS switches stand under the array, next to the trim inverters that drive them.
    for description in (pmos_array(table), nmos_array(table)):
        grid, matched, extra = _array_rows(layout, description)
        order = extra + matched if description.kind == "pmos" else matched + extra
        ties = (len(order) // 2 - 1,) if len(order) > TIE_ROWS else ()
        cell, block = rows.build(layout, rows.Block(description.name, description.kind, description.rail, order,
                                                    ties=ties))
        gate = sum(m.units for m in description.matched) * description.unit_width * description.unit_length
        out[block.name] = Part(cell, block.outer, block.outer, {net: [box] for net, box in block.spines.items()},
                               description.rail, "spines", _array_text(description, grid, block), gate)

    # BIPOLAR ARRAYS
    for described in (hbt_array(table), _startup_hbt(table)):
        cell, report = hbtarray.build(layout, described)
        out[described.name] = Part(cell, report.outline, report.ring, report.terminals, described.emitter,
                                   "bottom", report.text(GENERATOR).splitlines())

    # RESISTORS
    described = resistor_array(table)
    cell, report = resarray.build(layout, described)
    body = sum(described.counts().values()) * described.width * described.length
    out[described.name] = Part(cell, report.outline, _ring(cell, layout), report.terminals, described.dummy,
                               "side", report.text(GENERATOR).splitlines(), body)

    # START-UP, TRIM LOGIC AND COMPENSATION
    parts = {element.name: element for element in startup(table) + trim_inverters(table) + compensation(table)
             if isinstance(element, Device)}
    groups = {
        "ref_nmos_logic": ("nmos", "VSS", ["MSR"], ["MIN"] + [f"MIN{bit}" for bit in range(BITS)]),
        "ref_nmos_inject": ("nmos", "VSS", ["MSI"]),
        "ref_pmos_logic": ("pmos", "VDD", ["MSD", "MSM", "MIP"] + [f"MIP{bit}" for bit in range(BITS)], ["MCP"]),
        "ref_pmos_comp": ("pmos", "VDD", [device.name for device in compensation(table)]),
    }

    # EVERY ELEMENT DRAWN
    drawn = [name for description in (pmos_array(table), nmos_array(table)) for name in description.counts()]
    drawn += [single.name for description in (pmos_array(table), nmos_array(table))
              for row in description.extra_rows for single in row]
    drawn += list(hbt_array(table).devices) + list(_startup_hbt(table).devices) + list(resistor_array(table).groups)
    drawn += [name for _, _, *names in groups.values() for row in names for name in row]
    drawn += [diode.name for diode in trim_diodes(table)]     # by _antenna_diodes, into the top cell
    wanted = [element.name for element in elements(table)]
    if sorted(drawn) != sorted(wanted):
        raise ValueError(f"the layout draws {sorted(set(drawn) - set(wanted))} and leaves out "
                         f"{sorted(set(wanted) - set(drawn))} of the description")

    for name, (kind, rail, *names) in groups.items():
        row_list = [rows.Row([rows.slot(layout, kind, d.name, d.gate, d.source, d.drain, d.width, d.length,
                                        d.fingers) for d in (parts[n] for n in row)]) for row in names]
        cell, block = rows.build(layout, rows.Block(name, kind, rail, row_list))
        out[name] = Part(cell, block.outer, block.outer, {net: [box] for net, box in block.spines.items()},
                         rail, "spines", [])
    return out


def _sides(name, placed, channels, terminals):
    """Channels a placed cell reaches: the nearest below it and, for spines, the nearest above,
    unless another cell stands across its whole width in between or the side is SHUT."""
    outline = placed[name]
    beside = [index for index, channel in enumerate(channels)
              if channel.left < outline.right and channel.right > outline.left]
    below = [index for index in beside if channels[index].top <= outline.bottom]
    above = [index for index in beside if channels[index].bottom >= outline.top]
    sides = []
    if below:
        sides.append((max(below, key=lambda index: channels[index].top), "down"))
    if above and terminals == "spines":
        sides.append((min(above, key=lambda index: channels[index].bottom), "up"))
    open_sides = []
    for index, side in sides:
        if (name, side) in SHUT:
            continue
        low, high = ((channels[index].top, outline.bottom) if side == "down"
                     else (outline.top, channels[index].bottom))
        if not any(box.left <= outline.left and box.right >= outline.right and box.bottom < high and box.top > low
                   for other, box in placed.items() if other != name):
            open_sides.append((index, side))
    return open_sides


def _taps(name, part, trans, side, others, obstacles, channel, cells_in_way):
    """Tap points along the ring side that faces a channel, no more than TAP_PITCH apart, where
    neither the cell's own wiring nor another cell stands in the way of their drops."""
    metal = guardring.metal_box(part.ring.transformed(trans))
    y = (metal.top - guardring.METAL // 2) if side == "up" else (metal.bottom + guardring.METAL // 2)
    start, end = metal.left + tech.nm(1.0), metal.right - tech.nm(1.0)
    space = tech.nm(tech.rule("Mn_b"))
    reach_y = channel.bottom if side == "up" else channel.top

    def clear(x):
        if not start <= x <= end or any(abs(x - other) < CLEAR for other in others):
            return False
        pad = db.Box(x - 195, y - 195, x + 195, y + 195).enlarged(space, space)
        drop = db.Box(x - route.TRACK // 2, min(y, reach_y), x + route.TRACK // 2, max(y, reach_y))
        return (not obstacles.interacting(db.Region(pad)).count() and
                not cells_in_way.interacting(db.Region(drop.enlarged(space, 0))).count())

    for count in range(max(2, math.ceil((end - start) / tech.nm(TAP_PITCH)) + 1), 40):
        xs = []
        for step in range(count):
            aim = (start + (end - start) * step // (count - 1)) // tech.GRID * tech.GRID
            trials = [aim + sign * shift * route.PITCH // 2 for shift in range(30) for sign in (1, -1)]
            found = [x for x in trials if clear(x)]
            if found and found[0] not in xs:
                xs.append(found[0])
        xs.sort()
        gaps = [b - a for a, b in zip([start] + xs, xs + [end])]
        if xs and max(gaps) <= tech.nm(TAP_PITCH):
            return xs, y
    raise ValueError(f"no room for taps every {TAP_PITCH:g} um on the ring of {name}")


def _carried(reach, owners, bridges):
    """Terminals each channel wires, taken channel by channel from the bottom.

    A net of a LOCAL list keeps to its channel. Any other net takes a channel where it joins
    cells not yet joined, and wherever its pin, its bridge or, for a rail, the taps need it; a
    cell already joined to that track through another channel sends no second drop."""
    links = {}

    def find(node):
        while links.get(node, node) != node:
            node = links[node]
        return node

    def join(a, b):
        links[find(a)] = find(b)

    for net, (_, low, high) in bridges.items():
        join(("channel", low, net), ("channel", high, net))
    for net in PORTS:
        join(("pin", net), ("channel", PIN_SIDES[net][0], net))

    used = {}
    for index in sorted(reach):
        local = LOCAL.get(index)
        by_net = {}
        for terminal, (owner, tap) in zip(reach[index], owners[index]):
            by_net.setdefault(terminal.net, []).append((terminal, owner, tap))
        used[index] = []
        for net, found in by_net.items():
            if local is not None and net not in local:
                continue
            if local is None and any(net in nets for nets in LOCAL.values()):
                continue
            forced = (PIN_SIDES.get(net, (None,))[0] == index or
                      (net in bridges and index in bridges[net][1:]) or
                      (net in ("VDD", "VSS") and index in RAILS))
            node = ("channel", index, net)
            apart = {owner for _, owner, _ in found if find((owner, net)) != find(node)}
            if not forced and len({find((owner, net)) for owner in apart}) < 2:
                continue
            for terminal, owner, tap in found:
                if tap or owner in apart:
                    used[index].append(terminal)
            for owner in apart:
                join((owner, net), node)
    return used, find


def draw(table):
    """The whole reference; returns the layout, its top cell and the placement report text."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("current_reference")
    parts = cells(layout, table)
    bridges = {net: (tech.nm(x), *RAILS) for net, x in FLOORPLAN["bridges"].items()}

    # PLACE
    placed, trans = {}, {}
    for name, part in parts.items():
        turn = db.Trans(TURNS.get(name, 0), False, 0, 0)
        turned = part.outline.transformed(turn)
        x, y = (tech.nm(value) for value in FLOORPLAN[name])
        trans[name] = db.Trans(x - turned.left, y - turned.bottom) * turn
        top.insert(db.CellInstArray(part.cell.cell_index(), trans[name]))
        placed[name] = part.outline.transformed(trans[name])
    names = list(parts)
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            if placed[name].overlaps(placed[other]):
                raise ValueError(f"{name} and {other} overlap")

    # CHANNELS
    extent = db.Box()
    for box in placed.values():
        extent += box
    channels = []
    for bottom, top_, *span in FLOORPLAN["channels"]:
        left, right = (tech.nm(value) for value in span) if span else (extent.left, extent.right)
        channels.append(db.Box(left, tech.nm(bottom), right, tech.nm(top_)))
        for name, box in placed.items():
            if box.overlaps(channels[-1]):
                raise ValueError(f"{name} overlaps channel {len(channels) - 1}")

    # TERMINALS
    reach = {index: [] for index in range(len(channels))}
    owners = {index: [] for index in range(len(channels))}
    facing = {}
    for name, part in parts.items():
        facing[name] = _sides(name, placed, channels, part.terminals)
        if not facing[name]:
            raise ValueError(f"{name} faces no channel")
        for index, side in facing[name]:
            boxes = sorted(((box.transformed(trans[name]), net) for net, found in part.pins.items()
                            for box in found), key=lambda item: item[0].center().y)
            if part.terminals == "side":
                # Each terminal steps out on Metal2 to a drop of its own; the lowest takes the
                # nearest drop, so no stub passes over a drop of another net.
                found = []
                for step, (box, net) in enumerate(boxes):
                    x, y = placed[name].right + STUB + step * route.PITCH, box.center().y
                    route.hwire(top, layout, "Metal2", box.left, x + 150, y)
                    route.via2(top, layout, x, y)
                    found.append(route.Terminal(net, x, y))
            else:
                found = [route.Terminal(net, box.center().x, box.top if side == "up" else box.bottom)
                         for box, net in boxes]
            reach[index] += found
            owners[index] += [(name, False)] * len(found)

    # RING TAPS
    for name, part in parts.items():
        flat = db.Region()
        for metal in ("Metal2", "Metal3"):
            flat += db.Region(part.cell.begin_shapes_rec(tech.layer(layout, metal))).transformed(trans[name])
        for index, side in facing[name]:
            if index not in RAILS or (name, side) in UNTAPPED:
                continue
            others = db.Region([box for other, box in placed.items() if other != name])
            xs, y = _taps(name, part, trans[name], side, [t.x for t in reach[index]], flat, channels[index], others)
            for x in xs:
                route.tap(top, layout, x, y)
                reach[index].append(route.Terminal(part.rail, x, y))
                owners[index].append((name, True))

    # NETS EACH CHANNEL CARRIES
    used, find = _carried(reach, owners, bridges)
    for net in {net for part in parts.values() for net in list(part.pins) + [part.rail]} | set(PORTS):
        nodes = [(name, net) for name, part in parts.items() if net in part.pins or net == part.rail]
        nodes += [("pin", net)] if net in PORTS else []
        if len({find(node) for node in nodes}) > 1:
            raise ValueError(f"net {net} falls apart between {', '.join(sorted(name for name, _ in nodes))}")

    # ROUTE
    tracks, drops = {}, []
    for index, channel in enumerate(channels):
        nets = {t.net for t in used[index]}
        order = [net for net in TRACK_ORDER if net in nets]
        if nets - set(order):
            raise ValueError(f"nets {sorted(nets - set(order))} have no place in TRACK_ORDER")
        widths = {net: tech.nm(RAIL_WIDTH) for net in nets if net in ("VDD", "VSS")}
        tracks[index], drawn = route.channel(top, layout, used[index], channel.bottom, channel.top, order, widths)
        for terminal, (net, drop) in zip(used[index], drawn):
            crossed = [name for name, box in placed.items()
                       if drop.overlaps(box) and not box.contains(db.Point(terminal.x, terminal.y))]
            if crossed:
                raise ValueError(f"a drop of {net} at x = {terminal.x / 1000:g} um crosses {', '.join(crossed)}")
        drops += drawn

    # ANTENNA DIODES
    drops += _antenna_diodes(top, layout, table, tracks[0])

    # BRIDGES
    for net, (x, *ends) in bridges.items():
        ys = [tracks[index][net] for index in ends]
        width = tech.nm(RAIL_WIDTH) if net in ("VDD", "VSS") else route.TRACK
        for index, y in zip(ends, ys):
            xs = [t.x for t in used[index] if t.net == net]
            if x < min(xs):
                route.hwire(top, layout, "Metal4", x - 150, min(xs), y, width)
            elif x > max(xs):
                route.hwire(top, layout, "Metal4", max(xs), x + 150, y, width)
        drop = route.bridge(top, layout, x, min(ys), max(ys))
        for name, box in placed.items():
            if drop.overlaps(box):
                raise ValueError(f"the {net} bridge crosses {name}")
        drops.append((net, drop))

    # CHECK DROPS AGAINST TERMINALS
    space = tech.nm(tech.rule("Mn_b"))
    for net, drop in drops:
        for name, part in parts.items():
            for other, boxes in part.pins.items():
                for box in boxes:
                    if other != net and drop.enlarged(space - 5, space - 5).overlaps(box.transformed(trans[name])):
                        raise ValueError(f"a drop of {net} crosses the {other} terminal of {name}")

    # PINS
    # Each port's track runs out to its side of the outline, where its pin is.
    outline = top.bbox()
    for port in PORTS:
        index, side = PIN_SIDES[port]
        xs = [t.x for t in used[index] if t.net == port] + ([bridges[port][0]] if port in bridges else [])
        y = tracks[index][port]
        width = tech.nm(RAIL_WIDTH) if port in ("VDD", "VSS") else route.TRACK
        route.side_pin(top, layout, "Metal4", port, outline, side, xs, y, width)

    spans = {}
    for index, found in tracks.items():
        for net in found:
            xs = [t.x for t in used[index] if t.net == net]
            xs += [bridges[net][0]] if net in bridges else []
            xs += [outline.left if PIN_SIDES[net][1] == "left" else outline.right] if PIN_SIDES.get(net, (None,))[0] == index else []
            spans.setdefault(index, {})[net] = (max(xs) - min(xs)) * tech.DBU
    report = _layout_report(parts, placed, top, tracks, spans)
    return layout, top, report


def _antenna_diodes(top, layout, table, tracks):
    """Each trim input's dpantenna, with its via stack below it and a Metal3 drop to the input's
    track in the bottom channel; returns the drops. An n-well tab joins the diodes' wells to the
    PMOS logic's well, whose tap ring ties them to VDD."""
    drops = []
    left, bottom = (tech.nm(value) for value in FLOORPLAN["diodes"])
    well = db.Region()
    for index, diode in enumerate(trim_diodes(table)):
        cell = devices.kit_cell(layout, diode.model, w=diode.width, l=diode.length)
        x = left + index * tech.nm(DIODE_PITCH)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, bottom)))
        body = db.Box(x, bottom, x + tech.nm(diode.width), bottom + tech.nm(diode.length))

        # The PCell's Metal1 only just covers its contacts (M1.c1), so the whole diffusion is covered.
        centre = body.center().x
        via_y = body.bottom - 600
        route.box(top, layout, "Metal1", body.left, via_y - 200, body.right, body.top)
        route.tap(top, layout, centre, via_y)
        track_y = tracks[diode.anode]
        drop = db.Box(centre - route.TRACK // 2, track_y - 145, centre + route.TRACK // 2, via_y + 145)
        top.shapes(tech.layer(layout, "Metal3")).insert(drop)
        route.via3(top, layout, centre, track_y)
        drops.append((diode.anode, drop))
        well += db.Region(cell.bbox_per_layer(tech.layer(layout, "NWell")).moved(x, bottom))

    # WELL TAB
    reach = tech.nm(FLOORPLAN["ref_pmos_logic"][1])
    tab = well.bbox()
    top.shapes(tech.layer(layout, "NWell")).insert(db.Box(tab.left, tab.bottom, tab.right, reach))
    return drops


def _layout_report(parts, placed, top, tracks, spans):
    outline = top.bbox()
    um2 = tech.DBU ** 2
    lines = [f"# current_reference placement, generated by {GENERATOR}; do not edit", ""]
    lines.append(f"outline {outline.width() * tech.DBU:.2f} x {outline.height() * tech.DBU:.2f} um, "
                 f"{outline.area() * um2:.0f} um2")
    lines.append("")
    lines.append("| cell | x um | y um | width um | height um | area um2 | active um2 |")
    lines.append("|---|---|---|---|---|---|---|")
    for name, box in placed.items():
        active = parts[name].active_um2
        lines.append(f"| {name} | {box.left * tech.DBU:.2f} | {box.bottom * tech.DBU:.2f} | "
                     f"{box.width() * tech.DBU:.2f} | {box.height() * tech.DBU:.2f} | {box.area() * um2:.0f} | "
                     + (f"{active:.0f} |" if active else " |"))
    cells_area = sum(box.area() for box in placed.values()) * um2
    lines += ["", f"cells {cells_area:.0f} um2, channels and space {outline.area() * um2 - cells_area:.0f} um2",
              "Active area is matched gate for the MOS arrays and resistor body for the resistors.", ""]
    lines.append("Metal4 tracks, bottom up, with their lengths in um:")
    for index, found in tracks.items():
        lines.append(f"  channel {index}: " + ", ".join(f"{net} {spans[index][net]:.1f}"
                                                     for net in sorted(found, key=found.get)))
    for name, part in parts.items():
        if part.text:
            lines += ["", f"## {name}", ""]
            if TURNS.get(name):
                turns = "a quarter turn" if TURNS[name] == 1 else f"{TURNS[name]} quarter turns"
                lines += [f"Drawn as below, then turned {turns} anticlockwise.", ""]
            lines += [line for line in part.text if not line.startswith("# ")]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="current_reference schematic netlist and layout")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    table = sizes.load(args.sizes)
    out = Path(args.out)
    path = write(table, out / "views")
    layout, top, report = draw(table)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / "current_reference.gds"))
    (out / "views" / "current_reference.placement.txt").write_text(report)
    box = top.bbox()
    print(f"current_reference: {path}, {box.width() * tech.DBU:.2f} x {box.height() * tech.DBU:.2f} um")


if __name__ == "__main__":
    main()
