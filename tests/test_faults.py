import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(tmp_path, patch):
    for folder in ("iseo_trim", "blocks"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def fingers(netlist, name):
    total = 0
    for line in netlist.splitlines():
        words = line.split()
        if words and re.fullmatch(rf"X{name}H?", words[0]):
            values = dict(word.split("=") for word in words[6:])
            total += int(values["ng"]) * int(values.get("m", 1))
    return total


def test_dn_finger_dropped_takes_exactly_one_mn1_finger_from_the_schematic(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/dn_finger_dropped.patch")
    subprocess.run([sys.executable, "blocks/charge_pump.py", "--out", "build"], cwd=copy, check=True,
                   capture_output=True)
    good = (ROOT / "views/charge_pump.spice").read_text()
    bad = (copy / "build/views/charge_pump.spice").read_text()
    assert fingers(good, "MN1") == 16
    assert fingers(bad, "MN1") == 15
    others = [[line for line in text.splitlines()[1:] if not re.match(r"XMN1H? ", line)] for text in (good, bad)]
    assert others[0] == others[1]


def test_startup_disabled_fails_the_startup_measure(tmp_path):
    from blocks import reference_benches
    from iseo_trim import sim
    from iseo_trim.refmeasure import MeasureError

    copy = patched_copy(tmp_path, "tests/faults/startup_disabled.patch")
    subprocess.run([sys.executable, "blocks/current_reference.py", "--out", "build"], cwd=copy, check=True,
                   capture_output=True)
    netlist = copy / "build/views/current_reference.spice"
    assert re.search(r"^XMSI VG VSS ", netlist.read_text(), re.M)
    for corner in ("typical", "slow_cold"):
        job = reference_benches.Job(f"startup_{corner}", "reference_startup.sp", sim.corner(corner),
                                    folder=tmp_path / f"run_{corner}")
        reference_benches.run(job, netlist)
        assert job.error is None, job.error
        with pytest.raises(MeasureError, match="DC current"):
            reference_benches.startup_figures(job, 38)
