import contextlib
import logging
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

LIMITS = Path(__file__).resolve().parents[1] / "signoff/fll_pump.limits.toml"
BENCHES = Path(__file__).resolve().parents[1] / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"(?i)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"undefined parameter|could not find a valid modelname|unable to open|"
                     r"no such (vector|variable)|\bmeas\w*\b.*\bfailed|=\s*failed\s*$|invalid\s*$")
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
    return "\n".join([title, header(corner, seed), *cells, *body, *tail, ".end"]) + "\n"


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

def figures(text, wanted=()):
    """{name: value} of the 'name = number' lines of a log; a failure line or a wanted name missing raises."""
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if bad:
        raise SimError(f"ngspice reported: {bad[0][:160]}")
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


def batch(runs, netlists, folder, workers=2):
    """Runs each deck through spicelib, one ngspice thread a run; fills values or error of each."""
    from spicelib.sim.sim_runner import SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(environment(folder / "init"))
    # Every run is read from its log; spicelib's notes of the raw file it finds none of are noise.
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    # spicelib starts ngspice with ngbehavior=kiltpsa, which breaks the kit's .lib sections.
    NGspiceSimulator.set_compatibility_mode(None)
    # spicelib needs a time-out. It is only a guard against a hung ngspice, and a run that
    # reaches it has no log values, so it fails.
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=workers, output_folder=str(folder),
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
        with quiet():
            runner.run(path, run_filename=f"{run.name}.sp", wait_resource=True)
    with quiet():
        runner.wait_completion()
    for run in runs:
        try:
            if not run.log.exists():
                raise SimError(f"no log at {run.log}")
            run.values = figures(run.log.read_text(errors="replace"), run.wanted)
        except SimError as error:
            run.error = f"{run.name}: {error}"
    return runs
