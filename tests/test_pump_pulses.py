from pathlib import Path

from blocks import charge_pump
from iseo_trim import netlist, sim, sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks/charge_pump.sizes.toml"

# These hold the pump to what the FLL needs of short and long pulses. The source-switched first
# design missed the long and the segmented cases (design review V2 and V3); the steered pump
# meets them on the schematic.


def run_bench(tmp_path, bench, corner, params, wanted, elements=None):
    table = sizes.load(SIZES)
    folder = tmp_path / "views"
    if elements is None:
        path = charge_pump.write(table, folder)
    else:
        folder.mkdir(parents=True)
        path = folder / "charge_pump.spice"
        path.write_text(netlist.subckt("charge_pump", charge_pump.PORTS, elements, "tests/test_pump_pulses.py"))
    run = sim.Run(bench, sim.BENCHES / f"{bench}.sp", sim.corner(corner), params=params, wanted=wanted)
    sim.batch([run], [path], tmp_path / "runs", workers=1)
    if run.error:
        raise sim.SimError(run.error)
    return run.values


def test_ripple_in_lock_at_the_top_of_the_range(tmp_path):
    values = run_bench(tmp_path, "ripple", "slow_hot", {"vctrl": 0.8}, ("ripple_lock_mv",))
    assert values["ripple_lock_mv"] <= 2.0


def test_long_pulses_pass_matched_charge(tmp_path):
    values = run_bench(tmp_path, "charge", "typical", {"width": "20n"}, ("q_up_fc", "q_dn_fc"))
    mean = (values["q_up_fc"] + values["q_dn_fc"]) / 2
    assert abs(values["q_up_fc"] - values["q_dn_fc"]) / mean <= 0.03


def test_short_pulse_passes_charge_with_segmented_sources(tmp_path):
    elements = netlist.segmented(charge_pump.elements(sizes.load(SIZES)), ("MN0", "MN1", "MN2", "MP0", "MP1"), 4)
    values = run_bench(tmp_path, "charge", "typical", {"width": "200p"}, ("q_up_fc", "q_dn_fc"), elements)
    assert min(values["q_up_fc"], values["q_dn_fc"]) >= 1.0


def test_short_pulse_passes_charge_after_extraction(tmp_path):
    # The job extracts each cell once (make extracted), and this is the one run of the charge
    # bench on the extracted pump in CI.
    gds, extracted = ROOT / "build/gds/charge_pump.gds", ROOT / "build/extracted/charge_pump.spice"
    if not extracted.exists() or not gds.exists() or extracted.stat().st_mtime < gds.stat().st_mtime:
        raise FileNotFoundError(f"{extracted} is missing or older than {gds}; run make extracted")
    run = sim.Run("charge", sim.BENCHES / "charge.sp", sim.corner("typical"),
                  params={"width": "200p", "filter_step": 0}, wanted=("q_up_fc", "q_dn_fc"))
    sim.batch([run], [extracted], tmp_path / "runs", workers=1)
    if run.error:
        raise sim.SimError(run.error)
    assert min(run.values["q_up_fc"], run.values["q_dn_fc"]) >= 1.0
