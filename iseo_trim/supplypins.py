import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import sim

LEVELS = (0.4, 0.6, 0.8)    # V on VCTRL
STATES = ("00", "10", "01", "11")
LIMIT_PCT = 10.0            # of the DN current
PINS = re.compile(r"^\s*pins:(.*)$")
READING = re.compile(rf"^\s*state\s+(\S+)\s+vctrl\s+({sim.NUMBER})\s+supply\s+({sim.NUMBER})\s+"
                     rf"control\s+({sim.NUMBER})\s*$")
MEANING = {"10": "UP on, DN parked", "01": "DN on, UP parked"}


class PinError(sim.SimError):
    pass


@dataclass(frozen=True)
class Deviation:
    level: float        # V
    state: str
    dn_current: float   # A, -control of state 01
    excess: float       # A, supply less that of state 11
    expected: float     # A

    @property
    def pct(self):
        return (self.excess - self.expected) / self.dn_current * 100

    def text(self):
        return (f"vctrl {self.level:g} V, state {self.state} ({MEANING[self.state]}): draws "
                f"{self.excess * 1e6:.3f} uA over both on against {self.expected * 1e6:.3f} uA, "
                f"DN current {self.dn_current * 1e6:.3f} uA, {self.pct:+.2f} %")


@dataclass(frozen=True)
class Result:
    deviations: tuple

    @property
    def worst(self):
        return max(self.deviations, key=lambda one: abs(one.pct))


def readings(text):
    """{(level, state): (supply, control)} of the pins lines; every level and state exactly once."""
    found = {}
    for line in text.split("\n"):
        pins = PINS.match(line)
        if not pins:
            continue
        match = READING.match(pins[1])
        if not match or match[1] not in STATES:
            raise PinError(f"unparsed pins line: {line.strip()[:160]}")
        supply, control = float(match[3]), float(match[4])
        if not (math.isfinite(supply) and math.isfinite(control)):
            raise PinError(f"pins line with a number that is not finite: {line.strip()[:160]}")
        level = next((one for one in LEVELS if math.isclose(float(match[2]), one, abs_tol=1e-6)), None)
        if level is None:
            raise PinError(f"pins line at a VCTRL level outside {LEVELS}: {line.strip()[:160]}")
        key = (level, match[1])
        if key in found:
            raise PinError(f"state {key[1]} at vctrl {level:g} V is printed twice")
        found[key] = (supply, control)
    if not found:
        raise PinError("no pins lines in the log")
    missing = [f"state {state} at vctrl {level:g} V" for level in LEVELS for state in STATES
               if (level, state) not in found]
    if missing:
        raise PinError(f"no pins line for {', '.join(missing)}")
    return found


def deviations(found):
    out = []
    for level in LEVELS:
        supply = {state: found[level, state][0] for state in STATES}
        dn_current = -found[level, "01"][1]
        if not dn_current > 0:
            raise PinError(f"vctrl {level:g} V: the DN current is {dn_current:.3g} A, so nothing can be "
                           f"held against it")
        out.append(Deviation(level, "10", dn_current, supply["10"] - supply["11"], dn_current))
        out.append(Deviation(level, "01", dn_current, supply["01"] - supply["11"], 0.0))
    return tuple(out)


def check(text, limit=LIMIT_PCT):
    """Result of the pin check of a supply bench log; raises PinError if it fails or cannot be read."""
    sim.check(text)
    result = Result(deviations(readings(text)))
    failing = sorted((one for one in result.deviations if not abs(one.pct) <= limit), key=lambda one: -abs(one.pct))
    if failing:
        raise PinError(f"the PARK buffer fails the pin check (limit {limit:g} % of the DN current): "
                       + "; ".join(one.text() for one in failing))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iseo_trim.supplypins",
                                     description="Pin check of the PARK buffer on a supply bench log")
    parser.add_argument("log", type=Path)
    args = parser.parse_args(argv)
    try:
        result = check(args.log.read_text(errors="replace"))
    except OSError as error:
        print(f"{args.log}: {error.strerror}", file=sys.stderr)
        return 1
    except sim.SimError as error:
        print(f"{args.log}: {error}", file=sys.stderr)
        return 1
    for one in result.deviations:
        print(one.text())
    worst = result.worst
    print(f"worst_pct = {worst.pct:.4g}")
    print(f"worst at vctrl {worst.level:g} V, state {worst.state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
