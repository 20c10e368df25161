import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blocks import pump_mirrors
from iseo_trim import guardring, layoutcheck, mirror, sizes, tech

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks/charge_pump.sizes.toml"
NMOS, PMOS = "pump_nmos_mirror", "pump_pmos_mirror"
CHECKS = (layoutcheck.strip_roles, layoutcheck.array_centring)


def run(command, cwd):
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)}\n{result.stdout}{result.stderr}"


def patched_build(tmp_path, fault):
    """Both mirrors built from a copy of the generator with one fault patch applied."""
    copy = tmp_path / "copy"
    for folder in ("iseo_trim", "blocks"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults" / f"{fault}.patch")], copy)
    run([sys.executable, "blocks/pump_mirrors.py", "--out", "build"], copy)
    return copy / "build/gds"


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    out = tmp_path_factory.mktemp("good")
    table = sizes.load(SIZES)
    built = {}
    for description in (pump_mirrors.nmos_mirror(table), pump_mirrors.pmos_mirror(table)):
        layout = db.Layout()
        layout.dbu = tech.DBU
        cell, report = mirror.build(layout, description)
        path = out / f"{description.name}.gds"
        layout.write(str(path))
        built[description.name] = (path, report)
    return built


# GOOD MIRRORS

@pytest.mark.parametrize("name", [NMOS, PMOS])
def test_built_mirrors_are_clean(good, name):
    path, report = good[name]
    assert report.centring()[0] == 0
    assert layoutcheck.array_centring(path, name) == (0, [])
    assert layoutcheck.strip_roles(path, name) == []


# PLANTED FAULTS

def test_array_off_centre_is_found(tmp_path, good):
    gds = patched_build(tmp_path, "array_off_centre")
    row = good[NMOS][1].rows[0]
    offset, findings = layoutcheck.array_centring(gds / f"{NMOS}.gds", NMOS)
    assert offset == row[1].x - row[0].x
    assert len(findings) == 1
    assert layoutcheck.array_centring(gds / f"{PMOS}.gds", PMOS) == (0, [])


def test_mp1_strips_swapped_is_found(tmp_path, good):
    gds = patched_build(tmp_path, "mp1_strips_swapped")
    odd = next(slot for slot in good[PMOS][1].rows[0] if slot.device == "MP1")
    centre = odd.unit.active.moved(odd.x, odd.y).center()
    findings = layoutcheck.strip_roles(gds / f"{PMOS}.gds", PMOS)
    assert len(findings) == 1
    assert findings[0].position == pytest.approx((centre.x * tech.DBU, centre.y * tech.DBU))
    assert findings[0].nets[1] == "SP1"
    assert layoutcheck.strip_roles(gds / f"{NMOS}.gds", NMOS) == []


@pytest.mark.parametrize("usual, swapped", [(("A", "B", "A"), ("B", "A", "B")),
                                            (("B", "A", "B"), ("A", "B", "A"))])
def test_swapped_unit_is_told_apart_either_way(usual, swapped):
    units = [((0, 0), usual), ((10, 0), swapped), ((20, 0), usual)]
    assert [finding.position for finding in layoutcheck.role_clashes(units)] == [(10, 0)]
    assert len(layoutcheck.role_clashes(units[:2])) == 2


# UNREADABLE LAYOUTS

def test_missing_file_raises(tmp_path):
    for check in CHECKS:
        with pytest.raises(FileNotFoundError):
            check(tmp_path / "absent.gds", NMOS)


def test_missing_cell_raises(good):
    for check in CHECKS:
        with pytest.raises(layoutcheck.CheckError, match="holds no cell"):
            check(good[NMOS][0], "pump_mirror")


def test_no_ring_or_no_units_raises(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(NMOS)
    cell.shapes(tech.layer(layout, "Activ")).insert(db.Box(0, 0, 9000, 1500))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    guardring.ring(cell, layout, db.Box(-20000, -5000, -10000, 5000), "ptap")
    empty = tmp_path / "empty.gds"
    layout.write(str(empty))
    for check in CHECKS:
        with pytest.raises(layoutcheck.CheckError, match="no guard ring"):
            check(bare, NMOS)
        with pytest.raises(layoutcheck.CheckError, match="no units inside"):
            check(empty, NMOS)


@pytest.mark.xfail(strict=True, reason="listed miss: a swapped device of one unit shows no net in both roles")
def test_swapped_device_of_one_unit_is_found():
    units = [((0, 0), ("SP1", "UP1", "SP1")), ((10, 0), ("SP1", "UP1", "SP1")), ((20, 0), ("UP0", "SP0", "UP0"))]
    assert layoutcheck.role_clashes(units)
