import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iseo_trim import sim  # noqa: E402

CURVE = re.compile(rf"^\s*curve:\s*vctrl\s+({sim.NUMBER})\s+up\s+({sim.NUMBER})\s+dn\s+({sim.NUMBER})\s*$")
POINTS = 41


class PlotError(RuntimeError):
    pass


def curves(text):
    """(vctrl, up, dn) lists of the updn bench's curve lines; 41 points from 0.4 to 0.8 V or it raises."""
    found = []
    for line in text.split("\n"):
        if line.lstrip().startswith("curve:"):
            match = CURVE.match(line)
            if not match:
                raise PlotError(f"unparsed curve line: {line.strip()[:120]}")
            found.append(tuple(float(value) for value in match.groups()))
    if len(found) != POINTS:
        raise PlotError(f"{len(found)} curve points, not {POINTS}")
    levels = [point[0] for point in found]
    if abs(levels[0] - 0.4) > 1e-6 or abs(levels[-1] - 0.8) > 1e-6 or levels != sorted(levels):
        raise PlotError("curve points do not run from 0.4 to 0.8 V in order")
    return [list(column) for column in zip(*found)]


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (name, code), (levels, up, dn) in results.items():
        line, = axes.plot(levels, [value * 1e6 for value in up], label=f"{name} (code {code})")
        axes.plot(levels, [value * 1e6 for value in dn], linestyle="--", color=line.get_color())
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("current (uA), UP solid, DN dashed")
    axes.set_title("fll_pump after extraction, trimmed at each corner")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="UP and DN current of fll_pump against VCTRL at every corner")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/fll_pump.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/fll_plot"))
    parser.add_argument("--png", default=str(ROOT / "doc/fll_pump_updn.png"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    runs = [sim.Run(f"updn_{corner.name}", ROOT / "benches/fll/updn.sp", corner, wanted=("trim_code",))
            for corner in sim.corners()]
    sim.batch(runs, [args.netlist], args.out, args.workers)
    failed = [run.error for run in runs if run.error]
    if failed:
        sys.exit("\n".join(failed))
    results = {(run.corner.name, int(run.values["trim_code"])): curves(run.log.read_text(errors="replace"))
               for run in runs}
    plot(results, args.png)
    print(f"{args.png}: {len(results)} corners")


if __name__ == "__main__":
    main()
