import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iseo_trim import mirror, netlist, sizes, tech  # noqa: E402
from iseo_trim.mirror import Matched, Single  # noqa: E402

GENERATOR = "blocks/pump_mirrors.py"
NMOS_MIN_GATE = 12.0     # um2 a unit, so that MN2 against MN1 stays inside the random budget


def nmos_mirror(table):
    width = table.length("nmos.unit_w")
    length = table.length("nmos.unit_l")
    if width * length < NMOS_MIN_GATE:
        raise sizes.SizesError(f"{table.path}: nmos unit has {width * length:g} um2 of gate, "
                               f"below {NMOS_MIN_GATE:g}")
    finger = table.length("nmos.cascode.finger_w")
    cascode_l = table.length("nmos.cascode.l")

    def cascode(name, drain, source):
        fingers = table.count(f"nmos.cascode.{name}", high=64)
        return Single(name, drain, "NCAS", source, finger * fingers, cascode_l, fingers)

    return mirror.Mirror(
        name="pump_nmos_mirror", kind="nmos", rail="VSS",
        ports=["IBIAS", "NCAS", "SN0", "SN1", "SN2", "DNOUT", "PBOUT", "VSS"],
        unit_width=width, unit_length=length,
        matched=[Matched("MN0", "DN0", "IBIAS", "SN0", table.count("nmos.MN0")),
                 Matched("MN1", "DN1", "IBIAS", "SN1", table.count("nmos.MN1")),
                 Matched("MN2", "DN2", "IBIAS", "SN2", table.count("nmos.MN2"))],
        rows=table.count("nmos.rows"), cols=table.count("nmos.cols"),
        extra_rows=[[cascode("MNC0", "IBIAS", "DN0"), cascode("MNC2", "PBOUT", "DN2"),
                     cascode("MNC1", "DNOUT", "DN1")]],
        seed=table.count("placement.seed", low=0, high=2**31),
        swaps=table.count("placement.swaps", low=0, high=100000))


def pmos_mirror(table):
    finger = table.length("pmos.cascode.finger_w")
    cascode_l = table.length("pmos.cascode.l")

    def cascode(name, drain, source):
        fingers = table.count(f"pmos.cascode.{name}", high=64)
        return Single(name, drain, "PCAS", source, finger * fingers, cascode_l, fingers)

    return mirror.Mirror(
        name="pump_pmos_mirror", kind="pmos", rail="VDD",
        ports=["PBIAS", "PCAS", "SP0", "SP1", "UPOUT", "VDD"],
        unit_width=table.length("pmos.unit_w"), unit_length=table.length("pmos.unit_l"),
        matched=[Matched("MP0", "UP0", "PBIAS", "SP0", table.count("pmos.MP0")),
                 Matched("MP1", "UP1", "PBIAS", "SP1", table.count("pmos.MP1"))],
        rows=table.count("pmos.rows"), cols=table.count("pmos.cols"),
        extra_rows=[[cascode("MPC0", "PBIAS", "UP0"), cascode("MPC1", "UPOUT", "UP1")]],
        seed=table.count("placement.seed", low=0, high=2**31),
        swaps=table.count("placement.swaps", low=0, high=100000))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "views").mkdir(parents=True, exist_ok=True)

    table = sizes.load(args.sizes)
    for description in (nmos_mirror(table), pmos_mirror(table)):
        layout = db.Layout()
        layout.dbu = tech.DBU
        cell, report = mirror.build(layout, description)
        layout.write(str(out / "gds" / f"{description.name}.gds"))
        text = netlist.subckt(description.name, description.ports, description.devices(), GENERATOR)
        (out / "views" / f"{description.name}.spice").write_text(text)
        (out / "views" / f"{description.name}.placement.txt").write_text(report.text(GENERATOR))
        print(f"{description.name}: {report.outer.width() * tech.DBU:.2f} x "
              f"{report.outer.height() * tech.DBU:.2f} um")


if __name__ == "__main__":
    main()
