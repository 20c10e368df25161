from pathlib import Path

from blocks import charge_pump
from iseo_trim import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZES = ROOT / "blocks/charge_pump.sizes.toml"


class NoBuffer(Exception):
    pass


def pump_netlist(folder, buffer=None):
    """The pump as charge_pump.write makes it, its PARK buffer swapped for a case file's lines if given."""
    path = charge_pump.write(sizes.load(SIZES), folder)
    if buffer is not None:
        lines = [line for line in path.read_text().split("\n") if not line.upper().startswith("XMB")]
        end = lines.index(".ends charge_pump")
        lines[end:end] = (CASES / buffer).read_text().strip().split("\n")
        path.write_text("\n".join(lines) + "\n")
    return path


def require_buffer(path):
    if not any(line.startswith("XMB") for line in path.read_text().split("\n")):
        raise NoBuffer(f"{path}: no XMB devices")
