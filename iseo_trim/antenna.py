import argparse
import os
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

from . import tech

DECK = "libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
TIMEOUT = 600    # s, one cell

# Every category the kit's deck writes. A report without one of them did not run that rule.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"] +
         [f"Ant.{rule}_{via}" for via in VIAS for rule in "df"] + ["Ant.g", "Ant.h", "Ant.i"])


class AntennaError(RuntimeError):
    pass


# REPORT

def markers(path, cell):
    """Markers per rule in a KLayout report of the antenna deck; a report that is missing,
    garbled, of another cell or short of a rule raises."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except FileNotFoundError:
        raise AntennaError(f"{path}: no report") from None
    except ET.ParseError as error:
        raise AntennaError(f"{path}: not a report ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{path}: not a KLayout report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{path}: report of cell {top!r}, not {cell!r}")

    rules = {item.findtext("name") for item in root.find("categories").findall("category")}
    missing = [rule for rule in RULES if rule not in rules]
    if missing:
        raise AntennaError(f"{path}: the deck wrote no {', '.join(missing)}")

    found = {}
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise AntennaError(f"{path}: a marker of unknown rule {rule!r}")
        found[rule] = found.get(rule, 0) + 1
    return found


def verdict(path, cell):
    """One line for the cell and whether it passed."""
    found = markers(path, cell)
    if not found:
        return f"{cell}: clean, {len(RULES)} rules", True
    rules = ", ".join(f"{rule} {count}" for rule, count in sorted(found.items()))
    count = sum(found.values())
    return f"{cell}: {count} marker{'s' if count > 1 else ''} ({rules})", False


# RUN

def run(layout, cell, out):
    """The kit's deck on one cell in KLayout batch mode; returns the report's path."""
    # KLayout takes a relative report path from the layout's folder, so every path is made whole.
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    report, log = out / f"{cell}.lyrdb", out / f"{cell}.log"
    report.unlink(missing_ok=True)
    if not Path(layout).is_file():
        raise AntennaError(f"{layout}: no layout")
    command = ["klayout", "-b", "-r", str(tech.pdk_root() / DECK),
               "-rd", f"input={Path(layout).resolve()}", "-rd", f"topcell={cell}", "-rd", f"report={report}",
               "-rd", f"log={log}", "-rd", f"threads={len(os.sched_getaffinity(0))}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise AntennaError("klayout is not on the path") from None
    except subprocess.TimeoutExpired:
        raise AntennaError(f"{cell}: the antenna deck ran over {TIMEOUT} s") from None
    text = done.stdout + done.stderr
    (out / f"{cell}.out").write_text(text)

    # KLayout exits with 0 after some errors of the deck, such as a report it could not write.
    if done.returncode or "ERROR:" in text:
        raise AntennaError(f"{cell}: klayout failed (exit {done.returncode}); see {out / f'{cell}.out'}")
    return report


def library(config):
    """Cells and their layouts from a signoff configuration's [library] table."""
    table = tomllib.loads(Path(config).read_text()).get("library", {})
    cells, layout = table.get("cells"), table.get("layout")
    if not cells or not layout:
        raise AntennaError(f"{config}: [library] gives no cells or no layout")
    return [(cell, layout.format(cell=cell)) for cell in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's antenna deck on every cell of a library")
    parser.add_argument("config", help="signoff configuration with a [library] table")
    parser.add_argument("--out", default="build/antenna")
    parser.add_argument("--cells", help="comma-separated subset of the library")
    args = parser.parse_args(argv)

    try:
        cells = library(args.config)
        if args.cells:
            wanted = args.cells.split(",")
            unknown = set(wanted) - {cell for cell, _ in cells}
            if unknown:
                raise AntennaError(f"{args.config}: no cells {sorted(unknown)}")
            cells = [(cell, layout) for cell, layout in cells if cell in wanted]
    except (AntennaError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"antenna: {error}")
        return 1

    failed = 0
    for cell, layout in cells:
        try:
            line, passed = verdict(run(layout, cell, Path(args.out)), cell)
        except (RuntimeError, OSError) as error:
            line, passed = str(error), False
        print(f"antenna {'PASS' if passed else 'FAIL'} {line}")
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
