import functools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blocks import pump_mirrors
from iseo_trim import guardring, hbtarray, layoutcheck, mirror, resarray, route, sizes, tech

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks/charge_pump.sizes.toml"
NMOS, PMOS = "pump_nmos_mirror", "pump_pmos_mirror"
CHECKS = (layoutcheck.strip_roles, layoutcheck.array_centring,
          functools.partial(layoutcheck.array_centring, wiring=True))
REFERENCE_ARRAYS = ("ref_pmos_array", "ref_nmos_array", "ref_hbt_array", "ref_hbt_startup", "ref_resistors")


def run(command, cwd):
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)}\n{result.stdout}{result.stderr}"


def patched_build(tmp_path, fault, generator="blocks/pump_mirrors.py"):
    """Layouts built from a copy of the generators with one fault patch applied."""
    copy = tmp_path / "copy"
    for folder in ("iseo_trim", "blocks"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults" / f"{fault}.patch")], copy)
    run([sys.executable, generator, "--out", "build"], copy)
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


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    out = tmp_path_factory.mktemp("reference")
    run([sys.executable, "blocks/current_reference.py", "--out", str(out)], ROOT)
    return out / "gds/current_reference.gds"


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


# CURRENT REFERENCE ARRAYS

@pytest.mark.parametrize("name", REFERENCE_ARRAYS)
def test_reference_arrays_are_centred_beside_their_wiring(reference, name):
    assert layoutcheck.array_centring(reference, name, wiring=True)[1] == []


def column_pitch(gds):
    layout = db.Layout()
    layout.read(str(gds))
    bodies = layout.cell("ref_resistors").begin_shapes_rec(layout.layer(db.LayerInfo(*resarray.POLYRES)))
    lefts = sorted({polygon.bbox().left for polygon in db.Region(bodies).each()})
    return lefts[1] - lefts[0]


def moved_arrays(tmp_path, reference, fault, moves):
    """Build the reference with a fault; moves holds the arrays it moves and by how much, nm."""
    gds = patched_build(tmp_path, fault, "blocks/current_reference.py") / "current_reference.gds"
    for name in REFERENCE_ARRAYS:
        good, _ = layoutcheck.array_centring(reference, name, wiring=True)
        offset, findings = layoutcheck.array_centring(gds, name, wiring=True)
        assert (name, offset - good) == (name, moves.get(name, 0))
        assert (name, len(findings)) == (name, int(name in moves))


def test_pmos_rows_off_centre_is_found(tmp_path, reference):
    moved_arrays(tmp_path, reference, "pmos_rows_off_centre", {"ref_pmos_array": -route.PITCH})


def test_hbt_units_off_centre_is_found(tmp_path, reference):
    moved_arrays(tmp_path, reference, "hbt_units_off_centre",
                 {"ref_hbt_array": hbtarray.MARGIN, "ref_hbt_startup": hbtarray.MARGIN})


def test_resistor_lanes_off_centre_is_found(tmp_path, reference):
    moved_arrays(tmp_path, reference, "resistor_lanes_off_centre", {"ref_resistors": column_pitch(reference) / 2})


# FIELD BETWEEN RING AND WIRING

def field_case(tmp_path, shift=0, bands=(), tie=False):
    """Five units in a row inside a ptap ring whose inner edge runs from -2 to 16 um, the row
    moved right by shift nm from the ring's centre, and Metal3 bands given as (left, right) in nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(NMOS)
    for index in range(5):
        x = shift + index * 3000
        cell.shapes(tech.layer(layout, "Activ")).insert(db.Box(x, 0, x + 2000, 1000))
    for left, right in bands:
        cell.shapes(tech.layer(layout, "Metal3")).insert(db.Box(left, -1500, right, 2500))
    inner = db.Box(-2000, -2000, 16000, 3000)
    guardring.ring(cell, layout, inner, "ptap")
    if tie:
        cell.shapes(tech.layer(layout, "Activ")).insert(db.Box(inner.left, 1800, inner.right, 2400))
    path = tmp_path / f"field_{shift}_{len(bands)}_{tie}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("wiring, limit", [(False, layoutcheck.CENTRING_TOLERANCE),
                                           (True, layoutcheck.WIRING_TOLERANCE)])
def test_centring_limit(tmp_path, wiring, limit):
    bands = ((-1300, -1000), (15000, 15300))
    for shift in (limit, -limit):
        assert layoutcheck.array_centring(field_case(tmp_path, shift, bands), NMOS, wiring=wiring) == (shift, [])
    for shift in (limit + tech.GRID, -limit - tech.GRID):
        offset, findings = layoutcheck.array_centring(field_case(tmp_path, shift, bands), NMOS, wiring=wiring)
        assert offset == shift and len(findings) == 1


@pytest.mark.parametrize("bands", [((15000, 15300), (15600, 15900)), ((15600, 15900), (15000, 15300)),
                                   ((-1300, -1000), (-1900, -1600)), ((-1900, -1600), (-1300, -1000))])
def test_field_ends_at_the_nearest_band(tmp_path, bands):
    # One side's bands cut the field to the nearer of them; the other side keeps the ring.
    side = 1 if bands[0][0] > 0 else -1
    offset, findings = layoutcheck.array_centring(field_case(tmp_path, -500 * side, bands), NMOS, wiring=True)
    assert (offset, findings) == (0, [])
    assert layoutcheck.array_centring(field_case(tmp_path, -500 * side, bands), NMOS)[0] == -500 * side


def test_metal3_over_the_row_and_a_well_tie_leave_the_field_alone(tmp_path):
    gds = field_case(tmp_path, 0, ((-1300, -1000), (-1500, 15500), (15000, 15300)), tie=True)
    assert layoutcheck.array_centring(gds, NMOS, wiring=True) == (0, [])


def test_a_unit_ring_inside_the_guard_ring_is_passed_over(tmp_path):
    gds = field_case(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(NMOS)
    guardring.ring(cell, layout, db.Box(5800, -200, 8200, 1200), "ptap")
    layout.write(str(gds))
    assert layoutcheck.array_centring(gds, NMOS) == (0, [])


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


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: a swapped device of one unit shows no net in both roles")
def test_swapped_device_of_one_unit_is_found():
    units = [((0, 0), ("SP1", "UP1", "SP1")), ((10, 0), ("SP1", "UP1", "SP1")), ((20, 0), ("UP0", "SP0", "UP0"))]
    assert layoutcheck.role_clashes(units)
