import argparse
import csv
import itertools
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sim
from .refmeasure import CODES, MeasureError, centre_check

BENCH = "updn"
CODED_BENCHES = ("updn", "supply", "ripple", "pulse", "startup")   # benches that print trim_code
FIGURES = ("trim_code", "pump_current_ua", "up_ua", "dn_ua", "mismatch_pct")
SAMPLE_CODES = range(1, 15)
BEGIN = "<!-- trim table begin -->"
END = "<!-- trim table end -->"
NOTE = "Generated from signoff's run by `python -m iseo_trim.trimtable table`. Do not edit it by hand."
SAME = 1e-6   # relative; signoff and the log both hold six digits


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    bench: str
    corner: str
    folder: str
    code: int


@dataclass(frozen=True)
class Run:
    corners: dict   # corner: {figure: value}, in the specification's order
    samples: tuple


# SPECIFICATION

def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    names = [entry.get("name") for entry in data.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise TableError(f"{path}: no [[corner]] with a name")
    return data, names


def _bench(row):
    figure = row.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise TableError(f"row {row.get('name')!r}: figure {figure!r} is not BENCH.NAME")
    return figure.split(".", 1)


def sampled_runs(limits):
    """(bench, corner, folder) of every Monte Carlo run whose bench prints a trim code."""
    data, names = limits
    typical = [entry["name"] for entry in data["corner"] if entry.get("process") == "tt"]
    runs = []
    for row in data.get("spec", []):
        if not row.get("samples"):
            continue
        bench, _ = _bench(row)
        if bench not in CODED_BENCHES:
            continue
        samples = row["samples"]
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise TableError(f"row {row.get('name')!r}: samples = {samples!r}")
        points = [[(key, value) for value in (values if isinstance(values, list) else [values])]
                  for key, values in row.get("at", {}).items()]
        for corner in row.get("corners", typical):
            if corner not in names:
                raise TableError(f"row {row.get('name')!r}: no corner named {corner}")
            for point in itertools.product(*points):
                # The folder names are those that signoff 1.6c writes, which its help does not give,
                # so a missing folder fails the read rather than dropping the sample.
                stem = corner + "".join(f"_{key}_{value}" for key, value in point)
                for sample in range(1, samples + 1):
                    run = (bench, corner, f"{stem}_sample_{sample}")
                    if run not in runs:
                        runs.append(run)
    return runs


def judged_rows(limits):
    """(row, figure, corners) of the rows that signoff judges on a table figure at each corner."""
    data, names = limits
    rows = []
    for row in data.get("spec", []):
        bench, figure = _bench(row)
        if bench != BENCH or figure not in FIGURES or row.get("samples") or row.get("at"):
            continue
        rows.append((row.get("name"), figure, row.get("corners", names)))
    return rows


# SIGNOFF'S RUN

def _report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no report") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path}: no checks in the report")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise TableError(f"{path}: the report has no spec check, so signoff ran no bench")
    return report


def _figures(folder, bench, name, wanted=None):
    log = folder / "spec" / bench / name / "run.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise TableError(f"no run of bench {bench} at {name} ({log})") from None
    try:
        return sim.figures(text, wanted or (FIGURES if bench == BENCH else ("trim_code",)))
    except sim.SimError as error:
        raise TableError(f"{log}: {error}") from None


def _sample_code(folder, bench, name):
    """A run's code, or None where the run printed its code as failed.

    Only the code is read: a run whose transient needed ngspice's operating-point fallback, as the
    ripple bench's did once at slow_cold, still found its code by the search before it."""
    log = folder / "spec" / bench / name / "run.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise TableError(f"no run of bench {bench} at {name} ({log})") from None
    found = [line.split("=", 1)[1].strip() for line in text.split("\n")
             if line.split("=", 1)[0].strip() == "trim_code" and "=" in line]
    if len(found) != 1:
        raise TableError(f"{log}: {len(found)} lines give trim_code, exactly one is needed")
    if found[0] == "failed":
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise TableError(f"{log}: trim_code = {found[0]} is not a number") from None
    return _code(value, f"{bench} at {name}")


def _code(value, where):
    if not float(value).is_integer() or not 0 <= value < CODES:
        raise TableError(f"{where}: trim_code {value:g} is not a whole number from 0 to {CODES - 1}")
    return int(value)


def _values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not signoff's table of values (columns {reader.fieldnames})")
            lines = list(reader)
    except FileNotFoundError:
        raise TableError(f"{path}: no table of values") from None
    found = {}
    for number, line in enumerate(lines, 2):
        if line["netlist"] != "layout":
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{number}: {line['value']!r} is not a number") from None
        found.setdefault((line["row"], line["where"]), []).append(value)
    return found


def _agree(folder, corners, limits):
    """Each figure that signoff judged at a corner equals the one in that corner's log."""
    values = _values(folder)
    for row, figure, names in judged_rows(limits):
        for corner in names:
            judged = values.get((row, corner))
            if not judged:
                raise TableError(f"values.csv has no {row} at {corner}, so signoff did not judge it")
            if len(judged) > 1:
                raise TableError(f"values.csv has {len(judged)} values of {row} at {corner}")
            if corner not in corners:
                raise TableError(f"row {row} names corner {corner}, which the specification does not hold")
            logged = corners[corner][figure]
            if not math.isclose(judged[0], logged, rel_tol=SAME, abs_tol=1e-12):
                raise TableError(f"{row} at {corner}: values.csv has {judged[0]:g}, the run's log {logged:g}")


def read_run(report, limits_path=sim.LIMITS):
    """Figures of bench updn at every corner and the trim code of every sampled run."""
    _report(report)
    folder = Path(report).parent
    limits = read_limits(limits_path)

    corners = {}
    for corner in limits[1]:
        figures = _figures(folder, BENCH, corner)
        figures["trim_code"] = _code(figures["trim_code"], f"{BENCH} at {corner}")
        corners[corner] = figures
    _agree(folder, corners, limits)

    samples = [Sample(bench, corner, name, _sample_code(folder, bench, name))
               for bench, corner, name in sampled_runs(limits)]
    return Run(corners, tuple(samples))


def corner_codes(report, limits_path=sim.LIMITS):
    """{corner: code} that every coded bench of the run found at that corner, and the benches read.

    A bench that did not run at all is left out; one that ran must have a log at every corner, and
    the benches must agree on each corner's code."""
    _report(report)
    folder = Path(report).parent
    limits = read_limits(limits_path)
    benches = [bench for bench in CODED_BENCHES if (folder / "spec" / bench).is_dir()]
    if not benches:
        raise TableError(f"{folder / 'spec'}: no run of a bench that prints a trim code ({', '.join(CODED_BENCHES)})")
    codes = {}
    for corner in limits[1]:
        found = {bench: _sample_code(folder, bench, corner) for bench in benches}
        missing = [bench for bench, code in found.items() if code is None]
        if missing:
            raise TableError(f"{', '.join(missing)} found no code at {corner}")
        if len(set(found.values())) > 1:
            raise TableError(f"the benches found different codes at {corner}: "
                             + ", ".join(f"{bench} {code}" for bench, code in found.items()))
        codes[corner] = next(iter(found.values()))
    samples = []
    for bench, corner, name in sampled_runs(limits):
        if bench in benches:
            samples.append(Sample(bench, corner, name, _sample_code(folder, bench, name)))
    return codes, benches, tuple(samples)


# TABLE

def table_lines(run):
    lines = [BEGIN, NOTE, "",
             "| corner | code | pump current (uA) | UP (uA) | DN (uA) | largest UP/DN mismatch (%) |",
             "|---|---|---|---|---|---|"]
    for corner, figures in run.corners.items():
        lines.append(f"| {corner} | {figures['trim_code']} | {figures['pump_current_ua']:.3f} | "
                     f"{figures['up_ua']:.3f} | {figures['dn_ua']:.3f} | {figures['mismatch_pct']:.2f} |")
    groups = {}
    for sample in run.samples:
        groups.setdefault((sample.bench, sample.corner), []).append(sample.code)
    if groups:
        lines += ["", "| bench | corner | Monte Carlo runs | runs without a code | lowest code | highest code |",
                  "|---|---|---|---|---|---|"]
        for (bench, corner), codes in groups.items():
            found = [code for code in codes if code is not None]
            low, high = (min(found), max(found)) if found else ("-", "-")
            lines.append(f"| {bench} | {corner} | {len(codes)} | {len(codes) - len(found)} | {low} | {high} |")
    lines.append(END)
    return lines


def findings(run):
    """What breaks the trim flow's acceptance: off-centre corner codes, and samples at an end code."""
    try:
        found = centre_check({corner: figures["trim_code"] for corner, figures in run.corners.items()})
    except MeasureError as error:
        raise TableError(str(error)) from None
    for sample in run.samples:
        if sample.code is None:
            found.append(f"{sample.bench} at {sample.folder}: the run found no code")
        elif sample.code not in SAMPLE_CODES:
            found.append(f"{sample.bench} at {sample.folder}: code {sample.code}, "
                         f"outside {SAMPLE_CODES[0]} to {SAMPLE_CODES[-1]}")
    return found


# DATASHEET

def _block(path):
    """The doc's lines and the indices of its two marker lines."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise TableError(f"{path}: no such document") from None
    marks = {}
    for mark in (BEGIN, END):
        found = [index for index, line in enumerate(lines) if line.strip() == mark]
        if len(found) != 1:
            raise TableError(f"{path}: {len(found)} lines '{mark}', exactly one is needed")
        marks[mark] = found[0]
    if marks[END] < marks[BEGIN]:
        raise TableError(f"{path}: '{END}' comes before '{BEGIN}'")
    return lines, marks[BEGIN], marks[END]


def write_table(path, run):
    lines, begin, end = _block(path)
    lines[begin:end + 1] = table_lines(run)
    Path(path).write_text("\n".join(lines))


def compare_table(path, run):
    """The first line of the doc's table that differs from the run's, or None."""
    lines, begin, end = _block(path)
    held = [line.rstrip() for line in lines[begin:end + 1]]
    wanted = table_lines(run)
    for offset, (old, new) in enumerate(itertools.zip_longest(held, wanted)):
        if old != new:
            return f"{path}:{begin + offset + 1}: '{old}' where the run gives '{new}'"
    return None


def table_codes(path):
    """{corner: code} of the datasheet's trim table."""
    lines, begin, end = _block(path)
    codes = {}
    inside = False
    for line in lines[begin + 1:end]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["corner", "code"]:
            inside = True
            continue
        if not inside or cells[0].startswith("-"):
            continue
        if not line.strip():
            break
        try:
            codes[cells[0]] = int(cells[1])
        except (ValueError, IndexError):
            raise TableError(f"{path}: the row {line.strip()!r} has no whole code") from None
    if not codes:
        raise TableError(f"{path}: the trim table has no corner rows")
    return codes


def code_findings(codes, held, samples):
    """What breaks the trim flow's acceptance, and every corner whose code the datasheet gives otherwise."""
    try:
        found = centre_check(codes)
    except MeasureError as error:
        raise TableError(str(error)) from None
    for corner in codes.keys() | held.keys():
        if codes.get(corner) != held.get(corner):
            found.append(f"{corner}: the run gives code {codes.get(corner)}, the datasheet {held.get(corner)}")
    for sample in samples:
        if sample.code is None:
            found.append(f"{sample.bench} at {sample.folder}: the run found no code")
        elif sample.code not in SAMPLE_CODES:
            found.append(f"{sample.bench} at {sample.folder}: code {sample.code}, "
                         f"outside {SAMPLE_CODES[0]} to {SAMPLE_CODES[-1]}")
    return sorted(found)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iseo_trim.trimtable")
    parser.add_argument("action", choices=("table", "check", "codes"),
                        help="write the table, compare it with a whole run, or compare its codes with any run "
                             "of the benches that print one")
    parser.add_argument("report", help="build/signoff/fll_pump/report.json of a signoff run")
    parser.add_argument("--doc", required=True, help="datasheet with the two marker lines")
    parser.add_argument("--limits", default=str(sim.LIMITS))
    args = parser.parse_args(argv)

    if args.action == "codes":
        try:
            codes, benches, samples = corner_codes(args.report, args.limits)
            problems = code_findings(codes, table_codes(args.doc), samples)
        except TableError as error:
            sys.exit(f"error: trimtable: {error}")
        if problems:
            sys.exit("\n".join(f"error: trimtable: {problem}" for problem in problems))
        print(f"trim codes of {len(codes)} corners from {', '.join(benches)} and {len(samples)} sampled runs "
              f"agree with {args.doc}")
        return
    try:
        run = read_run(args.report, args.limits)
        problems = findings(run)
        if args.action == "table":
            write_table(args.doc, run)
            print(f"{args.doc}: trim table of {len(run.corners)} corners and {len(run.samples)} sampled runs")
            for problem in problems:
                print(f"note: {problem}")
            return
        difference = compare_table(args.doc, run)
    except TableError as error:
        sys.exit(f"error: trimtable: {error}")
    if difference:
        problems.insert(0, f"the table differs from the run: {difference}")
    if problems:
        sys.exit("\n".join(f"error: trimtable: {problem}" for problem in problems))
    print(f"trim table: {len(run.corners)} corners and {len(run.samples)} sampled runs agree with {args.doc}")


if __name__ == "__main__":
    main()
