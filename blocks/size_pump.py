import argparse
import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import charge_pump  # noqa: E402
from iseo_trim import sim, sizes, sizing  # noqa: E402

GENERATOR = "blocks/size_pump.py"
TIE_BREAK = 0.01     # weight of the mean margin, which only orders trials whose least margins are equal


def suggest(trial, table):
    values = {}
    for key, low, high, step in sizing.parameters(table):
        if isinstance(low, int):
            values[key] = trial.suggest_int(key, low, high, step=step)
        else:
            values[key] = round(trial.suggest_float(key, low, high, step=step), 3)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--trials", type=int, default=60)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/sizing"))
    parser.add_argument("--run", default=datetime.date.today().isoformat() + "-sizing")
    args = parser.parse_args()

    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    out = Path(args.out)
    start = sizes.load(args.sizes)
    corners = sim.corners()
    records = []

    def objective(trial):
        values = suggest(trial, start)
        table = sizing.with_values(start.data, values)
        for kind, floor in (("nmos", sizing.NMOS_MIN_GATE), ("pmos", sizing.PMOS_MIN_GATE)):
            gate = table.length(f"{kind}.unit_w") * table.length(f"{kind}.unit_l")
            if gate < floor:
                records.append((trial.number, values, None, f"{kind} unit of {gate:g} um2"))
                return -2 * sizing.FIRST_FAILS
        result = sizing.evaluate(table, out / f"trial_{trial.number:03d}", corners, args.workers,
                                  write=charge_pump.write)
        least = result.least
        ranked = [margin.margin for margin in result.margins if margin.row not in sizing.UNRANKED]
        score = sizing.score(result.margins) + TIE_BREAK * sum(ranked) / len(ranked)
        records.append((trial.number, values, result, "; ".join(result.errors)))
        print(f"trial {trial.number}: least {least.row} at {least.corner} {least.margin:.3f}", file=sys.stderr)
        return score

    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=args.seed))
    study.enqueue_trial({key: _current(start, key) for key, *_ in sizing.parameters(start)})
    study.optimize(objective, n_trials=args.trials)

    # The sizes file is written before anything else uses the result.
    best = study.best_trial.number
    number, values, result, _ = next(record for record in records if record[0] == best)
    header = [f"Written by {GENERATOR} from trial {best} of {args.trials} (TPE, seed {args.seed}),",
              f"run {args.run}. Edit a size only together with a new sizing run."]
    sizes.dump(result.table.data, args.sizes, header)
    (out / "best.json").write_text(json.dumps({"trial": best, "values": values}, indent=1))

    netlist = charge_pump.write(sizes.load(args.sizes), out / "best")
    typical = sim.corner("typical")
    spread, _ = sizing.monte_carlo(netlist, out / "monte_carlo", typical, args.samples, args.workers)
    report = sizing.report(args, records, best, result, spread)
    Path(ROOT / "runs" / f"{args.run}.md").write_text(report)
    print(report)


def _current(table, key):
    node = table.data
    for part in key.split("."):
        node = node[part]
    return node


if __name__ == "__main__":
    main()
