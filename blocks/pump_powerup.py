import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks.pump_benches import finish  # noqa: E402
from iseo_trim import sim, supplypins  # noqa: E402

NODES = ["ibias", "pbias", "ncas", "pcas", "park"]
FIGURES = (["trim_code", "end_supply_ua", "op_supply_ua", "drift_ua"]
           + [f"{when}_{node}_v" for node in NODES for when in ("end", "op")])
def supply_states(run, level=0.6):
    """{state: uA} of the supply bench's operating points at VCTRL = level."""
    found = supplypins.readings(run.log.read_text(errors="replace"))
    return {state: found[level, state][0] * 1e6 for state in supplypins.STATES}


def row(view, corner, ramp, state, values, supply):
    """One table line: supply current at the end and at DC, and the bias node furthest from DC."""
    gaps = {node: (values[f"end_{node}_v"] - values[f"op_{node}_v"]) * 1e6 for node in NODES}
    node = max(gaps, key=lambda name: abs(gaps[name]))
    return (f"| {view} | {corner} | {ramp}s | {state} | {values['trim_code']:g} | {values['end_supply_ua']:.3f} | "
            f"{values['op_supply_ua']:.3f} | {supply:.3f} | {values['drift_ua']:+.3f} | {node} {gaps[node]:+.1f} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=str(ROOT / "build/views/charge_pump.spice"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/charge_pump.spice"))
    parser.add_argument("--corners", default="slow_cold,typical,fast_hot")
    parser.add_argument("--ramps", default="1u,100u")
    parser.add_argument("--states", default="00,10")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/powerup"))
    args = parser.parse_args()

    corners = [sim.corner(name) for name in args.corners.split(",")]
    states = args.states.split(",")
    if any(state not in ("00", "01", "10", "11") for state in states):
        raise SystemExit("a state is two digits, UP then DN, each 0 or 1")
    out = Path(args.out)
    lines = ["| netlist | corner | VDD ramp | UP DN | code | end of run (uA) | DC, same deck (uA) | "
             "DC, supply bench (uA) | change over the last 5 us (uA) | bias node furthest from DC (uV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    errors = []
    for view, path in (("schematic", Path(args.schematic)), ("extracted", Path(args.extracted))):
        if not path.exists():
            raise SystemExit(f"no {view} netlist at {path}")

        # SUPPLY BENCH AND POWER-UP RUNS
        supply = [sim.Run(f"supply_{corner.name}", sim.BENCHES / "supply.sp", corner, wanted=("supply_ua",))
                  for corner in corners]
        runs = [sim.Run(f"powerup_{corner.name}_{ramp}_{state}", sim.BENCHES / "powerup.sp", corner,
                        params={"ramp": ramp, "up": int(state[0]), "dn": int(state[1])}, wanted=tuple(FIGURES))
                for corner in corners for ramp in args.ramps.split(",") for state in states]
        sim.batch(supply + runs, [path], out / view, args.workers)

        # TABLE
        levels = {}
        for run in supply:
            try:
                if run.error:
                    raise sim.SimError(run.error)
                levels[run.corner.name] = supply_states(run)
            except sim.SimError as error:
                errors.append(f"{view}: {error}")
        for run in runs:
            if run.error:
                errors.append(f"{view}: {run.error}")
                continue
            state = f"{run.params['up']}{run.params['dn']}"
            bench = levels.get(run.corner.name, {}).get(state)
            if bench is None:
                continue
            lines.append(row(view, run.corner.name, run.params["ramp"], state, run.values, bench))
    finish(out / "table.md", "\n".join(lines) + "\n", errors)


if __name__ == "__main__":
    main()
