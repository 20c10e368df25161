import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from blocks import pump_mirrors  # noqa: E402
from iseo_trim import caparray, guardring, mirror, netlist, pair, route, rows, sizes, tech  # noqa: E402
from iseo_trim.netlist import Capacitor, Device  # noqa: E402

GENERATOR = "blocks/charge_pump.py"
PORTS = ["VDD", "VSS", "UP", "DN", "VCTRL", "IBIAS"]

# Mirror ports are renamed where the pump ties them.
NMOS_NETS = {"DNOUT": "VCTRL", "PBOUT": "PBIAS"}
PMOS_NETS = {"UPOUT": "VCTRL"}


def _renamed(device, nets):
    return Device(device.name, device.kind, nets.get(device.drain, device.drain),
                  nets.get(device.gate, device.gate), nets.get(device.source, device.source),
                  device.body, device.width, device.length, device.fingers, device.units)


def _fingers(table, key, ratio):
    """Fingers of a replica switch: the main switch's fingers scaled by its device's unit ratio."""
    main = table.count(key, high=64)
    scaled = main * ratio
    if scaled.denominator != 1:
        raise sizes.SizesError(f"{table.path}: {key} = {main} fingers does not scale by {ratio} "
                               f"to whole fingers for its replica")
    return int(scaled)


def _mos(table, name, kind, drain, gate, source):
    body = "VSS" if kind == "nmos" else "VDD"
    return Device(name, kind, drain, gate, source, body,
                  table.length(f"bias.{name}.w"), table.length(f"bias.{name}.l"),
                  table.count(f"bias.{name}.fingers", high=64))


DESIGNS = ("switched", "steered")

# The steered pump's sources stay on, so their own source nodes go to the rails.
STEERED_NMOS_NETS = {"DNOUT": "DNC", "PBOUT": "PBIAS", "SN0": "VSS", "SN1": "VSS", "SN2": "VSS"}
STEERED_PMOS_NETS = {"UPOUT": "UPC", "SP0": "VDD", "SP1": "VDD"}


def design(table):
    return table.choice("design.sources", DESIGNS)


def mirror_nets(table):
    if design(table) == "steered":
        return STEERED_NMOS_NETS, STEERED_PMOS_NETS
    return NMOS_NETS, PMOS_NETS


def elements(table):
    nmos_mirror, pmos_mirror = pump_mirrors.nmos_mirror(table), pump_mirrors.pmos_mirror(table)
    nmos_nets, pmos_nets = mirror_nets(table)
    nmos = [_renamed(d, nmos_nets) for d in nmos_mirror.devices()]
    pmos = [_renamed(d, pmos_nets) for d in pmos_mirror.devices()]
    units = {**nmos_mirror.counts(), **pmos_mirror.counts()}
    out = nmos + pmos
    if design(table) == "steered":
        out += _steered(table)
    else:
        out += _switched(table, units)
    return out + _drivers_and_filter(table)


def _switched(table, units):
    out = []

    # SOURCE SWITCH PAIRS
    out += _pairs(table, "switch", (("SN1", "VSS"), ("SN1", "VPARK"), ("SP1", "VDD"), ("SP1", "VPARK")))
    nw, nl = table.length("switch.nmos_finger_w"), table.length("switch.nmos_l")
    pw, pl = table.length("switch.pmos_finger_w"), table.length("switch.pmos_l")

    # ALWAYS-ON REPLICA SWITCHES
    for name, source, ratio in (("MNR0", "SN0", Fraction(units["MN0"], units["MN1"])),
                                ("MNR2", "SN2", Fraction(units["MN2"], units["MN1"]))):
        fingers = _fingers(table, "switch.MNS", ratio)
        out.append(Device(name, "nmos", source, "VDD", "VSS", "VSS", nw * fingers, nl, fingers))
    fingers = _fingers(table, "switch.MPS", Fraction(units["MP0"], units["MP1"]))
    out.append(Device("MPR0", "pmos", "SP0", "VSS", "VDD", "VDD", pw * fingers, pl, fingers))

    # PARK AND CASCODE BIAS
    out += _cascode_bias(table)
    out += [_mos(table, "MPB", "pmos", "VPARK", "PB3", "VDD"),
            _mos(table, "MNP", "nmos", "VPARK", "VPARK", "VSS")]

    # DECOUPLING
    # The mirror gates are held against the kick of their switched sources through Cgs.
    out += _decoupling(table, (("VPARK", "VSS"), ("NCAS", "VSS"), ("PCAS", "VDD"), ("IBIAS", "VSS"), ("PBIAS", "VDD")))
    return out


def _steered(table):
    out = []

    # STEERING PAIRS
    # Each source's current goes to VCTRL while its pulse is high and to PARK otherwise.
    out += _pairs(table, "steer", (("VCTRL", "DNC"), ("PARK", "DNC"), ("VCTRL", "UPC"), ("PARK", "UPC")))

    # CASCODE BIAS AND PARK BUFFER
    out += _cascode_bias(table)
    out += park_buffer(table)

    # DECOUPLING
    # IBIAS comes first, so that the VSS array's landings clear the lower channel.
    out += _decoupling(table, (("IBIAS", "VSS"), ("NCAS", "VSS"), ("PARK", "VSS"), ("PCAS", "VDD"), ("PBIAS", "VDD")),
                       "decap.steered")
    return out


def _pairs(table, section, nets):
    """MNS, MNK, MPS and MPK from a sizes section, each on its (drain, source) of nets in that order."""
    out = []
    gates = {"MNS": "DNT", "MNK": "DNB", "MPS": "UPB", "MPK": "UPT"}
    for (name, gate), (drain, source) in zip(gates.items(), nets):
        kind, body = ("nmos", "VSS") if name.startswith("MN") else ("pmos", "VDD")
        width, length = table.length(f"{section}.{kind}_finger_w"), table.length(f"{section}.{kind}_l")
        fingers = table.count(f"{section}.{name}", high=64)
        out.append(Device(name, kind, drain, gate, source, body, width * fingers, length, fingers))
    return out


def _cascode_bias(table):
    # MN3 copies IBIAS without a cascode. A cascode bias taken from the PMOS leg would have a
    # stable state with no current, since that leg itself hangs on the cascodes.
    return [_mos(table, "MN3", "nmos", "PB3", "IBIAS", "VSS"),
            _mos(table, "MP3", "pmos", "PB3", "PB3", "VDD"),
            _mos(table, "MPC", "pmos", "NCAS", "PB3", "VDD"),
            _mos(table, "MNB", "nmos", "NCAS", "NCAS", "VSS"),
            _mos(table, "MNQ", "nmos", "PCAS", "IBIAS", "VSS"),
            _mos(table, "MPQ", "pmos", "PCAS", "PCAS", "VDD")]


def _decoupling(table, nets, units="decap"):
    side = table.length("decap.unit")
    return [Capacitor(f"C{net}", net, rail, side, side, table.count(f"{units}.{net}", high=64)) for net, rail in nets]


# PARK BUFFER
# Two stages with a class-AB output: an NMOS pair whose halves are copied into one branch, a
# floating pair (MBPF, MBNF) between the output gates BX and BY, and replica stacks that set
# the output's quiescent current. Each line: name, kind, drain, gate, source.
BUFFER = [
    ("MBT", "nmos", "BTAIL", "IBIAS", "VSS"),
    ("MB1", "nmos", "BDA", "VCTRL", "BTAIL"),
    ("MB2", "nmos", "BDB", "PARK", "BTAIL"),
    ("MBA", "pmos", "BDA", "BDA", "VDD"),
    ("MBB", "pmos", "BDB", "BDB", "VDD"),
    ("MBXA", "pmos", "BDC", "BDA", "VDD"),
    ("MBND", "nmos", "BDC", "BDC", "VSS"),
    ("MBNY", "nmos", "BY", "BDC", "VSS"),
    ("MBXB", "pmos", "BX", "BDB", "VDD"),
    ("MBPF", "pmos", "BY", "BVBP", "BX"),
    ("MBNF", "nmos", "BX", "BVBN", "BY"),
    ("MBPO", "pmos", "PARK", "BX", "VDD"),
    ("MBNO", "nmos", "PARK", "BY", "VSS"),
    ("MBSP", "nmos", "BVBP", "IBIAS", "BSP"),
    ("MBSP2", "nmos", "BSP", "IBIAS", "VSS"),
    ("MBPD2", "pmos", "BVBP", "BVBP", "BGP"),
    ("MBPD1", "pmos", "BGP", "BGP", "VDD"),
    ("MBSN", "pmos", "BVBN", "BGP", "VDD"),
    ("MBND2", "nmos", "BVBN", "BVBN", "BGN"),
    ("MBND1", "nmos", "BGN", "BGN", "VSS"),
]


def park_buffer(table):
    """PARK follows VCTRL, which drives only the gate of MB1."""
    out = []
    for name, kind, drain, gate, source in BUFFER:
        body = "VSS" if kind == "nmos" else "VDD"
        fingers = table.count(f"buffer.{name}.fingers", high=16)
        out.append(Device(name, kind, drain, gate, source, body, table.length(f"buffer.{name}.w") * fingers,
                          table.length(f"buffer.{name}.l"), fingers))

    # The Miller capacitors' bottom plates are on PARK, which the PARK capacitor holds anyway. The
    # one on BX lifts the gain margin with a held side from about 2 dB to 11 dB.
    side = table.length("buffer.miller_side")
    out.append(Capacitor("CMB", "BY", "PARK", side, side, table.count("buffer.miller_y_units", high=16)))
    out.append(Capacitor("CXB", "BX", "PARK", side, side, table.count("buffer.miller_x_units", high=16)))
    return out


def _drivers_and_filter(table):
    out = []

    # DRIVERS
    # Both chains have the same stages. UPB and DNB come one stage after UPT and DNT.
    stages = table.count("driver.stages", low=2, high=8)
    for pulse in ("UP", "DN"):
        nets = [pulse] + [f"{pulse}D{index}" for index in range(1, stages + 1)]
        nets[-2:] = [f"{pulse}T", f"{pulse}B"] if stages % 2 == 1 else [f"{pulse}B", f"{pulse}T"]
        for index in range(stages):
            a, y = nets[index], nets[index + 1]
            out.append(Device(f"MD{pulse}N{index + 1}", "nmos", y, a, "VSS", "VSS",
                              table.length("driver.nmos_w"), table.length("driver.nmos_l"), 1))
            out.append(Device(f"MD{pulse}P{index + 1}", "pmos", y, a, "VDD", "VDD",
                              table.length("driver.pmos_w"), table.length("driver.pmos_l"), 1))

    # DRIVER DECOUPLING
    # Gate capacitors beside the inverters carry their edge currents, which would otherwise run
    # in the rails that the mirrors and the loop filter are referred to.
    fingers = table.count("driver.decap_fingers", high=64)
    width, length = table.length("driver.decap_w") * fingers, table.length("driver.decap_l")
    out.append(Device("MDC", "nmos", "VSS", "VDD", "VSS", "VSS", width, length, fingers))

    # LOOP FILTER
    side = table.length("filter.unit")
    out.append(Capacitor("CF", "VCTRL", "VSS", side, side, table.count("filter.units", high=1024)))
    return out


def write(table, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.subckt("charge_pump", PORTS, elements(table), GENERATOR)
    (folder / "charge_pump.spice").write_text(text)
    return folder / "charge_pump.spice"


# LAYOUT

# Origins (lower left of each ring or array) and channels in um. The device cells stand in three
# rows: the NMOS mirror, then a channel, the PMOS mirror with the switches and drivers, a second
# channel, and the bias cells. The capacitor arrays are drawn over them: their bottom plates on
# Metal5 shield the devices from VCTRL, and the routing below stays on Metal1 to Metal4.
SWITCHED_FLOORPLAN = {
    "channels": [(26.0, 46.0), (77.0, 86.0)],
    "bridges": 6.0,                         # x of the first Metal3 bridge between the channels
    "cp_nmos_mirror": (10.0, 0.0),
    "cp_pmos_mirror": (10.0, 47.0),
    "cp_nmos_switches": (130.0, 47.0),
    "cp_pmos_switches": (163.5, 47.0),
    "cp_nmos_drivers": (198.0, 47.0),
    "cp_pmos_drivers": (217.5, 47.0),
    "cp_nmos_bias": (60.0, 87.0),
    "cp_pmos_bias": (120.0, 87.0),
    "cp_filter": (0.0, 7.0),
    "cp_decap_vss": (215.0, 7.0),
    "cp_decap_vdd": (241.0, 7.0),
    "steps": {"cp_filter": 1, "cp_decap_vss": 1, "cp_decap_vdd": -1},   # sense in x of the landing steps
    "joins": 4.4,                           # x of the Metal3 that joins each rail's groups
}

# The steered pump's pairs stand next to the cascode spines they hang on, so their drain nodes
# stay short: the PMOS pair beside its mirror, the NMOS pair over the right end of its mirror.
STEERED_FLOORPLAN = dict(SWITCHED_FLOORPLAN)
STEERED_FLOORPLAN.update({
    "cp_nmos_drivers": (128.0, 47.0),
    "cp_pmos_drivers": (150.5, 47.0),
    "cp_nmos_buffer": (171.8, 47.0),
    "cp_pmos_buffer": (216.5, 47.0),
    "channels": [(26.0, 46.0), (82.0, 93.0)],
    "cp_nmos_bias": (60.0, 94.0),
    "cp_pmos_bias": (120.0, 94.0),
    "cp_miller": (180.0, 94.5),
})
for name in ("cp_nmos_switches", "cp_pmos_switches"):
    del STEERED_FLOORPLAN[name]
# The NMOS mirror and the PMOS buffer are drawn mirrored, so their spines drop into the channels at
# their left ends, clear of the other cells' spines and of the arrays' landings.
STEERED_FLOORPLAN["mirrored"] = ("cp_nmos_mirror", "cp_pmos_buffer")
STEERED_FLOORPLAN["steps"] = {**SWITCHED_FLOORPLAN["steps"], "cp_miller": 0}    # landings in a row drop straight
STEERED_FLOORPLAN["array_channels"] = {"cp_miller": 1}       # the others join the lower channel
RAIL_GROUPS = {(cell, rail): f"{rail}.drivers" for cell in ("cp_nmos_drivers", "cp_pmos_drivers")
               for rail in ("VDD", "VSS")}
RAIL_WIDTH = 1.5         # um, Metal4 rail tracks
TAP_PITCH = 30.0         # um, longest stretch of ring between two taps
GUARD_SPACE = 1.0        # um, driver cells to their guard ring

# VCTRL takes the top track of a channel, beside the quiet rails, and the pulses and switched
# source nodes take the bottom ones, because every femtofarad from them to VCTRL is charge on
# the loop filter at each edge.
SWITCHED = ["UP", "DN", "UPD1", "DND1", "UPT", "UPB", "DNT", "DNB", "VDD.drivers", "VSS.drivers",
            "SN1", "SP1", "SN0", "SN2", "SP0"]
QUIET = ["VDD", "VSS", "VCTRL"]


# In the steered pump PARK and the steered drain nodes come next, and the bias lines run between
# the two rails, since PARK and the buffer's output gates swing by 0.2 V while a side is held.
STEERED_NODES = ["PARK", "DNC", "UPC"]
BIAS_LINES = ["IBIAS", "NCAS", "PBIAS", "PCAS", "PB3"]


def track_order(terminals, steered=False):
    nets = {terminal.net for terminal in terminals}
    if not steered:
        middle = sorted(nets - set(SWITCHED) - set(QUIET))
        return [net for net in SWITCHED if net in nets] + middle + [net for net in QUIET if net in nets]
    groups = [SWITCHED, sorted(nets - set(SWITCHED) - set(QUIET) - set(STEERED_NODES) - set(BIAS_LINES)),
              STEERED_NODES, ["VDD"], BIAS_LINES, ["VSS", "VCTRL"]]
    return [net for group in groups for net in group if net in nets]


def _renamed_mirror(description, nets, name):
    def net(value):
        return nets.get(value, value)

    matched = [mirror.Matched(m.name, net(m.drain), net(m.gate), net(m.source), m.units)
               for m in description.matched]
    extra = [[mirror.Single(s.name, net(s.drain), net(s.gate), net(s.source), s.width, s.length, s.fingers)
              for s in row] for row in description.extra_rows]
    return mirror.Mirror(name, description.kind, description.rail, [], description.unit_width,
                         description.unit_length, matched, description.rows, description.cols,
                         extra, description.seed, description.swaps)


def _singles(layout, kind, parts, rail):
    slots = [rows.slot(layout, kind, d.name, d.gate, d.source, d.drain, d.width, d.length, d.fingers)
             for d in parts]
    return rows.Row(slots)


def _replicas(layout, kind, parts, rail, unit):
    """Always-on replica switches as two-finger units sharing their outer rail strips."""
    slots = []
    for part in parts:
        if part.fingers % 2:
            raise ValueError(f"{part.name} has an odd finger count; a replica unit takes two")
        slots += [rows.Slot(unit, part.name, part.gate, part.source, part.drain) for _ in range(part.fingers // 2)]
    return rows.Row([rows.dummy(unit, rail)] + slots + [rows.dummy(unit, rail)], abut=True)


@dataclass
class Part:
    cell: db.Cell
    outline: db.Box              # ring or array, nm
    pins: dict                   # net -> Metal3 spine, or net -> Metal4 landings of an array
    rail: str                    # None for a capacitor array
    text: list                   # placement report lines
    group: str                   # line of the area split
    active_um2: float = 0.0      # matched gate or capacitor plate area


def cells(layout, table):
    """Every sub-cell of the pump, by name."""
    parts = {element.name: element for element in elements(table) if isinstance(element, Device)}
    caps = {element.name: element for element in elements(table) if isinstance(element, Capacitor)}
    out = {}

    # MIRRORS
    nmos_nets, pmos_nets = mirror_nets(table)
    for description, nets, name in ((pump_mirrors.nmos_mirror(table), nmos_nets, "cp_nmos_mirror"),
                                     (pump_mirrors.pmos_mirror(table), pmos_nets, "cp_pmos_mirror")):
        described = _renamed_mirror(description, nets, name)
        cell, report = mirror.build(layout, described)
        gate = sum(d.gate_area for d in described.devices() if d.name in described.counts())
        out[name] = Part(cell, report.outer, report.spines, described.rail, report.text(GENERATOR).splitlines(),
                         "mirrors", gate)

    # SWITCH PAIRS AND REPLICAS
    # The steered pump's pairs hang on the cascode drains and have no replicas.
    steered = design(table) == "steered"
    pairs = (("nmos", "VSS", "MNS", "MNK", "DNC", ()), ("pmos", "VDD", "MPS", "MPK", "UPC", ())) if steered else \
        (("nmos", "VSS", "MNS", "MNK", "SN1", ("MNR0", "MNR2")), ("pmos", "VDD", "MPS", "MPK", "SP1", ("MPR0",)))
    steering = {}
    for kind, rail, main, park, shared, replicas in pairs:
        a, b = parts[main], parts[park]
        if (a.width / a.fingers, a.length) != (b.width / b.fingers, b.length):
            raise ValueError(f"{main} and {park} fingers differ; a pair shares one finger size")
        own = {d.name: d.drain if d.source == shared else d.source for d in (a, b)}
        described = pair.Pair(kind, shared, pair.Switch(main, a.gate, own[main], a.fingers),
                              pair.Switch(park, b.gate, own[park], b.fingers),
                              a.width / a.fingers, a.length, rail,
                              table.count("placement.seed", low=0, high=2**31))
        switch_row = pair.row(layout, described)
        gate = (a.fingers + b.fingers) * described.finger_width * described.length
        if steered:
            steering[kind] = (switch_row, pair.report(switch_row, described).splitlines(), gate)
            continue
        unit = switch_row.slots[0].unit
        block_rows = [switch_row, _replicas(layout, kind, [parts[name] for name in replicas], rail, unit)]
        cell, block = rows.build(layout, rows.Block(f"cp_{kind}_switches", kind, rail, block_rows))
        out[block.name] = Part(cell, block.outer, block.spines, rail, pair.report(switch_row, described).splitlines(),
                               "switch pairs and replicas", gate)

    # BIAS AND DRIVERS
    stages = table.count("driver.stages", low=2, high=8)
    bias = {"nmos": ["MN3", "MNB", "MNQ"], "pmos": ["MP3", "MPC", "MPQ"]}
    if not steered:
        bias = {"nmos": bias["nmos"] + ["MNP"], "pmos": bias["pmos"] + ["MPB"]}
    groups = {
        "cp_nmos_bias": ("nmos", "VSS", bias["nmos"]),
        "cp_pmos_bias": ("pmos", "VDD", bias["pmos"]),
        "cp_nmos_drivers": ("nmos", "VSS", [f"MD{p}N{i}" for p in ("UP", "DN") for i in range(1, stages + 1)], ["MDC"]),
        "cp_pmos_drivers": ("pmos", "VDD", [f"MD{p}P{i}" for p in ("UP", "DN") for i in range(1, stages + 1)]),
    }
    if steered:
        for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
            names = [name for name, device_kind, *_ in BUFFER if device_kind == kind]
            half = (len(names) + 1) // 2
            groups[f"cp_{kind}_buffer"] = (kind, rail, names[:half], names[half:])
    # The steered pump's pairs stand in the driver cells, on top of the inverters that drive their
    # gates. Edges that cross the pump on long tracks are slow enough to eat a 100 ps pulse.
    for name, (kind, rail, *names) in groups.items():
        block_rows = [_singles(layout, kind, [parts[n] for n in row], rail) for row in names]
        text, gate, first, last = [], 0.0, (), ()
        if name.endswith("_drivers") and kind in steering:
            switch_row, text, gate = steering[kind]
            block_rows.append(switch_row)
            # The steered drain node's spine stands between PARK and VCTRL, away from the edges.
            last = ("PARK", "DNC" if kind == "nmos" else "UPC", "VCTRL")
        elif name.endswith("_buffer"):
            # The bias line stands at the near end, away from the output gates and PARK, which swing
            # while the buffer takes up a held side's current.
            first, last = ("IBIAS",), ("BX", "BY", "PARK")
        cell, block = rows.build(layout, rows.Block(name, kind, rail, block_rows, last=last, first=first))
        group = "PARK buffer" if name.endswith("_buffer") else "cascode bias" if steered else "drivers and park bias"
        if gate:
            group = "drivers and steering pairs"
        out[name] = Part(cell, block.outer, block.spines, rail, text, group, gate)

    # CAPACITOR ARRAYS
    filter_cap = caps["CF"]
    arrays = {
        "cp_filter": caparray.CapArray("cp_filter", filter_cap.width, filter_cap.minus,
                                       {"CF": (filter_cap.plus, filter_cap.units)},
                                       table.count("filter.rows"), table.count("filter.cols")),
        "cp_decap_vss": _decaps(caps, "VSS", "cp_decap_vss", table),
        "cp_decap_vdd": _decaps(caps, "VDD", "cp_decap_vdd", table),
    }
    if steered:
        groups = {name: (caps[name].plus, caps[name].units) for name in ("CMB", "CXB")}
        arrays["cp_miller"] = caparray.CapArray("cp_miller", caps["CMB"].width, caps["CMB"].minus, groups, 1,
                                                sum(units for _, units in groups.values()), ring=False,
                                                pattern="drawing_order")
    for name, described in arrays.items():
        side = {"cp_filter": "left", "cp_miller": "bottom"}.get(name, "right")
        cell, report = caparray.build(layout, described, side=side)
        plates = sum(cap.area for cap in described.capacitors())
        group = {"cp_filter": "loop filter", "cp_miller": "Miller capacitors"}.get(name, "decoupling")
        out[name] = Part(cell, report.outline, report.terminals, None, report.text(GENERATOR).splitlines(), group,
                         plates)
    return out


def _decaps(caps, rail, name, table):
    groups = {cap.plus: (cap.plus, cap.units) for cap in caps.values() if cap.minus == rail and cap.name != "CF"}
    units = sum(count for _, count in groups.values())
    cols = table.count(f"decap.{rail}_cols")
    return caparray.CapArray(name, table.length("decap.unit"), rail, groups, -(-units // cols), cols,
                             ring=False, pattern="drawing_order")


def draw(table):
    """The whole pump; returns the layout, its top cell and the placement report text."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("charge_pump")
    parts = cells(layout, table)
    floorplan = STEERED_FLOORPLAN if design(table) == "steered" else SWITCHED_FLOORPLAN
    channels = [tuple(tech.nm(value) for value in pair_) for pair_ in floorplan["channels"]]

    # PLACE
    placed, shifts = {}, {}
    for name, part in parts.items():
        cell, outline = part.cell, part.outline
        x, y = (tech.nm(value) for value in floorplan[name])
        if name in floorplan.get("mirrored", ()):
            shifts[name] = db.Trans(db.Trans.M90, x + outline.right, y - outline.bottom)
        else:
            shifts[name] = db.Trans(x - outline.left, y - outline.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), shifts[name]))
        placed[name] = outline.transformed(shifts[name])

    # DRIVERS' GUARD RING
    # A ptap ring of its own around both driver cells, tied to VSS apart from the cells' rings.
    drivers = placed["cp_nmos_drivers"] + placed["cp_pmos_drivers"]
    guard = guardring.ring(top, layout, drivers.enlarged(tech.nm(GUARD_SPACE), tech.nm(GUARD_SPACE)), "ptap")
    placed_rings = dict(placed)

    # TERMINALS
    # Cells under the lower channel face up, cells between the channels face both ways, and
    # cells over the upper channel face down. The capacitor arrays join the lower channel.
    lower, upper = channels
    reach = {0: [], 1: []}
    facing = {}
    for name, outline in placed.items():
        pins, rail = parts[name].pins, parts[name].rail
        if rail is None:
            # Landings on one side of an array stand in a line, so each steps aside on Metal4
            # by its own track before it drops, to keep the drops apart.
            landings = sorted((box.transformed(shifts[name]).center(), net)
                              for net, boxes in pins.items() for box in boxes)
            sense = floorplan["steps"][name]
            base = (max if sense > 0 else min)(centre.x for centre, _ in landings)
            for step, (centre, net) in enumerate(landings):
                index = floorplan.get("array_channels", {}).get(name, 0)
                low, high = channels[index]
                if low - tech.nm(1.0) < centre.y < high + tech.nm(1.0):
                    raise ValueError(f"the {net} landing of {name} lies in a channel; move the array")
                x = base + sense * step * route.PITCH if sense else centre.x
                route.hwire(top, layout, "Metal4", centre.x, x, centre.y)
                route.via3(top, layout, x, centre.y)
                reach[index].append(route.Terminal(RAIL_GROUPS.get((name, net), net), x, centre.y))
            continue
        for bottom, top_ in channels:
            if outline.bottom < top_ and outline.top > bottom:
                raise ValueError(f"{name} overlaps a channel")
        if outline.top <= lower[0]:
            facing[name] = [(0, "up")]
        elif outline.bottom >= upper[1]:
            facing[name] = [(1, "down")]
        else:
            facing[name] = [(0, "down"), (1, "up")]
    placed_rings["guard"] = guard
    facing["guard"] = [(0, "down")]
    upper_nets = set()
    for name, sides in facing.items():
        if sides == [(1, "down")]:
            upper_nets |= set(parts[name].pins) | {parts[name].rail}
    for name, index in floorplan.get("array_channels", {}).items():
        if index == 1:
            upper_nets |= set(parts[name].pins)
    provided = set()
    taps = []
    for name, sides in facing.items():
        pins = parts[name].pins if name in parts else {}
        rail = parts[name].rail if name in parts else "VSS"
        for index, side in sides:
            wanted = (lambda net: net in upper_nets) if (index, side) == (1, "up") else (lambda net: True)
            for net, spine in pins.items():
                if not wanted(net):
                    continue
                spine = spine.transformed(shifts[name])
                reach[index].append(route.Terminal(RAIL_GROUPS.get((name, net), net), spine.center().x,
                                                   spine.top if side == "up" else spine.bottom))
                if index == 1 and side == "up":
                    provided.add(net)
            if wanted(rail) and not (index == 1 and (name, rail) in RAIL_GROUPS):
                taps.append((name, index, side, rail))
                if index == 1 and side == "up":
                    provided.add(rail)

    # RING TAPS
    # Each ring is tied at points no more than TAP_PITCH apart along its side that faces a channel,
    # stepped clear of the other nets' drops.
    for name, index, side, rail in taps:
        net = RAIL_GROUPS.get((name, rail), rail)
        metal = guardring.metal_box(placed_rings[name])
        spines = [spine.transformed(shifts[name]) for spine in parts[name].pins.values()] if name in parts else []
        end = (min(spine.left for spine in spines) if spines else metal.right) - tech.nm(1.5)
        start = metal.left + tech.nm(1.0)
        if spines and min(spine.left for spine in spines) < metal.center().x:
            start, end = max(spine.right for spine in spines) + tech.nm(1.5), metal.right - tech.nm(1.0)
        count = max(1, -(-(end - start) // tech.nm(TAP_PITCH)) + 1)
        edge_y = (metal.top - guardring.METAL // 2) if side == "up" else (metal.bottom + guardring.METAL // 2)
        for step in range(count):
            aim = start + (end - start) * step // max(1, count - 1) // tech.GRID * tech.GRID
            trials = [aim + sign * shift * route.PITCH for shift in range(40) for sign in (1, -1)]
            clear = [x for x in trials if start <= x <= end and
                     all(abs(x - other.x) >= tech.nm(0.9) for other in reach[index])]
            if not clear:
                raise ValueError(f"no room for a tap on the ring of {name} near x = {aim / 1000:g} um")
            x = clear[0]
            route.tap(top, layout, x, edge_y)
            reach[index].append(route.Terminal(net, x, edge_y))

    # ROUTE
    nets_of = {index: [t.net for t in terminals] for index, terminals in reach.items()}
    bridged = sorted((upper_nets - provided) & set(nets_of[0]))
    tracks, drops = {}, []
    for index, (bottom, top_) in enumerate(channels):
        used = [t for t in reach[index]
                if nets_of[index].count(t.net) > 1 or t.net in PORTS or t.net in bridged or "." in t.net]
        widths = {net: tech.nm(RAIL_WIDTH) for net in {t.net for t in used} if net.split(".")[0] in ("VDD", "VSS")}
        # The steered pump's local nets share tracks where their spans do not overlap, so no two of
        # them run side by side. Ports, rails and bridged nets run on beyond their drops, so each
        # keeps a track of its own.
        shared = ()
        if design(table) == "steered":
            shared = ({t.net for t in used} - set(QUIET) - set(STEERED_NODES) - set(BIAS_LINES) - set(PORTS)
                      - set(bridged) - set(widths))
        order = track_order(used, design(table) == "steered")
        tracks[index], drawn = route.channel(top, layout, used, bottom, top_, order, widths, shared)
        drops += drawn
    x = tech.nm(floorplan["bridges"])
    for net in bridged:
        low, high = tracks[0][net], tracks[1][net]
        drops.append((net, route.bridge(top, layout, x, low, high)))
        for index, y in ((0, low), (1, high)):
            route.hwire(top, layout, "Metal4", x - 150, min(t.x for t in reach[index] if t.net == net), y)
        x += route.PITCH
    stranded = (upper_nets - provided - set(bridged)) - {None}
    # A net that only one cell has, such as a node inside the buffer, is joined by that cell's own spine.
    owners = {net: {name for name, part in parts.items() if net in part.pins} for net in stranded}
    stranded = {net for net in stranded if net in nets_of[1] and nets_of[1].count(net) < 2 and net not in PORTS
                and len(owners[net]) > 1}
    if stranded:
        raise ValueError(f"nets {sorted(stranded)} of the upper row reach nothing")

    # RAIL GROUPS JOIN AT THE PINS
    # The drivers' rails reach the pins on tracks of their own, so the drivers' edge currents do
    # not flow in the rails that the mirrors and the loop filter are referred to.
    outline = top.bbox()
    x_join = tech.nm(floorplan["joins"])
    for rail in ("VDD", "VSS"):
        group = sorted(y for net, y in tracks[0].items() if net.split(".")[0] == rail)
        for net, y in tracks[0].items():
            if net.split(".")[0] != rail:
                continue
            start = min(t.x for t in reach[0] if t.net == net)
            route.hwire(top, layout, "Metal4", outline.left, max(start, x_join + 150), y, tech.nm(RAIL_WIDTH))
            route.via3(top, layout, x_join, y)
        drops.append((rail, route.bridge(top, layout, x_join, group[0], group[-1])))
        x_join += route.PITCH

    # CHECK DROPS AGAINST SPINES
    space = tech.nm(tech.rule("Mn_b"))
    for net, drop in drops:
        for name, part in parts.items():
            pins, rail = part.pins, part.rail
            if rail is None:
                continue
            for other, spine in pins.items():
                other = RAIL_GROUPS.get((name, other), other)
                if other != net and drop.enlarged(space - 5, space - 5).overlaps(spine.transformed(shifts[name])):
                    raise ValueError(f"a drop of {net} crosses the {other} spine of {name}")

    # PINS
    # Each port's track runs out to the nearer side of the outline, where its pin is.
    for port in PORTS:
        index = 0 if port in tracks[0] else 1
        if port not in tracks[index]:
            raise ValueError(f"port {port} reaches no track")
        xs = [t.x for t in reach[index] if t.net == port]
        y = tracks[index][port]
        width = tech.nm(RAIL_WIDTH) if port in ("VDD", "VSS") else route.TRACK
        side = "left" if min(xs) - outline.left <= outline.right - max(xs) else "right"
        route.side_pin(top, layout, "Metal4", port, outline, side, xs, y, width)

    report = _layout_report(table, parts, placed, top, layout)
    return layout, top, report


def _layout_report(table, parts, placed, top, layout):
    outline = top.bbox()
    lines = [f"# charge_pump placement, generated by {GENERATOR}; do not edit", ""]
    lines.append(f"outline {outline.width() * tech.DBU:.2f} x {outline.height() * tech.DBU:.2f} um, "
                 f"{outline.width() * outline.height() * tech.DBU ** 2:.0f} um2")
    lines.append("")
    lines.append("| cell | x um | y um | width um | height um | area um2 | active um2 | active fraction |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for name, box in placed.items():
        area = box.width() * box.height() * tech.DBU ** 2
        active = parts[name].active_um2
        lines.append(f"| {name} | {box.left * tech.DBU:.2f} | {box.bottom * tech.DBU:.2f} | "
                     f"{box.width() * tech.DBU:.2f} | {box.height() * tech.DBU:.2f} | {area:.0f} | "
                     + (f"{active:.0f} | {active / area:.3f} |" if active else "| |"))

    # AREA SPLIT
    # The arrays are drawn over the device cells, so the two planes add up to more than the outline.
    um2 = tech.DBU ** 2
    arrays = [name for name, part in parts.items() if part.rail is None]
    devices = [name for name in parts if name not in arrays]
    plane = db.Box()
    for name in devices:
        plane += placed[name]
    wiring = plane.area() - sum(placed[name].area() for name in devices)
    lines += ["", "| group | plane | area um2 | active um2 | active fraction |", "|---|---|---|---|---|"]
    groups = {}
    for name, part in parts.items():
        area, active = groups.get(part.group, (0, 0.0))
        groups[part.group] = (area + placed[name].area(), active + part.active_um2)
    for group, (area, active) in groups.items():
        plane_name = "capacitor" if any(parts[n].group == group for n in arrays) else "device"
        fraction = f"{active / (area * um2):.3f}" if active else ""
        lines.append(f"| {group} | {plane_name} | {area * um2:.0f} | {active:.0f} | {fraction} |")
    lines.append(f"| wiring and space between device cells | device | {wiring * um2:.0f} | | |")
    lines.append(f"| device plane, bounding box | device | {plane.area() * um2:.0f} | | |")
    lines.append("")
    lines.append("Active area is matched gate for the mirrors, the gate of the two switches of each pair, "
                 "and MIM plate for the arrays.")
    for name, part in parts.items():
        text = part.text
        if text:
            lines += ["", f"## {name}", ""] + [line for line in text if not line.startswith("# ")]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    table = sizes.load(args.sizes)
    path = write(table, Path(args.out) / "views")
    layout, top, report = draw(table)
    (Path(args.out) / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(Path(args.out) / "gds" / "charge_pump.gds"))
    (Path(args.out) / "views" / "charge_pump.placement.txt").write_text(report)
    box = top.bbox()
    print(f"charge_pump: {path}, {box.width() * tech.DBU:.2f} x {box.height() * tech.DBU:.2f} um")


if __name__ == "__main__":
    main()
