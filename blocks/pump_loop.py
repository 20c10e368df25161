import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import charge_pump  # noqa: E402
from blocks.pump_benches import finish  # noqa: E402
from iseo_trim import netlist, sim, sizes  # noqa: E402
from iseo_trim.netlist import Device  # noqa: E402

GENERATOR = "blocks/pump_loop.py"
FIGURES = ("phase_margin_deg", "gain_margin_db")


def open_loop(table, folder):
    """The pump with MB2's gate on its own port FB and PARK brought out, for benches/loop.sp."""
    elements = []
    for element in charge_pump.elements(table):
        if isinstance(element, Device) and element.name == "MB2":
            if element.gate != "PARK":
                raise ValueError(f"MB2's gate is {element.gate}, not PARK; the loop is not broken where loop.sp expects")
            element = Device(element.name, element.kind, element.drain, "FB", element.source, element.body,
                             element.width, element.length, element.fingers, element.units)
        elements.append(element)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "charge_pump_open.spice"
    path.write_text(netlist.subckt("charge_pump_open", charge_pump.PORTS + ["PARK", "FB"], elements, GENERATOR))
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--corners", default="all")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/loop"))
    args = parser.parse_args()

    corners = sim.corners() if args.corners == "all" else [sim.corner(name) for name in args.corners.split(",")]
    out = Path(args.out)
    path = open_loop(sizes.load(args.sizes), out)
    runs = [sim.Run(f"loop_{corner.name}", sim.BENCHES / "loop.sp", corner, wanted=FIGURES) for corner in corners]
    sim.batch(runs, [path], out / "runs", args.workers)
    lines = ["| corner | phase margin (deg) | gain margin (dB) |", "|---|---|---|"]
    for run in runs:
        if run.error:
            lines.append(f"| {run.corner.name} | failed | failed |")
        else:
            lines.append(f"| {run.corner.name} | {run.values['phase_margin_deg']:.1f} | {run.values['gain_margin_db']:.1f} |")
    finish(out / "table.md", "\n".join(lines) + "\n", [run.error for run in runs if run.error])


if __name__ == "__main__":
    main()
