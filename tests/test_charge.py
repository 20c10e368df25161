import re
from pathlib import Path

import pytest

from blocks import charge_pump
from iseo_trim import sim, sizes, tech

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/fll_pump.limits.toml"


def cmim_coefficients():
    """Area (F/um2, cap_typ) and perimeter (F/um) capacitance of cmim_core."""
    models = tech.pdk_root() / "libs.tech/ngspice/models"
    corner = (models / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corner, re.M | re.S | re.I)[1]
    area = re.search(rf"^\.param\s+cap_carea\s*=\s*({sim.NUMBER})\s*$", section, re.M)[1]
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", (models / "capacitors_mod.lib").read_text(), re.M | re.I)[1]
    perimeter = re.search(rf"\bCJSW\s*=\s*({sim.NUMBER})", model, re.I)[1]
    return float(area), float(perimeter)


def test_held_charge_matches_filter_step(tmp_path):
    table = sizes.load(ROOT / "blocks/charge_pump.sizes.toml")
    netlist = charge_pump.write(table, tmp_path / "views")
    run = sim.Run("charge", str(ROOT / "benches/charge.sp"), sim.corner("typical", LIMITS),
                  params={"width": "2n"}, wanted=("q_up_fc", "up_step_uv"))
    sim.batch([run], [netlist], tmp_path / "runs", workers=1)
    assert run.error is None

    area, perimeter = cmim_coefficients()
    side = table.length("filter.unit")
    filter_f = table.count("filter.units", high=1024) * (side ** 2 * area + 4 * side * perimeter)
    step_fc = filter_f * run.values["up_step_uv"] * 1e-6 * 1e15
    print(f"held {run.values['q_up_fc']:.3f} fC, filter step {step_fc:.3f} fC")
    assert run.values["q_up_fc"] > 0
    assert run.values["q_up_fc"] == pytest.approx(step_fc, rel=0.1)
