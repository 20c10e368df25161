import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import charge_pump, pump_benches  # noqa: E402
from iseo_trim import sim, sizes, sizing  # noqa: E402

FIGURES = [("updn", "trim_code"), ("updn", "pump_current_ua"), ("updn", "mismatch_pct"), ("updn", "gain_error_pct"),
           ("updn", "up_ua"), ("updn", "dn_ua"), ("ripple", "ripple_mv"), ("supply", "supply_ua"),
           ("charge", "q_up_fc"), ("charge", "q_dn_fc"), ("charge", "charge_up_fc"), ("charge", "charge_dn_fc"),
           ("pulse", "gain_pct"), ("pulse", "equal_width_fc"), ("pulse", "q_up_200_fc"), ("pulse", "q_dn_200_fc"),
           ("acquisition", "park_edge_mv"), ("acquisition", "park_peak_mv"), ("acquisition", "park_dc_mv"),
           ("acquisition", "ibias_disturbance_pct"), ("acquisition", "held_swing_pct"), ("acquisition", "charge_error_pct")]

# Each figure's limits for the margin test: the specification's rows, and the plan's charge budget.
MARGINS = {("updn", "mismatch_pct"): "updn_mismatch", ("updn", "pump_current_ua"): "pump_current",
           ("ripple", "ripple_mv"): "ripple", ("supply", "supply_ua"): "supply_current", ("pulse", "gain_pct"): "pulse_gain"}
CHARGE = [("charge", "charge_up_fc"), ("charge", "charge_dn_fc"), ("pulse", "equal_width_fc")]
OWN = {("acquisition", "park_edge_mv"): (-sizing.PARK_ERROR_MV, sizing.PARK_ERROR_MV),
       ("acquisition", "park_dc_mv"): (-sizing.PARK_ERROR_MV, sizing.PARK_ERROR_MV),
       ("acquisition", "ibias_disturbance_pct"): (-sizing.IBIAS_DISTURBANCE_PCT, sizing.IBIAS_DISTURBANCE_PCT),
       ("acquisition", "held_swing_pct"): (-sizing.IBIAS_DISTURBANCE_PCT, sizing.IBIAS_DISTURBANCE_PCT)}


def margin(value, low, high):
    """Distance to the nearer limit, in the figure's unit; negative when it fails."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances)


def moved(schematic, extracted, low, high):
    """True when extraction moved a figure by more than a quarter of its schematic margin."""
    room = margin(schematic, low, high)
    return abs(extracted - schematic) > 0.25 * abs(room)


def limits_of(name):
    if name in CHARGE:
        return -sizing.CHARGE_BUDGET_FC, sizing.CHARGE_BUDGET_FC
    if name in OWN:
        return OWN[name]
    row = MARGINS.get(name)
    if row is None:
        return None
    return sizing.spec_limits()[row]


def comparison(values, corners, not_run=()):
    """Markdown rows: each figure at each corner, schematic then extracted, and the moves.

    not_run holds the (view, bench) pairs left out on purpose, which read as not run, not failed."""
    lines = ["| figure | corner | schematic | extracted | change | moved by more than a quarter of its margin |",
             "|---|---|---|---|---|---|"]
    for name in FIGURES:
        for corner in corners:
            a = values.get(("schematic", name[0], corner.name), {}).get(name[1])
            b = values.get(("extracted", name[0], corner.name), {}).get(name[1])
            text = [("not run" if (view, name[0]) in not_run else "failed" if v is None else f"{v:.4g}")
                    for view, v in (("schematic", a), ("extracted", b))]
            change = "" if a is None or b is None else f"{b - a:+.3g}"
            limits = limits_of(name)
            flag = ""
            if limits is not None and a is not None and b is not None:
                flag = "yes" if moved(a, b, *limits) else "no"
            lines.append(f"| {name[0]}.{name[1]} | {corner.name} | {text[0]} | {text[1]} | {change} | {flag} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/charge_pump.spice"))
    parser.add_argument("--corners", default="all")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/extracted_benches"))
    parser.add_argument("--extracted-benches", default=",".join(sizing.BENCHES),
                        help="benches run on the extracted netlist; the schematic runs them all")
    args = parser.parse_args()

    netlist = Path(args.netlist)
    if not netlist.exists():
        raise SystemExit(f"no extracted netlist at {netlist}; run signoff extract first")
    corners = sim.corners() if args.corners == "all" else [sim.corner(name) for name in args.corners.split(",")]
    typical = next(corner for corner in corners if corner.process == "tt")
    out = Path(args.out)
    table = sizes.load(args.sizes)

    values, errors = {}, []
    chosen = {"schematic": None, "extracted": args.extracted_benches.split(",")}
    for view, given, write in (("schematic", None, charge_pump.write), ("extracted", netlist, None)):
        result = sizing.evaluate(table, out / view, corners, args.workers, netlist=given, write=write,
                                 benches=chosen[view])
        errors += result.errors
        for (bench, corner), figures in result.values.items():
            values[view, bench, corner] = figures
    left = {("extracted", bench) for bench in sizing.BENCHES if bench not in chosen["extracted"]}
    text = comparison(values, corners, left)

    if args.samples:
        text += "\n| VCTRL V | schematic mean % | schematic sigma % | schematic 3 sigma % | " \
                "extracted mean % | extracted sigma % | extracted 3 sigma % |\n|---|---|---|---|---|---|---|\n"
        spreads = {}
        for view, path in (("schematic", out / "schematic/charge_pump.spice"), ("extracted", netlist)):
            spreads[view], _ = sizing.monte_carlo(path, out / f"monte_carlo_{view}", typical, args.samples,
                                                  args.workers)
        for point in spreads["schematic"]:
            a, b = spreads["schematic"][point], spreads["extracted"][point]
            text += f"| {point:g} | " + " | ".join(f"{v:.3f}" for v in (*a, *b)) + " |\n"

    pump_benches.finish(out / "table.md", text, errors)


if __name__ == "__main__":
    main()
