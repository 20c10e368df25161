import argparse
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import pump_mirrors  # noqa: E402
from iseo_trim import netlist, sizes  # noqa: E402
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


def elements(table):
    nmos = [_renamed(d, NMOS_NETS) for d in pump_mirrors.nmos_mirror(table).devices()]
    pmos = [_renamed(d, PMOS_NETS) for d in pump_mirrors.pmos_mirror(table).devices()]
    units = {d.name: d.units for d in nmos + pmos}
    out = nmos + pmos

    # SOURCE SWITCH PAIRS
    nw, nl = table.length("switch.nmos_finger_w"), table.length("switch.nmos_l")
    pw, pl = table.length("switch.pmos_finger_w"), table.length("switch.pmos_l")
    mns, mnk = table.count("switch.MNS", high=64), table.count("switch.MNK", high=64)
    mps, mpk = table.count("switch.MPS", high=64), table.count("switch.MPK", high=64)
    out += [Device("MNS", "nmos", "SN1", "DNT", "VSS", "VSS", nw * mns, nl, mns),
            Device("MNK", "nmos", "SN1", "DNB", "VPARK", "VSS", nw * mnk, nl, mnk),
            Device("MPS", "pmos", "SP1", "UPB", "VDD", "VDD", pw * mps, pl, mps),
            Device("MPK", "pmos", "SP1", "UPT", "VPARK", "VDD", pw * mpk, pl, mpk)]

    # ALWAYS-ON REPLICA SWITCHES
    for name, source, ratio in (("MNR0", "SN0", Fraction(units["MN0"], units["MN1"])),
                                ("MNR2", "SN2", Fraction(units["MN2"], units["MN1"]))):
        fingers = _fingers(table, "switch.MNS", ratio)
        out.append(Device(name, "nmos", source, "VDD", "VSS", "VSS", nw * fingers, nl, fingers))
    fingers = _fingers(table, "switch.MPS", Fraction(units["MP0"], units["MP1"]))
    out.append(Device("MPR0", "pmos", "SP0", "VSS", "VDD", "VDD", pw * fingers, pl, fingers))

    # PARK AND CASCODE BIAS
    # MN3 copies IBIAS without a cascode. A cascode bias taken from the PMOS leg would have a
    # stable state with no current, since that leg itself hangs on the cascodes.
    out += [_mos(table, "MN3", "nmos", "PB3", "IBIAS", "VSS"),
            _mos(table, "MP3", "pmos", "PB3", "PB3", "VDD"),
            _mos(table, "MPC", "pmos", "NCAS", "PB3", "VDD"),
            _mos(table, "MNB", "nmos", "NCAS", "NCAS", "VSS"),
            _mos(table, "MNQ", "nmos", "PCAS", "IBIAS", "VSS"),
            _mos(table, "MPQ", "pmos", "PCAS", "PCAS", "VDD"),
            _mos(table, "MPB", "pmos", "VPARK", "PB3", "VDD"),
            _mos(table, "MNP", "nmos", "VPARK", "VPARK", "VSS")]

    # DECOUPLING
    # The mirror gates are held against the kick of their switched sources through Cgs.
    side = table.length("decap.unit")
    for net, rail in (("VPARK", "VSS"), ("NCAS", "VSS"), ("PCAS", "VDD"), ("IBIAS", "VSS"), ("PBIAS", "VDD")):
        out.append(Capacitor(f"C{net}", net, rail, side, side, table.count(f"decap.{net}", high=64)))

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    path = write(sizes.load(args.sizes), Path(args.out) / "views")
    print(f"charge_pump: {path}")


if __name__ == "__main__":
    main()
