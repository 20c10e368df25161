import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 16
MIN_SPAN = 50.0   # C
VDD_MATCH = 1e-3   # V


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    """The run ended away from the running reference's current, so it never settled within it."""


# TABLES

def read_wrdata(path, columns):
    """The columns of an ngspice wrdata table as lists of floats; anything short or garbled raises."""
    path = Path(path)
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise MeasureError(f"{path}: {columns!r} columns asked for")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no table") from None
    found = [[] for _ in range(columns)]
    rows = 0
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        # wrdata puts a blank line between the segments of a nested sweep.
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {columns} were expected")
        for column, field in zip(found, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field} is not a finite number")
            column.append(value)
        rows += 1
    if not rows:
        raise MeasureError(f"{path}: empty table")
    return found


def _checked(name, values, least=1):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a list of numbers") from None
    if len(values) < least:
        raise MeasureError(f"{name}: {len(values)} points, at least {least} needed")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name}: a value is not finite")
    return values


def _paired(xname, xs, yname, ys, least):
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} {xname} against {len(ys)} {yname}")
    return _checked(xname, xs, least), _checked(yname, ys, least)


def _rising(name, values):
    for index in range(1, len(values)):
        if values[index] <= values[index - 1]:
            raise MeasureError(f"{name}: point {index} ({values[index]:g}) does not rise above "
                               f"the one before ({values[index - 1]:g})")


def _positive(name, values):
    for index, value in enumerate(values):
        if value <= 0:
            raise MeasureError(f"{name}: point {index} is {value:g}, not a positive current")


# TEMPERATURE AND SUPPLY

def tempco_ppm(temps, currents):
    """Box-method temperature coefficient in ppm/C."""
    temps, currents = _paired("temperatures", temps, "currents", currents, 3)
    _rising("temperatures", temps)
    _positive("currents", currents)
    span = temps[-1] - temps[0]
    if span < MIN_SPAN:
        raise MeasureError(f"temperatures span {span:g} C, under {MIN_SPAN:g} C")

    mean = sum(currents) / len(currents)
    return (max(currents) - min(currents)) / (mean * span) * 1e6


def _at(vdds, currents, vdd):
    nearest = min(range(len(vdds)), key=lambda index: abs(vdds[index] - vdd))
    if abs(vdds[nearest] - vdd) > VDD_MATCH:
        raise MeasureError(f"no sweep point within 1 mV of VDD = {vdd:g} V")
    return currents[nearest]


def line_pct_per_v(vdds, currents, low=0.95, high=1.32):
    """Line sensitivity in %/V between two VDD points of a DC sweep."""
    vdds, currents = _paired("VDD points", vdds, "currents", currents, 2)
    _rising("VDD points", vdds)
    _positive("currents", currents)
    if high - low <= 2 * VDD_MATCH:
        raise MeasureError(f"VDD range {low:g} to {high:g} V is too narrow")

    # End-point slope, not the steepest one inside the range.
    change = _at(vdds, currents, high) - _at(vdds, currents, low)
    middle = (low + high) / 2
    above = next(index for index, vdd in enumerate(vdds) if vdd >= middle)
    if vdds[above] == middle:
        centre = currents[above]
    else:
        share = (middle - vdds[above - 1]) / (vdds[above] - vdds[above - 1])
        centre = currents[above - 1] + share * (currents[above] - currents[above - 1])
    return abs(change) / centre / (high - low) * 100


# START-UP

def settle_us(times, currents, dc_current, low, high, tolerance=0.01, run_us=40.0):
    """Time in us from the start of the VDD ramp until the current holds within tolerance of its end value."""
    times, currents = _paired("times", times, "currents", currents, 1)
    _rising("times", times)
    for name, value in (("DC current", dc_current), ("low", low), ("high", high)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} is {value:g}, not a positive current")
    if not low < high:
        raise MeasureError(f"untrimmed range {low:g} to {high:g} A is empty")

    if times[-1] < run_us * 1e-6 * (1 - 1e-6):
        raise MeasureError(f"run stops at {times[-1] * 1e6:g} us, short of {run_us:g} us")
    final = currents[-1]
    if abs(final - dc_current) > tolerance * dc_current:
        raise NotSettled(f"current ends at {final:g} A, more than {tolerance:.0%} from "
                         f"the DC current {dc_current:g} A")
    if not low <= final <= high:
        raise NotSettled(f"current ends at {final:g} A, outside the untrimmed range {low:g} to {high:g} A")

    band = tolerance * final
    outside = [index for index, current in enumerate(currents) if abs(current - final) > band]
    # The ramp starts from 0 V, so a current already in the band at the first sample means the
    # table does not hold the start-up.
    if not outside:
        raise MeasureError("current is inside the band from the first sample; no start-up in the table")
    # Read at the first sample of the settled run, late by at most one time step.
    return times[outside[-1] + 1] * 1e6


def logged(path, names):
    """The values printed as 'name = number' in a run's log, each exactly once, in the order asked."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such log") from None
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{path}: {match[1]} is printed twice")
            found[match[1]] = match[2]
    values = []
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values.append(value)
    return values


# TRIM DAC

@dataclass(frozen=True)
class CodeMap:
    currents: tuple
    step: float   # A, mean step
    step_pct: float   # mean step in % of the mean current
    worst_step_lsb: float   # largest |step - mean step| in mean steps

    def nearest(self, target):
        """(code, out_of_range) for a target current; a tie goes to the lower code."""
        code = min(range(CODES), key=lambda index: abs(self.currents[index] - target))
        out = target < self.currents[0] - self.step / 2 or target > self.currents[-1] + self.step / 2
        return code, out


def code_map(currents):
    """Output current of the 4-bit trim DAC at codes 0 to 15, checked for order and even steps."""
    currents = _checked("code currents", currents)
    if len(currents) != CODES:
        raise MeasureError(f"{len(currents)} code currents, {CODES} expected")
    _positive("code currents", currents)

    step = (currents[-1] - currents[0]) / (CODES - 1)
    if step <= 0:
        raise MeasureError("code 15 gives no more current than code 0")
    errors = []
    for code in range(1, CODES):
        rise = currents[code] - currents[code - 1]
        if rise <= 0:
            raise MeasureError(f"code {code} gives {currents[code]:g} A, not above code {code - 1}")
        if abs(rise - step) > step / 2:
            raise MeasureError(f"code {code} steps {rise / step:.2f} LSB from code {code - 1}, "
                               f"more than half an LSB off the mean step")
        errors.append(abs(rise - step) / step)

    mean = sum(currents) / CODES
    return CodeMap(tuple(currents), step, step / mean * 100, max(errors))


def centre_check(codes):
    """Findings for the chosen trim codes of the corners: typical 7 or 8, every corner 2 to 13."""
    if not codes:
        raise MeasureError("no corner codes")
    for name, code in codes.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"{name}: code {code!r} is not a whole number from 0 to 15")
    if "typical" not in codes:
        raise MeasureError("no code for the typical corner")

    findings = []
    if codes["typical"] not in (7, 8):
        findings.append(f"typical: code {codes['typical']}, not 7 or 8")
    for name, code in codes.items():
        if code < 2:
            findings.append(f"{name}: code {code}, below 2")
        elif code > 13:
            findings.append(f"{name}: code {code}, above 13")
    return findings


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iseo_trim.refmeasure")
    commands = parser.add_subparsers(dest="measure", required=True)
    commands.add_parser("tempco", help="temperature, current table").add_argument("table")
    commands.add_parser("line", help="VDD, current table").add_argument("table")
    reference = commands.add_parser("reference", help="line.txt and tempco.txt of one reference bench run")
    reference.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    startup = commands.add_parser("startup", help="startup.txt and the DC figures in run.log of one fll_pump start-up run")
    startup.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    settle = commands.add_parser("settle", help="time, current table")
    settle.add_argument("table")
    for name in ("--dc", "--low", "--high"):
        settle.add_argument(name, type=float, required=True, metavar="A")
    args = parser.parse_args(argv)

    try:
        if args.measure == "reference":
            folder = Path(args.folder)
            supplies, currents = read_wrdata(folder / "line.txt", 2)
            print(f"line_pct_per_v = {line_pct_per_v(supplies, currents):.6g}")
            temps, currents = read_wrdata(folder / "tempco.txt", 2)
            print(f"tempco_ppm = {tempco_ppm(temps, currents):.6g}")
            return
        if args.measure == "startup":
            folder = Path(args.folder)
            dc, low, high = (value * 1e-6 for value in logged(folder / "run.log", ("dc_ua", "low_ua", "high_ua")))
            times, currents = read_wrdata(folder / "startup.txt", 2)
            try:
                value = settle_us(times, currents, dc, low, high)
            except NotSettled as error:
                # The run's length stands as the figure, so that the row fails on a value.
                print(f"startup: {error}; it did not settle within the run")
                value = times[-1] * 1e6
            print(f"settle_us = {value:.6g}")
            return
        xs, currents = read_wrdata(args.table, 2)
        if args.measure == "tempco":
            name, value = "tempco_ppm", tempco_ppm(xs, currents)
        elif args.measure == "line":
            name, value = "line_pct_per_v", line_pct_per_v(xs, currents)
        else:
            name, value = "settle_us", settle_us(xs, currents, args.dc, args.low, args.high)
    except MeasureError as error:
        # The leading "error:" is what sim.figures takes as a failed run when the line reaches the log.
        sys.exit(f"error: {args.measure}: {error}")
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
