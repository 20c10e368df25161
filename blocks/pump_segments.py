import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import charge_pump  # noqa: E402
from iseo_trim import netlist, sim, sizes  # noqa: E402

GENERATOR = "blocks/pump_segments.py"
MATCHED = ("MN0", "MN1", "MN2", "MP0", "MP1")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--segments", default="1,2,4,8")
    parser.add_argument("--widths", default="200p,2n,20n")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/segments"))
    args = parser.parse_args()

    table = sizes.load(args.sizes)
    corner = sim.corner(args.corner)
    out = Path(args.out)
    counts = [int(word) for word in args.segments.split(",")]
    widths = args.widths.split(",")
    runs = []
    for count in counts:
        folder = out / f"n{count}"
        folder.mkdir(parents=True, exist_ok=True)
        elements = netlist.segmented(charge_pump.elements(table), MATCHED, count)
        path = folder / "charge_pump.spice"
        path.write_text(netlist.subckt("charge_pump", charge_pump.PORTS, elements, GENERATOR))
        group = [sim.Run(f"charge_n{count}_{width}", sim.BENCHES / "charge.sp", corner, params={"width": width},
                         wanted=("q_up_fc", "q_dn_fc")) for width in widths]
        sim.batch(group, [path], folder / "runs", args.workers)
        runs += [(count, width, run) for width, run in zip(widths, group)]

    lines = ["| segments | pulse | UP charge (fC) | DN charge (fC) |", "|---|---|---|---|"]
    for count, width, run in runs:
        if run.error:
            lines.append(f"| {count} | {width} | failed | failed |")
        else:
            lines.append(f"| {count} | {width} | {run.values['q_up_fc']:.3g} | {run.values['q_dn_fc']:.3g} |")
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    failed = [run.error for *_, run in runs if run.error]
    if failed:
        print("\n".join(failed), file=sys.stderr)
        raise SystemExit(f"{len(failed)} runs failed")


if __name__ == "__main__":
    main()
