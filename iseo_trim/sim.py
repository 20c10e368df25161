import contextlib
import logging
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

LIMITS = Path(__file__).resolve().parents[1] / "signoff/fll_pump.limits.toml"
BENCHES = Path(__file__).resolve().parents[1] / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
# ngspice writes these two lines when gmin and source stepping have failed and it takes the end
# of a transient as the operating point. On the extracted pump such a point left 0.8 uA in VUP,
# which drives only gates.
FALLBACK = r"^Note: Transient op started\s*$|^Note: Transient op finished successfully\s*$"
FAILURE = re.compile(r"(?i)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"undefined parameter|could not find a valid modelname|unable to open|"
                     r"no such (vector|variable)|\bmeas\w*\b.*\bfailed|=\s*failed\s*$|invalid\s*$|" + FALLBACK)
GATE_SOURCES = re.compile(r"^\s*gate-only sources:(.*)$", re.I)
GATE_READING = re.compile(r"^\s*i\((\w+)\)(.*)$", re.I)
# The kit's gate leakage of the pump's UP and DN inverters reaches 1.09 nA at fast_hot, so the
# limit sits a decade above it; a transient fallback point left 600 to 800 nA.
GATE_LIMIT = 10e-9    # A
HANG_GUARD = 3600.0   # s


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    """The corners of the locked specification, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SimError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: not valid TOML ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        except KeyError as error:
            raise SimError(f"{path}: a corner lacks {error}") from None
        except (TypeError, ValueError):
            raise SimError(f"{path}: corner {entry.get('name')!r} has a vdd or temp that is not a number") from None
    if not found:
        raise SimError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for one in corners(path):
        if one.name == name:
            return one
    raise SimError(f"{path}: no corner named {name}")


# DECKS

def header(corner, seed=None):
    """Model sections of the corner; a seed turns on local mismatch and fixes its draws."""
    folder = tech.pdk_root() / "libs.tech/ngspice/models"
    end = "_mismatch" if seed is not None else ""
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}",
                "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}",
                "HBT": f"hbt_{corner.hbt}{end}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed if seed is not None else 1}", f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"


def deck(bench, netlists, corner, seed=None, params=None):
    """Bench text with the corner's models and the cells; later .param lines win over the bench's own."""
    lines = Path(bench).read_text().split("\n")
    title, body = lines[0], lines[1:]
    if not title.strip() or title.startswith((".", "*")):
        raise SimError(f"{bench}: the first line must be the deck's title")
    cells = [f'.include "{Path(path).resolve()}"' for path in netlists]
    values = {"vdd": corner.vdd, **(params or {})}
    tail = [f".param {name}={value!r}" if isinstance(value, (int, float)) else f".param {name}={value}"
            for name, value in values.items()]
    body = [_included(line, Path(bench).parent) for line in body if line.strip().lower() != ".end"]
    body = probed(body, netlists)
    return "\n".join([title, header(corner, seed), *cells, *body, *tail, ".end"]) + "\n"


PROBE = re.compile(r"\bv\(xdut\.(\w+)\)", re.I)


def probed(body, netlists):
    """Bench lines whose v(xdut.NET) reads of internal nets name a node that the netlists hold.

    An extraction with resistance splits a net into nodes such as park__a_10_20t3. A probe then
    reads the first of them in name order, and a net with no node at all raises."""
    wanted = {match.lower() for line in body for match in PROBE.findall(line)}
    if not wanted:
        return body
    nodes = set()
    for path in netlists:
        for line in Path(path).read_text().split("\n"):
            words = line.split()
            if words and words[0][:1].upper() in "XMRCDQ" and not line.startswith("*"):
                nodes.update(word.lower() for word in words[1:] if "=" not in word)
    chosen = {}
    for net in sorted(wanted):
        if net in nodes:
            continue
        split = sorted(node for node in nodes if node.startswith(f"{net}__"))
        if not split:
            raise SimError(f"the bench reads v(xdut.{net}), and no netlist has a node {net} or {net}__*")
        chosen[net] = split[0]
    if not chosen:
        return body
    return [PROBE.sub(lambda match: f"v(xdut.{chosen.get(match[1].lower(), match[1])})", line) for line in body]


def _included(line, folder):
    """An .include of a file beside the bench, with its whole path, since the deck runs elsewhere."""
    match = re.match(r"""\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line, re.I)
    if match and not Path(match[1]).is_absolute():
        path = folder / match[1]
        if not path.exists():
            raise SimError(f"{line.strip()}: no file {path}")
        return f'.include "{path.resolve()}"'
    return line


# RESULTS

def gate_currents(text):
    """{source: largest magnitude} of the 'i(vup) = number' readings of the sources that a
    'gate-only sources: vup vdn' line declares; a garbled reading or a source without one raises."""
    lines = text.split("\n")
    declared = set()
    for line in lines:
        match = GATE_SOURCES.match(line)
        if match:
            declared.update(match[1].lower().split())
    worst = {}
    for line in lines:
        match = GATE_READING.match(line)
        if not match or match[1].lower() not in declared:
            continue
        value = re.fullmatch(rf"(?:\[0\])?\s*=\s*({NUMBER})\s*", match[2])
        if not value or not math.isfinite(float(value[1])):
            raise SimError(f"garbled gate current: {line.strip()[:160]}")
        name = match[1].lower()
        worst[name] = max(worst.get(name, 0.0), abs(float(value[1])))
    missing = sorted(declared - set(worst))
    if missing:
        raise SimError(f"no gate current printed for {', '.join(missing)}")
    return worst


def check(text):
    """Raises on an ngspice failure line, a transient fallback or a gate-only source over GATE_LIMIT."""
    for line in text.split("\n"):
        if re.search(FALLBACK, line):
            raise SimError("ngspice fell back to its transient operating point, whose currents do not balance")
        if FAILURE.search(line):
            raise SimError(f"ngspice reported: {line.strip()[:160]}")
    for name, current in gate_currents(text).items():
        if current > GATE_LIMIT:
            raise SimError(f"{name} carries {current:.3g} A at an operating point, where it drives only gates")


def figures(text, wanted=()):
    """{name: value} of the 'name = number' lines of a log, after check."""
    check(text)
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise SimError(f"{match[1]} is not finite")
            found[match[1].lower()] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimError(f"no value printed for {', '.join(missing)}")
    return found


# RUNS

def environment(folder):
    """ngspice start-up file with the kit's compiled models and one thread a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((tech.pdk_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimError(f"no compiled models under {tech.pdk_root()}/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder), "PDK": tech.KIT, "OMP_NUM_THREADS": "1"}


@contextlib.contextmanager
def quiet():
    """ngspice's banner goes to the inherited standard output, which spicelib does not capture."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(os.devnull, "wb") as null:
        os.dup2(null.fileno(), 1)
    try:
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


@dataclass
class Run:
    name: str
    bench: str
    corner: Corner
    seed: int = None
    params: dict = field(default_factory=dict)
    wanted: tuple = ()
    values: dict = None
    error: str = None
    log: Path = None


def log_only():
    """spicelib's ngspice with the log as the run's only output."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # spicelib's own command adds -D ngbehavior=kiltpsa, which breaks the kit's .lib sections, and
    # -r. With a raw file named, ngspice runs one more operating point after the control section,
    # which no bench reads, writes no raw file for it, and spicelib then reports a missing file.
    class LogOnly(NGspiceSimulator):
        raw_extension = ".log"

        @classmethod
        def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
                exe_log=False):
            netlist = Path(netlist_file)
            command = [*cls.spice_exe, "-b", "-o", netlist.with_suffix(".log").as_posix(), netlist.as_posix()]
            # A deck that writes tables with wrdata writes them beside itself.
            return subprocess.run(command, timeout=timeout, stdout=stdout, stderr=stderr,
                                  cwd=cwd or netlist.parent).returncode

    if not LogOnly.is_available():
        raise SimError("ngspice not found")
    return LogOnly


def batch(runs, netlists, folder, workers=2):
    """Runs each deck through spicelib, one ngspice thread a run; fills values or error of each."""
    from spicelib.sim.sim_runner import SimRunner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(environment(folder / "init"))
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    # spicelib needs a time-out. It is only a guard against a hung ngspice, and a run that
    # reaches it has no log values, so it fails.
    runner = SimRunner(simulator=log_only(), parallel_sims=workers, output_folder=str(folder),
                       timeout=HANG_GUARD)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SimError("two runs of one batch share a name")
    for run in runs:
        path = folder / "decks" / f"{run.name}.sp"
        path.parent.mkdir(exist_ok=True)
        path.write_text(deck(run.bench, netlists, run.corner, run.seed, run.params))
        run.log = folder / f"{run.name}.log"
        run.log.unlink(missing_ok=True)
        run.log.with_suffix(".fail").unlink(missing_ok=True)
        with quiet():
            runner.run(path, run_filename=f"{run.name}.sp", wait_resource=True)
    with quiet():
        runner.wait_completion()
    for run in runs:
        try:
            # spicelib renames the log of a run that exits non-zero.
            if run.log.with_suffix(".fail").exists():
                raise SimError(f"ngspice exited with an error, see {run.log.with_suffix('.fail')}")
            if not run.log.exists():
                raise SimError(f"no log at {run.log}")
            run.values = figures(run.log.read_text(errors="replace"), run.wanted)
        except SimError as error:
            run.error = f"{run.name}: {error}"
    return runs
