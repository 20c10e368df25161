import copy
import math
import re
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import sim, sizes, supplypins, tech

# Rows of the locked specification that the schematic benches measure, and the bench figure of each.
SPEC_ROWS = {"updn_mismatch": "updn.mismatch_pct", "pump_current": "updn.pump_current_ua",
             "ripple": "ripple.ripple_mv", "supply_current": "supply.supply_ua", "pulse_gain": "pulse.gain_pct"}

# Budgets of the plan that no row of the specification holds.
CHARGE_BUDGET_FC = 9.0          # charge per pulse and side that returns to VCTRL, and net charge at equal widths
PARK_ERROR_MV = 20.0            # PARK against VCTRL at the edges of the acquisition bench
IBIAS_DISTURBANCE_PCT = 0.5     # IBIAS line's move and the held side's swing in the acquisition bench
GAIN_BUDGET_PCT = 1.1           # pump current at the nominal IBIAS against 4 x IBIAS, half a code
RANDOM_TARGET_PCT = 1.5         # Pelgrom 3 sigma; the 2 % aim on the schematic less a 0.5 % systematic mean
AREA_LIMIT_UM2 = 30000.0
MIRROR_AREA_PER_GATE = 8.0      # drawn mirror area over gate area, from the first mirror cells
CAP_PITCH_UM = 0.6              # spacing added to each cap_cmim unit side

# Figures that each bench must print for a run to count.
BENCHES = {"updn": ("trim_code", "pump_current_ua", "mismatch_pct", "up_ua", "dn_ua", "gain_error_pct"),
           "ripple": ("ripple_mv",), "supply": ("supply_ua",),
           "charge": ("q_up_fc", "q_dn_fc", "charge_up_fc", "charge_dn_fc"),
           "pulse": ("gain_pct", "equal_width_fc", "q_up_200_fc", "q_dn_200_fc"),
           "acquisition": ("park_edge_mv", "park_peak_mv", "park_dc_mv", "ibias_disturbance_pct", "held_swing_pct",
                           "charge_error_pct")}
DESIGNS = ("switched", "steered")
STEERED_ONLY = ("acquisition",)       # the first design has no PARK buffer

# Searched sizes: key, low, high, step.
PARAMETERS = [
    ("nmos.unit_w", 1.0, 6.0, 0.5),
    ("nmos.unit_l", 3.0, 16.0, 1.0),
    ("pmos.unit_w", 2.0, 10.0, 0.5),
    ("pmos.unit_l", 2.0, 12.0, 1.0),
    ("nmos.cascode.finger_w", 0.5, 3.0, 0.5),
    ("nmos.cascode.l", 0.3, 1.0, 0.1),
    ("bias.MNB.l", 4.0, 30.0, 1.0),
    ("bias.MPQ.l", 4.0, 30.0, 1.0),
    ("decap.IBIAS", 2, 16, 2),
    ("decap.PBIAS", 2, 16, 2),
]
# The steered pump keeps the first design's mirrors and searches the steering pairs and the
# cascodes they hang on. The PARK buffer is held by its own loop and acquisition benches, which
# its compensation was set on, so it is not searched here.
STEERED_PARAMETERS = [
    ("steer.nmos_finger_w", 0.5, 2.0, 0.25),
    ("steer.pmos_finger_w", 0.5, 2.0, 0.25),
    ("nmos.cascode.finger_w", 0.5, 3.0, 0.5),
    ("pmos.cascode.finger_w", 1.0, 3.0, 0.5),
]
NMOS_MIN_GATE = 12.0
PMOS_MIN_GATE = 16.0


def parameters(table):
    """The searched sizes of the table's design."""
    return STEERED_PARAMETERS if table.choice("design.sources", DESIGNS) == "steered" else PARAMETERS

# Rows that rank trials after every other row passes: the pump's gain against the trim range.
SECOND_ROWS = ("gain_error",)
# Rows that are reported but rank nothing: the PARK buffer's recovery before an edge, a listed miss
# that the searched sizes move by under 5 %, would otherwise pick the winner by noise.
UNRANKED = ("park_error",)
FIRST_FAILS = 10.0              # added below zero when a first row fails, so such a trial ranks last


def score(margins):
    """Least margin of the first rows; once they all pass, the least over every ranked row.

    A trial that misses a first row always ranks below one that meets them all."""
    ranked = [margin for margin in margins if margin.row not in UNRANKED]
    first = worst([margin for margin in ranked if margin.row not in SECOND_ROWS])
    if first.margin < 0:
        return first.margin - FIRST_FAILS
    return worst(ranked).margin


class SizingError(RuntimeError):
    pass


# MARGINS

@dataclass(frozen=True)
class Margin:
    row: str
    corner: str
    value: float
    margin: float


def normalised(value, low=None, high=None, magnitude=False):
    """Distance to the nearest limit over the limit's own scale; negative outside."""
    if value is None or not math.isfinite(value):
        raise SizingError(f"no finite value to hold against the limits ({value!r})")
    if magnitude:
        value = abs(value)
    if low is not None and high is not None:
        return min(value - low, high - value) / ((high - low) / 2)
    if high is not None:
        return (high - value) / abs(high)
    if low is not None:
        return (value - low) / abs(low)
    raise SizingError("a margin needs a limit")


def worst(margins):
    """The smallest margin; on a tie the first in the list."""
    if not margins:
        raise SizingError("no margins to choose from")
    least = margins[0]
    for margin in margins[1:]:
        if margin.margin < least.margin:
            least = margin
    return least


def spec_limits(path=sim.LIMITS):
    """{row: (low, high)} of the rows that sizing holds, from the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    found = {row["name"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])}
    missing = [name for name in SPEC_ROWS if name not in found]
    if missing:
        raise SizingError(f"{path}: no [[spec]] rows {missing}")
    return {name: found[name] for name in SPEC_ROWS}


# ESTIMATES

def kit_mismatch():
    """Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos from the kit's mismatch library."""
    text = (tech.pdk_root() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto_mm", "factuo_mm"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}\s*=\s*({sim.NUMBER})", text, re.M)
            if not match:
                raise SizingError(f"the kit's mismatch library has no sg13g2_lv_{kind}_{name}")
            found[kind, name] = float(match[1])
    return found


def random_3sigma(table, gm_i, coefficients):
    """3 sigma of (Iup - Idn) / I in %, from the pairs MN2:MN1 and MP1:MP0.

    gm_i holds gm/I in 1/V of nmos and pmos at the typical corner. The kit's threshold and
    current-factor terms (per um of the square root of gate area) add in quadrature. Its
    width and length draws are left out: they are under 0.2 % for units of 2 um and more."""
    variance = 0.0
    for kind, small, large in (("nmos", "MN2", "MN1"), ("pmos", "MP0", "MP1")):
        unit = table.length(f"{kind}.unit_w") * table.length(f"{kind}.unit_l")
        inverse = 1 / (unit * table.count(f"{kind}.{small}")) + 1 / (unit * table.count(f"{kind}.{large}"))
        threshold = coefficients[kind, "delvto_mm"] * gm_i[kind]
        current = coefficients[kind, "factuo_mm"]
        variance += (threshold ** 2 + current ** 2) * inverse
    return 300 * math.sqrt(variance)


def area_estimate(table):
    """um2 of the pump: cap_cmim units on their pitch and mirrors at the drawn ratio to gate area."""
    cap = (table.length("filter.unit") + CAP_PITCH_UM) ** 2 * table.count("filter.units", high=1024)
    units = table.data["decap"]
    if table.choice("design.sources", DESIGNS) == "steered":
        units = units["steered"]
    decaps = sum(value for value in units.values() if isinstance(value, int))
    cap += (table.length("decap.unit") + CAP_PITCH_UM) ** 2 * decaps
    gate = 0.0
    for kind, names in (("nmos", ("MN0", "MN1", "MN2")), ("pmos", ("MP0", "MP1"))):
        unit = table.length(f"{kind}.unit_w") * table.length(f"{kind}.unit_l")
        gate += unit * (sum(table.count(f"{kind}.{name}") for name in names) + 2 * table.count(f"{kind}.rows"))
    return cap + MIRROR_AREA_PER_GATE * gate


# EVALUATION

@dataclass
class Evaluation:
    table: sizes.Sizes
    values: dict = field(default_factory=dict)     # (bench, corner) -> figures
    errors: list = field(default_factory=list)
    margins: list = field(default_factory=list)

    @property
    def least(self):
        return worst(self.margins)


def with_values(data, values, path="sizing trial"):
    """A copy of the sizes data with each dotted key replaced."""
    data = copy.deepcopy(data)
    for key, value in values.items():
        node = data
        parts = key.split(".")
        for part in parts[:-1]:
            if part not in node:
                raise SizingError(f"{path}: no table {part} for {key}")
            node = node[part]
        if parts[-1] not in node:
            raise SizingError(f"{path}: no key {key}")
        node[parts[-1]] = value
    return sizes.Sizes(Path(path), data)


def evaluate(table, folder, corners, workers, benches_folder=sim.BENCHES, netlist=None, write=None, benches=None):
    """Run every bench at every corner and hold the figures.

    The benches run on the schematic that write(table, folder) writes and returns the path of, or
    on a given netlist such as an extracted one. Exactly one of the two must be given."""
    if (netlist is None) == (write is None):
        raise SizingError("evaluate needs either a netlist or a schematic writer, not both or neither")
    folder = Path(folder)
    if benches is not None:
        chosen = list(benches)
        unknown = [bench for bench in chosen if bench not in BENCHES]
        if unknown or not chosen:
            raise SizingError(f"benches must be some of {', '.join(BENCHES)}, got {chosen}")
    steered = table.choice("design.sources", DESIGNS) == "steered"
    if benches is None:
        chosen = [bench for bench in BENCHES if steered or bench not in STEERED_ONLY]
    runs = [sim.Run(f"{bench}_{corner.name}", f"{benches_folder}/{bench}.sp", corner, wanted=BENCHES[bench])
            for bench in chosen for corner in corners]
    if netlist is None:
        netlist = write(table, folder)
        # The operating bench probes devices by their schematic names, which extraction renumbers.
        typical = next(corner for corner in corners if corner.process == "tt")
        operating = "operating_steered" if steered else "operating"
        runs.append(sim.Run("operating_typical", f"{benches_folder}/{operating}.sp", typical,
                            wanted=("gm_i_mn1", "gm_i_mp1")))
    sim.batch(runs, [netlist], folder / "runs", workers)
    result = Evaluation(table)
    for run in runs:
        if run.error:
            result.errors.append(run.error)
            continue
        # Both designs' operating benches file their figures under one name.
        bench = "operating" if run.name.startswith("operating_") else Path(run.bench).stem
        result.values[bench, run.corner.name] = run.values
        if steered and bench == "supply":
            try:
                worst = supplypins.Result(supplypins.deviations(supplypins.readings(run.log.read_text()))).worst
            except sim.SimError as error:
                result.errors.append(f"{run.name}: {error}")
                continue
            result.values["pins", run.corner.name] = {"worst_pct": worst.pct}
    result.margins = margins(result, corners)
    return result


def margins(result, corners, limits=None):
    """Every row at every corner, and the estimates at typical; a missing figure is a margin of -1."""
    limits = limits or spec_limits()
    found = []
    for corner in corners:
        for row, figure in SPEC_ROWS.items():
            bench, name = figure.split(".")
            value = result.values.get((bench, corner.name), {}).get(name)
            low, high = limits[row]
            found.append(Margin(row, corner.name, value, normalised(value, low, high) if value is not None else -1.0))
        value = result.values.get(("updn", corner.name), {}).get("gain_error_pct")
        found.append(Margin("gain_error", corner.name, value,
                            normalised(value, -GAIN_BUDGET_PCT, GAIN_BUDGET_PCT) if value is not None else -1.0))
        for side in ("up", "dn"):
            value = result.values.get(("charge", corner.name), {}).get(f"charge_{side}_fc")
            found.append(Margin(f"charge_{side}", corner.name, value,
                                normalised(value, high=CHARGE_BUDGET_FC, magnitude=True) if value is not None else -1.0))
        value = result.values.get(("pulse", corner.name), {}).get("equal_width_fc")
        found.append(Margin("equal_width", corner.name, value,
                            normalised(value, high=CHARGE_BUDGET_FC, magnitude=True) if value is not None else -1.0))
        if result.table.choice("design.sources", DESIGNS) == "steered":
            value = result.values.get(("pins", corner.name), {}).get("worst_pct")
            found.append(Margin("supply_pins", corner.name, value,
                                normalised(value, high=supplypins.LIMIT_PCT, magnitude=True)
                                if value is not None else -1.0))
            acquisition = result.values.get(("acquisition", corner.name), {})
            for row, name, limit in (("park_error", "park_edge_mv", PARK_ERROR_MV),
                                     ("park_dc", "park_dc_mv", PARK_ERROR_MV),
                                     ("ibias_disturbance", "ibias_disturbance_pct", IBIAS_DISTURBANCE_PCT),
                                     ("held_swing", "held_swing_pct", IBIAS_DISTURBANCE_PCT)):
                value = acquisition.get(name)
                found.append(Margin(row, corner.name, value,
                                    normalised(value, high=limit, magnitude=True) if value is not None else -1.0))
    typical = next(corner for corner in corners if corner.process == "tt")
    operating = result.values.get(("operating", typical.name))
    if operating:
        gm_i = {"nmos": operating["gm_i_mn1"], "pmos": operating["gm_i_mp1"]}
        estimate = random_3sigma(result.table, gm_i, kit_mismatch())
        found.append(Margin("random_3sigma", typical.name, estimate, normalised(estimate, high=RANDOM_TARGET_PCT)))
    else:
        found.append(Margin("random_3sigma", typical.name, None, -1.0))
    area = area_estimate(result.table)
    found.append(Margin("area", "-", area, normalised(area, high=AREA_LIMIT_UM2)))
    return found


# MONTE CARLO

def monte_carlo(netlist, folder, corner, samples, workers, points=(0.4, 0.6, 0.8), bench=sim.BENCHES / "updn.sp"):
    """mismatch_signed_pct of each sample at each VCTRL; seeds 1 to samples."""
    runs = [sim.Run(f"mc_{index:02d}_{round(point * 100)}", bench, corner, seed=index,
                    params={"vctrl": point}, wanted=("mismatch_signed_pct", "trim_code"))
            for index in range(1, samples + 1) for point in points]
    sim.batch(runs, [netlist], folder, workers)
    failed = [run.error for run in runs if run.error]
    if failed:
        raise SizingError(f"{len(failed)} Monte Carlo runs failed, first: {failed[0]}")
    out = {}
    for point in points:
        values = [run.values["mismatch_signed_pct"] for run in runs if run.params["vctrl"] == point]
        out[point] = spread(values)
    return out, runs


def spread(values):
    """mean, sigma and the larger of |mean - 3 sigma| and |mean + 3 sigma|."""
    if len(values) < 2:
        raise SizingError(f"a spread needs two samples or more, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise SizingError("a sample is not finite")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


# REPORT

def report(args, records, best, result, spread):
    searched = parameters(result.table)
    lines = [f"# Schematic sizing of charge_pump, run {args.run}", ""]
    lines += [f"Command: `python blocks/size_pump.py --trials {args.trials} --seed {args.seed} "
              f"--samples {args.samples} --workers {args.workers}`. Optuna TPE with seed {args.seed}, "
              f"{args.trials} trials, the first of them the sizes file as it stood. Units under {NMOS_MIN_GATE:g} um2 (NMOS) "
              f"or {PMOS_MIN_GATE:g} um2 (PMOS) were refused unsimulated. Every trial ran the benches "
              f"{', '.join(sorted({bench for bench, _ in result.values if bench not in ('operating', 'pins')}))} "
              f"at the seven corners of the specification and operating at "
              f"typical, on the schematic netlist with the bench's IBIAS source. Trials rank by their least margin "
              f"over every row but {', '.join(SECOND_ROWS + UNRANKED)}; once all of those pass, by the least over every row but "
              f"{', '.join(UNRANKED)}, which is reported and ranks nothing. Trial {best} "
              f"ranked first and was written to the sizes file.", ""]
    lines += ["| trial | least margin | row | corner | " + " | ".join(key for key, *_ in searched) + " |",
              "|---" * (4 + len(searched)) + "|"]
    for number, values, trial, note in records:
        if trial is None:
            lines.append(f"| {number} | refused | {note} | | " + " | ".join(f"{values[key]:g}" for key, *_ in searched) + " |")
            continue
        least = trial.least
        lines.append(f"| {number} | {least.margin:.3f} | {least.row} | {least.corner} | "
                     + " | ".join(f"{values[key]:g}" for key, *_ in searched) + " |")
    lines += ["", f"## Margins of trial {best}", "",
              "Margins are normalised to each limit: (limit - value) / limit for a maximum, and the distance "
              "to the nearer end over half the range for pump_current and gain_error. gain_error holds the pump's "
              "current at the nominal IBIAS within half a trim code (1.1 %) of 10 uA, so that the pump spends little "
              "of the trim range. The charge rows hold the plan's 9 fC a pulse and side and equal_width the net charge at equal widths to the same 9 fC. "
              "For the steered pump, supply_pins holds the pin check of the PARK buffer to 10 % of the DN current, park_error and park_dc the acquisition bench's PARK error at the edges and "
              f"at its operating points to {PARK_ERROR_MV:g} mV, and ibias_disturbance and held_swing its IBIAS-line move and the held side's swing to {IBIAS_DISTURBANCE_PCT:g} %. "
              "random_3sigma is a Pelgrom estimate from the kit's coefficients and gm/I at typical against "
              f"{RANDOM_TARGET_PCT:g} % (the 2 % aim less a systematic mean of about 0.5 %), and area an estimate "
              "against the 30,000 um2 row.", "",
              "| row | corner | value | margin |", "|---|---|---|---|"]
    for margin in result.margins:
        value = "failed" if margin.value is None else f"{margin.value:.4g}"
        lines.append(f"| {margin.row} | {margin.corner} | {value} | {margin.margin:.3f} |")
    lines += ["", f"## Monte Carlo at typical, trial {best}", "",
              f"{args.samples} samples of local mismatch (the kit's mismatch sections, seeds 1 to {args.samples}), "
              "each trimmed by the bench's own code search, updn bench on the schematic.", "",
              "| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean -/+ 3 sigma) (%) |", "|---|---|---|---|"]
    for point, (mean, sigma, value) in spread.items():
        lines.append(f"| {point:g} | {mean:.3f} | {sigma:.3f} | {value:.3f} |")
    return "\n".join(lines) + "\n"
