import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from blocks import current_reference, reference_benches
from blocks.reference_benches import Job
from iseo_trim import refmeasure, sim, sizes
from iseo_trim.refmeasure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BASE = sizes.load(current_reference.SIZES).count("dac.base")

# Schematic runs at the typical corner. The measures are tested on made-up tables in
# tests/test_refmeasure.py; here they meet the real benches once.


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return current_reference.write(sizes.load(current_reference.SIZES), folder / "views"), folder


def bench_run(schematic, name, bench, **changes):
    netlist, folder = schematic
    job = Job(name, bench, sim.corner("typical"), folder=folder / name, **changes)
    reference_benches.run(job, netlist)
    assert job.error is None, job.error
    return job


@pytest.fixture(scope="module")
def codes(schematic):
    return bench_run(schematic, "codes", "reference_codes.sp")


def test_code_step_matches_the_unit_count(codes):
    # Each code adds one unit to B + code units, so the step is I(8) / (B + 8).
    figures = reference_benches.code_figures(codes, BASE)
    hand = figures["code8_ua"] / (BASE + 8)
    currents = figures["currents_ua"]
    assert (currents[15] - currents[0]) / 15 == pytest.approx(hand, rel=0.02)
    assert figures["worst_step_lsb"] < 0.1


def test_typical_code_is_at_mid_scale(codes):
    assert reference_benches.code_figures(codes, BASE)["code"] in (7, 8)


def test_swapped_trim_bits_are_caught(schematic, tmp_path):
    text = (sim.BENCHES / "reference_codes.sp").read_text()
    swapped = text.replace("trim0 trim1 trim2 trim3 current_reference", "trim0 trim2 trim1 trim3 current_reference")
    assert swapped != text
    bench = tmp_path / "reference_codes.sp"
    bench.write_text(swapped)
    job = bench_run(schematic, "swapped", bench)
    with pytest.raises(MeasureError, match="code 2"):
        reference_benches.code_figures(job, BASE)


def test_startup_settles_on_its_dc_current(schematic):
    job = bench_run(schematic, "startup", "reference_startup.sp")
    figures = reference_benches.startup_figures(job, BASE)
    assert figures["final_ua"] == pytest.approx(figures["dc_ua"], rel=0.01)
    assert 0 < figures["settle_us"] < 20


def test_startup_at_another_code_uses_that_code_range(schematic):
    job = bench_run(schematic, "startup_code0", "reference_startup.sp", params={"bit3": 0})
    figures = reference_benches.startup_figures(job, BASE, code=0)
    low, high = reference_benches.untrimmed_range(BASE, 0)
    assert low < figures["final_ua"] * 1e-6 < high
    with pytest.raises(MeasureError, match="outside"):
        reference_benches.startup_figures(job, BASE, code=15)


@pytest.fixture(scope="module")
def reference(schematic):
    return bench_run(schematic, "reference", "reference.sp")


def spec_max(name):
    """The maximum of a row of the locked specification."""
    rows = {row["name"]: row for row in tomllib.loads(sim.LIMITS.read_text())["spec"]}
    return rows[name]["max"]


def tempco(job):
    return reference_benches.reference_figures(job)["tempco_ppm"]


def test_reference_bench_figures_match_its_tables(reference):
    job = reference
    figures = reference_benches.reference_figures(job)
    temps, currents = refmeasure.read_wrdata(job.folder / "tempco.txt", 2)
    assert temps == [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0]
    box = (max(currents) - min(currents)) / (sum(currents) / len(currents)) / 125 * 1e6
    assert figures["tempco_ppm"] == pytest.approx(box, rel=1e-6)
    assert figures["ibias_095_ua"] == pytest.approx(figures["ibias_132_ua"], rel=0.01)


def test_tempco_meets_its_row(reference):
    assert tempco(reference) <= spec_max("reference_tempco")


def test_r2_short_fails_the_tempco(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("iseo_trim", "blocks"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults/r2_short.patch")],
                   cwd=copy, env=env, check=True, capture_output=True)
    write = ("from blocks import current_reference as block; from iseo_trim import sizes; "
             "block.write(sizes.load(block.SIZES), 'views')")
    subprocess.run([sys.executable, "-c", write], cwd=copy, env=env, check=True, capture_output=True)
    netlist = copy / "views/current_reference.spice"
    text = netlist.read_text()
    assert text.count("\nXR2A_") == text.count("\nXR2B_") == 56

    job = bench_run((netlist, tmp_path), "r2_short", "reference.sp")
    assert tempco(job) > spec_max("reference_tempco")


def test_untrimmed_range_ends_half_a_code_past_codes_0_and_15():
    low, high = reference_benches.untrimmed_range(38, 8)
    assert low == pytest.approx(2.5e-6 * 46 / 53.5)
    assert high == pytest.approx(2.5e-6 * 46 / 37.5)
    assert low < 2.5e-6 < high
    # At the low end, code 15 lands half a code under the target.
    assert low * 53 / 46 == pytest.approx(2.5e-6 * (1 - 0.5 / 53.5))


def test_step_overshoot_matches_its_waveform(schematic, tmp_path):
    text = (sim.BENCHES / "reference_step.sp").read_text()
    bench = tmp_path / "reference_step.sp"
    bench.write_text(text.replace('echo "overshoot_pct', 'wrdata step.txt current\necho "overshoot_pct'))
    job = bench_run(schematic, "step", bench)
    printed = reference_benches.step_figures(job)["overshoot_pct"]
    times, current = refmeasure.read_wrdata(job.folder / "step.txt", 2)
    before, settled = current[0], current[-1]
    # Drawing current out of VG pulls the gate line down, so IBIAS rises.
    assert settled > before
    assert printed == pytest.approx((max(current) - settled) / (settled - before) * 100, abs=0.01)
    assert 0 <= printed < 10
