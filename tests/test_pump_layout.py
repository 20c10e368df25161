import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from iseo_trim import layoutcheck, tech

ROOT = Path(__file__).resolve().parents[1]


def build(folder, patch=None):
    for name in ("iseo_trim", "blocks"):
        shutil.copytree(ROOT / name, folder / name)
    if patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)],
                                cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    subprocess.run([sys.executable, "blocks/charge_pump.py", "--out", "build"], cwd=folder, check=True,
                   capture_output=True)
    return folder / "build/gds/charge_pump.gds"


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return build(tmp_path_factory.mktemp("good"))


def test_every_ring_reaches_its_rail_pin(good):
    findings, rings = layoutcheck.untied_rings(good, "charge_pump")
    assert rings == 9            # eight device cells and the drivers' guard ring
    assert findings == []


def test_a_ring_tied_only_through_the_substrate_is_found(tmp_path):
    gds = build(tmp_path, "tests/faults/nmos_mirror_untied.patch")
    findings, _ = layoutcheck.untied_rings(gds, "charge_pump")
    assert len(findings) == 1
    assert findings[0].nets == ("VSS",)


@pytest.mark.parametrize("cell", ["cp_nmos_mirror", "cp_pmos_mirror"])
def test_the_pumps_mirrors_keep_their_strip_roles_and_centring(good, cell):
    assert layoutcheck.strip_roles(good, cell) == []
    offset, findings = layoutcheck.array_centring(good, cell)
    assert findings == []


def test_a_layout_without_rail_pins_cannot_be_judged(tmp_path, good):
    layout = db.Layout()
    layout.read(str(good))
    top = layout.cell("charge_pump")
    top.shapes(layout.layer(db.LayerInfo(*tech.LAYERS["Metal4.text"]))).clear()
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(layoutcheck.CheckError, match="no Metal4 pin for VDD, VSS"):
        layoutcheck.untied_rings(bare, "charge_pump")


def test_a_missing_layout_cannot_be_judged(tmp_path):
    with pytest.raises(FileNotFoundError):
        layoutcheck.untied_rings(tmp_path / "none.gds", "charge_pump")


def test_every_pin_lies_on_the_outline(good):
    layout = db.Layout()
    layout.read(str(good))
    top = layout.cell("charge_pump")
    outline = top.bbox()
    pins = {}
    for shape in top.shapes(layout.layer(db.LayerInfo(*tech.LAYERS["Metal4.pin"]))).each():
        box = shape.bbox()
        pins[box] = box.left == outline.left or box.right == outline.right
    assert len(pins) == 6
    assert all(pins.values())
